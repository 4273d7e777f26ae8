Loop whose open loop has one right-half-plane pole from an inner positive loop
* T(s) = 1000 / ((s/p1 - 1) (1 + s/p2)) / 2, with p1 = 2pi 10 Hz and p2 = 2pi 1 MHz
* T is -500 at DC and its phase rises from -180 deg towards -90 deg

a1 x a loop
.model loop s_xfer(num_coeff=[1000] den_coeff=[2.533e-9 0.0159153 -1])
e1 b 0 a 0 -1
rout b y 10k
rin x 0 10k

vprobe x y dc 0 ac 1
iinject 0 x dc 0 ac 0

.control
ac dec 50 0.01 100meg
write inner_v.raw v(x) v(y)
alter vprobe ac = 0
alter iinject ac = 1
ac dec 50 0.01 100meg
write inner_i.raw i(vprobe)
.endc
.end
