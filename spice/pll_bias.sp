* pll_bias: beta-multiplier and VGS/R current reference, 100 uA out of ibias

.subckt pll_bias vdd vss pd ibias

* power-down inverter
xmpi pd_b pd vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ logic drive only
xmni pd_b pd vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ logic drive only

* beta multiplier
* The core's noise reaches ibias through xmo1 and through xma's bias, about 25 uA of weight in
* all, so it runs at 35 uA a branch with PMOS at gm/ID near 6. Larger PMOS units (8u/6u) cut
* its flicker further but left the core creeping for 0.3 to 0.5 us after start at 105 C.
xmp1 beta_p beta_p vdd vdd sg13_lv_pmos w=6u l=4u m=6 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ 5.8 uA a unit, gm/ID about 6
xmp2 beta_n beta_p vdd vdd sg13_lv_pmos w=6u l=4u m=6 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ matches xmp1
xmn1 beta_n beta_n vss vss sg13_lv_nmos w=6u l=4u m=3 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ gm/ID about 9 at 35 uA
xmn2 beta_p beta_n degen vss sg13_lv_nmos w=6u l=4u m=12 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ K = 4 against xmn1
xr1 degen vss vss rppd w=2u l=24u b=0

* VGS over R branch
* xma holds ctat_sense at its own VGS, which falls with temperature, so the current in xr2 falls.
* xmb's current goes out through a 1:1 mirror. A gain in that mirror multiplies the noise of
* xmpc and xr2 into ibias, and was the bias's largest noise source at 2:13.
xmpy ctat_drive beta_p vdd vdd sg13_lv_pmos w=6u l=4u m=5 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ 29 uA into xma, which more than halves xma's own noise against 5 uA
xma ctat_drive ctat_sense vss vss sg13_lv_nmos w=10u l=2u m=8 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ weak inversion for a steep VGS slope, area for flicker
xmb ctat_p ctat_drive ctat_sense vss sg13_lv_nmos w=10u l=1u m=10 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ follower, wide to keep its VDsat under the 0.12 V left at ss, 1.14 V, -40 C
xr2 ctat_sense vss vss rppd w=4u l=37u b=0
xmpc ctat_p ctat_p vdd vdd sg13_lv_pmos w=8u l=5u m=14 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ gm/ID about 6 at 95 uA, as long as ctat_p's headroom allows
* CTAT loop compensation, about 75 fF
xcc ctat_drive vss cap_cmim w=7u l=7u

* output sum
* The sum falls about 0.15% a kelvin, which cancels the ring's own rise at a fixed code, because the
* DCO's frequency follows this current almost in proportion. One core unit against the VGS-over-R
* current, the units of xmpy against xma and the lengths of xr1 and xr2 set the slope, and xr2
* then resets the total. A micron of xr1 moves the DCO's drift by about half a percent at each end, in
* opposite directions. The drift bends upward at both ends at fast whatever the mix, so the slope
* is set to share that between -40 and 105 C. A steeper fall costs the top of the DCO range at
* slow and 105 C, so retune them together if either branch changes.
xmo1 ibias beta_p vdd vdd sg13_lv_pmos w=6u l=4u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ same unit as xmp1 for matching
xmo2 ibias ctat_p vdd vdd sg13_lv_pmos w=8u l=5u m=14 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ matches xmpc

* start-up
xmps start pd vdd vdd sg13_lv_pmos w=0.3u l=8u ad=0.1p as=0.1p pd=1.28u ps=1.28u $ weak pull-up, well under 1 uA
xmnk start beta_n vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ overpowers xmps once the core runs
xmns beta_p start vss vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ kick into the PMOS diode, long L to limit the overshoot

* power down
xmnd1 start pd vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ switch
xmnd2 beta_n pd vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ switch
xmnd3 ctat_drive pd vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ switch
xmpd1 beta_p pd_b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ switch
xmpd2 ctat_p pd_b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ switch
.ends pll_bias
