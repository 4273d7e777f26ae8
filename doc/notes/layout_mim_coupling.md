# MIM capacitance in the extracted ea

Magic's sky130A tech file has no plane between metal3 and metal4 for capm, so `signoff extract`
adds the metal4-over-metal3 coupling inside every MIM on top of the device itself. In the drawn
ea (build/extracted/ea.spice, from `signoff extract signoff/ea.toml ea`) each plate pair gets
about 4.5 % more than its drawn value:

| Capacitor | Nodes | Drawn | Extracted beyond drawn |
|---|---|---|---|
| C1 | GATE, VOUT | 4.084 pF | 188 fF (4.6 %) |
| C2 | sf, VOUT | 1.946 pF | 89 fF (4.6 %) |
| C3 | pg, VOUT | 3.891 pF | 184 fF (4.7 %) |
| C4 | sv, VIN | 0.985 pF | 44 fF (4.5 %) |
| CV | pv, VSS | 1.946 pF | 98 fF (5.1 %) |

These figures were read from `signoff extract signoff/ea.toml ea` of the ea as drawn now. The extra is part of the
kit's extraction, which signoff runs as it is, and the netlist is never filtered. It stays open
in signoff/pending as a 'tool:' row.

## Own check

`make mim-drawn` (scripts/mim_drawn.sh) reruns the rows that the step soon after EN touches with
the ea as a schematic, that is with its MIMs at their drawn values, while sac and follower stay
extracted. It removes every parasitic of the ea, not only the MIM coupling, so the difference
from the extracted run is an upper bound on what the coupling costs.

| Row | Bench | Schematic ea (make mim-drawn) | Extracted ea (signoff run) |
|---|---|---|---|
| undershoot_after_enable | step_wake, 10 to 45 us | 165.0 mV worst (ff_hot, 45 us) | 213.0 mV worst (ff_hot, 45 us) |
| undershoot | step | 165.1 mV worst (ff_hot) | 213.0 mV worst (ff_hot) |
| undershoot_hot | step, 105 C | 185.4 mV worst (ss, 105 C) | 227.6 mV worst (ss, 105 C) |

Both netlists meet the three rows. The extracted column is the whole `signoff run
signoff/guest_rail.toml` recorded in the README. The schematic run was made with the ea of xschem/ea.sch and the
sac and follower as drawn, at tt, ss_cold and ff_hot, nominal devices.
