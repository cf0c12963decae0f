# rodqcc build and checks

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_RUNS := $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))
SEQUENCER := build/sequencer/rodqcc_sequencer.vvp
LAYOUT_CELLS := qcc_pair sa_latch
LAYOUTS := $(patsubst %,build/layout/%.gds,$(LAYOUT_CELLS))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= python3
RECORDS := build/records
CROSSINGS := slow_hot,fast_hot_low_supply,slow_fast_passives,fast_slow_passives
RIPPLE_VCM ?= 0.15
RIPPLE_SAMPLES ?= 3
RECORD_CORES ?= 3
FAULT_COPY := build/model_fault
CONVERSION := $(RECORDS)/conversion
CONVERSION_PARAMS ?= $(CONVERSION)/fit/spec/model/tt_vcm_0.15/model_params.txt
CONVERSION_SEEDS ?= 8
CONVERSION_PIXELS ?= 33
CONVERSION_JOBS ?= 2

.PHONY: all build layout decide sequencer-bench sequencer-flow test pytest signoff pending tolerance tolerance-decisions tolerance-decide tolerance-ripple tolerance-offset vr-settling crossings unequal-sources ripple-mismatch ripple-sweep gain-vcm offset-spread offset-nominal delay-step energy-split vr-power-up noise-terms datasheet-records plots plot-transfer model-fault conversion clean

all: build decide

build: $(SEQUENCER)

# compile the sequencer for ngspice's d_cosim
$(SEQUENCER): rtl/rodqcc_sequencer.sv rtl/rodqcc_sequencer_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s rodqcc_sequencer_cosim -o $@ $^

# draw the layouts with the kit's device generators
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl > $*.log 2>&1 \
	  || { tail -20 $*.log; exit 1; }
	test -s $@

# main job: decisions at the typical corner
decide: build layout
	signoff sim signoff/rodqcc.toml decide --corner tt

# sequencer bench around the model and reset test in Icarus
sequencer-bench:
	bash tests/sequencer/run.sh

# sequencer through the stock OpenROAD flow, with outputs in build/flow
sequencer-flow:
	bash flow/run.sh

test: build layout pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole
# The configurations run side by side, so that the short ones fill the cores that
# the long runs of rodqcc leave idle. Each prints its log when it ends.
signoff: build layout
	$(MAKE) --no-print-directory -k -j $(words $(SIGNOFF_RUNS)) --output-sync=target $(SIGNOFF_RUNS)

signoff-%:
	@echo "== signoff run signoff/$*.toml"
	@signoff run signoff/$*.toml

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# gain with every tolerance tightened tenfold, outside CI
tolerance: build
	mkdir -p build/tolerance
	sed -e 's/reltol=1e-5 chgtol=1e-16 method=gear/reltol=1e-6 chgtol=1e-17 method=gear minbreak=1e-15/' \
	    -e 's/^\.tran 20p \(.*\) 0 50p$$/.tran 2p \1 0 5p/' \
	    -e 's#\.\./circuits/#$(CURDIR)/circuits/#' -e 's#^\.include sequencer_drive#.include $(CURDIR)/benches/sequencer_drive#' \
	    -e 's#^\.include headroom#.include $(CURDIR)/benches/headroom#' \
	    benches/gain.sp > build/tolerance/gain_tight.sp
	sed -e '/^\[\[bench\]\]/,$$d' signoff/rodqcc.toml > build/tolerance/tight.toml
	printf '[[bench]]\nname = "gain"\ndeck = "build/tolerance/gain_tight.sp"\nminutes = 120\n' >> build/tolerance/tight.toml
	signoff sim build/tolerance/tight.toml gain --corner tt --at vcm=0.15

# decision benches at reltol 1e-5, tenfold tighter than their own, outside CI
tolerance-decisions: tolerance-decide tolerance-ripple tolerance-offset

build/tolerance/decisions_tight.toml: signoff/rodqcc.toml benches/decide.sp benches/offset.sp benches/ripple.sp
	mkdir -p build/tolerance
	sed -e 's#deck = "benches/\(decide\|offset\|ripple\)\.sp"#deck = "build/tolerance/\1_tight.sp"#' \
	    signoff/rodqcc.toml > $@
	for bench in decide offset ripple; do \
	  sed -e 's/^\.options reltol=1e-4 method=gear$$/.options reltol=1e-5 method=gear/' \
	      -e 's#\.\./circuits/#$(CURDIR)/circuits/#' -e 's#^\.include \([a-z_]*\.inc\)#.include $(CURDIR)/benches/\1#' \
	      benches/$$bench.sp > build/tolerance/$${bench}_tight.sp; \
	done

