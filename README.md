# Prilok

Prilok is a clock IP for the DRAM interface of a system on chip, in IHP SG13G2 1.2 V CMOS. It is
a bang-bang digital PLL with gear shifting that takes a 100 MHz reference and makes the 600, 700
or 800 MHz PHY clock (ratios 6, 7 and 8). The oscillator is a three-stage current-starved ring
with no coil, tuned by a binary current-steering DAC with 5 band bits and 9 fine bits. A
StrongARM detector tells the logic each reference cycle whether the divided clock was early or
late, and a proportional-integral filter at 100 MHz with a first-order delta-sigma on the fine
code closes the loop. From reset the logic powers the blocks up, finds the band by counting the
divided clock, measures the fine step at ratio 6, sets the tracking gains from it, presets the
integrator, restarts the divider and closes the loop. The filter then steps down through four
gears (64, 16, 4 and 1 times the tracking step) and asserts lock in the tracking gear. The
tracking step is set in time (0.4 ps a reference cycle) from the fine step measured on chip.

```
 ref_in --> pll_refbuf --ref_clk--+--------------------> pll_bbpd --early--+
                                  |                        ^ fb_clk        |
                                  v                        |               v
          logic (ref_clk): sequencer, band search, calibration, PI filter with gears,
          delta-sigma, lock and loss of lock, registers
                                  | band[4:0] fine[8:0] filter_bypass      | div_sel[1:0] div_rst
                                  v                                        v
 pll_bias --ibias--> pll_dco (DAC --idco--> ring) --ph0--> pll_outbuf --> clk_out (100 fF PHY load)
                                                    +-----ph1--> pll_div (6, 7, 8) --> fb_clk
```

Every analog block is a hand-written transistor subcircuit under `spice/`, the logic is
SystemVerilog under `rtl/`, and the C++ model under `model/` simulates the loop event by event
around the Verilated logic and estimates its jitter. Everything not yet built or not yet met is
listed in `signoff/pending`, which CI prints.

## Start-up

After reset the sequencer runs the steps below in normal mode, counted in reference cycles
(10 ns) from the release of the reset synchroniser. The counts come from the logic's unit test
(`make rtl-test`, a behavioural DCO with a 150 kHz fine step).

| Step | Cycles | What happens |
|---|---|---|
| Reset synchroniser | 2 | asynchronous reset, released on ref_clk |
| Power-up | 32 | bias and ring settle with filter_bypass high; the divider runs at 8 for the last 4 |
| Band search | 240 | binary search over the five band bits at ratio 8 and fine 256, both edges of fb_clk counted against 16N per 64 cycles (32-cycle windows for the first three bits, 64 for the last two, 4 settling cycles each); the nearer of the last band below and the first above the target is kept |
| Calibration | 139 (276) | ratio 6, both-edge counts over 64 cycles at fine 32 and 480; the difference D is FINE_STEP. If the interpolated code falls outside 128 to 384, the neighbouring band is calibrated too |
| Gains | 13 | code = 32 + 448 (64N - 3 C32) / (3D), KP = 1566 N / D and KI = 31.3 N / D (0.4 ps and 80N Hz a cycle) |
| Close | 4 | integrator preset to the code, filter_bypass falls, the divider restarts for one cycle at ratio N |
| Gears | 162 to 290 | 64x and 16x judge 32-cycle windows and 4x 64-cycle windows; a gear ends only when each half of its window is balanced and no run of equal decisions is longer than 8 |
| Lock | 128 to 192 | two 64-cycle windows in the tracking gear whose integrator means differ by less than a quarter LSB, with one fb_clk period counted for every reference period (within one edge) and no run of 64 equal decisions |

In the unit test the whole start takes 720 to 848 cycles, and 953 to 985 when the neighbouring band
is calibrated. While locked the logic keeps counting fb_clk against ref_clk, and flags loss of
lock when the count drifts by more than two edges, when early stays one-sided for 128 unmasked
cycles (masked for 256 cycles after every gear shift), or when the integrator comes within 8 LSB
of either end of the fine range. In normal mode a loss of lock restarts the band search. Three
failures without a lock in between set cal_err (code 2), and a search that ends at band 0 or 31
more than half a band from the target sets cal_err (code 1); in both cases fine is held at 256
and the sequencer stops. A ratio write while locked starts the change of ratio: the filter is
held, div_rst rises before div_sel moves, the band is predicted from the locked band and the
ratio, two windows are searched around it, the fine step is measured again, and the loop
acquires through the gears (628 to 724 cycles in the unit test).

