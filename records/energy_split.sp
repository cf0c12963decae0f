* rodqcc energy split bench
.include ../build/circuits/rodqcc_split.spice
.include ../benches/sequencer_drive.inc

* comparator with a supply for each block
* rodqcc_split is circuits/rodqcc.spice with each block on a supply of its own and a 0 V meter
* between refgen and vr, written by make energy-split. The meter takes the charge that the Cs
* resets draw, which refgen passes on from its own supply.

.param vdd=1.8 vcm=0.3
.param vstep=2m redge=1 cphase=0 release=50n lead=6 tick=6.25n
.param first_latch={release + 3.125n + 7*tick + lead*50n}
.csparam lead={lead}

* supplies
vdd_drivers vdd_drivers 0 {vdd}
vdd_refgen vdd_refgen 0 {vdd}
vdd_preamp vdd_preamp 0 {vdd}
vdd_strongarm vdd_strongarm 0 {vdd}
vdd_output vdd_output 0 {vdd}
vdd_dig vdd_dig 0 {vdd}

* phases
* Each phase runs from its buffer through a 0 V meter to its pin, as in the phase-pin record.
xsequencer vdd_dig 0 cs_reset_buffer out_reset_buffer transfer_buffer own_input_buffer latch_buffer
+ sequencer_drive release_time={release}
.include phase_lines.inc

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
xdut vdd_drivers vdd_refgen vdd_preamp vdd_strongarm vdd_output 0 inp inn copy
+ cs_reset out_reset transfer own_input latch out out_b rodqcc_split
cload out 0 20f
cload_b out_b 0 20f

.options reltol=1e-5 method=gear
.tran 20p {first_latch + 460n} 0 200p

.control
save v(latch) v(vdd_preamp) v(out_reset) v(xdut.vr) v(xdut.xpreamp.cs_top_p) v(xdut.xpreamp.cs_top_n)
+ v(xdut.sel_own) v(xdut.sel_other) v(xdut.out_reset_d) v(xdut.transfer_d)
+ i(vdd_drivers) i(vdd_refgen) i(v.xdut.vmeter_vr) i(vdd_preamp) i(vdd_strongarm) i(vdd_output)
+ i(vline_cs_reset) i(vline_out_reset) i(vline_transfer) i(vline_own_input) i(vline_latch)
run

* average each supply over the eight decisions of the power bench
let half = mean(v(vdd_preamp))/2
let supply = mean(v(vdd_preamp))
let first = lead + 1
let last = lead + 9
meas tran start when v(latch)=$&half rise=$&first
meas tran stop when v(latch)=$&half rise=$&last
meas tran current_drivers avg i(vdd_drivers) from=$&start to=$&stop
meas tran current_refgen avg i(vdd_refgen) from=$&start to=$&stop
meas tran current_preamp avg i(vdd_preamp) from=$&start to=$&stop
meas tran current_vr avg i(v.xdut.vmeter_vr) from=$&start to=$&stop
meas tran current_strongarm avg i(vdd_strongarm) from=$&start to=$&stop
meas tran current_output avg i(vdd_output) from=$&start to=$&stop

* convert to energy per decision
let decisions = 8
let period = (stop - start)/decisions
let energy_drivers = -current_drivers*supply*period*1e12
* The Cs resets are counted with the preamp, and the rest of refgen's share is its divider.
let energy_vr = current_vr*supply*period*1e12
let energy_refgen = -current_refgen*supply*period*1e12 - energy_vr
let energy_preamp = -current_preamp*supply*period*1e12 + energy_vr
let energy_strongarm = -current_strongarm*supply*period*1e12
let energy_output = -current_output*supply*period*1e12
let energy_total = energy_drivers + energy_refgen + energy_preamp + energy_strongarm + energy_output
let power_total = energy_total/period*1e-6
print energy_drivers energy_refgen energy_preamp energy_strongarm energy_output energy_vr
print energy_total power_total

* charge that the pins draw from the sequencer's buffers
* Only the charge that enters a pin is counted, as in the phase-pin record, because that is
* what its buffer takes from the sequencer's supply. The specification's figure leaves the
* sequencer out, so the energy a column causes adds the pins to it.
let energy_pins = 0
foreach pin cs_reset out_reset transfer own_input latch
  let current = i(vline_$pin)
  let entering = current*(current gt 0)
  meas tran charge_$pin integ entering from=$&start to=$&stop
  let c_$pin = charge_$pin/decisions/supply*1e15
  let energy_pins = energy_pins + charge_$pin*supply/decisions*1e12
  print c_$pin
end
let energy_column = energy_total + energy_pins
print energy_pins energy_column

* select gap at both edges of the amplify window
* Each select is taken as on above 0.4 V, the select switch's threshold with its source at
* ground. A positive gap has both selects off, a negative one has both on. Cout is taken as
* collecting once out_reset_d falls below the same level, and gate_floating is how long after
* that sel_own comes on. With the input at 0.45 V the switch conducts well only near 0.7 of
* the supply, so gate_floating_full is taken there.
let threshold = 0.4
let conducting = 0.7*supply
let window_rise = lead + 4
meas tran window_end when v(latch)=$&half rise=$&window_rise
let before_end = window_end - 2n
meas tran own_off when v(xdut.sel_own)=$&threshold fall=1 td=$&before_end
meas tran other_on when v(xdut.sel_other)=$&threshold rise=1 td=$&before_end
meas tran transfer_off when v(xdut.transfer_d)=$&threshold fall=1 td=$&before_end
let after_end = window_end + 2n
meas tran other_off when v(xdut.sel_other)=$&threshold fall=1 td=$&after_end
meas tran own_on when v(xdut.sel_own)=$&threshold rise=1 td=$&after_end
meas tran own_full when v(xdut.sel_own)=$&conducting rise=1 td=$&after_end
meas tran cout_release when v(xdut.out_reset_d)=$&threshold fall=1 td=$&after_end
let gap_start = (own_on - other_off)*1e12
let gap_end = (other_on - own_off)*1e12
let gate_floating = (own_on - cout_release)*1e12
let gate_floating_full = (own_full - cout_release)*1e12
let other_after_transfer = (other_on - transfer_off)*1e12
print gap_start gap_end gate_floating gate_floating_full other_after_transfer

* headroom of the reset level
let headroom_reset = lead + 4
.include ../benches/headroom.inc
.endc
.end