tolerance-decide: build layout build/tolerance/decisions_tight.toml
	signoff sim build/tolerance/decisions_tight.toml decide --corner ss_cold --at vcm=0.45 \
	  --out build/tolerance/decide_ss_cold
	signoff sim build/tolerance/decisions_tight.toml decide --corner ff_hot --at vcm=0.15 \
	  --out build/tolerance/decide_ff_hot

tolerance-ripple: build layout build/tolerance/decisions_tight.toml
	signoff sim build/tolerance/decisions_tight.toml ripple --corner tt --at vcm=0.15 --out build/tolerance/ripple

tolerance-offset: build layout build/tolerance/decisions_tight.toml
	signoff sim build/tolerance/decisions_tight.toml offset --corner tt --at vcm=0.15 --samples 4 \
	  --out build/tolerance/offset

# settling of vr from the release of reset, outside CI
vr-settling: build layout
	mkdir -p $(RECORDS)
	cat signoff/rodqcc.toml records/vr_settling.toml > $(RECORDS)/vr_settling.toml
	signoff sim $(RECORDS)/vr_settling.toml vr_settling --corner tt,ss_cold,ff_hot --at vcm=0.15,0.45 \
	  -j $(RECORD_CORES) --out $(RECORDS)/vr_settling

# shortest bench of each drawn block at the crossings of the ranges, outside CI
crossings: build layout
	mkdir -p $(RECORDS)
	cat signoff/qcc_pair.toml records/crossing_corners.toml > $(RECORDS)/crossings_qcc_pair.toml
	cat signoff/sa_latch.toml records/crossing_corners.toml > $(RECORDS)/crossings_sa_latch.toml
	signoff sim $(RECORDS)/crossings_qcc_pair.toml gain --corner $(CROSSINGS) --at vcm=0.15,0.45 \
	  --out $(RECORDS)/crossings_qcc_pair
	signoff sim $(RECORDS)/crossings_sa_latch.toml delay --corner $(CROSSINGS) --at vcm=0.15,0.45 \
	  --out $(RECORDS)/crossings_sa_latch

# decisions with inp and inn fed through 1 kOhm and 10 kOhm, both ways round, outside CI
unequal-sources: build layout
	signoff sim signoff/rodqcc.toml decide --corner tt,ss_cold,ff_hot --at vcm=0.15 \
	  --at rsource_p=1k --at rsource_n=10k --out $(RECORDS)/unequal_sources_inp_1k
	signoff sim signoff/rodqcc.toml decide --corner tt,ss_cold,ff_hot --at vcm=0.15 \
	  --at rsource_p=10k --at rsource_n=1k --out $(RECORDS)/unequal_sources_inn_1k

# ripple row on mismatch samples 1 to RIPPLE_SAMPLES at tt, outside CI
ripple-mismatch: build layout
	signoff sim signoff/rodqcc.toml ripple --corner tt --at vcm=$(RIPPLE_VCM) --samples $(RIPPLE_SAMPLES) \
	  --out $(RECORDS)/ripple_mismatch

# ripple edge over all eight ticks on mismatch samples 1 to RIPPLE_SAMPLES at tt, outside CI
ripple-sweep: build layout
	signoff sim signoff/rodqcc.toml ripple --corner tt --at vcm=$(RIPPLE_VCM) --at ripple_tick=0,1,2,3,4,5,6,7 \
	  --samples $(RIPPLE_SAMPLES) --out $(RECORDS)/ripple_sweep

# records for the datasheet's curves, outside CI
datasheet-records: gain-vcm offset-spread delay-step energy-split vr-power-up noise-terms

# gain across the input common-mode window at the three corners
gain-vcm: build layout
	signoff sim signoff/rodqcc.toml gain --corner tt,ss_cold,ff_hot --at vcm=0.15,0.25,0.35,0.45 \
	  -j $(RECORD_CORES) --out $(RECORDS)/gain_vcm

# offset of the 30 mismatch samples at both window ends
# Each end is a record of its own, so the two can run on different cores.
offset-spread: offset-spread-0.15 offset-spread-0.45 offset-nominal

# offset without mismatch at both window ends
offset-nominal: build layout
	signoff sim signoff/rodqcc.toml offset --corner tt --at vcm=0.15,0.45 --samples 0 --at searches=13 \
	  -j $(RECORD_CORES) --out $(RECORDS)/offset_nominal

offset-spread-%: build layout
	signoff sim signoff/rodqcc.toml offset --corner tt --at vcm=$* --samples 30 \
	  -j $(RECORD_CORES) --out $(RECORDS)/offset_spread/vcm_$*

