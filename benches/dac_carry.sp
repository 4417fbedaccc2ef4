* Prilok DAC carries under mismatch: band steps, band overlap and fine steps in DC current into the ring

* supplies
vdco vdd_dco 0 {vdd}
vbias vdd_bias 0 {vdd}
vss vss 0 0

* bias and DCO, ring stopped
* pll_bias is outside the drawn DCO's configuration, so the deck brings it as dco_tune does.
.include $ROOT/spice/pll_bias.sp
xbias vdd_bias vss pd ibias pll_bias
xdco vdd_dco vss ibias band4 band3 band2 band1 band0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 filter_bypass en ph0 ph1 ph2 pll_dco

* power-down, enable and filter bypass held low
vpd pd 0 0
ven en 0 0
vbypass filter_bypass 0 0

* band and fine codes
* Each code is set by an index voltage (vband, vfine), and every bit moves linearly from one code to
* the next, so a DC sweep walks the DCO in small steps from code to code. A fresh operating point at
* every code fell back on gmin stepping and took about 0.6 s.
* The bits drive the DCO straight from the sources. A kit inverter in front of the DCO's own switch
* drivers adds only gain at DC, and it took the fine sweep ten times the Newton iterations.
vband band_index 0 dc 0
vfine fine_index 0 dc 0
.func code_bit(code, weight) {floor(code/weight + 1e-3) - 2*floor(code/(2*weight) + 1e-3)}
.func blend(low, high, share) {low + share*(high - low)}
.func band_level(index, weight) {{vdd}*blend(code_bit(floor(index + 1e-3), weight),
+ code_bit(floor(index + 1e-3) + 1, weight), index - floor(index + 1e-3))}
* fine index 0 is code 0, 1 to 30 are the carries 31, 32, 63, 64 ... 479, 480, and 31 is code 511
.func fine_code(index) {index < 0.5 ? 0 : (index > 30.5 ? 511 :
+ 16*(index - 1) + 31 - 15*(index - 1 - 2*floor((index - 1)/2 + 1e-3)))}
.func fine_level(index, weight) {{vdd}*blend(code_bit(fine_code(floor(index + 1e-3)), weight),
+ code_bit(fine_code(floor(index + 1e-3) + 1), weight), index - floor(index + 1e-3))}
bband4 band4 0 v = band_level(v(band_index), 16)
bband3 band3 0 v = band_level(v(band_index), 8)
bband2 band2 0 v = band_level(v(band_index), 4)
bband1 band1 0 v = band_level(v(band_index), 2)
bband0 band0 0 v = band_level(v(band_index), 1)
bfine8 fine8 0 v = fine_level(v(fine_index), 256)
bfine7 fine7 0 v = fine_level(v(fine_index), 128)
bfine6 fine6 0 v = fine_level(v(fine_index), 64)
bfine5 fine5 0 v = fine_level(v(fine_index), 32)
bfine4 fine4 0 v = fine_level(v(fine_index), 16)
bfine3 fine3 0 v = fine_level(v(fine_index), 8)
bfine2 fine2 0 v = fine_level(v(fine_index), 4)
bfine1 fine1 0 v = fine_level(v(fine_index), 2)
bfine0 fine0 0 v = fine_level(v(fine_index), 1)

.control
* A fine LSB is about 85 nA against up to 0.9 mA in idco, so the points are solved well below the
* default reltol to keep the differences clean.
option reltol=1e-6

* idco is read as the diode's drain current (needs --schematic), so every code sees its own idco voltage as in the running ring.
save @n.xdco.xdiode.nsg13_lv_pmos[ids]

* bands at fine 0 and 511, eight sweep points from one band to the next
* Each sweep leaves its own plot, so the currents are copied into const before the next one.
dc vband 0 31 0.125
let idco = abs(@n.xdco.xdiode.nsg13_lv_pmos[ids])
set sweep = $curplot
setplot const
let idco_lo = {$sweep}.idco
alter vfine dc = 31
dc vband 0 31 0.125
let idco = abs(@n.xdco.xdiode.nsg13_lv_pmos[ids])
set sweep = $curplot
setplot const
let idco_hi = {$sweep}.idco
if length(idco_lo) <> 249 | length(idco_hi) <> 249
  echo band sweep of the wrong length
  quit 1
end

* band steps and overlaps
* The overlap is dco_tune's band_overlap_pct taken in idco rather than in frequency: the fine top
* of band k above the fine bottom of band k+1, over the mean of the steps at the two fine ends.
let overlap = vector(31)
foreach carry 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let low = 8*$carry
  let high = low + 8
  let step = (idco_lo[high] - idco_lo[low] + idco_hi[high] - idco_hi[low])/2
  let overlap[$carry] = 100*(idco_hi[low] - idco_lo[high])/step
  let step_ua = step*1e6
  let share = overlap[$carry]
  echo band_step_ua_$carry = $&step_ua
  echo band_overlap_pct_$carry = $&share
end
let smallest = vecmin(overlap)
echo band_overlap_min_pct = $&smallest

* fine carries into bit 5 and above
* Band 9 is dco_tune's band_800 at tt, and the top band leaves xfout the least headroom on idco.
* Each step is taken against the band's mean fine step, (idco at 511 - idco at 0)/511, so 1 is an
* ideal step and 0 or less a step that goes backwards.
let fine_smallest = 1e9
foreach band 9 31
  alter vband dc = $band
  dc vfine 0 31 0.125
  let idco = abs(@n.xdco.xdiode.nsg13_lv_pmos[ids])
  set sweep = $curplot
  setplot const
  let idco_fine = {$sweep}.idco
  if length(idco_fine) <> 249
    echo fine sweep of the wrong length
    quit 1
  end
  let mean_step = (idco_fine[248] - idco_fine[0])/511
  foreach pair 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let below = 16*$pair + 8
    let above = below + 8
    let relative = (idco_fine[above] - idco_fine[below])/mean_step
    let carry = 32*($pair + 1)
    echo fine_step_rel_b{$band}_$&carry = $&relative
    if relative < fine_smallest
      let fine_smallest = relative
    end
  end
end
echo fine_step_min_rel = $&fine_smallest
.endc
.end
