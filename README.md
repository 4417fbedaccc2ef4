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
tracking step is set in time (1.4 ps a reference cycle, chosen by the model's search for a
bandwidth of about 2 MHz) from the fine step measured on chip.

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

pll_refbuf drives ref_clk to the detector and to the logic's clock input. Besides the 20 fF wire
of the analog top, the logic's clock input may load ref_clk with at most 5.6 fF, which is the two
clock pins of sg13g2_dfrbp_1 (2.8 fF each in the kit's typical Liberty) that bbpd_offset puts on
it, because the detector offset grows with that load. A larger clock tree must start at a buffer
whose input stays within that load, such as sg13g2_buf_4 (3.7 fF).

## Start-up

After reset the sequencer runs the steps below in normal mode, counted in reference cycles
(10 ns) from the release of the reset synchroniser. The counts come from the logic's unit test
(`make rtl-test`, a behavioural DCO with a 150 kHz fine step and a fine range of three band steps).

| Step | Cycles | What happens |
|---|---|---|
| Reset synchroniser | 2 | asynchronous reset, released on ref_clk |
| Power-up | 32 | bias and ring settle with filter_bypass high; the divider runs at 8 for the last 4 |
| Band search | 240 | binary search over the five band bits at ratio 8 and fine 256, both edges of fb_clk counted against 16N per 64 cycles (32-cycle windows for the first three bits, 64 for the last two, 4 settling cycles each); the nearer of the last band below and the first above the target is kept |
| Calibration | 139 (276) | ratio 6, both-edge counts over 64 cycles at fine 32 and 480; the difference D is FINE_STEP. If the interpolated code falls outside 171 to 341, the neighbouring band is calibrated too. A difference below 8 or above 1023 counts sets cal_err (code 3) |
| Gains | 13 | code = 32 + 448 (64N - 3 C32) / (3D), KP = KpTime N / D and KI = KiTime N / (10 D), with KpTime 5559 at every ratio and KiTime 1379, 1271 and 1317 at ratios 6, 7 and 8 (`scripts/set_tracking_step.py` writes them from the model's search) |
| Close | 4 | integrator preset to the code, filter_bypass falls, the divider restarts for one cycle at ratio N |
| Gears | 196 to 202 | 64x and 16x judge 32-cycle windows and take at least two each, 4x judges 64-cycle windows from its first change of sign after its third decision (16th at the latest); a gear ends only when each half of its window is balanced and no run of equal decisions is longer than 8; in 64x the integrator is held until early first changes sign, for at most 64 decisions |
| Lock | 128 to 192 | two 64-cycle windows in the tracking gear whose integrator means differ by less than 3400/4096 LSB, with one fb_clk period counted for every reference period (within one edge) and no run of 64 equal decisions |

In the unit test the whole start takes 754 to 824 cycles, and 891 to 903 when the neighbouring band
is calibrated. While locked the logic keeps counting fb_clk against ref_clk, and flags loss of
lock when the count drifts by two edges or more, when early stays one-sided for 256 unmasked
cycles (masked for 256 cycles after every gear shift), or when the integrator comes within 8 LSB
of either end of the fine range. In normal mode a loss of lock restarts the band search. Three
failures without a lock in between set cal_err (code 2), and a search that ends at band 0 or 31
more than half a band from the target sets cal_err (code 1); in both cases fine is held at 256
and the sequencer stops. A ratio write while locked starts the change of ratio: the filter is
held, div_rst rises before div_sel moves, the band is predicted from the locked band and the
ratio, two windows are searched around it, the fine step is measured again, and the loop
acquires through the gears (627 to 628 cycles in the unit test).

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
| 5 | KP_TRACK | rw | [13:0] tracking proportional step in 2^-12 fine LSB (preset mode, or normal mode with gain_override) |
| 6 | KI_TRACK | rw | [9:0] tracking integral step in 2^-12 fine LSB a cycle |
| 7 | MANUAL_FINE | rw | [8:0], manual mode (loop open, divider running) |
| 8 | STATUS | r | [0] lock, [1] lol, [2] cal_err, [4:3] gear, [5] closed, [6] last write refused, [7] filter_bypass, [11:8] sequencer state, [13:12] failures since the last lock |
| 9 | BAND | r | band in use |
| 10 | FINE | r | integrator in whole LSB while closed, the fine code while open |
| 11 | FINE_STEP | r | calibration count difference D; 0 before a calibration |
| 12 | ERROR | r | [3:0] 0 none, 1 band end, 2 fine range exhausted, 3 fine step out of range (below 8 or above 1023 counts); [7:4] last refusal: 1 reserved ratio, 2 reserved mode, 3 band write while closed, 4 ratio write during search or calibration |
| 13 | KP_USED | r | tracking proportional step in use |
| 14 | KI_USED | r | tracking integral step in use |
| 15 | COUNT | r | last both-edge feedback count |

Reset values are ratio 8, normal mode, PRESET_FINE 256, KP_TRACK 2118, KI_TRACK 50 (KpTime and KiTime at ratio 8 for D = 21) and zero
elsewhere. The sequencer states read in STATUS[11:8] are 0 off, 1 power-up, 2 search,
3 calibration, 4 gains, 5 close, 6 acquisition, 7 locked, 8 ratio change, 9 stopped, 10 preset
open, 11 preset closed and 12 manual.

## Drawn DCO

The ring and its DAC are one drawn block, `pll_dco` (`spice/pll_dco.sp`), laid out by the gdstk
script `layout/pll_dco.py`. The band DAC sits at the bottom left, in four rows of 6.4u/3.3u
units (each unit two fingers around its own drain, the larger legs centred on the array and
shorted dummies at the row ends) under its series switches. Right of it are the rppd resistor of
the filter, its bypass switch and the fine-sum mirror. The ring stands above the band inside a
ptap guard ring, with its sink and vbn diode under the three stages and the rail park at their
right. Right of the ring sit the fine array (one poly line a column across sixteen rows, legs
interleaved symmetrically about the two diode columns) and above it the steering switches, their
drivers and the two common-gate stages in their own wells. The ring's source, idco diode and
idco copy fill one block along the top of the cell.

The rail devices and the fine-sum mirror are drawn as folded blocks. Each block fills levels no
wider than a set span with rows of its devices, has a tie under every level, and takes each
drain net out on its own metal 3 line at one side, so devices of slightly different finger
widths keep their exact W. Every size that the schematic may change is a constant at the top of
the script, written as the schematic's W, L and finger count, and the rows, guard rings and
routing follow it.

The gate-line capacitor is MIM (`cap_cmim`), drawn on top of the devices: six plates over the
right of the band, the filter, the mirror and the fine array, one over the rest of the band,
three over the trunks and the source block, and four thin ones below the devices, where nothing
else is drawn. The ring and its phase outputs stay uncovered. The Metal5 bottom plates form one
vss sheet, so the devices under them see only vss, and the TopMetal1 top plates take gline from
the loads of the common-gate stages. MIM holds 1.5 fF/um2, so the 33.8 pF take 22,500 um2 and
set much of the cell's size. The script prints the cell's size and the plates, and the schematic
lists the same plates, because netgen compares their summed area and perimeter. A new `CAP_PF`
therefore means new plate lines in the schematic.

| Figure | Value |
|---|---|
| Cell | 247.7 um by 132.4 um (pll_dco.area_um2 = 32798) |
| DRC, kit's KLayout deck | zero errors |
| LVS, netgen | 114 devices and 22 ports matched |
| Wiring capacitance, Magic | 3193 fF (pll_dco.wiring_fF) |
| range_high_drawn (dco_tune) | 1037.6 MHz at slow, 1177.7 at tt, 1352.9 at fast |
| Lowest frequency, extracted | 186.9 MHz at slow, 211.5 at tt, 242.6 at fast |
| Smallest band overlap, extracted | 180.8% at slow, 208.3% at tt, 214.1% at fast |

The first five come from `signoff run signoff/prilok_dco.toml` on commit 9474449, and the last
two from `signoff sim signoff/prilok.toml dco_tune --corner C` on the same commit, which
simulates the extracted DCO (rows range_low and band_overlap).

![pll_dco layout](doc/pll_dco_layout.png)

Magic's extraction (capacitance only) gives every finger its own line.
`scripts/merge_fingers.py` puts the like fingers of each device back on one line with m set to
their count, which simulates exactly as Magic's netlist at the schematic's cost, and both
configurations simulate that netlist (`extracted`, checked by signoff against the schematic).
The MIM plates pass through as Magic writes them.
The first drawn band unit, 4.5u/1.17u, was sized by `make dac-carry` (schematic of the drawn
sizes, commit 06a5b4b): with 2u/0.52u the 15 to 16 carry
fell to -32, -16 and -50% overlap at mean minus 3 sigma of 30 samples at tt, slow and fast;
with 4.5u/1.17u it kept 35.6, 39.4 and 32.1%, the smallest over all carries 53.7 to 55.2%,
and no fine step went backwards in any sample (smallest 0.08 to 0.18 of the mean step). The
unit is now 6.4u/3.3u, four times that area at half its W/L.

The extracted ring runs at its schematic's speed or slightly faster, because the shared
diffusion of the drawn fingers has less junction area than the schematic's per-device estimate,
and the ring nodes carry 57 to 63 fF of wiring. `dco_factor` (run with `signoff sim
signoff/prilok_dco.toml dco_factor --corner CORNER` on commit be37f16, outside CI, because no
row uses it):

| Corner | Lowest code, drawn / schematic, MHz | Factor | Highest code, drawn / schematic, MHz | Factor |
|---|---|---|---|---|
| tt | 211.2 / 211.2 | 1.000 | 1178.7 / 1147.1 | 1.028 |
| slow | 187.0 / 187.9 | 0.995 | 1034.6 / 1012.9 | 1.021 |
| fast | 243.7 / 241.6 | 1.009 | 1356.9 / 1308.9 | 1.037 |

The extracted top at slow, 1037.6 MHz, stays above the 924 MHz (840 MHz plus 10%) that finding
R14 asks.

### Ring, rails and bias

The ring was redesigned for the noise budget of Prilok architecture (section Budgets). Its three
current-starved stages are at minimum length (PMOS 192u, NMOS 96u over a 192u enable device),
twice the first ring's width. The idco diode (PMOS 880u/0.5u) sets the source (2.15 times the
diode) and, through a full copy into an NMOS diode (272u/0.5u), the sink (3% stronger than the
source). The rail devices are 0.5 um long, four times the gate area of the first ring's 0.26 um
rails at the same W/L. While the ring is stopped a small switch pair passes the rail current
from pv to sv, so the rails start near their running levels. Longer rails (0.8 to 1 um) were two
to four times quieter, but they settled for 10 to 30 cycles after every start, and the benches
read each period 2 to 5 cycles after a start.

The DAC's band unit is 6.4u/3.3u (four times the first unit's area, gm/ID near 8), with a base
leg of 5 units, and the fine range is three band steps (fine unit 1u/4u), so a calibrated code
in 171 to 341 keeps a whole band step of reach on either side. The gate-line filter is a 13.3
kOhm rppd and 33.8 pF of MIM capacitor drawn over the devices, with its corner near 350 kHz. Its
time constant is set by the leak of the legs' thin-oxide gates, which must settle within the
acquisition gears. The bias's VGS-over-R branch now leaves through a 1:1 mirror and its core runs
at 35 uA a branch, which cuts its output noise 11, 6.5 and 4.5 times in power at 10 kHz, 100 kHz
and 1 MHz (bias_dc on the schematic at tt), for 355 uW against 180 uW.

