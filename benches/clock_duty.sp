* clock_duty: duty cycle of clk_out at the 100 fF PHY clock load at the codes nearest 560, 600, 700, 800 and 840 MHz

vdd vdd 0 {vdd}
vss vss 0 0

* band code, set by the search below
* Every code bit comes through a kit inverter, so the sources hold the inverted levels.
vb4 band4_n 0 {vdd}
vb3 band3_n 0 {vdd}
vb2 band2_n 0 {vdd}
vb1 band1_n 0 {vdd}
vb0 band0_n 0 {vdd}
xdrv_b4 band4 band4_n vdd vss sg13g2_inv_1
xdrv_b3 band3 band3_n vdd vss sg13g2_inv_1
xdrv_b2 band2 band2_n vdd vss sg13g2_inv_1
xdrv_b1 band1 band1_n vdd vss sg13g2_inv_1
xdrv_b0 band0 band0_n vdd vss sg13g2_inv_1

* fine code 256, gate-line filter in, bias on
* The static bits share two inverters. They drive only gates, so the fanout does no harm.
vhigh high_n 0 0
vlow low_n 0 {vdd}
xdrv_high code_high high_n vdd vss sg13g2_inv_1
xdrv_low code_low low_n vdd vss sg13g2_inv_1

* ring released at once
vrun run_n 0 pwl(0 {vdd} 20p {vdd} 70p 0)
xdrv_en en run_n vdd vss sg13g2_inv_1

* blocks
xbias vdd vss code_low ibias pll_bias
xdco vdd vss ibias band4 band3 band2 band1 band0
+ code_high code_low code_low code_low code_low code_low code_low code_low code_low code_low en ph0 ph1 ph2 pll_dco
xoutbuf vdd vss ph0 clk_out pll_outbuf

* divider on ph1, held in reset at 8 so that ph1 carries its real load
xdiv vdd vss ph1 code_high code_low code_high fb_clk pll_div

* start near the running point
* The held ring leaves its rails at vdd and ground, and they take more than 10 ns to come
* back on their own. We start them near their running levels, and the buffer's gate as far
* below the held ph0 as it runs below ph0's mean.
.ic v(xdco.pv)=0.9 v(xdco.sv)=0.28 v(xoutbuf.gate)=0.24

* estimated wire loads, as on the analog top
cw_ibias ibias vss 10f
cw_ph0 ph0 vss 5f
cw_ph1 ph1 vss 5f
cw_ph2 ph2 vss 5f
cw_fb_clk fb_clk vss 10f
cw_clk_out clk_out vss 10f

* PHY clock load
cload clk_out vss 100f

* The operating point goes straight to source stepping, about 250 iterations, where the
* default gmin stepping took 900 to 1700.
.options method=trap noopiter gminsteps=0

.control
set noaskquit
let vh = @vdd[dc]
let half = vh/2
let low = 0.3*vh
let high = 0.7*vh

* One transient runs through every code. After each measured cycle it pauses, the band
* sources are altered and it resumes. A code whose duty is kept is measured after two
* settling cycles (8 ns of start-up for band 0). A code visited only to bracket a target
* needs just its frequency, which has settled by the first whole cycle after the switch.
let start = 8e-9
let settle_full = 2
let settle_probe = 0
let f_band = vector(32)*0
let d_band = vector(32)*0
compose targets values 560 600 700 800 840
let k = -1
let b = 0
let probe = 0
let visits = 0
let failed = 0

