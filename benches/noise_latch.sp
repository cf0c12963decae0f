* rodqcc noise estimate, latch integration snapshot
.include @HEADER@
.include @NETLIST@

* supply and clock
vdd vdd 0 {vdd}
vlatch_b latch_b 0 0

* inputs at the preamp output level
vin_p in_p 0 dc @INPUT@ ac 1
vin_n in_n 0 dc @INPUT@

* latch
xlatch vdd 0 in_p in_n latch_b set_b reset_b sa_latch

* hold the internal nodes
* The mid nodes sit at a fixed level through noiseless 1 Ohm resistors and the
* outputs at ground, so the input pair stays in saturation as it does while the
* mid nodes charge. The differential voltage across the resistors reads the current.
vhold hold 0 @MID@
rhold_p xlatch.mid_p hold 1 noisy=0
rhold_n xlatch.mid_n hold 1 noisy=0
vout_p xlatch.out_p 0 0
vout_n xlatch.out_n 0 0

.control
op
let tail = v(xlatch.tail)
print tail
noise v(xlatch.mid_p, xlatch.mid_n) vin_p dec @POINTS@ @FSTART@ @FSTOP@
setplot noise1
wrdata @SPECTRUM@ inoise_spectrum
.endc
.end
