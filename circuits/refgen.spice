* reset level generator
.subckt refgen vdd vss vr

* divider, 159/160 of vdd
* The tap sits at 0.994 vdd with 10.1k Thevenin resistance, because the two Cs resets load vr
* like 110k towards Vcap,DC and the loaded level must stay well above Vcap,DC. The bottom leg
* only sets the unloaded level. It draws 1.1 uA, 0.07 pJ a decision more than a 6.5M leg, whose
* 5100 um2 would not fit under the decoupling capacitors.
XRtop vdd vr vss sky130_fd_pr__res_high_po w=0.35 l=9.25

* bottom leg, 159 times the top
* Four equal devices carry four heads of 0.72k where 159 units had 159, so each is 405.2 um
* long against 159/4 x 9.25 um, and the leg matches 159 top devices at tt. Heads and body
* follow the resistor corners and temperature together, which holds the tap within 0.02 mV
* of 159/160. At the generator's 0.78 um finger pitch the divider covers about 1270 um2.
XRbot1 vr tap1 vss sky130_fd_pr__res_high_po w=0.35 l=405.2
XRbot2 tap1 tap2 vss sky130_fd_pr__res_high_po w=0.35 l=405.2
XRbot3 tap2 tap3 vss sky130_fd_pr__res_high_po w=0.35 l=405.2
XRbot4 tap3 vss vss sky130_fd_pr__res_high_po w=0.35 l=405.2

* decoupling
* 8 x 0.8 pF (5.7 pF at the low corner) holds the dip from two 225 fF resets to a few tens of mV
XCdec1 vr vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCdec2 vr vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCdec3 vr vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCdec4 vr vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCdec5 vr vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCdec6 vr vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCdec7 vr vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCdec8 vr vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* estimated wire loads
* Each tap is a short met1 jumper between the heads of two snaked devices.
Cw_tap1 tap1 vss 0.5f
Cw_tap2 tap2 vss 0.5f
Cw_tap3 tap3 vss 0.5f

.ends refgen
