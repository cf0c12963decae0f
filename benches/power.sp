* rodqcc power bench
.include ../circuits/rodqcc.spice
.include sequencer_drive.inc

.param vdd=1.8 vcm=0.3
.param vstep=2m release=1000n tick=6.25n
.param first_latch={release + 3.125n + 7*tick}

* supplies
* Only the comparator's own supply is measured. The sequencer and its buffers are shared by the column array.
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

* comparator
xdut vdd 0 inp inn cs_reset out_reset transfer own_input latch out out_b rodqcc
cload out 0 20f
cload_b out_b 0 20f

.options reltol=1e-5 method=gear
.tran 20p {first_latch + 460n} 0 200p

.control
save v(latch) v(vdd) i(vdd) v(out_reset) v(xdut.vr)
+ v(xdut.xpreamp.xhalf_p.cs_top) v(xdut.xpreamp.xhalf_n.cs_top)
run

* average over eight whole decisions
let half = mean(v(vdd))/2
let supply = mean(v(vdd))
meas tran start when v(latch)=$&half rise=1
meas tran stop when v(latch)=$&half rise=9
meas tran current avg i(vdd) from=$&start to=$&stop
let power = -current*supply*1e6
let energy = power*50e-9*1e6
print power energy

* headroom of the reset level
meas tran soft_end when v(out_reset)=$&half fall=4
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
