* rodqcc decision delay bench
.include ../circuits/rodqcc.spice
.include sequencer_drive.inc

.param vdd=1.8 vcm=0.3
.param vstep=1m release=50n lead=6 tick=6.25n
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
* Decisions at -1, +1, -1 and +1 mV after the lead-in. The second and third are
* timed, and the fourth gives a wrong decision an edge to meet.
vsource_p source_p 0 pulse({vcm-vstep/2} {vcm+vstep/2} {first_latch+1n} 0.5n 0.5n {50n-0.5n} 100n)
vsource_n source_n 0 pulse({vcm+vstep/2} {vcm-vstep/2} {first_latch+1n} 0.5n 0.5n {50n-0.5n} 100n)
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
.tran 20p {first_latch + 160n} 0 20p

.control
save v(latch) v(vdd) v(out) v(out_b) v(out_reset) v(xdut.vr)
+ v(xdut.xpreamp.cs_top_p) v(xdut.xpreamp.cs_top_n)
run

* time each output edge from its latch edge
* The +1 mV decision must raise out and the -1 mV decision must lower it. Each
* edge is taken in its own direction, so an inverted or missing decision shows as
* a delay of a whole decision period or more.
let half = mean(v(vdd))/2
let rise_k = lead + 2
let fall_k = lead + 3
meas tran latch_rise when v(latch)=$&half rise=$&rise_k
meas tran latch_fall when v(latch)=$&half rise=$&fall_k
meas tran out_rise when v(out)=$&half rise=1 td=$&latch_rise
meas tran out_b_fall when v(out_b)=$&half fall=1 td=$&latch_rise
meas tran out_fall when v(out)=$&half fall=1 td=$&latch_fall
meas tran out_b_rise when v(out_b)=$&half rise=1 td=$&latch_fall
let delay = (out_rise - latch_rise)*1e9
print delay
let delay = (out_b_fall - latch_rise)*1e9
print delay
let delay = (out_fall - latch_fall)*1e9
print delay
let delay = (out_b_rise - latch_fall)*1e9
print delay

* headroom of the reset level
let headroom_reset = lead + 2
.include headroom.inc
.endc
.end
