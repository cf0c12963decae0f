* rodqcc input steps
.include ../circuits/rodqcc.spice
.include ../benches/sequencer_drive.inc

.param vdd=1.8 vcm=0.15
.param vstep=100m vsmall=1m side=1 high=1 low=1 decisions=20
.param release=50n lead=6 tick=6.25n
.param rsource_p=10k rsource_n=10k
.param cline_p=0.5p cline_n=0.5p
.param first_latch={release + 3.125n + 7*tick + lead*50n}
.csparam lead={lead}
.csparam side={side}
.csparam high={high}
.csparam low={low}
.csparam decisions={decisions}
.csparam final_level={vcm - vsmall}

* supplies
vdd vdd 0 {vdd}
vdd_dig vdd_dig 0 {vdd}

* phases
xsequencer vdd_dig 0 cs_reset out_reset transfer own_input latch sequencer_drive release_time={release}

* stepped level
* The level sits vstep above vcm through the lead-in and then for high decisions
* at a time, and vsmall below vcm for low decisions at a time. It changes 1 ns
* after a latch rises, as in the decide bench.
vlevel level 0 pulse({vcm + vstep} {vcm - vsmall} {first_latch + 1n} 0.5n 0.5n
+ {low*50n - 0.5n} {(high + low)*50n})

* inputs
* side 1 steps inp and side -1 steps inn, and the other input holds vcm. A small
* decision after a step therefore has the sign that a step not yet settled spoils.
bsource_p source_p 0 v = {vcm} + {(1 + side)/2}*(v(level) - {vcm})
bsource_n source_n 0 v = {vcm} + {(1 - side)/2}*(v(level) - {vcm})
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

.options reltol=1e-4 method=gear
.tran 20p {first_latch + decisions*50n} 0 200p

.control
save v(out) v(latch) v(vdd) v(cs_reset) v(out_reset) v(inp) v(inn) v(xdut.vr)
+ v(xdut.xpreamp.cs_top_p) v(xdut.xpreamp.cs_top_n)
run

* count decisions
* Decision k is sampled 25 ns after its latch rises. The first counted decision
* still sees the lead-in level, and each small stretch starts after a step.
let half = mean(v(vdd))/2
let correct = 0
let correct_small = 0
let small = 0
let discard = 0
let wrong_run = 0
let k = 1
while k le decisions
  let rise = lead + k
  meas tran latch_time when v(latch)=$&half rise=$&rise
  let sample_time = latch_time + 25e-9
  meas tran out_level find v(out) at=$&sample_time
  let decided = out_level gt half
  let position = k - 2 - (high + low)*floor((k - 2)/(high + low))
  let is_small = (k gt 1) and (position lt low)
  let expected = (side gt 0)
  if is_small
    let expected = 1 - expected
  end
  let right = decided eq expected
  let correct = correct + right
  if is_small
    let small = small + 1
    let correct_small = correct_small + right
    if position eq 0
      let wrong_run = 0
    end
    if right
      let wrong_run = -1
    end
    if wrong_run ge 0 and right eq 0
      let wrong_run = wrong_run + 1
      if wrong_run gt discard
        let discard = wrong_run
      end
    end
  end
  echo decision $&k small $&is_small expected $&expected out $&out_level
  let k = k + 1
end
print correct correct_small small discard

* settling of the stepped input
* Taken in the first small decision, in mV against the level that the input
* settles to, at the start and end of its soft reset and at its latch.
let stepped = ((1 + side)/2)*v(inp) + ((1 - side)/2)*v(inn)
let stepped_error = (stepped - final_level)*1e3
let first_small = lead + 2
meas tran soft_start when v(cs_reset)=$&half fall=$&first_small
meas tran soft_end when v(out_reset)=$&half fall=$&first_small
meas tran first_small_latch when v(latch)=$&half rise=$&first_small
meas tran error_soft_start find stepped_error at=$&soft_start
meas tran error_soft_end find stepped_error at=$&soft_end
meas tran error_latch find stepped_error at=$&first_small_latch
print error_soft_start error_soft_end error_latch

* headroom of the reset level
let headroom_reset = lead + 2
.include ../benches/headroom.inc
.endc
.end
