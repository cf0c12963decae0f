* reset level generator
.subckt refgen vdd vss vr

* divider, 79/80 of vdd
* Eighty equal 10k units (0.69 x 20.5 um), so head resistance and process spread cancel in the
* ratio. The tap sits at 0.9875 vdd with 9.9k Thevenin resistance, because the two Cs resets load
* vr like 110k towards Vcap,DC and the loaded level must stay well above Vcap,DC. 2.2 uA from vdd.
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
XRbot39 tap38 tap39 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot40 tap39 tap40 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot41 tap40 tap41 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot42 tap41 tap42 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot43 tap42 tap43 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot44 tap43 tap44 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot45 tap44 tap45 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot46 tap45 tap46 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot47 tap46 tap47 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot48 tap47 tap48 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot49 tap48 tap49 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot50 tap49 tap50 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot51 tap50 tap51 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot52 tap51 tap52 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot53 tap52 tap53 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot54 tap53 tap54 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot55 tap54 tap55 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot56 tap55 tap56 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot57 tap56 tap57 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot58 tap57 tap58 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot59 tap58 tap59 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot60 tap59 tap60 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot61 tap60 tap61 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot62 tap61 tap62 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot63 tap62 tap63 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot64 tap63 tap64 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot65 tap64 tap65 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot66 tap65 tap66 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot67 tap66 tap67 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot68 tap67 tap68 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot69 tap68 tap69 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot70 tap69 tap70 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot71 tap70 tap71 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot72 tap71 tap72 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot73 tap72 tap73 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot74 tap73 tap74 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot75 tap74 tap75 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot76 tap75 tap76 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot77 tap76 tap77 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot78 tap77 tap78 vss sky130_fd_pr__res_high_po w=0.69 l=20.5
XRbot79 tap78 vss vss sky130_fd_pr__res_high_po w=0.69 l=20.5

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
Cw_tap39 tap39 vss 0.5f
Cw_tap40 tap40 vss 0.5f
Cw_tap41 tap41 vss 0.5f
Cw_tap42 tap42 vss 0.5f
Cw_tap43 tap43 vss 0.5f
Cw_tap44 tap44 vss 0.5f
Cw_tap45 tap45 vss 0.5f
Cw_tap46 tap46 vss 0.5f
Cw_tap47 tap47 vss 0.5f
Cw_tap48 tap48 vss 0.5f
Cw_tap49 tap49 vss 0.5f
Cw_tap50 tap50 vss 0.5f
Cw_tap51 tap51 vss 0.5f
Cw_tap52 tap52 vss 0.5f
Cw_tap53 tap53 vss 0.5f
Cw_tap54 tap54 vss 0.5f
Cw_tap55 tap55 vss 0.5f
Cw_tap56 tap56 vss 0.5f
Cw_tap57 tap57 vss 0.5f
Cw_tap58 tap58 vss 0.5f
Cw_tap59 tap59 vss 0.5f
Cw_tap60 tap60 vss 0.5f
Cw_tap61 tap61 vss 0.5f
Cw_tap62 tap62 vss 0.5f
Cw_tap63 tap63 vss 0.5f
Cw_tap64 tap64 vss 0.5f
Cw_tap65 tap65 vss 0.5f
Cw_tap66 tap66 vss 0.5f
Cw_tap67 tap67 vss 0.5f
Cw_tap68 tap68 vss 0.5f
Cw_tap69 tap69 vss 0.5f
Cw_tap70 tap70 vss 0.5f
Cw_tap71 tap71 vss 0.5f
Cw_tap72 tap72 vss 0.5f
Cw_tap73 tap73 vss 0.5f
Cw_tap74 tap74 vss 0.5f
Cw_tap75 tap75 vss 0.5f
Cw_tap76 tap76 vss 0.5f
Cw_tap77 tap77 vss 0.5f
Cw_tap78 tap78 vss 0.5f

.ends refgen
