* Prilok ring DCO: three inverters on current-starved shared rails, with a tap inverter on every node

.subckt pll_ring vdd vss idco en ph0 ph1 ph2

* rail bias from idco
xdiode idco idco vdd vdd sg13_lv_pmos w=48u l=0.26u ng=12 ad=16.32p as=16.32p pd=96.68u ps=96.68u $ VSG about 0.7 V at the top code at slow (pmos L 0.26 table)
xnmirror vbn idco vdd vdd sg13_lv_pmos w=48u l=0.26u ng=12 ad=16.32p as=16.32p pd=96.68u ps=96.68u $ full copy of the diode, because at a quarter copy the sink's gain of 8 made this branch the ring's largest noise source
xndiode vbn vbn vss vss sg13_lv_nmos w=24u l=0.26u ng=8 ad=8.16p as=8.16p pd=48.68u ps=48.68u $ carries the DAC current, half the sink at the same L

* shared rails
* One source and one sink serve all three inverters. The oscillation currents of the three stages
* cancel on pv and sv, so the inverters keep their full gain and the ring starts even at the bottom code.
xsource pv idco vdd vdd sg13_lv_pmos w=96u l=0.26u ng=24 ad=32.64p as=32.64p pd=192.7u ps=192.7u $ twice the diode at 2L, since a longer L moved the fixed-code drift past 1% at slow and -40 C
xsink sv vbn vss vss sg13_lv_nmos w=48u l=0.26u ng=16 ad=16.32p as=16.32p pd=96.68u ps=96.68u $ matches the source, twice the vbn diode

* stage 0, held with n0 high while en is low
xip0 n0 n2 pv vdd sg13_lv_pmos w=96u l=0.13u ng=12 ad=32.64p as=32.64p pd=192.7u ps=192.7u $ minimum L, a 2L core topped out near 1.1 GHz at slow
xin0 n0 n2 a0 vss sg13_lv_nmos w=48u l=0.13u ng=6 ad=16.32p as=16.32p pd=96.68u ps=96.68u $ width sets the node charge, so 800 MHz takes about 0.7 mA of ring current
xen0 a0 en sv vss sg13_lv_nmos w=48u l=0.13u ng=6 ad=16.32p as=16.32p pd=96.68u ps=96.68u $ as wide as the NMOS above it, so the series drop stays small
xpu0 n0 en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ only holds the node, no speed needed
xtn0 ph0 n0 sv vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ on the starved rails, so it trips where the ring does at any current and supply, and ph0 swings from sv to pv
xtp0 ph0 n0 pv vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ twice the NMOS as in the ring, and small because its current comes out of the ring's own source

* stage 1, enable devices tied off for equal loads
xip1 n1 n0 pv vdd sg13_lv_pmos w=96u l=0.13u ng=12 ad=32.64p as=32.64p pd=192.7u ps=192.7u $ minimum L, a 2L core topped out near 1.1 GHz at slow
xin1 n1 n0 a1 vss sg13_lv_nmos w=48u l=0.13u ng=6 ad=16.32p as=16.32p pd=96.68u ps=96.68u $ width sets the node charge, so 800 MHz takes about 0.7 mA of ring current
xen1 a1 vdd sv vss sg13_lv_nmos w=48u l=0.13u ng=6 ad=16.32p as=16.32p pd=96.68u ps=96.68u $ as wide as the NMOS above it, so the series drop stays small
xpu1 n1 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ only holds the node, no speed needed
xtn1 ph1 n1 sv vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ on the starved rails, so it trips where the ring does at any current and supply, and ph1 swings from sv to pv
xtp1 ph1 n1 pv vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ twice the NMOS as in the ring, and small because its current comes out of the ring's own source

* stage 2, enable devices tied off for equal loads
xip2 n2 n1 pv vdd sg13_lv_pmos w=96u l=0.13u ng=12 ad=32.64p as=32.64p pd=192.7u ps=192.7u $ minimum L, a 2L core topped out near 1.1 GHz at slow
xin2 n2 n1 a2 vss sg13_lv_nmos w=48u l=0.13u ng=6 ad=16.32p as=16.32p pd=96.68u ps=96.68u $ width sets the node charge, so 800 MHz takes about 0.7 mA of ring current
xen2 a2 vdd sv vss sg13_lv_nmos w=48u l=0.13u ng=6 ad=16.32p as=16.32p pd=96.68u ps=96.68u $ as wide as the NMOS above it, so the series drop stays small
xpu2 n2 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ only holds the node, no speed needed
xtn2 ph2 n2 sv vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ on the starved rails, so it trips where the ring does at any current and supply, and ph2 swings from sv to pv
xtp2 ph2 n2 pv vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ twice the NMOS as in the ring, and small because its current comes out of the ring's own source

.ends pll_ring
