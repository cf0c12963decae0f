* reset level generator
.subckt refgen vdd vss vr

* Divide vdd to 0.95 with 20 equal units
* A 20k unit (0.69 x 41.5 um) is used everywhere so the head resistance and
* process spread cancel in the ratio. 19k Thevenin, 4.5 uA from vdd.
XRtop vdd vr vss sky130_fd_pr__res_high_po w=0.69 l=41.5
XRbot1 vr tap1 vss sky130_fd_pr__res_high_po w=0.69 l=41.5
XRbot2 tap1 tap2 vss sky130_fd_pr__res_high_po w=0.69 l=41.5
XRbot3 tap2 tap3 vss sky130_fd_pr__res_high_po w=0.69 l=41.5
XRbot4 tap3 tap4 vss sky130_fd_pr__res_high_po w=0.69 l=41.5
XRbot5 tap4 tap5 vss sky130_fd_pr__res_high_po w=0.69 l=41.5
XRbot6 tap5 tap6 vss sky130_fd_pr__res_high_po w=0.69 l=41.5
XRbot7 tap6 tap7 vss sky130_fd_pr__res_high_po w=0.69 l=41.5
XRbot8 tap7 tap8 vss sky130_fd_pr__res_high_po w=0.69 l=41.5
XRbot9 tap8 tap9 vss sky130_fd_pr__res_high_po w=0.69 l=41.5
XRbot10 tap9 tap10 vss sky130_fd_pr__res_high_po w=0.69 l=41.5
XRbot11 tap10 tap11 vss sky130_fd_pr__res_high_po w=0.69 l=41.5
XRbot12 tap11 tap12 vss sky130_fd_pr__res_high_po w=0.69 l=41.5
XRbot13 tap12 tap13 vss sky130_fd_pr__res_high_po w=0.69 l=41.5
XRbot14 tap13 tap14 vss sky130_fd_pr__res_high_po w=0.69 l=41.5
XRbot15 tap14 tap15 vss sky130_fd_pr__res_high_po w=0.69 l=41.5
XRbot16 tap15 tap16 vss sky130_fd_pr__res_high_po w=0.69 l=41.5
XRbot17 tap16 tap17 vss sky130_fd_pr__res_high_po w=0.69 l=41.5
XRbot18 tap17 tap18 vss sky130_fd_pr__res_high_po w=0.69 l=41.5
XRbot19 tap18 vss vss sky130_fd_pr__res_high_po w=0.69 l=41.5

* Decouple vr
* 8 x 0.8 pF (5.7 pF at the low corner) keeps the dip from two 225 fF resets near 25 mV at tt
XCdec1 vr vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCdec2 vr vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCdec3 vr vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCdec4 vr vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCdec5 vr vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCdec6 vr vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCdec7 vr vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCdec8 vr vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends refgen
