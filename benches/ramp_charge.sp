* rodqcc charge into the ramp
.include ../circuits/rodqcc.spice
.include sequencer_drive.inc

.param vdd=1.8 vcm=0.3
.param window_low=0.15 window_high=0.45
.param release=50n lead=8 tick=6.25n counted=4 settle=4
.param rsource_p=10k rsource_n=1k rsource_copy=1k
.param cline_p=0.5p cline_n=0.5p
.param first_latch={release + 3.125n + 7*tick + lead*50n}
.param move_time={first_latch + counted*50n + 1n}
.param last_latch={first_latch + (2*counted + settle)*50n}
.csparam lead={lead}

* levels
* inn holds vcm, one end of the window, and inp starts on it and then moves to the other end.
.param pixel={vcm < 0.5*(window_low + window_high) ? window_high : window_low}

* supplies
vdd vdd 0 {vdd}
vdd_dig vdd_dig 0 {vdd}

* phases
xsequencer vdd_dig 0 cs_reset out_reset transfer own_input latch sequencer_drive release_time={release}

* inputs
* The pixel moves 1 ns after a latch rise, and settle decisions pass before the far level is
* counted. The meter takes the current that inn's source gives.
vsource_p source_p 0 pwl(0 {vcm} {move_time} {vcm} {move_time + 0.5n} {pixel})
vsource_n source_n 0 {vcm}
rsource_p source_p inp {rsource_p}
vmeter_n source_n meter_n 0
rsource_n meter_n inn {rsource_n}
cline_p inp 0 {cline_p}
cline_n inn 0 {cline_n}

* ramp copy
* vpre follows inn's source through a line of its own, as a second ramp buffer drives it.
rcopy source_n copy {rsource_copy}
ccopy copy 0 {cline_n}

* comparator
xdut vdd 0 inp inn copy cs_reset out_reset transfer own_input latch out out_b rodqcc
cload out 0 20f
cload_b out_b 0 20f

* simulation
* The charges are a few fC a decision, so the charge tolerance is far below the default.
.options reltol=1e-5 chgtol=1e-16 method=gear
.tran 20p {last_latch + 1n} 0 50p

.control
save v(latch) v(source_p) i(vmeter_n) v(vdd) v(out_reset) v(xdut.vr)
+ v(xdut.xpreamp.cs_top_p) v(xdut.xpreamp.cs_top_n)
run

* hand the waveforms to the charge measurement
wrdata ramp_charge.data v(latch) v(source_p) i(vmeter_n)

* headroom of the reset level
let half = mean(v(vdd))/2
let headroom_reset = lead + 2
.include headroom.inc
.endc
.end
