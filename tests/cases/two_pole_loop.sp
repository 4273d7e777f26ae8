Two-pole loop broken by double injection
* T(s) = 1000 / ((1 + s/2pi 1k) (1 + s/2pi 1M)) * Rin / (Rin + Rout), with Rin = Rout

* Amplifier with two poles, inverted, behind Rout
a1 x a gain
.model gain s_xfer(num_coeff=[1000] den_coeff=[2.533e-11 1.5931e-4 1])
e1 b 0 a 0 -1
rout b y 10k

* Load of the forward node
rin x 0 10k

vprobe x y dc 0 ac 1
iinject 0 x dc 0 ac 0

.control
ac dec 50 10 100meg
write two_pole_v.raw v(x) v(y)
alter vprobe ac = 0
alter iinject ac = 1
ac dec 50 10 100meg
write two_pole_i.raw i(vprobe)
.endc
.end
