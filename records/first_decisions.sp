* rodqcc first decisions after reset and standby
.include ../circuits/rodqcc.spice
.include ../benches/sequencer_drive.inc

.param vdd=1.8 vcm=0.3
.param vstep=0.5m center=0 polarity=1 release=50n tick=6.25n
.param rsource_p=10k rsource_n=1k cline_p=0.5p cline_n=0.5p
.param before=12 after=12 standby=20u settled=4
.param first_latch={release + 3.125n + 7*tick}
.param standby_from={first_latch + (before - 1)*50n - 3.5*tick}
.csparam before={before}
.csparam after={after}
.csparam settled={settled}
.csparam vstep={vstep}
.csparam center={center}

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
* inp holds the pixel level, and inn alone carries the alternating vstep, so that
* a high-impedance inp has no step of its own to settle. The difference is
* center + polarity*vstep/2 in decision 0 and changes sign 1 ns after each latch rises.
vsource_p source_p 0 {vcm + center/2}
vsource_n source_n 0 pulse({vcm - center/2 - polarity*vstep/2} {vcm - center/2 + polarity*vstep/2}
+ {first_latch + 1n} 0.5n 0.5n {50n - 0.5n} 100n)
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
.tran 20p {standby_from + 5*tick + standby + (after + 1)*50n} 0 200p

.control
save v(out) v(latch) v(vdd) v(cs_reset) v(out_reset) v(source_p) v(source_n) v(inp) v(inn)
+ v(xdut.vr) v(xdut.vout_p) v(xdut.vout_n)
run

* read every decision
* Decision k is read 25 ns after its latch rises, and the preamp output as latch
* crosses half vdd at the pin, before the StrongARM kicks vout. vr and the error
* left on each input are read as out_reset falls at the pin, and the peak of the
* kick on each input between the falls of cs_reset and out_reset. Fast waveforms are
* read at their crossing, not at a time passed through $&, which keeps only six
* digits and so misses by up to 50 ps after standby.
let half = mean(v(vdd))/2
let difference_wave = v(source_p) - v(source_n)
let vout_wave = v(xdut.vout_n) - v(xdut.vout_p)
let error_p_wave = v(inp) - v(source_p)
let error_n_wave = v(inn) - v(source_n)
let total = before + after
let decided = vector(total)
let applied = vector(total)
let latch_times = vector(total)
let amplified = vector(total)
let level = vector(total)
let error_p = vector(total)
let error_n = vector(total)
let kick_p = vector(total)
let kick_n = vector(total)
let k = 0
while k lt total
  let rise = k + 1
  meas tran latch_time when v(latch)=$&half rise=$&rise
  let sample_time = latch_time + 25e-9
  let input_time = latch_time - 1e-9
  meas tran out_level find v(out) at=$&sample_time
  meas tran difference find difference_wave at=$&input_time
  meas tran vout_difference find vout_wave when v(latch)=$&half rise=$&rise
  meas tran vr_level find v(xdut.vr) when v(out_reset)=$&half fall=$&rise
  meas tran error_p_level find error_p_wave when v(out_reset)=$&half fall=$&rise
  meas tran error_n_level find error_n_wave when v(out_reset)=$&half fall=$&rise
  meas tran reset_end when v(cs_reset)=$&half fall=$&rise
  meas tran soft_end when v(out_reset)=$&half fall=$&rise
  meas tran kick_p_level max error_p_wave from=$&reset_end to=$&soft_end
  meas tran kick_n_level max error_n_wave from=$&reset_end to=$&soft_end
  let decided[k] = out_level gt half
  let applied[k] = difference
  let latch_times[k] = latch_time
  let amplified[k] = vout_difference
  let level[k] = vr_level
  let error_p[k] = error_p_level
  let error_n[k] = error_n_level
  let kick_p[k] = kick_p_level
  let kick_n[k] = kick_n_level
  let k = k + 1
end

* check the grid after standby
* A decision after standby that does not start on the inputs' grid voids the run
* through a measure on an impossible level.
let grid_error = (latch_times[before] - latch_times[0])/50e-9
let grid_error = abs(grid_error - floor(grid_error + 0.5))*50e-9
if grid_error gt 0.1e-9
  echo decisions after standby are off the input grid by $&grid_error s
  meas tran off_grid when v(out)=10
end

* fit the settled decisions
* The last settled decisions before standby, half of each sign, give the preamp's
* gain and the input difference at which its output crosses zero.
let sum_high = 0
let sum_low = 0
let count_high = 0
let count_low = 0
let k = before - settled
while k lt before
  if applied[k] gt center
    let sum_high = sum_high + amplified[k]
    let count_high = count_high + 1
  else
    let sum_low = sum_low + amplified[k]
    let count_low = count_low + 1
  end
  let k = k + 1
end
let preamp_gain = (sum_high/count_high - sum_low/count_low)/vstep
let settled_zero = center - (sum_high/count_high + sum_low/count_low)/(2*preamp_gain)
let settled_level = level[before - 1]

* report each decision against the settled ones
* The shift is the input difference at which this decision's preamp output
* crosses zero, less that of the settled decisions, in mV of inp - inn.
let wrong_after_reset = 0
let wrong_after_standby = 0
let k = 0
while k lt total
  let right = decided[k] eq (applied[k] gt center)
  let shift_mv = 1e3*(applied[k] - amplified[k]/preamp_gain - settled_zero)
  let vr_error_mv = 1e3*(level[k] - settled_level)
  let error_p_mv = 1e3*error_p[k]
  let error_n_mv = 1e3*error_n[k]
  let kick_p_mv = 1e3*kick_p[k]
  let kick_n_mv = 1e3*kick_n[k]
  if k lt before
    let index = k
    echo reset_decision $&index $&right $&shift_mv $&vr_error_mv $&kick_p_mv $&kick_n_mv $&error_p_mv $&error_n_mv
    let wrong_after_reset = wrong_after_reset + 1 - right
  else
    let index = k - before
    echo standby_decision $&index $&right $&shift_mv $&vr_error_mv $&kick_p_mv $&kick_n_mv $&error_p_mv $&error_n_mv
    let wrong_after_standby = wrong_after_standby + 1 - right
  end
  let k = k + 1
end
print preamp_gain settled_zero settled_level
print wrong_after_reset wrong_after_standby
.endc
.end
