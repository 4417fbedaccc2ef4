#!/usr/bin/env python3
"""Closed-loop bench of the Prilok PLL: transistor loop, R8 time-step slice and behavioural loop."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOOP = ROOT / "benches" / "loop"
BUILD = ROOT / "build"
LOGIC = BUILD / "loop" / "loop_logic.vvp"
MEASURE = BUILD / "bin" / "loop_measure"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

REF_PERIOD = 10e-9
TARGET = 800e6
RATIO = 8
RATIO_CODE = 2
TRACK_CYCLES = 100
TARGET_ERROR = 150e-12
BASE_DELAY = 2e-9
TARGET_PERIOD = 1 / TARGET
LIMIT_CYCLES = 450
KP_TIME = 0.4e-12
KI_HZ = 640.0
FRAC_BITS = 12

# Logic timing, in reference cycles
RESET_CYCLES = 2
CLOSE_CYCLE = 14

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class BenchError(Exception):
    pass


class Runner:
    """Runs ngspice in the run folder and keeps the children's CPU time."""

    def __init__(self, run_dir):
        self.run_dir = Path(run_dir).resolve()
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.cpu = {}

    def ngspice(self, deck_name, text, label):
        deck = self.run_dir / deck_name
        deck.write_text(text)
        log = self.run_dir / (deck.stem + ".log")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.run_dir,
                                    stdout=handle, stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.cpu[label] = self.cpu.get(label, 0.0) + seconds
        output = log.read_text(errors="replace")
        check_log(output, log, result.returncode)
        return output


def check_log(output, log, returncode):
    if returncode != 0:
        raise BenchError(f"ngspice exited with {returncode}, see {log}")
    for pattern in (r"^[ \t]*Error", r"error:", r"Timestep too small", r"^ *meas .* failed!",
                    r"simulation\(s\) aborted", r"[Cc]annot open", r"[Cc]ould not find"):
        match = re.search(pattern, output, re.MULTILINE)
        if match:
            line = output[output.rfind("\n", 0, match.start()) + 1:].split("\n", 1)[0]
            raise BenchError(f"{log}: {line.strip()}")


