* Prilok DAC settling: the gate line and the DCO frequency after filter_bypass falls

* supplies
vdco vdd_dco 0 {vdd}
vbias vdd_bias 0 {vdd}
vlogic vdd_logic 0 {vdd}
vss vss 0 0

* bias, DAC and ring
xbias vdd_bias vss pd ibias pll_bias
xdco vdd_dco vss ibias band4 band3 band2 band1 band0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 filter_bypass en ph0 ph1 ph2 pll_dco

* wire loads, estimated as in the analog top
cw_ibias ibias vss 10f
cw_ph0 ph0 vss 5f
cw_ph1 ph1 vss 5f
cw_ph2 ph2 vss 5f

* next stages
xload0 load0 ph0 vdd_logic vss sg13g2_inv_2
xload1 load1 ph1 vdd_logic vss sg13g2_inv_1

* power-down and enable from kit inverters
* The ring is stopped for the settling run and started for the gain runs.
vpd_bias pd_bias_in 0 {vdd}
xpd_bias pd pd_bias_in vdd_logic vss sg13g2_inv_1
vpd_ring pd_ring_in 0 {vdd}
xpd_ring en pd_ring_in vdd_logic vss sg13g2_inv_1

* filter_bypass falls at 0.2 us, as when the loop closes
vbypass bypass_in 0 pwl(0 0 0.2u 0 0.2001u {vdd})
xdrive_bypass filter_bypass bypass_in vdd_logic vss sg13g2_inv_1

* gate-line probe, open in the settling run
* A small current into the gate line moves it by the current times the filter resistor. Two ring
* runs with and without it give the frequency's slope against the gate line's voltage.
iprobe vss xdco.gline dc 0

* band 8, fine 256, near 800 MHz at tt, each bit through a kit inverter
vband_high band_high_in 0 0
vband_low band_low_in 0 {vdd}
xdrive_b4 band4 band_low_in vdd_logic vss sg13g2_inv_1
xdrive_b3 band3 band_high_in vdd_logic vss sg13g2_inv_1
xdrive_b2 band2 band_low_in vdd_logic vss sg13g2_inv_1
xdrive_b1 band1 band_low_in vdd_logic vss sg13g2_inv_1
xdrive_b0 band0 band_low_in vdd_logic vss sg13g2_inv_1
xdrive_f8 fine8 band_high_in vdd_logic vss sg13g2_inv_1
xdrive_f7 fine7 band_low_in vdd_logic vss sg13g2_inv_1
xdrive_f6 fine6 band_low_in vdd_logic vss sg13g2_inv_1
xdrive_f5 fine5 band_low_in vdd_logic vss sg13g2_inv_1
xdrive_f4 fine4 band_low_in vdd_logic vss sg13g2_inv_1
xdrive_f3 fine3 band_low_in vdd_logic vss sg13g2_inv_1
xdrive_f2 fine2 band_low_in vdd_logic vss sg13g2_inv_1
xdrive_f1 fine1 band_low_in vdd_logic vss sg13g2_inv_1
xdrive_f0 fine0 band_low_in vdd_logic vss sg13g2_inv_1

.control
option method=trap
let vh = @vlogic[dc]
let vmid = vh/2

* Tracking starts 2.5 to 3 us after the release. The limit is a quarter of the tracking
* integral step at ratio 8, 80 Hz times N a reference cycle.
let trelease = 0.2e-6
let tcycle = 10e-9
let limit = 80*8/4

* settling run, ring stopped
* The ramp is a few nV a cycle on a line near 0.45 V, so the run is solved far below the default
* tolerances, and each slope is taken over 100 ns.
option reltol=1e-7 vntol=1e-12 abstol=1e-15
tran 2n 3.2u 0 5n
meas tran vg_hold find v(xdco.gline) at=0.19u
meas tran vibias find v(ibias) at=3.19u
let gdev = v(xdco.gline) - vg_hold
let tfirst = trelease + 2.5e-6
let tlast = trelease + 3.0e-6
let tb = tfirst + 100e-9
let td = tlast - 100e-9
meas tran vg_a find gdev at=$&tfirst
meas tran vg_b find gdev at=$&tb
meas tran vg_c find gdev at=$&tlast
meas tran vg_d find gdev at=$&td
meas tran vg_end find gdev at=3.19u
let ramp_2p5 = (vg_b - vg_a)/100e-9
let ramp_3p0 = (vg_c - vg_d)/100e-9
let offset = vg_end + vg_hold - vibias
let step = vg_end
set ramp_2p5 = "$&ramp_2p5"
set ramp_3p0 = "$&ramp_3p0"
set offset = "$&offset"
set step = "$&step"
destroy all

* DCO gain against the gate line, ring running with the filter in
option reltol=1e-4
alter vpd_ring dc = 0
alter vbypass pwl = [ 0 0 1n 0 ]
foreach probe 0 1
  if $probe = 1
    alter iprobe dc = 100n
  end
  op
  let vgline = v(xdco.gline)
  set vgline_$probe = "$&vgline"
  destroy all
  alter vpd_ring pwl = [ 0 $&vh 0.1n $&vh 0.15n 0 ]
  tran 12.5p 24n 0 12.5p
  meas tran trise1 when v(ph0)=$&vmid rise=4
  meas tran trise9 when v(ph0)=$&vmid rise=12
  let freq = 8/(trise9 - trise1)
  set freq_$probe = "$&freq"
  destroy all
  alter vpd_ring dc = 0
end
let gain = ($freq_1 - $freq_0)/($vgline_1 - $vgline_0)

let dco_2p5 = $ramp_2p5*gain*tcycle
let dco_3p0 = $ramp_3p0*gain*tcycle
let mhz = $freq_0/1e6
let gain_mhz = gain*1e-9
let offset_uv = $offset*1e6
let step_uv = $step*1e6
echo dco_mhz = $&mhz
echo dco_gain_mhz_per_mv = $&gain_mhz
echo gline_offset_uv = $&offset_uv
echo gline_step_uv = $&step_uv
let nv_2p5 = $ramp_2p5*tcycle*1e9
let nv_3p0 = $ramp_3p0*tcycle*1e9
echo gline_ramp_nv_per_cycle_2p5us = $&nv_2p5
echo gline_ramp_nv_per_cycle_3us = $&nv_3p0
echo dco_ramp_hz_per_cycle_2p5us = $&dco_2p5
echo dco_ramp_hz_per_cycle_3us = $&dco_3p0
echo ramp_limit_hz_per_cycle = $&limit
.endc
.end
