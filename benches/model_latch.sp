* rodqcc model fit, latch delay
.include @HEADER@
.include @NETLIST@

.param tick=6.25n period=25n small=@SMALL@ large=@LARGE@ level=@LEVEL@

* supplies
vdd vdd 0 {vdd}
vdd_dig vdd_dig 0 {vdd}

* latch clock through a standard cell
* Five decisions 25 ns apart. The first sets the output low, and the others see
* +small, -small, +large and -large as vout_n - vout_p.
vclock clock_a 0 pwl(0 0 10n 0 10.1n {vdd} 16.25n {vdd} 16.35n 0 35n 0 35.1n {vdd} 41.25n {vdd} 41.35n 0
+ 60n 0 60.1n {vdd} 66.25n {vdd} 66.35n 0 85n 0 85.1n {vdd} 91.25n {vdd} 91.35n 0
+ 110n 0 110.1n {vdd} 116.25n {vdd} 116.35n 0)
xbuffer clock_a 0 0 vdd_dig vdd_dig latch sky130_fd_sc_hd__buf_2

* preamp outputs through the output capacitance
.param t1={10n + tick + 3n}
vdrive_p drive_p 0 pwl(0 {level+large/2} {t1} {level+large/2} {t1+0.5n} {level-small/2}
+ {t1+period} {level-small/2} {t1+period+0.5n} {level+small/2}
+ {t1+2*period} {level+small/2} {t1+2*period+0.5n} {level-large/2}
+ {t1+3*period} {level-large/2} {t1+3*period+0.5n} {level+large/2})
vdrive_n drive_n 0 pwl(0 {level-large/2} {t1} {level-large/2} {t1+0.5n} {level+small/2}
+ {t1+period} {level+small/2} {t1+period+0.5n} {level-small/2}
+ {t1+2*period} {level-small/2} {t1+2*period+0.5n} {level+large/2}
+ {t1+3*period} {level+large/2} {t1+3*period+0.5n} {level-large/2})
rdrive_p drive_p vout_p 20k
rdrive_n drive_n vout_n 20k
cout_p vout_p 0 @COUT@
cout_n vout_n 0 @COUT@

* latch_b from the phase drivers, the other phases idle
xdrivers vdd 0 0 0 0 0 latch cs_reset_b out_reset_d transfer_d sel_own sel_other latch_b phase_drivers
xlatch vdd 0 vout_p vout_n latch_b set_b reset_b sa_latch
xoutput vdd 0 set_b reset_b out out_b sr_latch
cw_latch_b latch_b 0 5f
cw_set_b set_b 0 5f
cw_reset_b reset_b 0 5f
cload out 0 20f
cload_b out_b 0 20f

.options method=gear
.tran 10p {10n + 5*period}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(latch) v(latch_b) v(out) v(vout_p) v(vout_n)
run
wrdata @WAVES@ v(latch) v(latch_b) v(out) v(vout_p) v(vout_n)
echo "waves written"
.endc
.end
