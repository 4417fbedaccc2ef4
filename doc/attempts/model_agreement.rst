Model agreement
===============

The specification's limit is 20% between the model and the transistors on the loop's
response to the same phase step. pll_loop's transistor run steps the reference so that the
loop, preset in lock with the 64x gear held, starts about 150 ps late. The model (prilok_model
step) runs the same start from the same codes, gains and first error on the corner's DCO,
detector and divider tables, and step_error_pct is the largest difference between the two
phase-error curves from the step to the first zero crossing of either, as a share of the
step. A DCO gain off by a factor of two reads 46.5% (doubled) and 44.8% (halved) in the
model's own test.

Attempt 1
---------

Design: the loop of this revision. The comparison's DCO table holds every band at fine 0 and
511 from the block bench, and the transistor run's own measured codes around the preset code
at its band.

Run: ``signoff sim signoff/prilok.toml pll_loop --corner CORNER`` (schematic with estimated
wire loads, nominal).

.. list-table::
   :header-rows: 1

   * - Corner
     - step_error_pct, first DAC
     - step_error_pct, steered DAC
   * - tt
     - 14.1
     - 33.9
   * - slow
     - 3.7
     - 40.6
   * - fast
     - 35.1
     - 34.7

Result: missed. Both curves start alike, but in the first cycle in which the 64x gear's
proportional step acts, the transistor phase moves about 20 ps further than the model's
(46.3 against 29.3 ps at tt and 48.6 against 28.7 ps at fast with the first DAC). Static codes
across the swing (375 to 407 of band 5 at fast, with the divider as load) step evenly by 200 to
206 kHz, so the extra phase comes from the DAC's current during a step of 10 to 13 fine codes
within one cycle, which a static table cannot show. The steered DAC lags its static value by
1.4 to 5.8 ps over the first 10 ns of a 13-code step in a DAC-only run at tt, which points the
other way, so the mechanism in the loop is not settled. The model can take a measured kick in
seconds a fine code (dac_kick.tsv); no block bench measures it yet, and a value fitted to the
transistor curve it is compared with would not count. The next attempt is a block-bench step
of 10 to 13 codes on DAC and ring at each corner that writes that kick, or a DAC whose step
settles within the cycle.
