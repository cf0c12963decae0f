* rodqcc power bench
.include ../circuits/rodqcc.spice
.include sequencer_drive.inc

.param vdd=1.8 vcm=0.3
.param vstep=2m release=50n lead=6 tick=6.25n
.param first_latch={release + 3.125n + 7*tick + lead*50n}
.csparam lead={lead}

* supplies
* Only the comparator's own supply is measured. The sequencer and its buffers are shared by the column array.
vdd vdd 0 {vdd}
vdd_dig vdd_dig 0 {vdd}

* phases
* The sequencer leaves reset early and the comparator runs through a lead-in of
* lead decisions, in which vr settles to its loaded periodic level.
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
.tran 20p {first_latch + 460n} 0 200p

.control
save v(latch) v(vdd) i(vdd) v(out_reset) v(xdut.vr)
+ v(xdut.xpreamp.cs_top_p) v(xdut.xpreamp.cs_top_n)
run

* average over eight whole decisions
let half = mean(v(vdd))/2
let supply = mean(v(vdd))
let first = lead + 1
let last = lead + 9
meas tran start when v(latch)=$&half rise=$&first
meas tran stop when v(latch)=$&half rise=$&last
meas tran current avg i(vdd) from=$&start to=$&stop
let power = -current*supply*1e6
let energy = power*50e-9*1e6
print power energy

* headroom of the reset level
let headroom_reset = lead + 4
.include headroom.inc
.endc
.end
