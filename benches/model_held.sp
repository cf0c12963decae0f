* rodqcc model fit, preamp with vout held at two levels
.include @HEADER@
.include @NETLIST@

* top level with the preamp outputs and phases brought out, and sequencer
@TOP@

@DRIVE@

.param vstep=@STEP@ release=@RELEASE@ lead=@LEAD@ tick=6.25n
.param first_latch={release + 3.125n + 7*tick + lead*50n}
.param level_a=@LEVEL_A@ level_b=@LEVEL_B@

* supplies
vdd vdd 0 {vdd}
vdd_dig vdd_dig 0 {vdd}

* phases
* The lead-in is shorter than the benches' own, because the soft reset forgets vr. With two
* decisions in place of three, the fitted figures moved by under 0.1 %.
xsequencer vdd_dig 0 cs_reset out_reset transfer own_input latch sequencer_drive release_time={release}

* inputs
* The four measured decisions see +vstep, -vstep, +vstep and -vstep. Each level is
* set 1 ns after the previous latch rises, as in the gain bench.
.param t1={first_latch + 1n} t2={first_latch + 51n} t3={first_latch + 101n}
vdrive_p drive_p 0 pwl(0 {@VCM@+vstep/2} {t1} {@VCM@+vstep/2} {t1+0.5n} {@VCM@-vstep/2}
+ {t2} {@VCM@-vstep/2} {t2+0.5n} {@VCM@+vstep/2} {t3} {@VCM@+vstep/2} {t3+0.5n} {@VCM@-vstep/2})
vdrive_n drive_n 0 pwl(0 {@VCM@-vstep/2} {t1} {@VCM@-vstep/2} {t1+0.5n} {@VCM@+vstep/2}
+ {t2} {@VCM@+vstep/2} {t2+0.5n} {@VCM@-vstep/2} {t3} {@VCM@-vstep/2} {t3+0.5n} {@VCM@+vstep/2})
rsource_p drive_p inp 10k
rsource_n drive_n inn 10k
cline_p inp 0 0.5p
cline_n inn 0 0.5p

* ramp copy
* vpre follows inn's source through a line of its own, as a second ramp buffer drives it.
rcopy drive_n copy 10k
ccopy copy 0 0.5p

* held levels
* The first two measured decisions hold vout at level_a and the last two at level_b.
* The level changes in the latch tick, while out_reset_d grounds the outputs.
vlevel level 0 pwl(0 {level_a} {first_latch + 52n} {level_a} {first_latch + 53n} {level_b})

* comparator with its preamp outputs held
* Each output follows the level once out_reset_d is below a fifth of vdd, where the
* reset switch is off, and is at ground while the switch conducts.
xdut vdd 0 inp inn copy cs_reset out_reset transfer own_input latch out out_b
+ vout_p vout_n out_reset_d rodqcc_held
cload out 0 20f
cload_b out_b 0 20f
bhold hold 0 v = v(level) * min(1, max(0, (0.2*{vdd} - v(out_reset_d)) / (0.15*{vdd})))
vsense_p vout_p hold 0
vsense_n vout_n hold 0

* Against chgtol = 1e-17, no fitted figure moved by more than 0.02 %, and the run took 100 s
* in place of about 130 s (tt, vcm 0.15 V).
.options reltol=1e-5 chgtol=1e-16 method=gear
.tran 20p {first_latch + 160n} {release + (lead - 1)*50n} 50p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(cs_reset) v(out_reset) v(transfer) v(own_input) v(latch) v(inp) v(inn)
save v(xdut.cs_reset_b) v(out_reset_d) v(xdut.transfer_d) v(xdut.sel_own) v(xdut.sel_other)
save v(xdut.latch_b) v(xdut.vr) v(vout_p) v(vout_n) i(vsense_p) i(vsense_n)
@SAVE_MIN@
run
@NAME_MIN@
wrdata @WAVES@ v(cs_reset) v(out_reset) v(transfer) v(own_input) v(latch) v(inp) v(inn)
+ v(xdut.cs_reset_b) v(out_reset_d) v(xdut.transfer_d) v(xdut.sel_own) v(xdut.sel_other)
+ v(xdut.latch_b) v(xdut.vr) v(vout_p) v(vout_n) i(vsense_p) i(vsense_n)
+ source_p gate_p drain_p source_n gate_n drain_n
echo "waves written"
.endc
.end
