# Closed-loop benches

The closed loop runs in ngspice with the logic in d_cosim. `loop_logic.sv` wraps `prilok_logic` for Icarus with one input vector and one output vector, and make compiles it with the RTL into `build/loop/loop_logic.vvp`. The wrapper plays the part of the register master. It holds reset, writes the preset through the register port, closes the loop and then reads STATUS on every cycle to bring the gear out.

| Vector | Bits, first to last |
|---|---|
| input | early, fb_clk, ref_clk |
| output | band[4:0], fine[8:0], div_sel[1:0], div_rst, pd, gear[1:0], done |

The done bit is the bench's own. It rises once the loop has spent the requested number of cycles closed in the tracking gear, and the decks stop the transient on it.

## Preset file

The bench writes `loop_preset.hex` into the run folder, one hexadecimal word a line, and the wrapper reads it at time zero. A missing or short file stops the logic with an error line, which the bench treats as a failed run.

| Word | Meaning |
|---|---|
| 0 | ratio code (2 for divide by 8) |
| 1 | PRESET_BAND |
| 2 | PRESET_FINE |
| 3 | PRESET_FRAC |
| 4 | PRESET_GEAR |
| 5 | KP_TRACK |
| 6 | KI_TRACK |
| 7 | reset cycles |
| 8 | cycle of the CLOSE write |
| 9 | tracking cycles before done |

## Runs

`make loop-behavioural` closes the loop around a d_osc oscillator, a flip-flop divider and a flip-flop detector, all XSPICE, with 25 ps steps. It proves the wrapper, the gears and the measurement without any transistor.

`make loop-tt` runs the signoff bench `pll_loop` at the typical corner. The script first measures the oscillator that `$SIGNOFF_NETLIST` gives (bias, DAC and ring, loaded by the divider and the output buffer) at three bands and four fine codes, which yields the band and fine code for 800 MHz and the fine step there. The tracking gains follow from that step (0.4 ps a reference cycle and 640 Hz a cycle). Short restart runs then set the reference delay so that the first fb edge after the close lands 150 ps from its reference edge, and the last run goes from the 64x gear through the gears to 100 cycles in the tracking gear at 50 steps a DCO cycle. `loop_measure` reads the wave file.

`make loop-slice` runs the same script in slice mode at the slow corner. It closes straight into the tracking gear and runs about 120 ns at 50, 100 and 200 steps a DCO cycle, and prints the CPU time and the limit cycle of each.

Every logic output that reaches an analog block goes through a dac_bridge with 50 ps edges and a kit buffer (sg13g2_buf_1) on its own digital supply, and en comes from pd through sg13g2_inv_1. The logic reads ref_clk, fb_clk and early through adc_bridge at mid-rail, and a kit inverter on each of those nets stands for the logic's input load. The analog blocks have their own supply source, which is the one the power figure comes from.

Note that the reachable first phase errors span one DCO period above the divider's restart latency. When neither +150 ps nor -150 ps is reachable, the bench keeps the smallest error that it saw and prints the list.
