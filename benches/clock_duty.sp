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

* divider input
* ph1 sees only the divider's clock input, so that input stands in for pll_div, down to the
* clock gates of its four flip-flops (6.4 um of PMOS and 8.5 um of NMOS). The counter held in
* reset still switches on every clock and took about 40% of the bench's CPU time. These sizes
* must follow spice/pll_div.sp.
xdiv_cc ph1 div_gate cap_cmim w=8u l=8u
xdiv_rbias div_gate div_trip vss rhigh w=0.5u l=6u b=0
xdiv_rep_p div_trip div_trip vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdiv_rep_n div_trip div_trip vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdiv_in_p div_slice div_gate vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdiv_in_n div_slice div_gate vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdiv_rs_p div_restore div_slice vdd vdd sg13_lv_pmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u
xdiv_rs_n div_restore div_slice vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdiv_p ck div_restore vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
xdiv_n ck div_restore vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xck_p vdd ck vdd vdd sg13_lv_pmos w=6.4u l=0.13u ng=1 ad=2.176p as=2.176p pd=13.48u ps=13.48u
xck_n vss ck vss vss sg13_lv_nmos w=8.5u l=0.13u ng=1 ad=2.89p as=2.89p pd=18.68u ps=18.68u

* gate-line hold
* A band change moves the legs' channel charge onto the gate line, about 2 mV and 0.8% of
* frequency for four band units at slow. Through the filter the line takes microseconds to
* return, and with filter_bypass high still about 100 ns. In lock it sits at its operating
* point, which no band changes, so the bench holds it there through an ideal switch.
vhold hold_level 0 0
vhold_on hold_on 0 0
shold xdco.gline hold_level hold_on 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=0.1 roff=1e15

* start near the running point
* The rails start at their running levels at band 17 (pv 0.82 to 0.84 V and sv 0.21 V at
* every corner). The held ring leaves ph0 at sv, so the buffer's gate starts as far below its
* own running level as ph0's mean runs above sv, which gives the coupling capacitor its
* running charge. The ring is held at the operating point because with it running, source
* stepping can fail and ngspice's transient fallback then ran for over 16 minutes.
.ic v(xdco.pv)=0.835 v(xdco.sv)=0.21 v(xoutbuf.gate)={0.223 + 0.73*(vdd - 1.14)}

* idco preset
* A band change moves idco, the gate of the ring's source mirror, which then takes some 10
* cycles to settle at slow. Once two bands have been read, idco is set to the level they
* predict for the next band while the code changes and released a cycle later, so only the
* error of that prediction (0.1 to 1 mV) is left to settle. A preset of vbn as well moved the
* reads by up to 0.2 points, through the rails' common level.
vidco idco_level 0 0
vidco_on idco_on 0 0
sidco xdco.idco idco_level idco_on 0 hold_switch

* estimated wire loads, as on the analog top
cw_ibias ibias vss 10f
cw_ph0 ph0 vss 5f
cw_ph1 ph1 vss 5f
cw_ph2 ph2 vss 5f
cw_ck ck vss 10f
cw_clk_out clk_out vss 10f

* PHY load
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

* read limits
* A code is read once the mean of its last two cycles agrees with the mean of the two before,
* in period within tol_period and in duty within tol_duty points. Means of two keep the step
* pattern of the run (about 0.02 points and 0.02% from cycle to cycle) out of the test. Reads
* so taken were within 0.1 points and 0.15% of the same code run for 50 cycles from its own
* operating point. A code that has not settled within max_cycles, or a search that needs more
* than max_visits codes, stops the run with an error and prints no figure.
let tol_period = 1e-3
let tol_duty = 0.05
let max_cycles = 40
let max_visits = 10

* band model
* The frequency goes as (band + 6.5)^0.82 at every corner, 6.5 being the base leg and half
* the fine range in band units. A band not read is estimated in that form from the bands read
* on either side of it, or from the nearest one, which came within 0.17% of the band's read in
* six samples over the corners. A target is decided without reading its other neighbour only
* when the estimate puts that neighbour at least a tenth of a band step further away.
let offset = 6.5
let alpha = 0.82
let margin = 0.1

