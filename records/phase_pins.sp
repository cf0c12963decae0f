* rodqcc phase pins
.include ../circuits/rodqcc.spice
.include ../benches/sequencer_drive.inc

.param vdd=1.8 vcm=0.3
.param vstep=2m redge=1 cphase=0 release=50n lead=6 tick=6.25n
.param first_latch={release + 3.125n + 7*tick + lead*50n}
.csparam lead={lead}

* supplies
vdd vdd 0 {vdd}
vdd_dig vdd_dig 0 {vdd}

* phases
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
xdut vdd 0 inp inn copy cs_reset out_reset transfer own_input latch out out_b rodqcc
cload out 0 20f
cload_b out_b 0 20f

.options reltol=1e-5 method=gear
.tran 20p {first_latch + 110n} 0 50p

.control
save v(vdd) v(cs_reset) v(out_reset) v(transfer) v(own_input) v(latch)
+ i(vline_cs_reset) i(vline_out_reset) i(vline_transfer) i(vline_own_input) i(vline_latch)
+ v(xdut.vr) v(xdut.xpreamp.cs_top_p) v(xdut.xpreamp.cs_top_n)
run

* one decision period between two amplify phases
* No phase switches in the middle of the amplify phase, so an edge slowed by
* redge still falls whole inside the window.
let supply = mean(v(vdd))
let half = supply/2
let low_level = supply/10
let high_level = 9*supply/10
let decision = lead + 2
let next = lead + 3
meas tran window_start when v(out_reset)=$&half fall=$&decision
meas tran window_end when v(out_reset)=$&half fall=$&next
let window_start = window_start + 2*6.25e-9
let window_end = window_end + 2*6.25e-9

* charge and edges at each pin
* The charge that enters a pin in the window, over vdd, is the capacitance that
* the pin presents to its buffer, Miller charge included.
foreach pin cs_reset out_reset transfer own_input latch
  let current = i(vline_$pin)
  let entering = current*(current gt 0)
  meas tran charge integ entering from=$&window_start to=$&window_end
  let c_$pin = charge/supply*1e15
  meas tran rise_start when v($pin)=$&low_level rise=1 from=$&window_start
  meas tran rise_end when v($pin)=$&high_level rise=1 from=$&window_start
  meas tran fall_start when v($pin)=$&high_level fall=1 from=$&window_start
  meas tran fall_end when v($pin)=$&low_level fall=1 from=$&window_start
  let rise_$pin = (rise_end - rise_start)*1e9
  let fall_$pin = (fall_end - fall_start)*1e9
  print c_$pin rise_$pin fall_$pin
end

* headroom of the reset level
let headroom_reset = decision
.include ../benches/headroom.inc
.endc
.end
