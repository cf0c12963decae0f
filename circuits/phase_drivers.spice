* phase drivers
.subckt phase_drivers vdd vss cs_reset out_reset transfer own_input latch cs_reset_b out_reset_d transfer_d sel_own sel_other latch_b

* Invert cs_reset in one stage
* 0.65/1.3 drives the 11 fF of reset gates and loads the input with 2.5 fF
XMcsn cs_reset_b cs_reset vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nf=1
XMcsp cs_reset_b cs_reset vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 nf=1

* Buffer out_reset, taper 1 to 2
XMor1n out_reset_m out_reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMor1p out_reset_m out_reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMor2n out_reset_d out_reset_m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMor2p out_reset_d out_reset_m vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1

* Buffer transfer
* Copy of the out_reset chain into the same load, so the two delays match
XMtr1n transfer_m transfer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMtr1p transfer_m transfer vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMtr2n transfer_d transfer_m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMtr2p transfer_d transfer_m vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1

* Split own_input into both polarities
* Minimum gates keep the input load at 1.6 fF
XMoi1n own_b own_input vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMoi1p own_b own_input vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMoi2n own_t own_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMoi2p own_t own_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* Drive the selects, rising slowly and falling fast
* The break-before-make comes from the skew alone. Each PMOS at L = 0.3 rises several times
* slower than its NMOS falls, so the falling select is below 0.4 V before the rising one
* reaches it, even where own_t switches one stage after own_b at the start of the amplify
* window. At the end of the window that stage widens the gap instead.
XMson sel_own own_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMsop sel_own own_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMstn sel_other own_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMstp sel_other own_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* Invert latch in a single stage
* One stage keeps the delay short. The wide NMOS speeds the falling edge that
* fires the latch, and the pair stays under 5 fF on the input.
XMlan latch_b latch vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XMlap latch_b latch vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 nf=1

* estimated wire loads
* Each internal net is a few um of met1 and li between neighbouring gates.
Cw_out_reset_m out_reset_m vss 2f
Cw_transfer_m transfer_m vss 2f
Cw_own_b own_b vss 2f
Cw_own_t own_t vss 2f

.ends phase_drivers
