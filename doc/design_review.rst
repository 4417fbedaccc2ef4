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
       f_fixed_mhz, from which r is taken. The extracted ring comes with the layout.
   * - R2
     - high
     - Without a divider restart the loop closes up to 5 ns and half a band off, and the
       acquisition gear needs 6 to 25 us.
     - The integrator is preset from the calibration, and the divider is restarted on a
       ref_clk edge (port div_rst). Four gears.
     - pll_loop prints first_phase_error_ps, the error of the divider's own restart: 1262 ps
       at tt and 1703 ps at slow, so R2's 0.5 ns is missed and stays on the pending list. The
       cold start from reset needs the band search and the model, and is not built yet.
   * - R3
     - high
     - One shift from kp to kp/16 leaves the integrator far off, so early stays one-sided
       for hundreds of cycles and the limit cycle reaches 50 to 260 ps.
     - Four gears. At every shift the integrator is loaded with its 64-cycle mean.
     - limit_cycle_pp_ps over the 100 tracking cycles of pll_loop, after the gears: 7.5 ps at
       tt. At slow a shift on a window balanced at a zero crossing left the 4x gear spiralling,
       which is the failure this finding describes, met again at a shift (see the design
       failures). The 100-seed logic bench is not built yet.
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
     - dco_tune prints drift_cold_pct and drift_hot_pct at band 16, fine 256. The band hop
       and the temperature ramp in the model are not built yet.
   * - R8
     - medium
     - The transistor loop needs 90k to 525k time points, which is 6 to 35 minutes a corner.
     - 50 steps a DCO cycle once a 100 ns slice shows the limit cycle within 1 ps of 200 steps,
       and the two-run split if a corner takes over 30 minutes.
     - make loop-slice runs the slice at slow. The slice so far ran out of lock, and the
       comparison in lock is on the pending list. The whole tt loop took 26 CPU minutes. The
       times are in the README.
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
     - The bias sources 100 uA, and the bias and DAC noise must enter the jitter row's DCO
       noise.
     - Still open. The bias's relative output noise from .noise at tt is 2.6e-7 per root hertz
       at 100 kHz and 1.8e-7 at 1 MHz, which by estimate alone gives about 24 ps rms at
       800 MHz with a 1 MHz loop. A filter on the DAC's gate line, bypassed at start-up, is
       needed. The jitter row needs the model, which is not built yet.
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
     - The bias now cancels the ring's own drift, so the DCO at a fixed code moves by less
       than 1% from -40 to 105 C (dco_tune), well inside the fine range of about 4.5% each
       way. The band hop is not built yet and its rule is carried in its pending row.
   * - S6
     - medium
     - Compared at one crossing time in the 64x gear, the model agrees with the transistors
       to 0% even with the DCO gain off by a factor of two.
     - Apply the phase step to a settled loop in the 4x gear and compare the whole recovery.
     - step_error_pct needs the model, which is not built yet. The rule is carried in its
       pending row.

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
   * - The detector compares at 0.71 of vdd, with matched two-inverter paths on ref_clk and
       fb_clk inside the block
     - At mid-rail the NMOS input pair has almost no overdrive at slow, so near balance the
       latch did not regenerate, and the offset at slow missed the limit twice.
     - bbpd_offset with 30 mismatch samples at every corner (recorded attempts).
   * - The fine DAC legs are PMOS units on their own gate line, scaled by 1/16 into idco
     - A fine LSB leg derived from the band unit would be a near-minimum device (case S2).
     - dco_tune; the mismatch run at the carries is not built yet.