## Registers

The register port is written at the ref_clk edge (reg_addr, reg_wdata, reg_we) and read
combinationally (reg_rdata). A refused write changes nothing, sets STATUS bit 6 and records its
reason in ERROR[7:4].

| Addr | Name | Access | Bits |
|---|---|---|---|
| 0 | CTRL | rw | [1:0] ratio (00: 6, 01: 7, 10: 8; 11 refused), [3:2] mode (00 normal, 01 preset, 10 manual; 11 refused), [4] close (strobe, preset mode), [5] pd, [6] gear_hold, [7] gain_override, [8] restart (strobe) |
| 1 | PRESET_BAND | rw | [4:0]; refused while the loop is closed |
| 2 | PRESET_FINE | rw | [8:0] |
| 3 | PRESET_FRAC | rw | [11:0], below the fine LSB |
| 4 | GEAR | rw | [1:0] 0 = 64x, 1 = 16x, 2 = 4x, 3 = tracking; the starting gear of a preset close, and with gear_hold set a write while closed moves the filter at once |
| 5 | KP_TRACK | rw | tracking proportional step in 2^-12 fine LSB (preset mode, or normal mode with gain_override) |
| 6 | KI_TRACK | rw | tracking integral step in 2^-12 fine LSB a cycle |
| 7 | MANUAL_FINE | rw | [8:0], manual mode (loop open, divider running) |
| 8 | STATUS | r | [0] lock, [1] lol, [2] cal_err, [4:3] gear, [5] closed, [6] last write refused, [7] filter_bypass, [11:8] sequencer state, [13:12] failures since the last lock |
| 9 | BAND | r | band in use |
| 10 | FINE | r | integrator in whole LSB while closed, the fine code while open |
| 11 | FINE_STEP | r | calibration count difference D; 0 before a calibration |
| 12 | ERROR | r | [3:0] 0 none, 1 band end, 2 fine range exhausted, 3 fine step not positive; [7:4] last refusal: 1 reserved ratio, 2 reserved mode, 3 band write while closed, 4 ratio write during search or calibration |
| 13 | KP_USED | r | tracking proportional step in use |
| 14 | KI_USED | r | tracking integral step in use |
| 15 | COUNT | r | last both-edge feedback count |

Reset values are ratio 8, normal mode, PRESET_FINE 256, KP_TRACK 874, KI_TRACK 17 and zero
elsewhere. The sequencer states read in STATUS[11:8] are 0 off, 1 power-up, 2 search,
3 calibration, 4 gains, 5 close, 6 acquisition, 7 locked, 8 ratio change, 9 stopped, 10 preset
open, 11 preset closed and 12 manual.

## Drawn DCO

The ring and its DAC are one drawn block, `pll_dco` (`spice/pll_dco.sp`), laid out by the
gdstk script `layout/pll_dco.py`. The gate-line capacitor fills the bottom of the cell; above
it sit the band DAC (two rows of 4.5u/1.17u units, each unit two fingers around its own drain,
interleaved with common centroids for the larger legs and shorted dummies at the row ends),
the rppd meander of the filter with its bypass switch and the fine-sum mirror, and at the top
the ring inside a ptap guard ring and the fine array (one poly line a column across sixteen
rows, legs interleaved symmetrically about the diode column) with its steering switches,
drivers and the two common-gate stages in their own wells. The cell is 137.5 um by 132.2 um
(pll_dco.area_um2 = 18195), with zero DRC errors in the kit's KLayout deck and 97 devices and
22 ports matched by netgen (`signoff run signoff/prilok_dco.toml`).

![pll_dco layout](doc/pll_dco_layout.png)

