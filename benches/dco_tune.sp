* Prilok DCO tuning: bias, DAC and ring across every band at fine 0 and 511

* supplies
vdco vdd_dco 0 {vdd}
vbias vdd_bias 0 {vdd}
vlogic vdd_logic 0 {vdd}
vss vss 0 0

* bias, DAC and ring
* pll_bias is a schematic block outside the drawn DCO's configuration, so the deck brings it.
.include $ROOT/spice/pll_bias.sp
xbias vdd_bias vss held_low ibias pll_bias
xdco vdd_dco vss ibias band4 band3 band2 band1 band0
+ fine8 fine7 fine6 fine_low fine_low fine_low fine_low fine_low fine_low held_low en ph0 ph1 ph2
+ pll_dco

* wire loads, estimated as in the analog top
cw_ibias ibias vss 10f
cw_ph0 ph0 vss 5f
cw_ph1 ph1 vss 5f
cw_ph2 ph2 vss 5f

* next stages
* inv_2 stands in for the output buffer's first stage and inv_1 for the divider's clock input.
xload0 load0 ph0 vdd_logic vss sg13g2_inv_2
xload1 load1 ph1 vdd_logic vss sg13g2_inv_1

* saturation replicas of the rail source and sink
* Each has the length and finger width of xsource or xsink in pll_dco, and must follow them. The
* control block gives it the gate and drain voltages of its device at the top code, so the kit's
* model gives the same VDsat on the schematic and on the extracted DCO, whose own devices are
* renumbered. Both sit off during the sweep.
vrep_supply rep_supply 0 {vdd}
vrep_pg rep_pg 0 {vdd}
vrep_pd rep_pd 0 0
xrep_source rep_pd rep_pg rep_supply rep_supply sg13_lv_pmos w=8.02u l=0.5u ng=1 ad=2.727p as=2.727p pd=16.72u ps=16.72u
vrep_ng rep_ng 0 0
vrep_nd rep_nd 0 {vdd}
xrep_sink rep_nd rep_ng vss vss sg13_lv_nmos w=8.03u l=0.5u ng=1 ad=2.73p as=2.73p pd=16.74u ps=16.74u

* ring enable from a kit inverter
vpd_ring pd_ring_in 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0)
xpd_ring en pd_ring_in vdd_logic vss sg13g2_inv_1

* bias on, gate-line filter in circuit as while locked, and the code
* Static lines come straight from sources. Kit inverters on them moved no frequency by more than
* 20 ppm and were a seventh of the bench's transistors. Fine bits 5 to 0 share a source, since
* every code of the deck sets them alike (fine 0, 192, 256, 320 and 511).
vheld held_low 0 0
vcode_b4 band4 0 0
vcode_b3 band3 0 0
vcode_b2 band2 0 0
vcode_b1 band1 0 0
vcode_b0 band0 0 0
vcode_f8 fine8 0 0
vcode_f7 fine7 0 0
vcode_f6 fine6 0 0
vcode_f5 fine_low 0 0

* starting guess for every operating point
* From scratch each code's operating point took about 600 Newton iterations of gmin stepping, a
* third of the code's cost. These voltages, from band 16 at fine 256 at tt, where both sides of
* the fine steering carry current, bring it to 20 to 40 at every code and corner. Only nodes that
* the schematic and the extracted DCO both name are listed, and none that the code drives.
.nodeset v(ibias)=0.458 v(xdco.gline)=0.458 v(xdco.fgate)=0.626 v(xdco.idco)=0.782
+ v(xdco.vbn)=0.309 v(xdco.pv)=0.626 v(xdco.sv)=0.315 v(xdco.db)=0.633 v(xdco.fsum)=0.384
+ v(xdco.sum)=0.855 v(xdco.dump)=0.855 v(xdco.sumgate)=0.406 v(xdco.dumpgate)=0.424
+ v(xdco.n0)=1.04 v(xdco.n1)=0.315 v(xdco.n2)=0.626 v(xdco.a0)=0.708 v(xdco.a1)=0.315
+ v(xdco.a2)=0.315 v(ph0)=0.315 v(ph1)=0.626 v(ph2)=0.315 v(xbias.beta_n)=0.407
+ v(xbias.beta_p)=0.551 v(xbias.ctat_drive)=0.527 v(xbias.ctat_p)=0.534
+ v(xbias.ctat_sense)=0.229 v(xbias.degen)=0.109 v(xbias.start)=0.00956

