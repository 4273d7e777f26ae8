Loop with a resonant peak and three unity-gain crossings
* T(s) = 1000 / (1 + s/2pi 100) * (s^2 + s w0/Qz + w0^2) / (s^2 + s w0/Qp + w0^2) / 2
* with w0 = 2pi 2M, Qz = 0.5 and Qp = 50 (coefficients normalized to w0)

a1 x a loop
.model loop s_xfer(num_coeff=[1000 2000 1000] den_coeff=[20000 401 20000.02 1] denormalized_freq=12.566e6)
e1 b 0 a 0 -1
rout b y 10k
rin x 0 10k

vprobe x y dc 0 ac 1
iinject 0 x dc 0 ac 0

.control
ac dec 200 10 100meg
write crossings_v.raw v(x) v(y)
alter vprobe ac = 0
alter iinject ac = 1
ac dec 200 10 100meg
write crossings_i.raw i(vprobe)
.endc
.end
