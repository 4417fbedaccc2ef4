* pll_div: TSPC Johnson counter dividing clk_in by 6, 7 or 8

.subckt pll_div vdd vss clk_in div_sel1 div_sel0 div_rst fb_clk

* The four flip-flops hold a Johnson count s0..s3 and load on the falling edge of clk_in.
* The next s0 is nor(s2 and not div_sel1, s3 and (div_sel1 or div_sel0), div_rst), which
* gives 6, 7 and 8 for div_sel 00, 01 and 10, and 8 again for 11. fb_clk is s0, high for
* 3 of 6, 3 of 7 and 4 of 8 cycles. Change div_sel while div_rst is high. A change while the
* count runs acts from the next end of a half period, but one that lands on a clock edge can
* leave a single short fb_clk pulse (seen at 2.6 GHz, fast corner).

* div_rst clears s0 at the next clock edge and the whole count within four cycles, with fb_clk low.
* After release, fb_clk rises about 300 ps (typical) after the first falling edge of clk_in that
* comes at least 100 ps after div_rst falls, and every N cycles after that. A release nearer to
* that edge pushes the first rise out. Because the clock input takes about 120 ps, a release up
* to about 40 ps after the edge's crossing still counts from it, with the rise up to 200 ps late,
* and a later one moves the rise to the next falling edge.

* clock input
* ph1 swings only between the ring's starved rails, as little as 0.2 V and well below
* mid-supply at fast devices and 105 C, where a plain inverter never trips. It is coupled in
* through xcc and sliced at the middle of its swing, because the replica holds the gate at the
* first stage's trip point through xrbias whatever the code, supply and temperature. Note that
* with clk_in still, the first stage rests at its trip point, so ck is undefined and the stage
* draws its crossover current. A count is only defined from a clk_in edge that ck has followed.
xcc clk_in gate cap_cmim w=8u l=8u $ 96 fF, large against the first stage's input with its Miller share
xrbias gate trip vss rhigh w=0.5u l=6u b=0 $ 20 kOhm at tt, a time constant near 2 ns, so the slice is centred within 10 ns of a ring start
xmp_rep trip trip vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ copy of xmp_in
xmn_rep trip trip vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ copy of xmn_in
xmp_in slice gate vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ near threshold at its trip point at ss and -40 C, so wide enough for 1.2 GHz there
xmn_in slice gate vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ near threshold at its trip point at ss and -40 C, so wide enough for 1.2 GHz there
xmp_rs restore slice vdd vdd sg13_lv_pmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u $ restores full swing, fanout 2 into the clock inverter
xmn_rs restore slice vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ restores full swing, fanout 2 into the clock inverter

* clock inverter
xmp_ck ck restore vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ about 50 ps into the sixteen clocked gates
xmn_ck ck restore vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ about 50 ps into the sixteen clocked gates

* Each flip-flop is a TSPC stage with q = not d. The xb device keeps the output stack off
* while y is still precharged, so an output that stays high does not dip at the clock edge
* as in the nine-device TSPC. The clocked device sits at the top of that stack so its inner
* nodes never charge from q while ck is low, which would slow the next falling q.

* flip-flop 0, q0 = not s0
xmp0_d p0 d0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two in series, twice the NMOS
xmp0_ck x0 ck p0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two in series, twice the NMOS
xmn0_d x0 d0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ wider for a short release setup
xmp0_xb xb0 x0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ fast xb for the release setup
xmn0_xb xb0 x0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ fast xb for the release setup
xmp0_pre y0 ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ precharge has half a cycle
xmn0_x y0 x0 e0 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ y falls in about 20 ps, before the output stack acts
xmn0_ev e0 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ y falls in about 20 ps, before the output stack acts
xmp0_q q0 y0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ single pull-up against the three-high stack
xmn0_ck q0 ck f0 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ three in series, widened for the fb_clk edge
xmn0_q f0 y0 h0 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ three in series, widened for the fb_clk edge
xmn0_g h0 xb0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ three in series, widened for the fb_clk edge

