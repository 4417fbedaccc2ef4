#!/usr/bin/env python3
"""Closed-loop bench of the Prilok PLL: settling run, transistor run and the model's comparison."""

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
BUILD = ROOT / "build"
LOGIC = BUILD / "loop" / "loop_logic.vvp"
SETTLE = BUILD / "loop" / "loop_settle.vvp"
MEASURE = BUILD / "bin" / "loop_measure"
MODEL = BUILD / "bin" / "prilok_model"

REF_PERIOD = 10e-9
REF_DELAY = 2e-9
TARGET = 800e6
TARGET_PERIOD = 1 / TARGET
RATIO = 8
RATIO_CODE = 2
FRAC_BITS = 12
STEPS = 50

# Register sequence, in reference cycles. The wrapper writes from two cycles
# after reset and closes once the seven writes are in.
RESET_CYCLES = 1
CLOSE_CYCLE = 10

# In the transistor decks the reference's first cycles, which carry only the
# reset and the register writes while the DCO's inputs are held at the preset,
# come every 2 ns, so the ring runs 38 ns before the close instead of 102 ns.
FAST_CYCLES = 9
FAST_PERIOD = 2e-9


def ref_edge(cycle):
    """Rising edge of the transistor decks' reference source in a cycle."""
    if cycle < FAST_CYCLES:
        return REF_DELAY + cycle * FAST_PERIOD
    return REF_DELAY + (FAST_CYCLES - 1) * FAST_PERIOD + (cycle - FAST_CYCLES + 1) * REF_PERIOD


def reference_lines(vdd):
    """The reference through 50 ohm: a burst of fast cycles, then the 100 MHz pulse."""
    points = []
    for cycle in range(FAST_CYCLES):
        edge = ref_edge(cycle)
        points += [(edge, 0.0), (edge + 300e-12, vdd), (edge + 1.0e-9, vdd), (edge + 1.3e-9, 0.0)]
    pwl = " ".join(f"{time:.6e} {level:g}" for time, level in points)
    return [
        f"vref ref_src ref_burst pulse(0 {vdd} {ref_edge(FAST_CYCLES):.6e} 300p 300p 4.7n 10n)",
        f"vburst ref_burst 0 pwl(0 0 {pwl})",
        "rref ref_src ref_in 50",
    ]

# Settling run. The logic asserts lock at the end of its second 64-cycle
# window in the tracking gear, so the run goes on for 200 cycles there.
SETTLE_TRACK_CYCLES = 200
MEASURE_CYCLES = 100
SETTLE_GUARD_CYCLES = 1500
SETTLE_STEP = 25e-12

# Transistor run: the first error is measured at the fb edge after the
# reference step, which lands three cycles after the close.
STEP_ERROR = 150e-12
FIRST_CYCLE = CLOSE_CYCLE + 3
HOLD_MIN = 6
HOLD_MAX = 18

# The logic's register writes step the band from 0 to 16, back to 0 and then
# to the preset in cycles 0 to 5, and every band step kicks the DCO's gate
# line by about 150 uV a band unit. Through the bypass switch the line
# recovers with about 45 ns, so at a close in cycle 10 some 0.3 mV was left,
# which the filter then held for microseconds (1.2 MHz fast at slow). The
# DCO's code and filter_bypass therefore hold the preset from the operating
# point until a cycle and a half before the close, when the logic drives the
# same levels, as in a loop that has sat on its band long before it locks.
PRESET_HOLD_END = ref_edge(CLOSE_CYCLE) - 1.5 * REF_PERIOD
CORRECTION_CYCLES = 10

# After the held 64x gear the register port steps down through 16x and 4x.
# Each write waits, from the gear's fewest cycles, for the edge at which the
# integrator is back where the gear found it, which stands in for the window
# mean that the logic loads at its own shifts. Dropping straight from 64x to
# the tracking gear left up to 100 ps for a 1.5 ps step to remove, and the
# limit cycle read that ramp.
LOWER_MIN = 4
LOWER_MAX = 12

# The limit cycle is taken over the tracking cycles that follow the first
# change of sign there. The wrapper stops six cycles after the window, since
# its own decisions may turn before the measured error does: the gear bits
# reach the wave a cycle after the write, and near zero the detector's offset
# can set the decision apart from the measured sign. At slow in the clean-clone
# run on 81cbcd3 the wrapper turned at the gear's first decision, which the
# measurement does not see, and the measured error seven cycles later. The
# wrapper now counts its turn from the gear's second decision. The guard ends
# a gear that never turns.
LIMIT_CYCLES = 28
TURN_CYCLES = LIMIT_CYCLES + 6
TRACK_GUARD_CYCLES = 80

# Whole transistor loop through the gears, outside CI
WHOLE_GUARD_CYCLES = 700

# The settling run judges lock by the logic's own lock output, which must rise
# in the tracking gear and stay high to the end of the run. loop_measure's rule
# (every edge of 100 tracking cycles within 100 ps, eight DCO cycles in every
# reference cycle) is printed beside it.

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class BenchError(Exception):
    pass


