# Prilok

Prilok is a clock IP for the DRAM interface of a system on chip, in IHP SG13G2 1.2 V CMOS. It is
a bang-bang digital PLL with gear shifting that takes a 100 MHz reference and makes the 600, 700
or 800 MHz PHY clock (ratios 6, 7 and 8). The oscillator is a three-stage current-starved ring
with no coil, tuned by a binary current-steering DAC with 5 band bits and 9 fine bits. A
StrongARM detector tells the logic each reference cycle whether the divided clock was early or
late, and a proportional-integral filter at 100 MHz with a first-order delta-sigma on the fine
code closes the loop. After the loop closes, the filter steps down through four gears (64, 16,
4 and 1 times the tracking step), and the tracking step is set in time (0.4 ps a reference
cycle) from the fine step that is measured at the corner.

```
 ref_in --> pll_refbuf --ref_clk--+--------------------> pll_bbpd --early--+
                                  |                        ^ fb_clk        |
                                  v                        |               v
                     logic (ref_clk): preset, PI filter with gears, delta-sigma, registers
                                  | band[4:0] fine[8:0]                    | div_sel[1:0] div_rst
                                  v                                        v
 pll_bias --ibias--> pll_dac --idco--> pll_ring --ph0--> pll_outbuf --> clk_out (100 fF PHY load)
                                           +-----ph1--> pll_div (6, 7, 8) --> fb_clk
```

This revision is the first closed loop: every analog block exists as first-cut transistors, and
the logic that acts in the loop (filter, gears, delta-sigma, divider restart, registers with a
preset mode) is in SystemVerilog. The band search, gain calibration, lock detection, ratio
change, the C++ loop model, the logic's flow and the layout come later. Everything not yet
built or not yet met is listed in `signoff/pending`, which CI prints.

## Results

Every figure below comes from the schematic (transistor netlists with junction areas and
estimated wire loads), never from an extracted layout, because nothing is drawn yet. Jitter is
not reported in this revision. The runs are named by their bench in `signoff/prilok.toml`.

RESULTS_TABLE

## Tools

The project needs the sign-off command `signoff`, installed on the machine, which runs the
project's benches at the corners and holds each figure to the specification's limits. Only a
run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list. Besides `signoff`, the build uses ngspice 45 (with XSPICE and
d_cosim), Icarus Verilog, Verilator (lint), Yosys with read_slang, g++ and python3, and the
IHP SG13G2 kit under `$PDK_ROOT`.

## Commands

Run the transistor loop at the typical corner and print its figures:

    make loop-tt

Run the tests (build, unit tests, `signoff run` on the whole configuration, the pending list):

    make test

`.ci/run` installs what the build needs and calls `make test`. Other targets:

| Target | What it runs |
|---|---|
| `make loop-behavioural` | the closed loop with behavioural DCO, divider and detector around the same logic |
| `make loop-slice` | finding R8: a 100 ns slice of the transistor loop at slow at 50, 100 and 200 steps a DCO cycle |
| `make characterise` | the gm/ID, inverter delay and mismatch tables under `spice/characterisation/tables` |
| `make rtl-test` | the logic's unit test in Icarus |
| `make model-test` | the tests of the C++ measurement code |

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, `prilok_analog.sp` joining them, and the sizing tables |
| `rtl/` | the logic in SystemVerilog |
| `benches/` | ngspice decks and the loop bench script, with the d_cosim wrapper under `benches/loop/` |
| `model/` | C++ measurement library, `loop_measure` and their tests |
| `signoff/` | the sign-off configuration, the specification's limits and the pending list |
| `doc/` | design review, design failures and the recorded attempts at unmet rows |
| `tests/` | the logic's unit test |

## Timing

TIMING_TEXT
