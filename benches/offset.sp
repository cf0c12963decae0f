* rodqcc offset bench
.include ../circuits/rodqcc.spice
.include sequencer_drive.inc
.include trip_tracker.inc

.param vdd=1.8 vcm=0.3
.param release=50n lead=6 tick=6.25n
.param searches=10 dithers=4
.param rsource_p=10k rsource_n=10k
.param cline_p=0.5p cline_n=0.5p
.param first_tick={release + 3.125n + lead*50n}
.csparam lead={lead}
.csparam decisions={searches + dithers + 1}
.param last_latch={first_tick + 7*tick + (searches + dithers)*50n}

* supplies
vdd vdd 0 {vdd}
vdd_dig vdd_dig 0 {vdd}

* phases
* The sequencer leaves reset early and the comparator runs through a lead-in of
* lead decisions, in which vr settles to its loaded periodic level.
xsequencer vdd_dig 0 cs_reset out_reset transfer own_input latch sequencer_drive release_time={release}

* input difference
* The search starts at 16 mV steps, so it covers offsets up to 40 mV, and ends at 0.16 mV.
xtracker out cs_reset diff 0 trip_tracker level={vdd} first={first_tick + 50n} period=50n
+ searches={searches} dithers={dithers} first_step=16m ratio=0.6 tick={tick}

* inputs
bsource_p source_p 0 v = {vcm} + 0.5*v(diff)
bsource_n source_n 0 v = {vcm} - 0.5*v(diff)
rsource_p source_p inp {rsource_p}
rsource_n source_n inn {rsource_n}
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
* reltol 1e-4 saves a third to a half of the run time. At 1e-5 the trip points moved by under 0.03 mV.
.options reltol=1e-4 method=gear
.tran 20p {last_latch + 8n} 0 200p

.control
save v(out) v(latch) v(vdd) v(out_reset) v(diff) v(xdut.vr) v(xdut.xpreamp.cs_top_p) v(xdut.xpreamp.cs_top_n)
run

* read each decision and the difference it saw
* Decision k is read 5 ns after its latch rises, before the next update starts.
let half = mean(v(vdd))/2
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

* average the dither
* The last four decisions are made at the final step. A trip point that was
* reached gives both outcomes among them. Near the trip point a decision can
* also depend on the one before, so the four differences are averaged.
let first_dither = decisions - 4
let highs = 0
let total = 0
let k = first_dither
while k lt decisions
  let highs = highs + decided[k]
  let total = total + seen[k]
  let k = k + 1
end

* report the trip point
* A search that did not reach the trip point prints no offset, and the measure
* on an impossible level fails, which voids the run.
if highs gt 0 and highs lt 4
  let offset = 1e3*total/4
  print offset
else
  echo search did not converge
  meas tran no_trip when v(out)=10
end

* headroom of the reset level
let headroom_reset = lead + 8
.include headroom.inc
.endc
.end