class Runner:
    """Runs ngspice and the tools in the run folder and keeps their CPU time by part."""

    def __init__(self, run_dir):
        self.run_dir = Path(run_dir).resolve()
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.cpu = {}

    def command(self, arguments, label, log_name=None):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        if log_name:
            with open(self.run_dir / log_name, "w") as handle:
                result = subprocess.run(arguments, cwd=self.run_dir, stdout=handle,
                                        stderr=subprocess.STDOUT, text=True)
        else:
            result = subprocess.run(arguments, cwd=self.run_dir, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.cpu[label] = self.cpu.get(label, 0.0) + seconds
        return result

    def ngspice(self, deck_name, text, label):
        deck = self.run_dir / deck_name
        deck.write_text(text)
        log = self.run_dir / (deck.stem + ".log")
        result = self.command(["ngspice", "-b", deck.name], label, log.name)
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


def copy_program(source, run_dir):
    if not source.exists():
        raise BenchError(f"{source} is missing: build it with make")
    target = Path(run_dir) / source.name
    if target.exists() or target.is_symlink():
        target.unlink()
    shutil.copy(source, target)


def print_group(comment, values):
    print(f"# {comment}")
    for name, value in values.items():
        if isinstance(value, float):
            print(f"{name} = {value:.6g}")
        else:
            print(f"{name} = {value}")
    sys.stdout.flush()


# Oscillator and divider near 800 MHz, and the code that runs at 800 MHz while
# the fine code dithers as the loop dithers it

PATTERN_CYCLES = 6
DITHER_REACH = 8
PATTERN_SETTLE = 12e-9


def dither(fraction, cycles):
    """First-order delta-sigma sequence of the fraction, one bit a reference cycle."""
    accumulator = 0.0
    bits = []
    for _ in range(cycles):
        accumulator += fraction
        bits.append(1 if accumulator >= 1.0 else 0)
        accumulator -= bits[-1]
    return bits


def dither_deck(header, netlist, vdd, band, codes, steps=STEPS):
    """Oscillator, divider and detector with the fine code stepping once a reference cycle."""
    edge = 50e-12
    lines = [
        "* Prilok oscillator with a dithered fine code, with the loop's loads",
        f".include {header}",
        f".include {netlist}",
        "",
        f"vana vdda 0 {vdd}",
        f"vdig vddd 0 {vdd}",
        "vpd pd_in 0 0",
        "xpd pd pd_in vddd 0 sg13g2_buf_1",
        "xen en pd vddd 0 sg13g2_inv_1",
        "* gate-line filter bypassed until the settling ends, as until the close in the",
        "* loop, so the gate line starts from the bias as the loop leaves it",
        f"vbypass bypass_in 0 pwl(0 {vdd} {PATTERN_SETTLE:.4g} {vdd} "
        f"{PATTERN_SETTLE + 50e-12:.4g} 0)",
        "xbypass filter_bypass bypass_in vddd 0 sg13g2_buf_1",
        f"vsel1 sel1_in 0 {vdd}",
        "xsel1 div_sel1 sel1_in vddd 0 sg13g2_buf_1",
        "vsel0 sel0_in 0 0",
        "xsel0 div_sel0 sel0_in vddd 0 sg13g2_buf_1",
        "vdivrst divrst_in 0 0",
        "xdivrst div_rst divrst_in vddd 0 sg13g2_buf_1",
        "vrefin ref_in 0 0",
        "xrefbuf vdda 0 ref_in ref_clk pll_refbuf",
        "",
        "* code bits through kit buffers, the fine code held for 22 ns and then",
        "* stepped at every 10 ns as the delta-sigma steps it",
    ]
    for index in range(5):
        level = vdd * ((band >> index) & 1)
        lines.append(f"vband{index} band{index}_in 0 {level}")
        lines.append(f"xband{index} band{index} band{index}_in vddd 0 sg13g2_buf_1")
    for index in range(9):
        levels = [vdd * ((code >> index) & 1) for code in codes]
        points = [(0.0, levels[0])]
        for cycle in range(1, len(codes)):
            if levels[cycle] != levels[cycle - 1]:
                when = PATTERN_SETTLE + cycle * REF_PERIOD
                points += [(when, levels[cycle - 1]), (when + edge, levels[cycle])]
        pwl = " ".join(f"{time:.6e} {level:g}" for time, level in points)
        lines.append(f"vfine{index} fine{index}_in 0 pwl({pwl})")
        lines.append(f"xfine{index} fine{index} fine{index}_in vddd 0 sg13g2_buf_1")
    lines += analog_lines(vdd, loop_tolerance=True) + ["", ".control"]
    start = PATTERN_SETTLE + REF_PERIOD
    stop = start + (len(codes) - 2) * REF_PERIOD
    tstep = TARGET_PERIOD / steps
    half = vdd / 2
    lines += [
        f"tran {tstep:.4g} {stop + 2 * TARGET_PERIOD:.4g} 0 {tstep:.4g}",
        f"meas tran edge_start when v(ph1)={half} rise=1 td={start:.6e}",
        f"meas tran edge_stop when v(ph1)={half} rise=1 td={stop:.6e}",
        "print edge_start edge_stop",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), start, stop


def dithered_code(runner, header, netlist, vdd, band, fine, step, tag, steps=STEPS):
    """Mean frequency over whole reference cycles with the fine code dithered about fine."""
    whole = int(math.floor(fine))
    bits = dither(fine - whole, PATTERN_CYCLES)
    codes = [whole] + [whole + bit for bit in bits] + [whole]
    deck, start, stop = dither_deck(header, netlist, vdd, band, codes, steps)
    text = runner.ngspice(f"dither_{tag}.sp", deck, "blocks")
    edge_start, edge_stop = need(figures(text), ["edge_start", "edge_stop"], f"dither_{tag}")
    # The window from the first ph1 edge after the dither starts to the first
    # after it ends holds a whole number of DCO periods
    periods = round((edge_stop - edge_start) * TARGET)
    if periods < 1:
        raise BenchError(f"dither_{tag}: the oscillator did not run")
    frequency = periods / (edge_stop - edge_start)
    mean = whole + sum(bits) / len(bits)
    return mean, frequency, mean + (TARGET - frequency) / step


def static_deck(header, netlist, vdd, codes, settle, periods, lowest, divider):
    """One transient per code, each printing the mean period and the divider's restart.

    The divider counts falling ph1 edges, so its delay and restart latency are
    taken from those."""
    lines = [
        "* Prilok oscillator and divider at a few codes, with the loop's loads",
        f".include {header}",
        f".include {netlist}",
        "",
        f"vana vdda 0 {vdd}",
        f"vdig vddd 0 {vdd}",
        "vpd pd_in 0 0",
        "xpd pd pd_in vddd 0 sg13g2_buf_1",
        "xen en pd vddd 0 sg13g2_inv_1",
        "vbypass bypass_in 0 0",
        "xbypass filter_bypass bypass_in vddd 0 sg13g2_buf_1",
        f"vsel1 sel1_in 0 {vdd}",
        "xsel1 div_sel1 sel1_in vddd 0 sg13g2_buf_1",
        "vsel0 sel0_in 0 0",
        "xsel0 div_sel0 sel0_in vddd 0 sg13g2_buf_1",
        "* divider held while the ring starts, then released",
        f"vdivrst divrst_in 0 pwl(0 {vdd} {settle:.4g} {vdd} {settle + 50e-12:.4g} 0)",
        "xdivrst div_rst divrst_in vddd 0 sg13g2_buf_1",
        "vrefin ref_in 0 0",
        "xrefbuf vdda 0 ref_in ref_clk pll_refbuf",
    ]
    for name in [f"band{i}" for i in range(4, -1, -1)] + [f"fine{i}" for i in range(8, -1, -1)]:
        lines.append(f"v{name} {name}_in 0 0")
        lines.append(f"x{name} {name} {name}_in vddd 0 sg13g2_buf_1")
    lines += analog_lines(vdd, divider) + ["", ".control"]
    tstop = settle + (periods + (6 if divider else 3)) / lowest
    tstep = TARGET_PERIOD / STEPS
    half = vdd / 2
    for index, (band, fine) in enumerate(codes):
        for node, bit in code_nodes(band, fine).items():
            lines.append(f"alter v{node} dc = {vdd * bit}")
        lines += [
            f"tran {tstep:.4g} {tstop:.4g} 0 {tstep:.4g}",
            f"meas tran first when v(ph1)={half} rise=2 td={settle:.4g}",
            f"meas tran last when v(ph1)={half} rise={periods + 2} td={settle:.4g}",
            f"let period_{index} = (last - first) / {periods}",
            f"print period_{index}",
        ]
        if divider:
            lines += [
                f"meas tran release when v(div_rst)={half} fall=1",
                f"meas tran ph1_first when v(ph1)={half} fall=1 td=$&release",
                f"meas tran fb_first when v(fb_clk)={half} rise=1 td=$&release",
                f"meas tran fb_second when v(fb_clk)={half} rise=2 td=$&release",
                f"let from_{index} = fb_second - period_{index}",
                f"meas tran ph1_before when v(ph1)={half} fall=1 td=$&from_{index}",
                f"let restart_{index} = fb_first - ph1_first",
                f"let delay_{index} = fb_second - ph1_before",
                f"print restart_{index} delay_{index}",
            ]
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def analog_lines(vdd, divider=True, loop_tolerance=False):
    """Bias, DCO, divider, detector and output buffer with the top's wire loads.

    Without the divider, a kit inv_2 stands for its clock input on ph1 and the
    detector goes too, because the divider takes most of the simulation time.
    ngspice runs a deck with XSPICE devices, as the loop's, at trtol 1, where the
    ring runs 160 ppm (one fine LSB) faster at tt than at the default of 7, so
    the dithered runs that set the preset code take that tolerance too. At the
    default the slow transistor run needed 39 tracking cycles to work off the
    difference. Held at 7, the loop deck's Icarus stopped on a time reversal."""
    lines = [
        "",
        "xbias vdda 0 pd ibias pll_bias",
        "xdco vdda 0 ibias band4 band3 band2 band1 band0 "
        "fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 filter_bypass en ph0 ph1 ph2 pll_dco",
        "xoutbuf vdda 0 ph0 out pll_outbuf",
    ]
    if divider:
        lines += [
            "xdiv vdda 0 ph1 div_sel1 div_sel0 div_rst fb_clk pll_div",
            "xdetector vdda 0 ref_clk fb_clk early early_b pll_bbpd",
        ]
    else:
        lines.append("xdivin ph1_load ph1 vdda 0 sg13g2_inv_2")
    lines += [
        "* wire loads as in the analog top",
        "cw_ibias ibias 0 10f",
        "cw_ph0 ph0 0 5f",
        "cw_ph1 ph1 0 5f",
        "cw_ph2 ph2 0 5f",
        "cw_ref ref_clk 0 20f",
        "cw_out out 0 10f",
        "cload out 0 100f",
    ]
    if divider:
        lines += ["cw_fb fb_clk 0 10f", "cw_early early 0 10f", "cw_early_b early_b 0 10f"]
    return lines + [f".ic v(xdco.n0)={vdd}",
                    ".options method=trap" + (" trtol=1" if loop_tolerance else "")]


def measure_static(runner, inputs, codes, tag, settle, periods, lowest, divider=False):
    _, header, netlist, vdd, _ = inputs
    text = runner.ngspice(f"dco_{tag}.sp", static_deck(header, netlist, vdd, codes, settle,
                                                        periods, lowest, divider), "blocks")
    values = figures(text)
    results = []
    for index, code in enumerate(codes):
        (period,) = need(values, [f"period_{index}"], f"dco_{tag}")
        if not period > 0:
            raise BenchError(f"dco_{tag}: no oscillation at band {code[0]} fine {code[1]}")
        result = {"band": code[0], "fine": code[1], "freq": 1.0 / period, "period": period}
        if divider:
            result["restart"], result["delay"] = need(
                values, [f"restart_{index}", f"delay_{index}"], f"dco_{tag}")
        results.append(result)
    return results


def find_codes(runner, inputs):
    """Band, fine code and fine step for 800 MHz, the DCO's curve there and the divider.

    Three bands at mid-code find the band and two codes a quarter from the
    fine ends find the code, with a kit inverter for the divider's input. Two
    codes 16 either side of it, with the divider and the detector, give the
    fine step and the divider's delay and restart. The code itself comes from dithered runs with
    the loop's loads, whose mean frequency differs from the static codes' by
    the DAC's switching kicks."""
    coarse = measure_static(runner, inputs, [(8, 256), (16, 256), (24, 256)], "bands",
                            5e-9, 4, 400e6)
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

    span = measure_static(runner, inputs, [(band, 128), (band, 384)], "fine", 5e-9, 8, 500e6)
    slope = (span[1]["freq"] - span[0]["freq"]) / 256.0
    if slope <= 0:
        raise BenchError(f"the oscillator does not speed up with the fine code at band {band}")
    centre = 128 + (TARGET - span[0]["freq"]) / slope
    if not 24 <= centre <= 488:
        raise BenchError(f"800 MHz lies at fine {centre:.1f} of band {band}, outside the fine range")
    centre = round(centre)

    # The divider's clock input follows ph1's mean, which falls for about 20 ns after the ring
    # starts from its operating point, so the divider is released only then. Released at 8 ns,
    # its restart read 205 ps shorter than its delay at tt, against ph1's fixed mid-rail crossings.
    local = measure_static(runner, inputs, [(band, centre - 16), (band, centre + 16)], "step",
                           24e-9, 8, 700e6, divider=True)
    step = (local[1]["freq"] - local[0]["freq"]) / 32.0
    if step <= 0:
        raise BenchError("the fine step at the 800 MHz code is not positive")
    fine = centre - 16 + (TARGET - local[0]["freq"]) / step
    nearest = min(local, key=lambda point: abs(point["freq"] - TARGET))

    # Dithered runs, a second one where the first landed far from the code it found. The
    # switching offset (0.5 to 0.8 MHz, 3 to 5 codes) is near constant over a few codes, so
    # the local step carries a landing within DITHER_REACH codes to the code.
    _, header, netlist, vdd, _ = inputs
    points = []
    for attempt in range(2):
        mean, frequency, fine = dithered_code(runner, header, netlist, vdd, band, fine, step,
                                              str(attempt))
        points.append((mean, frequency))
        if abs(fine - mean) <= DITHER_REACH:
            break
    if not 1 <= fine <= 510:
        raise BenchError(f"the 800 MHz fine code {fine:.2f} is outside the DAC")

    # Frequency against fine at the band: the wide codes, measured without the
    # divider, are moved onto the local codes' line at the code found, and the
    # whole curve then so that it meets the dithered point
    wide = [(point["fine"], point["freq"]) for point in span]
    near = [(point["fine"], point["freq"]) for point in local]
    load = interpolate(near, centre) - interpolate(wide, centre)
    curve = sorted([(code, frequency + load) for code, frequency in wide
                    if not centre - 16 <= code <= centre + 16] + near)
    offset = points[-1][1] - interpolate(curve, points[-1][0])
    curve = [(code, frequency + offset) for code, frequency in curve]
    return {"band": band, "fine": fine, "step": step, "curve": curve, "coarse": coarse,
            "dither": points, "dither_offset": offset, "load_offset": load,
            "period": nearest["period"],
            "restart": nearest["restart"], "delay": nearest["delay"]}


def interpolate(curve, code):
    for (low, f_low), (high, f_high) in zip(curve, curve[1:]):
        if low <= code <= high:
            return f_low + (code - low) * (f_high - f_low) / (high - low)
    # Straight on past the ends
    (low, f_low), (high, f_high) = (curve[0], curve[1]) if code < curve[0][0] else \
        (curve[-2], curve[-1])
    return f_low + (code - low) * (f_high - f_low) / (high - low)


def logic_step():
    """Tracking step (s) and ki (DCO Hz a cycle) that the logic sets at ratio 8.

    KpTime and KiTime in rtl/prilok_pkg.sv count 2^-12 fine LSB for a count
    difference D of one, and D counts are 3 D / (28672 T) Hz of fine step."""
    text = (ROOT / "rtl" / "prilok_pkg.sv").read_text()
    values = {}
    for name in (f"KpTime{RATIO}", f"KiTime{RATIO}"):
        match = re.search(rf"localparam int {name}\s*=\s*(\d+);", text)
        if not match:
            raise BenchError(f"rtl/prilok_pkg.sv has no {name}")
        values[name] = int(match.group(1))
    per_count = (1 << FRAC_BITS) * 28672 / 3
    kp_time = values[f"KpTime{RATIO}"] / (per_count / REF_PERIOD)
    ki_hz = values[f"KiTime{RATIO}"] / (10 * per_count * REF_PERIOD) * RATIO
    return kp_time, ki_hz


def gains(step):
    """KP_TRACK and KI_TRACK in 2^-12 of a fine LSB, from the measured fine step."""
    kp_time, ki_hz = logic_step()
    lsb_time = step * REF_PERIOD / TARGET
    kp = kp_time / lsb_time
    ki = ki_hz / step
    return round(kp * (1 << FRAC_BITS)), max(1, round(ki * (1 << FRAC_BITS)))


def preset_code(dco):
    fine = dco["fine"]
    whole = int(math.floor(fine))
    frac = int(round((fine - whole) * (1 << FRAC_BITS)))
    if frac == 1 << FRAC_BITS:
        whole, frac = whole + 1, 0
    return whole, frac


def preset_levels(dco):
    """The DCO's inputs as the logic drives them once its preset is written."""
    levels = code_nodes(dco["band"], preset_code(dco)[0])
    levels["filter_bypass"] = 1
    return levels


def preset_words(dco, gear, kp, ki, track_cycles, hold=False, gear_from=0, gear_until=0,
                 gear_end=3, lower=(0, 0), track_guard=0):
    whole, frac = preset_code(dco)
    words = [RATIO_CODE, dco["band"], whole, frac, gear, kp, ki, RESET_CYCLES, CLOSE_CYCLE,
             track_cycles, int(hold), gear_from, gear_until, gear_end, *lower,
             int(track_guard > 0), track_guard]
    return "".join(f"{word:04x}\n" for word in words)


# Measurement

def run_measure(runner, wave, vdd, track_cycles, label, extra=()):
    if not MEASURE.exists():
        raise BenchError(f"{MEASURE} is missing: build it with make")
    result = runner.command([str(MEASURE), "--wave", str(wave), "--vdd", str(vdd),
                             "--ratio", str(RATIO), "--track-cycles", str(track_cycles), *extra],
                            label)
    if result.returncode != 0:
        raise BenchError(f"loop_measure failed on {wave}: " +
                         (result.stderr.strip() or result.stdout.strip()))
    values = figures(result.stdout)
    need(values, ["first_phase_error_ps", "limit_cycle_pp_ps", "locked", "track_held"],
         "loop_measure")
    return values


def gear_writes(log_text):
    writes = [(int(gear), int(edge)) for gear, edge in
              re.findall(r"loop_logic: gear (\d+) written at ref edge (\d+)", log_text)]
    if [gear for gear, _ in writes] != [1, 2, 3]:
        raise BenchError("the wrapper wrote the gears " +
                         (", ".join(str(gear) for gear, _ in writes) or "never") +
                         " where 1, 2 and 3 were due")
    return [edge for _, edge in writes]


# Settling run: fitted DCO and divider around the logic

def settle_deck(vdd, dco):
    names = ("band4 band3 band2 band1 band0 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 "
             "fine0 div_sel1 div_sel0 div_rst pd filter_bypass gear1 gear0 lock done").split()
    fines = [fine for fine, _ in dco["curve"]]
    freqs = [freq for _, freq in dco["curve"]]
    # Straight on past the end points, so the code can wander anywhere in the DAC
    low = freqs[0] - (freqs[1] - freqs[0]) / (fines[1] - fines[0]) * (fines[0] + 1)
    high = freqs[-1] + (freqs[-1] - freqs[-2]) / (fines[-1] - fines[-2]) * (512 - fines[-1])
    control = [-1] + fines + [512]
    frequency = [low] + freqs + [high]
    weights = " + ".join(f"{1 << bit}*v(f{bit})" for bit in range(9))
    half = vdd / 2
    lines = [
        "* Prilok settling run: DCO and divider fitted to the corner, around the logic",
        "",
        "* logic, divider and detector",
        "alogic [fb_d dco_d ref_d]",
        "+ [" + " ".join(name + "_d" for name in names) + " divided_d early_d] logic_model",
        f".model logic_model d_cosim simulation=\"ivlng\" sim_args=[\"{SETTLE.name}\"] delay=1p",
        "adelay divided_d fb_d delay_model",
        f".model delay_model d_buffer rise_delay={dco['delay']:.6e} fall_delay={dco['delay']:.6e}",
        "+ input_load=1f",
        "",
        "* fine code on node ctl",
        "abits [" + " ".join(f"fine{bit}_d" for bit in range(9)) + "]",
        "+ [" + " ".join(f"f{bit}" for bit in range(9)) + "] code_bridge",
        ".model code_bridge dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f "
        "t_rise=10p t_fall=10p",
        f"bctl ctl 0 v={{{weights}}}",
        "rctl ctl 0 1meg",
        "",
        "* oscillator, frequency against fine code at the preset band",
        "adco ctl dco_d dco_model",
        ".model dco_model d_osc cntl_array=[" + " ".join(f"{value:g}" for value in control) + "]",
        "+ freq_array=[" + " ".join(f"{value:.9e}" for value in frequency) + "]",
        "+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p",
        "",
        "* reference",
        f"vref ref_src 0 pulse(0 1 {REF_DELAY:.6e} 1p 1p {REF_PERIOD / 2 - 1e-12:.6e} "
        f"{REF_PERIOD:.6e})",
        "aref [ref_src] [ref_d] ref_bridge",
        ".model ref_bridge adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p",
        "",
        "* nodes for the wave file",
        "aview [ref_d fb_d dco_d gear1_d gear0_d lock_d done_d div_rst_d]",
        "+ [ref fb out gear1 gear0 lock done div_rst] view_bridge",
        f".model view_bridge dac_bridge out_low=0 out_high={vdd} out_undef={half} input_load=1f",
        "+ t_rise=20p t_fall=20p",
        "",
        ".options method=trap",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"stop when v(done) > {half}",
        f"tran {SETTLE_STEP:.4g} {(CLOSE_CYCLE + SETTLE_GUARD_CYCLES) * REF_PERIOD:.4g} 0 "
        f"{SETTLE_STEP:.4g}",
        "wrdata settle.wave ref fb out gear1 gear0 lock done div_rst",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def settling_run(runner, vdd, dco, kp, ki):
    run_dir = runner.run_dir
    copy_program(SETTLE, run_dir)
    (run_dir / "loop_preset.hex").write_text(preset_words(dco, 0, kp, ki, SETTLE_TRACK_CYCLES))
    # The first fb edge follows the DCO edge after the release that the divider measurement saw
    edge = 1 + round((dco["restart"] - dco["delay"]) / dco["period"])
    if edge < 1:
        raise BenchError(f"the divider's restart ({dco['restart'] * 1e12:.0f} ps) is shorter "
                         f"than its delay ({dco['delay'] * 1e12:.0f} ps)")
    (run_dir / "loop_divider.hex").write_text(f"{edge:08x}\n")
    text = runner.ngspice("settle.sp", settle_deck(vdd, dco), "settle")
    if "loop_settle: error" in text or "loop_logic: error" in text:
        raise BenchError("the settling run's logic stopped on its preset files")
    values = run_measure(runner, run_dir / "settle.wave", vdd, MEASURE_CYCLES, "settle")
    need(values, ["lock_held"], "loop_measure")
    return {"locked": int(values["lock_held"] == 1),
            "measure_locked": int(values["locked"] == 1 and values["track_held"] == 1),
            "lock_rise_ns": values.get("lock_rise_ns", -1.0),
            "first_phase_error_ps": values["first_phase_error_ps"],
            "track_start_ns": values["track_start_ns"],
            "limit_cycle_pp_ps": values["limit_cycle_pp_ps"],
            "phase_error_mean_ps": values["phase_error_mean_ps"],
            "divider_first_edge": edge}


# Transistor run: every analog block, started in lock, with the logic in d_cosim

LOGIC_OUT = ("band4 band3 band2 band1 band0 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 "
             "fine0 div_sel1 div_sel0 div_rst pd filter_bypass gear1 gear0 lock done").split()
DRIVEN = LOGIC_OUT[:19]


def loop_deck(header, netlist, vdd, tstep, tstop, control, held=None, klu=True):
    half = vdd / 2
    held = held or {}
    lines = [
        "* Prilok closed loop on transistors with the logic in d_cosim",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'prilok_analog.sp'}",
        "",
        "* supplies, analog apart for its power",
        f"vana vdda 0 {vdd}",
        f"vdig vddd 0 {vdd}",
        "bianalog ianalog 0 v=i(vana)",
        "",
        "* 100 MHz reference through 50 ohm, its first cycles fast",
        *reference_lines(vdd),
        "",
        "xana vdda 0 ref_in band4 band3 band2 band1 band0",
        "+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0",
        "+ div_sel1 div_sel0 div_rst pd en filter_bypass ref fb early early_b out prilok_analog",
        "cload out 0 100f",
        "",
        "* logic inputs, each loaded by a kit inverter as the logic's first gate",
        "ain [early fb ref] [early_d fb_d ref_d] in_bridge",
        f".model in_bridge adc_bridge in_low={half} in_high={half} "
        "rise_delay=10p fall_delay=10p",
        "xload_early early_l early vddd 0 sg13g2_inv_1",
        "xload_fb fb_l fb vddd 0 sg13g2_inv_1",
        "xload_ref ref_l ref vddd 0 sg13g2_inv_1",
        "",
        "* logic",
        "alogic [early_d fb_d ref_d]",
        "+ [" + " ".join(name + "_d" for name in LOGIC_OUT) + "] logic_model",
        f".model logic_model d_cosim simulation=\"ivlng\" sim_args=[\"{LOGIC.name}\"] delay=10p",
        "",
        "* logic outputs, through kit cells into the analog blocks",
        "aout [" + " ".join(name + "_d" for name in DRIVEN) + "]",
        "+ [" + " ".join(name + ("_l" if name in held else "_b") for name in DRIVEN) + "]",
        "+ out_bridge",
        f".model out_bridge dac_bridge out_low=0 out_high={vdd} out_undef={half} "
        "input_load=1f t_rise=50p t_fall=50p",
    ]
    for name in DRIVEN:
        lines.append(f"xbuf_{name} {name} {name}_b vddd 0 sg13g2_buf_1")
    if held:
        # The hold is analog and follows vddd, so source stepping scales it with
        # the supplies when the operating point needs it (tt does). With the
        # preset put on the logic's bridges instead, the operating point failed.
        lines += [
            "",
            "* preset levels held from the operating point until the logic drives them",
            f"vhold hold 0 pwl(0 1 {PRESET_HOLD_END:.6e} 1 {PRESET_HOLD_END + 50e-12:.6e} 0)",
        ]
        for name, level in held.items():
            lines.append(f"bhold_{name} {name}_b 0 v = v(hold) * {level} * v(vddd) "
                         f"+ (1 - v(hold)) * v({name}_l)")
    lines += [
        "xinv_en en pd_b vddd 0 sg13g2_inv_1",
        "",
        "* gear, lock and the run's end, for the wave file",
        "aview [gear1_d gear0_d lock_d done_d] [gear1 gear0 lock done] view_bridge",
        f".model view_bridge dac_bridge out_low=0 out_high={vdd} out_undef={half} "
        "input_load=1f t_rise=20p t_fall=20p",
        "",
        "* ring started from one node, the rest from the operating point",
        f".ic v(xana.xdco.n0)={vdd}",
        ".options method=trap" + (" klu" if klu else ""),
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
    ]
    lines += control
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def step_control(vdd, tstep, tstop, target, wave, held=()):
    """Stops at the divider's second fb edge after its release, then steps the reference phase.

    The run stops before the close, once div_rst is high and once it falls, so
    the fb edges that follow are the release's whatever the divider did while
    the loop was open. The first of them can come late when the release meets
    a ph1 edge, so the second sets the step. The reference moves later by the first error less the set error, so every
    later fb edge meets its reference edge that much late. The source is
    altered while both its old and its new pulse are high, which keeps
    ref_in free of any extra edge."""
    half = vdd / 2
    close = ref_edge(CLOSE_CYCLE)
    return [
        f"stop when time > {close - 2e-9:.6e}",
        f"tran {tstep:.4g} {tstop:.4g} 0 {tstep:.4g}",
        *[f"meas tran held_{name} find v({name}) at={close - 3e-9:.6e}" for name in held],
        "delete all",
        f"stop when v(div_rst) > {half}",
        "resume",
        "delete all",
        f"stop when v(div_rst) < {half}",
        "resume",
        "delete all",
        f"stop when v(fb) > {half}",
        "resume",
        "delete all",
        f"stop when v(fb) < {half}",
        "resume",
        "delete all",
        f"stop when v(fb) > {half}",
        "resume",
        f"meas tran release when v(div_rst)={half} fall=1 td={close - 2e-9:.6e}",
        f"meas tran fb_release when v(fb)={half} rise=1 td=$&release",
        f"meas tran fb_step when v(fb)={half} rise=2 td=$&release",
        "let ref_from = fb_step - 5n",
        f"meas tran ref_step when v(ref)={half} rise=1 td=$&ref_from",
        f"let reference_shift = fb_step - ref_step - {target:.6e}",
        f"let reference_delay = {ref_edge(FAST_CYCLES):.6e} + reference_shift",
        "let alter_at = fb_step + 2.5n",
        "print release fb_release fb_step ref_step reference_shift",
        "delete all",
        "stop when time > $&alter_at",
        "resume",
        f"alter @vref[pulse] = [ 0 {vdd} $&reference_delay 300p 300p 4.7n 10n ]",
        "delete all",
        f"stop when v(done) > {half}",
        "resume",
        f"wrdata {wave} ref fb out gear1 gear0 lock div_rst ianalog",
    ]


def check_hold_end(text, held, vdd, where):
    """The DCO's inputs must not step when the preset hold ends."""
    values = figures(text)
    levels = need(values, [f"held_{name}" for name in held], where)
    wrong = [name for (name, level), value in zip(held.items(), levels)
             if (value > vdd / 2) != bool(level)]
    if wrong:
        raise BenchError(f"{where}: the logic drives {', '.join(wrong)} off the preset before "
                         "the close")


def transistor_run(runner, header, netlist, vdd, dco, kp, ki):
    run_dir = runner.run_dir
    # The wrapper counts the held gear's integral steps from FINE
    if ki << 9 <= 1 << FRAC_BITS:
        raise BenchError(f"KI_TRACK {ki} gives a 64x integral step of one fine LSB or less, "
                         "so the wrapper cannot time the GEAR write")
    copy_program(LOGIC, run_dir)
    (run_dir / "loop_preset.hex").write_text(
        preset_words(dco, 0, kp, ki, TURN_CYCLES, hold=True,
                     gear_from=FIRST_CYCLE + HOLD_MIN, gear_until=FIRST_CYCLE + HOLD_MAX,
                     lower=(LOWER_MIN, LOWER_MAX), track_guard=TRACK_GUARD_CYCLES))
    tstep = TARGET_PERIOD / STEPS
    tstop = ref_edge(FIRST_CYCLE + HOLD_MAX + 2 * LOWER_MAX + TRACK_GUARD_CYCLES + 10)
    held = preset_levels(dco)
    control = step_control(vdd, tstep, tstop, STEP_ERROR, "loop.wave", held)
    # KLU found no operating point at tt on the extracted DCO (singular at the
    # DCO's en_b), where the default sparse solver does, so a failed operating
    # point is run once more with that solver.
    try:
        text = runner.ngspice("loop.sp", loop_deck(header, netlist, vdd, tstep, tstop, control,
                                                   held), "transistor")
    except BenchError as error:
        if "Transient op failed" not in str(error) and "timestep too small" not in str(error):
            raise
        print(f"# transistor run: no operating point with KLU ({error}), "
              "run again with the sparse solver")
        text = runner.ngspice("loop_sparse.sp", loop_deck(header, netlist, vdd, tstep, tstop,
                                                          control, held, klu=False),
                              "transistor")
    if "loop_logic: error" in text:
        raise BenchError("the transistor run's logic stopped on its preset file")
    check_hold_end(text, held, vdd, "transistor run")
    (shift,) = need(figures(text), ["reference_shift"], "transistor run")
    if not 0 < shift < 2.4e-9:
        raise BenchError(f"the reference step of {shift * 1e12:.0f} ps falls outside the "
                         "reference's high time")
    edges = gear_writes(text)

    # First error at the fb edge after the step
    release = need(figures(text), ["fb_step"], "transistor run")[0]
    values = run_measure(runner, run_dir / "loop.wave", vdd, LIMIT_CYCLES,
                         "transistor_measure",
                         ["--from-ns", f"{(release + 4e-9) * 1e9:.4f}",
                          "--window-start", "turn",
                          "--curve", "transistor.curve",
                          "--correction-cycles", str(CORRECTION_CYCLES)])
    need(values, ["analog_power_mw", "first_edge_index", "correction_zero_cycle",
                  "correction_right_sign", "correction_count_ok", "curve_cycles",
                  "window_turn_cycle"], "loop_measure")
    hold_cycles = edges[0] - int(values["first_edge_index"])
    locked = int(values["correction_right_sign"] == 1 and values["correction_count_ok"] == 1
                 and values["locked"] == 1 and values["track_held"] == 1)
    return {"locked": locked, "first_phase_error_ps": values["first_phase_error_ps"],
            "limit_cycle_pp_ps": values["limit_cycle_pp_ps"],
            "analog_power_mw": values["analog_power_mw"],
            "phase_error_mean_ps": values["phase_error_mean_ps"],
            "correction_zero_cycle": values["correction_zero_cycle"],
            "hold_cycles": hold_cycles, "gear16_cycles": edges[1] - edges[0],
            "gear4_cycles": edges[2] - edges[1],
            "turn_cycle": int(values["window_turn_cycle"]),
            "curve_cycles": int(values["curve_cycles"]),
            "reference_shift_ps": shift * 1e12}


def model_tables(runner, inputs, dco):
    """The model's tables at the corner, by the block bench's own measurements and writer.

    The step never leaves the preset band, so its DCO table holds that band
    alone, at fine 0 and 511 and at the codes that the block bench adds in
    the 800 MHz band. A code's period moves by up to 1e-4 with its time
    step, and the step's phase with it by about 1 ps a cycle, so every code
    keeps the time step that it gets in the block bench's whole table. That
    step follows the period of the code before, so fine 0 of every band up
    to the preset band is run as well.

    The table gets this bench's points at the preset band too, moved by the
    dither offset as the settling run's curve is, so that the model starts
    at 800 MHz where the transistor run does. Between fine 0 and 511 alone
    it would be off by megahertz there."""
    sys.path.insert(0, str(ROOT / "benches"))
    import pll_blocks
    run_dir, header, netlist, vdd, corner_name = inputs
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        corner = pll_blocks.Corner(run_dir, header, netlist, vdd, corner_name)
        band = dco["band"]
        ends = pll_blocks.measure_codes(
            corner, [(number, 0) for number in range(band + 1)] + [(band, pll_blocks.FINE_TOP)],
            "preset")
        found = pll_blocks.oscillator(corner, table=[row for row in ends if row["band"] == band])
        period = pll_blocks.code_period(found["table"], int(round(found["fine"])))
        # The step takes no time noise, so the .noise runs are left out
        detector = pll_blocks.detector(corner, noise=False)
        divider = pll_blocks.divider(corner, period, noise=False)
        own = {fine for fine, _ in dco["curve"]}
        table = [row for row in found["table"] if row["fine"] not in own]
        table += [{"band": band, "fine": fine, "period": 1 / frequency}
                  for fine, frequency in dco["curve"]]
        pll_blocks.write_tables(run_dir, corner_name, table, detector, divider, None, None,
                                 pll_blocks.netlist_source(netlist))
    except pll_blocks.BenchError as error:
        raise BenchError(f"the model's tables: {error}")
    finally:
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        runner.cpu["tables"] = (after.ru_utime - before.ru_utime) + \
            (after.ru_stime - before.ru_stime)


def comparison(runner, inputs, dco, kp, ki, transistor):
    run_dir = runner.run_dir
    if not MODEL.exists():
        raise BenchError(f"{MODEL} is missing, so step_error_pct has no value")
    model_tables(runner, inputs, dco)
    start = ["# Transistor run's start, written by pll_loop", "name value",
             f"band {dco['band']}", f"fine {dco['fine']:.6f}", f"kp {kp}", f"ki {ki}",
             "gear_start 0", f"hold_cycles {transistor['hold_cycles']}", "gear_end 3",
             f"gear16_cycles {transistor['gear16_cycles']}",
             f"gear4_cycles {transistor['gear4_cycles']}",
             f"cycles {transistor['curve_cycles']}",
             f"first_error_s {transistor['first_phase_error_ps'] * 1e-12:.6e}", f"ratio {RATIO}"]
    (run_dir / "step_start.tsv").write_text("\n".join(start) + "\n")
    result = runner.command([str(MODEL), "step", "--tables", str(run_dir), "--start",
                             "step_start.tsv", "--out", "model.curve"], "comparison")
    if result.returncode != 0:
        raise BenchError("prilok_model step failed: " + result.stderr.strip())
    result = runner.command([str(MODEL), "compare", "--transistor", "transistor.curve",
                             "--model", "model.curve"], "comparison")
    if result.returncode != 0:
        raise BenchError("prilok_model compare failed: " + result.stderr.strip())
    (error,) = need(figures(result.stdout), ["step_error_pct"], "prilok_model compare")
    return error


def two_run_split():
    run_dir, header, netlist, vdd, corner = corner_inputs()
    runner = Runner(run_dir)

    inputs = (run_dir, header, netlist, vdd, corner)
    dco = find_codes(runner, inputs)
    kp, ki = gains(dco["step"])
    print_group(f"blocks at corner {corner}: 800 MHz code dithered, fine step, divider (transistors)", {
        "dco_band": dco["band"], "dco_fine": dco["fine"],
        "dco_fine_step_khz": dco["step"] / 1e3, "kp_track": kp, "ki_track": ki,
        "dither_offset_khz": dco["dither_offset"] / 1e3,
        "divider_load_khz": dco["load_offset"] / 1e3,
        "divider_restart_ps": dco["restart"] * 1e12, "divider_delay_ps": dco["delay"] * 1e12})

    settle = settling_run(runner, vdd, dco, kp, ki)
    transistor = transistor_run(runner, header, netlist, vdd, dco, kp, ki)

    print_group("settling run: fitted DCO and divider around the logic, from the divider's "
                "restart through the gears", {
                    "settle_locked": settle["locked"],
                    "settle_lock_rise_ns": settle["lock_rise_ns"],
                    "settle_measure_locked": settle["measure_locked"],
                    "settle_first_phase_error_ps": settle["first_phase_error_ps"],
                    "settle_track_start_ns": settle["track_start_ns"],
                    "settle_limit_cycle_pp_ps": settle["limit_cycle_pp_ps"]})
    print_group("transistor run: every analog block, in lock, reference step, 64x gear held, "
                "then 16x, 4x and the tracking gear by register", {
                    "transistor_locked": transistor["locked"],
                    "correction_zero_cycle": transistor["correction_zero_cycle"],
                    "hold_cycles": transistor["hold_cycles"],
                    "gear16_cycles": transistor["gear16_cycles"],
                    "gear4_cycles": transistor["gear4_cycles"],
                    "track_turn_cycle": transistor["turn_cycle"],
                    "phase_error_mean_ps": transistor["phase_error_mean_ps"]})
    print("# settling run and transistor run together")
    print(f"locked = {int(settle['locked'] and transistor['locked'])}")
    print("# transistor run")
    print(f"limit_cycle_pp_ps = {transistor['limit_cycle_pp_ps']:.6g}")
    print("# transistor run")
    print(f"analog_power_mw = {transistor['analog_power_mw']:.6g}")
    print("# transistor run, first fb edge after the reference step")
    print(f"first_phase_error_ps = {transistor['first_phase_error_ps']:.6g}")
    sys.stdout.flush()

    failure = None
    try:
        step_error = comparison(runner, inputs, dco, kp, ki, transistor)
        print("# model against the transistor run, same start and gear schedule")
        print(f"step_error_pct = {step_error:.6g}")
    except BenchError as error:
        print("# step_error_pct not measured, see the error below")
        failure = error

    print_group(f"CPU seconds at corner {corner}", {
        "blocks_cpu_s": runner.cpu.get("blocks", 0.0),
        "settle_cpu_s": runner.cpu.get("settle", 0.0),
        "transistor_cpu_s": runner.cpu.get("transistor", 0.0)
        + runner.cpu.get("transistor_measure", 0.0),
        "tables_cpu_s": runner.cpu.get("tables", 0.0),
        "comparison_cpu_s": runner.cpu.get("comparison", 0.0)})
    # Only step_error_pct is missing then, so its row fails and the others stand
    if failure:
        print(f"pll_loop: error: {failure}", file=sys.stderr)


# Whole transistor loop through the gears, from the divider's own restart

def whole_loop():
    run_dir, header, netlist, vdd, corner = corner_inputs()
    runner = Runner(run_dir)
    dco = find_codes(runner, (run_dir, header, netlist, vdd, corner))
    kp, ki = gains(dco["step"])
    copy_program(LOGIC, run_dir)
    (run_dir / "loop_preset.hex").write_text(preset_words(dco, 0, kp, ki, SETTLE_TRACK_CYCLES))
    tstep = TARGET_PERIOD / STEPS
    tstop = ref_edge(CLOSE_CYCLE + WHOLE_GUARD_CYCLES)
    control = [
        f"stop when v(done) > {vdd / 2}",
        f"tran {tstep:.4g} {tstop:.4g} 0 {tstep:.4g}",
        "wrdata loop.wave ref fb out gear1 gear0 lock ianalog",
    ]
    runner.ngspice("whole.sp", loop_deck(header, netlist, vdd, tstep, tstop, control), "loop")
    values = run_measure(runner, run_dir / "loop.wave", vdd, MEASURE_CYCLES, "measure")
    need(values, ["lock_held"], "loop_measure")
    print_group(f"whole transistor loop at corner {corner}, {STEPS} steps a DCO cycle", {
        "locked": int(values["lock_held"] == 1),
        "lock_rise_ns": values.get("lock_rise_ns", -1.0),
        "measure_locked": int(values["locked"] == 1 and values["track_held"] == 1),
        "first_phase_error_ps": values["first_phase_error_ps"],
        "track_start_ns": values["track_start_ns"],
        "limit_cycle_pp_ps": values["limit_cycle_pp_ps"],
        "phase_error_mean_ps": values["phase_error_mean_ps"],
        "analog_power_mw": values["analog_power_mw"],
        "dco_band": dco["band"], "dco_fine": dco["fine"], "kp_track": kp, "ki_track": ki,
        "blocks_cpu_s": runner.cpu.get("blocks", 0.0), "loop_cpu_s": runner.cpu.get("loop", 0.0)})


# Finding R8: 100 ns in lock in the tracking gear at 50 and 200 steps a DCO cycle

def slice_loop():
    run_dir, header, netlist, vdd, corner = corner_inputs()
    runner = Runner(run_dir)
    dco = find_codes(runner, (run_dir, header, netlist, vdd, corner))
    kp, ki = gains(dco["step"])
    copy_program(LOGIC, run_dir)
    # The slice closes in the tracking gear, and the reference step puts the
    # fb edges on their reference edges. The first three cycles after the
    # step carry the close itself (filter_bypass falls, the delta-sigma
    # starts), so the 10 cycles measured follow them. The ring runs a little
    # faster at finer steps, so each step count takes its own dithered code;
    # with the other's code the tracking gear would drift.
    tstop = ref_edge(CLOSE_CYCLE + 34)
    results = {}
    slices = {}
    for steps in (50, 200):
        label = f"slice{steps}"
        fine = dco["fine"]
        if steps != STEPS:
            _, _, fine = dithered_code(runner, header, netlist, vdd, dco["band"], fine,
                                       dco["step"], label, steps)
        (run_dir / "loop_preset.hex").write_text(
            preset_words(dict(dco, fine=fine), 3, kp, ki, 17))
        held = preset_levels(dict(dco, fine=fine))
        tstep = TARGET_PERIOD / steps
        text = runner.ngspice(f"{label}.sp", loop_deck(
            header, netlist, vdd, tstep, tstop,
            step_control(vdd, tstep, tstop, 0.0, f"{label}.wave", held), held), label)
        check_hold_end(text, held, vdd, label)
        (release,) = need(figures(text), ["fb_step"], label)
        values = run_measure(runner, run_dir / f"{label}.wave", vdd, 10, "measure",
                             ["--from-ns", f"{(release + 24e-9) * 1e9:.4f}"])
        slices[steps] = values["limit_cycle_pp_ps"]
        results[f"slice_{steps}_fine"] = fine
        results[f"slice_{steps}_limit_cycle_pp_ps"] = values["limit_cycle_pp_ps"]
        results[f"slice_{steps}_phase_error_mean_ps"] = values["phase_error_mean_ps"]
        results[f"slice_{steps}_window_ns"] = values["window_end_ns"] - values["window_start_ns"]
        results[f"slice_{steps}_cpu_s"] = runner.cpu[label]
    results["slice_50_200_difference_ps"] = abs(slices[50] - slices[200])
    results["slice_50_200_agree"] = int(abs(slices[50] - slices[200]) <= 1.0)
    results["blocks_cpu_s"] = runner.cpu.get("blocks", 0.0)
    print_group(f"corner {corner}, slices in lock in the tracking gear (transistors)", results)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mode", choices=["model", "loop", "whole", "slice"],
                        default=os.environ.get("PRILOK_LOOP_MODE", "loop"))
    arguments = parser.parse_args()
    try:
        if arguments.mode == "model":
            sys.path.insert(0, str(ROOT / "benches"))
            import pll_blocks
            pll_blocks.model_bench(*corner_inputs())
        elif arguments.mode == "loop":
            two_run_split()
        elif arguments.mode == "whole":
            whole_loop()
        else:
            slice_loop()
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"pll_loop: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
