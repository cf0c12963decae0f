* rodqcc supply ripple, slow-ramp bench
.include ../circuits/rodqcc.spice
.include ../benches/sequencer_drive.inc

.param vdd=1.8 vcm=0.3
.param ripple=30m ripple_tick=3
.param ramp_from=-0.5m ramp_to=0.5m decisions=100
.param release=50n lead=6 tick=6.25n
.param first_tick={release + 3.125n + lead*50n}
.param last_latch={first_tick + 7*tick + (decisions - 1)*50n}
.csparam lead={lead}
.csparam decisions={decisions}

* supplies
* Two comparators share the inputs and the phases. One runs from a quiet supply
* and one from a supply with the ripple of the ripple bench, from the first
* measured decision on.
vdd vdd 0 {vdd}
vripple_offset ripple_base vdd pulse(0 {-ripple/2} {first_tick + ripple_tick*tick} 1n 1n 1 2)
vripple vdd_ripple ripple_base pulse(0 {ripple} {first_tick + ripple_tick*tick} 1n 1n 99n 200n)
vdd_dig vdd_dig 0 {vdd}

* phases
xsequencer vdd_dig 0 cs_reset out_reset transfer own_input latch sequencer_drive release_time={release}

* input ramp
* The difference rises linearly over the measured decisions, 0.01 mV a decision
* with the defaults, so each ripple state is passed every 0.04 mV.
bdiff diff 0 v = {ramp_from} + ({ramp_to} - {ramp_from})*min(max((time - {first_tick})/({decisions}*50n), 0), 1)
bsource_p source_p 0 v = {vcm} + 0.5*v(diff)
bsource_n source_n 0 v = {vcm} - 0.5*v(diff)

* quiet comparator
rquiet_p source_p inp_quiet 10k
rquiet_n source_n inn_quiet 10k
cquiet_p inp_quiet 0 0.5p
cquiet_n inn_quiet 0 0.5p
* Each vpre follows inn's source through a line of its own, as a second ramp buffer drives it.
rquiet_copy source_n copy_quiet 10k
cquiet_copy copy_quiet 0 0.5p
xquiet vdd 0 inp_quiet inn_quiet copy_quiet cs_reset out_reset transfer own_input latch out_quiet out_b_quiet rodqcc
cquiet_out out_quiet 0 20f
cquiet_out_b out_b_quiet 0 20f

* comparator with ripple
rripple_p source_p inp_ripple 10k
rripple_n source_n inn_ripple 10k
cripple_p inp_ripple 0 0.5p
cripple_n inn_ripple 0 0.5p
rripple_copy source_n copy_ripple 10k
cripple_copy copy_ripple 0 0.5p
xripple vdd_ripple 0 inp_ripple inn_ripple copy_ripple cs_reset out_reset transfer own_input latch out_ripple out_b_ripple rodqcc
cripple_out out_ripple 0 20f
cripple_out_b out_b_ripple 0 20f

.options reltol=1e-4 method=gear
.tran 20p {last_latch + 8n} 0 200p

.control
save v(out_quiet) v(out_ripple) v(latch) v(vdd_dig) v(diff)
run

* find the first decision of each comparator that reads inp above inn
* Decision k is read 5 ns after its latch rises. The trip point is the mean of
* the differences at that decision and the one before.
let half = mean(v(vdd_dig))/2
let found_quiet = 0
let found_ripple = 0
let early = 0
let previous = 0
let k = 0
while k lt decisions
  let rise = lead + k + 1
  meas tran latch_time when v(latch)=$&half rise=$&rise
  let sample_time = latch_time + 5e-9
  meas tran quiet_level find v(out_quiet) at=$&sample_time
  meas tran ripple_level find v(out_ripple) at=$&sample_time
  meas tran diff_level find v(diff) at=$&latch_time
  if k eq 0 and (quiet_level gt half or ripple_level gt half)
    let early = 1
  end
  if quiet_level gt half and found_quiet eq 0
    let trip_quiet = 1e3*(diff_level + previous)/2
    let found_quiet = k + 1
  end
  if ripple_level gt half and found_ripple eq 0
    let trip_ripple = 1e3*(diff_level + previous)/2
    let found_ripple = k + 1
  end
  let previous = diff_level
  let k = k + 1
end

* report the trip points and their shift
* A comparator that never flipped, or flipped at the first decision, did not
* bracket its trip point, and a measure on an impossible level voids the run.
if found_quiet eq 0 or found_ripple eq 0 or early eq 1
  echo trip point not bracketed by the ramp
  meas tran no_trip when v(out_quiet)=10
else
  let ramp_trip_shift = abs(trip_ripple - trip_quiet)
  print trip_quiet trip_ripple ramp_trip_shift
end
.endc
.end
