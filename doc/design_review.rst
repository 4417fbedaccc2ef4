Design review
=============

The plan was reviewed by reading and arithmetic before any circuit was drawn up, and the
faults below were fixed in it. A second reading of the plan and the specification added the
cases S1 to S6. Each row names the test or run that covers it, and says plainly where that
test is not built yet. Nothing in this table was taken on trust: a case marked "covered"
names a run whose result is in the README.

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
       f_fixed_mhz, from which r is taken. The extracted ring comes with the layout.
   * - R2
     - high
     - Without a divider restart the loop closes up to 5 ns and half a band off, and the
       acquisition gear needs 6 to 25 us.
     - The integrator is preset from the calibration, and the divider is restarted on a
       ref_clk edge (port div_rst). Four gears.
     - pll_loop prints restart_phase_error_ps, the error of the divider's own restart, and
       first_phase_error_ps. The cold start from reset needs the band search and the model,
       and is not built yet.
   * - R3
     - high
     - One shift from kp to kp/16 leaves the integrator far off, so early stays one-sided
       for hundreds of cycles and the limit cycle reaches 50 to 260 ps.
     - Four gears. At every shift the integrator is loaded with its 64-cycle mean.
     - limit_cycle_pp_ps over the 100 tracking cycles of pll_loop, after the gears. The
       100-seed logic bench is not built yet.
   * - R4
     - high
     - A 64-cycle window across a zero crossing of a spiralling loop counts about 32 early,
       so lock could be called several MHz off.
     - Lock only in the tracking gear after two balanced windows with a bounded integrator
       span (see also S1).
     - Lock detection and its logic bench cases are not built yet.
   * - R5
     - high
     - With the detector gain taken at 2 ps the tracking bandwidth falls below 1 MHz, and a
       6-count calibration is good only to 16 to 33%.
     - The tracking step is fixed in time at 0.4 ps a reference cycle, and calibration counts
       both edges at codes 32 and 480.
     - pll_loop sets KP_TRACK from the fine step it measures at the corner. The bandwidth row
       needs the model, which is not built yet.
   * - R6
     - high
     - The binary band search ends below the target, the fine range can't reach it, and the
       sequencer restarts the same search without end.
     - Keep the nearer of the bands below and above, a fine range of 2 bands, and a restart
       counter that sets cal_err.
     - The band search is not built yet.
   * - R7
     - high
     - A beta multiplier's current rises 0.3 to 0.5% a kelvin, so the DCO drifts 8 to 12 bands
       over temperature and the fine code runs out within a few kelvin.
     - A CTAT branch in the bias, and band hops in the tracking gear (see also S5).
     - The bias's drift over -40 to 105 C is measured on its own bench. The band hop and the
       temperature ramp in the model are not built yet.
   * - R8
     - medium
     - The transistor loop needs 90k to 525k time points, which is 6 to 35 minutes a corner.
     - 50 steps a DCO cycle once a 100 ns slice shows the limit cycle within 1 ps of 200 steps,
       and the two-run split if a corner takes over 30 minutes.
     - make loop-slice runs the slice at slow. The times are in the README.
   * - S1
     - high
     - With 3.5 to 6 ps of detector jitter the early decisions are nearly a coin toss, so an
       integrator span of at most 4 ki steps over two windows is met about once in 4 million
       tries and lock is never asserted within 10 us.
     - Compare the integrator means of successive windows, with a limit derived from 6 ps rms
       of detector jitter, and run lock and relock in the model with seeded jitter.
     - Lock detection is not built yet. The rule is carried in its pending row.
   * - S2
     - high
     - A near-minimum fine LSB leg has about 18% current sigma, so the 255 to 256 step has a
       sigma of about 4 LSB and many chips step backwards, which loses lock at a carry.
     - The fine legs have their own gate line fed from a scaled-down reference, so their unit
       devices are not minimum size.
     - A mismatch run over every major fine carry is not built yet and is listed as pending.
   * - S3
     - high
     - The relative current noise of a 20 uA reference diode alone gives about 12 ps rms at
       800 MHz, over the jitter limit, and it is missing from the budget.
     - The bias sources 100 uA in strong inversion, and the bias and DAC noise enter the
       jitter row's DCO noise.
     - The bias's relative noise is measured on its bench. The jitter row needs the model,
       which is not built yet.
   * - S4
     - high
     - A DCO step of 5 MHz while locked makes early change sign every 80 cycles, so the
       one-sided rule never fires and lock stays asserted off frequency.
     - While locked, keep counting fb_clk against ref_clk and flag loss of lock on a drift of
       more than two counts.
     - Loss-of-lock detection is not built yet. The rule is carried in its pending row.
   * - S5
     - medium
     - A band hop while locked moves the output by nanoseconds when the band step in fine
       LSBs is off by 5%, and the masked loss-of-lock never fires.
     - Fine range wide enough for the whole temperature drift from any start-up code, and
       hops only with lock deasserted.
     - The band hop is not built yet. The rule is carried in its pending row.
   * - S6
     - medium
     - Compared at one crossing time in the 64x gear, the model agrees with the transistors
       to 0% even with the DCO gain off by a factor of two.
     - Apply the phase step to a settled loop in the 4x gear and compare the whole recovery.
     - step_error_pct needs the model, which is not built yet. The rule is carried in its
       pending row.