Magic's extraction (capacitance only, 1701 fF of wiring) gives every finger its own line.
`scripts/merge_fingers.py` puts the like fingers of each device back on one line with m set to
their count, which simulates exactly as Magic's netlist at the schematic's cost, and both
configurations simulate that netlist (`extracted`, checked by signoff against the schematic).
The band unit was sized by `make dac-carry` before drawing (schematic of the drawn sizes, commit
06a5b4b): with 2u/0.52u the 15 to 16 carry
fell to -32, -16 and -50% overlap at mean minus 3 sigma of 30 samples at tt, slow and fast;
with 4.5u/1.17u it keeps 35.6, 39.4 and 32.1%, the smallest over all carries 53.7 to 55.2%,
and no fine step went backwards in any sample (smallest 0.08 to 0.18 of the mean step).

The extracted ring runs slightly faster than its schematic, because the shared diffusion of
the drawn fingers has less junction area than the schematic's per-device estimate and the
ring nodes carry only 28 to 31 fF of wiring. `dco_factor` (run with `signoff sim
signoff/prilok_dco.toml dco_factor` on commit b5033dd, outside CI, because no row uses it):

| Corner | Lowest code, drawn / schematic, MHz | Factor | Highest code, drawn / schematic, MHz | Factor |
|---|---|---|---|---|
| tt | 396.1 / 383.1 | 1.034 | 1640.5 / 1548.2 | 1.060 |
| slow | 344.8 / 335.1 | 1.029 | 1345.0 / 1278.4 | 1.052 |
| fast | 462.8 / 443.8 | 1.043 | 1981.2 / 1851.1 | 1.070 |

The extracted top at slow, 1345 MHz, is far above the 924 MHz (840 MHz plus 10%) that finding
R14 asks, so the ring and the DAC's headroom were not resized.

### Ring, rails and bias

The ring was redrawn in the schematic for the noise budget of Prilok architecture (section Budgets)
and is not drawn yet, so the extracted DCO above still holds the first ring. Its three
current-starved stages are at minimum length (PMOS 192u, NMOS 96u over a 192u enable device),
twice the first ring's width. The idco diode (PMOS 880u/0.5u) sets the source (2.15 times the
diode) and, through a full copy (xnmirror) into an NMOS diode (272u/0.5u), the sink (2.2145 times
that diode, 3% stronger than the source). The rail devices are 0.5 um long, four times the gate area of the first ring's
0.26 um rails at the same W/L, and sit near gm/ID 10 at the top code at slow. While the ring is
stopped, a small switch pair passes the rail current from pv to sv, so the rails start near their
running levels and a start does not kick idco. The bias keeps its topology, with xr1 and xr2
trimmed (59.2 and 126.5 um) for the new ring's temperature slope. Band 17 at fine 150 gives
800 MHz at tt, and idco at the top code at slow is 0.69 V (about 0.41 V with the first ring in a
design deck), which leaves the DAC's legs more headroom.

We tried longer rail devices first, in design decks outside the benches. At 0.8 to 1 um the
flicker was two to four times lower, but
the large gates on idco and the high output resistance of the rails settled over 10 to 30 cycles
after a start, and dco_tune and pll_model read each period 2 to 5 cycles after a start (at slow
the band table came out 15% low and non-monotonic). A 0.26 um core needed about 0.85 V of swing at
the top code at slow, which left the rails less than their saturation voltage.

dco_tune on the schematic (`signoff sim signoff/prilok.toml dco_tune --corner C --schematic`,
with `--corner slow --at temp=-40` and `--corner fast --at vdd=1.14 --at temp=105` for the
crossings, runs under build/ring/tune_C on the tree of commit c9f1d20). The margins are VDS minus the
kit model's saturation voltage (vdss) of a replica of xsource and xsink at their device's gate and
drain voltages, at the top code. The drift is at band 16, fine 256, against 27 C at the same
process and supply.

| Corner | Range, MHz | Smallest overlap, % | Source margin, mV | Sink margin, mV | Drift at -40 C, % | Drift at 105 C, % | DCO power at 800 MHz, mW |
|---|---|---|---|---|---|---|---|
| tt (1.2 V, 27 C) | 253.8 to 1178.4 | 106.1 | 145.3 | 90.7 | +0.67 | +0.40 | 3.02 |
| slow (ss, 1.14 V, 105 C) | 224.2 to 1035.8 | 101.3 | 55.9 | 60.8 | +0.16 | +0.20 | 2.82 |
| fast (ff, 1.26 V, -40 C) | 292.2 to 1354.2 | 117.5 | 240.4 | 108.2 | +0.99 | +1.00 | 3.19 |
| ss, 1.14 V, -40 C | 215.0 to 1049.1 | 88.5 | 40.5 | 111.5 | +0.16 | +0.21 | 3.34 |
| ff, 1.14 V, 105 C | band 0 at fine 0 not measured, up to 1279.3 | not computed | 204.1 | 20.1 | +0.23 | +1.69 | 2.32 |

