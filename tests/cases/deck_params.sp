Parameters read by measure.deck_param
* t_edge is set twice and the later line holds, as in ngspice
.param t_edge=10u
.param t_edge=60u
.PARAM T_Probe = 82.01u width=1meg
.param later={t_edge+1u}
.param plain=2e-05

v1 a 0 pwl(0 0 {t_edge} 0 {t_edge+1u} 1)
r1 a 0 1k
.end
