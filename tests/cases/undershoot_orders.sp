Two unequal dips and rises in both orders
* Node a dips 50 mV at 10 us and 120 mV at 30 us, node b the other way round
va a 0 pwl(0 1.2 10u 1.2 10.5u 1.15 12u 1.2 30u 1.2 30.5u 1.08 32u 1.2 50u 1.2)
vb b 0 pwl(0 1.2 10u 1.2 10.5u 1.08 12u 1.2 30u 1.2 30.5u 1.15 32u 1.2 50u 1.2)

* Node c rises 30 mV at 10 us and 70 mV at 30 us, node d the other way round
vc c 0 pwl(0 1.2 10u 1.2 10.5u 1.23 12u 1.2 30u 1.2 30.5u 1.27 32u 1.2 50u 1.2)
vd d 0 pwl(0 1.2 10u 1.2 10.5u 1.27 12u 1.2 30u 1.2 30.5u 1.23 32u 1.2 50u 1.2)

.control
tran 10n 50u
write orders.raw v(a) v(b) v(c) v(d)
.endc
.end