# delay against the input step at the slow corner
# The delay row holds at 1 mV only, and signoff sim exits non-zero when a smaller
# step takes longer than its limit, so the exit code is not taken. The plot script
# fails on any figure that is missing.
delay-step: build layout
	-signoff sim signoff/rodqcc.toml delay --corner ss_cold --at vcm=0.15,0.45 --at vstep=0.1m,0.3m,1m,3m,10m \
	  -j $(RECORD_CORES) --out $(RECORDS)/delay_step

# supply current of each block, the charge of the phase pins, and the power bench at the
# same points, every corner
# The power bench also prints the energy of the stretch row, which is missed, so
# the exit code is not taken here either.
energy-split: build layout build/circuits/rodqcc_split.spice
	mkdir -p $(RECORDS)
	cat signoff/rodqcc.toml records/energy_split.toml > $(RECORDS)/energy_split.toml
	-signoff sim $(RECORDS)/energy_split.toml energy_split power --corner tt,ss_cold,ff_hot --at vcm=0.15,0.45 \
	  -j $(RECORD_CORES) --out $(RECORDS)/energy_split

# top level with a supply for each block and a meter on vr, for the energy split
# Every block instance must have left the shared vdd, so that a block added to rodqcc
# stops the record rather than hiding in another block's supply.
build/circuits/rodqcc_split.spice: circuits/rodqcc.spice
	mkdir -p $(dir $@)
	sed -e 's#^\.include #.include $(CURDIR)/circuits/#' \
	    -e 's/^\.subckt rodqcc vdd vss /.subckt rodqcc_split vdd_drivers vdd_refgen vdd_preamp vdd_strongarm vdd_output vss /' \
	    -e 's/^\.ends rodqcc$$/.ends rodqcc_split/' \
	    -e 's/^Xdrivers vdd /Xdrivers vdd_drivers /' \
	    -e 's/^Xrefgen vdd vss vr refgen$$/Xrefgen vdd_refgen vss vr_refgen refgen\nvmeter_vr vr_refgen vr 0/' \
	    -e 's/^Xpreamp vdd /Xpreamp vdd_preamp /' \
	    -e 's/^Xlatch vdd /Xlatch vdd_strongarm /' \
	    -e 's/^Xoutput vdd /Xoutput vdd_output /' \
	    $< > $@.tmp
	for supply in drivers refgen preamp strongarm output; do \
	  grep -q "^X[a-z]* vdd_$$supply " $@.tmp || { echo "$@: no block on vdd_$$supply"; exit 1; }; \
	done
	grep -q '^vmeter_vr vr_refgen vr 0$$' $@.tmp
	! sed -n '/^\.subckt rodqcc_split/,/^\.ends/p' $@.tmp | grep -v '^\*' | grep -w vdd
	mv $@.tmp $@

# vr from a supply ramp that starts at 0 V
vr-power-up: build layout
	mkdir -p $(RECORDS)
	cat signoff/rodqcc.toml records/vr_power_up.toml > $(RECORDS)/vr_power_up.toml
	signoff sim $(RECORDS)/vr_power_up.toml vr_power_up --corner tt,ss_cold,ff_hot --at vcm=0.15 \
	  -j $(RECORD_CORES) --out $(RECORDS)/vr_power_up

# terms of the noise estimate at both window ends
noise-terms: build layout
	signoff sim signoff/rodqcc.toml noise --corner tt --at vcm=0.15,0.45 -j $(RECORD_CORES) --out $(RECORDS)/noise_terms

# datasheet curves from the records
plots:
	$(PYTHON) scripts/datasheet_plots.py --records $(RECORDS) --out doc gain offset delay energy power_up

# transfer curve from the model's conversion record
plot-transfer: $(RECORDS)/conversion/transfer.csv
	$(PYTHON) scripts/datasheet_plots.py --records $(RECORDS) --out doc transfer

# model bench with Cout drawn at twice its side, in a patched copy, outside CI
# The copy holds what the bench reads, and builds its own sequencer and layouts.
model-fault:
	rm -rf $(FAULT_COPY)
	mkdir -p $(FAULT_COPY)
	cp -r Makefile benches circuits layout model rtl scripts signoff tests $(FAULT_COPY)/
	cd $(FAULT_COPY) && patch -p1 < tests/faults/cout_side_doubled.patch
	$(MAKE) -C $(FAULT_COPY) build layout
	cd $(FAULT_COPY) && signoff sim signoff/rodqcc.toml model --corner tt --at vcm=0.15 -j 1 --out build/model_tt