Both rails have a high output resistance, so their common level settles where the stronger one
leaves saturation, and only about 115 mV above the two saturation voltages is left at the top code
at slow. The sink is made 3% stronger than the source to share it, which meets the 50 mV that Prilok
architecture asks at 105 C. At -40 C the source keeps only 40.5 mV, because the sink's chain is
relatively weaker when cold. The same 3% pulls the rails down at the lowest codes, and at ff,
1.14 V, 105 C the tap ph0 at band 0, fine 0 no longer crosses mid-rail, so dco_tune fails that
code there; with a 1.5% stronger sink every code was measured at that crossing, but the source
kept only 29.5 and 25.6 mV at ss, 1.14 V. The drift at ff, 1.14 V, 105 C is above the 1.3% that
the fine reach covers, and the fast corner sits at the 1% limit at both ends. Tying the core's
PMOS wells to pv gained another 10 mV of margin, but the well capacitance slowed the rails' common
level so much that the lowest codes at fast did not settle within dco_tune's window, so the wells
stay on vdd.

Phase noise at 800 MHz by source group, an estimate from the pll_model bench on the schematic
(`signoff sim signoff/prilok.toml pll_model --corner C --schematic`, runs under
build/ring/model_C on the tree of commit c9f1d20), in S_phi = a/f^2 + b/f^3. The current
groups are fitted over 0.3 to 10 MHz. The idco diode's own noise is measured alone and counted
with the rails, and the rest of the idco spectrum is still one group (dac_and_bias).

| Group | tt a, b | slow a, b | fast a, b |
|---|---|---|---|
| core | 121, 6.9e7 | 145, 1.18e8 | 96, 4.6e7 |
| rails, mirrors and idco diode | 632, 1.26e9 | 631, 1.24e9 | 588, 1.18e9 |
| DAC and bias | 86, 3.1e8 | 90, 2.2e8 | 75, 3.7e8 |
| total | 839, 1.63e9 | 865, 1.58e9 | 758, 1.60e9 |

The DCO takes 3.02 mW at its 800 MHz band at tt, against 1.89 mW for the first ring's schematic
(dco_tune at tt on commit fe80944), so the analog power at 800 MHz should come to about 3.6 mW
against the 6 mW cap. pll_loop was not run on the new ring.

The first ring's schematic gave a white_c of 527 and a flicker_c of 1.98e9 for the ring alone at
tt (pll_model on commit fe80944, run build/ring/base_model_tt). The source is now the largest
single source (b of 1.05e9 at tt). It carries the ring's whole current in weak inversion at
800 MHz, because it has to stay near gm/ID 10 at the top code for headroom. The model on these tables still finds no detector-jitter fixed point at any
corner (bandwidth at most 0.066, 0.065 and 0.059 MHz at ratio 8 at tt, slow and fast).

## Results

