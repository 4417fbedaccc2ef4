Design review
=============

The plan (Prilok architecture) was reviewed by reading and arithmetic before any circuit was
drawn up, and the faults R1 to R8 were fixed in it. A second reading of the plan and the
Prilok specification added the cases S1 to S6. Each row names the test or run that covers it,
and says plainly where that test is not built yet. The changes made to the plan during design follow the table.

.. list-table::
   :header-rows: 1
   :widths: 5 7 38 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and its state
   * - R1
     - high
     - 16 bands of 6% with a fine span of 1.5 bands cover about 2.6:1, while the frequency
       at a fixed code moves by about 2 between fast and slow and the drawn ring runs slower
       than the schematic, so range_low or range_high fails at some corner.
     - 32 linear bands, a fine range of 2 bands with 9 bits, and a schematic range from
       below 450 MHz at fast to above 1.25 GHz at slow. The spread r is measured at one
       fixed code first and the span sized to 2.5 r.
     - dco_tune at every corner prints f_min_mhz, f_max_mhz, band_overlap_pct and
       f_fixed_mhz, from which r is taken. On the extracted DCO (clean-clone CI on b5033dd)
       it reads 396.8 to 1639.9 MHz at tt, 345.3 to 1344.4 at slow and 463.8 to 1980.7 at
       fast, with at least 85.4% overlap.
   * - R2
     - high
     - Without a divider restart the loop closes up to 5 ns and half a band off, and the
       acquisition gear needs 6 to 25 us.
     - The integrator is preset from the calibration, and the divider is restarted on a
       ref_clk edge (port div_rst). Four gears.
     - pll_loop's settling run starts from the divider's own restart error (907 ps at tt in the clean-clone CI run), and
       the logic from reset closes on the calibration's preset. The 0.5 ns at closure is not
       reached and stays on the pending list. The model runs the cold start at every corner
       and ratio with 20 seeds (pll_model lock_time_us).
   * - R3
     - high
     - One shift from kp to kp/16 leaves the integrator far off, so early stays one-sided
       for hundreds of cycles and the limit cycle reaches 50 to 260 ps.
     - Four gears. At every shift the integrator is loaded with its 64-cycle mean.
     - The logic bench runs 100 seeds through the shifts at every corner with the budget's
       random jitter. They fail today because the measured ring noise leaves no lock (see the
       jitter attempts); without random jitter the same tables lock. pll_loop's settling run
       goes through the gears at every corner.
   * - R4
     - high
     - A 64-cycle window across a zero crossing of a spiralling loop counts about 32 early,
       so lock could be called several MHz off.
     - Lock only in the tracking gear after two balanced windows with a bounded integrator
       span (see also S1).
     - Lock only in the tracking gear, from the integrator means of two windows, an exact
       feedback count and no run of 64 equal decisions (logic unit test: a loop held 3.75 MHz
       off never reads locked). The logic bench closes from search residuals with random
       divider phase, 100 seeds a corner, and fails today on the ring noise.
   * - R5
     - high
     - With the detector gain taken at 2 ps the tracking bandwidth falls below 1 MHz, and a
       6-count calibration is good only to 16 to 33%.
     - The tracking step is fixed in time at 0.4 ps a reference cycle, and calibration counts
       both edges at codes 32 and 480.
     - The logic computes KP and KI from the calibration count (unit test: exact KP, KI within
       one). pll_model prints the bandwidth at each ratio and with the count forced by plus
       and minus 2 (bandwidth_min_mhz, bandwidth_max_mhz); the row is missed today (see the
       jitter attempts).
   * - R6
     - high
     - The binary band search ends below the target, the fine range can't reach it, and the
       sequencer restarts the same search without end.
     - Keep the nearer of the bands below and above, a fine range of 2 bands, and a restart
       counter that sets cal_err.
     - Logic unit test and logic bench: tables shifted in tenths of a band at ratios 6 and 8,
       and the target in a gap, which ends in cal_err with the fine-range code.
   * - R7
     - high
     - A beta multiplier's current rises 0.3 to 0.5% a kelvin, so the DCO drifts 8 to 12 bands
       over temperature and the fine code runs out within a few kelvin.
     - A CTAT branch in the bias, and band hops in the tracking gear (see also S5).
     - dco_tune's drift figures at every corner; the band hop was dropped for the fine-end
       guard (S5). The logic bench runs a 1.6% ramp after lock, which fails today on the ring
       noise.
   * - R8
     - medium
     - The transistor loop needs 90k to 525k time points, which is 6 to 35 minutes a corner.
     - 50 steps a DCO cycle once a 100 ns slice shows the limit cycle within 1 ps of 200 steps,
       and the two-run split if a corner takes over 30 minutes.
     - make loop-slice at slow gave 10.95 and 6.16 ps peak to peak at 50 and 200 steps a DCO
       cycle (the DAC before the steered one), 4.8 ps apart against the 1 ps asked, so 50
       steps is not yet supported and stays on the pending list (r8_slice). The CI loop is
       the two-run split at every corner (pll_loop), and make loop-corners runs the whole
       loop; the whole tt loop took 2251 CPU seconds.
   * - S1
     - high
     - With 3.5 to 6 ps of detector jitter the early decisions are nearly a coin toss, so an
       integrator span of at most 4 ki steps over two windows is met about once in 4 million
       tries and lock is never asserted within 10 us.
     - Compare the integrator means of successive windows, with a limit derived from 6 ps rms
       of detector jitter, and run lock and relock in the model with seeded jitter.
     - The lock rule compares the integrator means of two 64-cycle windows (a quarter LSB),
       and the logic bench and pll_model run lock with seeded jitter. Lock is not reached with
       the measured ring noise today.
   * - S2
     - high
     - A near-minimum fine LSB leg has about 18% current sigma, so the 255 to 256 step has a
       sigma of about 4 LSB and many chips step backwards, which loses lock at a carry.
     - The fine legs have their own gate line fed from a scaled-down reference, so their unit
       devices are not minimum size.
     - The steered fine DAC is monotonic at every code at tt and at slow and cold (nominal DC
       sweep). make dac-carry (30 mismatch samples a corner, schematic of the drawn sizes)
       found no fine step going backwards at any corner, but the 255/256 step has a mean of
       about 0.98 and a sigma of about 0.39 of the mean fine step, so at mean minus 3 sigma it
       reads -0.15 to -0.24 of a step (pending row fine_carry_3sigma).
   * - S3
     - high
     - The relative current noise of a 20 uA reference diode alone gives about 12 ps rms at
       800 MHz, over the jitter limit, and it is missing from the budget.
     - The bias sources 100 uA, and the bias and DAC noise must enter the jitter row's DCO
       noise.
     - The DAC's gate line has a 250 kOhm rppd and 20 pF filter (corner 25 to 37 kHz),
       bypassed until the loop closes. make dac-noise gives a relative idco noise of 2.2e-7
       and 4.6e-8 per root hertz at 100 kHz and 1 MHz with the filter, against 3.2e-7 and
       1.8e-7 without. The bias and DAC noise enter pll_model through idco_noise.tsv. The
       jitter row is still missed (see the jitter attempts).
   * - S4
     - high
     - A DCO step of 5 MHz while locked makes early change sign every 80 cycles, so the
       one-sided rule never fires and lock stays asserted off frequency.
     - While locked, keep counting fb_clk against ref_clk and flag loss of lock on a drift of
       more than two counts.
     - Loss of lock on a running count drift of more than two edges (logic unit test: a 5 MHz
       step flags loss of lock after 166 cycles). The logic bench's 5 MHz cases need a lock
       first and fail today on the ring noise.
   * - S5
     - medium
     - A band hop while locked moves the output by nanoseconds when the band step in fine
       LSBs is off by 5%, and the masked loss-of-lock never fires.
     - Fine range wide enough for the whole temperature drift from any start-up code, and
       hops only with lock deasserted.
     - No band hop while locked. The fine-end guard flags loss of lock at 8 LSB from either
       end and restarts the search; the logic bench's carry tables with the drift ramp check
       the reach.
   * - S6
     - medium
     - Compared at one crossing time in the 64x gear, the model agrees with the transistors
       to 0% even with the DCO gain off by a factor of two.
     - Apply the phase step to a settled loop in the 4x gear and compare the whole recovery.
     - step_error_pct in pll_loop compares the model's and the transistor run's recovery from
       the same 150 ps step, from the step to the first zero crossing; a DCO gain off by two
       reads 46.5% in test_sim.