# single-slope conversions on the model fitted at tt, outside CI
conversion: build layout $(CONVERSION_PARAMS)
	$(PYTHON) scripts/conversion.py --parameters $(CONVERSION_PARAMS) --out $(CONVERSION) \
	  --seeds $(CONVERSION_SEEDS) --pixels $(CONVERSION_PIXELS) --jobs $(CONVERSION_JOBS)

$(CONVERSION)/fit/spec/model/tt_vcm_0.15/model_params.txt: | build layout
	signoff sim signoff/rodqcc.toml model --corner tt --at vcm=0.15 -j 1 --out $(CONVERSION)/fit

# decisions after reset and after 20 us of standby, inp at 10 kOhm and inn at 1 kOhm, outside CI
.PHONY: standby
standby: build layout
	mkdir -p $(RECORDS)
	cat signoff/rodqcc.toml records/standby.toml > $(RECORDS)/standby.toml
	signoff sim $(RECORDS)/standby.toml standby --corner tt,ss_cold,ff_hot --at vcm=0.15,0.45 \
	  -j $(RECORD_CORES) --out $(RECORDS)/standby

# first decisions after reset and after 20 us of standby, each against the settled trip point, outside CI
# The script finds the settled trip point of each case with the offset bench, runs both exits
# about it in both polarities, and prints the tables and the hold.
FIRST_DECISIONS := $(RECORDS)/first_decisions
FIRST_DECISIONS_CORES ?= 2

.PHONY: first-decisions
first-decisions: build layout
	mkdir -p $(RECORDS)
	rm -rf $(FIRST_DECISIONS)
	cat signoff/rodqcc.toml records/first_decisions.toml > $(RECORDS)/first_decisions.toml
	$(PYTHON) scripts/first_decisions.py run --config $(RECORDS)/first_decisions.toml \
	  --records $(FIRST_DECISIONS) --jobs $(FIRST_DECISIONS_CORES)
	$(PYTHON) scripts/first_decisions.py report --records $(FIRST_DECISIONS) > $(FIRST_DECISIONS).md \
	  || { cat $(FIRST_DECISIONS).md; exit 1; }
	cat $(FIRST_DECISIONS).md

# trip shift with supply ripple by a slow input ramp at the worst point of the ripple row, outside CI
.PHONY: ripple-ramp
ripple-ramp: build layout
	mkdir -p $(RECORDS)
	cat signoff/rodqcc.toml records/ripple_ramp.toml > $(RECORDS)/ripple_ramp.toml
	signoff sim $(RECORDS)/ripple_ramp.toml ripple_ramp --corner ff_hot --at vcm=0.15 --out $(RECORDS)/ripple_ramp

clean:
	rm -rf build

# the comparator at its pins, outside CI
# Each target reruns its whole record in one command, so that the records follow
# the phase drivers and refgen when they change.
.PHONY: pins-records source-impedance input-kick input-steps ramp-reset phase-pins phase-edges

pins-records: source-impedance input-kick input-steps ramp-reset phase-pins phase-edges

$(RECORDS)/pins.toml: signoff/rodqcc.toml records/pins.toml
	mkdir -p $(RECORDS)
	cat $^ > $@

# trip shift against the source on each input, the other at 1 kOhm and 0.5 pF
# The search runs three steps more than the offset row's, so that its last step
# is 0.035 mV against the 0.5 mV that the record is read against.
SOURCE_SEARCH := --corner tt,ss_cold,ff_hot --at vcm=0.15 --samples 0 --at searches=13

source-impedance: build layout
	signoff sim signoff/rodqcc.toml offset $(SOURCE_SEARCH) --at rsource_n=1k \
	  --at rsource_p=1k,3k,10k,30k,100k --at cline_p=0.1p,0.5p,2p \
	  -j $(RECORD_CORES) --out $(RECORDS)/source_impedance/inp
	signoff sim signoff/rodqcc.toml offset $(SOURCE_SEARCH) --at rsource_p=1k \
	  --at rsource_n=1k,3k,10k,30k,100k --at cline_n=0.1p,0.5p,2p \
	  -j $(RECORD_CORES) --out $(RECORDS)/source_impedance/inn
	$(PYTHON) scripts/trip_shift.py --records $(RECORDS)/source_impedance > $(RECORDS)/source_impedance.md \
	  || { cat $(RECORDS)/source_impedance.md; exit 1; }
	cat $(RECORDS)/source_impedance.md

