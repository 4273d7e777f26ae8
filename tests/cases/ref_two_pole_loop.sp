Two-pole reference loop broken by double injection at PG
* T(s) = 1000 / ((1 + s/2pi 100) (1 + s/2pi 500k)) * Rin / (Rin + Rout), with Rin = Rout

* Opamp with two poles, inverted, behind Rout, driving pg_opamp
a1 pg a gain
.model gain s_xfer(num_coeff=[1000] den_coeff=[5.0661e-10 1.591868e-3 1])
e1 b 0 a 0 -1
rout b pg_opamp 10k

* Load of the mirror gates
rin pg 0 10k

vprobe pg pg_opamp dc 0 ac 1
iinject 0 pg dc 0 ac 0

.control
ac dec 20 1m 100meg
write ref_loop_v.raw v(pg) v(pg_opamp)
alter vprobe ac = 0
alter iinject ac = 1
ac dec 20 1m 100meg
write ref_loop_i.raw i(vprobe)
.endc
.end
