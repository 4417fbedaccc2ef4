* bias_dc: pll_bias output current, noise, start-up, power and power-down leakage

vdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
xbias vdd 0 pd ibias pll_bias

* stand-in for the DAC reference diode, with an estimated wire load
vsense ibias diode 0
xdiode diode diode 0 0 sg13_lv_nmos w=32u l=3.3u ng=10 ad=10.88p as=10.88p pd=64.68u ps=64.68u
cw_ibias ibias 0 10f

* noise sense
hsense sense 0 vsense 1
vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1k

.control
* start-up from pd falling at 20 ns, and the power-down leakage at the start
tran 0.2n 1.52u 0 0.5n
let ib = i(vsense)
let ibias_off_na = ib[0]*1e9
meas tran ifinal avg ib from=1.4u to=1.52u
let outside = abs(ib/ifinal - 1) gt 0.01
let settle_ns = (vecmax(outside*time) - 20.1e-9)*1e9
print ibias_off_na settle_ns
destroy all

* operating point and the output current's noise into the diode
alter vpd pwl = [ 0 0 1 0 ]
op
let ibias_ua = i(vsense)*1e6
let power_uw = -i(vdd)*v(vdd)*1e6
print ibias_ua power_uw
noise v(sense) vnoise_in dec 1 1k 10meg
setplot noise1
let noise_10k_pa = onoise_spectrum[1]*1e12
let noise_100k_pa = onoise_spectrum[2]*1e12
let noise_1m_pa = onoise_spectrum[3]*1e12
print noise_10k_pa noise_100k_pa noise_1m_pa
destroy all

* The output falls with temperature by design, so each temperature is stepped at this corner's
* process and supply, and compared with 27 C.
option temp=27
op
let ibias_27_ua = i(vsense)*1e6
set ibias_27 = "$&ibias_27_ua"
print ibias_27_ua
option temp=-40
op
let ibias_cold_pct = 100*(i(vsense)*1e6/$ibias_27 - 1)
print ibias_cold_pct
option temp=105
op
let ibias_hot_pct = 100*(i(vsense)*1e6/$ibias_27 - 1)
print ibias_hot_pct
.endc
.end