# kick on each input into 10 kOhm and into 1 kOhm, and on inn against the pixel level
input-kick: build layout $(RECORDS)/pins.toml
	signoff sim $(RECORDS)/pins.toml input_kick --corner tt,ss_cold,ff_hot --at vcm=0.15,0.45 \
	  -j $(RECORD_CORES) --out $(RECORDS)/input_kick/source_10k
	signoff sim $(RECORDS)/pins.toml input_kick --corner tt,ss_cold,ff_hot --at vcm=0.15,0.45 \
	  --at rsource_p=1k --at rsource_n=1k -j $(RECORD_CORES) --out $(RECORDS)/input_kick/source_1k
	signoff sim $(RECORDS)/pins.toml input_kick --corner tt,ss_cold,ff_hot --at vcm=0.3 \
	  --at pixel=-150m,-75m,0,75m,150m --at rsource_n=1k -j $(RECORD_CORES) --out $(RECORDS)/input_kick/pixel

# large steps on each input, alternating with small decisions of the other sign
input-steps: build layout $(RECORDS)/pins.toml
	signoff sim $(RECORDS)/pins.toml input_steps --corner tt,ss_cold,ff_hot --at vcm=0.15 \
	  --at vstep=30m,100m,300m --at side=1,-1 -j $(RECORD_CORES) --out $(RECORDS)/input_steps
	signoff sim $(RECORDS)/pins.toml input_steps --corner tt,ss_cold,ff_hot --at vcm=0.15 \
	  --at vstep=300m --at rsource_p=1k,3k --at rsource_n=1k,3k -j $(RECORD_CORES) \
	  --out $(RECORDS)/input_steps_fast_sources

# inn back from the top of the ramp to its start, then held 1 mV under inp
ramp-reset: build layout $(RECORDS)/pins.toml
	signoff sim $(RECORDS)/pins.toml input_steps --corner tt,ss_cold,ff_hot --at vcm=0.15 \
	  --at vstep=300m --at side=-1 --at low=20 --at rsource_n=10k,1k -j $(RECORD_CORES) \
	  --out $(RECORDS)/ramp_reset

# capacitance and edge of each phase pin on the buffer of the benches
phase-pins: build layout $(RECORDS)/pins.toml
	signoff sim $(RECORDS)/pins.toml phase_pins --corner tt,ss_cold,ff_hot --at vcm=0.15,0.45 \
	  -j $(RECORD_CORES) --out $(RECORDS)/phase_pins

# gain and delay at ss_cold with every phase edge slowed by a line resistance
# The gain and delay decks are copied with the phase lines put between the
# sequencer's buffers and the pins. A slow edge can miss the delay row, so
# signoff's exit code is not taken, and every figure is read from the runs.
PHASE_EDGES := $(RECORDS)/phase_edges
EDGE_RESISTANCES ?= 1,2k,5k,10k,20k

$(PHASE_EDGES)/gain.sp $(PHASE_EDGES)/delay.sp: $(PHASE_EDGES)/%.sp: benches/%.sp records/phase_lines.inc
	mkdir -p $(PHASE_EDGES)
	sed -e 's/^xsequencer vdd_dig 0 cs_reset out_reset transfer own_input latch /xsequencer vdd_dig 0 cs_reset_buffer out_reset_buffer transfer_buffer own_input_buffer latch_buffer /' \
	    -e '/^xsequencer /a .include $(CURDIR)/records/phase_lines.inc' \
	    -e 's/^\.param vdd=1.8 vcm=0.3$$/&\n.param redge=1 cphase=0/' \
	    -e 's#\.\./circuits/#$(CURDIR)/circuits/#' -e 's#^\.include \([a-z_]*\.inc\)#.include $(CURDIR)/benches/\1#' \
	    $< > $@
	grep -q '^xsequencer vdd_dig 0 cs_reset_buffer' $@ && grep -q '^\.param redge=1 cphase=0' $@

$(PHASE_EDGES)/edges.toml: signoff/rodqcc.toml records/pins.toml
	mkdir -p $(PHASE_EDGES)
	sed -e 's#deck = "benches/\(gain\|delay\)\.sp"#deck = "$(PHASE_EDGES)/\1.sp"#' signoff/rodqcc.toml > $@
	cat records/pins.toml >> $@

phase-edges: build layout $(PHASE_EDGES)/gain.sp $(PHASE_EDGES)/delay.sp $(PHASE_EDGES)/edges.toml
	signoff sim $(PHASE_EDGES)/edges.toml phase_pins --corner ss_cold --at vcm=0.45 --at cphase=100f \
	  --at redge=$(EDGE_RESISTANCES) -j $(RECORD_CORES) --out $(PHASE_EDGES)/edges
	-signoff sim $(PHASE_EDGES)/edges.toml delay --corner ss_cold --at vcm=0.15,0.45 --at cphase=100f \
	  --at redge=$(EDGE_RESISTANCES) -j $(RECORD_CORES) --out $(PHASE_EDGES)/delay
	-signoff sim $(PHASE_EDGES)/edges.toml gain --corner ss_cold --at vcm=0.45 --at cphase=100f \
	  --at redge=$(EDGE_RESISTANCES) -j $(RECORD_CORES) --out $(PHASE_EDGES)/gain

