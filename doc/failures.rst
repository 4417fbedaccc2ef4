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
  met at a gear shift rather than at lock. A gear now ends only when each half of its window
  is balanced and no run of equal decisions in it is longer than 8 cycles, with 32-cycle
  windows in the 64x and 16x gears. Over the logic's unit cases from restart errors of 0.3 to
  1.7 ns the largest phase over a window that ends in a shift is 92, 65 and 17 ps in the 64x,
  16x and 4x gears.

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

Logic: a gear window opened on the tail of a long run
  With the run of equal decisions counted from the start of each window, a 64x window that
  began five cycles before the end of a 26-cycle run passed both rules and shifted while
  the phase was still coming down from 182 ps, and the integrator mean it loaded was 3.9
  LSB (585 kHz) off. A run is now counted from its own start, even when that lies before
  the window, so such a window fails and the shift waits for the next one. Over the unit
  cases the phase over the window that ends in a 64x shift is now at most 92 ps.

Logic: a loop slipping cycles read as locked
  In the tracking gear with the DCO 25 codes (3.75 MHz) off, the loop slips one fb_clk
  period about every 213 cycles. Over two 64-cycle windows the integrator means then
  differ by less than the limit, because the decisions are early half the time, and the
  both-edge count is often within one edge of 256, so lock was asserted. The decisions of
  such a loop come in runs of half the slip period, while a locked loop with 6 ps of
  jitter seldom has a run of 10. Lock now also needs no long run of equal decisions in
  either window (64, first set at 32, see the note on the lock rule). Slips faster than
  one period in 128 cycles are caught by the count.

Logic: the neighbour band's calibration put the lock time over 10 us
  With one sequential divider the code and both gains took 67 cycles, and the code had to
  be divided out before the sequencer knew that the neighbour band was needed. A slow DCO
  (113 kHz a step) that needed the neighbour locked 1110 cycles after reset. The middle-half
  test is now done by comparing products after the calibration window, three dividers
  that find two bits a cycle give the code and both gains in 13 cycles, and the divider
  runs for the last 4 power-up cycles so the first search window opens at once. The same
  start now locks in 985 cycles, inside the 10 us budget by only 15 cycles.

Logic: gear write took the old gear value
  A GEAR write while closed with gear_hold set loaded the filter's gear from the register,
  which only takes the new value at the same edge, so the filter stayed in its old gear.
  The filter now takes the gear from the write data.

Logic: power-up timer stuck after a restart
  A restart strobe during the search or calibration left the window's settling flag set,
  and the timer is held while settling with div_rst high, so power-up never ended. Every
  entry to power-up now clears the flag.

Logic: two bands failing in turn restarted forever
  In a DCO table with the target in the gap between bands 15 and 16 (fine range a third
  of a band), the search and calibration chose band 16 and band 15 in turn, and a restart
  counter kept per band went back to one at every change, so the sequencer never stopped.
  Failures are now counted until the next lock, whatever the band, and the third sets
  cal_err with the fine-range code.

Logic: the filter's path was two reference periods long
  A rough timing run (Yosys and OpenSTA on the kit's slow 1.08 V, 125 C cells, no sizing)
  gave 20 ns from the gear register to the fine code: gear decode, the integral step, the
  window sum, the mean, the proportional step and the dither in series. The gains are now
  registered, every candidate comes from registers through one adder and early only
  selects among them, and the window mean is taken over the integrator values held in the
  window, not after each update. The same run then gave 10.6 ns. The feedback count sum
  and the calibration's middle-half test were registered as well.

Logic: the lock rule was set from detector jitter alone
  With the ring's flicker noise in the model, the integrator means of two tracking
  windows differed by 280 to 1600 (2^-12 LSB) and runs of 32 equal decisions were
  common, so the limits of 256 and 32 held lock off for up to 20 us at slow with the loop
  already settled. The limits are now a quarter LSB and 64 decisions, which still keep a
  lock within 100 kHz and still catch a loop that slips cycles. The remaining time at slow
  goes in the 4x gear's run rule and in the tracking gear, and a larger proportional step
  shortens both.

DAC: fine path out of headroom at slow and cold
  The first fine DAC switched each PMOS leg into the NMOS fine-sum diode through an NMOS
  series switch. The switch's source sat on the diode at about 0.55 V, so at ss, 1.14 V and
  -40 C its gate had about 0.6 V of drive against a threshold near 0.5 V, dropped about 0.5 V,
  and left fine8's leg in triode (drain at 1.07 V). The fine step fell to 67 kHz and the band
  overlap to 0.4 to 4.2%. The legs now steer between the sum and a dump through PMOS switches
  whose gates swing to ground, and each side is held near vdd less one PMOS VSG by a regulated
  common-gate stage, so every leg keeps about 0.35 V across it at slow and cold.

DAC: regulated common-gate stage lost its gain at slow and cold
  With 32 um common-gate devices on a shared n-well, the gate of the dump side's device had to
  fall to 13 mV at ss, 1.14 V and -40 C to pass 280 uA, its NMOS load left saturation, and the
  sum and dump nodes came 41 mV apart at the 63 to 64 carry (1 to 3 mV at the other corners).
  The common-gate devices are now 96 um wide with each well tied to its own source, and the
  amplifier is twice as wide, which raises the held node. The two sides now stay within 2.4 mV
  of each other at every carry at slow and cold.

DAC: gate-line filter capacitor leaked through its resistor
  The first filter capacitor was a 30 pF inverted thin-oxide NMOS. Its gate current (2.7 nA
  per 1000 um2 at tt, 21 nA at ff and 105 C) flows through the 250 kOhm filter resistor, so
  the gate line sat about 1.7 mV below the reference diode with the filter in, and idco
  fell 1.7% at tt whenever filter_bypass went low. The loop would have had to follow a
  frequency slide of that size over the filter's time constant, faster than the tracking
  gear's integral step allows. The capacitor is now a PMOS in accumulation (gate on the line,
  well and diffusions at vss), about 3 fF/um2 with a hundredth of the leakage. With the
  filter in, idco now moves 0.07% at tt against the bypassed line (dac_noise).