.control
option method=trap
let vh = @vlogic[dc]
let vmid = vh/2

* Each code restarts the ring from en and measures two periods of ph0 after two periods of settling.
* The window follows the last frequency measured, which is never above the current one while the
* codes run upward. Forty points a period hold every frequency within 0.2% of eighty. The first code
* takes its window from a low guess of its frequency and its time step from a high one, so that it
* gets both its cycles and its points. A code slower than the one before it, such as a band below
* the band under it, misses its edges in that window and is run again in the window of the lowest
* code, so it is measured in a window of its own and shows as a negative overlap. Each run pauses
* at the window's start and at every crossing of ph0 after it, and ends at the last rising edge the
* window needs, so its stop time is only a guard.
set fest = 150
set ffloor = 150
set fgrid = 400
set fprev_lo = 0
set fprev_hi = 0
set bbest = -1
set dbest = 1e9
set fails = 0
set top_measured = 0

* bands at fine 0 and 511
* A band's step is the mean of its steps at the two ends of the fine range. Mid-code is run only
* where the figures below need it, to keep the bench within its CPU share.
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let code = $band
  let weight = 16
  foreach source vcode_b4 vcode_b3 vcode_b2 vcode_b1 vcode_b0
    let level = (floor(code/weight) - 2*floor(code/(2*weight)))*vh
    alter $source dc = $&level
    let weight = weight/2
  end
  set row = ""

  foreach fine 0 511
    let code = $fine
    let weight = 256
    foreach source vcode_f8 vcode_f7 vcode_f6 vcode_f5
      let level = (floor(code/weight) - 2*floor(code/(2*weight)))*vh
      alter $source dc = $&level
      let weight = weight/2
    end

    set window = $fest
    set measured = 0
    foreach attempt 1 2
      if $measured = 0
        let tstart = 0.8e-9 + 2/($window*1e6)
        let tstop = tstart + 3.3/($window*1e6)
        let tmax = 1/(40*$fgrid*1e6)
        stop when time > $&tstart
        tran $&tmax $&tstop 0 $&tmax
        repeat 3
          delete all
          stop when v(ph0) < $&vmid
          let now = vecmax(time)
          if now < tstop
            resume
          end
          delete all
          stop when v(ph0) > $&vmid
          let now = vecmax(time)
          if now < tstop
            resume
          end
        end
        delete all

        let trise1 = -1
        let trise3 = -1
        let tfall = -1
        meas tran trise1 when v(ph0)=$&vmid rise=1 td=$&tstart
        meas tran trise3 when v(ph0)=$&vmid rise=3 td=$&tstart
        meas tran tfall when v(ph0)=$&vmid fall=1 td=$&trise1
        if trise1 > 0 & trise3 > 0 & tfall > 0
          meas tran idd avg i(vdco) from=$&trise1 to=$&trise3
          set measured = 1
        else
          if $attempt = 1
            destroy all
          end
          set window = $ffloor
        end
      end
    end
    if $measured = 0
      let failures = $fails + 1
      set fails = "$&failures"
      let freq = 0
      let duty = 0
    else
      let freq = 2/(trise3 - trise1)/1e6
      let duty = 100*(tfall - trise1)*2/(trise3 - trise1)
      set fest = "$&freq"
      set fgrid = "$&freq"
    end
    let power = -idd*vh*1e3
    set row = ( $row $&freq )
    if $fine = 0
      set fnow_lo = "$&freq"
    else
      set fnow_hi = "$&freq"
    end
    echo code $band $fine duty $&duty power_mw $&power
    if $band = 31 & $fine = 511 & freq > 0
      meas tran top_pv avg v(xdco.pv) from=$&trise1 to=$&trise3
      meas tran top_sv avg v(xdco.sv) from=$&trise1 to=$&trise3
      meas tran top_idco avg v(xdco.idco) from=$&trise1 to=$&trise3
      meas tran top_vbn avg v(xdco.vbn) from=$&trise1 to=$&trise3
      set vpv_top = "$&top_pv"
      set vsv_top = "$&top_sv"
      set vidco_top = "$&top_idco"
      set vvbn_top = "$&top_vbn"
      set top_measured = 1
    end
    destroy all
  end

  echo band $band MHz $row
  if $band = 0
    set fmin = $fnow_lo
    let floor = 0.8*$fnow_lo
    set ffloor = "$&floor"
  end
  if $band = 31
    set fmax = $fnow_hi
  end
  if $band = 16
    let fmid = ($fnow_lo + $fnow_hi)/2
    set ffixed_estimate = "$&fmid"
  end
  let distance = abs(($fnow_lo + $fnow_hi)/2 - 800)
  if distance < $dbest
    set dbest = "$&distance"
    set bbest = $band
    let fmid = ($fnow_lo + $fnow_hi)/2
    set fbest = "$&fmid"
  end
  if $band > 0
    let steps = $fnow_lo - $fprev_lo + $fnow_hi - $fprev_hi
    if steps = 0
      let overlap = -100
    else
      let overlap = 200*($fprev_hi - $fnow_lo)/steps
    end
    if $band = 1
      set overlaps = ( $&overlap )
    else
      set overlaps = ( $overlaps $&overlap )
    end
  end
  set fprev_lo = $fnow_lo
  set fprev_hi = $fnow_hi
  set fest = $fnow_lo
  set fgrid = $fnow_lo