# SAR-mode study and offset trace, outside CI
TRACE := $(RECORDS)/offset_trace
TRACE_CORES ?= 2

.PHONY: offset-trace offset-trace-before offset-trace-after offset-trace-samples
.PHONY: sar-gain sar-gain-short sar-gain-top sar-offset sar-offset-weights sar-swap-charge sar-study

offset-trace: offset-trace-before offset-trace-after

# study pairs with a threshold shift on one device of the p half
# The half is renamed, because the deck brings its own qcc_half with rodqcc. Its
# header is joined onto one line first, so that side=0 follows the last port.
# Each device gets a series gate source of its own threshold sigma (the kit's
# mismatch term for its size), switched on when the bench parameter device names
# it. The pair before the release switch has sel_other straight onto Min's gate.
# The aligned pair is the same with the release switch left in place but tied to
# vss, so that every device of the column takes the same mismatch draw as in the
# pair as built.
$(TRACE)/circuits_%/qcc_pair.spice: circuits/qcc_half.spice circuits/qcc_pair.spice
	mkdir -p $(dir $@)
	{ case $* in \
	    before) sed -e '/^XMrelease /d' -e 's/^XMsel_other gate_other /XMsel_other gate /' circuits/qcc_half.spice;; \
	    aligned) sed -e 's/^XMrelease [^ ]* [^ ]* [^ ]* [^ ]* /XMrelease vss vss vss vss /' \
	      -e 's/^XMsel_other gate_other /XMsel_other gate /' circuits/qcc_half.spice;; \
	    *) cat circuits/qcc_half.spice;; \
	  esac \
	  | sed -e ':a' -e '$$!N' -e 's/\n+ */ /' -e 'ta' -e 'P;D' \
	  | sed -e 's/^\(\.subckt\|\.ends\) qcc_half\( .*\)\{0,1\}$$/\1 qcc_half_shifted\2/' -e 's/^\.subckt .*/& side=0/' \
	    -e 's/^XM\(sel_own\) \([^ ]*\) \([^ ]*\) /Vshift_\1 \3_\1 \3 {side*(device==1)*55.4m}\nXM\1 \2 \3_\1 /' \
	    -e 's/^XM\(sel_other\) \([^ ]*\) \([^ ]*\) /Vshift_\1 \3_\1 \3 {side*(device==2)*55.4m}\nXM\1 \2 \3_\1 /' \
	    -e 's/^XM\(release\) \([^ ]*\) \([^ ]*\) /Vshift_\1 \3_\1 \3 {side*(device==3)*55.4m}\nXM\1 \2 \3_\1 /' \
	    -e 's/^XM\(cs_reset\) \([^ ]*\) \([^ ]*\) /Vshift_\1 \3_\1 \3 {side*(device==4)*15.1m}\nXM\1 \2 \3_\1 /' \
	    -e 's/^XM\(in_a\) \([^ ]*\) \([^ ]*\) /Vshift_\1 \3_\1 \3 {side*(device==5)*5.86m}\nXM\1 \2 \3_\1 /' \
	    -e 's/^XM\(in_b\) \([^ ]*\) \([^ ]*\) /Vshift_\1 \3_\1 \3 {side*(device==6)*5.86m}\nXM\1 \2 \3_\1 /' \
	    -e 's/^XM\(transfer\) \([^ ]*\) \([^ ]*\) /Vshift_\1 \3_\1 \3 {side*(device==7)*55.4m}\nXM\1 \2 \3_\1 /' \
	    -e 's/^XM\(out_reset\) \([^ ]*\) \([^ ]*\) /Vshift_\1 \3_\1 \3 {side*(device==8)*55.4m}\nXM\1 \2 \3_\1 /'; \
	  sed -e '/^\.include/d' -e 's/ qcc_half$$/ qcc_half_shifted/' -e 's/^Xhalf_p .*/& side=1/' circuits/qcc_pair.spice; } > $@.tmp
	grep -q '^\.subckt qcc_half_shifted .* side=0$$' $@.tmp
	grep -q '^Xhalf_p .* qcc_half_shifted side=1$$' $@.tmp
	mv $@.tmp $@

# offset bench with the device parameter
$(TRACE)/offset.sp: benches/offset.sp
	mkdir -p $(dir $@)
	sed -e 's/^\.param rsource_p=.*/&\n.param device=0\n.csparam device={device}/' \
	    -e 's#\.\./circuits/#$(CURDIR)/circuits/#' -e 's#^\.include \([a-z_]*\.inc\)#.include $(CURDIR)/benches/\1#' \
	    benches/offset.sp > $@