DAC: phase kick at the fine carries
  With a minimum inverter making each sum switch's gate from its fine bit (the dump switch
  takes the bit itself), the 255 to 256 carry toggled every reference cycle kicked the DCO by
  -0.37 ps a toggle at tt against the static codes (dac_kick), because fine8's 32 um sum switch
  turned on and off late against the small bits. Sizing each complement inverter with its
  switch brought that carry to +0.09 ps. A residual of -0.21 to -0.29 ps a toggle stays at
  the 63, 191, 319 and 383 carries against the 0.2 ps aim. Charge runs on the DAC alone showed that it moves with the
  regulation loop's speed (its amplifier load slews the 96 um common-gate gate at about
  17 mV/ns) and with the switch and driver sizes, and every change tried that cancelled it at
  those carries opened the 127 and 255 carries by as much again. Driving both gates through
  local inverters (with or without a cross-coupled pair, or with skewed inverters for
  make-before-break) was worse at every carry tried.

DAC: slow settling with the filter bypassed
  With a 2 um NMOS bypass switch, the gate line settled through a few kOhm into the 20 pF
  filter capacitor, and idco took 1.2 us to come within 1% of its final value after power-down
  was released at ss, 1.14 V and -40 C (0.34 us at tt), against 0.3 us in the lock-time budget.
  The switch is now 8 um, and idco settles within 1% in 0.38 us at slow and cold and 0.27 us
  at tt. The wider switch put enough channel charge on the line to step idco by 0.24% at tt
  when filter_bypass fell, so a half-width dummy switch driven by the complement now takes the
  charge back (+0.03% at tt, -0.02% at ff, 1.26 V and 105 C, then the slow leakage part of -0.07% and
  -0.25% over the filter's 5 us time constant).

Ring bias: the vbn branch was the ring's largest noise source
  The sink's gate line vbn came from a quarter copy of the idco diode into an NMOS diode, and
  the sink mirrored that diode eight times. The gain of eight carried the copy's and the NMOS
  diode's own noise onto sv with 64 times their power, about 340 rad^2 Hz of white and 2.3e9
  rad^2 Hz^2 of flicker coefficient at tt, against 240 and 1.6e9 from the idco diode itself
  (an estimate from .noise at held bias points and the settled frequency gain of a DC current
  into vbn, 3.4 MHz/uA). The block bench held vbn as a gate net and so never counted it. The
  copy is now as large as the idco diode and the NMOS diode is half the sink, which brings the
  gain down to 0.86 MHz/uA and the branch to about 85 and 5.9e8. It costs about 0.3 mW at 800
  MHz (1.96 against 1.58 mW for bias, DAC and ring at tt, dco_tune, schematic).

Ring bias: longer mirror devices moved the drift at a fixed code past 1%
  Lengthening the idco diode, the rail source and the vbn copy at the same W/L cuts their
  flicker noise about as 1/L^2, but it also moved the fixed-code drift. At slow, dco_tune read
  +1.21% at -40 C with 0.39 um devices and +0.94% with 0.32 um, against +0.72% at 0.26 um, and
  with 0.52 um devices the drift at tt and fast also passed 1% (settled periods at band 16,
  fine 256, schematic, with the DAC before the steered fine path). The source sits at about
  0.16 V of drain voltage at slow and -40 C, and its loss of current there probably offset
  part of the ring's temperature slope while it was short. That was not checked further. The
  three PMOS devices stay at 0.26 um until the bias's temperature slope can take a longer
  mirror.

Ring bias: long devices on idco slowed the ring's start
  With 0.78 um bias devices the gate area on idco grew eleven times. After en rose, the first
  periods ran 15% to 4% short for six cycles while idco recovered from the source's gate-drain
  coupling, so a bench that times the second to fifth cycle after en would read the frequency
  up to 4% high. The kept sizes start as before, within 0.3% by the third cycle.

Block bench: rail gains from charge kicks
  The ring's source and sink are both current sources, so a charge on pv or sv settles through
  their output conductances, and that can take longer than the seven cycles between the rail
  kicks. Against the settled gain of a 10 uA DC current, the kicks read pv 0.63 against 0.59
  MHz/uA and sv 0.39 against 0.53 on the ring as it was, and pv 0.95 against 0.71 and sv 0.08
  against 0.43 with 0.78 um bias devices, where the core's ISF from the n0 kicks doubled as
  well. Flicker noise needs the settled gain.

Block bench: a kick that lands on an edge breaks the ISF fit
  A charge kick that lands while n0 passes mid-rail can make n0 cross twice, and the second
  crossing was taken as an edge. With the new vbn branch this gave a core coefficient of 2.5e5
  rad^2 Hz at tt (periods of 643 and 611 ps in one cycle) and stopped the bench at fast
  ("edges scatter by 126.84 ps"). Dropping any crossing within half a period of the previous
  one removes it.

Detector bench: feedback edge too steep
  bbpd_offset drove fb_clk from a kit buf_8, whose edge is about twice as steep as the
  divider's own output stage. With fb_clk taken from pll_div on a ring-like ph1 (ratio 8,
  released from div_rst), the detector of the third attempt read -12.1 ps at tt, -18.5 ps at
  slow, -6.6 ps at fast, -2.9 ps at slow and -40 C and -20.2 ps at fast, 1.14 V and 105 C, all
  with no mismatch (+1.7 ps at tt on the old bench). Its offset was the fb_clk buffer's delay
  against the latch's aperture. The fourth attempt compares buffered fb_clk with buffered
  ref_clk through two like inverter chains, and its nominal offset is 0.06 to 1.15 ps over the
  three corners and both crossings.

Detector: latch clocked after its inputs had settled
  In a first sizing of the fourth attempt the tail clock rose after both buffered inputs had
  reached the rail, so near balance the latch saw no input difference and its own mismatch
  decided. The nominal offset was within 1.4 ps, but the sigma at slow was 8.4 ps over 10
  samples. The tail clock's two stages are now skewed towards its rising edge, so it leads the
  inputs by 18 ps (fast) to 34 ps (slow).

Detector: first stage following the pin's edge
  With a 2/4 um first inverter in both input chains the offset was +3.0 to +6.1 ps, because
  ref_clk and fb_clk arrive with different edges and that stage's delay followed its input's
  edge rate. An NMOS as wide as the PMOS lowers its threshold enough to cancel that.