The figures come from the clean-clone runs of `.ci/run` on commits b5033dd and 264e50a, which
gave the same figures, and on commit e3a8013, which gave the same figures for every block
bench and the figures of pll_loop below (limit_cycle, lock_typical, lock_corners,
model_agreement, power and the loop's own figures), after the transistor run's start was
changed (attempt 3 in `doc/attempts/lock_corners.rst`). The DCO is
simulated as extracted from its layout (Magic, capacitance only) and the other blocks as
schematics (transistor netlists with junction areas and estimated wire loads), so every row
that passes through the DCO is marked "extracted DCO" below. signoff's own table says "on the
schematic" for these rows, because the other five blocks are not drawn. The model's figures
come from prilok_model on tables that the pll_model bench measures on those netlists at the
corner, and every jitter figure is an estimate. Samples are fixed-seed mismatch runs.

| Row (limit) | tt | slow | fast | Bench | Source |
|---|---|---|---|---|---|
| range_low, MHz (at most 560) | 396.8 | 345.3 | 463.8 | dco_tune | extracted DCO |
| range_high, MHz (at least 840) | 1639.9 | 1344.4 | 1980.7 | dco_tune | extracted DCO |
| band_overlap, % of a band (at least 25) | 94.5 to 103.7 | 85.4 to 97.3 | 104.1 to 114.2 | dco_tune, 31 pairs | extracted DCO |
| tracking_bandwidth, MHz (1 to 4) | at most 0.061 (missed) | at most 0.059 (missed) | at most 0.061 (missed) | pll_model, worst of ratios 6, 7, 8 | model on the extracted DCO's tables |
| jitter, ps rms (at most 15) | at least 1000 (missed) | at least 1000 (missed) | at least 1000 (missed) | pll_model, 800 MHz | model, estimate |
| jitter_stretch, ps rms (stretch, at most 12) | at least 1000 (missed) | at least 1000 (missed) | at least 1000 (missed) | pll_model, 800 MHz | model, estimate |
| limit_cycle, ps peak to peak (at most 30) | 7.84 | 2.51 | 19.59 | pll_loop, transistor run | extracted DCO |
| lock_time, us (at most 10) | 30, the limit (missed) | 30 (missed) | 30 (missed) | pll_model, worst of 20 seeds and 3 ratios | model |
| relock 6 to 8, us (stretch, at most 5) | 30 (missed) | 30 (missed) | 30 (missed) | pll_model | model |
| detector_offset, ps, mean and 3 sigma (within 10) | -3.6 to 4.4 | -4.4 to 6.4 | -3.1 to 2.7 | bbpd_offset, 30 samples | schematic |
| duty_cycle, % (46 to 54) | 48.3 to 50.6 | 48.0 to 50.9 | 48.9 to 51.1 | clock_duty, 20 samples, codes nearest 560 to 840 MHz | extracted DCO |
| power, mW (at most 9) | 2.41 | | | pll_loop, transistor run at 800 MHz | extracted DCO |
| lock_typical (1) | 1 | | | pll_loop, settling and transistor runs | extracted DCO and behavioural DCO |
| lock_corners (1) | 1 | 1 | 1 | pll_loop, settling and transistor runs | extracted DCO and behavioural DCO |
| model_agreement, % (at most 20) | 49.6 (missed) | 33.4 (missed) | 27.0 (missed) | pll_loop, comparison | model against extracted DCO |
| logic_failures (0) | 1431 (missed) | | | logic_bench | model and RTL |
| logic_checks (at least 50) | 1502 | | | logic_bench | model and RTL |
| calibration_error (1) | 1 | | | logic_bench | model and RTL |
| reset_unknowns (0) | 0 | | | logic_bench, reset test | RTL in Icarus |
| route_violations and the four slacks | not built | | | logic_flow | |

Where the model finds no detector-jitter fixed point below 1 ns, it prints the bandwidth at
1 ns (an upper bound) and 1000 ps of jitter (a lower bound). That is the case at every corner
today. The ring's own flicker noise (a flicker coefficient of 2.2e9 to 2.4e9 rad^2 Hz^2 at
800 MHz on the extracted DCO, 3.6e9 on the schematic) and the DAC's current noise below
100 kHz are far above what a 0.4 ps tracking step can hold, so with the budget's random jitter
no seed of the model locks within its 3000-cycle limit and most of the logic bench's
closed-loop checks fail. Without random jitter the same tables lock from reset in about
8.3 us. The two attempts and the gap that is left are in `doc/attempts/jitter.rst`.

The split's settling run locks at every corner (the logic's own lock rises 3.6 to 4.3 us after
the start, limit cycle 4.1 to 4.5 ps), and the transistor run corrects its 150 ps step with the
right sign at every corner (zero crossing at the fifth cycle) and holds lock in the tracking
gear, with limit cycles of 7.8, 2.5 and 19.6 ps at tt, slow and fast. The transistor run starts
from the preset codes: the DCO's code and filter_bypass hold the preset levels from the
operating point until a cycle and a half before the close, when the logic drives the same
levels. Before that change the logic's register writes stepped the band in the first five
cycles, each step kicked the gate line, and the extracted DCO drifted in the tracking gear
(limit cycles of 77, 361 and 38 ps on commit b5033dd; `doc/attempts/lock_corners.rst`). The
model still disagrees with the transistors by 27 to 50% on the step
(`doc/attempts/model_agreement.rst`).

