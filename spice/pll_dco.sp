* Prilok DCO: the tuning DAC and the current-starved ring, one drawn block

.subckt pll_dco vdd vss ibias band4 band3 band2 band1 band0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 filter_bypass en ph0 ph1 ph2

* band reference
xref ibias ibias vss vss sg13_lv_nmos w=32u l=3.3u ng=10 ad=10.88p as=10.88p pd=64.68u ps=64.68u $ 5 units, so a unit carries 20 uA

* gate-line filter
* The legs see the reference diode through a corner near 210 kHz at tt, about a tenth of the loop
* bandwidth, which keeps the bias noise around the bandwidth off the ring while the line still
* settles within the acquisition gears. The legs' own gates leak about 8 nA at ff, 1.14 V and
* 105 C, and that current through xfilter is the offset that the line settles to once
* filter_bypass falls. A longer resistor is quieter but leaves the line ramping when the tracking
* gear starts (make dac-settle).
xfilter ibias gline vss rppd w=0.5u l=26u b=0 $ 13.3 kOhm at tt, a time constant near 0.75 us with the caps and the leg gates
xfiltercap0 gline vss cap_cmim w=75u l=75u $ 8.4 pF each, MIM above the legs with no leak of its own
xfiltercap1 gline vss cap_cmim w=75u l=75u
xfiltercap2 gline vss cap_cmim w=75u l=75u
xfiltercap3 gline vss cap_cmim w=75u l=75u
xbypass ibias filter_bypass gline vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ 8 um, because at 2 um the line took 1.2 us to settle within 1% at slow and cold
* The half-width dummy takes back the switch's channel charge when filter_bypass falls. Without it
* idco stepped 0.24% at tt at the release.
xbypassdummy gline bypass_b gline vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xbypassinvp bypass_b filter_bypass vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbypassinvn bypass_b filter_bypass vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* base leg, always on
xbase db gline vss vss sg13_lv_nmos w=32u l=3.3u ng=10 ad=10.88p as=10.88p pd=64.68u ps=64.68u $ 5 units keep the ring running at code 0 and the top code at today's current
xbases idco vdd db vss sg13_lv_nmos w=22.5u l=0.13u ng=5 ad=7.65p as=7.65p pd=45.68u ps=45.68u $ tied on, same drop as the band switches

* band legs
* Series switches rather than steering to a dump node: an idle leg draws nothing, which keeps the
* DAC inside its power share at the high bands.
* The unit is 6.4u/3.3u, four times the area of the first 4.5u/1.17u unit at half its W/L. The legs
* then run at a gm/ID near 8 at tt (9 at ss and -40 C, 6 at ff and 105 C), which cuts their flicker
* and thermal noise and how much of the gate line's noise reaches idco, and they keep about 0.15 V
* above VDsat at the top code at ss, 1.14 V, -40 C.
xband4 dband4 gline vss vss sg13_lv_nmos w=102.4u l=3.3u ng=32 ad=34.82p as=34.82p pd=205.5u ps=205.5u $ 16 units
xbands4 idco band4 dband4 vss sg13_lv_nmos w=72u l=0.13u ng=16 ad=24.48p as=24.48p pd=144.7u ps=144.7u $ drain switch, 4.5 um a unit, small drop against the headroom on idco
xband3 dband3 gline vss vss sg13_lv_nmos w=51.2u l=3.3u ng=16 ad=17.41p as=17.41p pd=103.1u ps=103.1u $ 8 units
xbands3 idco band3 dband3 vss sg13_lv_nmos w=36u l=0.13u ng=8 ad=12.24p as=12.24p pd=72.68u ps=72.68u $ drain switch, 4.5 um a unit, small drop against the headroom on idco
xband2 dband2 gline vss vss sg13_lv_nmos w=25.6u l=3.3u ng=8 ad=8.704p as=8.704p pd=51.88u ps=51.88u $ 4 units
xbands2 idco band2 dband2 vss sg13_lv_nmos w=18u l=0.13u ng=4 ad=6.12p as=6.12p pd=36.68u ps=36.68u $ drain switch, 4.5 um a unit, small drop against the headroom on idco
xband1 dband1 gline vss vss sg13_lv_nmos w=12.8u l=3.3u ng=4 ad=4.352p as=4.352p pd=26.28u ps=26.28u $ 2 units
xbands1 idco band1 dband1 vss sg13_lv_nmos w=9u l=0.13u ng=2 ad=3.06p as=3.06p pd=18.68u ps=18.68u $ drain switch, 4.5 um a unit, small drop against the headroom on idco
xband0 dband0 gline vss vss sg13_lv_nmos w=6.4u l=3.3u ng=2 ad=2.176p as=2.176p pd=13.48u ps=13.48u $ 1 unit
xbands0 idco band0 dband0 vss sg13_lv_nmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u $ drain switch, 4.5 um a unit, small drop against the headroom on idco