Detector bench: latch root away from the pin flip
  The bench finds the flip by secant on the StrongARM's output difference at a fixed time,
  which is linear in the fb_clk position near balance. On 12 of 150 samples the early pin
  flipped a little further than 0.2 ps from that root. The bench checks the pin 0.2 ps to
  either side of the root and bisects the pin over 1.5 ps where that check fails.

Output: duty at fast, lowest band (fixed)
  The ring's tap inverters sat on vdd and vss, so their trip point followed the supply and the
  process (about 0.655 V at fast, 0.605 V at tt, 0.56 V at slow). The ring nodes swing between
  the starved rails and cross 50% at 0.57 to 0.62 V at every corner, with about 0.55% of duty
  for each 10 mV. At fast that gave ph0 55% and clk_out 44 to 46% at the lowest band, and the
  buffer's coupling capacitor could not remove it because ph0's edges were already sharp. The
  taps now sit on pv and sv (1.5u/3u) and trip where the ring does. ph0 to ph2 swing between
  sv and pv (about 0.2 to 1.0 V), and the ring runs 1.1% slower at band 16, fine 256 (1073.3
  against 1085.1 MHz at tt, dco_tune, schematic). duty_cycle is met at every corner, 48.79 to
  51.59% over 20 samples (clock_duty, schematic).

Output buffer: coupling time constant of 1 ns
  A 6 x 6 um coupling capacitor with 15 kohm settled quickly after a change of code, but the
  first stage's gate sagged back to its trip point within a half period at slow, and the
  stage swung only 0.34 to 0.87 V at 560 MHz. The buffer now uses 8 x 8 um (97 fF) and
  31 kohm.

Bench: first operating point of clock_duty
  The first operating point took 900 to 1700 iterations of gmin stepping, 1 to 2 s of a 10 s
  sample, and about 500 more when the ring's rails carried an initial condition. The deck
  sets noopiter and gminsteps=0, and source stepping converges in about 250 iterations.

Bench: held ring starts far from its running point
  While en is low the ring's source pulls pv to vdd and the sink pulls sv to ground, and after
  release the rails took more than 10 ns to settle, so the first code's duty was still moving
  by 0.2% a cycle. clock_duty now puts an initial condition on pv, sv and the buffer's gate and
  releases the ring at once.

Model tables: the tap ph0 did not reach mid-rail at the low bands
  The first DCO table timed ph0's rising edges at mid-rail and failed at band 0: with the tap
  inverters on the starved rails and the output buffer's coupling capacitor on ph0, ph0 swung
  between about 0.3 and 0.65 V for the first 6 ns at tt, while the ring node n0 swung 0.23 to
  0.92 V from the first cycle. The table now times the ring node n0 itself.

Model tables: the period settles over several cycles after the ring starts
  Timing the third period after the ring started read 2% short at slow (1252 ps against 1276 ps
  after 40 ns at band 12, fine 203), and 0.3% short at tt at the sixth period. After the start
  the period settles by a ratio of about 0.6 a cycle, and holding the rails at their running
  voltages through the operating point did not shorten it. Each code now runs to the seventh
  rising edge of n0 and the last three periods are extended as a geometric series, which came
  within 0.03% of the 40 ns runs at tt and slow.

Jitter budget: no fixed point of the detector jitter with the ring's own flicker noise
  On the tables of the schematic with estimated wire loads (pll_model at every corner, with the gate-line filter in), prilok_model budget finds no detector jitter below 1 ns that the loop's own noise
  falls under, at every ratio, and the lock runs reach the 3000-cycle limit on all 20 seeds.
  The ring's flicker coefficient is about 3.1e9 rad^2 Hz^2 at tt and 4e9 at slow and fast (an
  estimate from the ISF of charge kicks and .noise at the cycle's bias points), of which about
  1.6e9 comes from the PMOS diode on idco and 1.2e9 from the rail source, both 0.26 um long,
  and only 0.2e9 from the core. With a 0.4 ps proportional step the bandwidth goes as 1/sigma while the flicker
  jitter left by the loop goes as 1/bandwidth, about 1.5 sigma, so no sigma can hold. The
  bias and DAC current noise adds to it: the gate-line filter takes it down 16 times at
  1 MHz (to 2.0e-22 A^2/Hz), but it is unchanged below the filter's corner. Longer starving devices (the flicker current noise falls about as
  1/L^2 at a fixed current), or a larger proportional step, are needed before the jitter and
  bandwidth rows can be judged.

  Scaling copies of the tt tables shows how far off this is. With the current noise cut 100
  times, a fixed point appears at flicker_c x0.5 (259 ps) and reaches 14.8 ps only at x0.03,
  where the bandwidth is 0.62 MHz and the ring's white FM alone gives about 13 ps. The white
  coefficient is about 700 rad^2 Hz (about -95 dBc/Hz at 1 MHz, an estimate; core 214, rail
  pv 206, idco diode 248), against about 120 for the 3.4 ps that the budget allots to ring
  devices.

  With the ring's flicker cut 100 times and its white noise to 0.15, the current noise with
  the filter in must still come down about three times: at 0.3 of it the budget gives
  10.4 ps and 0.78 MHz, at 0.1 3.6 ps and 1.87 MHz (tt, ratio 8, scaled copies of run5_tt).

Model tables: CPU time with the new DAC
  The new DAC doubled its device count, and the pll_model bench went from 127 to 186 CPU
  seconds at tt, over its 3-minute share. A .nodeset from one operating point in the middle of
  each DCO deck cut the gmin stepping of every later code (about 500 of 2000 iterations), and
  starting ph0 at mid-rail (.ic) charges the output buffer's coupling capacitor as it runs, so
  the period settles by the third cycle instead of the sixth. The bench is back at 116 to 131
  CPU seconds a corner, and in a check of four codes at tt and slow the periods came within
  0.06% of 60 ns runs.

Settling run lost feedback edges through a delay inside the logic's simulator
  The first settling run modelled the divider's delay as a Verilog intra-assignment delay inside
  the d_cosim instance. About one fb_clk edge in fifteen never reached ngspice (7 of the 100
  reference cycles of the tracking window had no fb edge), so the run read unlocked although the
  phase error of every other cycle stayed within 3 ps. A delay scheduled inside Icarus is not
  always handed back to ngspice when no input event falls near it. The divider model now puts out
  the undelayed count, and an XSPICE buffer with the measured delay drives fb_clk back into the
  logic. The same run then read locked with a 5.8 ps limit cycle.

