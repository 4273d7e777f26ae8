# Port report: Guest-rail and its 0.13 um source design

Guest-rail carries the load-sensing self-compensated regulator of *A low quiescent current low dropout voltage regulator with self-compensation* (C.-L. Lee, R. M. Sidek, N. Sulaiman and F. Z. Rokhani, Institute of Advanced Engineering and Science journal, 2019) from 0.13 um CMOS to SKY130 (sky130A). The blocks map one to one: a bias, a two-stage error amplifier (ea) whose auxiliary tail follows the load, a PMOS pass device with a 1:100 sense device, the sensing-and-control pair (sac), a low-impedance PMOS follower on the output and the feedback divider. The operating point is the specification's, for a sleeping 1.2 V processor domain, and a few circuits were changed or added where SKY130 and the -40 to 105 C range required them. You should therefore read the Guest-rail figures against the specification's limits in the README, and the paper's figures as the origin of the technique rather than as targets.

## Comparison

Section, figure and table numbers in the second column refer to the paper above. Every measured Guest-rail figure comes from ngspice. Unless the Run column says otherwise, it comes from the last whole sign-off run (`signoff run signoff/guest_rail.toml`, the CI run at 65fad01), whose rows are the README's results table. Where the Run column names the datasheet, the figure is the datasheet's, with the run or section that the datasheet gives for it. The whole run at fb428a9 is the one before the on-chip reference was added. In these runs ea, sac and follower are simulated from their extracted layouts (capacitance only), and bias, pass_array, fb_divider and cout_bank from their schematics with estimated wire loads, which the table calls the extracted core. The on-chip reference is simulated from its schematic. Every figure is in external mode, with 0.9 V from outside on VREF as the specification has it, unless it says internal mode. Corners are tt (1.8 V, 27 C), ss_cold (1.6 V, -40 C) and ff_hot (1.98 V, 105 C). The design notes cited by title are in doc/notes/.