* fine reference, two band units into the PMOS fine diode
xfref fgate gline vss vss sg13_lv_nmos w=12.8u l=3.3u ng=4 ad=4.352p as=4.352p pd=26.28u ps=26.28u $ two units halve the fine path's share of the reference's noise
xfdiode fgate fgate vdd vdd sg13_lv_pmos w=64u l=4u ng=64 ad=21.76p as=21.76p pd=128.7u ps=128.7u $ 64 fine units, so a unit still carries a band unit / 32

* regulated common-gate stages
* Each side's amplifier holds its node one PMOS VSG below vdd at a fixed current, whatever the
* code puts through the side, so a leg's drain stays put when it changes sides.
xsumcg fsum sumgate sum sum sg13_lv_pmos w=96u l=0.13u ng=24 ad=32.64p as=32.64p pd=192.7u ps=192.7u $ carries up to the whole fine current, well on its source to keep its VSG low at slow and cold
xsumamp sumgate sum vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 ad=10.88p as=10.88p pd=64.68u ps=64.68u $ weak inversion, VSG well under the legs' own
xsumload sumgate gline vss vss sg13_lv_nmos w=1.3u l=3.3u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u $ a fifth of a band unit in W/L, so it holds its current wherever gline sits
xdumpcg vss dumpgate dump dump sg13_lv_pmos w=96u l=0.13u ng=24 ad=32.64p as=32.64p pd=192.7u ps=192.7u $ matches xsumcg
xdumpamp dumpgate dump vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 ad=10.88p as=10.88p pd=64.68u ps=64.68u $ matches xsumamp
xdumpload dumpgate gline vss vss sg13_lv_nmos w=1.3u l=3.3u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u $ matches xsumload

