* SAR-mode preamp gain study
.include ../circuits/qcc_pair.spice
.include ../circuits/sa_latch.spice
.include ../circuits/sr_latch.spice
.include ../circuits/phase_drivers.spice
.include sar_column.inc

.param vdd=1.8 vcm=0.3
.param soft=12.5n start=10n tick=6.25n
.param vr_first=0.85 vr_step=0.05 levels=13
.param difference=1m
.csparam levels={levels}
.csparam vr_first={vr_first}
.csparam vr_step={vr_step}

* supplies
vdd vdd 0 {vdd}
vdd_dig vdd_dig 0 {vdd}

* phases
xphases vdd_dig 0 cs_reset out_reset transfer own_input latch sar_phases start={start} tick={tick} soft={soft}

* reset level
* vr steps up by vr_step every two decisions, in a 1 ns ramp in the latch tick,
* after one decision of lead-in at the first level.
.param vr_change={start + 7*tick + 1n}
bvr vr 0 v = {vcm + vr_first} + {vr_step}*min(max(floor(max(time - {vr_change}, 0)/100n)
+ + min(1, 100*(max(time - {vr_change}, 0)/100n - floor(max(time - {vr_change}, 0)/100n))) - 1, 0), {levels - 1})

* inputs
* Alternating +difference and -difference, set 1 ns after each latch rise. The 1 kOhm
* lines settle long before the soft reset, as a DAC top plate has settled before
* the comparator starts.
vsource_p source_p 0 pulse({vcm-difference/2} {vcm+difference/2} {vr_change} 0.5n 0.5n {50n-0.5n} 100n)
vsource_n source_n 0 pulse({vcm+difference/2} {vcm-difference/2} {vr_change} 0.5n 0.5n {50n-0.5n} 100n)
rsource_p source_p inp 1k
rsource_n source_n inn 1k
cline_p inp 0 0.5p
cline_n inn 0 0.5p

* common-mode copy
* own_input stays high in SAR mode, so sel_own never falls and Min's gates are never
* precharged. vpre only has to sit inside the window, and takes vcm through a line of its own.
vcopy common 0 {vcm}
rcopy common copy 1k
ccopy copy 0 0.5p

* comparator
xdut vdd 0 inp inn copy vr cs_reset out_reset transfer own_input latch out out_b sar_column
cload out 0 20f
cload_b out_b 0 20f

* simulation
* The tolerances of the gain bench, for signals of a millivolt.
.options reltol=1e-5 chgtol=1e-16 method=gear
.tran 20p {start + (2*levels + 1)*50n - 5n} 0 50p

.control
save v(latch) v(vdd) v(cs_reset) v(out_reset) v(inp) v(inn) v(vr) v(xdut.vout_p) v(xdut.vout_n)
+ v(xdut.xpreamp.cs_top_p) v(xdut.xpreamp.cs_top_n)
run

* gain, reset error and soft-reset end at each level
* Level j has its +difference decision in frame 2j+1 and its -difference decision
* in frame 2j+2, counted from frame 0 of the lead-in.
let half = mean(v(vdd))/2
let best_gain = 0
let best_vr_minus_vcm = 0
let j = 0
while j lt levels
  let swing = vector(2)
  let seen = vector(2)
  let side = 0
  while side lt 2
    let frame = 2*j + 1 + side
    let rise = frame + 1
    meas tran latch_time when v(latch)=$&half rise=$&rise
    meas tran out_p find v(xdut.vout_p) at=$&latch_time
    meas tran out_n find v(xdut.vout_n) at=$&latch_time
    meas tran in_p find v(inp) at=$&latch_time
    meas tran in_n find v(inn) at=$&latch_time
    let swing[side] = out_n - out_p
    let seen[side] = in_p - in_n
    let side = side + 1
  end
  let gain_level = (swing[0] - swing[1])/(seen[0] - seen[1])
  let output_common_mode = (out_p + out_n)/2

  * reset error and source-gate voltage of Min at the end of the soft reset
  let fall = 2*j + 2
  meas tran reset_end when v(cs_reset)=$&half fall=$&fall
  meas tran vr_level find v(vr) at=$&reset_end
  meas tran cs_reset_level find v(xdut.xpreamp.cs_top_p) at=$&reset_end
  meas tran soft_end when v(out_reset)=$&half fall=$&fall
  meas tran cs_soft_level find v(xdut.xpreamp.cs_top_p) at=$&soft_end
  meas tran in_soft find v(inp) at=$&soft_end
  let reset_error = vr_level - cs_reset_level
  let soft_end_vsg = cs_soft_level - in_soft
  let vr_minus_vcm = vr_first + j*vr_step
  echo level $&j vr_minus_vcm $&vr_minus_vcm gain $&gain_level reset_error $&reset_error soft_end_vsg $&soft_end_vsg
+ output_common_mode $&output_common_mode
  if gain_level gt best_gain
    let best_gain = gain_level
    let best_vr_minus_vcm = vr_minus_vcm
  end
  let j = j + 1
end
print best_gain best_vr_minus_vcm
.endc
.end