compose targets values 560 600 700 800 840
let f_band = vector(32)*0
let d_band = vector(32)*0
let v_band = vector(32)*0
let f_est = vector(32)*0
let below = vector(32)*0
let above = vector(32)*0
let pick = vector(5)*0
let period = vector(4)*0
let duty = vector(4)*0
let b = 17
let visits = 0
let next = -1
let failed = 0

while visits < max_visits

  * idco preset from the two bands read nearest to b
  * idco goes close to linear in ln(band + 10) between bands read.
  let preset = 0
  if visits >= 2
    let near1 = -1
    let near2 = -1
    let i = 0
    while i < 32
      if f_band[$&i] > 0
        if near1 < 0 | abs(i - b) < abs(near1 - b)
          let near2 = near1
          let near1 = i
        else
          if near2 < 0 | abs(i - b) < abs(near2 - b)
            let near2 = i
          end
        end
      end
      let i = i + 1
    end
    let u1 = ln(near1 + 10)
    let u2 = ln(near2 + 10)
    let level = v_band[$&near1] + (v_band[$&near2] - v_band[$&near1])*(ln(b + 10) - u1)/(u2 - u1)
    alter vidco dc = $&level
    alter vidco_on dc = 1
    let preset = 1
  end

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

  * operating point and gate-line hold
  * The run ends at the last read. 1.5 us only bounds a run whose ring has stopped.
  if visits = 0
    stop when time > 10p
    tran 30p 1.5u
    delete all
    let level = v(xdco.gline)[0]
    alter vhold dc = $&level
    alter vhold_on dc = 1
  end

  * first rising edge
  * Each pass stops just after a rising edge of clk_out. The cycle in which the code changed
  * is not read.
  stop when v(clk_out) < $&low
  resume
  delete all
  let t_low = time[length(time) - 1]
  stop when v(clk_out) > $&high
  resume
  delete all
  let t_high = time[length(time) - 1]
  meas tran t_rise when v(clk_out)=$&half rise=1 td=$&t_low
  if preset = 1
    alter vidco_on dc = 0
  end

  * cycles until settled
  let cycles = 0
  let settled = 0
  while settled = 0 & cycles < max_cycles
    let t_last = t_rise
    let t_mark = t_high
    stop when v(clk_out) < $&low
    resume
    delete all
    let t_low = time[length(time) - 1]
    stop when v(clk_out) > $&high
    resume
    delete all
    let t_high = time[length(time) - 1]
    meas tran t_fall when v(clk_out)=$&half fall=1 td=$&t_mark
    meas tran t_rise when v(clk_out)=$&half rise=1 td=$&t_low
    let period[0] = period[1]
    let period[1] = period[2]
    let period[2] = period[3]
    let period[3] = t_rise - t_last
    let duty[0] = duty[1]
    let duty[1] = duty[2]
    let duty[2] = duty[3]
    let duty[3] = 100*(t_fall - t_last)/(t_rise - t_last)
    let cycles = cycles + 1
    if cycles >= 4
      let p_old = (period[0] + period[1])/2
      let p_new = (period[2] + period[3])/2
      let d_old = (duty[0] + duty[1])/2
      let d_new = (duty[2] + duty[3])/2
      if abs(p_new - p_old) < tol_period*p_new & abs(d_new - d_old) < tol_duty
        let settled = 1
      end
    end
  end
  let visits = visits + 1
  if settled = 0
    echo "Error: band $&b did not settle within $&max_cycles cycles"
    let failed = 1
    break
  end
  let f_now = 1e-6/p_new
  let d_now = d_new
  meas tran v_now avg v(xdco.idco) from=$&t_last to=$&t_rise
  let f_band[$&b] = f_now
  let d_band[$&b] = d_now
  let v_band[$&b] = v_now
  echo "visit $&visits: band $&b fine 256 at $&f_now MHz, duty $&d_now % after $&cycles cycles"

  * nearest band read on each side
  let last = -1
  let i = 0
  while i < 32
    if f_band[$&i] > 0
      let last = i
    end
    let below[$&i] = last
    let i = i + 1
  end
  let last = 32
  let i = 31
  while i >= 0
    if f_band[$&i] > 0
      let last = i
    end
    let above[$&i] = last
    let i = i - 1
  end

  * estimate of every band
  let i = 0
  while i < 32
    let lo = below[$&i]
    let hi = above[$&i]
    let u = ln(i + offset)
    if lo = i
      let f_est[$&i] = f_band[$&i]
    else
      if lo >= 0 & hi < 32
        let u_lo = ln(lo + offset)
        let u_hi = ln(hi + offset)
        let g_lo = ln(f_band[$&lo])
        let g_hi = ln(f_band[$&hi])
        let f_est[$&i] = exp(g_lo + (g_hi - g_lo)*(u - u_lo)/(u_hi - u_lo))
      else
        if lo >= 0
          let f_est[$&i] = f_band[$&lo]*exp(alpha*(u - ln(lo + offset)))
        else
          let f_est[$&i] = f_band[$&hi]*exp(alpha*(u - ln(hi + offset)))
        end
      end
    end
    let i = i + 1
  end

  * code for each target, or the next band to read
  * The nearest band by the estimate must have been read, and so must its neighbour on the
  * other side of the target unless the estimate puts it clearly further away. Of the bands
  * still needed, the one nearest the present band is read next.
  let next = -1
  let k = 0
  while k < 5
    let target = targets[$&k]
    let best = 0
    let i = 1
    while i < 32
      if abs(f_est[$&i] - target) < abs(f_est[$&best] - target)
        let best = i
      end
      let i = i + 1
    end
    let pick[$&k] = best
    let need = -1
    if f_band[$&best] = 0
      let need = best
    else
      let other = best + 1
      if f_est[$&best] > target
        let other = best - 1
      end
      if other >= 0 & other < 32
        if f_band[$&other] = 0
          let near = abs(f_est[$&best] - target)
          let far = abs(f_est[$&other] - target)
          if far - near < margin*abs(f_est[$&other] - f_est[$&best])
            let need = other
          end
        end
      end
    end
    if need >= 0
      if next < 0 | abs(need - b) < abs(next - b)
        let next = need
      end
    end
    let k = k + 1
  end
  if next < 0
    break
  end
  let b = next
end

if failed = 0 & next >= 0
  echo "Error: the code search read $&visits bands without deciding every target"
  let failed = 1
end

* figures
* Each target's line gives the band chosen and the neighbour on the other side of the target,
* with their distances from it.
if failed = 0
  let k = 0
  while k < 5
    let target = targets[$&k]
    let best = pick[$&k]
    let d_pick = d_band[$&best]
    let f_pick = f_band[$&best]
    let off_pick = abs(f_pick - target)
    echo "duty_pct = $&d_pick"
    let other = best + 1
    if f_pick > target
      let other = best - 1
    end
    if other >= 0 & other < 32
      let f_other = f_est[$&other]
      let off_other = abs(f_other - target)
      if f_band[$&other] > 0
        echo "target $&target MHz: band $&best fine 256 at $&f_pick MHz ($&off_pick off), band $&other read at $&f_other MHz ($&off_other off)"
      else
        echo "target $&target MHz: band $&best fine 256 at $&f_pick MHz ($&off_pick off), band $&other estimated at $&f_other MHz ($&off_other off)"
      end
    else
      echo "target $&target MHz: band $&best fine 256 at $&f_pick MHz ($&off_pick off), no band beyond"
    end
    let k = k + 1
  end
end
.endc

.end