Tracking gear written with the integrator away from its preset
  The transistor run holds the 64x gear for the correction and then writes the tracking gear,
  which keeps the integrator. A cycle-by-cycle sum of the loop (one cycle of latency, 25.6 ps
  proportional and 4.1 ps integral step in the 64x gear) from a 150 ps step showed that a fixed
  write cycle leaves the integrator up to three 64x integral steps (about 1 MHz) off in most
  cases, which the tracking gear's 0.4 ps proportional step cannot hold: the phase then drifts
  100 to 600 ps over 30 cycles. Only writes in the cycle in which the gear has taken as many late
  decisions as early ones left a limit cycle below 6 ps. The wrapper therefore reads FINE every
  cycle and writes the tracking gear in the first cycle, after the earliest allowed one, in which
  FINE reads PRESET_FINE again.

Divider restart counted an edge ahead of its release
  The divider measurement in pll_loop's DCO transients showed first fb_clk edges up to 300 ps
  before the first ph1 edge after div_rst fell (at codes where a ph1 edge came 200 to 600 ps before
  that crossing), so the divider counts a ph1 edge that arrives shortly before the release as seen
  at mid-rail. The settling run's divider counts edges from the release, with the edge index taken
  at the code nearest 800 MHz, where the first edge came after the release. Its restart error can
  therefore differ from the transistor divider's by one DCO period for a release that falls just
  after a ph1 edge.

Transistor run preset from static codes drifted in the tracking gear
  The first transistor run of the split (tt) was preset to the code that static transients put at
  800 MHz (band 8, fine 305.48). It corrected the 150 ps step in the held 64x gear (zero crossing
  at cycle 6), but once GEAR was set to 3 the phase drifted 7 ps a cycle (limit cycle 185 ps over
  26 cycles), because with the fine code changing every cycle the DCO ran about 0.5 MHz slower
  than the static codes say. A run with fine toggling between 305 and 306 every 10 ns confirmed
  it: 799.63 MHz against 799.99 MHz for the mean of the static codes, 0.37 MHz or 2.4 fine steps
  slower, which is the DAC's switching charge (finding R18) on the DAC then in the tree. The
  preset now comes from a run with the fine code dithered in the delta-sigma's pattern, and the
  settling run's DCO curve is moved by the same offset. The next tt run held 6.9 ps peak to peak.

GEAR write a cycle too early by the filter's own step
  The logic's filter still takes one step in the held gear at the edge that takes a GEAR write.
  Writing when FINE read PRESET_FINE therefore left the tracking gear one 64x integral step
  (about 2 fine LSB) from the preset. The wrapper now works out the number of held-gear steps
  from FINE and the preset, adds the step that the decision in the detector's latch will cause,
  and writes GEAR so that the edge taking it leaves the integrator on the preset.

R8 slice: the ring runs faster at finer time steps
  The first `make loop-slice` at slow closed in lock in the tracking gear at 50 and at 200 steps a
  DCO cycle with the code measured at 50 steps. The 50-step slice held 8.6 ps peak to peak; the
  200-step slice drifted 6 ps a cycle (53.5 ps peak to peak), because the ring runs about 0.06%
  faster at 200 steps than at 50. The slice now measures its dithered code at each step count.

Model against transistors at fast: the first proportional step moves the phase too far
  pll_loop at fast (signoff sim, nominal) gave step_error_pct = 35.1 against the 20% limit (tt 14.1,
  slow 3.7). The transistor run and the model start alike, but in the first cycle in which the
  64x gear's proportional step acts the transistor phase moves 48.6 ps and the model's 28.7 ps
  (tt: 46.3 against 29.3; slow: 30.4 against 28.7), so the transistor error crosses zero about a
  cycle earlier. Static codes 375 to 407 of band 5 at fast, with the divider as load, step evenly by
  200 to 206 kHz (no fault at the 383/384 carry), so the extra phase comes from the DAC's response
  to a step of 10 to 13 fine codes within one cycle, which the model's static table cannot show.
  Not fixed here; it belongs to the DAC's dynamic behaviour or to a model of it.

Transistor run drifts in the tracking gear with the steered fine DAC
  With the steered fine DAC in the tree, pll_loop at slow (signoff sim, nominal) corrected the
  150 ps step in the held 64x gear (zero crossing at cycle 4), but after GEAR was set to 3 the
  phase drifted 8 ps a cycle (limit cycle 205 ps, locked 0). The R8 slice, which closes straight
  into the tracking gear, drifted 11 ps a cycle, so the DCO in the closed-loop deck runs about
  0.08% (6 fine steps) faster than the open-loop dithered run that set the preset. The same RTL
  around the fitted behavioural DCO stays within 8 ps, and the DAC before it held 5.9 ps at slow,
  so the difference comes with the new DAC. A first open-loop check at slow compared the DCO only before and
  after the bypass opened within one run (0.03% slower after), not against a run with the filter
  in from the operating point, so it missed the cause found below. The split's transistor run returns the integrator to
  the preset before the tracking gear and cannot absorb such an offset, while the whole loop
  through the gears, which loads the window mean at each shift, can.

  The cause was the gate-line filter's state after the close. With filter_bypass high until the
  close, the gate line sits at the bias voltage itself; once the bypass opens it moves to its
  filtered level (tens of microvolts lower, by the leakage through the filter resistor) with a
  time constant of microseconds, so for the whole transistor run the DCO stays faster than in an
  open-loop run that starts with the filter in. A dithered run at tt with the filter bypassed for
  its first 12 ns ran at 800.65 MHz against 800.00 MHz with the filter in from the operating
  point, which matches the tracking gear's drift. The dithered runs now bypass the filter for
  their first 12 ns, as the loop does until the close.

