* rodqcc supply ripple bench
.include ../circuits/rodqcc.spice
.include sequencer_drive.inc
.include trip_tracker.inc

.param vdd=1.8 vcm=0.3
.param ripple=30m ripple_tick=3
.param release=50n lead=6 tick=6.25n
.param first_tick={release + 3.125n + lead*50n}
.csparam lead={lead}
.param ripple_start={first_tick + 20*50n}
.param last_latch={first_tick + 7*tick + 87*50n}

* supplies
* The ripple starts with decision 20 and rises at the start of tick ripple_tick.
* Its edges span the phase edges, which follow the clock by about 0.6 ns.
vdd vdd_quiet 0 {vdd}
vripple_offset ripple_base vdd_quiet pulse(0 {-ripple/2} {ripple_start + ripple_tick*tick} 1n 1n 1 2)
vripple vdd ripple_base pulse(0 {ripple} {ripple_start + ripple_tick*tick} 1n 1n 99n 200n)
vdd_dig vdd_dig 0 {vdd}

* phases
* The sequencer leaves reset early and the comparator runs through a lead-in of
* lead decisions, in which vr settles to its loaded periodic level.
xsequencer vdd_dig 0 cs_reset out_reset transfer own_input latch sequencer_drive release_time={release}

* trip point without ripple
* Decisions 0 to 18, with updates after decisions 0 to 17
xquiet out cs_reset quiet 0 trip_tracker level={vdd} first={first_tick + 50n} period=50n
+ searches=14 dithers=4 first_step=16m ratio=0.6 tick={tick}

* trip points with ripple
* Decision 20 + position + 4*j belongs to the tracker of that position, for
* j from 0 to 16. Each tracker starts from the quiet trip point and covers 10 mV
* either way.
xrise out cs_reset shift_rise 0 trip_tracker level={vdd} first={ripple_start + 50n} period=200n
+ searches=12 dithers=4 first_step=4m ratio=0.6 tick={tick}
xhigh out cs_reset shift_high 0 trip_tracker level={vdd} first={ripple_start + 100n} period=200n
+ searches=12 dithers=4 first_step=4m ratio=0.6 tick={tick}
xfall out cs_reset shift_fall 0 trip_tracker level={vdd} first={ripple_start + 150n} period=200n
+ searches=12 dithers=4 first_step=4m ratio=0.6 tick={tick}
xlow out cs_reset shift_low 0 trip_tracker level={vdd} first={ripple_start + 200n} period=200n
+ searches=12 dithers=4 first_step=4m ratio=0.6 tick={tick}

* select the tracker of each decision
* The selection changes 1 ns after the clock edge that raises latch, the
* earliest point at which the previous decision no longer sees its input. The
* input filter then settles for about 3.5 time constants before the soft reset
* ends, so about 3 % of the difference between two trackers leaks into the
* next decision.
vselect_rise select_rise 0 pulse(0 1 {ripple_start - tick + 1n} 0.5n 0.5n {50n - 0.5n} 200n)
vselect_high select_high 0 pulse(0 1 {ripple_start + 50n - tick + 1n} 0.5n 0.5n {50n - 0.5n} 200n)
vselect_fall select_fall 0 pulse(0 1 {ripple_start + 100n - tick + 1n} 0.5n 0.5n {50n - 0.5n} 200n)
vselect_low select_low 0 pulse(0 1 {ripple_start + 150n - tick + 1n} 0.5n 0.5n {50n - 0.5n} 200n)
bdiff diff 0 v = v(quiet) + v(select_rise)*v(shift_rise) + v(select_high)*v(shift_high)
+ + v(select_fall)*v(shift_fall) + v(select_low)*v(shift_low)

* inputs
bsource_p source_p 0 v = {vcm} + 0.5*v(diff)
bsource_n source_n 0 v = {vcm} - 0.5*v(diff)
rsource_p source_p inp 10k
rsource_n source_n inn 10k
cline_p inp 0 0.5p
cline_n inn 0 0.5p

* ramp copy
* vpre follows inn's source through a line of its own, as a second ramp buffer drives it.
rcopy source_n copy 10k
ccopy copy 0 0.5p

* comparator
xdut vdd 0 inp inn copy cs_reset out_reset transfer own_input latch out out_b rodqcc
cload out 0 20f
cload_b out_b 0 20f

* simulation
* reltol 1e-4 saves a third to a half of the run time. At 1e-5 each trip point moved by under 0.011 mV
* and the trip shift by under 0.001 mV.
.options reltol=1e-4 method=gear
.tran 20p {last_latch + 8n} 0 200p

.control
save v(out) v(latch) v(vdd_dig) v(out_reset) v(diff) v(xdut.vr) v(xdut.xpreamp.cs_top_p) v(xdut.xpreamp.cs_top_n)
run

* read each decision and the difference it saw
* Decision k is read 5 ns after its latch rises, before the next update starts.
* The count must match the last decision of the low tracker.
let half = mean(v(vdd_dig))/2
let decisions = 88
let decided = vector(decisions)
let seen = vector(decisions)
let k = 0
while k lt decisions
  let rise = lead + k + 1
  meas tran latch_time when v(latch)=$&half rise=$&rise
  let sample_time = latch_time + 5e-9
  meas tran out_level find v(out) at=$&sample_time
  meas tran diff_level find v(diff) at=$&latch_time
  let decided[k] = out_level gt half
  let seen[k] = diff_level
  echo decision $&k diff $&diff_level out $&out_level
  let k = k + 1
end

* average the dither of each tracker
* Each tracker makes its last four decisions at its final step, four decisions
* apart with ripple. A tracker that reached its trip point gives both outcomes
* among them, and the trip point is the mean of the four differences.
let first_decision = vector(5)
let spacing = vector(5)
let first_decision[0] = 15
let spacing[0] = 1
let position = 1
while position le 4
  let first_decision[position] = 20 + position - 1 + 4*13
  let spacing[position] = 4
  let position = position + 1
end
let trips = vector(5)
let failed = 0
let tracker = 0
while tracker le 4
  let highs = 0
  let total = 0
  let j = 0
  while j lt 4
    let k = first_decision[tracker] + j*spacing[tracker]
    let highs = highs + decided[k]
    let total = total + seen[k]
    let j = j + 1
  end
  if highs eq 0 or highs eq 4
    echo tracker $&tracker did not converge
    let failed = 1
  end
  let trips[tracker] = 1e3*total/4
  let tracker = tracker + 1
end

* report the trip points and the largest shift
* A tracker that did not reach its trip point voids the run through a measure
* on an impossible level.
if failed eq 0
  let trip_quiet = trips[0]
  let trip_rise = trips[1]
  let trip_high = trips[2]
  let trip_fall = trips[3]
  let trip_low = trips[4]
  let trip_shift = 0
  let tracker = 1
  while tracker le 4
    let shift = abs(trips[tracker] - trip_quiet)
    if shift gt trip_shift
      let trip_shift = shift
    end
    let tracker = tracker + 1
  end
  print trip_quiet trip_rise trip_high trip_fall trip_low
  print trip_shift
else
  meas tran no_trip when v(out)=10
end

* headroom of the reset level
let headroom_reset = lead + 8
.include headroom.inc
.endc
.end
