Jitter, tracking bandwidth and lock time
========================================

The specification's limits are 15 ps rms of integrated jitter from 10 kHz to 50 MHz at
800 MHz at the worst corner, a tracking bandwidth of 1 to 4 MHz at every corner, and lock from
reset within 10 us at every corner, all from the model. The three rows share one cause in
this revision, so their attempts are kept together here. Every jitter figure below is an
estimate from simulated sensitivities and device noise, made by the model (prilok_model) on
tables that the pll_model bench measures on the schematic with estimated wire loads.

How the model judges it
-----------------------

A bang-bang detector's gain is 0.8/sigma for Gaussian jitter of rms sigma at its input, and
that jitter is mostly the loop's own output jitter. The model therefore solves for sigma: it
looks for the sigma at which the loop, with its detector linearised at that sigma, puts out
the same jitter at the detector again. With a fixed proportional step the bandwidth falls as
1/sigma, while the oscillator noise that the loop leaves in falls only as the bandwidth
rises. When the oscillator's own noise is too large there is no such sigma, and the loop's
jitter is bounded only by the detector's time range. The model searches up to 1 ns and, when
it finds nothing, prints jitter_rms_ps = 1000 (a lower bound) and the bandwidth at 1 ns (an
upper bound). The lock and relock runs then draw their random jitter at the budget's levels,
and a seed that does not lock within 3000 reference cycles counts as 30 us.

Attempt 1
---------

Design: the first loop's ring (three current-starved stages on shared rails, 0.26 um idco
diode and rail source, sink gate from a quarter-current copy mirrored eight times), the bias
of the first loop, and the DAC with its gate-line filter (250 kOhm rppd and a 20 pF PMOS
accumulation capacitor, corner 25 to 37 kHz over the corners, bypassed until the loop
closes) and steered fine legs. Tracking step 0.4 ps a reference cycle, ki 80N Hz a cycle.

Run: ``signoff sim signoff/prilok.toml pll_model --corner CORNER`` (schematic tables, model
estimate), then scaled copies of the tt tables through ``prilok_model budget --ratio 8``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ring white_c (rad^2 Hz)
     - Ring flicker_c (rad^2 Hz^2)
     - Fixed point
     - Lock from reset (20 seeds)
   * - tt
     - 745
     - 3.3e9
     - none below 1 ns
     - no seed within 30 us
   * - slow
     - 868
     - 3.9e9
     - none below 1 ns
     - no seed within 30 us
   * - fast
     - 741
     - 3.5e9
     - none below 1 ns
     - no seed within 30 us

Result: missed at every corner. The ring's free-running phase noise (S_phi = white_c/f^2 +
flicker_c/f^3 at 800 MHz) has its flicker corner near 5 MHz, above the loop's bandwidth, and
most of the flicker came from the 0.26 um idco diode and rail source and from the sink's
gate line, whose noise the eight-times mirror multiplies by 64 in power. The gate-line
filter cuts the bias's noise 16 times at 1 MHz, but below its corner the filter resistor's own
noise takes the bias's place. Scaled copies of the tt tables put the gap at about 3 times in
the DAC's current noise below 100 kHz, about 36 times in the ring's flicker coefficient and 2
to 4 times in its white coefficient, before the 15 ps row can be met with a 0.4 ps step. Without
random noise the same tables lock from reset in about 8.3 us.

Attempt 2
---------

Design: as attempt 1, with the sink's gate line taken from a full-current copy of the idco
diode into an NMOS diode half the sink's size, so the sink mirrors it twice instead of eight
times. This costs about 0.3 mW at 800 MHz (1.96 against 1.58 mW for bias, DAC and ring at tt,
dco_tune). Longer idco diode and source devices (0.32 to 0.78 um at the same W/L) were tried as
well and dropped, because they push the drift at a fixed code at slow and -40 C past 1%
(+0.94% at 0.32 um, +1.21% at 0.39 um, against +0.72% at 0.26 um).

Run: as attempt 1, with the block bench counting the sink's gate line and taking the rails'
settled gains from a DC current into each.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ring white_c (rad^2 Hz)
     - Ring flicker_c (rad^2 Hz^2)
     - Fixed point
   * - tt
     - 805
     - 3.6e9
     - none below 1 ns
   * - slow
     - 810
     - 3.5e9
     - none below 1 ns
   * - fast
     - 762
     - 3.7e9
     - none below 1 ns

Result: missed at every corner. The sink's gate line was the largest source that the first
bench had not counted, and the change cuts it about 4 times, but the same bench now also counts
the rails' settled gains, so the totals hardly move. Even with a noiseless ring the DAC's
current noise alone leaves no fixed point at tt. The core inverters alone (minimum length)
give about 480 and 1.2e9, already above what a 0.4 ps step can hold.

Attempt 3
---------

Design: the quiet DCO, drawn and extracted. The ring's core is at minimum length and twice the
first ring's width, the idco diode, rail mirrors, source and sink are 0.5 um long, the sink is 3%
stronger than the source, and a switch pair parks the rails while the ring is stopped. The DAC has
band legs of four times the area at gm/ID near 8, a fine range of three band steps, and a 13.3 kOhm
and 33.8 pF MIM gate-line filter. The bias's output branch leaves through a 1:1 mirror, which cuts
its noise about 6.5 times in power at 100 kHz. The tracking step is chosen by the model's search
from 0.4 to 2.5 ps for about 2 MHz at tt, with ki for a damping of 1 (1.42 ps at every ratio).

Run: ``signoff sim signoff/prilok.toml pll_model --corner CORNER`` on the drawn DCO (commit 914fea9
with the bias of 7a5215c), then ``scripts/set_tracking_step.py`` on its tables and
``prilok_model budget`` and ``lock`` at the chosen step (model estimate). CI's clean-clone run
repeats these figures on its own tables.

.. list-table::
   :header-rows: 1

   * - Corner
     - DCO total a, b
     - Bandwidth over ratios 6, 7, 8 (MHz)
     - Jitter at 800 MHz (ps)
     - Worst lock from reset, 20 seeds (us)
   * - tt
     - 918, 1.56e9
     - 2.12, 1.94, 2.01
     - 12.4
     - 8.9
   * - slow
     - 919, 1.53e9
     - 2.17, 2.66, 2.85
     - 9.7
     - 10.9 (ratio 8)
   * - fast
     - 869, 1.48e9
     - 1.54, 1.72, 1.99
     - 12.4
     - 9.5

Result: tracking_bandwidth and jitter are met at every corner, and lock_time at tt and fast. At
slow one seed of twenty at ratio 8 locks at 10.9 us: it calibrates the neighbour band (1.4 us),
and then waits a lock window while the tracking integrator works off the code that the 4x gear's
window mean left, because the one-sided runs of the tracking gear hold off the lock rule. The
DCO's own budget (b at most 4e8) is still missed about four times, all of it in the rails, whose
source must keep its saturation margin at the top code at slow and so runs near weak inversion.
Most of the gain over attempt 2 comes from setting ki for a damping of 1 with the larger step,
which the first search held at 80N Hz a cycle: a type-II loop with that integral path takes the
flicker down well below its bandwidth. This is the third recorded attempt at lock_time, which
stays on the pending list with its best figure of 10.9 us at slow.

Next attempt
------------

The lock time at slow needs the lock windows to follow the 4x gear sooner, for example by loading
the tracking integrator from a longer 4x mean, or a quieter rail source, which needs rails that
settle within the benches' reads or benches that wait longer for them.
