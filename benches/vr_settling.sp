* rodqcc reset-level settling bench
.include ../circuits/rodqcc.spice
.include sequencer_drive.inc

.param vdd=1.8 vcm=0.3
.param vstep=2m release=50n tick=6.25n decisions=24
.param first_latch={release + 3.125n + 7*tick}

* supplies
vdd vdd 0 {vdd}
vdd_dig vdd_dig 0 {vdd}

* phases
xsequencer vdd_dig 0 cs_reset out_reset transfer own_input latch sequencer_drive release_time={release}

* inputs
vsource_p source_p 0 pulse({vcm+vstep/2} {vcm-vstep/2} {first_latch+1n} 0.5n 0.5n {50n-0.5n} 100n)
vsource_n source_n 0 pulse({vcm-vstep/2} {vcm+vstep/2} {first_latch+1n} 0.5n 0.5n {50n-0.5n} 100n)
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

.options reltol=1e-5 method=gear
.tran 20p {first_latch + decisions*50n} 0 200p

.control
save v(vdd) v(out_reset) v(xdut.vr)
run

* sample vr at the end of each soft reset
* The last decision stands for the loaded periodic level. Decision k is settled
* when vr there and at every later decision lies within 1 mV of that level, so
* k decisions of lead-in are needed before a bench may measure.
let half = mean(v(vdd))/2
let count = 24
let level = vector(count)
let k = 0
while k lt count
  let fall = k + 1
  meas tran soft_end when v(out_reset)=$&half fall=$&fall
  meas tran vr_level find v(xdut.vr) at=$&soft_end
  let level[k] = vr_level
  let k = k + 1
end
let final = level[count - 1]
let settled = count - 1
let k = count - 1
while k ge 0
  if abs(level[k] - final) lt 1e-3
    let settled = k
  else
    break
  end
  let k = k - 1
end
let k = 0
while k lt count
  let this_level = level[k]
  let deviation_mv = (this_level - final)*1e3
  echo decision $&k vr $&this_level deviation_mv $&deviation_mv
  let k = k + 1
end
let vr_final = final
let lead_needed = settled
print vr_final lead_needed
.endc
.end
