#!/usr/bin/env python3
"""Sweep the kit's low-voltage MOS devices and inverters and write the sizing tables."""

import argparse
import concurrent.futures
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
COMMAND = "make characterise"
GENERATOR = "spice/characterisation/characterise.py"

CORNERS = {
    "tt": "tt, 1.2 V, 27 C",
    "slow": "ss, 1.14 V, 105 C, res and cap wcs",
    "fast": "ff, 1.26 V, -40 C, res and cap bcs",
}
DEVICES = ("nmos", "pmos")
LENGTHS = (0.13, 0.26, 0.5, 1.0)
SWEEP_WIDTH = 10.0
SWEEP_VDS = 0.6
VGS_START, VGS_STOP, VGS_STEP = 0.1, 1.2, 0.025
GMID_TARGETS = (5.0, 10.0, 15.0)

INVERTER_LENGTHS = (0.13, 0.26)
INVERTER_WN = 1.0
INVERTER_RATIO = 2.0
FANOUTS = (1, 4)

MISMATCH_SIZES = ((1.0, 1.0), (4.0, 0.5))
MISMATCH_SAMPLES = 50
MISMATCH_GMID = 10.0
MISMATCH_STEP = 0.005
MISMATCH_SECTION = ("mos_tt", "mos_tt_mismatch")

MAX_JOBS = 2
LOG_ERRORS = ("error", "fatal", "failed", "aborted", "timestep too small", "singular matrix")


class CharacterisationError(Exception):
    pass


def mos(name, device, drain, gate, source, bulk, width, length, extra=""):
    area = width * 0.34
    perimeter = 2 * (width + 0.34)
    return (f"x{name} {drain} {gate} {source} {bulk} sg13_lv_{device} w={width:g}u l={length:g}u "
            f"ad={area:.4g}p as={area:.4g}p pd={perimeter:.4g}u ps={perimeter:.4g}u{extra}")


def opvar(name, device, quantity):
    return f"@n.x{name}.nsg13_lv_{device}[{quantity}]"


# ngspice runs

