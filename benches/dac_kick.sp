* Prilok DAC kick: DCO phase with the fine code toggled every reference cycle, against the static codes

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

* power-down, enable and bypass from kit inverters
vpd_bias pd_bias_in 0 {vdd}
xpd_bias pd pd_bias_in vdd_logic vss sg13g2_inv_1
vpd_ring pd_ring_in 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0)
xpd_ring en pd_ring_in vdd_logic vss sg13g2_inv_1
vbypass bypass_in 0 {vdd}
xdrive_bypass filter_bypass bypass_in vdd_logic vss sg13g2_inv_1

* band 8, near 800 MHz at tt
vband_high band_high_in 0 0
vband_low band_low_in 0 {vdd}
xdrive_b4 band4 band_low_in vdd_logic vss sg13g2_inv_1
xdrive_b3 band3 band_high_in vdd_logic vss sg13g2_inv_1
xdrive_b2 band2 band_low_in vdd_logic vss sg13g2_inv_1
xdrive_b1 band1 band_low_in vdd_logic vss sg13g2_inv_1
xdrive_b0 band0 band_low_in vdd_logic vss sg13g2_inv_1

* fine bits through kit inverters, so each source holds the complement of its bit
vcode_f8 code_f8 0 pulse(0 0 10n 50p 50p 9.95n 20n)
vcode_f7 code_f7 0 pulse(0 0 10n 50p 50p 9.95n 20n)
vcode_f6 code_f6 0 pulse(0 0 10n 50p 50p 9.95n 20n)
vcode_f5 code_f5 0 pulse(0 0 10n 50p 50p 9.95n 20n)
vcode_f4 code_f4 0 pulse(0 0 10n 50p 50p 9.95n 20n)
vcode_f3 code_f3 0 pulse(0 0 10n 50p 50p 9.95n 20n)
vcode_f2 code_f2 0 pulse(0 0 10n 50p 50p 9.95n 20n)
vcode_f1 code_f1 0 pulse(0 0 10n 50p 50p 9.95n 20n)
vcode_f0 code_f0 0 pulse(0 0 10n 50p 50p 9.95n 20n)
xdrive_f8 fine8 code_f8 vdd_logic vss sg13g2_inv_1
xdrive_f7 fine7 code_f7 vdd_logic vss sg13g2_inv_1
xdrive_f6 fine6 code_f6 vdd_logic vss sg13g2_inv_1
xdrive_f5 fine5 code_f5 vdd_logic vss sg13g2_inv_1
xdrive_f4 fine4 code_f4 vdd_logic vss sg13g2_inv_1
xdrive_f3 fine3 code_f3 vdd_logic vss sg13g2_inv_1
xdrive_f2 fine2 code_f2 vdd_logic vss sg13g2_inv_1
xdrive_f1 fine1 code_f1 vdd_logic vss sg13g2_inv_1
xdrive_f0 fine0 code_f0 vdd_logic vss sg13g2_inv_1

.control
option method=trap
let vh = @vlogic[dc]
let vmid = vh/2

* Each carry runs three times from the same start: static at the lower code, static at the upper
* code, and toggled at every 10 ns reference edge from 10 to 80 ns. The window runs from the first
* ph0 edge after 8 ns for a whole number of cycles near 77 ns, so it ends 5 ns after the last toggle
* it counts and holds the upper code for exactly 40 ns of the toggled run. The reference is the static
* runs weighted by that share, and the toggled run's gain on it is the kick of the toggles. Each
* window is kept as its excess over a round figure in fs, because ngspice passes a number between
* runs with six digits only.
let toggles = 8
let tfirst = 8e-9
let twindow = 77e-9
let tstop = 88e-9
let tstep = 12.5e-12

foreach lower 63 127 191 255 319 383
  foreach run 0 1 2
    let weight = 256
    foreach source vcode_f8 vcode_f7 vcode_f6 vcode_f5 vcode_f4 vcode_f3 vcode_f2 vcode_f1 vcode_f0
      let code_lower = $lower
      let code_upper = $lower + 1
      let bit_lower = floor(code_lower/weight) - 2*floor(code_lower/(2*weight))
      let bit_upper = floor(code_upper/weight) - 2*floor(code_upper/(2*weight))
      if $run = 0
        let bit_upper = bit_lower
      end
      if $run = 1
        let bit_lower = bit_upper
      end
      let level_lower = (1 - bit_lower)*vh
      let level_upper = (1 - bit_upper)*vh
      alter $source pulse = [ $&level_lower $&level_upper 10n 50p 50p 9.95n 20n ]
      let weight = weight/2
    end

    tran $&tstep $&tstop 0 $&tstep
    meas tran tstart when v(ph0)=$&vmid rise=1 td=$&tfirst
    if $run = 0
      meas tran tnext when v(ph0)=$&vmid rise=2 td=$&tfirst
      let cycles = floor(twindow/(tnext - tstart) + 0.5)
      set cycles = "$&cycles"
    end
    let tcount = tstart + 0.1e-9
    meas tran tend when v(ph0)=$&vmid rise=$cycles td=$&tcount
    let excess = 1e15*(tend - tstart - $cycles*1.25e-9)
    set excess_$run = "$&excess"
    destroy all
  end

  let share = 40e-9/($cycles*1.25e-9 + $excess_2*1e-15)
  let kick = 1e-3*($excess_0 + ($excess_1 - $excess_0)*share - $excess_2)/toggles
  echo kick_$lower = $&kick
end
.endc
.end
