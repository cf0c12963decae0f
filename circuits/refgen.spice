* reset level generator
.subckt refgen vdd vss vr

* divider, 636/637 of vdd
* 163 equal 40.7k units at the narrowest width (0.35 x 39.9 um), four in parallel on top and 159
* in series below, so head resistance and process spread cancel in the ratio. The tap sits at
* 0.998 vdd with 10.1k Thevenin resistance, because the two Cs resets load vr like 110k towards
* Vcap,DC and the loaded level must stay well above Vcap,DC. The bottom leg only sets the unloaded
* level, and every uA in it costs 0.09 pJ a decision, so it carries 0.28 uA.
XRtop1 vdd vr vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRtop2 vdd vr vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRtop3 vdd vr vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRtop4 vdd vr vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot1 vr tap1 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot2 tap1 tap2 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot3 tap2 tap3 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot4 tap3 tap4 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot5 tap4 tap5 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot6 tap5 tap6 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot7 tap6 tap7 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot8 tap7 tap8 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot9 tap8 tap9 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot10 tap9 tap10 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot11 tap10 tap11 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot12 tap11 tap12 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot13 tap12 tap13 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot14 tap13 tap14 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot15 tap14 tap15 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot16 tap15 tap16 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot17 tap16 tap17 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot18 tap17 tap18 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot19 tap18 tap19 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot20 tap19 tap20 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot21 tap20 tap21 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot22 tap21 tap22 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot23 tap22 tap23 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot24 tap23 tap24 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot25 tap24 tap25 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot26 tap25 tap26 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot27 tap26 tap27 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot28 tap27 tap28 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot29 tap28 tap29 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot30 tap29 tap30 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot31 tap30 tap31 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot32 tap31 tap32 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot33 tap32 tap33 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot34 tap33 tap34 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot35 tap34 tap35 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot36 tap35 tap36 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot37 tap36 tap37 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot38 tap37 tap38 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot39 tap38 tap39 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot40 tap39 tap40 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot41 tap40 tap41 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot42 tap41 tap42 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot43 tap42 tap43 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot44 tap43 tap44 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot45 tap44 tap45 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot46 tap45 tap46 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot47 tap46 tap47 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot48 tap47 tap48 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot49 tap48 tap49 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot50 tap49 tap50 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot51 tap50 tap51 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot52 tap51 tap52 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot53 tap52 tap53 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot54 tap53 tap54 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot55 tap54 tap55 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot56 tap55 tap56 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot57 tap56 tap57 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot58 tap57 tap58 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot59 tap58 tap59 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot60 tap59 tap60 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot61 tap60 tap61 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot62 tap61 tap62 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot63 tap62 tap63 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot64 tap63 tap64 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot65 tap64 tap65 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot66 tap65 tap66 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot67 tap66 tap67 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot68 tap67 tap68 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot69 tap68 tap69 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot70 tap69 tap70 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot71 tap70 tap71 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot72 tap71 tap72 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot73 tap72 tap73 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot74 tap73 tap74 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot75 tap74 tap75 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot76 tap75 tap76 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot77 tap76 tap77 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot78 tap77 tap78 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot79 tap78 tap79 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot80 tap79 tap80 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot81 tap80 tap81 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot82 tap81 tap82 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot83 tap82 tap83 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot84 tap83 tap84 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot85 tap84 tap85 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot86 tap85 tap86 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot87 tap86 tap87 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot88 tap87 tap88 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot89 tap88 tap89 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot90 tap89 tap90 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot91 tap90 tap91 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot92 tap91 tap92 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot93 tap92 tap93 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot94 tap93 tap94 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot95 tap94 tap95 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot96 tap95 tap96 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot97 tap96 tap97 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot98 tap97 tap98 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot99 tap98 tap99 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot100 tap99 tap100 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot101 tap100 tap101 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot102 tap101 tap102 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot103 tap102 tap103 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot104 tap103 tap104 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot105 tap104 tap105 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot106 tap105 tap106 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot107 tap106 tap107 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot108 tap107 tap108 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot109 tap108 tap109 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot110 tap109 tap110 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot111 tap110 tap111 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot112 tap111 tap112 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot113 tap112 tap113 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot114 tap113 tap114 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot115 tap114 tap115 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot116 tap115 tap116 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot117 tap116 tap117 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot118 tap117 tap118 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot119 tap118 tap119 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot120 tap119 tap120 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot121 tap120 tap121 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot122 tap121 tap122 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot123 tap122 tap123 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot124 tap123 tap124 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot125 tap124 tap125 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot126 tap125 tap126 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot127 tap126 tap127 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot128 tap127 tap128 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot129 tap128 tap129 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot130 tap129 tap130 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot131 tap130 tap131 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot132 tap131 tap132 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot133 tap132 tap133 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot134 tap133 tap134 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot135 tap134 tap135 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot136 tap135 tap136 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot137 tap136 tap137 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot138 tap137 tap138 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot139 tap138 tap139 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot140 tap139 tap140 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot141 tap140 tap141 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot142 tap141 tap142 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot143 tap142 tap143 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot144 tap143 tap144 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot145 tap144 tap145 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot146 tap145 tap146 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot147 tap146 tap147 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot148 tap147 tap148 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot149 tap148 tap149 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot150 tap149 tap150 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot151 tap150 tap151 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot152 tap151 tap152 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot153 tap152 tap153 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot154 tap153 tap154 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot155 tap154 tap155 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot156 tap155 tap156 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot157 tap156 tap157 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot158 tap157 tap158 vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRbot159 tap158 vss vss sky130_fd_pr__res_high_po w=0.35 l=39.9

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
Cw_tap79 tap79 vss 0.5f
Cw_tap80 tap80 vss 0.5f
Cw_tap81 tap81 vss 0.5f
Cw_tap82 tap82 vss 0.5f
Cw_tap83 tap83 vss 0.5f
Cw_tap84 tap84 vss 0.5f
Cw_tap85 tap85 vss 0.5f
Cw_tap86 tap86 vss 0.5f
Cw_tap87 tap87 vss 0.5f
Cw_tap88 tap88 vss 0.5f
Cw_tap89 tap89 vss 0.5f
Cw_tap90 tap90 vss 0.5f
Cw_tap91 tap91 vss 0.5f
Cw_tap92 tap92 vss 0.5f
Cw_tap93 tap93 vss 0.5f
Cw_tap94 tap94 vss 0.5f
Cw_tap95 tap95 vss 0.5f
Cw_tap96 tap96 vss 0.5f
Cw_tap97 tap97 vss 0.5f
Cw_tap98 tap98 vss 0.5f
Cw_tap99 tap99 vss 0.5f
Cw_tap100 tap100 vss 0.5f
Cw_tap101 tap101 vss 0.5f
Cw_tap102 tap102 vss 0.5f
Cw_tap103 tap103 vss 0.5f
Cw_tap104 tap104 vss 0.5f
Cw_tap105 tap105 vss 0.5f
Cw_tap106 tap106 vss 0.5f
Cw_tap107 tap107 vss 0.5f
Cw_tap108 tap108 vss 0.5f
Cw_tap109 tap109 vss 0.5f
Cw_tap110 tap110 vss 0.5f
Cw_tap111 tap111 vss 0.5f
Cw_tap112 tap112 vss 0.5f
Cw_tap113 tap113 vss 0.5f
Cw_tap114 tap114 vss 0.5f
Cw_tap115 tap115 vss 0.5f
Cw_tap116 tap116 vss 0.5f
Cw_tap117 tap117 vss 0.5f
Cw_tap118 tap118 vss 0.5f
Cw_tap119 tap119 vss 0.5f
Cw_tap120 tap120 vss 0.5f
Cw_tap121 tap121 vss 0.5f
Cw_tap122 tap122 vss 0.5f
Cw_tap123 tap123 vss 0.5f
Cw_tap124 tap124 vss 0.5f
Cw_tap125 tap125 vss 0.5f
Cw_tap126 tap126 vss 0.5f
Cw_tap127 tap127 vss 0.5f
Cw_tap128 tap128 vss 0.5f
Cw_tap129 tap129 vss 0.5f
Cw_tap130 tap130 vss 0.5f
Cw_tap131 tap131 vss 0.5f
Cw_tap132 tap132 vss 0.5f
Cw_tap133 tap133 vss 0.5f
Cw_tap134 tap134 vss 0.5f
Cw_tap135 tap135 vss 0.5f
Cw_tap136 tap136 vss 0.5f
Cw_tap137 tap137 vss 0.5f
Cw_tap138 tap138 vss 0.5f
Cw_tap139 tap139 vss 0.5f
Cw_tap140 tap140 vss 0.5f
Cw_tap141 tap141 vss 0.5f
Cw_tap142 tap142 vss 0.5f
Cw_tap143 tap143 vss 0.5f
Cw_tap144 tap144 vss 0.5f
Cw_tap145 tap145 vss 0.5f
Cw_tap146 tap146 vss 0.5f
Cw_tap147 tap147 vss 0.5f
Cw_tap148 tap148 vss 0.5f
Cw_tap149 tap149 vss 0.5f
Cw_tap150 tap150 vss 0.5f
Cw_tap151 tap151 vss 0.5f
Cw_tap152 tap152 vss 0.5f
Cw_tap153 tap153 vss 0.5f
Cw_tap154 tap154 vss 0.5f
Cw_tap155 tap155 vss 0.5f
Cw_tap156 tap156 vss 0.5f
Cw_tap157 tap157 vss 0.5f
Cw_tap158 tap158 vss 0.5f

.ends refgen
