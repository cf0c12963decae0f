* rodqcc decide bench
.include ../circuits/rodqcc.spice
.include sequencer_drive.inc

.param vdd=1.8 vcm=0.3
.param vstep=2m release=50n lead=6 tick=6.25n
.param rsource_p=10k rsource_n=10k
.param cline_p=0.5p cline_n=0.5p
.param first_latch={release + 3.125n + 7*tick + lead*50n}
.csparam lead={lead}

* supplies
* The sequencer and its buffers run from their own supply, as they do in the column.
vdd vdd 0 {vdd}
vdd_dig vdd_dig 0 {vdd}

* phases
* The sequencer leaves reset early and the comparator runs through a lead-in of
* lead decisions, in which vr settles to its loaded periodic level.
xsequencer vdd_dig 0 cs_reset out_reset transfer own_input latch sequencer_drive release_time={release}

* inputs
* The difference starts at +vstep and flips 1 ns after each latch rises, so every
* decision sees one sign from its reset to its latch.
vsource_p source_p 0 pulse({vcm+vstep/2} {vcm-vstep/2} {first_latch+1n} 0.5n 0.5n {50n-0.5n} 100n)
vsource_n source_n 0 pulse({vcm-vstep/2} {vcm+vstep/2} {first_latch+1n} 0.5n 0.5n {50n-0.5n} 100n)
rsource_p source_p inp {rsource_p}
rsource_n source_n inn {rsource_n}
cline_p inp 0 {cline_p}
cline_n inn 0 {cline_n}

* ramp copy
* vpre follows inn's source through a line of its own, as a second ramp buffer drives it.
rcopy source_n copy {rsource_n}
ccopy copy 0 {cline_n}

* comparator
xdut vdd 0 inp inn copy cs_reset out_reset transfer own_input latch out out_b rodqcc
cload out 0 20f
cload_b out_b 0 20f

* simulation
* reltol 1e-4 saves a third to a half of the run time. At 1e-5 the count and the headroom
* came out the same.
.options reltol=1e-4 method=gear
.tran 20p {first_latch + 100*50n} 0 200p

.control
save v(out) v(latch) v(vdd) v(out_reset) v(xdut.vr) v(xdut.xpreamp.cs_top_p) v(xdut.xpreamp.cs_top_n)
run

* count decisions
* Decision k is sampled 25 ns after its latch rises, inside the valid window.
let half = mean(v(vdd))/2
let k = 1
let correct = 0
while k <= 100
  let rise = lead + k
  meas tran latch_time when v(latch)=$&half rise=$&rise
  let sample_time = latch_time + 25e-9
  meas tran out_level find v(out) at=$&sample_time
  let expected = 1 - (k - 1 - 2*floor((k - 1)/2))
  let decided = out_level gt half
  if decided = expected
    let correct = correct + 1
  end
  let k = k + 1
end
print correct

* headroom of the reset level
let headroom_reset = lead + 8
.include headroom.inc
.endc
.end
