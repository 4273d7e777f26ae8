* Guest-rail top level

* Regulator with the feedback net split in two, so that a loop probe can sit between the divider tap
* (VFB_TAP) and the amplifier input (VFB). guest_rail joins them.
.subckt guest_rail_core VIN VSS VOUT EN VREF VFB_TAP VFB
xbias VIN VSS EN enb vbn vbp bias
xea VIN VSS EN enb VREF VFB GATE VOUT vbn aux ea
xpass VIN GATE VOUT SENSE pass_array
xsac VIN VSS EN enb SENSE VTH VOUT vbp vbn aux fol sac
xfollower VOUT VSS EN fol vbn follower
xdivider VOUT VFB_TAP VTH VSS fb_divider
xcout VOUT VSS cout_bank
.ends guest_rail_core

.subckt guest_rail VIN VSS VOUT EN VREF
xcore VIN VSS VOUT EN VREF VFB VFB guest_rail_core
.ends guest_rail
