* pll_bbpd: StrongARM bang-bang detector with an SR latch

.subckt pll_bbpd vdd vss ref_clk fb_clk early early_b

* mid-rail reference
* about 30 kohm each, so the divider draws 20 uA
xrtop vdd vref vss rppd w=0.5u l=58u b=0
xrbot vref vss vss rppd w=0.5u l=58u b=0
* split decoupling keeps vref at half of vdd through supply steps and holds it against kickback
xcup vdd vref cap_cmim w=8u l=8u
xcdown vref vss cap_cmim w=8u l=8u

* feedback clock buffer
* We buffer fb_clk so that the latch sees the same sharp edge whatever drives the pin. The
* buffer delay cancels the latch's aperture delay, and its first pull-down is starved from
* vref so that both delays scale alike over the corners.
* wide pull-down with 2x length, its delay spread is area-independent otherwise
xmfb_n1 fb_n fb_clk fb_s vss sg13_lv_nmos w=8u l=0.26u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* starver sized so the vref-biased share of the delay tracks the aperture
xmfb_s fb_s vref vss vss sg13_lv_nmos w=80u l=0.26u ng=1 ad=27.2p as=27.2p pd=160.68u ps=160.68u
* pull-up sets the input threshold near mid-rail
xmfb_p1 fb_n fb_clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* falling edge of fb_int is not sampled, minimum drive
xmfb_n2 fb_int fb_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* drives the sampled rising edge, 2x length for delay matching
xmfb_p2 fb_int fb_n vdd vdd sg13_lv_pmos w=6u l=0.26u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* StrongARM latch
* tail sets the aperture delay, 2x length because its mismatch moves the offset directly
xmtail tail ref_clk vss vss sg13_lv_nmos w=6.5u l=0.26u ng=1 ad=2.21p as=2.21p pd=13.68u ps=13.68u
* full-swing side, its mismatch barely shows at the sharp internal edge
xmin_fb diff_a fb_int tail vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* vref side runs near threshold and sets the race, so it is large and long for matching
xmin_ref diff_b vref tail vss sg13_lv_nmos w=48u l=0.26u ng=1 ad=16.32p as=16.32p pd=96.68u ps=96.68u
* cross-coupled pair at 2 um, since at 0.5 um its mismatch showed in the offset
xmln_a out_a out_b diff_a vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmln_b out_b out_a diff_b vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* small pull-ups keep the output nodes light for regeneration
xmlp_a out_a out_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmlp_b out_b out_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* precharge at minimum size, the outputs have the whole low half-cycle to reset
xmpre_a out_a ref_clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpre_b out_b ref_clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* The diff nodes are left to precharge through the cross-coupled pair to vdd less a threshold,
* which shortens the integration and so the aperture delay.

* NAND SR latch, set by out_a
* unit devices, the latch only needs to hold for one reference cycle
xmsa_n1 hold_q out_a sr_na vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsa_n2 sr_na hold_qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsa_p1 hold_q out_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsa_p2 hold_q hold_qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsb_n1 hold_qb out_b sr_nb vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsb_n2 sr_nb hold_q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsb_p1 hold_qb out_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsb_p2 hold_qb hold_q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* output drivers
* inverters isolate the latch from the flop and wire load, balanced for equal edges
xmo_n1 early hold_qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmo_p1 early hold_qb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmo_n2 early_b hold_q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmo_p2 early_b hold_q vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

.ends pll_bbpd
