* Q-ccAmp pair, schematic
.subckt qcc_half vdd vss in_own in_other vr cs_reset_b out_reset_d transfer_d sel_own sel_other vout cs_top
+ precharge vpre
XMsel_own gate sel_own in_own vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMsel_other gate_other sel_other in_other vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMprecharge gate precharge vpre vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
XMrelease gate cs_reset_b gate_other vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMcs_reset cs_top cs_reset_b vr vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMin_a drain gate cs_top cs_top sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16
+ pd=8.58 ps=8.58 nf=1
XMin_b drain gate cs_top cs_top sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMcomp vout gate vout vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15
XMtransfer vout transfer_d drain vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMout_reset vout out_reset_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends qcc_half

* pair
.subckt qcc_pair vdd vss inp inn vr cs_reset_b out_reset_d transfer_d sel_own sel_other vout_p vout_n
+ vpre
XMpr_n1 precharge sel_own vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMpr_n2 precharge sel_other vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMpr_p1 precharge_m sel_own vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMpr_p2 precharge sel_other precharge_m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xhalf_p vdd vss inp inn vr cs_reset_b out_reset_d transfer_d sel_own sel_other vout_p cs_top_p precharge vpre qcc_half
Xhalf_n vdd vss inn inp vr cs_reset_b out_reset_d transfer_d sel_own sel_other vout_n cs_top_n precharge vpre qcc_half
.ends qcc_pair
