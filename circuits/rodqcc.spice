* rodqcc column comparator
.include qcc_pair.spice
.include sa_latch.spice
.include sr_latch.spice
.include phase_drivers.spice
.include refgen.spice

.subckt rodqcc vdd vss inp inn vpre cs_reset out_reset transfer own_input latch out out_b

* phase drivers
Xdrivers vdd vss cs_reset out_reset transfer own_input latch
+ cs_reset_b out_reset_d transfer_d sel_own sel_other latch_b phase_drivers

* reset level
Xrefgen vdd vss vr refgen

* preamp
Xpreamp vdd vss inp inn vr cs_reset_b out_reset_d transfer_d sel_own sel_other
+ vout_p vout_n vpre qcc_pair

* decision
Xlatch vdd vss vout_p vout_n latch_b set_b reset_b sa_latch
Xoutput vdd vss set_b reset_b out out_b sr_latch

* estimated wire loads
* Each run between blocks is 20 um of met2, 0.3 um wide, with a neighbour 0.3 um away on
* either side. The nominal coefficients of Magic's sky130A.tech give 0.1 fF of area cap
* (17.5 aF/um2), 1.5 fF of fringe (37.76 aF/um of edge) and 3.3 fF of sidewall to the
* neighbours (50 aF/um over 0.3 + 0.3 um), about 5 fF. The nets inside qcc_pair and
* sa_latch are extracted with them.
Cw_vr vr vss 5f
Cw_cs_reset_b cs_reset_b vss 5f
Cw_out_reset_d out_reset_d vss 5f
Cw_transfer_d transfer_d vss 5f
Cw_sel_own sel_own vss 5f
Cw_sel_other sel_other vss 5f
Cw_latch_b latch_b vss 5f
Cw_set_b set_b vss 5f
Cw_reset_b reset_b vss 5f
Cw_vout_p vout_p vss 5f
Cw_vout_n vout_n vss 5f
.ends rodqcc
