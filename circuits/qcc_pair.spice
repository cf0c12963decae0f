* Q-ccAmp pseudo-differential pair
.include qcc_half.spice

.subckt qcc_pair vdd vss inp inn vr cs_reset_b out_reset_d transfer_d sel_own sel_other vout_p vout_n

* halves
* Each half sees its own input in the amplify phase and the other in the soft reset, so the
* preamp inverts: vout_n - vout_p follows inp - inn.
* The sampling nodes are named at this level, so that a bench reaches them by the same name
* in the schematic and in the extracted pair.
Xhalf_p vdd vss inp inn vr cs_reset_b out_reset_d transfer_d sel_own sel_other vout_p cs_top_p qcc_half
Xhalf_n vdd vss inn inp vr cs_reset_b out_reset_d transfer_d sel_own sel_other vout_n cs_top_n qcc_half
.ends qcc_pair
