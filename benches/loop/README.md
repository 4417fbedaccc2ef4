# Closed-loop benches

The closed loop runs in ngspice with the logic in d_cosim. `loop_logic.sv` wraps `prilok_logic` for Icarus with one input vector and one output vector, and make compiles it with the RTL into `build/loop/loop_logic.vvp`. The wrapper plays the part of the register master. It holds reset, writes the preset through the register port, closes the loop, and reads FINE while ref_clk is high and STATUS while it is low, so that the gear comes out and the tracking gear can be written at the right moment.

| Vector | Bits, first to last |
|---|---|
| input | early, fb_clk, ref_clk |
| output | band[4:0], fine[8:0], div_sel[1:0], div_rst, pd, filter_bypass, gear[1:0], lock, done |

The gear comes from STATUS, so it follows the logic by one reference cycle. The done bit is the bench's own. It rises once the loop has spent the requested number of cycles closed in the tracking gear, and the decks stop the transient on it.

## Preset file

The bench writes `loop_preset.hex` into the run folder, one hexadecimal word a line, and the wrapper reads it at time zero. A missing or short file stops the logic with an error line, which the bench treats as a failed run.

| Word | Meaning |
|---|---|
| 0 | ratio code (2 for divide by 8) |
| 1 | PRESET_BAND |
| 2 | PRESET_FINE |
| 3 | PRESET_FRAC |
| 4 | GEAR before the close (the gear the filter starts in) |
| 5 | KP_TRACK |
| 6 | KI_TRACK |
| 7 | reset cycles |
| 8 | cycle of the CLOSE write |
| 9 | tracking cycles before done |
| 10 | gear hold (CTRL bit 6), 1 to set it with the preset mode |
| 11 | first cycle of the first GEAR write while closed (0 for none) |
| 12 | last cycle of the first GEAR write |
| 13 | last gear written |
| 14 | fewest cycles in each gear between the first write and the last (0 writes the last gear at once) |
| 15 | most cycles in each of those gears |
| 16 | 1 to count the tracking cycles of word 9 from the first change of decision in the tracking gear |
| 17 | most tracking cycles when word 16 is set |

Cycles count the rising edges of ref_clk from the first, which is cycle 0, and a write named for cycle n is taken at that edge. CTRL (preset mode, the ratio and the gear hold) is written two cycles after reset, then PRESET_BAND, PRESET_FINE, PRESET_FRAC, GEAR, KP_TRACK and KI_TRACK, one a cycle.

The GEAR write waits from its first cycle for the edge after which the integrator is back at the preset, and is made at its last cycle if that never comes. In the held 64x gear every decision moves the integrator by one 64x integral step (1.5 to 2.5 fine LSB), so FINE and the preset give the number of steps taken, and the decision held in the detector's latch gives the step that the filter still takes in the held gear at the edge of the write. The tracking gear then starts from the code the loop was preset to. Started a few 64x steps away, it would drift by several picoseconds a cycle against a proportional step of 0.4 ps, and take hundreds of cycles to recover. The rule needs an integral step above one fine LSB, which KI_TRACK of 9 or more gives.

With word 14 set, the first write goes to 16x, and the wrapper then steps down through 4x to the last gear. The logic loads the integrator with its window mean at its own shifts, but no register loads it while the loop is closed, so each later write waits instead, from the gear's fewest cycles, for the edge after which the integrator is back where that gear found it. The wrapper counts the decisions since the gear's write for this, because the filter steps at every edge and the 4x integral step (0.14 to 0.27 fine LSB) is below what FINE resolves. A gear that never comes back is left at its most cycles. The wrapper prints the cycle of every write, and the bench passes them to the model.

## Runs

`pll_loop` (signoff bench, every corner) uses the specification's two-run split. The script first measures the oscillator that `$SIGNOFF_NETLIST` gives (bias, DAC, ring and output buffer, with a kit inverter for the divider's input) at three bands, then at fine 128 and 384 of the band nearest 800 MHz. Two codes 16 either side of the code found are then run with the divider, the reference buffer and the detector in place, which gives the fine step there and the divider's delay and restart latency, both from falling ph1 edges (the divider counts those). The tracking gains follow from the step and the logic's own KpTime8 and KiTime8 in `rtl/prilok_pkg.sv`, so the run tracks with the step that the logic sets at ratio 8.

The preset code comes from one or two further runs, at the loop deck's trtol of 1, in which the fine code dithers about the code found, one step each reference cycle in the pattern of a first-order delta-sigma, for six cycles. Their mean frequency is what the loop sees, and it can differ from the static codes' by the charge that the DAC puts into the ring at each change of code. The gate-line filter is bypassed for the first 12 ns of these runs, as it is until the close in the loop, because the gate line then starts from the bias itself and takes microseconds to reach its filtered level (at tt this held the DCO 0.65 MHz above its settled frequency for the whole transistor run). The settling run's DCO curve is moved by the same offset.