Review of the first loop and the revised plan
---------------------------------------------

The first closed loop and the plan revised after it were read again, by reading and hand
arithmetic, and the findings R9 to R25 were fixed in the plan. Each row gives the run or test
that covers it in this revision.

.. list-table::
   :header-rows: 1
   :widths: 5 7 38 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and its state
   * - R9
     - high
     - From a restart error of 0.8 to 1.1 ns the 64x gear swings the phase from +1000 to
       -570 ps within one window. The window still counts 31 early, so a count rule shifts
       mid-swing and loads about 1 MHz of error into the next gear (the slow loop's spiral).
     - A gear ends only when each half of its window is balanced and no run of equal
       decisions in the window is longer than 8 cycles.
     - Logic unit test: 130 restart cases (0.3, 0.8, 1.0, 1.26 and 1.7 ns, frequency errors
       of -240 to +240 codes, with and without 6 ps of jitter); the largest phase over a
       window that ends in a shift is 92, 65 and 17 ps in the 64x, 16x and 4x gears. The
       logic bench repeats the restart errors at every corner. pll_loop's settling run goes
       through the gears at every corner.
   * - R10
     - medium
     - early was sampled by a flop and the filter registered fine on the following edge, two
       cycles of latency instead of one.
     - The filter takes early at the next ref_clk edge and registers fine at that edge.
     - Logic unit test: a decision at edge n moves fine at edge n+1 (301 to 299).
   * - R11
     - medium
     - A close written from manual mode, or a second close, left div_rst low, and a ratio or
       band write while closed moved div_sel or the band under the running loop.
     - Every close restarts the divider for one cycle. Band writes while closed are refused
       and flagged.
     - Logic unit test and logic bench: a close from manual mode and a second close each
       restart the divider for one cycle; band writes while closed are refused with code 3.
   * - R12
     - medium
     - The measurement tests passed with the lock window's absolute value dropped and with the
       gear bits cut to gear0.
     - Scenes with fb_clk 150 ps early (must read unlocked) and with the real gear sequence.
     - model-test (test_measure): a scene with fb_clk 150 ps early reads unlocked, and a
       scene with the gear sequence 00, 01, 10, 11 finds the tracking gear only at 11.
   * - R13
     - medium
     - The fast loop always hit its 60-minute time-out, and the CI run came to about 139 CPU
       minutes, near CI's limit on a 2-core machine.
     - The two-run split at every corner, cycle counts ending every run, and CI's wall and CPU
       time printed.
     - .ci/run prints its wall and CPU time; the README lists each bench's share. pll_loop
       runs the split at every corner, and make loop-corners runs the whole loop outside CI.
   * - R14
     - high
     - The slow top of 1273 MHz needs an extraction factor of at least 0.66, against 0.45 to
       0.8 known for rings.
     - The factor is measured on the drawn DCO and the ring and DAC resized if the extracted
       top at slow falls under 924 MHz.
     - dco_factor on the drawn and extracted DCO (signoff sim, commit b5033dd, outside CI)
       finds the extracted ring 1.03 to 1.07 times faster than its schematic at every corner,
       because the shared diffusion of the drawn fingers has less junction area than the
       schematic's estimate. The extracted top at slow is 1345 MHz, so nothing was resized.
       range_high_drawn is met in signoff/prilok_dco.toml.
   * - R15
     - high
     - Fine legs switched in series swing their drains between vdd and 0.45 V, and each carry
       moves charge into idco, picoseconds of phase against a 0.4 ps tracking step.
     - The fine legs steer between the fine sum and a dump with complementary switches.
     - make dac-kick toggles the fine code every cycle at the six major carries: -0.21,
       -0.04, -0.24, +0.09, -0.25 and -0.29 ps a toggle at tt, against the 0.2 ps aim
       (listed as dac_kick on the pending list). The first DAC moved the DCO 0.37 MHz when
       toggled.
   * - R16
     - high
     - bbpd_offset drove fb_clk from a kit buffer about twice as steep as pll_div's output, so
       the bench read the fb path 7 to 9 ps fast.
     - The bench takes fb_clk from pll_div, clocked by a ring-like ph1 with the loop's loads.
     - bbpd_offset takes fb_clk from pll_div. The detector of the first loop read -12.1 ps
       at tt on it with no mismatch, so the detector was redesigned (attempt 4, met at every
       corner and both crossings).
   * - R17
     - medium
     - A band unit sigma of about 4.2% gives a step sigma of 23% of a band at the 15 to 16
       carry, so the overlap at 3 sigma can fall to about 9% at slow.
     - The band unit is sized so that every carry keeps 25% overlap at 3 sigma.
     - make dac-carry prints the band step at every carry over 30 mismatch samples a
       corner. With the first 2u/0.52u unit the 15 to 16 carry fell to -32, -16 and -50%
       overlap at mean minus 3 sigma at tt, slow and fast, so the unit was made 4.5u/1.17u
       before drawing, and the carry keeps 35.6, 39.4 and 32.1%. The logic bench runs a table
       with its band step cut to the 3-sigma value.
   * - R18
     - high
     - A dump made as a replica of the fine-sum diode matches it only at mid-code, so at the
       127/128 carry the legs that change sides move their drains by 84 mV.
     - The fine sum and the dump are held at one code-independent voltage.
     - The sum and dump sides stay within 2.4 mV of each other at every carry at slow and
       cold and within 1.6 mV elsewhere (DC runs of the DAC). The kick run is as for R15.
   * - R19
     - high
     - The search's count is good to one count, so at slow the kept band can leave the preset
       code nine steps from the guard, and the drift trips loss of lock.
     - The band comes from the calibration's interpolated code, and the neighbour is
       calibrated when that code falls outside 128 to 384.
     - Logic unit test (a slow DCO needing the neighbour band locks in 953 to 985 cycles)
       and the logic bench's carry tables with the drift ramp, which fail today on the ring
       noise.
   * - R20
     - medium
     - With the run rule the 64x gear's first window cannot pass from a restart error above
       about 0.3 ns, and five windows to tracking plus two for lock pass 10 us.
     - 32-cycle windows in the 64x and 16x gears and the first three search steps. The lock
       time is taken from the worst of the model's starts.
     - Logic unit test: lock from reset in 720 to 848 cycles, 953 to 985 with a neighbour
       calibration. pll_model's lock_time_us is the worst of 20 seeds at each ratio and is
       missed today on the ring noise (see the jitter attempts).
   * - R21
     - medium
     - Refusing every ratio write while closed leaves the change of ratio no way in.
     - A ratio write while closed starts the change of ratio. Ratio writes during a search or
       calibration are refused.
     - Logic unit test and logic bench: ratio changes 8 to 6, 6 to 8 and 8 to 7 relock with
       the predicted band; a ratio write during the search or calibration is refused with
       code 4.
   * - R22
     - medium
     - The plan's own unit costs came to about 142 CPU minutes before the DCO bench, the logic
       bench and the faults, and a separate comparison run adds 17 to 40 minutes a corner.
     - The comparison reuses the transistor run's start, pll_loop measures only what the loop
       needs, and CI's CPU time is printed against 150 minutes.
     - .ci/run's CPU time and the README's table of bench times; pll_loop's comparison
       reuses the transistor run's start.
   * - R23
     - high
     - At slow and cold (ss, 1.14 V, -40 C) the fine step fell to 67 kHz and the band overlap
       to 0.4 to 4.2%, because the fine path ran out of headroom.
     - The redesigned fine DAC keeps its range there.
     - dco_tune at ss, 1.14 V, -40 C (signoff sim --corner slow --at temp=-40): fine step
       109.5 kHz, overlap 78.5 to 90.2%, range 307 to 1300 MHz.
   * - R24
     - medium
     - At fast and hot at low supply (ff, 1.14 V, 105 C) the drift at a fixed code reaches
       1.6%, above the 1% that the no-hop reach assumed.
     - The reach from the acquisition code to the guard covers 1.6% plus the code error.
     - dco_tune at ff, 1.14 V, 105 C: the drift at a fixed code is now +1.81%, above the
       1.6% the reach assumed (listed as drift_fast_hot on the pending list). The logic
       bench runs a 1.6% ramp.
   * - R25
     - high
     - At slow and cold the detector's offset was 16.7 ps with no mismatch, and -8.8 ps at
       fast and hot at low supply, because the fb buffer's delay cancelled the latch's
       aperture only near one temperature.
     - The offset is made a difference of like delays that track over process, supply and
       temperature.
     - bbpd_offset with 30 samples at both crossings: -4.1 to +5.3 ps at slow and cold, -3.7
       to +4.6 ps at fast and hot at low supply.

Review of the loop on the drawn DCO and of the revised plan (R26 to R38)
-------------------------------------------------------------------------

The landed loop on the drawn DCO and the plan revised for it were read by reviewers who had no part
in them, and their findings R26 to R38 were fixed in the plan. R29 and R31 to R34 concern the loop
bench and CI, the rest the quiet DCO and the logic that follows it.

.. list-table::
   :header-rows: 1
   :widths: 5 7 38 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and its state
   * - R26
     - high
     - The tracking step was sized for a ring with white noise only, while the drawn ring had a
       flicker corner near 4 MHz, so the loop had no jitter fixed point and the bandwidth,
       jitter, lock-time and logic bench rows failed at every corner.
     - A noise budget with flicker and every current into the ring counted, and the tracking step
       chosen by the model's fixed point from 0.4 to 2.5 ps with ki for a damping of 1.
     - pll_model prints a and b by source group at every corner (core, rails, DAC legs, filter,
       bias, total). On the drawn DCO the total b is 1.48e9 to 1.56e9, the budget's 4e8 is missed
       (pending row dco_noise_budget), and with a step of 1.42 ps the bandwidth is 1.54 to 2.85
       MHz and the jitter 9.7 to 12.4 ps at every corner and ratio (attempt 3 in the jitter
       attempts).
   * - R27
     - medium
     - The 1.25 GHz schematic target at slow pushed the core to minimum length, whose flicker
       alone was three times the new budget.
     - The schematic target at slow is 1.0 GHz, with core length and width from the budget.
     - A 0.26 um core ran out of headroom at the top code at slow (design failures), so the core
       is at minimum length and twice the width, and its b is 0.8e8 to 1.2e8. The drawn top at
       slow is 1037.6 MHz (range_high_drawn).
   * - R28
     - high
     - After filter_bypass fell the gate line leaked 60 to 194 uV below the bias and slowed the
       DCO by 0.45 to 2.5 kHz a cycle in the tracking gear.
     - A MIM capacitor that does not leak, the filter's corner near 0.1 to 0.3 of the bandwidth,
       and every gate on the line counted.
     - make dac-settle on the schematic: the ramp 2.5 us after the release is -41, -31 and -40 Hz
       a cycle at tt, slow and fast and -65 Hz at ff, 1.14 V, 105 C, against 160 Hz. make loop-
       corners was not rerun on the quiet DCO.
   * - R29
     - high
     - The model's step comparison started two reference edges after the transistor run's divider
       release, so the two took different decisions before the step.
     - The model runs from the divider's release with the same reference edges.
     - Not built yet: model_agreement reads 27.7 to 44.5% (pending).
   * - R30
     - medium
     - .ci/run installed gdstk with pip into a distribution's own python3, which refuses it.
     - gdstk goes into a virtual environment under build/, with python3-venv by apt where
       missing.
     - .ci/run on a clean clone with an empty HOME and a plain PATH.
   * - R31
     - medium
     - CI's CPU time was near its limit on a slower machine, and the comparison measured all 32
       bands for a step that uses one.
     - pll_loop measures only what its runs use.
     - The comparison's table now holds the bands up to the preset band at fine 0 and the preset
       band's codes, its detector and divider run without their .noise runs, and the model's step
       command accepts such a table (model tests). One dithered run sets the preset where it lands
       within 8 codes, the transistor decks' first nine reference cycles come every 2 ns, the DCO
       decks start from a guessed operating point, the detector bench stops each run once its
       figure is known, and the duty bench reads a code once it has settled. CI's CPU time and
       each bench's share (scripts/cpu_shares.py) are in the README; the 110 minutes on the slower
       machine are not reached yet.
   * - R32
     - medium
     - The band-bits fault made dco_tune divide by zero instead of missing band_overlap.
     - Each code is measured in its own window.
     - The fault dac_band_bits_swapped, caught on band_overlap (CI).
   * - R33
     - medium
     - The stuck-bypass fault patched the schematic only, and every bench simulates the drawn
       DCO.
     - The fault is patched in both views and its build redraws and extracts.
     - The fault dac_filter_bypass_stuck, caught on jitter (63 ps at tt in a patched copy,
       pll_model).
   * - R34
     - high
     - Dropping straight from the held 64x gear to the tracking gear left a one-sided ramp that
       was read as the limit cycle.
     - The transistor run steps down through 16x and 4x, and the limit cycle is counted from the
       first sign change in the tracking gear.
     - pll_loop at every corner, in the clean-clone runs in the README. The integrator is not
       loaded at the register's shifts: each write waits for the edge at which the integrator is
       back where that gear found it, so the tracking gear starts from the preset, and a window
       mean of 8 or 16 cycles, tried on the settling run, left the tracking gear one-sided more
       often. The dithered runs that set the preset share the loop deck's trtol of 1, without
       which the slow run stayed one-sided for 39 cycles.
   * - R35
     - critical
     - Starving devices in strong inversion leave too little swing for the top band at slow.
     - Gate area at a moderate gm/ID, both starving devices at least 50 mV above VDsat at the top
       band at ss, 1.14 V at both temperatures.
     - dco_tune prints both margins. The source keeps 55.9 mV at slow and 40.5 mV at ss, 1.14 V,
       -40 C (pending row source_margin_cold).
   * - R36
     - high
     - From a 1.6 ns restart error at slow the free 64x integrator reached the guard.
     - In the 64x gear the integrator is held until early first changes sign, for at most 64
       decisions.
     - RTL unit cases and the logic bench's starts at codes 171 and 341 with restart errors up to
       2 ns on the slow corner's tables.
   * - R37
     - high
     - With two band steps of fine range the reach from the window's edge to the guard at slow
       was smaller than the drift.
     - A fine range of three band steps with the accepted window at 171 to 341.
     - dco_tune: 2.97 to 3.15 band steps at every corner and at ss, 1.14 V, -40 C; the logic
       bench's 1.6% drift ramps from both edges of the window.
   * - R38
     - high
     - The legs' own thin-oxide gates leak through the filter resistor too.
     - Every gate on the line is counted in the filter's settling.
     - make dac-settle (R28): the legs leak 0.5 to 8.4 nA, and the 13.3 kOhm resistor keeps the
       ramp within the limit.

Findings on the landed design
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 7 38 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and its state
   * - R39
     - medium
     - No document limited the logic's clock load on ref_clk, and a larger load moves the
       detector offset.
     - The README gives the limit, 5.6 fF beside the wire.
     - bbpd_offset, which loads ref_clk with that much.
   * - R40
     - high
     - At ff and 105 C ph1 swings below the divider's inverter trip, so fb_clk never rose and no
       band could be found.
     - An AC-coupled, replica-biased clock input.
     - div_count rows in CI, make div-crossings.

Changes to the plan
-------------------

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Change
     - Reason
     - Test or run
   * - ki falls by 8 at each gear shift, not 16
     - With a fall of 16 the 64x gear's integral step (17 fine LSB a cycle) exceeds its
       proportional step (13.7 LSB), and that gear slips cycles because its own limit cycle
       sets the detector gain. In a model of the RTL arithmetic 42 of 200 random starts never
       reached the tracking gear. With 8, all 200 did within 321 cycles.
     - The logic's unit test (four closed-loop cases through all gears), the behavioural loop
       and pll_loop.
   * - The bias sources 100 uA, and its output falls about 0.17% a kelvin
     - 100 uA lowers the reference chain's relative noise (case S3). The falling current
       cancels the ring's own rise at a fixed current (finding R7).
     - dco_tune's drift figures at every corner.
   * - The ring's three stages share one starved rail at each side
     - Starving each stage on its own stopped the ring at low current (see the design
       failures).
     - dco_tune runs every band at every corner and starts the ring at each code.
   * - The detector compares buffered fb_clk with buffered ref_clk through two like inverter
       chains, and the latch's tail has its own skewed clock chain
     - Comparing fb_clk with a fixed 0.71 vdd cancelled the latch's aperture with a buffer
       delay only near one temperature (R25), and read -12.1 ps at tt once fb_clk came from
       the divider itself (R16).
     - bbpd_offset with 30 mismatch samples at every corner and at both crossings (attempt 4).
   * - The fine DAC legs are PMOS units steered between a regulated fine sum and a dump, and the
       legs' gate line is filtered while the loop is closed
     - Series-switched legs swung their drains at every carry (R15), a replica dump matched the
       sum only at mid-code (R18), the fine path ran out of headroom at slow and cold (R23),
       and the bias's noise reached the ring unfiltered (S3).
     - dco_tune at every corner and at slow and cold; make dac-kick and make dac-noise at tt.
   * - The ring's taps run from its own starved rails
     - Taps on vdd and vss tripped away from the ring's own crossing, which set ph0's duty to
       55% at fast.
     - clock_duty with 20 samples at every corner (attempt 2).
   * - The ring's sink takes its gate from a full-current copy, mirrored twice
     - The eight-times mirror of a quarter-current copy multiplied that branch's noise by 64
       in power, the largest ring noise source found.
     - pll_model's ring noise coefficients (jitter attempt 2).
   * - Lock needs no run of 64 equal decisions, and its integrator limit is a quarter LSB
     - A loop slipping cycles slowly passes the mean and count rules, and the limit set from
       detector jitter alone held lock off for up to 20 us with the ring's flicker noise.
     - Logic unit test and logic bench.
   * - The restart counter counts failures until the next lock, whatever the band
     - Counted per band, two bands failing in turn restarted the search forever.
     - Logic unit test (target in a gap) and logic bench.
