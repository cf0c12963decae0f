* rodqcc noise estimate, operating points from two decisions
.include @HEADER@
.include @NETLIST@

* top level and sequencer, filled from the project files
@TOP@

@DRIVE@

.param vstep=2m release=@RELEASE@ lead=@LEAD@ tick=6.25n
.param first_latch={release + 3.125n + 7*tick + lead*50n}

* supplies
vdd vdd 0 {vdd}
vdd_dig vdd_dig 0 {vdd}

* phases
* The comparator runs through a lead-in of lead decisions, in which vr settles.
xsequencer vdd_dig 0 cs_reset out_reset transfer own_input latch sequencer_drive release_time={release}

* inputs
* Decision 0 sees +vstep and decision 1 sees -vstep. The sign flips 1 ns after the
* first latch rises, well before the second cs_reset.
vsource_p source_p 0 pwl(0 {@VCM@+vstep/2} {first_latch+1n} {@VCM@+vstep/2} {first_latch+1.5n} {@VCM@-vstep/2})
vsource_n source_n 0 pwl(0 {@VCM@-vstep/2} {first_latch+1n} {@VCM@-vstep/2} {first_latch+1.5n} {@VCM@+vstep/2})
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

.options reltol=1e-5 chgtol=1e-17 method=gear
.tran 20p {first_latch + 55n} {release + lead*50n} 20p

.control
save v(vdd) v(xdut.vr) v(xdut.out_reset_d) v(xdut.transfer_d) v(xdut.latch_b)
save v(xdut.vout_p) v(xdut.vout_n) v(xdut.xlatch.mid_p) v(xdut.xlatch.mid_n)
@SAVE_MIN@
run

* name the probed nets
let half = mean(v(vdd))/2
@NAME_MIN@
let out_p = v(xdut.vout_p)
let out_n = v(xdut.vout_n)
let vdiff = out_n - out_p
let common = (out_p + out_n)/2

* measure each decision
let k = 0
while k lt 2
  set tag = "d$&k"
  let search_from = @RELEASE@ + (@LEAD@ + k)*50e-9 + 10e-9

  * find the amplify window
  meas tran t_start when v(xdut.out_reset_d)=$&half fall=1 td=$&search_from
  meas tran t_end when v(xdut.transfer_d)=$&half fall=1 td=$&t_start
  meas tran t_fire when v(xdut.latch_b)=$&half fall=1 td=$&t_start
  let t_mid = (t_start + t_end)/2
  let t_inner_start = t_start + 1e-9
  let t_inner_end = t_end - 1e-9
  let t_before = t_mid - 1e-9
  let t_after = t_mid + 1e-9

  * sample the preamp output
  * The latch fires a little before transfer falls, and its kickback must not
  * enter the gain, so the earlier of the two edges is used.
  let t_sample = t_end
  if t_fire lt t_end
    let t_sample = t_fire
  end
  meas tran vdiff_end find vdiff at=$&t_sample
  meas tran common_end find common at=$&t_sample

  * time the latch integration
  meas tran t_mid_p when v(xdut.xlatch.mid_p)=0.5 rise=1 td=$&t_fire
  meas tran t_mid_n when v(xdut.xlatch.mid_n)=0.5 rise=1 td=$&t_fire
  let t_first = t_mid_p
  if t_mid_n lt t_mid_p
    let t_first = t_mid_n
  end
  let latch_time = t_first - t_fire
  let window = t_end - t_start

  let vdiff_end_$tag = vdiff_end
  let common_end_$tag = common_end
  let latch_time_$tag = latch_time
  let window_$tag = window

  * sample the reset level at the end of the soft reset
  meas tran soft_vr find v(xdut.vr) at=$&t_start
  let soft_vr_$tag = soft_vr

  foreach side p n
    * take charge and steps over the inner window
    meas tran charge integ current_$side from=$&t_inner_start to=$&t_inner_end
    meas tran source_a find source_$side at=$&t_inner_start
    meas tran source_b find source_$side at=$&t_inner_end
    meas tran out_a find out_$side at=$&t_inner_start
    meas tran out_b find out_$side at=$&t_inner_end
    let charge_{$side}_$tag = charge
    let source_step_{$side}_$tag = source_b - source_a
    let out_step_{$side}_$tag = out_b - out_a

    * sample the soft-reset bias
    meas tran soft_source find source_$side at=$&t_start
    meas tran soft_gate find gate_$side at=$&t_start
    meas tran soft_drain find drain_$side at=$&t_start
    meas tran soft_current find current_$side at=$&t_start
    let soft_source_{$side}_$tag = soft_source
    let soft_gate_{$side}_$tag = soft_gate
    let soft_drain_{$side}_$tag = soft_drain
    let soft_current_{$side}_$tag = soft_current

    * sample the mid-amplify bias
    meas tran mid_source find source_$side at=$&t_mid
    meas tran mid_gate find gate_$side at=$&t_mid
    meas tran mid_drain find drain_$side at=$&t_mid
    meas tran mid_current find current_$side at=$&t_mid
    meas tran current_before find current_$side at=$&t_before
    meas tran current_after find current_$side at=$&t_after
    let mid_source_{$side}_$tag = mid_source
    let mid_gate_{$side}_$tag = mid_gate
    let mid_drain_{$side}_$tag = mid_drain
    let mid_current_{$side}_$tag = mid_current
    let current_slope_{$side}_$tag = (current_after - current_before)/(t_after - t_before)
  end
  let k = k + 1
end

* report
echo "results"
foreach tag d0 d1
  print vdiff_end_$tag common_end_$tag latch_time_$tag window_$tag soft_vr_$tag
  foreach side p n
    print charge_{$side}_$tag source_step_{$side}_$tag out_step_{$side}_$tag
    print soft_source_{$side}_$tag soft_gate_{$side}_$tag soft_drain_{$side}_$tag soft_current_{$side}_$tag
    print mid_source_{$side}_$tag mid_gate_{$side}_$tag mid_drain_{$side}_$tag mid_current_{$side}_$tag current_slope_{$side}_$tag
  end
end
.endc
.end
