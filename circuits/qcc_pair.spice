* Q-ccAmp pseudo-differential pair
.include qcc_half.spice

.subckt qcc_pair vdd vss inp inn vr cs_reset_b out_reset_d transfer_d sel_own sel_other vout_p vout_n
+ vpre

* precharge in the select gaps
* High only while both selects are low, so it can never join vpre to an input. In standby
* own_input holds sel_own high, and in the reset tick sel_other is high. The gate sits here
* rather than with the drivers, so that the pulse, twice a decision, drives no run between
* blocks. Narrower PMOS left the gates short of vpre at ss_cold.
XMpr_n1 precharge sel_own vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMpr_n2 precharge sel_other vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMpr_p1 precharge_m sel_own vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMpr_p2 precharge sel_other precharge_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* halves
* Each half sees its own input in the amplify phase and the other in the soft reset, so the
* preamp inverts: vout_n - vout_p follows inp - inn.
* The sampling nodes are named at this level, so that a bench reaches them by the same name
* in the schematic and in the extracted pair.
Xhalf_p vdd vss inp inn vr cs_reset_b out_reset_d transfer_d sel_own sel_other vout_p cs_top_p precharge vpre qcc_half
Xhalf_n vdd vss inn inp vr cs_reset_b out_reset_d transfer_d sel_own sel_other vout_n cs_top_n precharge vpre qcc_half
.ends qcc_pair
