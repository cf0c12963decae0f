* rodqcc sequencer drive

.subckt sequencer_drive vdd_dig vss cs_reset out_reset transfer own_input latch
+ release_time=100n standby_from=1 standby_until=2

* Clock and reset
* The clock rises half a period after time zero, so a release time on a
* multiple of 6.25 ns falls midway between two rising edges. The first tick 0
* then starts on the first rising edge after the release.
vclock clk vss pulse(0 {vdd} 3.125n 100p 100p 3.025n 6.25n)
vreset rst_n vss pwl(0 0 {release_time} 0 {release_time+100p} {vdd})

* Standby window
* enable falls at standby_from and rises at standby_until. The defaults lie
* past the end of every run, so a deck that sets neither never enters standby.
venable enable vss pwl(0 {vdd} {standby_from} {vdd} {standby_from+100p} 0
+ {standby_until+100p} 0 {standby_until+200p} {vdd})

* Convert to digital
* A single threshold keeps unknown states away from the clock input, where
* Icarus would count 0-x-1 as two rising edges.
asample [%vd(clk vss) %vd(rst_n vss) %vd(enable vss)] [clk_d rst_n_d enable_d] sequencer_in
.model sequencer_in adc_bridge(in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p)

* Run the sequencer in Icarus
* The output delay stands in for the clock-to-output delay of a flip-flop.
asequencer [clk_d rst_n_d enable_d]
+ [cs_reset_d out_reset_d transfer_d own_input_d latch_d valid_d] sequencer_cosim
.model sequencer_cosim d_cosim(simulation="ivlng" delay=350p
+ sim_args=["$ROOT/build/sequencer/rodqcc_sequencer.vvp"])

* Convert to analog
aphase [cs_reset_d out_reset_d transfer_d own_input_d latch_d valid_d]
+ [%vd(cs_reset_a vss) %vd(out_reset_a vss) %vd(transfer_a vss)
+ %vd(own_input_a vss) %vd(latch_a vss) %vd(valid vss)] sequencer_out
.model sequencer_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p)

* Buffer the phases
xbuffer_cs_reset cs_reset_a vss vss vdd_dig vdd_dig cs_reset sky130_fd_sc_hd__buf_2
xbuffer_out_reset out_reset_a vss vss vdd_dig vdd_dig out_reset sky130_fd_sc_hd__buf_2
xbuffer_transfer transfer_a vss vss vdd_dig vdd_dig transfer sky130_fd_sc_hd__buf_2
xbuffer_own_input own_input_a vss vss vdd_dig vdd_dig own_input sky130_fd_sc_hd__buf_2
xbuffer_latch latch_a vss vss vdd_dig vdd_dig latch sky130_fd_sc_hd__buf_2

.ends sequencer_drive