* flip-flop 1, q1 = s1
xmp1_d p1 q0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two in series, twice the NMOS
xmp1_ck x1 ck p1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two in series, twice the NMOS
xmn1_d x1 q0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ equal edges on x with the series PMOS pair
xmp1_xb xb1 x1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives one gate
xmn1_xb xb1 x1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives one gate
xmp1_pre y1 ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ precharge has half a cycle
xmn1_x y1 x1 e1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ y falls in about 20 ps, before the output stack acts
xmn1_ev e1 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ y falls in about 20 ps, before the output stack acts
xmp1_q q1 y1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ single pull-up against the three-high stack
xmn1_ck q1 ck f1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ three in series
xmn1_q f1 y1 h1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ three in series
xmn1_g h1 xb1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ three in series

* flip-flop 2, q2 = not s2
xmp2_d p2 q1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two in series, twice the NMOS
xmp2_ck x2 ck p2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two in series, twice the NMOS
xmn2_d x2 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ equal edges on x with the series PMOS pair
xmp2_xb xb2 x2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives one gate
xmn2_xb xb2 x2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives one gate
xmp2_pre y2 ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ precharge has half a cycle
xmn2_x y2 x2 e2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ y falls in about 20 ps, before the output stack acts
xmn2_ev e2 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ y falls in about 20 ps, before the output stack acts
xmp2_q q2 y2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ single pull-up against the three-high stack
xmn2_ck q2 ck f2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ three in series
xmn2_q f2 y2 h2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ three in series
xmn2_g h2 xb2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ three in series

* s2 for flip-flop 3, so both feedback taps come inverted
xmp_d3 d3 q2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ a whole cycle of slack
xmn_d3 d3 q2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ a whole cycle of slack

* flip-flop 3, q3 = not s3
xmp3_d p3 d3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two in series, twice the NMOS
xmp3_ck x3 ck p3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two in series, twice the NMOS
xmn3_d x3 d3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ equal edges on x with the series PMOS pair
xmp3_xb xb3 x3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives one gate
xmn3_xb xb3 x3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives one gate
xmp3_pre y3 ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ precharge has half a cycle
xmn3_x y3 x3 e3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ y falls in about 20 ps, before the output stack acts
xmn3_ev e3 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ y falls in about 20 ps, before the output stack acts
xmp3_q q3 y3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ single pull-up against the three-high stack
xmn3_ck q3 ck f3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ three in series
xmn3_q f3 y3 h3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ three in series
xmn3_g h3 xb3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ three in series

* ratio decode
xmpsb_a nsb div_sel1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ static select, minimum drive
xmpsb_b sel_none div_sel0 nsb vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ static select, minimum drive
xmnsb_a sel_none div_sel1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ static select, minimum drive
xmnsb_b sel_none div_sel0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ static select, minimum drive
xmpu_a nu div_sel1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ about 30 ps into the next-state gate
xmpu_b tap2 q2 nu vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ about 30 ps into the next-state gate
xmnu_a tap2 div_sel1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ about 30 ps into the next-state gate
xmnu_b tap2 q2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ about 30 ps into the next-state gate
xmpv_a nv sel_none vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ about 30 ps into the next-state gate
xmpv_b tap3 q3 nv vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ about 30 ps into the next-state gate
xmnv_a tap3 sel_none vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ about 30 ps into the next-state gate
xmnv_b tap3 q3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ about 30 ps into the next-state gate

* next state of s0
xmpf_r nf1 div_rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ three in series, wide for the release setup
xmpf_u nf2 tap2 nf1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ three in series, wide for the release setup
xmpf_v d0 tap3 nf2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ three in series, wide for the release setup
xmnf_r d0 div_rst vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ single pull-down, drives one input stage
xmnf_u d0 tap2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ single pull-down, drives one input stage
xmnf_v d0 tap3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ single pull-down, drives one input stage

* output taper
xmp_o1 o1 q0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ light load on the dynamic q0
xmn_o1 o1 q0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ light load on the dynamic q0
xmp_o2 o2 o1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ fanout about 2
xmn_o2 o2 o1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ fanout about 2
xmp_out fb_clk o2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ about 28 mV/ps at mid-rail into 20 fF (typical)
xmn_out fb_clk o2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ about 28 mV/ps at mid-rail into 20 fF (typical)

.ends pll_div