end

* rail headroom at the top code, at the corner's own temperature
* A top code that did not oscillate leaves nothing to measure. The run must then fail rather than
* print a margin, so the deck asks for a vector that does not exist.
if $top_measured = 0
  echo the top code did not oscillate, so the rail margins can not be measured
  let margin = top_code_rails_missing
  set source_margin = unmeasured
  set sink_margin = unmeasured
  set vidco_top = unmeasured
else
  alter vrep_pg dc = $vidco_top
  alter vrep_pd dc = $vpv_top
  alter vrep_ng dc = $vvbn_top
  alter vrep_nd dc = $vsv_top
  op
  let margin = 1e3*(vh - $vpv_top - @n.xrep_source.nsg13_lv_pmos[vdss])
  set source_margin = "$&margin"
  let margin = 1e3*($vsv_top - @n.xrep_sink.nsg13_lv_nmos[vdss])
  set sink_margin = "$&margin"
  alter vrep_pg dc = $&vh
  alter vrep_pd dc = 0
  alter vrep_ng dc = 0
  alter vrep_nd dc = $&vh
  destroy all
end

* local fine step and power where 800 MHz lies
let code = $bbest
let weight = 16
foreach source vcode_b4 vcode_b3 vcode_b2 vcode_b1 vcode_b0
  let level = (floor(code/weight) - 2*floor(code/(2*weight)))*vh
  alter $source dc = $&level
  let weight = weight/2
end
foreach fine 192 320
  let code = $fine
  let weight = 256
  foreach source vcode_f8 vcode_f7 vcode_f6 vcode_f5
    let level = (floor(code/weight) - 2*floor(code/(2*weight)))*vh
    alter $source dc = $&level
    let weight = weight/2
  end
  let tstart = 0.8e-9 + 2/($fbest*0.9e6)
  let tstop = tstart + 9.5/($fbest*0.9e6)
  let tmax = 1/(40*$fbest*1e6)
  stop when time > $&tstart
  tran $&tmax $&tstop 0 $&tmax
  repeat 9
    delete all
    stop when v(ph0) < $&vmid
    let now = vecmax(time)
    if now < tstop
      resume
    end
    delete all
    stop when v(ph0) > $&vmid
    let now = vecmax(time)
    if now < tstop
      resume
    end
  end
  delete all
  let trise1 = -1
  let trise9 = -1
  meas tran trise1 when v(ph0)=$&vmid rise=1 td=$&tstart
  meas tran trise9 when v(ph0)=$&vmid rise=9 td=$&tstart
  meas tran idd avg i(vdco) from=$&trise1 to=$&trise9
  if trise1 < 0 | trise9 < 0
    let failures = $fails + 1
    set fails = "$&failures"
    let freq = 0
  else
    let freq = 8/(trise9 - trise1)/1e6
  end
  let power = -idd*vh*1e3
  if $fine = 192
    set fstep_lo = "$&freq"
    set power_lo = "$&power"
  else
    set fstep_hi = "$&freq"
    set power_hi = "$&power"
  end
  echo code $bbest $fine MHz $&freq power_mw $&power
  destroy all
