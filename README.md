# rodqcc

rodqcc is a column comparator for the single-slope counting ADCs of a CMOS image sensor, on
SKY130 at 1.8 V. It compares the pixel column voltage with the ramp 20 million times a second.
A charge-compression preamplifier (Q-ccAmp) amplifies the difference about five times without
static current, a StrongARM latch decides, and a NAND SR latch holds the decision for the
column counter until the next one. A SystemVerilog sequencer makes the phases from a clock at
eight times the decision rate.

```
 inp (pixel) ──┐        vout_p ┌──────────┐ set_b   ┌──────────┐
               ├ qcc_pair ─────┤ sa_latch ├─────────┤ sr_latch ├── out, out_b
 inn (ramp) ───┘        vout_n └──────────┘ reset_b └──────────┘
          ▲ vr                      ▲ latch_b
       refgen              phase_drivers ◄── cs_reset out_reset transfer own_input latch
                                                 ◄── rodqcc_sequencer ◄── clk (160 MHz), rst_n
```

## Results

RESULTS_TABLE

## How it works

Each half of the preamp has a PMOS input device Min whose source is the top of a sampling
capacitor Cs and whose n-well is tied to that source. Cs is reset to vr, and Min then
discharges it for two ticks with the other input on its gate (the soft reset), until Min runs in
weak inversion at the level Vcap,DC. For the next four ticks Min sees its own input, and the
charge that it still draws from Cs lands on Cout. Because one device sees both inputs, its
threshold, its mismatch and its flicker noise cancel, and supply ripple and clock feedthrough
reach both halves alike as common mode. The pair inverts, so vout_n - vout_p follows
inp - inn with a gain of about 1.33 Cs/Cout.

| Tick | Phase | cs_reset | out_reset | transfer | own_input | latch |
|---|---|---|---|---|---|---|
| 0 | reset | 1 | 1 | 0 | 0 | 0 |
| 1-2 | soft reset | 0 | 1 | 1 | 0 | 0 |
| 3-6 | amplify | 0 | 0 | 1 | 1 | 0 |
| 7 | latch | 0 | 0 | 0 | 0 | 1 |

out is 1 when inp is above inn. It is valid from 3 ns after latch rises until the next latch
rise. The input common-mode window is 0.15 V to 0.45 V.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V analog supply and ground |
| inp | input | pixel column voltage |
| inn | input | ramp |
| cs_reset, out_reset, transfer, own_input, latch | input | phases from the sequencer, active high at vdd levels |
| out, out_b | output | decision and its complement, for 20 fF each |

The sequencer, `rodqcc_sequencer` in rtl/, has the inputs clk (eight times the decision rate)
and rst_n (asynchronous, active low) and the five registered phase outputs. It is shared by
the columns and runs from its own supply.

## Files

| Folder | Content |
|---|---|
| circuits/ | one SPICE subcircuit a block: qcc_half, qcc_pair, sa_latch, sr_latch, phase_drivers, refgen, and the top level rodqcc |
| rtl/ | the sequencer and its wrapper for ngspice's d_cosim |
| benches/ | ngspice decks, one a figure of the specification, and the noise estimate's decks |
| scripts/ | the noise estimate |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | unit tests of the project's own measurement code, and the planted faults |
| doc/ | design review, design notes and run times |

## Use

You need the tools of this machine: ngspice 45 with XSPICE and its Icarus Verilog interface,
Icarus Verilog, Python 3 with pytest, the SKY130 PDK under `PDK_ROOT`, and `signoff`, the
sign-off command that judges the project. Only a run whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in
`signoff/pending`.

    make          # build the sequencer and run the decide bench at tt
    make test     # build, run the unit tests and every sign-off configuration, print signoff/pending

`make test` is what CI runs (`bash .ci/run`). To run one bench at one corner while you work,
use `signoff sim signoff/rodqcc.toml BENCH --corner tt --at vcm=0.15`.
