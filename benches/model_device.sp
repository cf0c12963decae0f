* rodqcc model fit, Min alone at its soft-reset bias
.include @HEADER@
.include @NETLIST@

* bias
vsource source 0 dc @SOURCE@
vgate gate 0 dc @GATE@
vdrain drain 0 dc @DRAIN@

* Min, well on its source as in the preamp, one line a finger
@FINGERS@

.control
set num_threads=1
op
let current = @CURRENT@
let gm = @GM@
print current gm
.endc
.end
