* Q-ccAmp half
.subckt qcc_half vdd vss in_own in_other vr cs_reset_b out_reset_d transfer_d sel_own sel_other vout cs_top
+ precharge vpre

* input select
* Inputs stay below 0.45 V, so NMOS pass gates suffice.
XMsel_own gate sel_own in_own vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XMsel_other gate_other sel_other in_other vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* gate precharge in the select gaps
* Between the inputs the gate is set to vpre, a copy of the ramp, so that the gate's charge
* from the pixel goes to vpre and not into the ramp. Minimum width settles the gate within the
* precharge pulse, 340 ps long at ff_hot, and keeps the pulse's load small. vpre lies with the
* inputs, so Min runs on in the gap as it does in the window.
XMprecharge gate precharge vpre vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* gate release during the Cs reset
* The gate floats while cs_reset_b is low and rides up with cs_top. At the start of the soft
* reset it hands that charge back to the other input just as the fall of cs_top draws it off
* again, so a slow source has no kick left to settle when Vcap,DC is set. Minimum size, like the
* select switches, because it only has to pass the gate's own charge.
XMrelease gate cs_reset_b gate_other vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* sampling capacitor reset
* tau about 1 ns on Cs, well inside tick 0
XMcs_reset cs_top cs_reset_b vr vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* Min
* Its well is tied to its source, so that the source acts through n*UT as the gate does.
* W/L = 32 keeps Vcap,DC about 0.16 V under vr at ss_cold and vcm 0.45 V. L = 0.25 rather than
* minimum, because at 0.15 the drain conductance eats the gain.
* Two parts of 4 um, each in a well of its own, so that the halves' parts form a common-centroid quad.
XMin_a drain gate cs_top cs_top sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMin_b drain gate cs_top cs_top sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* transfer and output reset
XMtransfer vout transfer_d drain vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XMout_reset vout out_reset_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* Cs, 225 fF as four units for a common-centroid array
XCs1 cs_top vss sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
XCs2 cs_top vss sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
XCs3 cs_top vss sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
XCs4 cs_top vss sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15

* Cout
* 40 fF, with the latch input, junctions, drain and wiring about 70 fF on vout once drawn
* Two units, so that both halves' Cout share the centroid of the array. 3.0 by 2.99 keeps the
* total within 1% of one 4.3 um unit at every corner, perimeter included.
XCout_a vout vss sky130_fd_pr__cap_mim_m3_1 w=3.0 l=2.99
XCout_b vout vss sky130_fd_pr__cap_mim_m3_1 w=3.0 l=2.99
.ends qcc_half