Transistor run with the gate-line filter in from the operating point
  To take the filter's settling after the close out of the split's transistor run, one run
  drove the DAC's filter_bypass low from the operating point, in the dithered runs that set
  the preset too, instead of from the logic. It was worse at every corner: limit cycles of 513,
  604 and 486 ps and step errors of 73, 75 and 70% at tt, slow and fast (pll_loop, signoff
  sim, nominal). The cause was not looked into. A likely one is that the logic writes the
  preset codes a few cycles after the operating point, and with the filter in, the switching
  of the legs moves the filtered line, which then recovers only with the filter's time
  constant. The run keeps the logic's bypass.

Model: the step started 150 ps off
  The step scenario set the reference phase step from the divider's first fb_clk edge plus
  whole fb_clk periods, and the model curve started at 0 ps where 150 ps was asked. The
  divider's first edge after a restart comes its restart latency after the ph1 edge, but
  every later edge only its running delay after it, so the edges after the first sit
  150 ps (restart latency minus delay in the table used) earlier than a periodic
  continuation of the first. The prediction now subtracts that difference.

Model: register writes lost after reset
  Writes made on the first two reference edges after rst_n rose never reached the
  registers, because the logic releases its internal reset through a two-flop
  synchroniser. Every model scenario now waits two edges after the release before its
  first write, and lock time is still counted from the release of rst_n.

Model: the comparison window ran past the first zero crossing
  With the window closed at the later of the two curves' zero crossings, a DCO gain off
  by two read 62%, because the faster curve had already overshot while the slower was
  still on its way down. Up to the first crossing of either curve both loops see the same
  one-sided decisions and differ only through the gain, so the window now ends there, and
  a gain off by two reads 41% (doubled) and 46% (halved) on the synthetic corner.

Model: the comparison read 65% when the crossing fell between cycles
  Once the DCO table was interpolated in frequency, both synthetic corners ran at one
  frequency at the preset code, and a doubled gain read 65% instead of about 50%. In the
  64x gear the error moves some 40 ps a cycle, so the first sample past zero sat well
  below it and the difference there included that overshoot. The window now ends at the
  crossing interpolated between cycles, with both curves taken as straight lines in
  between, and a doubled or halved gain reads 46% or 45%. Straight ramps in the unit
  test give exactly 50% and 62.5%.

Model: the step used a stale divider edge after the close timing changed
  When the logic began to hold div_rst high for one cycle at every close, the step took
  the divider's first edge from before the close and set the reference step from it, so
  the model curve started 1.35 ns off. The simulator now forgets the first edge when
  div_rst rises as well as when it falls, and the step waits for the edge after the
  release.

Model: the comparison read 92% on a table with two codes a band
  On the first tt loop run the model curve drifted 25 ps a cycle from the start. Its DCO
  table held the lock band only at fine 0 and 511, and at the preset code 117 the
  straight line between them gave 798.0 MHz where the transistor run started at 800 MHz.
  With one measured row at the preset code the same curves read 17.8%. The table that the
  comparison uses must carry measured codes around the preset code and on both sides of
  any major carry that the 64x gear swings across, because 1 MHz of table error moves the
  phase about 12 ps a cycle.

Model: a fine code step moved only the frequency
  On the tt and fast loop runs the transistor phase moved 46 and 49 ps in the first cycle
  of the 64x gear's correction where the model moved 29 ps, and the comparison read 14%
  and 35%, while the static codes of the same band stepped evenly. The DAC answers a step
  of 10 to 13 codes with a short extra swing of its output current, which the ring turns
  into a phase kick. The simulator now takes an optional kick in seconds a code from
  dac_kick.tsv and advances the DCO's next edge by it at every code step. The value must
  come from a block bench on DAC and ring at each corner; a trial value of 1 ps a code on
  the tt run, chosen by hand and not a result, brought that run to 1.6%.

Tracking bandwidth against the planning formula
  The plan sizes the tracking gear with the proportional path alone,
  Kd kp / (2 pi T), which gives 1.27 MHz at 4 ps of detector jitter and
  0.85 MHz at 6 ps. The model's bandwidth is the closed-loop -3 dB of the
  whole tracking gear, with the cycle of latency and the integral path. The
  latency alone widens the proportional loop by 10 to 15% (1.46 MHz at 4 ps,
  checked against the closed form of a / (z^2 - z + a)), and the integral
  path at ki = 80 N Hz a cycle (damping near 1 at 4 ps) adds about as much
  again: 1.81 MHz at 4 ps and 1.25 MHz at 6 ps with kp = 0.4 ps. The tracking
  step chosen by the model is therefore smaller than the planning formula
  would suggest. Nothing was changed in the design. The model reports the
  closed-loop figure, and test_budget holds both closed forms.

Detector jitter fixed point has a cliff
  The first test tables for the budget (ring white_c 400 rad^2 Hz, bias
  current noise 1.6e-21 A^2/Hz below the gate-line filter's 100 kHz corner,
  kdco 4e12 Hz/A at 800 MHz) gave a detector jitter of 100 to 350 ps and a
  bandwidth near 0.2 MHz, because a wider sigma lowers the detector's gain,
  the narrower loop lets more low-frequency noise through, and that widens
  sigma again. On the typical test tables (white_c 200, current 1e-22 A^2/Hz)
  the fixed point is about 3.5 ps at 800 MHz. Raising the current noise by 4, 10
  and 16 times moves it to 4.6, 13.5 and 78 ps, so the budget does not degrade
  gracefully once the bias noise after the filter is about ten times its
  allocation. The test tables were set to the plan's allocation (about 3.4 ps
  from the ring and 1 to 2 ps from the bias). The gate-line filter and the
  ring's white noise must be checked on the real tables at every corner
  before the jitter row is trusted, and the fixed point is solved from below
  (scanning up from the stability edge) so that the lowest one is reported
  should there be more than one.

Logic bench: no lock on the block tables with the budget's jitter
  On the block bench's tables at tt, slow and fast (schematic with estimated wire loads,
  new DAC with the gate-line filter), the model with the budget's random jitter reaches a
  lock held for 256 cycles in almost none of the runs, so 1430 of 1502 checks of the logic
  bench fail. Without noise the same tables lock in 7.6 to 9.6 us at ratios 6 and 8. The
  ring's flicker and white FM noise move the DCO faster than the 0.4 ps tracking step
  follows, which the budget also shows by finding no fixed point. Where lock was asserted it
  was sometimes asserted off frequency: at tt, ratio 6, lock rose at 15.8 us with the DCO's
  mean over the last 128 cycles 134 kHz off, and on the slow tables 142 kHz off, against
  the 100 kHz of finding R4. The noisy cases stay in the bench as they are.

