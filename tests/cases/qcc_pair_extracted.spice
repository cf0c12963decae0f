* Q-ccAmp pair, extracted
* Flat and renumbered as an extraction writes it. The n half comes first, one finger of
* Min and one precharge switch have drain and source exchanged, and widths are in the
* kit's scaled form.
.subckt qcc_pair vdd vss inp inn vr cs_reset_b out_reset_d transfer_d sel_own sel_other vout_p vout_n vpre
X0 xhalf_n_gate sel_own inn vss sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 xhalf_n_drain xhalf_n_gate cs_top_n cs_top_n sky130_fd_pr__pfet_01v8 w=4e+06u l=250000u
X2 cs_top_n xhalf_n_gate xhalf_n_drain cs_top_n sky130_fd_pr__pfet_01v8 w=4e+06u l=250000u
X3 xhalf_p_drain xhalf_p_gate cs_top_p cs_top_p sky130_fd_pr__pfet_01v8 w=4e+06u l=250000u
X4 xhalf_p_drain xhalf_p_gate cs_top_p cs_top_p sky130_fd_pr__pfet_01v8 w=4e+06u l=250000u
X5 inp sel_own xhalf_p_gate vss sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X6 cs_top_p cs_reset_b vr vdd sky130_fd_pr__pfet_01v8 w=1e+06u l=150000u
X7 cs_top_n cs_reset_b vr vdd sky130_fd_pr__pfet_01v8 w=1e+06u l=150000u
X8 vpre precharge xhalf_n_gate vss sky130_fd_pr__nfet_01v8 w=1.5e+06u l=150000u
X9 xhalf_p_gate precharge vpre vss sky130_fd_pr__nfet_01v8 w=1.5e+06u l=150000u
X10 vout_n xhalf_n_gate vout_n vss sky130_fd_pr__nfet_01v8 w=1.6e+06u l=150000u
X11 vout_p xhalf_p_gate vout_p vss sky130_fd_pr__nfet_01v8 w=1.6e+06u l=150000u
X12 precharge sel_own vss vss sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X13 vss sel_other precharge vss sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X14 precharge_m sel_own vdd vdd sky130_fd_pr__pfet_01v8 w=1e+06u l=150000u
X15 precharge sel_other precharge_m vdd sky130_fd_pr__pfet_01v8 w=1e+06u l=150000u
.ends
