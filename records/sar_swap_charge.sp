* gate-swap charge between floating inputs
.include ../circuits/rodqcc.spice
.include ../benches/sequencer_drive.inc

.param vdd=1.8 vcm=0.3
.param release=50n tick=6.25n decisions=16
.param start_difference=10m cinput=1p
.param first_latch={release + 3.125n + 7*tick}
.csparam decisions={decisions}
.csparam cinput={cinput}

* supplies
vdd vdd 0 {vdd}
vdd_dig vdd_dig 0 {vdd}

* phases, today's mode
xsequencer vdd_dig 0 cs_reset out_reset transfer own_input latch sequencer_drive release_time={release}

* floating inputs
* Each input is a capacitor alone, charged to its start level by the initial condition.
* The 1 TOhm leaks only give the operating point a path, and take 1e-6 of the
* difference over the run.
cinput_p inp 0 {cinput}
cinput_n inn 0 {cinput}
rleak_p inp 0 1T
rleak_n inn 0 1T
.ic v(inp)={vcm + start_difference/2} v(inn)={vcm - start_difference/2}

* common-mode copy
* vpre takes vcm through a line of its own, as in the SAR-mode study. In today's mode the
* gates are precharged to it in the select gaps, so part of the charge that a gate carries
* from one input goes to vpre rather than to the other input.
vcopy common 0 {vcm}
rcopy common copy 1k
ccopy copy 0 0.5p

* comparator
xdut vdd 0 inp inn copy cs_reset out_reset transfer own_input latch out out_b rodqcc
cload out 0 20f
cload_b out_b 0 20f

* simulation
.options reltol=1e-5 chgtol=1e-16 method=gear
.tran 20p {first_latch + (decisions - 1)*50n + 1n} 0 50p

.control
save v(latch) v(vdd) v(inp) v(inn)
run

* difference and common mode at each latch rise
let half = mean(v(vdd))/2
let difference = vector(decisions)
let k = 0
while k lt decisions
  let rise = k + 1
  meas tran latch_time when v(latch)=$&half rise=$&rise
  meas tran in_p find v(inp) at=$&latch_time
  meas tran in_n find v(inn) at=$&latch_time
  let this_difference = in_p - in_n
  let difference[k] = this_difference
  let common_mode = (in_p + in_n)/2
  echo decision $&k difference $&this_difference common_mode $&common_mode
  let k = k + 1
end

* charge moved a decision
* Over the decisions after the first, the difference decays by the same fraction
* each decision. A charge q moved from inp to inn takes 2q/cinput off the difference.
let last = decisions - 1
let decay = (difference[last]/difference[1])^(1/(last - 1))
let swap_capacitance = cinput*(1 - decay)/2
let swap_charge = swap_capacitance*difference[1]
print decay swap_capacitance swap_charge
meas tran start_p find v(inp) at=0
meas tran start_n find v(inn) at=0
let drift = (in_p + in_n)/2 - (start_p + start_n)/2
print drift
.endc
.end
