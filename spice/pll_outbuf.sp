* pll_outbuf: AC-coupled self-biased inverter and taper into the PHY clock load

.subckt pll_outbuf vdd vss in clk_out

* input coupling
* ph0 swings only between the ring's rails, about 0.3 to 0.9 V, and its centre moves with the
* code and with mismatch. About 100 fF and 31 kohm centre it on the first stage's trip point.
* A shorter time constant settles faster after a change of code, but at 1 ns the gate sagged
* back to the trip point within a half period at slow and the first stage no longer switched
* rail to rail.
xcc in gate cap_cmim w=8u l=8u
xrf stage1 gate vss rppd w=0.5u l=60u b=0

* self-biased first stage
* The resistor holds the gate at the average of the stage's own output, so ph0 is sliced
* near the middle of its swing whatever its DC level. Note that with the ring stopped the
* gate sits at the trip point and the whole chain draws crossover current.
xmn1 stage1 gate vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ fanout 3 into stage 2
xmp1 stage1 gate vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 2:1 for equal edges

* taper
xmn2 stage2 stage1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ fanout 3
xmp2 stage2 stage1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ fanout 3
xmn3 clk_out stage2 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ 20-80% edges of 48 ps into 110 fF (typical)
xmp3 clk_out stage2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ 20-80% edges of 48 ps into 110 fF (typical)

.ends pll_outbuf