def run_deck(deck_path, kit):
    env = dict(os.environ, SPICE_USERINIT_DIR=str(kit))
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, env=env,
                                capture_output=True, text=True, timeout=900)
    except FileNotFoundError as error:
        raise CharacterisationError(f"ngspice not found: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise CharacterisationError(f"{deck_path}: ngspice timed out") from error
    log = result.stdout + result.stderr
    deck_path.with_suffix(".log").write_text(log)
    if result.returncode != 0:
        raise CharacterisationError(f"{deck_path}: ngspice exited with {result.returncode}")
    for line in log.splitlines():
        lowered = line.lower()
        if any(pattern in lowered for pattern in LOG_ERRORS):
            raise CharacterisationError(f"{deck_path}: {line.strip()}")
    return log


def read_wrdata(path, expected_names):
    if not path.is_file():
        raise CharacterisationError(f"{path}: missing, the deck wrote no data")
    lines = path.read_text().splitlines()
    if not lines:
        raise CharacterisationError(f"{path}: empty")
    names = lines[0].split()
    for name in expected_names:
        if name not in names:
            raise CharacterisationError(f"{path}: no column {name}")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise CharacterisationError(f"{path}:{number}: expected {len(names)} fields")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise CharacterisationError(f"{path}:{number}: {error}") from error
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def read_measures(log, names, deck_path):
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise CharacterisationError(f"{deck_path}: measures not reported: {', '.join(missing)}")
    return found


def corner_header(kit, corner):
    path = kit / f"{corner}.spice"
    if not path.is_file():
        raise CharacterisationError(f"{path}: corner header missing, run make kit")
    return path


# gm/ID sweep

def gmid_deck(device, corner, kit, folder):
    sign = 1 if device == "nmos" else -1
    quantities = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol")
    lines = [f"* gm/ID sweep, sg13_lv_{device}, {corner}",
             f".include {corner_header(kit, corner)}",
             "vg g 0 0"]
    saves = []
    for index, length in enumerate(LENGTHS):
        name = f"m{index}"
        lines.append(f"vd{index} d{index} 0 {sign * SWEEP_VDS:g}")
        lines.append(mos(name, device, f"d{index}", "g", "0", "0", SWEEP_WIDTH, length))
        saves += [opvar(name, device, quantity) for quantity in quantities]
    start, stop, step = (sign * value for value in (VGS_START, VGS_STOP, VGS_STEP))
    data = f"gmid_{device}_{corner}.txt"
    lines += [".control",
              "save " + " ".join(saves),
              f"dc vg {start:g} {stop:g} {step:g}",
              "set wr_singlescale",
              "set wr_vecnames",
              "set wr_precision=8",
              f"wrdata {data} " + " ".join(saves),
              ".endc",
              ".end"]
    deck = folder / f"gmid_{device}_{corner}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, folder / data, saves


def gmid_rows(device, corner, kit, folder):
    deck, data, saves = gmid_deck(device, corner, kit, folder)
    run_deck(deck, kit)
    columns = read_wrdata(data, saves)
    points = round((VGS_STOP - VGS_START) / VGS_STEP) + 1
    rows = []
    for index, length in enumerate(LENGTHS):
        name = f"m{index}"
        series = {quantity: columns[opvar(name, device, quantity)]
                  for quantity in ("ids", "gm", "gds", "cgg", "cgsol", "cgdol")}
        if len(series["ids"]) != points:
            raise CharacterisationError(f"{data}: {len(series['ids'])} points, expected {points}")
        for point in range(points):
            vgs = VGS_START + point * VGS_STEP
            current = abs(series["ids"][point])
            gm = series["gm"][point]
            gds = series["gds"][point]
            cgate = series["cgg"][point] + series["cgsol"][point] + series["cgdol"][point]
            if current <= 0 or gds <= 0 or cgate <= 0:
                raise CharacterisationError(f"{data}: non-physical point at L={length}, VGS={vgs:.3f}")
            rows.append({"l_um": length, "vgs_v": vgs,
                         "id_w_ua_um": current / SWEEP_WIDTH * 1e6,
                         "gm_id_1_v": gm / current,
                         "gm_gds": gm / gds,
                         "ft_ghz": gm / (2 * math.pi * cgate) / 1e9})
    return rows


def interpolate_at_gmid(rows, target):
    # Search down from strong inversion, since gm/ID flattens and can bend in deep weak inversion.
    ordered = sorted(rows, key=lambda row: -row["vgs_v"])
    for upper, lower in zip(ordered, ordered[1:]):
        if upper["gm_id_1_v"] <= target <= lower["gm_id_1_v"]:
            span = lower["gm_id_1_v"] - upper["gm_id_1_v"]
            fraction = 0.0 if span == 0 else (target - upper["gm_id_1_v"]) / span
            return {key: upper[key] + fraction * (lower[key] - upper[key]) for key in upper}
    return None


# Inverter chains

def inverter_lines(tag, length, stages, fanout):
    wp = INVERTER_WN * INVERTER_RATIO
    lines = [f".subckt inv_{tag} a y vdd",
             mos("p", "pmos", "y", "a", "vdd", "vdd", wp, length),
             mos("n", "nmos", "y", "a", "0", "0", INVERTER_WN, length),
             ".ends"]
    for stage in range(1, stages + 1):
        source = "in" if stage == 1 else f"{tag}_{stage - 1}"
        lines.append(f"x{tag}_{stage} {source} {tag}_{stage} vdd inv_{tag}")
        # Extra loads on every node but the last, so each stage sees the same fan-out.
        if stage < stages:
            for load in range(1, fanout):
                lines.append(f"x{tag}_{stage}_load{load} {tag}_{stage} {tag}_{stage}_dummy{load} vdd inv_{tag}")
    return lines


def delay_deck(corner, kit, folder):
    stages = 5
    lines = [f"* inverter chain delays, {corner}",
             f".include {corner_header(kit, corner)}",
             "vsupply vdd 0 {vdd}",
             "vin in 0 pulse(0 {vdd} 0.2n 30p 30p 1.97n 4n)"]
    measures = []
    for length in INVERTER_LENGTHS:
        for fanout in FANOUTS:
            tag = f"l{round(length * 100)}f{fanout}"
            lines += inverter_lines(tag, length, stages, fanout)
            before, node = f"{tag}_2", f"{tag}_3"
            lines += [
                f".meas tran {tag}_tphl trig v({before}) val='vdd/2' rise=2 targ v({node}) val='vdd/2' fall=2",
                f".meas tran {tag}_tplh trig v({before}) val='vdd/2' fall=2 targ v({node}) val='vdd/2' rise=2",
                f".meas tran {tag}_trise trig v({node}) val='0.1*vdd' rise=2 targ v({node}) val='0.9*vdd' rise=2",
                f".meas tran {tag}_tfall trig v({node}) val='0.9*vdd' fall=2 targ v({node}) val='0.1*vdd' fall=2",
            ]
            measures.append((tag, length, fanout))
    lines += [".tran 1p 9n", ".end"]
    deck = folder / f"delay_{corner}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, measures


def delay_rows(corner, kit, folder):
    deck, measures = delay_deck(corner, kit, folder)
    log = run_deck(deck, kit)
    names = [f"{tag}_{kind}" for tag, _, _ in measures for kind in ("tphl", "tplh", "trise", "tfall")]
    values = read_measures(log, names, deck)
    rows = []
    for tag, length, fanout in measures:
        times = {kind: values[f"{tag}_{kind}"] * 1e12 for kind in ("tphl", "tplh", "trise", "tfall")}
        if min(times.values()) <= 0:
            raise CharacterisationError(f"{deck}: non-positive time for {tag}")
        rows.append({"corner": corner, "l_um": length, "fanout": fanout,
                     "tphl_ps": times["tphl"], "tplh_ps": times["tplh"],
                     "tp_ps": (times["tphl"] + times["tplh"]) / 2,
                     "trise_ps": times["trise"], "tfall_ps": times["tfall"]})
    return rows


# Mismatch Monte Carlo

def mismatch_header(kit, folder):
    text = corner_header(kit, "tt").read_text()
    section, replacement = MISMATCH_SECTION
    pattern = re.compile(rf"(cornerMOSlv\.lib\s+){section}\s*$", re.MULTILINE)
    text, count = pattern.subn(rf"\g<1>{replacement}", text)
    if count != 1:
        raise CharacterisationError(f"tt header: no single cornerMOSlv.lib {section} line to switch")
    path = folder / "tt_mismatch.spice"
    path.write_text(f"* tt with MOS mismatch, generated by {GENERATOR}\n" + text)
    return path


def mismatch_deck(kit, folder):
    header = mismatch_header(kit, folder)
    lines = ["* MOS mismatch Monte Carlo, tt",
             f".include {header}",
             "vg gn 0 0",
             "eg gp 0 gn 0 -1",
             f"vdn dn 0 {SWEEP_VDS:g}",
             f"vdp dp 0 {-SWEEP_VDS:g}"]
    saves = []
    groups = []
    for device in DEVICES:
        drain, gate = ("dn", "gn") if device == "nmos" else ("dp", "gp")
        for width, length in MISMATCH_SIZES:
            tag = f"{device[0]}{round(width * 10)}x{round(length * 10)}"
            nominal = f"{tag}nom"
            lines.append(mos(nominal, device, drain, gate, "0", "0", width, length, " mm_ok=0"))
            samples = [f"{tag}s{sample}" for sample in range(MISMATCH_SAMPLES)]
            for name in samples:
                lines.append(mos(name, device, drain, gate, "0", "0", width, length))
            for name in [nominal] + samples:
                saves += [opvar(name, device, quantity) for quantity in ("ids", "gm", "vth")]
            groups.append((device, width, length, nominal, samples))
    data = "mismatch_tt.txt"
    lines += [".control",
              "save " + " ".join(saves),
              f"dc vg {VGS_START:g} {VGS_STOP:g} {MISMATCH_STEP:g}",
              "set wr_singlescale",
              "set wr_vecnames",
              "set wr_precision=8",
              f"wrdata {data} " + " ".join(saves),
              ".endc",
              ".end"]
    deck = folder / "mismatch_tt.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, folder / data, saves, groups


def value_at(series, vgs_points, vgs):
    for index in range(len(vgs_points) - 1):
        if vgs_points[index] <= vgs <= vgs_points[index + 1]:
            fraction = (vgs - vgs_points[index]) / (vgs_points[index + 1] - vgs_points[index])
            return series[index] + fraction * (series[index + 1] - series[index])
    raise CharacterisationError(f"VGS {vgs:.4f} outside the sweep")


def mismatch_rows(kit, folder):
    deck, data, saves, groups = mismatch_deck(kit, folder)
    run_deck(deck, kit)
    columns = read_wrdata(data, saves)
    points = round((VGS_STOP - VGS_START) / MISMATCH_STEP) + 1
    vgs_points = [VGS_START + index * MISMATCH_STEP for index in range(points)]
    rows = []
    for device, width, length, nominal, samples in groups:
        def series(name, quantity):
            values = columns[opvar(name, device, quantity)]
            if len(values) != points:
                raise CharacterisationError(f"{data}: {len(values)} points, expected {points}")
            return values
        nominal_rows = [{"vgs_v": vgs, "gm_id_1_v": gm / abs(current)}
                        for vgs, gm, current in zip(vgs_points, series(nominal, "gm"), series(nominal, "ids"))]
        bias = interpolate_at_gmid(nominal_rows, MISMATCH_GMID)
        if bias is None:
            raise CharacterisationError(f"{data}: {nominal} never reaches gm/ID = {MISMATCH_GMID:g}")
        vgs = bias["vgs_v"]
        nominal_current = abs(value_at(series(nominal, "ids"), vgs_points, vgs))
        nominal_gm = value_at(series(nominal, "gm"), vgs_points, vgs)
        currents = [abs(value_at(series(name, "ids"), vgs_points, vgs)) for name in samples]
        thresholds = [value_at(series(name, "vth"), vgs_points, vgs) for name in samples]
        if len(set(currents)) < len(currents) // 2:
            raise CharacterisationError(f"{data}: samples of {device} {width:g}x{length:g} are not independent")
        sigma_current = statistics.stdev(currents)
        rows.append({"device": f"sg13_lv_{device}", "w_um": width, "l_um": length,
                     "vgs_v": vgs, "id_ua": nominal_current * 1e6, "samples": len(samples),
                     "sigma_vth_mv": statistics.stdev(thresholds) * 1e3,
                     "sigma_id_pct": sigma_current / statistics.mean(currents) * 100,
                     "sigma_vgs_mv": sigma_current / nominal_gm * 1e3})
    return rows


# Tables

def write_table(path, note, fields, rows, formats):
    lines = [f"# Generated by `{COMMAND}` ({GENERATOR}), do not edit. {note}",
             ",".join(fields)]
    for row in rows:
        lines.append(",".join(formats.get(field, "{}").format(row[field]) for field in fields))
    path.write_text("\n".join(lines) + "\n")


GMID_FIELDS = ("l_um", "vgs_v", "id_w_ua_um", "gm_id_1_v", "gm_gds", "ft_ghz")
GMID_FORMATS = {"l_um": "{:g}", "vgs_v": "{:.3f}", "id_w_ua_um": "{:.4g}",
                "gm_id_1_v": "{:.3f}", "gm_gds": "{:.1f}", "ft_ghz": "{:.3g}"}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--build", default="build/characterisation", help="run folder for decks and logs")
    parser.add_argument("--kit", default="build/kit", help="folder with .spiceinit and corner headers")
    parser.add_argument("--tables", default="spice/characterisation/tables", help="output folder")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--only", nargs="+", default=["gmid", "delay", "mismatch"],
                        choices=["gmid", "delay", "mismatch"])
    arguments = parser.parse_args()

    build = (REPO / arguments.build).resolve()
    kit = (REPO / arguments.kit).resolve()
    tables = (REPO / arguments.tables).resolve()
    if not (kit / ".spiceinit").is_file():
        raise CharacterisationError(f"{kit}/.spiceinit missing, run make kit")
    if shutil.which("ngspice") is None:
        raise CharacterisationError("ngspice not on PATH")
    build.mkdir(parents=True, exist_ok=True)
    tables.mkdir(parents=True, exist_ok=True)

    # Keep to two ngspice processes because the machine is shared.
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=MAX_JOBS) as pool:
        if "gmid" in arguments.only:
            for corner in arguments.corners:
                for device in DEVICES:
                    jobs[("gmid", device, corner)] = pool.submit(gmid_rows, device, corner, kit, build)
        if "delay" in arguments.only:
            for corner in arguments.corners:
                jobs[("delay", corner)] = pool.submit(delay_rows, corner, kit, build)
        if "mismatch" in arguments.only:
            jobs[("mismatch",)] = pool.submit(mismatch_rows, kit, build)
        results, failures = {}, []
        for key, job in jobs.items():
            try:
                results[key] = job.result()
            except CharacterisationError as error:
                failures.append(str(error))
    if failures:
        for failure in failures:
            print(f"characterise: {failure}", file=sys.stderr)
        raise CharacterisationError(f"{len(failures)} of {len(jobs)} runs failed, no table written")

    if "gmid" in arguments.only:
        digest = []
        for corner in arguments.corners:
            for device in DEVICES:
                rows = results[("gmid", device, corner)]
                write_table(tables / f"gmid_{device}_{corner}.csv",
                            f"sg13_lv_{device}, W = {SWEEP_WIDTH:g} um, |VDS| = {SWEEP_VDS:g} V, "
                            f"{corner} ({CORNERS[corner]})."
                            + (" Magnitudes for PMOS." if device == "pmos" else ""),
                            GMID_FIELDS, rows, GMID_FORMATS)
                for length in LENGTHS:
                    for target in GMID_TARGETS:
                        point = interpolate_at_gmid([row for row in rows if row["l_um"] == length], target)
                        if point is None:
                            raise CharacterisationError(f"{device} {corner} L={length}: gm/ID {target:g} not reached")
                        digest.append(dict(point, device=f"sg13_lv_{device}", corner=corner,
                                           l_um=length, gm_id_1_v=target))
        write_table(tables / "gmid_digest.csv",
                    f"Linear interpolation of the gm/ID tables, W = {SWEEP_WIDTH:g} um, "
                    f"|VDS| = {SWEEP_VDS:g} V.",
                    ("device", "corner") + GMID_FIELDS, digest, GMID_FORMATS)
    if "delay" in arguments.only:
        rows = [row for corner in arguments.corners for row in results[("delay", corner)]]
        write_table(tables / "inverter_delay.csv",
                    f"Third stage of a five-inverter chain, Wn = {INVERTER_WN:g} um, "
                    f"Wp = {INVERTER_WN * INVERTER_RATIO:g} um, 50% delays and 10-90% edges.",
                    ("corner", "l_um", "fanout", "tphl_ps", "tplh_ps", "tp_ps", "trise_ps", "tfall_ps"),
                    rows, {"l_um": "{:g}", "tphl_ps": "{:.2f}", "tplh_ps": "{:.2f}", "tp_ps": "{:.2f}",
                           "trise_ps": "{:.2f}", "tfall_ps": "{:.2f}"})
    if "mismatch" in arguments.only:
        section, replacement = MISMATCH_SECTION
        write_table(tables / "mismatch_tt.csv",
                    f"tt with cornerMOSlv.lib {replacement} in place of {section}, seed 1, "
                    f"|VDS| = {SWEEP_VDS:g} V, biased at nominal gm/ID = {MISMATCH_GMID:g}.",
                    ("device", "w_um", "l_um", "vgs_v", "id_ua", "samples",
                     "sigma_vth_mv", "sigma_id_pct", "sigma_vgs_mv"),
                    results[("mismatch",)],
                    {"w_um": "{:g}", "l_um": "{:g}", "vgs_v": "{:.3f}", "id_ua": "{:.3g}",
                     "sigma_vth_mv": "{:.2f}", "sigma_id_pct": "{:.2f}", "sigma_vgs_mv": "{:.2f}"})


if __name__ == "__main__":
    try:
        main()
    except CharacterisationError as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(1)
