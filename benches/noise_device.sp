* rodqcc noise estimate, Min alone at one bias
.include @HEADER@
.include @NETLIST@

* bias
vsource source 0 dc @SOURCE@
vgate gate 0 dc @GATE@ ac 1
vdrain drain_bias 0 dc @DRAIN@

* Min, well on its source as in the preamp
xmin drain gate source source sky130_fd_pr__pfet_01v8 @PARAMETERS@

* drain current out through a noiseless CCVS, 1 V per A
vsense drain drain_bias 0
hsense sense 0 vsense 1

.control
op
let current = @m.xmin.msky130_fd_pr__pfet_01v8[id]
let gm = @m.xmin.msky130_fd_pr__pfet_01v8[gm]
let gds = @m.xmin.msky130_fd_pr__pfet_01v8[gds]
let gmbs = @m.xmin.msky130_fd_pr__pfet_01v8[gmbs]
print current gm gds gmbs
noise v(sense) vgate dec @POINTS@ @FSTART@ @FSTOP@
setplot noise1
wrdata @SPECTRUM@ onoise_spectrum
.endc
.end
