#!/bin/bash
# Development start-up file and corner headers, the same lines that signoff writes for its runs
set -euo pipefail
out=${1:-build/kit}
mkdir -p "$out"
kit=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice

{
  echo "set num_threads=1"
  echo "set ng_nomodcheck"
  echo "set norefvalue"
  echo "set numdgt=10"
  for model in "$kit"/osdi/*.osdi; do echo "osdi $model"; done
} > "$out/.spiceinit"

corner() {
  local name=$1 mos=$2 rc=$3 dio=$4 temp=$5 vdd=$6
  cat > "$out/$name.spice" <<HEADER
* $name corner
.lib $kit/models/cornerMOSlv.lib mos_$mos
.lib $kit/models/cornerMOShv.lib mos_$mos
.lib $kit/models/cornerRES.lib res_$rc
.lib $kit/models/cornerCAP.lib cap_$rc
.lib $kit/models/cornerHBT.lib hbt_$rc
.lib $kit/models/cornerDIO.lib dio_$dio
.include $kit/models/sg13g2_bondpad.lib
.option seed=1
.temp $temp
.param vdd=$vdd
HEADER
}

corner tt tt typ tt 27 1.2
corner slow ss wcs ss 105 1.14
corner fast ff bcs ff -40 1.26
