#!/usr/bin/env python3
"""Prilok DCO extraction factor: the drawn DCO against its schematic at the lowest and highest code."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pll_blocks import ROOT, BenchError, Runner, code_bits, figures, need  # noqa: E402

CODES = {"low": (0, 0), "high": (31, 511)}
GUESS_HZ = {"low": 150e6, "high": 1200e6}
STEPS = 50
EDGES = (3, 6)


def schematic_copy(run_dir):
    """The schematic under its own name, so that both views sit in one deck."""
    text = (ROOT / "spice" / "pll_dco.sp").read_text()
    text, count = re.subn(r"^\.subckt pll_dco\b", ".subckt pll_dco_schematic", text, flags=re.M)
    if count != 1:
        raise BenchError("spice/pll_dco.sp holds no .subckt pll_dco line")
    path = Path(run_dir) / "pll_dco_schematic.sp"
    path.write_text(text)
    return path


def deck(header, netlist, schematic, vdd, name):
    band, fine = CODES[name]
    bits = code_bits(band, fine)
    ports = " ".join(f"band{i}" for i in range(4, -1, -1)) + " " + \
        " ".join(f"fine{i}" for i in range(8, -1, -1))
    lines = [
        f"* Prilok DCO extraction factor at the {name} code",
        f".include {header}",
        f".include {netlist}",
        f".include {schematic}",
        f".include {ROOT / 'spice' / 'pll_bias.sp'}",
        "",
        f"vana vdda 0 {vdd}",
        f"vdig vddd 0 {vdd}",
        "vpd pd 0 0",
        "vbypass filter_bypass 0 0",
        f"ven en 0 pwl(0 0 40p 0 60p {vdd})",
        "",
        "* code, one source a bit for both views",
    ]
    lines += [f"v{node} {node} 0 {vdd * bit}" for node, bit in bits.items()]
    lines += [
        "",
        "* drawn and schematic DCO, each with its own bias and the same loads",
    ]
    for view, cell in (("drawn", "pll_dco"), ("schematic", "pll_dco_schematic")):
        lines += [
            f"xbias_{view} vdda 0 pd ibias_{view} pll_bias",
            f"x{view} vdda 0 ibias_{view} {ports} filter_bypass en "
            f"ph0_{view} ph1_{view} ph2_{view} {cell}",
            f"xload0_{view} load0_{view} ph0_{view} vddd 0 sg13g2_inv_2",
            f"xload1_{view} load1_{view} ph1_{view} vddd 0 sg13g2_inv_1",
            f"cw_ibias_{view} ibias_{view} 0 10f",
            f"cw_ph0_{view} ph0_{view} 0 5f",
            f"cw_ph1_{view} ph1_{view} 0 5f",
            f"cw_ph2_{view} ph2_{view} 0 5f",
        ]
    step = 1 / (STEPS * GUESS_HZ["high"] * 1.5)
    stop = 60e-12 + (EDGES[1] + 1.5) / GUESS_HZ[name]
    lines += [".options method=trap", "", ".control", f"tran {step:.4g} {stop:.4g} 0 {step:.4g}"]
    for view in ("drawn", "schematic"):
        for edge in EDGES:
            lines.append(f"meas tran {view}_{edge} when v(ph0_{view})={vdd / 2} rise={edge}")
        lines.append(f"let f_{view} = {EDGES[1] - EDGES[0]} / ({view}_{EDGES[1]} - {view}_{EDGES[0]})")
        lines.append(f"print f_{view}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise SystemExit(f"dco_factor: error: {missing} is not set")
    try:
        runner = Runner(run_dir)
        schematic = schematic_copy(run_dir)
        results = {}
        for name in CODES:
            text = runner.ngspice(f"factor_{name}.sp", deck(header, netlist, schematic, vdd, name),
                                  name)
            results[name] = need(figures(text), ["f_drawn", "f_schematic"], f"factor_{name}")
    except BenchError as error:
        raise SystemExit(f"dco_factor: error: {error}")
    for name, (drawn, schematic_hz) in results.items():
        print(f"f_{name}_drawn_mhz = {drawn / 1e6:.6g}")
        print(f"f_{name}_schematic_mhz = {schematic_hz / 1e6:.6g}")
        print(f"factor_{name} = {drawn / schematic_hz:.6g}")
    print(f"factor_cpu_s = {sum(runner.cpu.values()):.6g}")


if __name__ == "__main__":
    main()
