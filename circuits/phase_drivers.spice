* phase drivers
.subckt phase_drivers vdd vss cs_reset out_reset transfer own_input latch cs_reset_b out_reset_d transfer_d sel_own sel_other latch_b

* Invert cs_reset in one stage
* 0.65/1.3 drives the 11 fF of reset gates and loads the input with 2.5 fF
XMcsn cs_reset_b cs_reset vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nf=1
XMcsp cs_reset_b cs_reset vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 nf=1

* Buffer out_reset
* Minimum stages suffice for the two switch gates and about 10 fF of wiring
XMor1n out_reset_m out_reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMor1p out_reset_m out_reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMor2n out_reset_d out_reset_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMor2p out_reset_d out_reset_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* Buffer transfer
* Copy of the out_reset chain into the same load, so the two delays match
XMtr1n transfer_m transfer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMtr1p transfer_m transfer vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMtr2n transfer_d transfer_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMtr2p transfer_d transfer_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* Invert own_input
* A long NMOS held on by vdd starves the pull-down, so that own_b falls late and sel_own arrives
* after the precharge at the start of the amplify window, a pulse of 340 to 710 ps over the
* corners. The delay costs no gate load on a switching net.
XMoi1n own_b own_input own_b_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMoi1r own_b_s vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMoi1p own_b own_input vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* Drive sel_own
* 0.84 both ways turns the two select gates, the precharge NOR's inputs in qcc_pair and the run
* fast on both edges, so that the gap ends sharply.
XMson sel_own own_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMsop sel_own own_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* Delay own_input for the gap at the end of the window
* own_c follows own_input and falls late through a starved pull-down like own_b's, which makes
* the precharge at the end of the window 550 to 1720 ps long. Minimum widths, because own_c
* drives only the two gates of the NOR below.
XMoc_n own_c own_b own_c_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMoc_r own_c_s vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMoc_p own_c own_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* Drive sel_other
* A NOR of own_input and own_c leaves at once at the start of the window and arrives only
* after own_c at its end. The 0.84 NMOS on own_input pulls sel_other down before own_b falls;
* own_c's NMOS only holds it there. The series PMOS stay minimum: their slow rise only lengthens
* the gap at the end of the window, and they keep the load on own_input small.
XMst_n1 sel_other own_input vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMst_n2 sel_other own_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMst_p1 sel_other_m own_input vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMst_p2 sel_other own_c sel_other_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* Invert latch in a single stage
* One stage keeps the delay short. The wide NMOS speeds the falling edge that
* fires the latch. The PMOS only has to reset the latch within tick 0, so it is
* kept narrow, which also takes junction load off that falling edge.
XMlan latch_b latch vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XMlap latch_b latch vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* estimated wire loads
* Each internal net is a few um of met1 and li between neighbouring gates.
Cw_out_reset_m out_reset_m vss 2f
Cw_transfer_m transfer_m vss 2f
Cw_own_b own_b vss 2f
Cw_own_b_s own_b_s vss 0.5f
Cw_own_c own_c vss 1f
Cw_own_c_s own_c_s vss 0.5f
Cw_sel_other_m sel_other_m vss 0.5f

.ends phase_drivers