Design runs on the schematic (`signoff sim signoff/prilok.toml dco_tune --corner C --schematic`
with `--at` for the crossings, on the bias of commit 7a5215c), drift at band 16, fine 256 against
27 C at the same process and supply:

| Corner | Drift at -40 C, % | Drift at 105 C, % |
|---|---|---|
| tt (1.2 V) | +0.77 | +0.06 |
| slow (ss, 1.14 V) | +0.46 | -0.34 |
| fast (ff, 1.26 V) | +0.83 | +0.75 |
| ff, 1.14 V | +0.16 | +1.30 |

The fine reach covers 1.6% of drift. The source's margin over its saturation voltage at the top
code was 55.9 mV at slow and 40.5 mV at ss, 1.14 V, -40 C (dco_tune on commit c9f1d20, before the
bias's retune), against the 50 mV of Prilok architecture, because only about 115 mV above the
two saturation voltages is left at the top code at slow. dco_tune prints both margins at every
corner. At ff, 1.14 V, 105 C bands 0 and 1 at fine 0 do not start, because the rails sit low at
the lowest codes.

Phase noise at 800 MHz by source group, an estimate from the pll_model bench on the drawn DCO
(runs of `signoff sim signoff/prilok.toml pll_model --corner C` on commit 914fea9 with the bias
of 7a5215c), in S_phi = a/f^2 + b/f^3 (a in rad^2 Hz, b in rad^2 Hz^2). The core and rails come
from the ISF of charge kicks and .noise over the cycle, and the current groups from .noise at
idco fitted over 0.3 to 10 MHz at the measured oscillator gain.

| Group | tt a, b | slow a, b | fast a, b | Budget |
|---|---|---|---|---|
| core | 150, 1.1e8 | 144, 1.2e8 | 124, 8.3e7 | core and rails 2e8 of b |
| rails, their mirrors and the idco diode | 675, 1.37e9 | 684, 1.35e9 | 648, 1.28e9 | |
| DAC legs | 94, 1.9e7 | 91, 1.5e7 | 97, 2.8e7 | DAC, filter and bias 300 of a, 2e8 of b |
| gate-line filter | 0, 4.9e7 | 0, 3.2e7 | 0, 7.0e7 | |
| bias and band reference | 0, 1.3e7 | 0, 1.1e7 | 0, 1.5e7 | |
| total | 918, 1.56e9 | 919, 1.53e9 | 869, 1.48e9 | a 1000, b 4e8 |

The DAC, its filter and the bias meet their share, and the rails miss theirs about seven times
(the rail source carries the ring's whole current near weak inversion, because it must keep its
margin at the top code at slow). The total b is about three times below the first drawn DCO's
(and its flicker corner about 1.7 MHz instead of 4 MHz), which is enough for the loop rows below
but not for the budget, so the budget stays on the pending list (dco_noise_budget).

## Divider clock input

The ring's taps run from its starved rails, so ph1 swings between sv and pv, and with fast
devices at 105 C by as little as 0.21 V and well below mid-supply, where a plain inverter never
trips.
pll_div therefore takes ph1 through a 96 fF MIM capacitor into an inverter whose gate a copy
of that inverter, connected as a diode, holds at the trip point through 20 kOhm of rhigh. ph1
is then sliced at the middle of its swing at every code, supply and temperature, and a restoring
inverter and the clock inverter drive the flip-flops' clock. The time constant of about 2 ns
centres the slice within 10 ns of a ring start.
The input adds about 120 ps at tt (87 ps at fast, 170 ps at slow), so the divider's delay is
300 ps at tt (pll_model's divider table on the schematic, `signoff sim signoff/prilok.toml
pll_model --corner tt` on the tree of commit 5d9e2cb), and its restart latency lies within 5 ps
of the delay. Note that with ph1 still the first stage rests at its trip point, so ck is
undefined and the stage draws its crossover current. The divider counts only from a ph1 edge
that ck has followed, which the ring gives from its start on.

The div_count bench runs the extracted DCO with its bias into pll_div as prilok_analog wires
them, at ratio 8 with filter_bypass high, as in the band search. The ring runs on through every
band at fine 256 and then the codes nearest 600, 700 and 800 MHz. At each code one fb_clk period
settles and the next is counted in clk_out cycles. CI runs it at fast devices and 105 C at both
supply ends and at slow devices and -40 C (rows divider_count_hot and divider_count_cold), and
`make div-crossings` at every corner and crossing (tree of commit 5d9e2cb):

| Corner | Devices, passives, supply, temperature | Clocks per fb_clk period, 35 codes | Smallest ph1 swing, V |
|---|---|---|---|
| tt | tt, typical, 1.2 V, 27 C | 8 | 0.392 |
| slow | ss, wcs, 1.14 V, 105 C | 8 | 0.363 |
| fast | ff, bcs, 1.26 V, -40 C | 8 | 0.402 |
| slow_cold | ss, wcs, 1.14 V, -40 C | 8 | 0.559 |
| fast_hot_low | ff, bcs, 1.14 V, 105 C | 8 | 0.213 |
| fast_hot | ff, bcs, 1.26 V, 105 C | 8 | 0.215 |
| ff_wcs | ff, wcs, 1.14 V, 105 C | 8 | 0.222 |
| ss_bcs | ss, bcs, 1.14 V, -40 C | 8 | 0.537 |

## Results

The block and loop figures come from the clean-clone run of `.ci/run` on commit 34da72c (see
CI time), in which the DCO is simulated as extracted from its layout (Magic, capacitance only)
and the other blocks as schematics with estimated wire loads, so every row that passes through
the DCO is marked "extracted DCO" below. signoff's own table says "on the schematic" for these
rows, because the other five blocks are not drawn. The model's figures come from prilok_model on
tables that the pll_model bench measures at the corner, and every jitter figure is an estimate.
Samples are fixed-seed mismatch runs. The run ends in SIGNOFF OPEN for prilok, every failure
being on the pending list, and SIGNOFF PASS for prilok_dco.

| Row (limit) | tt | slow | fast | Bench | Source |
|---|---|---|---|---|---|
| range_low, MHz (at most 560) | | | 245.5 (worst) | dco_tune | extracted DCO |
| range_high, MHz (at least 840) | | 1054.7 (worst) | | dco_tune | extracted DCO |
| band_overlap, % of a band (at least 25) | | 200.7 (worst) | | dco_tune, 31 pairs | extracted DCO |
| tracking_bandwidth, MHz (1 to 4) | 1.53 to 2.85 over every corner and ratio | | | pll_model | model on the drawn DCO's tables |
| jitter, ps rms (at most 15) | 12.4 | 9.7 | 12.4 | pll_model, 800 MHz | model, estimate |
| jitter_stretch, ps rms (stretch, at most 12) | 12.4 (missed) | 9.7 | 12.4 (missed) | pll_model | model, estimate |
| limit_cycle, ps peak to peak (at most 30) | 3.93 | 6.69 | 5.70 | pll_loop, transistor run | extracted DCO |
| lock_time, us (at most 10) | 8.9 or less | 10.85 (missed) | 9.5 or less | pll_model, worst of 20 seeds and 3 ratios | model |
| relock 6 to 8, us (stretch, at most 5) | 7.59 (missed) | | | pll_model | model |
| detector_offset, ps, mean and 3 sigma (within 10) | -3.1 to 4.3 | -4.0 to 6.1 | -2.4 to 3.0 | bbpd_offset, 30 samples | schematic |
| duty_cycle, % (46 to 54) | 48.2 to 50.9 over the corners | | | clock_duty, 20 samples | extracted DCO |
| power, mW (at most 9) | 3.74 | | | pll_loop, transistor run at 800 MHz | extracted DCO |
| lock_typical (1) | 1 | | | pll_loop | extracted DCO and behavioural DCO |
| lock_corners (1) | 1 | 1 | 1 | pll_loop | extracted DCO and behavioural DCO |
| model_agreement, % (at most 20) | 35.5 (missed) | 40.6 (missed) | 41.6 (missed) | pll_loop, comparison | model against extracted DCO |
| logic_failures (0) | 3 of 1585 (missed) | | | logic_bench | model and RTL |
| logic_checks, calibration_error, reset_unknowns | 1585, 1, 0 | | | logic_bench | model and RTL |
| divider_count_hot and divider_count_cold, clocks per fb_clk period (8) | | 8 at every code, -40 C | 8 at every code, 105 C, 1.14 and 1.26 V | div_count, 35 codes | extracted DCO |
| route_violations and the four slacks | not built | | | logic_flow | |

The tracking step is 1.42 ps a reference cycle at every ratio (KpTime 5559), chosen by
`prilok_model track-step` on the drawn DCO's tables at tt, slow and fast for a bandwidth of about
2 MHz at tt, with ki set for a damping of 1 at the typical corner's fixed point. The worst lock
from reset is 10.85 us at slow at ratio 8, one of 20 seeds, which calibrated the neighbour band
and then waited a lock window while the tracking integrator worked off the code that the 4x
gear's mean left (attempt 3 in `doc/attempts/jitter.rst`). The logic bench misses 3 of its 1585
checks for the same reason (three search-residual starts at ratio 7 that lock at 10.25 to
10.89 us). The DCO decks now start from a guessed operating point, which moved the model's lock
times by up to 1.3 us against the run on c06f987. That is within the spread that a random change
of 1e-4 in the tt tables gives (7.6 to 10.8 us over 20 seeds, prilok_model on perturbed copies of
the tt tables), and no row changed its verdict.

The transistor run of pll_loop starts in lock at the preset code, takes a 150 ps reference step in
the 64x gear held by the gear hold, and then steps down through 16x and 4x by register, each write
timed for the edge at which the integrator is back where that gear found it. The limit cycle is
taken over 28 cycles from the first change of sign of the phase error in the tracking gear, which
came 22, 26 and 4 cycles into the gear at tt, slow and fast. The preset comes from a dithered run
at the loop deck's trtol of 1, which ngspice sets for any deck with XSPICE devices. With the
dithered run at the default of 7, where the ring runs 160 ppm slower, the slow run stayed
one-sided for 39 tracking cycles and ended before its window (run on c06f987).

## CI time

The clean-clone run of `.ci/run` on commit 34da72c, with an empty HOME and a plain PATH, took
1132 s of wall time and 5279 s of CPU time (88 minutes, user plus system of everything it
started) on this machine's 8 cores. Two clean-clone runs on a2178ed, which changed only
documents, one with the usual environment and one with an empty HOME, a plain PATH and the
distribution's python3, ran side by side on the same 8 cores and gave the same verdicts in 1865
and 1872 s of wall time and 6301 and 6267 s of CPU time (105 minutes each), the CPU time of a
run growing when two share the machine. That is still over the 63 minutes of the first drawn DCO's
run and over what a machine twice as slow could finish within 150 minutes. Each bench's share
below is the sum of its run folders' spans (`python3 scripts/cpu_shares.py build/signoff`), each
run being one thread. The rest, about 200 s, is the build, the model and RTL unit tests and
signoff's own work.

| Bench | Runs | CPU, s |
|---|---|---|
| pll_loop (blocks 121, 88 and 123 s, transistor run 515, 470 and 472 s, tables 28 to 35 s) | 3 | 1914 |
| clock_duty | 60 | 808 |
| div_count (fast at 105 C at both supplies, slow at -40 C) | 3 | 607 |
| bbpd_offset | 90 | 434 |
| pll_model | 3 | 344 |
| dco_tune | 3 | 139 |
| fault dac_filter_bypass_stuck (pll_model at three corners) | 3 | 362 |
| faults dac_band4_units and dac_band_bits_swapped (dco_tune at three corners each) | 6 | 303 |
| fault band_end_index (logic_bench) | 1 | 27 |
| logic_bench | 1 | 12 |
| prilok_dco: dco_tune | 3 | 126 |

The transistor run is the largest share and is set by its cycle counts: 38 ns before the close,
the step and the held 64x gear, 4 to 12 cycles in each of 16x and 4x, and 34 tracking cycles from
the wrapper's turn. The duty bench reads five codes a sample only once each has settled (5 to 16
cycles after a band change), which costs 12 to 18 s a sample.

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
| `make dac-settle` | the gate line's ramp after filter_bypass falls, against a quarter of the tracking integral step, at tt, slow, fast and ff, 1.14 V, 105 C (schematic) |
| `scripts/set_tracking_step.py` | runs `prilok_model track-step` on the tt, slow and fast tables of a pll_model run and writes KpTime and KiTime into the logic and the model |
| `scripts/cpu_shares.py` | each bench's share of a signoff run, from the spans of its run folders under `build/signoff` |
| `make dac-kick` | phase kick of the fine code toggled every cycle at the six major carries, tt |
| `make div-crossings` | div_count at tt, slow, fast and the five crossings (run with -j) |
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
| `benches/` | ngspice decks, the block and loop bench script (`pll_loop.py` with `pll_blocks.py`), the logic bench script, the d_cosim wrappers under `benches/loop/`, and `crossings.toml`, which adds the crossing corners for `signoff sim` |
| `model/` | the C++ loop simulator around the Verilated logic, the jitter budget, the table reader, the step comparison, the loop measurement, their programs and tests |
| `signoff/` | the two sign-off configurations (`prilok.toml` for the IP, `prilok_dco.toml` for the drawn DCO), the specification's locked limits and the pending list |
| `doc/` | design review, design failures and the recorded attempts at missed rows |
| `tests/` | the logic's unit and reset testbenches, the logic bench's corner tables with their generator (`tests/cases/logic/`), and the planted faults |