$(TRACE)/%.toml: signoff/rodqcc.toml $(TRACE)/offset.sp
	mkdir -p $(dir $@)
	sed -e 's#^layout = "build/layout/qcc_pair.gds"#schematic = "$(TRACE)/circuits_$*/qcc_pair.spice"#' \
	    -e 's#^deck = "benches/offset.sp"#deck = "$(TRACE)/offset.sp"#' signoff/rodqcc.toml > $@

# device 0 is the pair without a shift, device 3 the release switch
# Four more search steps take the last step from 0.16 mV to 0.02 mV.
offset-trace-before: build layout $(TRACE)/before.toml $(TRACE)/circuits_before/qcc_pair.spice
	signoff sim $(TRACE)/before.toml offset --corner tt --at vcm=0.15 --at device=0,1,2,4,5,6,7,8 --at searches=14 --samples 0 \
	  -j $(TRACE_CORES) --out $(TRACE)/before

offset-trace-after: build layout $(TRACE)/after.toml $(TRACE)/circuits_after/qcc_pair.spice
	signoff sim $(TRACE)/after.toml offset --corner tt --at vcm=0.15 --at device=0,1,2,3,4,5,6,7,8 --at searches=14 --samples 0 \
	  -j $(TRACE_CORES) --out $(TRACE)/after

# offset of the 30 mismatch samples on the three pairs
offset-trace-samples: build layout $(TRACE)/before.toml $(TRACE)/circuits_before/qcc_pair.spice \
  $(TRACE)/aligned.toml $(TRACE)/circuits_aligned/qcc_pair.spice $(TRACE)/after.toml $(TRACE)/circuits_after/qcc_pair.spice
	for pair in after aligned before; do \
	  signoff sim $(TRACE)/$$pair.toml offset --corner tt --at vcm=0.15 --at device=0 --samples 30 \
	    -j $(TRACE_CORES) --out $(TRACE)/samples_$$pair || exit 1; \
	done

# SAR-mode study benches with the temperature ends at the typical process
SAR := $(RECORDS)/sar
SAR_CORES ?= 2
SAR_SWEEP := --at vr_first=0.6 --at vr_step=0.025 --at levels=25
SAR_SOFT ?= 3.125n
SAR_VR ?= 0.925

# every record of the study
sar-study: sar-gain sar-gain-short sar-gain-top sar-offset sar-offset-weights sar-swap-charge

$(SAR)/study.toml: signoff/rodqcc.toml records/sar_study.toml
	mkdir -p $(dir $@)
	cat signoff/rodqcc.toml records/sar_study.toml > $@

# gain against vr - vcm and the soft-reset length at the bottom of the window
sar-gain: build layout $(SAR)/study.toml
	signoff sim $(SAR)/study.toml sar_gain --corner tt,ss_cold,ff_hot,tt_cold,tt_hot --at vcm=0.15 \
	  --at soft=12.5n,6.25n,3.125n $(SAR_SWEEP) -j $(SAR_CORES) --out $(SAR)/gain_0.15

# gain at a quarter tick of soft reset, at the typical corner
sar-gain-short: build layout $(SAR)/study.toml
	signoff sim $(SAR)/study.toml sar_gain --corner tt --at vcm=0.15,0.45 \
	  --at soft=1.5625n $(SAR_SWEEP) -j $(SAR_CORES) --out $(SAR)/gain_short

# gain at the top of the window, at the chosen soft reset
sar-gain-top: build layout $(SAR)/study.toml
	signoff sim $(SAR)/study.toml sar_gain --corner tt,ss_cold,ff_hot --at vcm=0.45 \
	  --at soft=$(SAR_SOFT) $(SAR_SWEEP) -j $(SAR_CORES) --out $(SAR)/gain_0.45

# offset of the 30 mismatch samples at the best point of the gain sweep
sar-offset: build layout $(SAR)/study.toml
	signoff sim $(SAR)/study.toml sar_offset --corner tt --at vcm=0.15 --at soft=$(SAR_SOFT) \
	  --at vr_minus_vcm=$(SAR_VR) --samples 30 -j $(SAR_CORES) --out $(SAR)/offset

# threshold weights in SAR mode on the study pair as built, as in the offset trace
$(SAR)/offset_shifted.sp: records/sar_offset.sp
	mkdir -p $(dir $@)
	sed -e 's/^\.param vr_minus_vcm=.*/&\n.param device=0\n.csparam device={device}/' \
	    -e 's#\.\./circuits/#$(CURDIR)/circuits/#' -e 's#\.\./benches/#$(CURDIR)/benches/#' \
	    -e 's#^\.include sar_column\.inc#.include $(CURDIR)/records/sar_column.inc#' records/sar_offset.sp > $@