while k < 5

  * band code b
  let level = (1 - floor(b/16))*vh
  alter vb4 dc = $&level
  let level = (1 - floor(b/8) + 2*floor(b/16))*vh
  alter vb3 dc = $&level
  let level = (1 - floor(b/4) + 2*floor(b/8))*vh
  alter vb2 dc = $&level
  let level = (1 - floor(b/2) + 2*floor(b/4))*vh
  alter vb1 dc = $&level
  let level = (1 - b + 2*floor(b/2))*vh
  alter vb0 dc = $&level

  * settling
  if visits = 0
    stop when time > $&start
    * 30 ps is within 0.1% of 10 ps. The run ends near 70 ns, and 200 ns only bounds a
    * broken one.
    tran 30p 200n
    delete all
  else
    let settle = settle_full
    if probe = 1
      let settle = settle_probe
    end
    let cycle = 0
    while cycle < settle
      stop when v(clk_out) < $&low
      resume
      delete all
      stop when v(clk_out) > $&high
      resume
      delete all
      let cycle = cycle + 1
    end
  end
  stop when v(clk_out) < $&low
  resume
  delete all
  let t_start = time[length(time) - 1]

  * measured cycle
  stop when v(clk_out) > $&high
  resume
  delete all
  stop when v(clk_out) < $&low
  resume
  delete all
  stop when v(clk_out) > $&high
  resume
  delete all
  meas tran t_rise1 when v(clk_out)=$&half rise=1 td=$&t_start
  meas tran t_rise2 when v(clk_out)=$&half rise=2 td=$&t_start
  meas tran t_fall when v(clk_out)=$&half fall=1 td=$&t_start
  let f_now = 1e-6/(t_rise2 - t_rise1)
  let d_now = 100*(t_fall - t_rise1)/(t_rise2 - t_rise1)
  let f_band[$&b] = f_now
  let visits = visits + 1
  if probe = 1
    echo "visit $&visits: band $&b fine 256 at $&f_now MHz (frequency only)"
  else
    let d_band[$&b] = d_now
    echo "visit $&visits: band $&b fine 256 at $&f_now MHz, duty $&d_now %"
  end

  * Band 0 lies below the output range at every corner, so it is printed under its own name.
  if k < 0
    echo "duty_band0_pct = $&d_now"
    let k = 0
  end

  * Choose the code for each target from the bands measured so far, or name the next band
  * to visit. The frequency rises with the band, so the target lies between the highest
  * band measured below it and the lowest measured at or above it.
  let need = 0
  while need = 0 & k < 5
    let target = targets[$&k]
    let b_lo = -1
    let b_hi = 32
    let i = 0
    while i < 32
      let f_i = f_band[$&i]
      if f_i > 0
        if f_i < target
          let b_lo = i
        else
          if b_hi = 32
            let b_hi = i
          end
        end
      end
      let i = i + 1
    end

    let pick = -1
    if b_hi = 0
      let pick = 0
    end
    if b_lo = 31
      let pick = 31
    end
    if b_lo >= 0 & b_hi = b_lo + 1
      let f_lo = f_band[$&b_lo]
      let f_hi = f_band[$&b_hi]
      if target - f_lo < f_hi - target
        let pick = b_lo
      else
        let pick = b_hi
      end
    end

    * If the frequency is not monotonic in the band, the nearest band measured is taken.
    if pick < 0 & b_lo > b_hi
      let best = 1e9
      let i = 0
      while i < 32
        let f_i = f_band[$&i]
        let distance = abs(f_i - target)
        if f_i > 0 & distance < best
          let best = distance
          let pick = i
        end
        let i = i + 1
      end
    end

    if pick >= 0
      let d_pick = d_band[$&pick]
      if d_pick > 0
        let f_pick = f_band[$&pick]
        echo "duty_pct = $&d_pick"
        echo "target $&target MHz: band $&pick fine 256 at $&f_pick MHz"
        let k = k + 1
      else
        let b = pick
        let probe = 0
        let need = 1
      end
    else
      * Next band by interpolation, or by extrapolation from the two highest bands measured.
      * A band pushed off its rounded position only brackets the target.
      let f_lo = f_band[$&b_lo]
      if b_hi < 32
        let f_hi = f_band[$&b_hi]
        let next = b_lo + floor((target - f_lo)*(b_hi - b_lo)/(f_hi - f_lo) + 0.5)
      else
        let slope = 0.1*f_lo
        let i = b_lo - 1
        while i >= 0
          let f_i = f_band[$&i]
          if f_i > 0
            let slope = (f_lo - f_i)/(b_lo - i)
            break
          end
          let i = i - 1
        end
        let next = b_lo + floor((target - f_lo)/slope + 0.5)
        if next > 31
          let next = 31
        end
      end
      let probe = 0
      if next < b_lo + 1
        let next = b_lo + 1
        let probe = 1
      end
      if next > b_hi - 1
        let next = b_hi - 1
        let probe = 1
      end
      let b = next
      let need = 1
    end
  end

  * A monotonic band needs about ten visits, and the cap stops a broken one.
  if k < 5 & visits >= 16
    let failed = 1
    break
  end
end

if failed = 1
  echo "code search stopped after $&visits visits without a code for $&target MHz"
  echo "duty_pct = 0"
end
.endc

.end
