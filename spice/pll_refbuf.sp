* pll_refbuf: Schmitt input and inverter chain for the reference clock

.subckt pll_refbuf vdd vss ref_in ref_clk

* Schmitt input stage
* wide input stack keeps threshold noise low on the slow input edge
xmn1 nmid ref_in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn2 sch_out ref_in nmid vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* pmos stack at twice the nmos width to centre the thresholds on mid-rail
xmp1 pmid ref_in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp2 sch_out ref_in pmid vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* feedback pair sets about 240 mV of hysteresis
xmnf nmid sch_out vdd vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmpf pmid sch_out vss vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* taper to the detector clock
* fanout of about three a stage
xmn3 stage1 sch_out vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp3 stage1 sch_out vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn4 stage2 stage1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp4 stage2 stage1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* last stage sized for a 50 ps rise into the wire and the detector clock
xmn5 ref_clk stage2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp5 ref_clk stage2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

.ends pll_refbuf
