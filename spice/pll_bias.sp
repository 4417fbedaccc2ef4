* pll_bias: beta-multiplier and VGS/R current reference, 100 uA out of ibias

.subckt pll_bias vdd vss pd ibias

* power-down inverter
xmpi pd_b pd vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ logic drive only
xmni pd_b pd vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ logic drive only

* beta multiplier
* Every PMOS unit is 4u/2u. With 8u/4u units the gate load on beta_p and ctat_p took 0.25 to 0.36 us to settle.
xmp1 beta_p beta_p vdd vdd sg13_lv_pmos w=4u l=2u m=3 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ gm/ID about 7.5 at 5 uA a unit (pmos L 1 table at equal W/L)
xmp2 beta_n beta_p vdd vdd sg13_lv_pmos w=4u l=2u m=3 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ matches xmp1
xmn1 beta_n beta_n vss vss sg13_lv_nmos w=6u l=4u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ gm/ID about 9 at 15 uA, long L for flicker
xmn2 beta_p beta_n degen vss sg13_lv_nmos w=6u l=4u m=4 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ K = 4 against xmn1
xr1 degen vss vss rppd w=2u l=59.2u b=0

* VGS over R branch
* xma holds ctat_sense at its own VGS, which falls by about 0.55 mV/K, so the current in xr2 falls with temperature.
xmpy ctat_drive beta_p vdd vdd sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 5 uA bias for xma, one core unit
xma ctat_drive ctat_sense vss vss sg13_lv_nmos w=10u l=1u m=2 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ weak inversion for a steep VGS slope over temperature
xmb ctat_p ctat_drive ctat_sense vss sg13_lv_nmos w=10u l=1u m=2 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ follower, wide for headroom on ctat_drive
xr2 ctat_sense vss vss rppd w=2u l=126.5u b=0
xmpc ctat_p ctat_p vdd vdd sg13_lv_pmos w=4u l=2u m=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ gm/ID about 7 at 13 uA, same unit as the core
* CTAT loop compensation, about 75 fF
xcc ctat_drive vss cap_cmim w=7u l=7u

* output sum
* The sum falls about 0.17% a kelvin, which cancels the ring's own rise at a fixed code, because the
* DCO's frequency follows this current almost in proportion. Three core units against thirteen CTAT
* units and the lengths of xr1 and xr2 were set together for the least drift at every corner, and
* the resistors were trimmed for the ring on 0.5 um rails. A steeper fall costs the top of the DCO
* range at slow and 105 C, so retune them together if either branch changes.
xmo1 ibias beta_p vdd vdd sg13_lv_pmos w=4u l=2u m=3 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ same unit as xmp1 for matching
xmo2 ibias ctat_p vdd vdd sg13_lv_pmos w=4u l=2u m=13 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ same unit as xmpc for matching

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
