* rodqcc decision delay bench
.include ../circuits/rodqcc.spice
.include sequencer_drive.inc

.param vdd=1.8 vcm=0.3
.param vstep=1m release=1000n tick=6.25n
.param first_latch={release + 3.125n + 7*tick}

* supplies
vdd vdd 0 {vdd}
vdd_dig vdd_dig 0 {vdd}

* phases
xsequencer vdd_dig 0 cs_reset out_reset transfer own_input latch sequencer_drive release_time={release}

* inputs
* Decisions at -1, +1 and -1 mV, so out makes one rising and one falling edge.
vsource_p source_p 0 pulse({vcm-vstep/2} {vcm+vstep/2} {first_latch+1n} 0.5n 0.5n {50n-0.5n} 100n)
vsource_n source_n 0 pulse({vcm+vstep/2} {vcm-vstep/2} {first_latch+1n} 0.5n 0.5n {50n-0.5n} 100n)
rsource_p source_p inp 10k
rsource_n source_n inn 10k
cline_p inp 0 0.5p
cline_n inn 0 0.5p

* comparator
xdut vdd 0 inp inn cs_reset out_reset transfer own_input latch out out_b rodqcc
cload out 0 20f
cload_b out_b 0 20f

.options reltol=1e-5 method=gear
.tran 20p {first_latch + 110n} 0 20p

.control
save v(latch) v(vdd) v(out) v(out_b) v(out_reset) v(xdut.vr)
+ v(xdut.xpreamp.xhalf_p.cs_top) v(xdut.xpreamp.xhalf_n.cs_top)
run

* time each output edge from its latch edge
* Each output is taken at its first crossing after the latch edge, so a wrong or
* missing decision shows as a long delay or a failed measure.
let half = mean(v(vdd))/2
let k = 2
while k le 3
  meas tran latch_time when v(latch)=$&half rise=$&k
  meas tran out_time when v(out)=$&half cross=1 td=$&latch_time
  meas tran out_b_time when v(out_b)=$&half cross=1 td=$&latch_time
  let delay = (out_time - latch_time)*1e9
  print delay
  let delay = (out_b_time - latch_time)*1e9
  print delay
  let k = k + 1
end

* headroom of the reset level
meas tran soft_end when v(out_reset)=$&half fall=2
meas tran vr_level find v(xdut.vr) at=$&soft_end
meas tran vcap_p find v(xdut.xpreamp.xhalf_p.cs_top) at=$&soft_end
meas tran vcap_n find v(xdut.xpreamp.xhalf_n.cs_top) at=$&soft_end
let headroom = vr_level - vcap_p
if vcap_n gt vcap_p
  let headroom = vr_level - vcap_n
end
print headroom
.endc
.end