Other figures of the same run, for the record:

| Figure | tt | slow | fast | Bench |
|---|---|---|---|---|
| Fine step at the 800 MHz code, kHz | 165.6 | 117.2 | 218.0 | pll_model |
| Ring's free-running phase noise, white_c (rad^2 Hz) and flicker_c (rad^2 Hz^2), estimate | 628, 2.27e9 | 638, 2.17e9 | 598, 2.41e9 | pll_model |
| 800 MHz code (band, fine) and KP_TRACK | 7, 312.7, 814 | 11, 172.9, 1088 | 4, 385.3, 620 | pll_loop |
| Dithered run against the static codes, kHz | 643 | 261 | 1371 | pll_loop |
| Divider restart latency, ps | 366 | 487 | 291 | pll_loop |
| First phase error of the settling run (the divider's own restart), ps | 1587 | 1463 | 504 | pll_loop, settling run |
| Limit cycle of the settling run, ps | 4.1 | 4.3 | 4.5 | pll_loop, settling run |
| Phase error mean in the transistor run's tracking gear, ps | -1.7 | 1.3 | 26.5 | pll_loop, transistor run |
| Analog power at 800 MHz, mW | 2.41 | 2.24 | 2.63 | pll_loop, transistor run |

The DCO was also run at the specification's crossings with `signoff sim` on the schematic
before the layout (runs recorded at commit 4536d4c). At slow and cold (ss, 1.14 V, -40 C) dco_tune gave 307 to 1298 MHz, a fine
step of 109.5 kHz at the 800 MHz band and an overlap of at least 78.8%. At fast and hot at low
supply (ff, 1.14 V, 105 C) it gave 445 to 1661 MHz and a drift at a fixed code of +1.81% from
27 C, above the 1.6% that the fine reach was sized for (pending row drift_fast_hot).
bbpd_offset with 30 samples gave -4.1 to +5.3 ps at slow and cold and -3.7 to +4.6 ps at fast
and hot at low supply. The extracted DCO and the other blocks are not run at the crossings
yet.

The design benches outside CI at tt gave an idco current noise of 88.3 and 24.3 pA per root
hertz at 100 kHz and 1 MHz with the gate-line filter, against 106.4 and 59.0 with it bypassed
(`make dac-noise` on the extracted DCO, commit 2c5dbda), and, on the schematic DAC before the
layout (runs recorded at commit 4536d4c), a phase kick of -0.21, -0.04, -0.24, +0.09, -0.25
and -0.29 ps a toggle at the 63/64, 127/128, 191/192, 255/256, 319/320 and 383/384 carries
against the 0.2 ps aim (`make dac-kick`, pending row dac_kick). The R8 slice at slow (`make
loop-slice`, schematic, on the DAC before the steered one, same record) gave 10.95 and 6.16 ps at 50 and 200 steps a
DCO cycle, 4.8 ps apart against the 1 ps asked, so the step size stays on the pending list
(r8_slice).

The whole transistor loop through the gears (`make loop-corners`: every block as transistors,
the DCO extracted, with the logic in d_cosim, from the preset code and the divider's own
restart error, at most 700 reference cycles after the close) was run on commit 06a5b4b,
outside CI:

| Corner | Logic's lock | Tracking gear reached, us | Limit cycle, ps | Mean phase error, ps | Power, mW | CPU, s |
|---|---|---|---|---|---|---|
| tt | not within the run | 2.05 | 40.7 | 20.5 | 2.41 | 3478 |
| slow | not within the run | 3.97 | 103.3 | 49.8 | 2.24 | 4590 |
| fast | not within the run | 3.65 | 109.3 | 50.3 | 2.63 | 5508 |

At every corner the loop reaches the tracking gear, but the logic never asserts lock, with
limit cycles of 41 to 109 ps (22 to 116 ps on the schematic DCO on commit 0cc3db3). The
likely cause, not yet checked, is the gate-line filter's settling after the close (pending
row filter_settling), which moves the DCO for several microseconds while the tracking gear's
integrator follows it slowly.

## CI time

