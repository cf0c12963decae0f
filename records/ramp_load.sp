* rodqcc load on the ramp
.include ../circuits/rodqcc.spice
.include ../benches/sequencer_drive.inc
.include row_column.inc

.param vdd=1.8 vcm=0.3
.param release=50n lead=20 tick=6.25n
.param rsource_p=10k rsource_n=1k
.param cline_p=0.5p cline_n=0.5p
.param probe=10m step_tick=1.5 window=3n
.param step_time={release + 3.125n + (lead + 1)*50n + step_tick*tick}
.csparam probe={probe}
.csparam step_time={step_time}
.csparam window={window}
.csparam step_tick={step_tick}

* supplies
vdd vdd 0 {vdd}
vdd_dig vdd_dig 0 {vdd}

* phases
xsequencer vdd_dig 0 cs_reset out_reset transfer own_input latch sequencer_drive release_time={release}

* inputs
* inp and inn sit at vcm. inn's source steps by probe at step_tick of the second
* decision after the lead-in, in the middle of a tick, so that the step settles
* before the next phase edge.
vsource_p source_p 0 {vcm}
vsource_n source_n 0 pwl(0 {vcm} {step_time} {vcm} {step_time + 100p} {vcm + probe})
rsource_p source_p inp {rsource_p}
rsource_n source_n inn {rsource_n}
cline_p inp 0 {cline_p}
cline_n inn 0 {cline_n}
vpin_n inn pin_n 0

* ramp copy
* vpre follows inn's source through a line of its own, as a second ramp buffer drives it.
rcopy source_n copy {rsource_n}
ccopy copy 0 {cline_n}

* comparator
xcolumn vdd 0 inp pin_n copy cs_reset out_reset transfer own_input latch out row_column

.options reltol=1e-5 chgtol=1e-17 method=gear
.tran 20p {step_time + window + 1n} 0 20p

.control
save i(vpin_n) v(inn)
run

* charge of the step
* The capacitance is the extra charge that enters the inn pin within the window
* after the step, over the step, against the same window one decision earlier.
* The drift compares that window with the one a decision before it, without a step.
let step_end = step_time + window
let quiet_time = step_time - 50e-9
let quiet_end = step_end - 50e-9
let early_time = step_time - 100e-9
let early_end = step_end - 100e-9
meas tran stepped_charge integ i(vpin_n) from=$&step_time to=$&step_end
meas tran quiet_charge integ i(vpin_n) from=$&quiet_time to=$&quiet_end
meas tran early_charge integ i(vpin_n) from=$&early_time to=$&early_end
meas tran stepped_level find v(inn) at=$&step_end
meas tran quiet_level find v(inn) at=$&quiet_end
let inn_capacitance = 1e15*(stepped_charge - quiet_charge)/probe
let drift = 1e15*(quiet_charge - early_charge)/probe
let settled_fraction = (stepped_level - quiet_level)/probe
print inn_capacitance drift settled_fraction
.endc
.end
