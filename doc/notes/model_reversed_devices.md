# Model phase margin off by 3 deg near the sac's threshold

## Symptom

The first whole run of the model (`signoff sim` on a scratch copy of the configuration, bench
model, tt, ea, sac and follower extracted) agreed with the transistor loop within 0.1 deg at zero
load and 50 uA but gave 80.4 against 82.9 deg at 100 uA and 75.0 against 77.9 deg at 200 uA, with
the unity-gain frequency 11 % low at 200 uA. The largest difference over the six loads was
2.97 deg, inside the specification's 5 deg but far outside what a linearization of the same
devices should give.

## Cause

The DC chain put every regulator net within 0.1 mV of the whole regulator's operating point, so
the error had to be in the small-signal stamps. A port-admittance check of each block at its
200 uA operating point (the block's own bench with AC sources on its ports against the model's
network reduced to the same ports) matched the ea, the pass array and the follower within 1 %
and missed the sac by up to a factor of 50 on the aux and fol ports.

Magic's extraction writes a symmetric device with drain and source in either order. Several of
the sac's pair devices come out as `sa VTH aux sa`, with the netlist drain on the tail. ngspice
then runs the device in reverse and reports gm, gds, gmbs and the intrinsic capacitances about
the netlist source (the reported vds is negative), while the overlap and junction capacitances
stay with the netlist terminals. The model stamped them all about the netlist drain.

## Fix

`Network.mos` swaps drain and source for the intrinsic quantities when the reported vds is
negative and keeps overlaps and junctions on the netlist terminals. A test (tests/test_model.py)
compares the stamp of one pfet unit, forward and reversed, with ngspice's AC admittances at
10 MHz; both agree within 0.01 % of the largest entry. The sac's port admittances then agree
within 1 %, and the same tt run gives 82.91 against 82.90 deg at 100 uA and 77.94 against
77.92 deg at 200 uA, 0.02 deg at most over the six loads.

The model has since become its equations (doc/notes/model_equations.md) and the network with its
stamp test has left the project. The equations find each device by its gate net and the two nets
of its channel in either order, and take the intrinsic capacitances about the device's own source
when the reported vds is negative, as the stamp did; tests/test_model.py checks that a device with
drain and source swapped is found and that its gate capacitance lands on its source node.
