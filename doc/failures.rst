Design failures
===============

Each note gives what failed, why, and what was changed. Notes are kept when the fix is in,
so that the same trap is not walked into twice.

Bias: wide PMOS gave too little current
  A mirror meant to be 2.5:1 came out near 1:1. A single-finger sg13_lv_pmos wider than
  about 20 um barely gains current in the kit's model (at tt, VSG 0.73 V, L 4 um: 10 um
  gives 15.1 uA, 20 um 28.7 uA, 30 um 32.0 uA). The bias now uses 8 um units in parallel,
  and every wide device in the project is split into fingers of 10 um or less.

Bias: second operating point with a resistor across the core diode
  Taking the falling current from a resistor across the beta multiplier's NMOS diode gave a
  second state at 12 to 33 uA that the start-up path held, and the rise with temperature got
  worse. The falling current now comes from its own VGS-over-R branch biased from the core.

Bias: core PMOS in triode
  With 30 to 40 uA in the core, the small core PMOS pulled beta_p down to 0.24 to 0.4 V and
  the NMOS xmn2 went into triode, so the output moved 7% over supply at 105 C. The core
  resistor went from 5 to 8 kOhm, for about 15 uA a branch.

Bias: slow start-up
  A 1u/0.5u kick device overshot by 50% at tt and 120% at fast, and 1u/2u took 315 ns to
  reach 99%. With a 1u/1u kick the output still took about 0.37 us to settle within 1%,
  because 15 PMOS units of 8u/4u on ctat_p were charged by about 13 uA. The units are now
  4u/2u (same W/L, a quarter of the gate area), and the bias settles within 1% in 130 ns at
  worst over the corners and crossings.

Bias: DCO drift over temperature
  With a flat bias current the DCO at band 16, fine 256 drifted -6.6% at -40 C and +11.2% at
  105 C, because the ring at a fixed current speeds up about 0.11% a kelvin and the
  frequency goes as about the 0.68th power of the current. The output mix went from 8 core
  and 9 VGS-over-R units to 3 and 13, so the current falls about 0.17% a kelvin, and the
  drift is now within +0.3 to +0.8% at every corner.

Logic: the first gear slipped cycles
  With ki divided by 16 at each shift, the 64x gear's integral step (17 fine LSB a cycle) is
  larger than its proportional step (13.7 LSB). There the loop is set by its own limit cycle
  rather than by a linear detector gain, so keeping kp squared over ki constant does not keep
  it damped. In the unit test one case never left gear 0 in 2000 cycles with the phase
  swinging 13 ns, and in a model of the RTL arithmetic 42 of 200 random starts never reached
  the tracking gear. ki is now divided by 8 at each shift, with the tracking gear unchanged,
  and all 200 starts reach gear 3 within 321 cycles.

Logic: loop opened a cycle late
  Leaving preset mode changed the fine code one edge after the write, because the decision
  used the registered mode. It now uses the mode and power-down bits being written.

Measurement: repeated time stamps
  ngspice writes each breakpoint twice, so a strict check that time increases rejected every
  real loop file. The reader accepts equal stamps and fails only when time goes backwards.

DCO: ring stopped at low current
  The first ring starved each stage through its own source and sink. At 15 to 30 uA of DAC
  current at slow, and 32 to 43 uA at tt, it decayed to its mid-rail point, because the
  starving devices' high impedance took away the inverters' gain. Larger starving devices
  did not help. The three stages now share one starved rail at each side, where their
  currents cancel, and the ring starts at every code and corner.

DCO: fine DAC compressed at slow
  The upper half of the fine range added only about half its current at slow, because the
  fine8 drain switch could not pass 178 uA and its PMOS leg left saturation. The switches
  are now an eighth of their leg's width and the fine-sum diode is twice as wide.

DCO: core too slow at twice the minimum length
  A ring core at 0.26 um topped out near 1.1 GHz at slow, short of the 1.25 GHz of Prilok architecture (section Budgets). The
  core is at minimum length, and the starving devices stay at 0.26 um for flicker noise.

DCO: duty far off with an unequal sink
  With the sink 1.33 times the source, ph0's duty was 57 to 61% at slow and up to 91% at fast.
  The sink now equals the source.