Logic bench: loss of lock soon after lock and in the temperature ramp
  On the development tables (model only, not a block run) with the budget's jitter, lock is
  held through a 1.6% ramp of the DCO frequency over 1 ms in only 2 of 12 corner runs. In
  most runs lock fell within a few thousand cycles of the ramp's start, at less than 0.2%
  of drift, with the integrator far from the fine guard and the phase only 5 to 20 ps off.
  The one-sided rule fired: runs of 128 equal decisions occur while the tracking integrator,
  about 0.004 LSB a cycle, catches up with the slow DCO noise. With an earlier revision of
  the logic, lock held for 105,000 cycles without noise, or with noise and no ramp.

Logic bench: fine reach at a widened band carry
  With the 15 to 16 band step widened by 23% of a band and the target midway between the
  two bands' mid-codes (development tables at tt), the loop locked at fine code 105 and a
  +1.6% ramp took the integrator down to code 11, onto the guard, at 1.39% of drift. The
  reach from the acquisition code to the guard does not cover 1.6% of drift there (finding
  R19), and the other band's code lies outside the middle half as well.

Logic bench: lock time over 10 us from some starts
  In normal mode from reset on the development tables with the budget's jitter and a
  constant DCO offset within half a band, 3 of 100 seeds at tt and 24 of 100 on the slow
  development table locked later than 10 us (up to about 13 us). The cold start at slow,
  ratio 6, took 12.3 us.

Logic bench: a swing at the start of a 16x window
  Judged over the whole window before a shift, a start 0.7 ns late and 13 fine codes fast
  (development table, model) left the 16x gear with 56 ps in its window against the 50 ps
  bound. The 56 ps is the 64x gear's last swing at the start of the window, gone within 8
  cycles. The check stays as it is and counts this case as a failure.

Extraction: the merged ring ran a third faster
  Magic gives each finger of the drawn DCO its own line, about a thousand in all, and a
  dco_tune run on that netlist took 25 CPU minutes at tt against 80 s for the schematic. The
  first merge put each device's fingers back into one line with the widths added and ng set
  to the finger count. That ring ran 1.34 to 1.37 times the schematic's frequency, against
  1.03 to 1.06 on Magic's own netlist, because the kit's model adds about 3 fF of gate
  capacitance for each instance whatever its ng (155.7 fF for twelve 8 um fingers, 120.5 fF
  for one 96 um device with ng = 12, at 0.6 V). The merge now keeps one finger's size and
  sets m to the finger count, with the junction areas and perimeters averaged, which gave
  the same frequencies as Magic's netlist to five digits at tt at the schematic's cost.

Layout: ph0 taken to the far edge
  The first drawn ring took ph0 25 um to the block's right edge, 6.7 fF in all, and the
  extracted ph0 duty at tt read 60.5% against 54.2% on the schematic. ph0 now leaves at the
  ring's near edge (2.9 fF), and the duty reads 56.0%.

DAC: band unit too small for the carries
  With a 2u/0.52u band unit the 15 to 16 carry kept -32, -16 and -50% overlap at mean minus
  3 sigma of 30 samples at tt, slow and fast (make dac-carry), because 31 units change there
  and a unit's sigma was 3.2 to 4.4%. The unit is now 4.5u/1.17u, with the reference, base
  leg, fine reference and switches scaled alike and the common-gate loads widened to 0.8u,
  and the carry keeps 35.6, 39.4 and 32.1%.

Loop: the tracking gear drifts on the extracted DCO
  On the extracted DCO the transistor run of pll_loop (clean-clone CI on b5033dd) no longer
  locks at tt or slow: the phase sits 117 and 571 ps off, with limit cycles of 77 and 361 ps,
  while the settling run locks at every corner. The dithered open-loop run that sets the
  preset code reads 643 kHz from the static codes at tt, and the tracking gear's integral step
  cannot follow the rest within the run. The cause, found after the CI run, is the band steps
  of the logic's register writes in the first five cycles: each kicks the gate line by about
  150 uV a band unit, the line is still 0.3 mV off at the close, and the filter holds that for
  microseconds. Holding the preset levels from the operating point until just before the close
  locked tt, slow and fast with limit cycles of 7.8, 2.5 and 19.6 ps (attempt 3, the
  clean-clone CI run on e3a8013). A first version that gated the logic's outputs digitally
  found no operating point at tt, so the hold is made by sources that follow the supply, and
  the bench checks that the logic drives the same levels when the hold ends. The same runs showed the
  gate line leaking 60 to 194 uV below the bias after the close, which is not fixed yet
  (pending row filter_settling).

DAC: the gate line's leak set the filter
  A 30 kOhm and 29 pF filter ramped the DCO by -128 Hz a reference cycle at ff, 1.14 V, 105 C
  when the tracking gear starts, and 17 kOhm with 34 pF by -165 Hz, against a quarter of
  the tracking integral step. The band legs at four times the old area leak 0.5 to 8.4 nA
  through their thin-oxide gates, against 0.24 to 0.78 nA for the first filter. The
  resistor is now 13.3 kOhm (-65 Hz there), so its own noise above the corner is larger
  than a longer one's would be.

DAC: fine steps went backwards at 1u/2u
  With the 1u/2u fine unit at gm/ID 11.7 the 255 to 256 carry had a sigma of 0.48 to 0.52 of
  a step, and one sample at fast read -0.0001 (make dac-carry). The unit is now 1u/4u at
  gm/ID 8.8, with a sigma of 0.25, and the smallest step over 30 samples is 0.47 to 0.53 of
  the mean.

Bench: dco_tune stopped on a slow band
  With the band bits swapped, a code slower than the code before it got no edges in its
  window, read frequency 0, and the next window divided by it, so the fault ended in an
  error. Such a code is now measured again in the lowest code's window, and the search's
  measures that may fail are listed in the bench's may_fail, so the fault reads a negative
  overlap (-120.9% at tt on the schematic).

