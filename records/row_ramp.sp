* rodqcc row bench
.include ../circuits/rodqcc.spice
.include ../benches/sequencer_drive.inc
.include ../benches/trip_tracker.inc
.include row_column.inc

.param vdd=1.8 vcm=0.3
.param window_low=0.15 window_high=0.45
.param row_level={window_low + window_high - vcm}
.param release=50n lead=6 tick=6.25n settle=8
.param rramp=2k cramp=0.5p rcopy=-1
.param rsource_p=10k cline_p=0.5p
.param searches=17 first_step=4m shift_searches=16 shift_step=2m dithers=4
.param reltol=1e-6 chgtol=1e-16 maxstep=50p
.param first_tick={release + 3.125n + lead*50n}
.param uniform_decisions={searches + dithers + 1}
.param bright_first={uniform_decisions + settle}
.param total_decisions={bright_first + shift_searches + dithers + 1}
.param row_switch={first_tick + 7*tick + (uniform_decisions - 1)*50n + 1n}
.param last_latch={first_tick + 7*tick + (total_decisions - 1)*50n}
.csparam lead={lead}
.csparam searches={searches}
.csparam shift_searches={shift_searches}
.csparam dithers={dithers}
.csparam bright_first={bright_first}
.csparam vcm={vcm}
.csparam row_level={row_level}

* supplies
vdd vdd 0 {vdd}
vdd_dig vdd_dig 0 {vdd}

* phases
xsequencer vdd_dig 0 cs_reset out_reset transfer own_input latch sequencer_drive release_time={release}

* trip search of the column under test
* The first tracker finds the trip point with the whole row at the pixel's level.
* The second starts after the row has gone bright and settled, adds to the first,
* and so searches the shift alone.
xuniform out cs_reset uniform_diff 0 trip_tracker level={vdd} first={first_tick + 50n} period=50n
+ searches={searches} dithers={dithers} first_step={first_step} ratio=0.6 tick={tick}
xbright out cs_reset bright_diff 0 trip_tracker level={vdd} first={first_tick + (bright_first + 1)*50n} period=50n
+ searches={shift_searches} dithers={dithers} first_step={shift_step} ratio=0.6 tick={tick}

* pixel lines
* The ramp is held and the pixel of the column under test is searched about vcm,
* one end of the window. The ramp node then carries only the two columns' charge,
* and the other column sits exactly as far from the ramp as a bright row does when
* a dark pixel converts. Its pixel first sits at vcm too, then steps to the other
* end of the window 1 ns after a latch rise.
bpixel pixel_source 0 v = {vcm} + v(uniform_diff) + v(bright_diff)
rpixel pixel_source pixel {rsource_p}
cpixel pixel 0 {cline_p}
vrow row_source 0 pwl(0 {vcm} {row_switch} {vcm} {row_switch + 1n} {row_level})
rrow row_source row_pixel {rsource_p}
crow row_pixel 0 {cline_p}

* ramp
* rramp stands for N*R_b and cramp for the line capacitance of one column, C_L/N,
* so that the other column carries the whole row's charge into the node with the
* row's own time constant R_b*C_L.
vramp ramp_source 0 {vcm}
rramp ramp_source ramp {rramp}
cramp ramp 0 {cramp}
vmeter ramp ramp_column 0
vmeter_row ramp ramp_row 0

* ramp copy
* vpre's buffer drives its own line, N*R of its own (rcopy, the ramp's when not given) with the
* ramp's C_L/N a column.
rcopy ramp_source copy {rcopy > 0 ? rcopy : rramp}
ccopy copy 0 {cramp}

* columns
xcolumn vdd 0 pixel ramp_column copy cs_reset out_reset transfer own_input latch out row_column
xrow vdd 0 row_pixel ramp_row copy cs_reset out_reset transfer own_input latch row_out row_column

* simulation
* At reltol 1e-5 the row shift moved by 7.5 uV at ff_hot against tighter runs, and
* at 1e-6 by at most 2.7 uV against reltol 1e-7 and a 10 ps step limit. minbreak
* and the 5 ps print step let maxstep go down to 10 ps. With ngspice's defaults a 10 ps limit stopped at a clock edge with a
* timestep too small.
.options reltol={reltol} chgtol={chgtol} method=gear minbreak=1e-15
.tran 5p {last_latch + 8n} 0 {maxstep}

.control
save v(out) v(latch) v(vdd) v(pixel_source) v(ramp) i(vmeter_row)
run

let half = mean(v(vdd))/2
let difference = v(pixel_source) - vcm

* read both searches
* Each search averages the differences of its last dithers decisions, made at its
* final step, and must see both outcomes among them. Decision k of the run is read
* 5 ns after latch rise lead + k + 1.
let trips = vector(2)
let charges = vector(2)
let ramp_levels = vector(2)
let missed = 0
let search = 0
while search lt 2
  let first_dither = searches + 1
  if search eq 1
    let first_dither = bright_first + shift_searches + 1
  end
  let highs = 0
  let total = 0
  let k = first_dither
  while k lt first_dither + dithers
    let rise = lead + k + 1
    meas tran latch_time when v(latch)=$&half rise=$&rise
    let sample_time = latch_time + 5e-9
    meas tran out_level find v(out) at=$&sample_time
    meas tran seen find difference at=$&latch_time
    let highs = highs + (out_level gt half)
    let total = total + seen
    echo search $&search decision $&k difference $&seen out $&out_level
    let k = k + 1
  end
  if highs eq 0 or highs eq dithers
    echo search $&search did not converge
    let missed = missed + 1
  end
  let trips[search] = 1e3*total/dithers

  * average charge and ramp over the dither decisions
  * The other column's charge is what it gives the ramp node, in fC a decision,
  * from latch rise to latch rise.
  let start_rise = lead + first_dither
  let end_rise = start_rise + dithers
  meas tran window_start when v(latch)=$&half rise=$&start_rise
  meas tran window_end when v(latch)=$&half rise=$&end_rise
  meas tran row_charge integ i(vmeter_row) from=$&window_start to=$&window_end
  meas tran ramp_mean avg v(ramp) from=$&window_start to=$&window_end
  let charges[search] = -1e15*row_charge/dithers
  let ramp_levels[search] = 1e3*(ramp_mean - vcm)
  let search = search + 1
end

* report
* A search that missed the trip point prints no figure, and the measure on an
* impossible level fails, which voids the run.
if missed gt 0
  meas tran no_trip when v(out)=10
  quit 1
end
let trip_uniform = trips[0]
let trip_bright = trips[1]
let row_shift = trip_bright - trip_uniform
let ramp_uniform = ramp_levels[0]
let ramp_bright = ramp_levels[1]
let ramp_shift = ramp_bright - ramp_uniform
let row_charge_uniform = charges[0]
let row_charge_bright = charges[1]
let charge_slope = (row_charge_bright - row_charge_uniform)/(row_level - vcm)
print trip_uniform trip_bright row_shift
print ramp_uniform ramp_bright ramp_shift
print row_charge_uniform row_charge_bright charge_slope
.endc
.end
