RC low-pass with its pole at 100 kHz, and its step response
vin in 0 dc 0 ac 1 pwl(0 0 1u 0 1.001u 1)
r1 in out 1k
c1 out 0 1.59155n

.control
ac dec 50 1k 10meg
write rc_ac.raw v(in) v(out)
tran 10n 30u
write rc_tran.raw v(in) v(out)
.endc
.end
