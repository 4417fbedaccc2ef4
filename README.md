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

The figures come from the clean-clone run of `.ci/run` on commit 1710bf8 (`signoff run
signoff/prilok.toml`), one row a figure. The detector and duty figures are over the mismatch
samples (30 and 20 a corner, fixed seeds). The loop figures come from the whole transistor loop
with the logic in d_cosim, at 50 time steps a DCO cycle.

| Figure (limit) | tt | slow | fast | Bench |
|---|---|---|---|---|
| Lowest frequency, MHz (at most 560) | 380.2 | 331.6 | 442.1 | dco_tune |
| Highest frequency, MHz (at least 840) | 1548.8 | 1273.3 | 1856.7 | dco_tune |
| Band overlap, % of a band (at least 25), lowest pair | 104.0 | 85.4 | 115.6 | dco_tune |
| Frequency at band 16, fine 256, MHz | 1085.1 | 915.0 | 1281.4 | dco_tune |
| Drift at that code, -40 and 105 C against 27 C, % | +0.61, +0.52 | +0.53, +0.34 | +0.77, +0.70 | dco_tune |
| Fine step at the 800 MHz band, kHz | 158.1 | 112.7 | 210.4 | dco_tune |
| Ring and DAC power at 800 MHz, mW | 1.64 | 1.54 | 1.78 | dco_tune |
| Detector offset, mean and 3 sigma, ps (within 10) | 1.9, -2.9 to 6.7 | 1.0, -5.6 to 7.7 | 3.3, -0.3 to 6.8 | bbpd_offset |
| Duty at the 100 fF load, % (46 to 54) | 46.7 to 52.5 | 48.7 to 53.5 | 44.1 to 51.9 (missed) | clock_duty |
| Locked (1) | 1 | not reached | timed out | pll_loop |
| Limit cycle in the tracking gear, ps peak to peak (at most 30) | 7.5 | none | none | pll_loop |
| Mean phase error in the tracking gear, ps | -13.7 | none | none | pll_loop |
| Analog power locked at 800 MHz, mW (at most 9) | 2.36 | | | pll_loop |
| First phase error after the divider restart, ps | 1262 | 1703 | none | pll_loop |
| Tracking gear reached after the close, us | 2.72 | not by 4.64 | none | pll_loop |

The spread r of the frequency at band 16, fine 256 between fast and slow is 1.40, and the span
at slow (1273.3 over 331.6 MHz) is 2.74 r, above the 2.5 r that Prilok architecture (section Budgets) asks for.

At fast the loop bench reached its 60-minute time-out before its cycle limit, so there is no
fast figure from the loop. At slow the loop does not reach the tracking gear. Its 64x and 16x
gears each ended on a window that was balanced while the phase error crossed zero, and the 4x
gear was left spiralling with about 1.2 ns of amplitude. The duty cycle misses at fast at the lowest band, where the ring's
own duty is already about 56%. Both rows are on the pending list, with the detector offset's and
duty cycle's attempts in `doc/attempts/`.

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

The whole transistor loop at tt took 1541 CPU seconds in that run (108 s for the DCO
measurements that set the preset and the gains, 1433 s for the loop itself), under the 30 minutes
a corner that the specification allows before its two-run split. A run that does not reach the
tracking gear stops at 450 reference cycles after the close, and the bench's time-out is 60
minutes. The clean-clone run of `.ci/run` took 3613 s of wall time on this machine's 8 cores, set by the
fast loop's time-out. The slow loop reached its cycle limit after about 25 minutes, and the fast
corner simulates more slowly than the others.

Finding R8 asks for a 100 ns slice of the closed loop at slow at 50, 100 and 200 steps a DCO
cycle. The one slice run so far (`make loop-slice`, on the blocks before the bias was retuned)
started out of lock, where the phase drifted by
72.9, 54.2 and 46.7 ps in 120 ns at 50, 100 and 200 steps (125, 138 and 224 CPU seconds), a
0.03% difference of the simulated DCO frequency between step sizes. The comparison in lock that
R8 asks for before 50 steps is used is not run yet, and is on the pending list.
