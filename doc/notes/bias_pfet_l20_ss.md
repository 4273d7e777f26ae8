# bias: the ss model of pfet_01v8 does not load at L=20

**Seen.** The start-up pull-up of the bias was first a long pfet_01v8 at L=20. At the ss corner
ngspice stops before the operating point: "Fatal: Pclm = -0.00102272 is not positive" in
pshort_model.41, BSIM4 parameter checking. The same single device (W=0.42 L=20, diode at 10 nA)
runs at tt. Rerun for this note with a one-device deck on the ss_cold and tt headers that signoff
writes.

**Cause.** The kit's ss parameters give a negative Pclm in the bin that holds L=20, which BSIM4
refuses; it is a property of the model files, not of the circuit.

**Fix.** Three pfet_01v8 W=0.42 L=6 in series (MS1A to MS1C): the same weak pull-up, from a bin
that loads at every corner. bias_block and every regulator bench start the bias at ss_cold.
