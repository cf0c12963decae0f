* rodqcc noise estimate, Min alone at one bias
.include @HEADER@
.include @NETLIST@

* bias
vsource source 0 dc @SOURCE@
vgate gate 0 dc @GATE@ ac 1
vdrain drain_bias 0 dc @DRAIN@

* Min, well on its source as in the preamp, one line a finger
@FINGERS@

* drain current out through a noiseless CCVS, 1 V per A
vsense drain drain_bias 0
hsense sense 0 vsense 1

.control
op
let current = @CURRENT@
let gm = @GM@
let gds = @GDS@
print current gm gds
noise v(sense) vgate dec @POINTS@ @FSTART@ @FSTOP@
setplot noise1
wrdata @SPECTRUM@ onoise_spectrum
.endc
.end
