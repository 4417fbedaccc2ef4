* pll_bbpd: StrongARM bang-bang detector with an SR latch

.subckt pll_bbpd vdd vss ref_clk fb_clk early early_b

* matched input chains
* The latch compares buffered fb_clk with buffered ref_clk, not with a fixed level, so the
* offset is the difference of two like delays. Near balance both inputs rise together and the
* first to pass the pair's threshold wins.
xmrn1 ref_n ref_clk vss vss sg13_lv_nmos w=4u l=0.2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as wide as the pmos, so the delay hardly follows the pin's edge rate
xmrp1 ref_n ref_clk vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmrn2 ref_d ref_n vss vss sg13_lv_nmos w=4u l=0.2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmrp2 ref_d ref_n vdd vdd sg13_lv_pmos w=8u l=0.2u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u $ 0.2u against the fixed length spread, the largest share of the sigma
xmfn1 fb_n fb_clk vss vss sg13_lv_nmos w=4u l=0.2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfp1 fb_n fb_clk vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfn2 fb_d fb_n vss vss sg13_lv_nmos w=4u l=0.2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfp2 fb_d fb_n vdd vdd sg13_lv_pmos w=8u l=0.2u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u

* latch clock buffer
* Both stages are skewed towards the rising ck_int, so ck_int crosses mid-rail 18 ps (fast) to
* 34 ps (slow) before the inputs do. A tail that comes after both inputs have settled sees no
* difference, and the latch's own mismatch decides.
xmck_n1 ck_n ref_clk vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u $ low threshold
xmck_p1 ck_n ref_clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmck_n2 ck_int ck_n vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmck_p2a ck_int ck_n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.7u ps=24.7u $ high threshold, two fingers
xmck_p2b ck_int ck_n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.7u ps=24.7u

* StrongARM latch
xmtail tail ck_int vss vss sg13_lv_nmos w=10u l=0.13u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ wide tail for fast regeneration
xmin_fb diff_a fb_d tail vss sg13_lv_nmos w=6u l=0.2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ matched pair, 0.2u for the fixed length spread
xmin_ref diff_b ref_d tail vss sg13_lv_nmos w=6u l=0.2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ matched pair, ref side
xmln_a out_a out_b diff_a vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ regeneration against the output load
xmln_b out_b out_a diff_b vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ regeneration against the output load
xmlp_a out_a out_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ regeneration against the output load
xmlp_b out_b out_a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ regeneration against the output load
xmpre_a out_a ck_int vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ resets within the low half-cycle
xmpre_b out_b ck_int vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ resets within the low half-cycle

* output isolation
* The first inverters switch low so that the common droop of both outputs can't set the latch.
xmia_n set_a out_a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ low threshold
xmia_p set_a out_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 0.5u was too slow to set at slow
xmib_n set_b out_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ low threshold
xmib_p set_b out_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 0.5u was too slow to set at slow
xmja_n set_an set_a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ balanced into the latch
xmja_p set_an set_a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ balanced into the latch
xmjb_n set_bn set_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ balanced into the latch
xmjb_p set_bn set_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ balanced into the latch

* NAND SR latch, set by out_a
xmsa_n1 hold_q set_an sr_na vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit, holds for one reference cycle
xmsa_n2 sr_na hold_qb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ double, pulls hold_q low at power-up
xmsa_p1 hold_q set_an vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit
xmsa_p2 hold_q hold_qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit
xmsb_n1 hold_qb set_bn sr_nb vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit
xmsb_n2 sr_nb hold_q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit
xmsb_p1 hold_qb set_bn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit
xmsb_p2 hold_qb hold_q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit
* We add a strong extra pull-up on hold_qb so that the latch powers up with early low, both from
* a supply ramp and in the simulator's operating point. A half-width one still let mismatch
* samples start with early high.
xmsb_p3 hold_qb hold_q vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 4x, at 2u and 3u a slow sample still started high

* output drivers
* Both outputs are taken from hold_q, so an early decision reaches the pin without waiting for
* hold_qb, which the power-up pull-up makes slow to fall.
xmd_n hold_qd hold_q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit, light load on hold_q
xmd_p hold_qd hold_q vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ unit, light load on hold_q
xmo_n1 early hold_qd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ flop and wire load, equal edges
xmo_p1 early hold_qd vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ flop and wire load, equal edges
xmo_n2 early_b hold_q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ flop and wire load, equal edges
xmo_p2 early_b hold_q vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ flop and wire load, equal edges

.ends pll_bbpd
