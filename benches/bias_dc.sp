* bias_dc: pll_bias output current, power and power-down leakage

vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd ibias pll_bias

* stand-in for the DAC reference diode, with an estimated wire load
vsense ibias diode 0
xdiode diode diode 0 0 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
cw_ibias ibias 0 10f

.control
op
let ibias_ua = i(vsense)*1e6
let power_uw = -i(vdd)*v(vdd)*1e6
print ibias_ua power_uw

alter vpd dc = $&v(vdd)
op
let ibias_off_na = i(vsense)*1e9
print ibias_off_na
.endc
.end
