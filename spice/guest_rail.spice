* Guest-rail top level

* Regulator core with the feedback, aux and fol nets each split in two, so that a bench can put a
* loop probe or an ammeter between the two halves. guest_rail joins them.
.subckt guest_rail_core VIN VSS VOUT EN VREF VFB_TAP VFB AUX_SAC AUX_EA FOL_SAC FOL_FOLLOWER
xbias VIN VSS EN enb vbn vbp bias
xea VIN VSS EN enb VREF VFB GATE VOUT vbn AUX_EA ea
xpass VIN GATE VOUT SENSE pass_array
xsac VIN VSS EN enb SENSE VTH VOUT vbp vbn AUX_SAC FOL_SAC sac
xfollower VOUT VSS EN FOL_FOLLOWER vbn follower
xdivider VOUT VFB_TAP VTH VSS fb_divider
xcout VOUT VSS cout_bank

* Estimated wires between the drawn blocks, the schematic divider and the pass array: about
* 100 um of metal2 each (0.2 fF/um with fringe), GATE 200 um across the array's edge. The kit
* has no wire-capacitance device, so these are ideal until the whole regulator is drawn.
Cw_gate GATE VSS 40f
Cw_vfb VFB VSS 20f
Cw_vth VTH VSS 20f
Cw_sense SENSE VSS 20f
Cw_aux AUX_EA VSS 20f
Cw_fol FOL_FOLLOWER VSS 20f
.ends guest_rail_core

.subckt guest_rail VIN VSS VOUT EN VREF
xcore VIN VSS VOUT EN VREF VFB VFB AUX AUX FOL FOL guest_rail_core
.ends guest_rail
