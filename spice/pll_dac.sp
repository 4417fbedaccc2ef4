* Prilok tuning DAC: binary NMOS band legs and a PMOS fine DAC scaled into idco

.subckt pll_dac vdd vss ibias band4 band3 band2 band1 band0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 filter_bypass idco

* band reference
xref ibias ibias vss vss sg13_lv_nmos w=10u l=0.52u ng=5 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ 5 units, so a unit carries 20 uA

* base leg, always on
xbase db ibias vss vss sg13_lv_nmos w=12u l=0.52u ng=6 ad=4.08p as=4.08p pd=24.68u ps=24.68u $ 6 units keep the ring running at code 0
xbases idco vdd db vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=4.08p as=4.08p pd=24.68u ps=24.68u $ tied on, same drop as the band switches

* band legs
* Series switches rather than steering to a dump node: an idle leg draws nothing, which keeps the
* DAC inside its power share at the high bands.
xband4 dband4 ibias vss vss sg13_lv_nmos w=32u l=0.52u ng=16 ad=10.88p as=10.88p pd=64.68u ps=64.68u $ 16 units
xbands4 idco band4 dband4 vss sg13_lv_nmos w=32u l=0.13u ng=16 ad=10.88p as=10.88p pd=64.68u ps=64.68u $ drain switch as wide as its leg, small drop against the headroom on idco
xband3 dband3 ibias vss vss sg13_lv_nmos w=16u l=0.52u ng=8 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ 8 units
xbands3 idco band3 dband3 vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ drain switch as wide as its leg, small drop against the headroom on idco
xband2 dband2 ibias vss vss sg13_lv_nmos w=8u l=0.52u ng=4 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ 4 units
xbands2 idco band2 dband2 vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ drain switch as wide as its leg, small drop against the headroom on idco
xband1 dband1 ibias vss vss sg13_lv_nmos w=4u l=0.52u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2 units
xbands1 idco band1 dband1 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ drain switch as wide as its leg, small drop against the headroom on idco
xband0 dband0 ibias vss vss sg13_lv_nmos w=2u l=0.52u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 2u/0.52u, gm/ID about 10 at 20 uA (nmos L 0.5 table), sigma 4% a unit
xbands0 idco band0 dband0 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drain switch as wide as its leg, small drop against the headroom on idco

* fine reference, one band unit into the PMOS fine diode
xfref fgate ibias vss vss sg13_lv_nmos w=2u l=0.52u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ one band unit
xfdiode fgate fgate vdd vdd sg13_lv_pmos w=16u l=1u ng=16 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ 16 fine units, so a unit carries a band unit / 16

* fine legs into the fine sum
xfine8 dfine8 fgate vdd vdd sg13_lv_pmos w=256u l=1u ng=256 ad=87.04p as=87.04p pd=512.7u ps=512.7u $ 256 units
xfines8 dfine8 fine8 fsum vss sg13_lv_nmos w=32u l=0.13u ng=1 ad=10.88p as=10.88p pd=64.68u ps=64.68u $ drain switch, width follows the leg current
xfine7 dfine7 fgate vdd vdd sg13_lv_pmos w=128u l=1u ng=128 ad=43.52p as=43.52p pd=256.7u ps=256.7u $ 128 units
xfines7 dfine7 fine7 fsum vss sg13_lv_nmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ drain switch, width follows the leg current
xfine6 dfine6 fgate vdd vdd sg13_lv_pmos w=64u l=1u ng=64 ad=21.76p as=21.76p pd=128.7u ps=128.7u $ 64 units
xfines6 dfine6 fine6 fsum vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ drain switch, width follows the leg current
xfine5 dfine5 fgate vdd vdd sg13_lv_pmos w=32u l=1u ng=32 ad=10.88p as=10.88p pd=64.68u ps=64.68u $ 32 units
xfines5 dfine5 fine5 fsum vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ drain switch, width follows the leg current
xfine4 dfine4 fgate vdd vdd sg13_lv_pmos w=16u l=1u ng=16 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ 16 units
xfines4 dfine4 fine4 fsum vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drain switch, width follows the leg current
xfine3 dfine3 fgate vdd vdd sg13_lv_pmos w=8u l=1u ng=8 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ 8 units
xfines3 dfine3 fine3 fsum vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drain switch, width follows the leg current
xfine2 dfine2 fgate vdd vdd sg13_lv_pmos w=4u l=1u ng=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 4 units
xfines2 dfine2 fine2 fsum vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drain switch, width follows the leg current
xfine1 dfine1 fgate vdd vdd sg13_lv_pmos w=2u l=1u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 2 units
xfines1 dfine1 fine1 fsum vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drain switch, width follows the leg current
xfine0 dfine0 fgate vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 1u/1u at 1.25 uA, gm/ID about 10, sigma 1.9% a unit (pmos tables)
xfines0 dfine0 fine0 fsum vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drain switch, width follows the leg current

* fine sum scaled into idco
xfsum fsum fsum vss vss sg13_lv_nmos w=32u l=0.52u ng=16 ad=10.88p as=10.88p pd=64.68u ps=64.68u $ 16 outputs wide, VGS near 0.6 V at full scale
xfout idco fsum vss vss sg13_lv_nmos w=2u l=0.52u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 4L against the VDS gap to the diode

.ends pll_dac
