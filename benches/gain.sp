* rodqcc preamp gain bench
.include ../circuits/rodqcc.spice
.include sequencer_drive.inc

.param vdd=1.8 vcm=0.3
.param release=50n lead=6 tick=6.25n
.param first_latch={release + 3.125n + 7*tick + lead*50n}
.csparam lead={lead}

* supplies
vdd vdd 0 {vdd}
vdd_dig vdd_dig 0 {vdd}

* phases
* The sequencer leaves reset early and the comparator runs through a lead-in of
* lead decisions, in which vr settles to its loaded periodic level.
xsequencer vdd_dig 0 cs_reset out_reset transfer own_input latch sequencer_drive release_time={release}

* inputs
* Four decisions at +0.5, -0.5, +2 and -2 mV. Each level is set 1 ns after the
* previous latch rises.
.param t1={first_latch + 1n} t2={first_latch + 51n} t3={first_latch + 101n}
vsource_p source_p 0 pwl(0 {vcm+0.25m} {t1} {vcm+0.25m} {t1+0.5n} {vcm-0.25m}
+ {t2} {vcm-0.25m} {t2+0.5n} {vcm+1m} {t3} {vcm+1m} {t3+0.5n} {vcm-1m})
vsource_n source_n 0 pwl(0 {vcm-0.25m} {t1} {vcm-0.25m} {t1+0.5n} {vcm+0.25m}
+ {t2} {vcm+0.25m} {t2+0.5n} {vcm-1m} {t3} {vcm-1m} {t3+0.5n} {vcm+1m})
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

* Half a millivolt is about 0.05 fC on Cs, so the charge tolerance is far below the default.
* At chgtol = 1e-17 the gain moved by under 0.05 % and the run took half again as long.
.options reltol=1e-5 chgtol=1e-16 method=gear
.tran 20p {first_latch + 160n} 0 50p

.control
save v(latch) v(vdd) v(out_reset) v(inp) v(inn) v(xdut.vout_p) v(xdut.vout_n) v(xdut.vr)
+ v(xdut.xpreamp.cs_top_p) v(xdut.xpreamp.cs_top_n)
run

* sample the outputs as each latch rises
let half = mean(v(vdd))/2
let k = 1
let swing = vector(4)
let difference = vector(4)
while k le 4
  let rise = lead + k
  meas tran latch_time when v(latch)=$&half rise=$&rise
  meas tran out_p find v(xdut.vout_p) at=$&latch_time
  meas tran out_n find v(xdut.vout_n) at=$&latch_time
  meas tran in_p find v(inp) at=$&latch_time
  meas tran in_n find v(inn) at=$&latch_time
  let index = k - 1
  let swing[index] = out_n - out_p
  let difference[index] = in_p - in_n
  let k = k + 1
end

* gain from pairs of opposite inputs
let gain_small = (swing[0] - swing[1])/(difference[0] - difference[1])
let gain_large = (swing[2] - swing[3])/(difference[2] - difference[3])
let gain = gain_small
print gain
let gain = gain_large
print gain
print gain_small gain_large
let output_common_mode = (out_p + out_n)/2
print output_common_mode

* headroom of the reset level
let headroom_reset = lead + 3
.include headroom.inc
.endc
.end
