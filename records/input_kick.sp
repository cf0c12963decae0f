* rodqcc input kick
.include ../circuits/rodqcc.spice
.include ../benches/sequencer_drive.inc

.param vdd=1.8 vcm=0.3
.param pixel=2m release=50n lead=6 tick=6.25n
.param rsource_p=10k rsource_n=10k
.param cline_p=0.5p cline_n=0.5p
.param first_latch={release + 3.125n + 7*tick + lead*50n}
.csparam lead={lead}

* supplies
vdd vdd 0 {vdd}
vdd_dig vdd_dig 0 {vdd}

* phases
xsequencer vdd_dig 0 cs_reset out_reset transfer own_input latch sequencer_drive release_time={release}

* inputs
* inn holds vcm and inp holds pixel above it. The meters at the pins take the
* current that the comparator draws from each line.
vsource_p source_p 0 {vcm + pixel}
vsource_n source_n 0 {vcm}
rsource_p source_p inp {rsource_p}
rsource_n source_n inn {rsource_n}
cline_p inp 0 {cline_p}
cline_n inn 0 {cline_n}
vpin_p inp pin_p 0
vpin_n inn pin_n 0

* ramp copy
* vpre follows inn's source through a line of its own, as a second ramp buffer drives it.
rcopy source_n copy {rsource_n}
ccopy copy 0 {cline_n}

* comparator
xdut vdd 0 pin_p pin_n copy cs_reset out_reset transfer own_input latch out out_b rodqcc
cload out 0 20f
cload_b out_b 0 20f

.options reltol=1e-5 method=gear
.tran 20p {first_latch + 80n} 0 50p

.control
save v(vdd) v(cs_reset) v(out_reset) v(latch) v(inp) v(inn) v(source_p) v(source_n)
+ i(vpin_p) i(vpin_n) v(xdut.vr) v(xdut.xpreamp.cs_top_p) v(xdut.xpreamp.cs_top_n)
run

* phase edges of the decision after the lead-in
* The window runs from the start of one soft reset to the start of the next, so
* its three parts hold the soft reset, the amplify phase, and the latch and reset ticks.
let half = mean(v(vdd))/2
let decision = lead + 2
let next = lead + 3
meas tran soft_start when v(cs_reset)=$&half fall=$&decision
meas tran amplify_start when v(out_reset)=$&half fall=$&decision
meas tran latch_start when v(latch)=$&half rise=$&decision
meas tran window_end when v(cs_reset)=$&half fall=$&next

* kick on inp
* Errors are in mV against the source and charges in fC into the pin. The pushed
* charge is all that leaves the pin in the decision, and comes back within it.
let error_p = (v(inp) - v(source_p))*1e3
meas tran kick_high_p max error_p from=$&soft_start to=$&window_end
meas tran kick_low_p min error_p from=$&soft_start to=$&window_end
meas tran soft_end_error_p find error_p at=$&amplify_start
meas tran amplify_end_error_p find error_p at=$&latch_start
let current_p = i(vpin_p)*1e15
meas tran charge_soft_p integ current_p from=$&soft_start to=$&amplify_start
meas tran charge_amplify_p integ current_p from=$&amplify_start to=$&latch_start
meas tran charge_rest_p integ current_p from=$&latch_start to=$&window_end
let charge_net_p = charge_soft_p + charge_amplify_p + charge_rest_p
let pushed_p = -current_p*(current_p lt 0)
meas tran charge_pushed_p integ pushed_p from=$&soft_start to=$&window_end
print kick_high_p kick_low_p soft_end_error_p amplify_end_error_p
print charge_soft_p charge_amplify_p charge_rest_p charge_net_p charge_pushed_p

* kick on inn
let error_n = (v(inn) - v(source_n))*1e3
meas tran kick_high_n max error_n from=$&soft_start to=$&window_end
meas tran kick_low_n min error_n from=$&soft_start to=$&window_end
meas tran soft_end_error_n find error_n at=$&amplify_start
meas tran amplify_end_error_n find error_n at=$&latch_start
let current_n = i(vpin_n)*1e15
meas tran charge_soft_n integ current_n from=$&soft_start to=$&amplify_start
meas tran charge_amplify_n integ current_n from=$&amplify_start to=$&latch_start
meas tran charge_rest_n integ current_n from=$&latch_start to=$&window_end
let charge_net_n = charge_soft_n + charge_amplify_n + charge_rest_n
let pushed_n = -current_n*(current_n lt 0)
meas tran charge_pushed_n integ pushed_n from=$&soft_start to=$&window_end
print kick_high_n kick_low_n soft_end_error_n amplify_end_error_n
print charge_soft_n charge_amplify_n charge_rest_n charge_net_n charge_pushed_n

* headroom of the reset level
let headroom_reset = decision
.include ../benches/headroom.inc
.endc
.end
