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

Design: the ring redrawn for the noise budget of Prilok architecture (section Budgets). The core is
at minimum length and twice the first ring's width, the idco diode, rail mirrors, source and sink
are 0.5 um long at gm/ID near 10 at the top code at slow, the sink is 3% stronger than the source,
and a switch pair parks the rails while the ring is stopped. The bias's resistors are trimmed for
the new ring's temperature slope. DAC and filter as in attempt 2.

Run: ``signoff sim signoff/prilok.toml pll_model --corner CORNER --schematic`` (schematic tables,
model estimate), with the DCO's phase noise at 800 MHz printed by source group.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ring core b (rad^2 Hz^2)
     - Rails and idco diode b
     - DAC and bias b
     - Total a and b
     - Fixed point at ratio 8
   * - tt
     - 6.9e7
     - 1.26e9
     - 3.1e8
     - 839, 1.63e9
     - none below 1 ns
   * - slow
     - 1.18e8
     - 1.24e9
     - 2.2e8
     - 865, 1.58e9
     - none below 1 ns
   * - fast
     - 4.6e7
     - 1.18e9
     - 3.7e8
     - 758, 1.60e9
     - none below 1 ns

Result: missed at every corner. The total flicker coefficient fell by about 2.4 times, against
about 4e8 that the budget asks. The rail source is the largest source. It must stay near gm/ID 10
at the top code at slow to keep its saturation margin, so at 800 MHz it runs in weak inversion,
where its relative flicker is high. Longer rails (0.8 to 1 um) were two to four times quieter, but
their gates on idco and the rails' high output resistance settled over 10 to 30 cycles after a
start, longer than dco_tune and pll_model wait before they read a period.

Next attempt
------------

The next attempt needs all three: the DAC's current noise below 100 kHz down about three times
(a larger filter capacitor with a smaller resistor, and about four times the band legs' gate
area), the idco diode, rail source and core at longer length with a bias whose temperature
slope is retuned for them, and the tracking step raised towards the 0.7 ps that Prilok
architecture (section Budgets) allows.