| Item | Source design (0.13 um) | Guest-rail (SKY130) | Run and netlist | Cause of the difference |
|---|---|---|---|---|
| Process and devices | 0.13 um CMOS, with a die picture (Section 3, Figure 9). Device and resistor types are not given, and the paper does not say whether its figures are measured or simulated. | SKY130 1.8 V devices: pfet_01v8 pass array, nfet_01v8_lvt input pair, pfet_01v8_lvt where a stack hangs from a rail, res_high_po resistors and cap_mim_m3_1 capacitors. Nothing is fabricated. | Schematics, and the drawn ea, sac and follower | The specification names the kit and the device of each block. |
| Supply | 1.2 V, a single value (Section 3, Table 1) | 1.60 to 1.98 V | Every bench, at 1.6 V (ss_cold), 1.8 V (tt) and 1.98 V (ff_hot) | The specification's input rail. The 1.8 V devices also need it at -40 C. For example, a standard pfet_01v8 diode needs 1.15 V of VSG at 0.7 uA at ss_cold (single-device operating point, schematic, note *follower: the PMOS diode on VOUT left no headroom at ss_cold*). |
| Output voltage | 1.0 V (Section 3, Table 1) | 1.2 V. Error 0.54 % at tt with nominal devices, 1.14 % worst over every corner, both supply ends, 0 and 5 mA and 20 mismatch samples (ff_hot, 1.98 V, sample 15) | Whole run, bench vout, extracted core | The specification's domain voltage and its 3 % limit. |
| Dropout | 200 mV at 100 mA (Section 3, Table 1) | Not measured. VOUT stays within 3 % (output voltage row) at 1.6 V and 5 mA, which is 400 mV of headroom. | Whole run, bench vout, extracted core | The specification's lowest supply is 1.6 V, so no bench takes VIN lower. |
| Load range | 0 to 100 mA (Section 3, Table 1) | 0 to 5 mA, from 100 pass units of W=6 L=0.18 and one sense unit | Schematic (pass_array, generated, not drawn) | The sleeping domain of the specification needs 5 mA at most. L=0.18 rather than the minimum 0.15 keeps the array's leakage at ff_hot and 105 C low enough that GATE stays well below VIN at zero load (*Guest-rail design review*, case 6). |
| Output capacitor | None off chip. C_L enters equation (6) without a value (Section 2.2). | 200 pF of cap_mim_m3_1 inside, as 110 units of 30 x 30 um at 1.82 pF each (tt). Every figure is for no capacitance outside the IP. Capacitance that the domain adds on VOUT lowers the phase margin, and 1 nF fails the 45 deg row. | Schematic (cout_bank, generated, not drawn); the bound outside from the datasheet (Pins) | The specification's value. At about 2 fF/um2 the bank takes about 0.11 mm2 of MIM (114,917 um2 of units in the area estimate), about six and a half times the drawn ea, sac and follower together (17,698 um2 in their own sign-off runs, datasheet, Layout), so more capacitance is an expensive cure for undershoot. |
| Compensation capacitor | Cc 8 pF from the first-stage output to VOUT, beside C_gd of M_P (Section 2.2, Table 1) | Miller Cc of about 4 pF (ea C1, MIM 45 x 45 um) from GATE to VOUT. A 1 pF MIM capacitor across the top divider unit cancels the divider pole. | Schematic values, inside the extracted ea and the schematic divider | Cc on the first-stage node left the inner loop through GATE, the array, VOUT and Cc underdamped near 13 to 18 MHz at 1 mA (*Guest-rail design review*, case 1), so GATE is the ea's only high-impedance node. The divider's 150 kOhm res_high_po units, which hold it at 2 uA, put about 110 kOhm on VFB, and with the ea's input capacitance that made a pole near the unity-gain frequency. Without the 1 pF the gain margin was 6.0 dB at 300 uA, ff_hot (loop bench, schematic, note *Loop: 6 dB of gain margin between the locked loads*). |
| Self-compensation | Below 100 uA, V_PT falls below V_th and M11 carries less, so the auxiliary tail M6 and with it the first-stage gain and the unity-gain frequency fall while the dominant pole stays. M12's share goes to M21 through M14, M18 and M20 (Section 2.2). The loop gain is about 20 dB at zero load, where the regulator is not regulating (Section 3). | The sac moves its 1 uA tail from the ea's auxiliary tail (mirrored up to 4 uA, beside a fixed 0.1 uA) into the follower as the load falls. Unity-gain frequency 39 kHz at zero load, 0.97 MHz at 200 uA and 1.36 MHz at 5 mA (tt, nominal devices). At light load the loop gain starts at -180 deg. | `make sim`, bench loop at tt, extracted core (datasheet, Curves) | The specification holds VOUT within 3 % at zero load, so the loop keeps its gain there and only gm1, and with it the unity-gain frequency, falls. VTH is a quarter of VOUT rather than a fixed voltage (next row). That closes a positive inner loop through VTH, the sac, aux and GATE, which puts a right-half-plane pole in the open loop at light load while the closed loop stays stable (note *Loop bench: negative loop gain at DC at low loads*). |
| Sensing threshold | 100 uA. M_PT is 100 times smaller than M_P, and R_t1 and R_t2 scale V_PT for comparison with a fixed V_th (Section 2.1). | Half the sac tail has moved at 194 uA at tt, 179 to 213 uA over the three corners and 169.2 to 242.5 uA at the five corner crossings. The sense unit is 1 of 101 with a cascode, the sense resistor res_high_po, and VTH a quarter of VOUT. | Whole run, bench sac, extracted core. Crossings from `make crossings`, extracted core. | Moving it toward 100 uA cost phase margin. With the sense resistor 1.4 and 2 times longer the threshold fell to 134 and 92 uA, and the least phase margin at ff_hot to 60.3 and 49.0 deg (loop bench, schematic, nominal devices, note *Sensing-and-control threshold held near 200 uA*). Once the sac has moved, the unity-gain frequency is about 1.4 MHz at tt (self-compensation row), and at 100 to 130 uA the array's gm does not yet hold the output pole on 200 pF far enough above it. DIBL of the L=0.18 units made the sense current 2.5 to 16 times too high without the cascode, and a threshold from the bias spanned 70 to 141 uA over corners, so VTH comes from VOUT (*Guest-rail design review*, cases 4 and 5). |
| Follower current | I21 falls from 2.0 uA at zero load to 0.5 uA at 100 uA (Section 3, Figure 7(a)). | M21 copies the diode M20 eight times at DC, with its gate low-passed (corner 23.8 kHz at tt). The follower draws 6.95 uA from VOUT at tt with the full 1 uA of fol. | Follower's own sign-off run (`signoff run signoff/follower.toml`), bench follower_block, extracted follower alone | The pass array carries the follower's current at zero load, so that current sets the array's gm and the output pole on the specification's 200 pF. The gate filter is this design's own. Above its corner M21 acts as a source follower, and VOUT sees 1/gm21. |
| Follower floor | M19 keeps M20 conducting when M18 turns off (Section 2.1). No figure is given. | 0.4 uA from vbn into M20 keeps M21 at 4.20 uA at tt and 3.87 uA worst (ss_cold) with no fol current. | Follower's own sign-off run, bench follower_block, extracted follower alone | M21's gate filter (res_high_po and an NMOS gate capacitor) took microseconds to regain current after a fall from 5 mA, which cost 28 to 35 deg each time the domain went to sleep (*Guest-rail design review*, case 8). |
| Quiescent current, zero load | 9.4 uA (Abstract, Section 3). The discussion of Figure 7(b) in Section 3 gives 7.4 uA instead. | 11.98 uA at tt, within the specification's 30 uA and its 12 uA stretch figure. 14.39 uA in internal mode, with the on-chip reference (project's row, 16 uA). | Whole run, bench iq, in internal mode at refsel=1, extracted core | Most of it is the follower (row above) and the divider's 2 uA (four 150 kOhm units, schematic). |
| Quiescent current, full load | 17.7 uA at 100 mA (Section 3, Table 1), and 12.8 uA at 100 uA (Section 3, Figure 7(b)) | Not measured | No bench | The specification binds only the zero-load current. |
| Efficiency | 60 % at 25 uA and 70 % or more from 50 uA (Section 3, Figure 8) | Not measured | No bench | No row asks for it. VOUT over VIN alone bounds it at 61 to 75 % over the specification's supply range, against 83 % for 1.0 V from 1.2 V. |
| Phase margin | Above 60 deg at very low load and above 90 deg at high load (Section 3, Figure 6) | 65.9 deg worst over 0, 50, 100 and 200 uA, 1 mA and 5 mA (ff_hot, 200 uA, sample 3), and 62.9 deg worst at the ten loads between them (ff_hot, 250 uA, sample 3). With nominal devices the least is at zero load at every corner (68.5 deg at ff_hot), and 5 mA has 86.6 deg or more. | Whole run, bench loop, 10 mismatch samples at every corner and load, extracted core. Nominal devices: the loop bench beside the model (datasheet, Model). | With nominal devices zero load is the worst case in both designs. With mismatch the least margin is at 200 uA (ff_hot, sample 3). ff_hot is the worst corner because the array's weak-inversion gm falls with temperature while the constant-gm bias holds the ea's gm1. |
| Gain margin | Not given | 12.2 dB worst over sixteen loads (ff_hot, 500 uA, sample 3) | Whole run, bench loop, 10 mismatch samples, extracted core | A row of the project's own, added when the divider pole cut it to 6 dB (compensation capacitor row). |
| Model against transistors, phase margin | Not given | Within 2.12 deg of the loop bench over the six loads at the worst corner (ff_hot), and within 0.95 deg at the best | Bench model at each corner: the model's equations fed by the blocks' own benches, beside the loop bench, extracted core | The specification asks for a model of the loop. The paper has none. |
| Undershoot | Not given. The paper shows no load transient. | On a 0 to 5 mA step with 1 us edges from a settled zero load, 163.3 to 190.1 mV over the three corners, worst at ff_hot, and 203.9 mV with ss devices at 1.6 V and 105 C. On the same step 10, 15, 20, 30 and 45 us after EN rises from the settled off state, 136.4 to 190.0 mV, worst at ff_hot 45 us after EN. In internal mode a step 30 us after EN exceeds 250 mV at ss_cold (datasheet, Loading soon after EN). | Whole run, benches step and step_wake, extracted core | The specification's 200 pF meets a 5 mA/us edge, and the sac moves only past about 194 uA, so the array must follow within about 0.15 us (note *Undershoot: capacitive coupling alone cannot move GATE far enough*). Of the steps from a settled state the 105 C cases are the worst, because the droop boost's weak-inversion slope is shallowest hot. |
| Droop boost | None | C3 (about 3.9 pF) couples VOUT into a weak-inversion pfet_01v8_lvt mirror (L=2) biased from VIN, whose current grows e-fold per 35 mV of fast droop. A dead zone of twice its idle current keeps its pull-down on GATE off at rest. | Step bench at each corner while it was designed (schematic), then every whole run | With capacitive coupling alone the step gave 284.1 mV at tt and 298.3 mV at ff_hot (bench step, schematic), because the array in moderate inversion needs GATE to move 240 mV or more to reach 1 mA. A standard pfet_01v8 detector needed 0.77 V of VSG at 0.1 uA at ff_hot and never acted, and at L=0.5 DIBL closed the dead zone at ff_hot. |
| Settling | Not given. The paper has no enable and no load transient. | Wake-up from EN to within 2 % at 1 mA in 2.51 us worst (ss_cold) and 0.63 us at the fastest corner, and 3.02 us worst at zero load (ss_cold). In internal mode 8.93 us worst at 1 mA (ss_cold). Ringing 1 us after the 5 to 0 mA release is 6.6 % at tt and 18.8 % worst (ff_hot, 20 uA probe). | Whole run, bench wake, in internal mode at refsel=1, extracted core. Ringing: bench step (datasheet, whole run at fb428a9). | The specification's wake-up row, because the domain goes in and out of sleep. |
| Line and load regulation | Not given | From 0 to 5 mA at 1.6 V, VOUT falls 9.0 mV at tt, 6.1 mV at ss_cold and 12.5 mV at ff_hot with nominal devices. At tt the line regulation is 7.4 mV/V at zero load and 4.0 mV/V at 5 mA. | Load: `signoff sim signoff/guest_rail.toml vout --at vdd=1.6 --samples 0` at the three corners (datasheet, Lowest input voltage). Line: a DC run of the whole regulator at 1.79 and 1.81 V from a scratch deck outside the project (datasheet, Model). Both extracted core. The model's equations give 7.7 mV/V at zero load and 4.1 mV/V at 5 mA for the line, and 12.7 mV for the load from its integrated output resistance (tt, bench model, datasheet). | The specification bounds both only through the 3 % output error. |
| Supply rejection | Not given | 25.3 dB worst at 100 kHz and 5 mA (ss_cold), and 24.5 dB in internal mode (ss_cold). 46.3 dB worst at 1 kHz (ss_cold). | Whole run, bench psrr, in internal mode at refsel=1, extracted core. 1 kHz: datasheet, whole run at fb428a9. | A specification row, and in internal mode a row of the project's own. |
| Output noise | Not given | 51.7 uVrms at tt and 51.9 uVrms worst (ss_cold) from 100 Hz to 100 kHz at 5 mA, most of it the ea's flicker noise. In internal mode 127.5 uVrms worst (ff_hot), which misses the 100 uVrms stretch figure. | Bench model at each corner: each block's .noise carried to VOUT by the model's equations, extracted core. Internal mode: bench noise, transistor .noise. | A stretch row of the specification, and in internal mode a stretch row of the project's own. |
| Disabled current at 105 C | Not given. The paper has no enable and states no temperature. | 0.042 uA with tt devices and 0.26 uA at the most over the three corners | Whole run, bench off, extracted core | Reported by the specification. Leakage at 105 C is also why the array uses L=0.18 (load range row). |
| Area | Not given beyond the die picture (Section 3, Figure 9) | 0.149 mm2, of which the output capacitor bank is 0.126 mm2. The on-chip reference is not counted. | Whole run, bench area: drawn boxes of ea, sac and follower and device outlines of the schematic parts | The MIM output capacitor dominates (output capacitor row). |
| Corners, temperature and mismatch | None. Figure 7 is at V_CC = 1.20 V, and no temperature, process corner, supply range or mismatch is stated (Section 3). | tt, ss_cold and ff_hot with resistors and capacitors skewed with the devices, -40 to 105 C, 10 mismatch samples at every loop load and 20 at each supply end of vout, and five corner crossings outside CI | Whole run, and `make crossings` for the crossings, extracted core | The specification's range and its sign-off rules. |
| Fast transients | Not given | VOUT excursion on a 1 us supply step 92.7 mV (ff_hot, zero load) and overshoot on a 10 us supply ramp 21.1 mV (ss_cold), each the worst case, meet the project's 120 mV stretch limit. The release overshoot, 131.6 mV (ff_hot), misses it. A 5 us supply fall from 1.98 to 1.60 V at zero load moves VOUT 84.0 mV (ss_cold), against the project's 60 mV. | Whole run, benches line, ramp_fast, step and line_fall, extracted core | Rows of the project's own. The fixes tried are in the note *Fast transients: supply step, fast supply ramp and load release*, and the release overshoot needs more follower current than the 12 uA stretch figure leaves. The supply fall's attempts are in the notes *Sleep-to-load transitions: wake-up window and slew boost* and *Transitions on the drawn ea: the window's end, the tail boost and the slew boost's leaks*. |

