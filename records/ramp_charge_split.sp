* rodqcc charge into the ramp by phase
.include ../circuits/rodqcc.spice
.include ../benches/sequencer_drive.inc

.param vdd=1.8 vcm=0.3
.param window_low=0.15 window_high=0.45
.param release=50n lead=8 tick=6.25n counted=4 settle=4
.param rsource_p=10k rsource_n=1k
.param cline_p=0.5p cline_n=0.5p
.param first_latch={release + 3.125n + 7*tick + lead*50n}
.param move_time={first_latch + counted*50n + 1n}
.param last_latch={first_latch + (2*counted + settle)*50n}
.csparam lead={lead}
.csparam counted={counted}
.csparam settle={settle}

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
rcopy source_n copy {rsource_n}
ccopy copy 0 {cline_n}

* comparator
xdut vdd 0 inp inn copy cs_reset out_reset transfer own_input latch out out_b rodqcc
cload out 0 20f
cload_b out_b 0 20f

* simulation
.options reltol=1e-5 chgtol=1e-16 method=gear
.tran 20p {last_latch + 1n} 0 50p

.control
save v(latch) v(source_p) i(vmeter_n) v(vdd) v(out_reset) v(cs_reset) v(xdut.vr)
+ v(xdut.xpreamp.cs_top_p) v(xdut.xpreamp.cs_top_n)
run

* split the charge of one decision at each level
* Level 0 is the last decision with the pixel on inn, level 1 the last with it at the other end.
* Each decision runs from a latch rise to the next. The edges of tick 7 and tick 3 take 1.5 ns
* each, three time constants of inn's line. Charges are in fC given by inn's source.
let half = mean(v(vdd))/2
let given = i(vmeter_n)*1e15
let level = 0
while level < 2
  let rise = lead + counted + level*(counted + settle - 1)
  let next = rise + 1
  meas tran latch_start when v(latch)=$&half rise=$&rise
  meas tran soft_start when v(cs_reset)=$&half fall=$&next
  meas tran amplify_start when v(out_reset)=$&half fall=$&next
  meas tran latch_end when v(latch)=$&half rise=$&next
  let latch_edge_end = latch_start + 1.5e-9
  let amplify_edge_end = amplify_start + 1.5e-9
  meas tran charge_latch_edge integ given from=$&latch_start to=$&latch_edge_end
  meas tran charge_latch_reset integ given from=$&latch_edge_end to=$&soft_start
  meas tran charge_soft integ given from=$&soft_start to=$&amplify_start
  meas tran charge_amplify_edge integ given from=$&amplify_start to=$&amplify_edge_end
  meas tran charge_amplify integ given from=$&amplify_edge_end to=$&latch_end
  echo split level $&level latch_edge $&charge_latch_edge latch_reset $&charge_latch_reset soft $&charge_soft amplify_edge $&charge_amplify_edge amplify $&charge_amplify
  let level = level + 1
end

* headroom of the reset level
let headroom_reset = lead + 2
.include ../benches/headroom.inc
.endc
.end