* switch drivers
* The dump switch takes the fine bit itself and the sum switch its local complement. Each inverter
* is sized with its switch so that every weight changes sides at the same delay. With a minimum
* inverter on every bit, the 255 to 256 carry kicked the phase by 0.37 ps a toggle at tt.
xdrvp8 nfine8 fine8 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xdrvn8 nfine8 fine8 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdrvp7 nfine7 fine7 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdrvn7 nfine7 fine7 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdrvp6 nfine6 fine6 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdrvn6 nfine6 fine6 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrvp5 nfine5 fine5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrvn5 nfine5 fine5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdrvp4 nfine4 fine4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrvn4 nfine4 fine4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdrvp3 nfine3 fine3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrvn3 nfine3 fine3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdrvp2 nfine2 fine2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrvn2 nfine2 fine2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdrvp1 nfine1 fine1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrvn1 nfine1 fine1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdrvp0 nfine0 fine0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrvn0 nfine0 fine0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* fine legs, each steered to the sum or the dump
* The unit is 1u/4u. At 1u/2u the 255 to 256 carry's step had a sigma of half a step over 30
* samples and stood still in one sample at fast.
xfine8 dfine8 fgate vdd vdd sg13_lv_pmos w=256u l=4u ng=256 ad=87.04p as=87.04p pd=512.7u ps=512.7u $ 256 units
xsum8 sum nfine8 dfine8 vdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=10.88p as=10.88p pd=64.68u ps=64.68u
xdump8 dump fine8 dfine8 vdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=10.88p as=10.88p pd=64.68u ps=64.68u
xfine7 dfine7 fgate vdd vdd sg13_lv_pmos w=128u l=4u ng=128 ad=43.52p as=43.52p pd=256.7u ps=256.7u $ 128 units
xsum7 sum nfine7 dfine7 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xdump7 dump fine7 dfine7 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xfine6 dfine6 fgate vdd vdd sg13_lv_pmos w=64u l=4u ng=64 ad=21.76p as=21.76p pd=128.7u ps=128.7u $ 64 units
xsum6 sum nfine6 dfine6 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xdump6 dump fine6 dfine6 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xfine5 dfine5 fgate vdd vdd sg13_lv_pmos w=32u l=4u ng=32 ad=10.88p as=10.88p pd=64.68u ps=64.68u $ 32 units
xsum5 sum nfine5 dfine5 vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdump5 dump fine5 dfine5 vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xfine4 dfine4 fgate vdd vdd sg13_lv_pmos w=16u l=4u ng=16 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ 16 units
xsum4 sum nfine4 dfine4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdump4 dump fine4 dfine4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfine3 dfine3 fgate vdd vdd sg13_lv_pmos w=8u l=4u ng=8 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ 8 units
xsum3 sum nfine3 dfine3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdump3 dump fine3 dfine3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xfine2 dfine2 fgate vdd vdd sg13_lv_pmos w=4u l=4u ng=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 4 units
xsum2 sum nfine2 dfine2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdump2 dump fine2 dfine2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xfine1 dfine1 fgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 2 units
xsum1 sum nfine1 dfine1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdump1 dump fine1 dfine1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xfine0 dfine0 fgate vdd vdd sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 1 unit
xsum0 sum nfine0 dfine0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdump0 dump fine0 dfine0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* fine sum scaled into idco
xfsum fsum fsum vss vss sg13_lv_nmos w=102.4u l=3.3u ng=32 ad=34.82p as=34.82p pd=205.5u ps=205.5u $ 16 band units at 20 uA each with the whole fine current in them
xfout idco fsum vss vss sg13_lv_nmos w=19.2u l=3.3u ng=6 ad=6.528p as=6.528p pd=39.08u ps=39.08u $ 3 of the 16 units set the fine range to three band steps


* rail bias from idco
* The rail mirrors are 0.5 um long, four times the gate area of the first ring's 0.26 um devices at
* the same W/L. A longer L was quieter but settled the rails over tens of cycles after a start.
xdiode idco idco vdd vdd sg13_lv_pmos w=880u l=0.5u ng=110 ad=299.2p as=299.2p pd=1760.7u ps=1760.7u $ gm/ID about 10 at the top code at slow, and idco about 0.69 V there (0.41 V before)
xnmirror vbn idco vdd vdd sg13_lv_pmos w=880u l=0.5u ng=110 ad=299.2p as=299.2p pd=1760.7u ps=1760.7u $ full copy of the diode, so the sink's gate line carries the DAC current
xndiode vbn vbn vss vss sg13_lv_nmos w=272u l=0.5u ng=34 ad=92.48p as=92.48p pd=544.7u ps=544.7u $ gm/ID about 10 at the top code at slow

