* SAR-mode offset study
.include ../circuits/qcc_pair.spice
.include ../circuits/sa_latch.spice
.include ../circuits/sr_latch.spice
.include ../circuits/phase_drivers.spice
.include sar_column.inc
.include ../benches/trip_tracker.inc

.param vdd=1.8 vcm=0.3
.param soft=12.5n start=10n tick=6.25n lead=1
.param vr_minus_vcm=0.9
.param searches=12 dithers=4 first_step=48m
.param first_tick={start + lead*50n}
.csparam lead={lead}
.csparam decisions={searches + dithers + 1}
.param last_latch={first_tick + 7*tick + (2*(searches + dithers) + 1)*50n}

* supplies
vdd vdd 0 {vdd}
vdd_dig vdd_dig 0 {vdd}

* phases and reset level
xphases vdd_dig 0 cs_reset out_reset transfer own_input latch sar_phases start={start} tick={tick} soft={soft}
vvr vr 0 {vcm + vr_minus_vcm}

* input difference
* The search of the offset bench, started at 48 mV and ending at 0.17 mV, because Min's
* threshold no longer cancels. Each level is held for two decisions, and the tracker
* follows the second. Cs is not fully reset at this vr, so a decision remembers the
* input of the one before, and a search that moved on every decision lost its way.
xtracker out cs_reset diff 0 trip_tracker level={vdd} first={first_tick + 100n} period=100n
+ searches={searches} dithers={dithers} first_step={first_step} ratio=0.6 tick={tick}

* inputs
* 1 kOhm lines, as in the SAR-mode gain study.
bsource_p source_p 0 v = {vcm} + 0.5*v(diff)
bsource_n source_n 0 v = {vcm} - 0.5*v(diff)
rsource_p source_p inp 1k
rsource_n source_n inn 1k
cline_p inp 0 0.5p
cline_n inn 0 0.5p

* common-mode copy
* own_input stays high in SAR mode, so sel_own never falls and Min's gates are never
* precharged. vpre only has to sit inside the window, and takes vcm through a line of its own.
vcopy common 0 {vcm}
rcopy common copy 1k
ccopy copy 0 0.5p

* comparator
xdut vdd 0 inp inn copy vr cs_reset out_reset transfer own_input latch out out_b sar_column
cload out 0 20f
cload_b out_b 0 20f

* simulation
.options reltol=1e-4 method=gear
.tran 20p {last_latch + 8n} 0 200p

.control
save v(out) v(latch) v(vdd) v(diff)
run

* read the second decision at each level and the difference it saw
let half = mean(v(vdd))/2
let decided = vector(decisions)
let seen = vector(decisions)
let k = 0
while k lt decisions
  let rise = lead + 2*k + 2
  meas tran latch_time when v(latch)=$&half rise=$&rise
  let sample_time = latch_time + 5e-9
  meas tran out_level find v(out) at=$&sample_time
  meas tran diff_level find v(diff) at=$&latch_time
  let decided[k] = out_level gt half
  let seen[k] = diff_level
  echo decision $&k diff $&diff_level out $&out_level
  let k = k + 1
end

* average the dither
* As in the offset bench, a trip point that was reached gives both outcomes
* among the last four decisions.
let first_dither = decisions - 4
let highs = 0
let total = 0
let k = first_dither
while k lt decisions
  let highs = highs + decided[k]
  let total = total + seen[k]
  let k = k + 1
end
if highs gt 0 and highs lt 4
  let offset = 1e3*total/4
  print offset
else
  echo search did not converge
  meas tran no_trip when v(out)=10
end
.endc
.end
