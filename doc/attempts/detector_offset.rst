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

Attempt 3
---------

We first looked at how the latch regenerates at slow. With vref at mid-rail the vref device
has little overdrive once the tail takes its share, so near balance the latch integrates for
60 to 80 ps before the outputs start to separate. The aperture of the attempt 2 latch,
measured with fb_clk wired straight to the input pair, depends strongly on the threshold:

.. list-table::
   :header-rows: 1

   * - vref at 1.2 V
     - tt (ps)
     - slow (ps)
     - fast (ps)
   * - 0.57 V
     - +58.3
     - +60.2
     - +40.7
   * - 0.70 V
     - +29.6
     - +36.0
     - +21.8
   * - 0.85 V
     - +15.6
     - +16.4
     - +12.9

At 0.85 V the aperture is short and almost flat over the corners, so the remaining task was to
give fb_clk a delay that matches it. Two dead ends are worth knowing. Two plain inverters in
the fb_clk path alone came out 22 to 45 ps too slow, because the aperture is now shorter than
two inverter delays. A single inverter can't work with this latch, because the fb_clk device
turns off after the edge and leaves the losing output floating. The early output then ends
between the rails, which also makes the one-inverter figures of attempt 2 unreliable.

Design: vref is 0.71 of vdd from two 0.5 um rppd strips (40 um and 97 um), so the divider draws
17 uA. ref_clk and fb_clk now each pass through two inverters inside the detector, so the clock
of the latch and the sampled edge are delayed by the same kind of stage and track over the
corners. The fb_clk side is slower by about one aperture, which is set by the fanout of its
first stage (3/6 um at L = 0.2 um into 8/16 um). The latch is the matched one of attempt 2
(6/0.2 um pair, 10 um tail). The low-threshold isolation inverters have a 1 um pull-up
instead of 0.5 um. A 4 um extra pull-up on hold_qb and a 2 um pull-down on the hold_q side
make the SR latch start with early low. The half-width pull-up of attempt 2 did not do that.
It started with early high in 5 of 6 slow samples at the operating point and in 2 of 6
samples at every corner after a 1 ns supply ramp. The kept circuit started low in all 30
operating-point runs (10 mismatch samples at each corner) and all 18 ramp runs (6 at each
corner). Both outputs are taken from hold_q so that an early decision does not wait for
hold_qb. pll_refbuf is unchanged.

The bench needed one repair. It read each decision 1.2 ns into the run, only about 0.55 ns
after the ref_clk edge at slow. There the early output of this detector needs 0.52 ns to settle
even 30 ps from the flip, and more near it, so the result depended on whether the latch had
started high or low. It now reads at 2 ns. The logic samples early at the next reference edge,
so the later read is still the stricter one. The nominal offset of the kept circuit was the
same at both read times at tt (+1.75 ps) and fast (+3.66 ps). At slow it was -8.52 ps with the
old read and +1.10 ps with the new one.

