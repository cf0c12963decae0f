* rodqcc standby bench
.include ../circuits/rodqcc.spice
.include ../benches/sequencer_drive.inc

.param vdd=1.8 vcm=0.3
.param vstep=1m release=50n tick=6.25n
.param rsource_p=10k rsource_n=1k
.param before=12 after=12 standby=20u
.param first_latch={release + 3.125n + 7*tick}
.param standby_from={first_latch + (before - 1)*50n - 3.5*tick}
.csparam before={before}
.csparam after={after}
.csparam standby_from={standby_from}
.csparam standby={standby}

* supplies
vdd vdd 0 {vdd}
vdd_dig vdd_dig 0 {vdd}

* phases
* enable falls in the middle of tick 3 of the last decision before standby, and the
* next reset tick is held. It rises in the middle of a held tick, standby after the
* middle of the first, so the first soft reset after standby starts on the 50 ns grid
* of the inputs as long as standby is a multiple of 50 ns.
xsequencer vdd_dig 0 cs_reset out_reset transfer own_input latch sequencer_drive
+ release_time={release} standby_from={standby_from} standby_until={standby_from + 5*tick + standby}

* inputs
* The difference starts at +vstep and flips 1 ns after each latch rises.
vsource_p source_p 0 pulse({vcm+vstep/2} {vcm-vstep/2} {first_latch+1n} 0.5n 0.5n {50n-0.5n} 100n)
vsource_n source_n 0 pulse({vcm-vstep/2} {vcm+vstep/2} {first_latch+1n} 0.5n 0.5n {50n-0.5n} 100n)
rsource_p source_p inp {rsource_p}
rsource_n source_n inn {rsource_n}
cline_p inp 0 0.5p
cline_n inn 0 0.5p

* ramp copy
* vpre follows inn's source through a line of its own, as a second ramp buffer drives it.
rcopy source_n copy {rsource_n}
ccopy copy 0 0.5p

* comparator
xdut vdd 0 inp inn copy cs_reset out_reset transfer own_input latch out out_b rodqcc
cload out 0 20f
cload_b out_b 0 20f

.options reltol=1e-4 method=gear
.tran 20p {standby_from + 5*tick + standby + (after + 1)*50n} 0 200p

.control
save v(out) v(latch) v(vdd) v(out_reset) v(source_p) v(source_n) v(xdut.vr)
+ v(xsequencer.valid) v(xdut.sel_own)
run

* read every decision
* Decision k is read 25 ns after its latch rises, its strobe in the tick after the
* latch tick, and vr at the end of its soft reset.
let half = mean(v(vdd))/2
let source_difference_wave = v(source_p) - v(source_n)
let total = before + after
let decided = vector(total)
let expected = vector(total)
let strobed = vector(total)
let level = vector(total)
let k = 0
while k lt total
  let rise = k + 1
  meas tran latch_time when v(latch)=$&half rise=$&rise
  let sample_time = latch_time + 25e-9
  let strobe_time = latch_time + 8e-9
  let input_time = latch_time - 1e-9
  meas tran out_level find v(out) at=$&sample_time
  meas tran valid_level find v(xsequencer.valid) at=$&strobe_time
  meas tran source_difference find source_difference_wave at=$&input_time
  meas tran soft_end when v(out_reset)=$&half fall=$&rise
  meas tran vr_level find v(xdut.vr) at=$&soft_end
  let decided[k] = out_level gt half
  let expected[k] = source_difference gt 0
  let strobed[k] = valid_level gt half
  let level[k] = vr_level
  let k = k + 1
end

* report each decision against the settled state before standby
* vr at the last decision before standby stands for the loaded periodic level.
let settled_level = level[before - 1]
let wrong_after_reset = 0
let wrong_after_standby = 0
let strobed_after_reset = 0
let strobed_after_standby = 0
let k = 0
while k lt total
  let correct = decided[k] eq expected[k]
  let deviation_mv = (level[k] - settled_level)*1e3
  let this_valid = strobed[k]
  echo decision $&k correct $&correct valid $&this_valid vr_deviation_mv $&deviation_mv
  if k lt before
    let wrong_after_reset = wrong_after_reset + 1 - correct
    let strobed_after_reset = strobed_after_reset + this_valid
  else
    let wrong_after_standby = wrong_after_standby + 1 - correct
    let strobed_after_standby = strobed_after_standby + this_valid
  end
  let k = k + 1
end

* gate select in standby
let standby_mid = standby_from + standby/2
meas tran sel_own_standby find v(xdut.sel_own) at=$&standby_mid
meas tran vr_standby find v(xdut.vr) at=$&standby_mid
print wrong_after_reset wrong_after_standby strobed_after_reset strobed_after_standby
print sel_own_standby vr_standby settled_level
.endc
.end