Bench: the settling ramp came out in steps
  The settling bench first read the gate line's ramp from two absolute voltages, and meas
  prints seven digits, so the ramp came out in 10 nV steps. It now measures the line's
  deviation from its held value. Its gain window also had to grow to 24 ns, because the 12th
  rising edge fell past 14 ns at tt.

Logic: the 64x hold never ended
  Holding the integrator in the 64x gear until early first changes sign left the phase
  one-sided for about 600 cycles when the frequency error equalled the 64x proportional
  step (10.7 codes of error against a 10.3-code step), and the start took over 1300 cycles.
  The hold now also ends after 64 decisions.

Logic: the band predicted after a change of ratio was two bands off
  The prediction assumed 256 fine codes a band, which held for a fine range of two band
  steps. With three it predicted band 17 where 15 was right, and the change took an extra
  calibration (841 cycles). It now takes 512/3 codes a band.

Logic: the first windows shifted with the larger step
  With a tracking step near 1 to 1.7 ps the 64x gear slews 0.3 to 0.7 ns within 8
  decisions, so its first window could end while the phase still swung 300 to 700 ps, and
  the first 16x window held the 64x limit cycle (61 to 136 ps). The 64x and 16x gears now
  take at least two windows each, as the lock-time budget counts them.

DCO: long rails settled for tens of cycles
  Rail devices of 0.8 to 1 um were two to four times quieter than the 0.5 um ones, but
  their large gates on idco were kicked through the source's gate-drain capacitance as pv
  left vdd at each start, and the shared rail level has a high output resistance, so the
  rails settled over 10 to 30 cycles. dco_tune and the block bench read periods 2 to 5
  cycles after a start, so the slow corner's band table came out about 15% low and not
  monotonic, and the kick fit failed. The rails are 0.5 um long, a park switch pair joins pv
  to sv while en is low so the rails start near their running levels, and the kick run
  settles for 10 cycles.

DCO: a core at twice the minimum length ran out of headroom
  At 0.26 um the top code at slow needed about 0.85 V of swing across the core, which left
  the source and sink 60 to 80 mV below saturation. The core stays at minimum length at
  twice the width.

DCO: no operating point with 1100u/0.8u rails
  At ss, -40 C gmin and source stepping both failed, the gate line was left 64 mV low, the
  DAC ran at half its current and the top came out at 538 MHz. Those sizes were dropped.

DCO: core wells on the rail
  Putting the core PMOS wells on pv gained about 10 mV of margin, but the well capacitance
  slowed the rails, and the lowest codes at fast could not be measured. The wells are on vdd
  again.

Bench: the ring's kicks and the first code
  On the wider ring the fixed 8 fC kicks halved the phase step and the fit's scatter test
  failed, so the kicks are now 16 fC on the node and 40 fC on the rails. The first code's
  floor of 250 MHz stopped pll_model at slow, where the bottom is now 224 MHz, and is now
  200 MHz.

Bench: rail margin printed from a failed measure
  The first margin code printed 1269.87 and -134.5 mV when the top code did not run. A
  margin that can't be measured now prints unmeasured and stops the run with an error.

Layout: rails of unlike fingers in one row
  The ring's source, idco diode and copy have 236, 110 and 75 fingers of unlike widths, and
  drawn in one row with the band DAC they made a 44,500 um2 cell. They are now folded blocks,
  with the source block along the top of the cell, which brought it to 32,800 um2.

Layout: shorts from moved blocks
  With the fine stages moving with the ring while the filter stayed with the band, the
  loads' gline drop landed on the bypass switch's vdd line, and a taller ring put the vdd
  trunk across the spine's via on the ring's top guard. The filter now keeps a fixed offset
  from the fine stages, and the spine joins the guard only at the bottom. Size changes are
  now checked for DRC and LVS on scratch variants before they are taken.

Layout: a wide resistor lost its marker layers
  At 1 um the rppd's head bridges stuck out of pSD and EXTBlock, and LVS saw no resistor.
  The marker layers now scale with the resistor's width.

Layout: the bypass fault's drawing
  The first layout half of the stuck-bypass slip left the filter_bypass pad below the Metal2
  minimum area, and a later Metal3 path shorted gline to vdd across the resistor's head. The
  port now has its own Metal2 stub in the normal drawing, and the slip's path runs on Metal4.

Logic: the 4x window held the 16x swing
  With a tracking step of 1.5 ps the 16x gear's limit cycle is about 58 ps, and the 4x
  gear, which may end at its first window, judged windows whose first 8 to 10 cycles still
  slewed that swing, so shifts out of 4x left 30 to 51 ps against the 30 ps bound, with or
  without random jitter. The 4x gear's first window now opens at the first change of sign
  from its third decision, or at its 16th decision at the latest. Opening at the first
  change after the last 16x decision did nothing, and comparing with the gear's own first
  decision left 32 ps in two starts.

Logic: the one-sided rule tripped on a locked loop
  At ratio 6 the budget's detector jitter is 15 to 19 ps rms and the tracking integrator
  follows the ring's slow frequency noise more slowly than at ratio 8, so a locked loop made
  runs of up to 174 equal decisions, and five of six drift ramps lost lock at 128. The rule
  is now 256 decisions, and the count rule flags two edges of drift or more, so a 5 MHz step
  is still flagged within 88 to 175 cycles.

Bias: the VGS-over-R branch's mirror carried its noise into ibias
  The branch's 2:13 output mirror multiplied the noise of xmpc and xr2 into ibias, and the
  core's thermal noise was amplified about four times through the beta multiplier's loop.
  The branch now leaves through a 1:1 mirror of 8u/5u units and the core runs at 35 uA a
  branch. A first 4u/8u mirror could not carry 85 uA in the headroom at ss, 1.14 V, -40 C,
  and a core scaled by width alone pulled beta_n so low that the start kick stayed on.

Bias: large core devices settled slowly
  Core devices of 770 to 1440 um2 crept for 150 to 200 ns after the kick released, so the
  bias took 450 to 720 ns to settle within 1%. 6u/4u units at the higher core current
  settle within 222 ns at every corner and crossing.

Loop: no operating point for the transistor deck at tt
  With the quiet DCO, KLU found the transistor run's deck singular at the enable inverter's
  output at tt, with the old run length as well. The deck is now run once more with the default
  sparse solver when KLU finds no operating point, which changes no circuit.