Detector: 134 ps systematic offset
  Feeding fb_clk straight into the StrongARM against a mid-rail reference gave +134 ps of
  offset, because the reference side runs at 0.6 V of gate drive while the fb_clk side swings
  to the rail. fb_clk now goes through a two-inverter buffer inside pll_bbpd whose delay
  cancels the latch's aperture delay. The detector offset at slow is still open (see the
  recorded attempts).

Detector: kickback at a high reference
  Raising vref to 0.9 V gave wrong decisions, because kickback from the 8 um input pulled the
  buffered fb_clk from 1.2 to 0.92 V at the clock edge. vref stays at mid-rail with split
  cap_cmim decoupling.

Detector: length mismatch
  The offset sigma came out at 2.7 to 3 ps against a threshold-only estimate of 1.3 ps,
  because the offset is the difference of two absolute delays and the kit's length mismatch
  on 0.13 um devices shows whatever their width. The tail, reference input, starver and
  buffer devices moved to 0.26 um, which brought the tt sigma to 1.7 ps.

Divider: slow fb_clk edge
  A single inverter on the dynamic first-stage node gave 11 to 14 mV/ps at the detector,
  against about 25 mV/ps wanted. A three-inverter taper gives 28 mV/ps at tt.

Divider: release-dependent first edge
  The first fb_clk edge after div_rst came 270 to 306 ps after the clock edge, depending on
  where in the cycle the release fell, because the output stack's inner nodes charged from q
  while the clock was low. The clocked device moved to the top of the stack, and the first
  edge is now 218 ps after the clock edge for any release phase.

Divider: ratio change while running
  A change of div_sel while the counter runs gave one runt pulse on fb_clk at fast, which
  the both-edge counter would miscount. div_sel must change only while div_rst is asserted,
  and the logic keeps to that.

Output buffer: first stage ratio
  A small first stage (0.6/1.2 um) added +0.3 to +0.45% of duty error, and its NMOS width
  moved that by about 1%. The stages are now 1/2, 3/6 and 8/16 um, within +/-0.3%.

Loop: bias released from a forced state
  The first closed-loop runs put .ic values on ibias and idco. The bias's inner nodes were
  then solved around those values and crept for microseconds after release, and the DCO
  sped up by 4.5% over 1.2 us while the loop was in its 64x gear, so the loop slipped cycles.
  The loop deck now starts the bias from its own operating point and puts an initial
  condition only on one ring node.

Loop: spiral after a gear shift at slow
  At slow the loop restarted 1.7 ns late, and the 64x and 16x gears each ended on a 64-cycle
  window that counted as balanced while the phase error was crossing zero with a frequency
  error left. The 4x gear then spiralled with a period of about 400 cycles and an amplitude
  of 1.2 ns, and had not reached the tracking gear after 6 us. This is the case of finding R4
  met at a gear shift rather than at lock. The fix, not yet in, is to shift only when each
  half of the window is balanced too, which a zero crossing inside the window never is, and
  to test it in the logic bench from restart errors of up to one DCO period.

Detector: latch slow to regenerate at slow
  Two attempts missed the offset at slow (3 sigma of -14.2 to +11.3 ps, then -73.7 to
  +31.3 ps). With the reference at mid-rail (0.57 V at 1.14 V) the NMOS input pair had almost
  no overdrive once the tail took its share, so near balance both latch outputs sat near
  0.6 V for over 200 ps and the SR latch kept its power-up state. The reference moved to 0.71
  of vdd, where the latch's own delay is short and nearly flat over corners, and ref_clk and
  fb_clk each pass two matched inverters inside the block. The third attempt meets the limit
  at every corner (worst +7.7 ps at slow).

Detector: undefined power-up state
  Both SR latch nodes sat near 0.89 V at the operating point, so early was undefined until the
  first ref_clk edge, and a weak skew gave early high in 5 of 6 slow samples. A 4 um extra
  pull-up on hold_qb and a 2 um pull-down on the hold_q side now start it with early low in
  every operating-point and supply-ramp run.

Output: duty at fast, lowest band
  At fast the lowest band gives 44.07% at worst at the 100 fF load (7 of 60 values below 46%).
  The ring's own ph0 duty there is about 56%, from its slow starved edges at the lowest
  current, and the AC-coupled first stage of the buffer centres its threshold on the mean of
  ph0 but does not remove that asymmetry. This one is open, with a tap referenced to the
  rails' common mode as the next attempt.
