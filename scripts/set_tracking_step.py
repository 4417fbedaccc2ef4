#!/usr/bin/env python3
"""Set the logic's tracking gains from the model's step search.

Usage: set_tracking_step.py --typical TT_TABLES --tables SLOW_TABLES --tables FAST_TABLES

Runs build/bin/prilok_model track-step on the corner table folders of a pll_model run and
writes KpTime and KiTime for ratios 6, 7 and 8 into rtl/prilok_pkg.sv and
model/include/prilok/tracking_gains.hpp, which must agree. The logic, the budget and the
logic bench then use the new step after a rebuild."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "bin" / "prilok_model"
PACKAGE = ROOT / "rtl" / "prilok_pkg.sv"
HEADER = ROOT / "model" / "include" / "prilok" / "tracking_gains.hpp"
FIGURE = re.compile(r"^([a-z_0-9]+) = (-?[0-9.]+)$")
RATIOS = (6, 7, 8)

# Register limits of the logic (KpWidth and KiWidth at StepLow, ratio 8)
KP_TIME_MAX = 16383
KI_TIME_MAX = 10234


class StepError(Exception):
    pass


def search(typical, corners):
    if not MODEL.exists():
        raise StepError(f"{MODEL} is missing: build it with make")
    command = [str(MODEL), "track-step", "--typical", typical]
    for folder in corners:
        command += ["--tables", folder]
    result = subprocess.run(command, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    if result.returncode != 0:
        raise StepError("prilok_model track-step failed: " + result.stderr.strip())
    figures = {}
    for line in result.stdout.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise StepError(f"prilok_model printed '{line.strip()}'")
        figures[match.group(1)] = float(match.group(2))
    return figures


def whole(figures, name, high):
    if name not in figures:
        raise StepError(f"prilok_model track-step printed no {name}")
    value = figures[name]
    if value != int(value) or not 0 < value <= high:
        raise StepError(f"{name} = {value} is not a whole number from 1 to {high}")
    return int(value)


def write_package(kp, ki):
    text = PACKAGE.read_text()
    for prefix, values in (("KpTime", kp), ("KiTime", ki)):
        for ratio in RATIOS:
            pattern = re.compile(rf"(localparam int {prefix}{ratio} = )\d+;")
            text, count = pattern.subn(rf"\g<1>{values[ratio]};", text)
            if count != 1:
                raise StepError(f"{PACKAGE}: expected one line for {prefix}{ratio}")
    PACKAGE.write_text(text)


def write_header(kp, ki):
    text = HEADER.read_text()
    for name, values in (("tracking_kp_time", kp), ("tracking_ki_time", ki)):
        numbers = ", ".join(str(values[ratio]) for ratio in RATIOS)
        text, count = re.subn(rf"(constexpr int {name}\[3\] = )\{{[0-9, ]*\}};",
                              rf"\g<1>{{{numbers}}};", text)
        if count != 1:
            raise StepError(f"{HEADER}: expected one line for {name}")
    HEADER.write_text(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--typical", required=True, help="tt table folder")
    parser.add_argument("--tables", action="append", default=[], help="another corner's folder")
    arguments = parser.parse_args()

    figures = search(arguments.typical, arguments.tables)
    kp = {ratio: whole(figures, f"kp_time_r{ratio}", KP_TIME_MAX) for ratio in RATIOS}
    ki = {ratio: whole(figures, f"ki_time_r{ratio}", KI_TIME_MAX) for ratio in RATIOS}
    write_package(kp, ki)
    write_header(kp, ki)

    met = figures.get("step_met")
    print(f"set_tracking_step.py: KpTime {kp[6]}, {kp[7]}, {kp[8]} and KiTime {ki[6]}, {ki[7]}, "
          f"{ki[8]} written to {PACKAGE.relative_to(ROOT)} and {HEADER.relative_to(ROOT)}")
    if met != 1:
        print("set_tracking_step.py: warning: the search did not hold every corner and ratio "
              "within 1.3 to 3.1 MHz", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (StepError, OSError) as error:
        print(f"set_tracking_step.py: error: {error}", file=sys.stderr)
        sys.exit(1)