end

* band 16 at fine 256, at the corner's own temperature and then stepped
* The temperature is stepped at this corner's process and supply, then the drift figures give each
* end against 27 C.
foreach code_bit vcode_b4 vcode_f8
  alter $code_bit dc = $&vh
end
foreach code_bit vcode_b3 vcode_b2 vcode_b1 vcode_b0 vcode_f7 vcode_f6 vcode_f5
  alter $code_bit dc = 0
end
* A step to the corner's own temperature would repeat the first run, so it takes that run's frequency.
set own_temp = $temp
set run = 0
foreach temperature own -40 27 105
  set repeated = 0
  if $run > 0
    if $temperature = $own_temp
      set repeated = 1
    else
      option temp=$temperature
    end
  end
  if $repeated = 0
    let tstart = 0.8e-9 + 2/($ffixed_estimate*0.8e6)
    let tstop = tstart + 3.3/($ffixed_estimate*0.8e6)
    let tmax = 1/(40*$ffixed_estimate*1e6)
    stop when time > $&tstart
    tran $&tmax $&tstop 0 $&tmax
    repeat 3
      delete all
      stop when v(ph0) < $&vmid
      let now = vecmax(time)
      if now < tstop
        resume
      end
      delete all
      stop when v(ph0) > $&vmid
      let now = vecmax(time)
      if now < tstop
        resume
      end
    end
    delete all
    let trise1 = -1
    let trise3 = -1
    let tfall = -1
    meas tran trise1 when v(ph0)=$&vmid rise=1 td=$&tstart
    meas tran trise3 when v(ph0)=$&vmid rise=3 td=$&tstart
    meas tran tfall when v(ph0)=$&vmid fall=1 td=$&trise1
    if trise1 < 0 | trise3 < 0 | tfall < 0
      let failures = $fails + 1
      set fails = "$&failures"
      let freq = 0
      let duty = 0
    else
      let freq = 2/(trise3 - trise1)/1e6
      let duty = 100*(tfall - trise1)*2/(trise3 - trise1)
    end
  else
    let freq = $ffixed
  end
  echo code 16 256 temp $temperature MHz $&freq
  if $run = 0
    set ffixed = "$&freq"
    set duty_fixed = "$&duty"
  end
  if $run = 1
    set fcold = "$&freq"
  end
  if $run = 2
    set froom = "$&freq"
  end
  if $run = 3
    set fhot = "$&freq"
  end
  let next = $run + 1
  set run = "$&next"
  destroy all
end

* figures
* A code that did not oscillate turns the range and overlap figures into values that fail their rows.
if $fails > 0
  set fmin = -1
  set fmax = 0
  set overlaps = ( -1 )
end
echo f_min_mhz = $fmin
echo f_max_mhz = $fmax
foreach overlap $overlaps
  echo band_overlap_pct = $overlap
end
echo f_fixed_mhz = $ffixed
echo ph0_duty_pct = $duty_fixed
echo band_800 = $bbest
let power = ($power_lo + $power_hi)/2
echo dco_power_mw = $&power
let step = 1e3*($fstep_hi - $fstep_lo)/128
echo fine_step_khz = $&step
let drift = 100*($fcold/$froom - 1)
echo drift_cold_pct = $&drift
let drift = 100*($fhot/$froom - 1)
echo drift_hot_pct = $&drift
echo source_vds_margin_mv = $source_margin
echo sink_vds_margin_mv = $sink_margin
echo idco_top_v = $vidco_top
echo failed_codes = $fails
.endc
.end