def figures(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def need(values, names, where):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise BenchError(f"{where} printed no {', '.join(missing)}")
    return [values[name] for name in names]


def code_nodes(band, fine):
    bits = {}
    for index in range(5):
        bits[f"band{index}"] = (band >> index) & 1
    for index in range(9):
        bits[f"fine{index}"] = (fine >> index) & 1
    return bits


# Oscillator: bias, DAC and ring with their next stages, codes from kit buffers

def dco_deck(header, netlist, vdd, codes, steps):
    """One deck, one transient per code, each printing the mean period of the last 16 cycles."""
    period_guess = 1.0 / TARGET
    lines = [
        "* Prilok oscillator at a few codes, with the loop's loads",
        f".include {header}",
        f".include {netlist}",
        f".include {STDCELLS}",
        "",
        f"vana vdda 0 {vdd}",
        f"vdig vddd 0 {vdd}",
        "vpd pd_in 0 0",
        "xpd pd pd_in vddd 0 sg13g2_buf_1",
        "xen en pd vddd 0 sg13g2_inv_1",
        "vbypass bypass_in 0 0",
        "xbypass filter_bypass bypass_in vddd 0 sg13g2_buf_1",
    ]
    for name in [f"band{i}" for i in range(4, -1, -1)] + [f"fine{i}" for i in range(8, -1, -1)]:
        lines.append(f"v{name} {name}_in 0 0")
        lines.append(f"x{name} {name} {name}_in vddd 0 sg13g2_buf_1")
    lines += [
        "",
        "xbias vdda 0 pd ibias pll_bias",
        "xdac vdda 0 ibias band4 band3 band2 band1 band0 "
        "fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 filter_bypass idco pll_dac",
        "xring vdda 0 idco en ph0 ph1 ph2 pll_ring",
        "xdiv vdda 0 ph1 div_sel1 div_sel0 div_rst fb_clk pll_div",
        "xoutbuf vdda 0 ph0 out pll_outbuf",
        "vsel1 div_sel1 0 {vdd}".replace("{vdd}", str(vdd)),
        "vsel0 div_sel0 0 0",
        "vdivrst div_rst 0 0",
        "* wire loads as in the analog top",
        "cw_ibias ibias 0 10f",
        "cw_idco idco 0 15f",
        "cw_ph0 ph0 0 5f",
        "cw_ph1 ph1 0 5f",
        "cw_ph2 ph2 0 5f",
        "cw_fb fb_clk 0 10f",
        "cw_out out 0 10f",
        "cload out 0 100f",
        f".ic v(xring.n0)={vdd}",
        ".options method=trap",
        "",
        ".control",
    ]
    # 16 periods after 10 ns of settling, down to 400 MHz
    tstop = 10e-9 + 24 / 400e6
    tstep = period_guess / steps
    for index, (band, fine) in enumerate(codes):
        for node, bit in code_nodes(band, fine).items():
            lines.append(f"alter v{node} dc = {vdd * bit}")
        lines += [
            f"tran {tstep:.4g} {tstop:.4g} 0 {tstep:.4g}",
            f"meas tran first when v(out)={vdd / 2} rise=4 td=10n",
            f"meas tran last when v(out)={vdd / 2} rise=20 td=10n",
            f"let period_{index} = (last - first) / 16",
            f"let idco_{index} = v(idco)[length(idco) - 1]",
            f"let ibias_{index} = v(ibias)[length(ibias) - 1]",
            f"echo dco_code_{index} = {band * 512 + fine}",
            f"print period_{index} idco_{index} ibias_{index}",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure_dco(runner, header, netlist, vdd, codes, steps, tag):
    text = runner.ngspice(f"dco_{tag}.sp", dco_deck(header, netlist, vdd, codes, steps), "blocks")
    values = figures(text)
    results = []
    for index, code in enumerate(codes):
        period, idco, ibias = need(values, [f"period_{index}", f"idco_{index}", f"ibias_{index}"],
                                   f"dco_{tag}")
        if not period > 0:
            raise BenchError(f"dco_{tag}: no oscillation at band {code[0]} fine {code[1]}")
        results.append({"band": code[0], "fine": code[1], "freq": 1.0 / period,
                        "idco": idco, "ibias": ibias})
    return results


def find_codes(runner, header, netlist, vdd, steps):
    """Band and fine code for 800 MHz, and the fine step there, from three short sets."""
    coarse = measure_dco(runner, header, netlist, vdd, [(8, 256), (16, 256), (24, 256)],
                         steps, "bands")
    points = [(point["band"], point["freq"]) for point in coarse]
    band = None
    for (band_low, freq_low), (band_high, freq_high) in zip(points, points[1:]):
        if freq_low <= TARGET <= freq_high:
            band = band_low + (TARGET - freq_low) * (band_high - band_low) / (freq_high - freq_low)
    if band is None:
        slope = (points[-1][1] - points[0][1]) / (points[-1][0] - points[0][0])
        if slope <= 0:
            raise BenchError("the oscillator does not speed up with the band code")
        band = points[0][0] + (TARGET - points[0][1]) / slope
    band = min(31, max(0, round(band)))

    span = measure_dco(runner, header, netlist, vdd, [(band, 128), (band, 384)], steps, "fine")
    slope = (span[1]["freq"] - span[0]["freq"]) / 256.0
    if slope <= 0:
        raise BenchError(f"the oscillator does not speed up with the fine code at band {band}")
    centre = 128 + (TARGET - span[0]["freq"]) / slope
    if not 24 <= centre <= 488:
        raise BenchError(f"800 MHz lies at fine {centre:.1f} of band {band}, outside the fine range")
    centre = round(centre)

    local = measure_dco(runner, header, netlist, vdd, [(band, centre - 16), (band, centre + 16)],
                        steps, "step")
    step = (local[1]["freq"] - local[0]["freq"]) / 32.0
    if step <= 0:
        raise BenchError("the fine step at the 800 MHz code is not positive")
    fine = centre - 16 + (TARGET - local[0]["freq"]) / step
    if not 0 <= fine < 511:
        raise BenchError(f"the 800 MHz fine code {fine:.2f} is outside the DAC")
    nearest = local[0] if abs(fine - local[0]["fine"]) < abs(fine - local[1]["fine"]) else local[1]
    return {"band": band, "fine": fine, "step": step, "coarse": coarse, "span": span,
            "local": local, "idco": nearest["idco"], "ibias": nearest["ibias"]}


def gains(step):
    """KP_TRACK and KI_TRACK in 2^-12 of a fine LSB, from the measured fine step."""
    lsb_time = step * REF_PERIOD / TARGET
    kp = KP_TIME / lsb_time
    ki = KI_HZ / step
    return round(kp * (1 << FRAC_BITS)), max(1, round(ki * (1 << FRAC_BITS)))


def preset_words(band, fine, gear, kp, ki, close_cycle, track_cycles):
    whole = int(math.floor(fine))
    frac = int(round((fine - whole) * (1 << FRAC_BITS)))
    if frac == 1 << FRAC_BITS:
        whole, frac = whole + 1, 0
    words = [RATIO_CODE, band, whole, frac, gear, kp, ki, RESET_CYCLES, close_cycle, track_cycles]
    return "".join(f"{word:04x}\n" for word in words)


# Transistor loop

def loop_deck(header, netlist, vdd, ref_delay, idco, ibias, tstep, tstop, wave, stop_on_done,
              stop_after_restart):
    logic_out = ("band4 band3 band2 band1 band0 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 "
                 "fine0 div_sel1 div_sel0 div_rst pd gear1 gear0 done").split()
    driven = logic_out[:18]
    lines = [
        "* Prilok closed loop on transistors with the logic in d_cosim",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'prilok_analog.sp'}",
        f".include {STDCELLS}",
        "",
        "* supplies, analog apart for its power",
        f"vana vdda 0 {vdd}",
        f"vdig vddd 0 {vdd}",
        "bianalog ianalog 0 v=i(vana)",
        "",
        "* 100 MHz reference through 50 ohm",
        f"vref ref_src 0 pulse(0 {vdd} {ref_delay:.6e} 300p 300p 4.7n 10n)",
        "rref ref_src ref_in 50",
        "",
        "xana vdda 0 ref_in band4 band3 band2 band1 band0",
        "+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0",
        "+ div_sel1 div_sel0 div_rst pd en filter_bypass ref fb early early_b out prilok_analog",
        "vbypass bypass_in 0 0",
        "xbypass filter_bypass bypass_in vddd 0 sg13g2_buf_1",
        "cload out 0 100f",
        "",
        "* logic inputs, each loaded by a kit inverter as the logic's first gate",
        "ain [early fb ref] [early_d fb_d ref_d] in_bridge",
        f".model in_bridge adc_bridge in_low={vdd / 2} in_high={vdd / 2} "
        "rise_delay=10p fall_delay=10p",
        "xload_early early_l early vddd 0 sg13g2_inv_1",
        "xload_fb fb_l fb vddd 0 sg13g2_inv_1",
        "xload_ref ref_l ref vddd 0 sg13g2_inv_1",
        "",
        "* logic",
        "alogic [early_d fb_d ref_d]",
        "+ [" + " ".join(name + "_d" for name in logic_out) + "] logic_model",
        f".model logic_model d_cosim simulation=\"ivlng\" sim_args=[\"{LOGIC.name}\"] delay=10p",
        "",
        "* logic outputs, through kit cells into the analog blocks",
        "aout [" + " ".join(name + "_d" for name in driven) + "]",
        "+ [" + " ".join(name + "_b" for name in driven) + "] out_bridge",
        f".model out_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} "
        "input_load=1f t_rise=50p t_fall=50p",
    ]
    for name in driven:
        lines.append(f"xbuf_{name} {name} {name}_b vddd 0 sg13g2_buf_1")
    lines += [
        "xinv_en en pd_b vddd 0 sg13g2_inv_1",
        "",
        "* gear bits and the run's end, for the wave file",
        "aview [gear1_d gear0_d done_d] [gear1 gear0 done] view_bridge",
        f".model view_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} "
        "input_load=1f t_rise=20p t_fall=20p",
        "",
        "* start-up presets",
        f".ic v(xana.xring.n0)={vdd}",
        ".options method=trap klu",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
    ]
    if stop_on_done:
        lines.append(f"stop when v(done) > {vdd / 2}")
    lines += [
        f"tran {tstep:.4g} {tstop:.4g} 0 {tstep:.4g}",
    ]
    if stop_after_restart:
        lines += [
            f"meas tran restart_fb when v(fb)={vdd / 2} rise=1",
            "let restart_from = restart_fb - 5n",
            f"meas tran restart_ref when v(ref)={vdd / 2} rise=1 td=$&restart_from",
            "let restart_error = restart_fb - restart_ref",
            "print restart_fb restart_ref restart_error",
        ]
    if wave:
        lines.append(f"wrdata {wave} ref fb out gear1 gear0 ianalog")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_measure(runner, wave, vdd, extra=()):
    if not MEASURE.exists():
        raise BenchError(f"{MEASURE} is missing: build it with make")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run([str(MEASURE), "--wave", str(wave), "--vdd", str(vdd),
                             "--ratio", str(RATIO), "--track-cycles", str(TRACK_CYCLES), *extra],
                            cwd=runner.run_dir, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    runner.cpu["measure"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        raise BenchError("loop_measure failed: " + (result.stderr.strip() or result.stdout.strip()))
    values = figures(result.stdout)
    need(values, ["first_phase_error_ps", "limit_cycle_pp_ps", "locked", "analog_power_mw"],
         "loop_measure")
    return result.stdout, values


def link_logic(run_dir):
    if not LOGIC.exists():
        raise BenchError(f"{LOGIC} is missing: build it with make")
    target = Path(run_dir) / LOGIC.name
    if target.exists() or target.is_symlink():
        target.unlink()
    shutil.copy(LOGIC, target)


def corner_inputs():
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "?")
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set: run this bench through signoff")
    return run_dir, header, netlist, vdd, corner


def print_figures(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    sys.stdout.flush()


def tune_delay(restart_error, target):
    """Reference delay that gives the wanted error at the first fb edge after the close.

    A later reference lowers the error, a little less than one for one because
    the code writes before the close move with it, until the divider's release
    crosses a DCO edge and the error jumps by a DCO period. The reachable
    errors span one DCO period above the divider's restart latency, so when
    neither +target nor -target lies among them we keep the error seen that
    comes nearest to either. The first error, at the base delay, is the divider's natural restart."""
    points = [(BASE_DELAY, restart_error(BASE_DELAY))]
    for aim in (target, -target):
        for _ in range(3):
            (delay, error), slope = points[-1], -1.0
            if len(points) >= 2:
                slope = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
                if not -1.5 < slope < -0.3:
                    slope = -1.0
            delay += (aim - error) / slope
            points.append((delay, restart_error(delay)))
            if abs(points[-1][1] - aim) < 10e-12:
                return points[-1][0], [error for _, error in points]
            # A miss by a large part of a DCO period means a jump, so this aim is out of reach
            if abs(points[-1][1] - aim) > TARGET_PERIOD / 3:
                break
    best = min(points, key=lambda point: abs(abs(point[1]) - target))
    print(f"# {target * 1e12:.0f} ps is out of the divider's reach; the restart errors were "
          + ", ".join(f"{error * 1e12:.1f}" for _, error in points) + " ps")
    return best[0], [error for _, error in points]


def tune_reference(runner, header, netlist, vdd, dco, tstep, target):
    stop = (CLOSE_CYCLE + 4) * REF_PERIOD
    attempt = [0]

    def restart_error(delay):
        deck = loop_deck(header, netlist, vdd, delay, dco["idco"], dco["ibias"], tstep,
                         stop, None, False, True)
        text = runner.ngspice(f"restart_{attempt[0]}.sp", deck, "restart")
        attempt[0] += 1
        return need(figures(text), ["restart_error"], f"restart_{attempt[0] - 1}")[0]

    return tune_delay(restart_error, target)


def transistor_loop(steps):
    run_dir, header, netlist, vdd, corner = corner_inputs()
    runner = Runner(run_dir)
    link_logic(run_dir)

    # Oscillator at the corner
    dco = find_codes(runner, header, netlist, vdd, steps)
    kp, ki = gains(dco["step"])
    period = 1.0 / TARGET
    tstep = period / steps

    (run_dir / "loop_preset.hex").write_text(
        preset_words(dco["band"], dco["fine"], 0, kp, ki, CLOSE_CYCLE, TRACK_CYCLES))
    delay = BASE_DELAY

    # Whole loop from the 64x gear
    limit = (CLOSE_CYCLE + LIMIT_CYCLES) * REF_PERIOD
    deck = loop_deck(header, netlist, vdd, delay, dco["idco"], dco["ibias"], tstep, limit,
                     "loop.wave", True, False)
    runner.ngspice("loop.sp", deck, "loop")
    _, measured = run_measure(runner, run_dir / "loop.wave", vdd)

    results = dict(measured)
    results["restart_phase_error_ps"] = measured["first_phase_error_ps"]
    results["reference_delay_ps"] = delay * 1e12
    results["dco_band"] = dco["band"]
    results["dco_fine"] = dco["fine"]
    results["dco_fine_step_khz"] = dco["step"] / 1e3
    results["kp_track"] = kp
    results["ki_track"] = ki
    for point in dco["coarse"]:
        results[f"dco_band{point['band']}_mhz"] = point["freq"] / 1e6
    results["blocks_cpu_s"] = runner.cpu.get("blocks", 0.0)
    results["restart_cpu_s"] = runner.cpu.get("restart", 0.0)
    results["loop_cpu_s"] = runner.cpu.get("loop", 0.0)
    print(f"# corner {corner}, transistor loop at {steps} steps a DCO cycle")
    print_figures(results)


def slice_loop():
    """Finding R8: 100 ns of the closed loop in the tracking gear at 50, 100 and 200 steps."""
    run_dir, header, netlist, vdd, corner = corner_inputs()
    runner = Runner(run_dir)
    link_logic(run_dir)
    dco = find_codes(runner, header, netlist, vdd, 50)
    kp, ki = gains(dco["step"])
    (run_dir / "loop_preset.hex").write_text(
        preset_words(dco["band"], dco["fine"], 3, kp, ki, CLOSE_CYCLE, 0))
    period = 1.0 / TARGET
    delay = BASE_DELAY
    results = {}
    slices = {}
    # The slice closes on the divider's natural restart and runs 120 ns in the tracking gear
    tstop = (CLOSE_CYCLE + 12) * REF_PERIOD
    for steps in (50, 100, 200):
        label = f"slice{steps}"
        deck = loop_deck(header, netlist, vdd, delay, dco["idco"], dco["ibias"], period / steps,
                         tstop, f"{label}.wave", False, False)
        runner.ngspice(f"{label}.sp", deck, label)
        if not MEASURE.exists():
            raise BenchError(f"{MEASURE} is missing: build it with make")
        result = subprocess.run([str(MEASURE), "--wave", f"{label}.wave", "--vdd", str(vdd),
                                 "--ratio", str(RATIO), "--track-cycles", "10"],
                                cwd=run_dir, capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"loop_measure failed on {label}: " + result.stderr.strip())
        (limit_cycle,) = need(figures(result.stdout), ["limit_cycle_pp_ps"], label)
        slices[steps] = limit_cycle
        results[f"slice_{steps}_limit_cycle_pp_ps"] = limit_cycle
        results[f"slice_{steps}_cpu_s"] = runner.cpu[label]
        if steps == 50:
            (first,) = need(figures(result.stdout), ["first_phase_error_ps"], label)
            results["restart_phase_error_ps"] = first
    results["slice_50_200_difference_ps"] = abs(slices[50] - slices[200])
    results["slice_50_200_agree"] = int(abs(slices[50] - slices[200]) <= 1.0)
    print(f"# corner {corner}, 100 ns slices in the tracking gear")
    print_figures(results)


# Behavioural loop

BEHAVIOURAL_DCO = {"base_mhz": 350.0, "band_mhz": 37.0, "fine_mhz": 0.1445}


def behavioural_loop(run_dir, target):
    runner = Runner(run_dir)
    link_logic(run_dir)
    vdd = 1.2
    shutil.copy(LOOP / "loop_behavioural.sp", Path(run_dir) / "loop_behavioural.sp")

    band = 11
    step = BEHAVIOURAL_DCO["fine_mhz"] * 1e6
    fine = (TARGET / 1e6 - BEHAVIOURAL_DCO["base_mhz"] - band * BEHAVIOURAL_DCO["band_mhz"]) / \
        BEHAVIOURAL_DCO["fine_mhz"]
    kp, ki = gains(step)
    (Path(run_dir) / "loop_preset.hex").write_text(
        preset_words(band, fine, 0, kp, ki, CLOSE_CYCLE, TRACK_CYCLES))

    def params(ref_delay, tstop, stop_on_done, wave):
        lines = [
            f".param vdd={vdd} ref_mhz={REF_PERIOD ** -1 / 1e6:g} ref_delay={ref_delay:.6e}",
            ".param dco_base_mhz={base_mhz} dco_band_mhz={band_mhz} dco_fine_mhz={fine_mhz}"
            .format(**BEHAVIOURAL_DCO),
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "set numdgt=12",
        ]
        if stop_on_done:
            lines.append(f"stop when v(done) > {vdd / 2}")
        lines.append(f"tran 25p {tstop:.4g} 0 25p")
        lines += [
            f"meas tran restart_fb when v(fb)={vdd / 2} rise=1",
            "let restart_from = restart_fb - 5n",
            f"meas tran restart_ref when v(ref)={vdd / 2} rise=1 td=$&restart_from",
            "let restart_error = restart_fb - restart_ref",
            "print restart_error",
        ]
        if wave:
            lines.append(f"wrdata {wave} ref fb out gear1 gear0 ianalog")
        lines += [".endc", ""]
        (Path(run_dir) / "loop_params.sp").write_text("\n".join(lines))

    def restart_error(delay):
        params(delay, (CLOSE_CYCLE + 4) * REF_PERIOD, False, None)
        text = runner.ngspice("loop_behavioural.sp", (LOOP / "loop_behavioural.sp").read_text(),
                              "restart")
        return need(figures(text), ["restart_error"], "behavioural restart")[0]

    delay, errors = tune_delay(restart_error, target)

    params(delay, (CLOSE_CYCLE + LIMIT_CYCLES) * REF_PERIOD, True, "loop.wave")
    runner.ngspice("loop_behavioural.sp", (LOOP / "loop_behavioural.sp").read_text(), "loop")
    _, measured = run_measure(runner, runner.run_dir / "loop.wave", vdd)

    # The behavioural deck has no analog supply to speak of
    measured.pop("analog_power_mw", None)
    results = dict(measured)
    results["restart_phase_error_ps"] = measured["first_phase_error_ps"]
    results["reference_delay_ps"] = delay * 1e12
    results["kp_track"] = kp
    results["ki_track"] = ki
    results["loop_cpu_s"] = runner.cpu["loop"]
    print("# behavioural oscillator, divider and detector around the logic")
    print_figures(results)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mode", choices=["model", "loop", "slice", "behavioural"],
                        default=os.environ.get("PRILOK_LOOP_MODE", "loop"))
    parser.add_argument("--run-dir", default=str(BUILD / "loop" / "behavioural"),
                        help="run folder of the behavioural loop")
    parser.add_argument("--steps", type=int, default=50, help="time steps a DCO cycle")
    parser.add_argument("--target-ps", type=float, default=TARGET_ERROR * 1e12,
                        help="first phase error of the behavioural loop")
    arguments = parser.parse_args()
    try:
        if arguments.mode == "model":
            sys.path.insert(0, str(ROOT / "benches"))
            import pll_blocks
            pll_blocks.model_bench(*corner_inputs())
        elif arguments.mode == "loop":
            transistor_loop(arguments.steps)
        elif arguments.mode == "slice":
            slice_loop()
        else:
            behavioural_loop(arguments.run_dir, arguments.target_ps * 1e-12)
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"pll_loop: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