Loop: the transistor run at slow ends before its window
  With the final tracking gains the transistor run at slow stayed one-sided for 39 cycles in the
  tracking gear, and the wrapper's guard of 50 ended it with 11 reference edges where 28 were
  needed (clean-clone run on c06f987). The preset was about a fine LSB off the code that the
  loop deck's DCO needed, because ngspice runs a deck with XSPICE devices at trtol 1, where the
  ring runs 160 ppm faster than at the default of 7 of the dithered runs that set the preset.
  The dithered runs now take trtol 1, and the slow run turns after 1 cycle. The guard is 80
  cycles. Loading the integrator with a window mean of 8 or 16 cycles at each GEAR write, tried
  first on the settling run's fitted DCO, left the tracking gear one-sided more often than the
  preset did, and was dropped.

Bench: the duty search read one code twice, 10% apart
  In mismatch samples 6 and 7 at slow, clock_duty read band 9 at 567 MHz and later at 517 MHz,
  found no code for 840 MHz and printed a duty of 0 (clean-clone run on c06f987). The search read
  a code zero to two cycles after a band change, while idco and the rails need 5 to 16 cycles and
  the gate line, kicked about 0.5 mV a band unit, takes microseconds to recover through the
  filter and about 90 ns through the bypass. clock_duty now holds the gate line at its operating
  point and reads a code only once two-cycle means agree in period and duty.

Bench: the duty test missed the buffer's slow tail
  Three successive cycles within 0.08 points accepted 49.07% where band 17 settles to 48.99%,
  because the output buffer's coupling capacitor recovers over some 20 cycles after the start.
  The test compares two-cycle means, and the buffer's gate starts at the level that gives the
  capacitor its running charge.

Bench: the duty deck's running start hung
  With the ring running at the operating point, source stepping failed once (with pll_div at
  slow, band 21) and ngspice's transient fallback was still running after 16 minutes. The ring
  is held at the operating point. A preset of vbn beside idco moved the reads by up to 0.2
  points through the rails' common level, which the settle test cannot see, so only idco is
  preset. With pll_div removed outright fb_clk floated and the fallback dropped the deck's .ic,
  so the divider's input inverter and its flip-flops' clock gates stand in for it.

Bench: a stop on time moved the detector's latch
  The first early stops of bbpd_offset paused on the time, which adds a breakpoint, and the latch
  difference moved by 0.01 V. Every stop is now on a node voltage. A stop that fell on a run's
  last point also stayed pending and ended the next run at its first point (slow sample 26), so a
  run cut to under three points is run again.

Bench: the secant's interpolated root moved on tt sample 30
  Interpolating the root between trials 0.1 ps either side put it 0.025 ps from the old value,
  because the latch difference steps by about 3 mV between neighbouring shifts. The deck replays
  the old trial sequence exactly.

DCO decks: a starting guess from a fine-0 code
  A .nodeset taken at fine 0 left the fine-511 and fine-256 codes at 450 to 900 iterations of gmin
  stepping, because the fine steering's sumgate and dumpgate swap state, and a guess that held
  the code-driven nets brought gmin stepping back. The guess now comes from band 16, fine 256,
  without those nets, and each operating point takes 20 to 40 iterations.

DCO decks: shared code nets lost their names
  With static lines on shared sources, ring_kicks asked for a vector band4 that no longer
  existed, and a destroy inside the drift branch wiped the frequency before it was printed. The
  wave is read from the shared net under each port's name, and the destroy moved to the loop's
  end.

Divider: the clock inverter did not switch on ph1 at fast and hot
  Since the ring's taps run from its starved rails, ph1 swings between sv and pv. With fast
  devices at 105 C those rails sit about 0.45 V apart, near 0.15 to 0.6 V, and the divider's
  plain clock inverter, whose trip point lies near mid-supply, kept ck between 1.04 and 1.26 V.
  fb_clk never rose at any band at ff, 1.26 V, 105 C on the extracted DCO (div_count, 0 clocks
  at all 35 codes), while clk_out ran, because the output buffer's input is AC-coupled. No bench
  had counted fb_clk off the ring where its rails are narrowest. The clock input is now AC-coupled
  and sliced by a stage that a replica of itself biases at its own trip point, so every code
  counts 8 at every corner and crossing (make div-crossings). A first stage of 2u/4u loaded ph1
  enough to cut its swing at band 13, ff, 1.26 V, 105 C from 0.45 to 0.27 V. A first stage with
  twice its replica's NMOS, so that ck would rest low with the ring stopped, stopped following a
  0.25 V ph1 at 1.35 GHz there (the stage alone). The stage now matches its replica, so ck is
  undefined while ph1 is still. Checks of the stage alone that read a failure at ss and -40 C had
  not let the coupling settle from the operating point.

Bench: the detector's fb_clk side moved with the divider's clock input
  bbpd_offset starts the divider from an .ic with ph1 high, and the AC-coupled clock input would
  rest at its trip point there. Its gate starts above the trip point instead, as after a rising
  ph1 edge, and relaxes from there, so fb_clk leaves the divider later the later its edge is
  shifted, by about 2 ps over the search. Referred through the zero-shift run alone, the tt offset
  read 2.57 ps against 0.62 ps at the pins. The offset is now referred to the pins from the trial
  next to the root. The reference edge also moved 250 ps later, because the longer divider delay
  put the fb_clk side's sources before time 0 at slow.

Bench: div_count's operating point at slow and cold
  With the detector and the divider in the deck, every stepping method failed on the operating
  point at ss, 1.14 V, -40 C. A starting guess for the detector in precharge and an .ic for the
  divider's cleared count let dynamic gmin stepping finish.

Bench: the loop bench read the divider's restart during the ring's start
  pll_loop released the divider 8 ns after the ring started from its operating point, while
  ph1's mean still fell from about 0.6 V towards 0.53 V at tt. The AC-coupled clock input follows
  that mean, but the bench times the divider from ph1's fixed mid-rail crossings, so the restart,
  read at 9 ns, came 205 ps shorter than the delay, read at 19 ns (244 and 449 ps at tt). The
  divider is now released at 24 ns, and the two read 468 and 476 ps.