* shared rails
* One source and one sink serve all three inverters. The oscillation currents of the three stages
* cancel on pv and sv, so the inverters keep their full gain and the ring starts even at the bottom code.
* Both rails have a high output resistance, so their common level sits where the stronger one leaves
* saturation. The sink is made 3% stronger than the source, which moves that level down and shares
* the top code's headroom between the two.
xsource pv idco vdd vdd sg13_lv_pmos w=1892u l=0.5u ng=236 ad=643.3p as=643.3p pd=3784.7u ps=3784.7u $ 2.15 times the diode, the least current that keeps the top code at slow above 1.0 GHz
xsink sv vbn vss vss sg13_lv_nmos w=602.3u l=0.5u ng=75 ad=204.8p as=204.8p pd=1205.3u ps=1205.3u $ 2.2145 times xndiode, 3% above the source
* rail park
* While the ring is stopped, the switches pass the rail current from pv to sv, so the rails stay near
* their running levels and the start kicks idco and vbn far less. With pv at vdd and sv at vss the
* kick took about 20 cycles to settle.
xparkinvp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ logic drive only
xparkinvn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ logic drive only
xparkn pv en_b sv vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ with xparkp, about 0.3 V from pv to sv at the middle bands
xparkp sv en pv vdd sg13_lv_pmos w=16u l=0.13u ng=2 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ twice the NMOS, so both halves conduct alike

* stage 0, held with n0 high while en is low
xip0 n0 n2 pv vdd sg13_lv_pmos w=192u l=0.13u ng=24 ad=65.28p as=65.28p pd=384.7u ps=384.7u $ minimum L, because at 0.26 um the top at slow took a swing that left the rails no headroom
xin0 n0 n2 a0 vss sg13_lv_nmos w=96u l=0.13u ng=12 ad=32.64p as=32.64p pd=192.7u ps=192.7u $ twice the first ring's width, which halves the core's flicker for twice its current
xen0 a0 en sv vss sg13_lv_nmos w=192u l=0.13u ng=24 ad=65.28p as=65.28p pd=384.7u ps=384.7u $ twice the NMOS above it, so the series drop stays small
xpu0 n0 en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ only holds the node, no speed needed
xtn0 ph0 n0 sv vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ on the starved rails, so it trips where the ring does at any current and supply, and ph0 swings from sv to pv
xtp0 ph0 n0 pv vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ twice the NMOS as in the ring, and small because its current comes out of the ring's own source

* stage 1, enable devices tied off for equal loads
xip1 n1 n0 pv vdd sg13_lv_pmos w=192u l=0.13u ng=24 ad=65.28p as=65.28p pd=384.7u ps=384.7u $ minimum L, because at 0.26 um the top at slow took a swing that left the rails no headroom
xin1 n1 n0 a1 vss sg13_lv_nmos w=96u l=0.13u ng=12 ad=32.64p as=32.64p pd=192.7u ps=192.7u $ twice the first ring's width, which halves the core's flicker for twice its current
xen1 a1 vdd sv vss sg13_lv_nmos w=192u l=0.13u ng=24 ad=65.28p as=65.28p pd=384.7u ps=384.7u $ twice the NMOS above it, so the series drop stays small
xpu1 n1 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ only holds the node, no speed needed
xtn1 ph1 n1 sv vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ on the starved rails, so it trips where the ring does at any current and supply, and ph1 swings from sv to pv
xtp1 ph1 n1 pv vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ twice the NMOS as in the ring, and small because its current comes out of the ring's own source

* stage 2, enable devices tied off for equal loads
xip2 n2 n1 pv vdd sg13_lv_pmos w=192u l=0.13u ng=24 ad=65.28p as=65.28p pd=384.7u ps=384.7u $ minimum L, because at 0.26 um the top at slow took a swing that left the rails no headroom
xin2 n2 n1 a2 vss sg13_lv_nmos w=96u l=0.13u ng=12 ad=32.64p as=32.64p pd=192.7u ps=192.7u $ twice the first ring's width, which halves the core's flicker for twice its current
xen2 a2 vdd sv vss sg13_lv_nmos w=192u l=0.13u ng=24 ad=65.28p as=65.28p pd=384.7u ps=384.7u $ twice the NMOS above it, so the series drop stays small
xpu2 n2 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ only holds the node, no speed needed
xtn2 ph2 n2 sv vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ on the starved rails, so it trips where the ring does at any current and supply, and ph2 swings from sv to pv
xtp2 ph2 n2 pv vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ twice the NMOS as in the ring, and small because its current comes out of the ring's own source


.ends pll_dco
