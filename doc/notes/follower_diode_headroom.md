# follower: the PMOS diode on VOUT left no headroom at ss_cold

**Seen.** M20, the diode from VOUT that sets the follower's current, was first a standard
pfet_01v8 W=4 L=1. At 0.7 uA it needs VSG = 1.15 V at ss_cold, 1.02 V at tt and 0.88 V at
ff_hot (operating points of one device, rerun for this note on the headers signoff writes), so
from VOUT = 1.2 V the NMOS sinks below it would have about 50 mV at ss_cold: in triode, so
the follower's current would no longer follow fol and its floor.

**Cause.** The standard pfet's threshold at -40 C is too high for a diode hung from a 1.2 V
rail.

**Fix.** M20 and M21 are pfet_01v8_lvt W=4 L=1: VSG 0.70 V at ss_cold, 0.49 V at tt and 0.27 V
at ff_hot at 0.7 uA, which leaves the sinks 0.5 V or more. The regulator benches of the whole
signoff run (loop, step, wake and the rest) include it at every corner.
