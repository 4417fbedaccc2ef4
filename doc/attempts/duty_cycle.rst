Output duty cycle
=================

The specification's limit is 50 +/- 4% at the 100 fF PHY load, under mismatch, at every
corner. Each attempt below is one design of the ring's taps and pll_outbuf, with the run that
judged it.

Attempt 1
---------

Design: the ring's three nodes each drive a 2u/4u tap inverter, and ph0 drives pll_outbuf. Its
first stage sees ph0 through a 10 x 10 um cap_cmim and is self-biased by a 0.5 x 100 um rppd
from its output to its gate (about 8 ns, a corner near 20 MHz). Two more inverters (3/6 and
8/16 um) drive the load.

Run: ``signoff sim signoff/prilok.toml clock_duty --corner CORNER --samples 20`` (schematic),
three bands a sample (0, 16 and 31 at fine 256).

.. list-table::
   :header-rows: 1

   * - Corner
     - Band 0 (%)
     - Band 16 (%)
     - Band 31 (%)
   * - tt
     - 46.68 to 52.51
     - 49.45 to 51.93
     - 49.34 to 50.85
   * - slow
     - 48.67 to 53.54
     - 49.95 to 51.64
     - 49.34 to 51.12
   * - fast
     - 44.07 to 50.81
     - 48.40 to 51.93
     - 49.28 to 51.22

Result: missed at fast, where 7 of 60 values fall below 46%, the lowest 44.07%, all at the
lowest band. There the ring's own ph0 duty is already about 56% (dco_tune), and the buffer's
AC-coupled first stage centres its threshold on the mean of ph0 but does not remove the
asymmetry of the ring's slow, starved edges at the lowest current. The next attempt should
make the ring's tap edges symmetric at low current (a tap referenced to the rails' common
mode) before the buffer.
