* Guest-rail top level

* On-chip reference with the opamp's non-inverting input (QB) and output (PG) each split in two,
* so that a bench can put an offset source or a loop probe between the halves. ref joins them.
.subckt ref_split VIN VSS EN REFSEL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF refgood vbn QB QB_OPAMP PG PG_OPAMP
xcore VIN VSS EN REFSEL vbn on PG qa QB vs pre preb bufon bufonb refgood conn ref_core
xopamp VIN VSS on vbn QB_OPAMP qa PG_OPAMP ref_opamp
xstring VIN VSS conn TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 vbn vs pre preb bufon bufonb VREF ref_string
.ends ref_split

.subckt ref VIN VSS EN REFSEL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF refgood vbn
xsplit VIN VSS EN REFSEL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF refgood vbn qb qb pg pg ref_split
.ends ref

* Regulator core with the feedback, aux and fol nets each split in two, so that a bench can put a
* loop probe or an ammeter between the two halves. guest_rail joins them. With REFSEL low the
* reference draws no current and leaves VREF to the outside.
.subckt guest_rail_core VIN VSS VOUT EN VREF REFSEL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VFB_TAP VFB AUX_SAC
+ AUX_EA FOL_SAC FOL_FOLLOWER
xbias VIN VSS EN enb vbn vbp bias
xref VIN VSS EN REFSEL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF refgood vbn ref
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

.subckt guest_rail VIN VSS VOUT EN VREF REFSEL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xcore VIN VSS VOUT EN VREF REFSEL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VFB VFB AUX AUX FOL FOL guest_rail_core
.ends guest_rail