The clean-clone run of `.ci/run` on commit e3a8013, with an empty HOME, took 1010 s of wall
time and 3974 s of CPU time (66 minutes, user plus system of everything it started) on this
machine's 8 cores, against the 150 CPU minutes allowed. The same circuits except the loop's
held start took 1692 s and 6547 s on commit 264e50a on an earlier machine of this kind, whose
parts common to both runs (pll_loop's block measurements and tables) cost 1.5 to 1.8 times as
much. The shares below come from the CPU
that pll_loop and pll_model print for each part in the e3a8013 run.

| Part | CPU, s | Notes |
|---|---|---|
| pll_loop, three corners | about 1507 | block measurements 98 to 109, settling run 6 to 7, transistor run 249 to 330, comparison tables 93 to 105 a corner |
| pll_model, three corners | about 436 | block measurements and noise 136 to 153 a corner, the model under 1 |
| build, unit tests and the rest | about 2031 | Verilator, g++, Icarus, Magic's extraction of the DCO, dco_tune in both configurations, clock_duty (60 samples), bbpd_offset (90 samples), DRC and LVS, logic_bench and the faults |

On a machine two to three times slower the same run would cost about 130 to 200 CPU minutes,
so it could pass the 150 allowed there. The comparison's DCO table, which measures every band
although the step only uses the preset one, and the transistor run of pll_loop are the first
things to shorten.

## Tools

The project needs the sign-off command `signoff`, installed on the machine, which runs the
project's benches at the corners and holds each figure to the specification's limits. Only a
run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list. Besides `signoff`, the build uses ngspice 45 (with XSPICE and
d_cosim), Icarus Verilog, Verilator, Yosys with read_slang, g++, python3 with gdstk (from PyPI),
KLayout, Magic and Netgen, and the IHP SG13G2
kit under `$PDK_ROOT`, whose standard cells reach every deck through the configuration's
`[spice]` include.

## Commands

Run the tests (build, unit tests, `signoff run` on both configurations, the pending list):

    make test

`.ci/run` installs what the build needs, calls `make test`, and prints its wall and CPU time.
Other targets:

| Target | What it runs |
|---|---|
| `make loop-tt` | the pll_loop bench (two-run split and comparison) at tt |
| `make loop-corners` | the whole transistor loop through the gears at tt, slow and fast, outside CI (`loop-whole-tt` and so on for one corner) |
| `make loop-slice` | finding R8: 100 ns in the tracking gear at slow at 50 and 200 steps a DCO cycle, each with its own dithered code |
| `make model-tt` | the pll_model bench at tt (`model-slow`, `model-fast`) |
| `make dac-noise` | idco current noise at 100 kHz and 1 MHz with and without the gate-line filter, tt, drawn DCO |
| `make dac-carry` | band steps, band overlap and fine steps over 30 mismatch samples at tt, slow and fast (schematic) |
| `make layout` | the drawn DCO's GDS from `layout/pll_dco.py` (`build/gds/pll_dco.gds`) |
| `make layout-picture` | redraws `doc/pll_dco_layout.png` from the GDS with the kit's layer colours (`layout/picture.py`) |
| `make dac-kick` | phase kick of the fine code toggled every cycle at the six major carries, tt |
| `make rtl-test` | the logic's unit testbench in Icarus |
| `make reset-test` | the reset test in Icarus (reset_unknown_outputs) |
| `make model-test` | the model's own tests and those of the loop measurement |
| `make characterise` | the gm/ID, inverter delay and mismatch tables under `spice/characterisation/tables` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, `prilok_analog.sp` joining them, and the sizing tables |
| `layout/` | the DCO's gdstk script and the script that draws its picture |
| `scripts/` | the kit set-up for development decks and the merge of the extracted netlist's fingers |
| `rtl/` | the logic in SystemVerilog |
| `benches/` | ngspice decks, the block and loop bench script (`pll_loop.py` with `pll_blocks.py`), the logic bench script, and the d_cosim wrappers under `benches/loop/` |
| `model/` | the C++ loop simulator around the Verilated logic, the jitter budget, the table reader, the step comparison, the loop measurement, their programs and tests |
| `signoff/` | the two sign-off configurations (`prilok.toml` for the IP, `prilok_dco.toml` for the drawn DCO), the specification's locked limits and the pending list |
| `doc/` | design review, design failures and the recorded attempts at missed rows |
| `tests/` | the logic's unit and reset testbenches, the logic bench's corner tables with their generator (`tests/cases/logic/`), and the planted faults |
