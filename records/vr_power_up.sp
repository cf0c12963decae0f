* rodqcc reset level at power-up
.include ../circuits/rodqcc.spice
.include ../benches/sequencer_drive.inc

.param vdd=1.8 vcm=0.3
.param vstep=2m ramp=1u release=50n tick=6.25n stop=3u
.param first_latch={release + 3.125n + 7*tick}
.csparam first_latch={first_latch}

* supplies
* Both supplies ramp from 0 V. The sequencer leaves reset early, so the Cs resets
* load vr while it is still charging.
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vdd_dig vdd_dig 0 pwl(0 0 {ramp} {vdd})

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
.tran 20p {stop} 0 200p

.control
save v(vdd) v(out_reset) v(xdut.vr) v(xdut.xpreamp.cs_top_p) v(xdut.xpreamp.cs_top_n)
run

* print vr and vdd every 20 ns for the curve
let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply/2
let samples = 150
let k = 0
while k lt samples
  let sample_time = k*20e-9
  meas tran vr_sample find v(xdut.vr) at=$&sample_time
  meas tran vdd_sample find v(vdd) at=$&sample_time
  echo curve $&sample_time $&vdd_sample $&vr_sample
  let k = k + 1
end

* sample vr at the end of each soft reset
* The clock is exact, so the soft resets end one decision period apart, counted
* back from the last to the first after the release. The last level stands for the loaded periodic level, and vr
* is settled from the first soft reset after which it stays within 1 mV of it.
meas tran ramp_end when v(vdd)=$&supply*0.9 rise=1
meas tran last_end when v(out_reset)=$&half fall=last
meas tran vr_final find v(xdut.vr) at=$&last_end
let count = floor((last_end - first_latch)/50e-9)
let settle_time = last_end
let k = 0
let settled = 1
while k le count
  let sample_time = last_end - k*50e-9
  meas tran vr_level find v(xdut.vr) at=$&sample_time
  let deviation_mv = (vr_level - vr_final)*1e3
  echo soft_end $&sample_time $&vr_level $&deviation_mv
  if settled gt 0 and abs(deviation_mv) lt 1
    let settle_time = sample_time
  else
    let settled = 0
  end
  let k = k + 1
end
let settle_us = settle_time*1e6
let ramp_end_us = ramp_end*1e6
print vr_final settle_us ramp_end_us

* headroom of the reset level
* Soft resets are counted from the first whose fall crosses half the final supply.
let headroom_reset = 40
.include ../benches/headroom.inc
.endc
.end
