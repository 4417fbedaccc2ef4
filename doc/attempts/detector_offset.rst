Detector offset
===============

The specification's limit is 10 ps at 3 sigma of the mismatch run, with no trim, at every
corner. Each attempt below is one design of pll_bbpd and pll_refbuf, with the run that
judged it.

Attempt 1
---------

Design: a StrongARM latch compares fb_clk with a mid-rail reference from two rppd resistors
(0.5u x 58u) decoupled by two 8 x 8 um cap_cmim. fb_clk reaches the latch through a
two-inverter buffer whose first pull-down is starved from vref, so that its delay cancels the
latch's aperture delay over corners. Tail, vref input, starver and buffer devices at
L = 0.26 um. A NAND SR latch holds the decision.

Run: ``signoff sim signoff/prilok.toml bbpd_offset --samples 5`` at each corner (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (ps)
     - Sigma (ps)
     - Mean minus and plus 3 sigma (ps)
   * - tt
     - -0.52
     - 1.73
     - -5.7 to +4.7
   * - slow
     - -1.45
     - 4.26
     - -14.2 to +11.3
   * - fast
     - -0.69
     - 2.44
     - -8.0 to +6.6

Result: missed at slow. The offset is the difference of two delays of about 50 ps each
(aperture and buffer), so mismatch of the tail and the buffer shows directly. At slow both
latch outputs droop together before they separate, and the SR latch and output inverters
then add up to 6 ps on one sample. The vref divider moved one sample by up to 6 ps.

Attempt 2
---------

Looking into attempt 1 first showed that its slow-corner spread was not a delay mismatch. At
slow the StrongARM outputs stayed at about 0.65 V and 0.4 V for more than 200 ps after the
ref_clk edge, so near balance the SR latch never changed and the decision was its power-up
state. That state followed the mismatch sample, which also explains the shift of about -5 ps
seen with the detector's own mismatch off. With only pll_refbuf's mismatch on, the offsets at
slow fell into two groups near -5 ps and +1.7 ps (10 samples, sigma 3.2 ps), while the kit cells
of the bench alone gave a sigma of 0.26 ps. Loading the mismatch models with every device's
mismatch off gives the nominal figure exactly, so the models themselves add no shift.

Design: the StrongARM input pair is now matched (6u x 0.2u on both sides, vref on one gate and
the buffered fb_clk on the other), with a 10 um tail, 3 um cross-coupled pairs and precharge
of both the outputs and the internal nodes. Each output reaches the NAND SR latch through a
low-threshold inverter and a balanced one, so the common droop of both outputs can't set the
latch. A half-width extra pull-up on hold_qb makes the latch power up with early low. The vref
strips are 1 um wide, which doubles the divider current to about 40 uA and raises the
detector's power by about 25 uW over attempt 1 (estimate from the sheet resistance, not
simulated). fb_clk reaches the latch through two plain inverters with no starving.

With a single inverter in the fb_clk path and this latch, the offset at tt was +33.3 ps with a
sigma of 0.62 ps over 8 samples, so the latch itself now matches well. Centring it needs about
40 ps of fb_clk delay at tt, and the aperture grows far less from tt to slow than any buffer we
tried. The nominal offsets (no mismatch) of the candidates were:

.. list-table::
   :header-rows: 1

   * - fb_clk path
     - tt (ps)
     - slow (ps)
     - fast (ps)
   * - one inverter
     - +27.4
     - +42.1
     - +13.3
   * - two inverters, first pull-down starved from vref (as attempt 1)
     - -8.8
     - -35.9
     - -4.9
   * - two plain inverters, first stage 1.5u and 3u (kept)
     - -1.0
     - -32.3
     - -0.1

Run: ``signoff sim signoff/prilok.toml bbpd_offset --corner CORNER --samples 30`` at tt, fast
and slow (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (ps)
     - Sigma (ps)
     - Mean minus and plus 3 sigma (ps)
   * - tt
     - -6.40
     - 2.52
     - -14.0 to +1.2
   * - fast
     - -7.01
     - 1.72
     - -12.2 to -1.9
   * - slow
     - -21.2
     - 17.5
     - -73.7 to +31.3

Result: missed at every corner, and worse than attempt 1, so pll_bbpd stays at the attempt 1
circuit. Two causes remain open. The two-inverter buffer runs about 30 ps longer than the
aperture at slow, and at slow the new latch still regenerates too slowly (both outputs near
0.6 V at 200 ps after the edge), so samples near balance end unresolved and the spread grows to
17.5 ps. With mismatch loaded the mean also moves by about -6 ps at tt and -7 ps at fast
against the nominal figure, which is the shift that attempt 1 saw and is not explained yet.
The next attempt should keep the matched latch and its defined power-up state, make the
regeneration fast at slow before tuning any delay, and find an fb_clk delay that tracks the
aperture from fast to slow. The metastability window and resolution time were not measured
again, because the circuit that was measured is not the one kept.