$(SAR)/shifted.toml: $(SAR)/study.toml $(SAR)/offset_shifted.sp
	sed -e 's#^layout = "build/layout/qcc_pair.gds"#schematic = "$(TRACE)/circuits_after/qcc_pair.spice"#' \
	    -e 's#^deck = "records/sar_offset.sp"#deck = "$(SAR)/offset_shifted.sp"#' $(SAR)/study.toml > $@

sar-offset-weights: build layout $(SAR)/shifted.toml $(TRACE)/circuits_after/qcc_pair.spice
	signoff sim $(SAR)/shifted.toml sar_offset --corner tt --at vcm=0.15 --at soft=$(SAR_SOFT) \
	  --at vr_minus_vcm=$(SAR_VR) --at device=0,1,2,3,4,5,6,7,8 --samples 0 -j $(SAR_CORES) --out $(SAR)/offset_weights

# charge that the gate swap of today's mode moves between floating 1 pF inputs
sar-swap-charge: build layout $(SAR)/study.toml
	signoff sim $(SAR)/study.toml sar_swap_charge --corner tt --at vcm=0.15,0.45 -j $(SAR_CORES) \
	  --out $(SAR)/swap_charge

# charge into the ramp split by phase at every corner and both window ends, outside CI
.PHONY: ramp-charge-split
ramp-charge-split: build layout
	mkdir -p $(RECORDS)
	cat signoff/rodqcc.toml records/ramp_charge.toml > $(RECORDS)/ramp_charge.toml
	signoff sim $(RECORDS)/ramp_charge.toml ramp_charge_split --corner tt,ss_cold,ff_hot --at vcm=0.15,0.45 \
	  -j $(RECORD_CORES) --out $(RECORDS)/ramp_charge_split
	grep -h '^split' $(RECORDS)/ramp_charge_split/spec/ramp_charge_split/*/run.log

# trip shift that the rest of a row causes through the shared ramp, outside CI
# One column converts a pixel at one end of the window while one other column,
# standing for the rest of the row on a ramp of N*R_b, sits at the other end.
# The tight runs check the bench's tolerances, and the load runs give inn's
# capacitance in each phase. The script fails on a missing figure, a missed
# search, or a change of 5 uV or more under the tight tolerances.
ROW := $(RECORDS)/row_ramp
ROW_CORES ?= 2
ROW_TIGHT := --at reltol=2e-7 --at chgtol=1e-17 --at maxstep=10p

.PHONY: row-records row-shift row-line row-tight ramp-load

row-records: row-shift row-line row-tight ramp-load
	$(PYTHON) scripts/row_ramp.py --records $(ROW) > $(ROW).md || { cat $(ROW).md; exit 1; }
	cat $(ROW).md

$(ROW)/row.toml: signoff/rodqcc.toml records/row_ramp.toml
	mkdir -p $(ROW)
	cat $^ > $@

# row shift at every corner, both window ends and three ramp resistances
row-shift: build layout $(ROW)/row.toml
	signoff sim $(ROW)/row.toml row_ramp --corner tt,ss_cold,ff_hot --at vcm=0.15,0.45 \
	  --at rramp=2k,2.1k,10k --at cramp=0.5p -j $(ROW_CORES) --out $(ROW)/shift

# row shift against the line capacitance a column
row-line: build layout $(ROW)/row.toml
	signoff sim $(ROW)/row.toml row_ramp --corner tt --at vcm=0.15,0.45 \
	  --at rramp=2k --at cramp=0.04p,0.1p,2p -j $(ROW_CORES) --out $(ROW)/line

# row shift at 2 kOhm with fivefold tighter reltol, tenfold tighter chgtol and a fivefold shorter
# step limit (at reltol 1e-7 ff_hot at vcm 0.45 V stops on a time step too small)
row-tight: build layout $(ROW)/row.toml
	signoff sim $(ROW)/row.toml row_ramp --corner tt,ss_cold,ff_hot --at vcm=0.15,0.45 \
	  --at rramp=2k --at cramp=0.5p $(ROW_TIGHT) -j $(ROW_CORES) --out $(ROW)/tight

# charge that a 10 mV step of inn's source draws in the middle of each phase
ramp-load: build layout $(ROW)/row.toml
	signoff sim $(ROW)/row.toml ramp_load --corner tt,ss_cold,ff_hot --at vcm=0.15,0.45 \
	  --at step_tick=0.5,1.5,4.5,7.5 -j $(ROW_CORES) --out $(ROW)/load
