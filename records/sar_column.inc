* SAR-mode study column and phases

* column with vr from the bench
* The blocks and the estimated wire loads are those of circuits/rodqcc.spice, with
* refgen left out so that the bench sets the reset level.
.subckt sar_column vdd vss inp inn vpre vr cs_reset out_reset transfer own_input latch out out_b
Xdrivers vdd vss cs_reset out_reset transfer own_input latch
+ cs_reset_b out_reset_d transfer_d sel_own sel_other latch_b phase_drivers
Xpreamp vdd vss inp inn vr cs_reset_b out_reset_d transfer_d sel_own sel_other
+ vout_p vout_n vpre qcc_pair
Xlatch vdd vss vout_p vout_n latch_b set_b reset_b sa_latch
Xoutput vdd vss set_b reset_b out out_b sr_latch
Cw_vr vr vss 5f
Cw_cs_reset_b cs_reset_b vss 5f
Cw_out_reset_d out_reset_d vss 5f
Cw_transfer_d transfer_d vss 5f
Cw_sel_own sel_own vss 5f
Cw_sel_other sel_other vss 5f
Cw_latch_b latch_b vss 5f
Cw_set_b set_b vss 5f
Cw_reset_b reset_b vss 5f
Cw_vout_p vout_p vss 5f
Cw_vout_n vout_n vss 5f
.ends sar_column

* phases of SAR mode
* own_input stays high, so Min's gate never leaves its own input. The soft reset
* lasts soft from the end of the reset tick, and the amplify phase runs from there
* to the latch tick, so a shorter soft reset leaves a longer amplify phase. Each
* phase rises and falls in 100 ps into a kit buffer, as from the sequencer.
.subckt sar_phases vdd_dig vss cs_reset out_reset transfer own_input latch
+ start=10n tick=6.25n soft=12.5n
vcs_reset cs_reset_a vss pulse(0 {vdd} {start} 100p 100p {tick-100p} {8*tick})
vout_reset out_reset_a vss pulse(0 {vdd} {start} 100p 100p {tick+soft-100p} {8*tick})
vtransfer transfer_a vss pulse(0 {vdd} {start+tick} 100p 100p {6*tick-100p} {8*tick})
vlatch latch_a vss pulse(0 {vdd} {start+7*tick} 100p 100p {tick-100p} {8*tick})
xbuffer_cs_reset cs_reset_a vss vss vdd_dig vdd_dig cs_reset sky130_fd_sc_hd__buf_2
xbuffer_out_reset out_reset_a vss vss vdd_dig vdd_dig out_reset sky130_fd_sc_hd__buf_2
xbuffer_transfer transfer_a vss vss vdd_dig vdd_dig transfer sky130_fd_sc_hd__buf_2
xbuffer_own_input vdd_dig vss vss vdd_dig vdd_dig own_input sky130_fd_sc_hd__buf_2
xbuffer_latch latch_a vss vss vdd_dig vdd_dig latch sky130_fd_sc_hd__buf_2
.ends sar_phases
