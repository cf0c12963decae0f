* reset level generator
.subckt refgen vdd vss vr

* divider, 39/40 of vdd
* Forty equal 10k units (0.69 x 20.5 um), so head resistance and process spread cancel in the
* ratio. The tap sits at 0.975 vdd with 9.9k Thevenin resistance, because the two Cs resets load
* vr like 110k towards Vcap,DC and the loaded level must stay well above Vcap,DC. 4.4 uA from vdd.
XRtop vdd vr vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot1 vr tap1 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot2 tap1 tap2 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot3 tap2 tap3 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot4 tap3 tap4 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot5 tap4 tap5 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot6 tap5 tap6 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot7 tap6 tap7 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot8 tap7 tap8 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot9 tap8 tap9 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot10 tap9 tap10 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot11 tap10 tap11 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot12 tap11 tap12 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot13 tap12 tap13 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot14 tap13 tap14 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot15 tap14 tap15 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot16 tap15 tap16 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot17 tap16 tap17 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot18 tap17 tap18 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot19 tap18 tap19 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot20 tap19 tap20 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot21 tap20 tap21 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot22 tap21 tap22 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot23 tap22 tap23 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot24 tap23 tap24 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot25 tap24 tap25 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot26 tap25 tap26 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot27 tap26 tap27 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot28 tap27 tap28 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot29 tap28 tap29 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot30 tap29 tap30 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot31 tap30 tap31 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot32 tap31 tap32 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot33 tap32 tap33 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot34 tap33 tap34 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot35 tap34 tap35 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot36 tap35 tap36 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot37 tap36 tap37 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot38 tap37 tap38 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot39 tap38 vss vss sky130_fd_pr__res_high_po w=0.69 l=20.5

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
* Each tap is a short met1 jumper between two resistor heads.
Cw_tap1 tap1 vss 0.5f
Cw_tap2 tap2 vss 0.5f
Cw_tap3 tap3 vss 0.5f
Cw_tap4 tap4 vss 0.5f
Cw_tap5 tap5 vss 0.5f
Cw_tap6 tap6 vss 0.5f
Cw_tap7 tap7 vss 0.5f
Cw_tap8 tap8 vss 0.5f
Cw_tap9 tap9 vss 0.5f
Cw_tap10 tap10 vss 0.5f
Cw_tap11 tap11 vss 0.5f
Cw_tap12 tap12 vss 0.5f
Cw_tap13 tap13 vss 0.5f
Cw_tap14 tap14 vss 0.5f
Cw_tap15 tap15 vss 0.5f
Cw_tap16 tap16 vss 0.5f
Cw_tap17 tap17 vss 0.5f
Cw_tap18 tap18 vss 0.5f
Cw_tap19 tap19 vss 0.5f
Cw_tap20 tap20 vss 0.5f
Cw_tap21 tap21 vss 0.5f
Cw_tap22 tap22 vss 0.5f
Cw_tap23 tap23 vss 0.5f
Cw_tap24 tap24 vss 0.5f
Cw_tap25 tap25 vss 0.5f
Cw_tap26 tap26 vss 0.5f
Cw_tap27 tap27 vss 0.5f
Cw_tap28 tap28 vss 0.5f
Cw_tap29 tap29 vss 0.5f
Cw_tap30 tap30 vss 0.5f
Cw_tap31 tap31 vss 0.5f
Cw_tap32 tap32 vss 0.5f
Cw_tap33 tap33 vss 0.5f
Cw_tap34 tap34 vss 0.5f
Cw_tap35 tap35 vss 0.5f
Cw_tap36 tap36 vss 0.5f
Cw_tap37 tap37 vss 0.5f
Cw_tap38 tap38 vss 0.5f

.ends refgen