| Run | What it simulates | Figures |
|---|---|---|
| settling | `loop_settle.sv` (the logic, a divider counting the DCO's falling edges after the release, and a flip-flop detector) around a d_osc DCO whose frequency follows the measured points against fine, and an XSPICE buffer with the divider's delay; from the preset code and the divider's own restart error through the gears by the logic's rules, then 200 cycles in the tracking gear, at 25 ps steps | settle_locked (the logic's lock output), settle_measure_locked, settle_first_phase_error_ps |
| transistor | `prilok_analog` with the logic in d_cosim, preset in lock at the measured code with the 64x gear held; the reference is stepped after the divider's first edge so that later fb edges come 150 ps late, the held gear corrects it, then GEAR steps down through 16x and 4x (4 to 12 cycles each) to 3, and the limit cycle is taken over the 28 tracking cycles from the first change of sign of the phase error there, at 50 steps a DCO cycle | locked (with the settling run), limit_cycle_pp_ps, analog_power_mw, first_phase_error_ps |
| comparison | `prilok_model step` on the transistor run's start (codes, gains, first error, the cycles of the three GEAR writes) and `prilok_model compare` | step_error_pct |

In the transistor decks the reference's first nine cycles come every 2 ns, because they carry only the reset and the register writes while the DCO's inputs are held at the preset. The close then comes 38 ns into the run instead of 102 ns, and every later cycle is 10 ns long. The settling run keeps a plain 100 MHz reference. The reference step is made in ngspice itself. The transient stops at the divider's second fb edge after its release (the first can come late when the release meets a ph1 edge), measures its error against the reference edge before it, and moves the reference source later by that error less 150 ps while both the old and the new pulse are high, so no extra edge reaches ref_in.

The settling run judges lock by the logic's own lock output, which must rise in the tracking gear and stay high to the end of the run. The logic asserts it at the end of its second 64-cycle window in that gear, hence the 200 cycles. `loop_measure`'s rule (every fb edge of the first 100 tracking cycles within 100 ps of its reference edge, eight DCO cycles in every reference cycle, and the gear held at 3) is printed beside it. With a tracking step near 1.5 ps the 64x gear swings about 100 ps either side, and a straight drop from 64x to the tracking gear leaves a one-sided ramp of up to 60 cycles, which the window would read as the limit cycle. The step down removes most of it in the 16x and 4x gears, and the window waits for the tracking gear's first change of sign. The wrapper stops 34 cycles after its own first change of decision there, or after 80 tracking cycles, since its own turn can come a few cycles before the measured error's. The tracking gear starts from the preset's integrator, so a preset a fine LSB or more off the code that the loop deck's DCO needs leaves the error one-sided until the tracking integrator has walked there. ngspice runs the loop deck at trtol 1, because it holds XSPICE devices, and the ring runs 160 ppm faster there than at the default of 7, so the dithered runs that set the preset take trtol 1 as well. With the dithered runs at the default, the slow run's tracking gear took 39 cycles to turn (clean-clone run on c06f987), against 1 with them at trtol 1 (signoff sim of pll_loop at slow with this change). The transistor run counts as locked when the error crosses zero within ten cycles of the first error (a correction of the wrong sign runs away instead, and with the loop's latency the error may still grow for a cycle or two before it turns), eight DCO cycles fall in each of those reference cycles, and the tracking gear then keeps every edge within 100 ps with eight DCO cycles a reference cycle.

`make loop-corners` runs the whole transistor loop through the gears at each corner in turn, from the preset code and the divider's own restart error to 200 cycles in the tracking gear (lock by the logic's output, as in the settling run), and prints its figures and CPU time a corner. It takes tens of CPU minutes a corner, so it stays outside CI.

`make loop-slice` runs finding R8's slice at the slow corner. It closes in lock in the tracking gear (the reference step above with no set error) and measures 10 cycles, from the third after the step, at 50 and at 200 steps a DCO cycle, and prints each limit cycle, their difference and the CPU time of each. A difference within 1 ps supports 50 steps a cycle.

`loop_measure` reads every wave file. It pairs each reference edge with the nearest fb edge within half a period, finds the tracking gear where both gear bits stay high for half a period, and writes the phase error a cycle from the first paired edge for the comparison.

## Connections

Every logic output that reaches an analog block goes through a dac_bridge with 50 ps edges and a kit buffer (sg13g2_buf_1) on its own digital supply, and en comes from pd through sg13g2_inv_1. The logic reads ref_clk, fb_clk and early through adc_bridge at mid-rail, and a kit inverter on each of those nets stands for the logic's input load. The analog blocks have their own supply source, which is the one the power figure comes from. The ring is started from one node, and the rest of the analog blocks from the operating point at the reset codes.