## Main causes

Most of the differences come from the specification rather than the process. The domain draws 5 mA at most instead of 100 mA, takes 1.2 V from a 1.60 to 1.98 V rail, must hold 3 % at zero load over -40 to 105 C, and has 200 pF inside as its only output capacitor. The paper reports one supply and no temperature, corner, mismatch or transient, so the rows for undershoot, settling, supply rejection, regulation, noise, leakage and area have no counterpart. Note that the paper gives two zero-load currents, 9.4 uA in the Abstract and in the text around Table 1, and 7.4 uA in the discussion of Figure 7(b). The table uses 9.4 uA, the figure that the paper states as its result.

The process sets the rest. SKY130's 1.8 V devices leave little headroom above their thresholds at the slow, cold corner even from 1.6 V. The ea's first diode loads needed 1.24 V of VSG at -40 C, which left the input pair 30 mV at ss_cold (operating point of the psrr run, schematic, note *ea: input pair out of saturation at ss_cold, 1.6 V, 5 mA*), so the ea loads and mirrors, the follower pair M20 and M21 and the droop detector use pfet_01v8_lvt. DIBL of short devices shaped the sense cascode and the detector's L=2, and leakage at 105 C sets the pass array's L=0.18. cap_mim_m3_1 at about 2 fF/um2 prices the output capacitor at about 0.1 mm2 for 200 pF. With that capacitor, a 5 mA/us edge and the small tail the ea runs at zero load, capacitive coupling could not meet the undershoot row, and the droop boost is the largest circuit that the port adds to the paper's. The 105 C corner is the worst for phase margin, gain margin and the undershoot from a settled state, because weak-inversion slopes are shallowest hot and the array's gm falls with temperature while the bias holds gm1. That corner, together with mismatch, also keeps the sensing threshold near 200 uA rather than the paper's 100 uA.