Run: ``signoff sim signoff/prilok.toml bbpd_offset --corner CORNER --samples 30`` at tt, slow
and fast (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (ps)
     - Sigma (ps)
     - Mean minus and plus 3 sigma (ps)
   * - tt
     - +1.88
     - 1.59
     - -2.9 to +6.7
   * - slow
     - +1.03
     - 2.22
     - -5.6 to +7.7
   * - fast
     - +3.28
     - 1.18
     - -0.3 to +6.8

Result: met at every corner, with at least 2.3 ps to spare. The mean no longer moves when
mismatch is loaded. The sigma at slow is still above the 1.3 ps that the design split
allows, and the fast mean is above its 2 ps systematic share. The bench now takes about
19 s of CPU a sample, against 15 s in the verification budget.

Resolution and metastability
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The resolution time was measured on the nominal schematic at 1 ps time steps. We located the
flip to better than 1e-4 ps by bisection, then stepped fb_clk away from it in both directions.
The latch time runs from the ref_clk crossing until the outputs differ by vdd/2. The pin time
runs until early crosses vdd/2 after an early decision, starting from the power-up state. The
table gives the mean of both sides for the latch and the early side for the pin.

.. list-table::
   :header-rows: 1

   * - Distance from the flip
     - tt latch / pin (ps)
     - slow latch / pin (ps)
     - fast latch / pin (ps)
   * - 30 ps
     - 135 / 374
     - 192 / 524
     - 99 / 269
   * - 1 ps
     - 218 / 440
     - 334 / 641
     - 148 / 307
   * - 0.01 ps
     - 383 / 601
     - 585 / 886
     - 260 / 415
   * - 0.0001 ps
     - 550 / 775
     - 842 / 1161
     - 371 / 524

The regeneration time constant near balance is 36 ps at tt, 56 ps at slow and 24 ps at fast.
For an early output that must settle within 1 ns of the ref_clk edge, the metastability window
on the early side is about 1.3e-3 ps at slow and under 1e-6 ps at tt and fast. This is
negligible against the 3.5 to 6 ps of input jitter. A late decision that follows an early one
was not measured at the pin.

The nominal flip moves with the bench's 10 ps time step. At 1 ps steps it is +1.77 ps at tt,
+0.75 ps at slow and +1.74 ps at fast, so about 1.9 ps of the fast mean above is numerical.

The detector draws 61 uW at tt with both clocks at 100 MHz (52 uW at slow, 71 uW at fast). Of
this, 21 uW at tt is the static current of the vref divider.

Attempt 4
---------

The bench came first. It drove fb_clk from a kit buf_8, whose edge is about twice as steep as the
divider's output stage, so it read the fb_clk path too fast. bbpd_offset now takes fb_clk from
pll_div itself at ratio 8. The divider is clocked by ph1 from an inverter sized like the ring's
tap (2/4 um) with 5 fF of wire, and that inverter is driven by a ring-like node (0.19 to 0.85 of
vdd, 320 ps ramps, about 800 MHz). fb_clk carries its 10 fF wire and a kit inverter as the logic's
input besides the detector. The divider starts in its cleared count, is released from div_rst
160 ps before the counted ph1 edge, and the fb_clk edge is moved across ref_clk by moving the
ring node and div_rst together.

On this bench the detector of attempt 3 read, with no mismatch (schematic, from a copy of the
bench that bisects the pin over 40 ps either side, because its flip lay beyond the 12 ps bracket
at slow and at the hot crossing):

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset (ps)
   * - tt
     - -12.1
   * - slow
     - -18.5
   * - fast
     - -6.6
   * - slow, -40 C
     - -2.9
   * - fast, 1.14 V, 105 C
     - -20.2

That detector therefore misses before any mismatch. Its offset is the fb_clk buffer's delay
against the latch's aperture, and the two depend on the input edge, supply and temperature in
different ways.

Design: the StrongARM no longer compares fb_clk with a fixed level. Its two inputs are fb_clk and
ref_clk, each buffered by two like inverters (4/4 um, then 4/8 um, both at L = 0.2 um), and the
vref divider is gone. Near balance both inputs rise together and the first to pass the pair's
threshold wins, so the offset is the difference of two equal delays. The latch clock has its own
two stages from ref_clk, skewed towards the rising edge (a wide pull-down, then a wide pull-up),
so ck_int crosses mid-rail 18 ps (fast) to 34 ps (slow) before the inputs do. The latch, the
isolation inverters, the SR latch with its power-up pull-up and the output drivers are those of
attempt 3, so the sign, the power-up state (early low) and the output drive are unchanged. The
ref_clk pin sees about a quarter more gate area than before, and the fb_clk pin sees 4/4 um at L =
0.2 um instead of 3/6 um.

Three points of the sizing are worth knowing. With a 2/4 um first stage the offset was +3.0 to
+6.1 ps over the five corners, because ref_clk and fb_clk arrive with different edges (about 45
and 39 ps from 20 to 80% at tt) and that stage's delay followed its input's edge. An NMOS as wide
as the PMOS lowers its threshold enough to cancel that, which gave +0.5 to +1.4 ps at tt, slow and
fast. That first sizing clocked the tail after both inputs had settled. The latch then saw no
input difference near balance and the sigma at slow was 8.4 ps over 10 samples, although the
nominal figures were good. Four-inverter input chains cured that but gave a sigma of 2.3 ps at
slow, because the chains' mismatch grows with their delay. The kept design has two-stage chains
and the skewed clock. The largest share of its sigma is the length spread of the second stage's
PMOS, about 0.5 ps a sigma of that device at slow.

The search needed to become cheaper. The latch difference out_a - out_b at a fixed time after the
ref_clk edge is linear in the fb_clk position within a few picoseconds of the flip (at slow and
220 ps after the edge, -0.61 to +0.56 V at 6 ps either side and 0.030 V at 0.3 ps). The bench
takes that time from the run with aligned pins and searches by secant on the difference, within a
bracket kept from its sign. The pin must then give early 0.2 ps before the root and late 0.2 ps
after it. On 12 of the 150 samples below it flipped a little further out, and there the pin is
bisected over 1.5 ps beyond the failed check. The secant trials after the first run on to the pin decision, and one that lies within the window and agrees with the pin stands for the check at that end. Each run stops once its figure is known, on node voltages only, because a stop on time adds a breakpoint that moved the latch difference by 0.01 V. A starting guess for the operating point saves the
gmin stepping that every run needed, and the fb_clk side is moved by rewriting its two sources
rather than reparsing the circuit. The nominal tt figure at the bench's 10 ps step was 0.59 ps,
against 0.55 ps with a pin bisection at 1 ps steps (1.17 against 1.07 ps at slow).

Nominal offsets of the kept design, from ``signoff sim signoff/prilok.toml bbpd_offset --corner
CORNER --samples 0`` (schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset (ps)
   * - tt
     - +0.59
   * - slow
     - +1.17
   * - fast
     - +0.06
   * - slow, -40 C
     - +0.98
   * - fast, 1.14 V, 105 C
     - +0.62

Run: ``signoff sim signoff/prilok.toml bbpd_offset --corner CORNER --samples 30 -j 2`` at tt, slow
and fast, and with ``--corner slow --at temp=-40`` and ``--corner fast --at vdd=1.14 --at
temp=105`` for the crossings (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (ps)
     - Sigma (ps)
     - Mean minus and plus 3 sigma (ps)
     - CPU a sample (s)
   * - tt
     - +0.39
     - 1.33
     - -3.6 to +4.4
     - 5.2
   * - slow
     - +0.97
     - 1.80
     - -4.4 to +6.4
     - 5.0
   * - fast
     - -0.19
     - 0.96
     - -3.1 to +2.7
     - 4.5
   * - slow, -40 C
     - +0.60
     - 1.57
     - -4.1 to +5.3
     - 5.1
   * - fast, 1.14 V, 105 C
     - +0.42
     - 1.38
     - -3.7 to +4.6
     - 4.4

The CPU column is from the runs of that design on an idle machine. With the early stops, 90 samples
at tt, slow and fast gave the same offset in every sample to the last printed digit, at 6.7, 7.6
and 4.8 s a sample against 8.1, 8.9 and 6.6 s for the deck before them, run side by side on a
machine loaded with other runs (``signoff sim ... --samples 30 -j 1``).

Result: met at every corner and at both crossings, with at least 3.6 ps to spare. The nominal
offset stays within 0.06 to 1.17 ps from fast to slow and across the crossings, against -8.8 to
+16.7 ps for attempt 3 on the old bench. The sigma at slow is still above the 1.3 ps of the design
split. The 90 samples at tt, slow and fast take 7.3 CPU minutes (user plus system, signoff
included).

Resolution
~~~~~~~~~~

Measured on the nominal schematic with the bench's deck at 1 ps steps. The clock-to-early delay
runs from the ref_clk crossing until early crosses vdd/2, with fb_clk 30 ps ahead of the flip. The
time constant is taken from the growth of out_a - out_b from 0.02 to 0.2 V, 0.3 ps from the flip.

.. list-table::
   :header-rows: 1

   * - Corner
     - Clock to early, 30 ps (ps)
     - Clock to early, 0.3 ps (ps)
     - Time constant (ps)
   * - tt
     - 348
     - 444
     - 33
   * - slow
     - 491
     - 641
     - 50
   * - fast
     - 249
     - 305
     - 21

The detector resolves at least as fast as attempt 3 (36, 56 and 24 ps). For an early output that
must settle within 1 ns of the ref_clk edge, the metastability window at slow is about 2e-4 ps
(from the 0.3 ps delay and the time constant).