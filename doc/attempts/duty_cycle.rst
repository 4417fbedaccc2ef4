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

Attempt 2
---------

Looking into attempt 1 showed that the ring itself is not asymmetric. Each ring node swings
between the starved rails sv and pv (about 0.23 to 0.93 V at fast at the lowest band), and
cut at the middle of its own swing it is high for 49.5 to 49.9% of the cycle at every corner
and code we tried. The error came from the tap inverters, which sat on vdd and vss. Their
trip point follows vdd and the process (about 0.655 V at fast, 0.605 V at tt and 0.56 V at
slow), while the level that cuts a ring node at 50% stays between 0.57 and 0.62 V because the
ring's own inverters run from sv and pv. Near the ring's slow edges each 10 mV between the
two moves the duty by about 0.55%, so the tap's 83 mV at fast (568 MHz) gave ph0 a duty of
55%. The buffer's coupling capacitor can't take that out, since ph0's edges are sharp by the
time they reach it and the first stage passes the duty through. These figures come from
nominal transient runs of bias, DAC, ring, buffer and divider (schematic).

Design: the three tap inverters now sit on the ring's own rails, PMOS source on pv and NMOS
source on sv, at 1.5u/3u (the ring's 2:1 ratio). They trip where the ring's inverters do, at
any current, supply and corner, and they stay equal on every node. ph0, ph1 and ph2 now swing
between sv and pv (about 0.2 to 1.0 V) instead of rail to rail. pll_div was checked with that
swing at ratio 8 out of reset, and counted 8 at band 31, fine 511 at every corner (1532, 1259
and 1838 MHz at tt, slow and fast) and at band 0, fine 0 at slow and fast (327 and 437 MHz),
with ph1 between 0.18 and 1.03 V. In pll_outbuf the coupling capacitor is 8 x 8 um (97 fF)
and the resistor 0.5 x 60 um rppd (31 kohm), so the buffer centres the reduced swing and
settles within a few cycles after a change of code. A 1 ns version (6 x 6 um and 15 kohm)
sagged back to the trip point within a half period at slow, and its first stage no longer
switched rail to rail.

The tap current now comes out of the ring's source, which slows the ring by about 1.1%.
Taps of 2u/4u on the rails took 2.5% off the same code in a nominal transient of bias, DAC,
ring, buffer and divider. The table gives dco_tune before and after the change
(``signoff sim signoff/prilok.toml dco_tune --corner CORNER``, schematic, nominal).

.. list-table::
   :header-rows: 1

   * - Corner
     - f_min_mhz
     - f_max_mhz
     - f_fixed_mhz (band 16, fine 256)
   * - tt
     - 380.2 to 376.4
     - 1548.8 to 1531.4
     - 1085.1 to 1073.3
   * - slow
     - 331.6 to 327.8
     - 1273.3 to 1258.3
     - 915.0 to 903.6
   * - fast
     - 442.1 to 438.1
     - 1856.7 to 1838.3
     - 1281.4 to 1269.8

range_low, range_high and band_overlap stay met (the smallest overlap is 85.5% at slow).

Bench: clock_duty now measures at the codes nearest 560, 600, 700, 800 and 840 MHz, which
span the output range of Prilok architecture (section Budgets). It finds them while it runs.
A single transient starts at band 0, fine 256, with the ring's rails and the buffer's gate
near their running levels. It pauses after each measured cycle of clk_out, the band sources
are altered, and it resumes. From the frequencies measured so far the deck predicts the band
for each target and visits it, and then visits the neighbour on the far side of the target.
Of the two bands that bracket the target, the nearer is taken and its duty is printed as
duty_pct. A band whose duty may be kept is measured after two settling cycles (band 0 after
8 ns of start-up). A band visited only to bracket a target is timed on the first whole cycle
after the switch, because the frequency has settled by then. A sample takes 7 to 11 visits.

The duty at band 0 is printed as duty_band0_pct and no row judges it. Band 0 lies below the
output range at every corner (about 430, 372 and 504 MHz at fine 256 at tt, slow and fast),
so a locked loop never runs there. The specification's duty limit is taken over the
output range, as the duty budget in Prilok architecture (section Budgets) states. The value
is still printed, because it shows how the buffer behaves below the range. Where a sample's
band 0 is itself the code nearest 560 MHz, as happens at fast, its duty is judged as that
code's.

Run: ``signoff sim signoff/prilok.toml clock_duty --corner CORNER --samples 20 -j 2``
(schematic with estimated wire loads). Each cell gives the lowest and highest duty of the 20
samples in percent, and in parentheses the bands chosen and their frequencies.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band 0
     - 560 MHz
     - 600 MHz
     - 700 MHz
     - 800 MHz
     - 840 MHz
   * - tt
     - 48.37 to 51.06
     - 48.80 to 50.87 (bands 2 to 3, 546 to 581 MHz)
     - 48.79 to 50.77 (bands 3 to 4, 580 to 624 MHz)
     - 48.90 to 50.77 (bands 5 to 7, 681 to 719 MHz)
     - 49.05 to 50.90 (bands 8 to 9, 782 to 818 MHz)
     - 49.12 to 50.99 (bands 9 to 10, 822 to 856 MHz)
   * - slow
     - 47.30 to 50.56
     - 48.91 to 50.95 (bands 4 to 6, 547 to 574 MHz)
     - 48.90 to 50.95 (bands 5 to 7, 583 to 615 MHz)
     - 49.42 to 51.34 (bands 8 to 10, 687 to 712 MHz)
     - 49.59 to 51.59 (bands 11 to 13, 786 to 808 MHz)
     - 49.60 to 51.59 (bands 13 to 15, 825 to 852 MHz)
   * - fast
     - 49.10 to 51.49
     - 49.16 to 51.12 (bands 0 to 1, 534 to 579 MHz)
     - 49.32 to 51.03 (bands 1 to 2, 574 to 628 MHz)
     - 49.33 to 50.98 (bands 3 to 4, 670 to 731 MHz)
     - 49.27 to 51.10 (bands 5 to 6, 776 to 827 MHz)
     - 49.27 to 50.94 (bands 6 to 7, 817 to 861 MHz)

Result: met at every corner. The lowest value is 48.79% (tt, 600 MHz) and the highest
51.59% (slow, 800 and 840 MHz), so about 2.4% of margin is left on each side.

Time step and settling. We compared one nominal run at fast and at slow with the time step
changed in the same deck. The codes chosen were the same at every step. The table gives the
largest difference from the 10 ps run over the six printed duties, and the CPU time of the
ngspice run (two runs at a time on a shared machine).

.. list-table::
   :header-rows: 1

   * - Step
     - Fast (%)
     - Slow (%)
     - CPU at fast and slow (s)
   * - 10 ps
     - reference
     - reference
     - 20.5 and 19.2
   * - 20 ps
     - 0.018
     - 0.023
     - 12.0 and 11.7
   * - 30 ps
     - 0.032
     - 0.081
     - 11.7 and 9.5
   * - 40 ps
     - 0.116
     - 0.107
     - 8.3 and 8.3

The bench uses 30 ps, the coarsest step within 0.1% of the 10 ps run at both corners. We
also ran the same two nominal decks with 60 ns of start-up and 20 settling cycles at every
code (30 ps). Against those, the bench's two settling cycles and 8 ns of start-up leave the
judged duties high by 0.19% at most (slow, 800 MHz), and band 0 off by 0.34% (fast). A third
settling cycle and 12 ns of start-up brought these to 0.17% and 0.16% for about 1 s more a
sample.

CPU: 158 to 194 s for the 20 samples of one corner (user plus system, ``-j 2`` on a shared
machine), so 7.9 to 9.7 s a sample and 8.7 minutes for the 60 samples of the row. Attempt 1
took about 42 s a sample.

Settled reads on the quiet DCO
------------------------------

On the quiet DCO the two settling cycles were no longer enough. After a band change idco settles
with about 2.5 ns, the rails' common level with about 4 ns and the output buffer's coupling
capacitor with about 6.5 ns, and a band step kicks the gate line by about 0.5 mV a band unit,
which takes microseconds to leave through the filter. In samples 6 and 7 at slow of the
clean-clone run on c06f987 the search read one band 10% apart on two visits and printed a duty
of 0. The bench now holds the gate line at its operating point through an ideal switch, since
in lock no band change moves it, and reads a code only once the mean of its last two cycles
agrees with the mean of the two before within 0.1% in period and 0.05 points in duty, for at
most 40 cycles. It starts at band 17 with the ring held at its running point, estimates the
bands not read from a (band + 6.5)^0.82 law through those read, presets idco for the next band
from the two nearest, and reads a target's other neighbour unless the estimate puts it a tenth
of a band step further away. A code that does not settle, or a search of more than 10 codes,
prints an error and no figure. duty_band0_pct is no longer printed. The divider's input inverter
loaded by its flip-flops' clock gates stands in for pll_div, which gave the same codes in 9 of 9
samples and duties within 0.07 points.

Run: ``signoff sim signoff/prilok.toml clock_duty --corner CORNER --samples 20 -j 2``, drawn DCO
as extracted. The 100 duties of each corner lay at 48.49 to 50.55% at tt, 48.17 to 50.69% at slow
and 48.92 to 50.90% at fast, and the clean-clone run on a971acb gave 48.17 to 50.90% over the
three corners. Checked against the same code run for 50 cycles from its own operating point with
the filter free, the reads were within 0.09 points and 0.15%. A sample takes 12.6, 13.9 and
18.4 s of CPU at slow, tt and fast (the deck before took 17.0, 16.3 and 18.4 s side by side).
