#!/usr/bin/env python3
"""Prilok blocks at one corner, the loop model's tables from them, and the model's figures."""

import math
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "bin" / "prilok_model"

TARGET = 800e6
RATIOS = (6, 7, 8)
SEEDS = 20
FINE_TOP = 511
STEP_CODES = (192, 320)

# Transient resolution, in time steps a DCO cycle
FREQUENCY_STEPS = 50
TIMING_STEPS = 100

# A DCO code's transient ends at this rising edge of the ring node
LAST_EDGE = 5

# Phase kicks on the ring
# At 60 steps a cycle the ISF and both noise coefficients agreed with 100 steps within 1%. Each
# kick is about a tenth of a ring node's swing charge, so the charges follow the core's width.
KICK_STEPS = 60
KICKS = 20
KICK_CHARGE = 16e-15
RAIL_CHARGE = 40e-15
KICK_WIDTH = 10e-12
SETTLE_CYCLES = 10.3
KICK_SPACING = 2
RAIL_SPACING = 7

# The rail gains are read over the 20 cycles before the last two of this many. From cycle 8
# the pv gain stayed within 0.1% of the gain from cycle 23 on, the sv gain within 0.7% and the
# vbn gain within 2%, less than the scatter of their own 10-cycle windows.
RAIL_CYCLES = 30

# Bias points over one ring cycle for .noise
NOISE_POINTS = 12
RAIL_POINTS = 4
NOISE_SWEEP = "dec 3 1k 1g"
IDCO_SWEEP = "dec 3 1k 100meg"
JITTER_BAND = (10e3, 50e6)

# Current noise at idco is fitted as a + b/f over the loop's bandwidth and a decade around it
CURRENT_FIT_BAND = (0.3e6, 10e6)

FIGURE = re.compile(r"^\s*(?:[A-Za-z0-9_]+\.)?([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eEinfa]+)\s*$")


class BenchError(Exception):
    pass


class Runner:
    """Runs ngspice in the run folder and keeps the children's CPU time."""

    def __init__(self, run_dir):
        self.run_dir = Path(run_dir).resolve()
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.cpu = {}

    def timed(self, label, command, **options):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = subprocess.run(command, cwd=self.run_dir, **options)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.cpu[label] = self.cpu.get(label, 0.0) + seconds
        return result

    def ngspice(self, deck_name, text, label):
        deck = self.run_dir / deck_name
        deck.write_text(text)
        log = self.run_dir / (deck.stem + ".log")
        with open(log, "w") as handle:
            result = self.timed(label, ["ngspice", "-b", deck.name], stdout=handle,
                                stderr=subprocess.STDOUT)
        output = log.read_text(errors="replace")
        check_log(output, log, result.returncode)
        return output

    def path(self, name):
        return self.run_dir / name


def check_log(output, log, returncode):
    if returncode != 0:
        raise BenchError(f"ngspice exited with {returncode}, see {log}")
    for pattern in (r"^[ \t]*Error", r"error:", r"Timestep too small", r"failed!",
                    r"simulation\(s\) aborted", r"[Cc]annot open", r"[Cc]ould not find",
                    r"no such vector", r"is not available"):
        match = re.search(pattern, output, re.MULTILINE)
        if match:
            line = output[output.rfind("\n", 0, match.start()) + 1:].split("\n", 1)[0]
            raise BenchError(f"{log}: {line.strip()}")


def figures(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return values


def need(values, names, where):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise BenchError(f"{where} printed no {', '.join(missing)}")
    return [values[name] for name in names]


def read_wave(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        names = handle.readline().split()
        columns = [[] for _ in names]
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(names):
                raise BenchError(f"{path}: a row of {len(fields)} values under {len(names)} names")
            for column, field in zip(columns, fields):
                column.append(float(field))
    if not names or not columns[0]:
        raise BenchError(f"{path} holds no samples")
    return dict(zip(names, columns))


def crossings(time, values, level, rising=True):
    """Linearly interpolated times at which values cross level in one direction."""
    found = []
    for index in range(1, len(time)):
        low, high = values[index - 1], values[index]
        if rising and low < level <= high or not rising and low > level >= high:
            found.append(time[index - 1] + (level - low) * (time[index] - time[index - 1]) /
                         (high - low))
    return found


def sample(time, values, when):
    """Value at one time, linearly interpolated."""
    low, high = 0, len(time) - 1
    if not time[0] <= when <= time[-1]:
        raise BenchError(f"no sample at {when:.4g} s")
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = 0.0 if span == 0 else (when - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def slope(time, values, when):
    """Time derivative at one time from the samples around it."""
    index = max(1, min(len(time) - 1, next(i for i, t in enumerate(time) if t >= when)))
    return (values[index] - values[index - 1]) / (time[index] - time[index - 1])


def code_bits(band, fine):
    bits = {}
    for index in range(5):
        bits[f"band{index}"] = (band >> index) & 1
    for index in range(9):
        bits[f"fine{index}"] = (fine >> index) & 1
    return bits


def netlist_lines(netlist):
    """Lines of a netlist with continuations joined and trailing comments cut."""
    joined = []
    for line in Path(netlist).read_text().splitlines():
        line = line.split(" $", 1)[0]
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def subcircuit_nodes(netlist, name):
    """Ports and inner nets of one subcircuit in the bench's netlist."""
    ports, inner, inside = [], [], False
    for line in netlist_lines(netlist):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt" and fields[1] == name:
            ports = [field for field in fields[2:] if "=" not in field]
            inside = True
            continue
        if inside and fields[0].lower() == ".ends":
            break
        if inside and fields[0][0].lower() == "x":
            # a device is x<name> d g s b <model> or a kit resistor or capacitor
            nets = [field for field in fields[1:] if "=" not in field][:-1]
            for net in nets:
                if net not in ports and net not in inner:
                    inner.append(net)
    if not ports:
        raise BenchError(f"{name} is not in {netlist}")
    return ports, inner


def transistors(netlist, name):
    """(model, drain, gate, source) of every MOS device of one subcircuit."""
    devices, inside = [], False
    for line in netlist_lines(netlist):
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and fields[1] == name:
            inside = True
            continue
        if inside and fields[0].lower() == ".ends":
            break
        if inside and fields[0][0].lower() == "x" and len(fields) > 5 and \
                fields[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            devices.append((fields[5], fields[1], fields[2], fields[3]))
    if not devices:
        raise BenchError(f"{name} in {netlist} has no MOS devices")
    return devices


def net_names(netlist, block, instance, port_nets):
    """Map from a block's own node names to the bench's names for them."""
    ports, inner = subcircuit_nodes(netlist, block)
    if len(ports) != len(port_nets):
        raise BenchError(f"{block} has {len(ports)} ports, the bench connects {len(port_nets)}")
    names = dict(zip(ports, port_nets))
    names.update({node: f"{instance}.{node}" for node in inner})
    return names


def inverter_tree(netlist, block, instance, port_nets, start, rising=True):
    """Stages an edge passes from a net through inverting stages, in order.

    A stage is an NMOS and a PMOS with the same gate and the same drain, which
    takes in inverters and the output stack of a Schmitt trigger and leaves out
    precharge, tail and input-pair devices. Each entry is (net, rising, net
    before it)."""
    devices = transistors(netlist, block)
    names = net_names(netlist, block, instance, port_nets)
    own = {bench: node for node, bench in names.items()}
    supplies = set(subcircuit_nodes(netlist, block)[0][:2])
    tree, queue, seen = [], [(own[start], rising)], {own[start]}
    while queue:
        node, edge = queue.pop(0)
        drains_n = {d for model, d, g, s in devices if g == node and model.endswith("nmos")}
        drains_p = {d for model, d, g, s in devices if g == node and model.endswith("pmos")}
        for drain in sorted(drains_n & drains_p):
            if drain in seen or drain in supplies:
                continue
            seen.add(drain)
            tree.append((names[drain], not edge, names[node]))
            queue.append((drain, not edge))
    return tree


def couplings(netlist, name):
    """Nets joined by a kit capacitor in one subcircuit, each way round."""
    joined, inside = {}, False
    for line in netlist_lines(netlist):
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and fields[1] == name:
            inside = True
            continue
        if inside and fields[0].lower() == ".ends":
            break
        if inside and fields[0][0].lower() == "x" and len(fields) > 3 and fields[3] == "cap_cmim":
            joined[fields[1]] = fields[2]
            joined[fields[2]] = fields[1]
    return joined


def causal_path(netlist, block, instance, port_nets, wave, end, end_time, stop, vdd):
    """Stages behind one output edge, found backwards from the waveforms.

    Among the gates of the devices that drive a net, the one that crossed
    mid-rail last before the net did is taken as the stage's input, until the
    stop net is reached. A gate that no device drives but a capacitor couples
    to another net takes its edge from that net, which then stands as the
    stage's input. Entries are (net, rising, net before it), input first."""
    devices = transistors(netlist, block)
    names = net_names(netlist, block, instance, port_nets)
    own = {bench: node for node, bench in names.items()}
    driven = {drain for _, drain, _, _ in devices}
    coupled = couplings(netlist, block)
    time = wave["time"]
    path, node, when = [], own[end], end_time
    for _ in range(len(devices)):
        rising = slope(time, wave[names[node]], when) > 0
        best = None
        for model, drain, gate, source in devices:
            if drain != node:
                continue
            if gate not in driven and gate in coupled:
                gate = coupled[gate]
            if names[gate] not in wave:
                continue
            before = [t for t in crossings(time, wave[names[gate]], vdd / 2, True) +
                      crossings(time, wave[names[gate]], vdd / 2, False) if t < when]
            if before and (best is None or max(before) > best[1]):
                best = (gate, max(before))
        if best is None:
            raise BenchError(f"{block}: no input found behind {names[node]}")
        path.append((names[node], rising, names[best[0]]))
        if names[best[0]] == stop:
            return list(reversed(path))
        node, when = best
    raise BenchError(f"{block}: the path behind {end} never reaches {stop}")


class Corner:
    """Where the decks come from and what they are fed with."""

    def __init__(self, run_dir, header, netlist, vdd, name):
        self.runner = run_dir if isinstance(run_dir, Runner) else Runner(run_dir)
        self.header = header
        self.netlist = netlist
        self.vdd = float(vdd)
        self.name = name
        self.guess = None

    def head(self, title):
        return [f"* {title}", f".include {self.header}", f".include {self.netlist}", ""]


# Oscillator: bias, DAC and ring with the loop's loads

CODE_LINES = (tuple(f"band{i}" for i in range(4, -1, -1)) +
              tuple(f"fine{i}" for i in range(8, -1, -1)))
HELD_LOW = ("pd", "filter_bypass")
DRIVER_NAMES = {"pd": "pd", "filter_bypass": "bypass"}


def code_drivers(codes=None):
    """Net of each code line, of pd and of filter_bypass.

    Without codes every line has a kit buffer of its own. With the codes
    that a transient deck sets, the lines come from ideal sources, and lines
    that every one of those codes sets alike share one. A line that does not
    move needs no more. Kit cells on the static lines of dco_tune moved no
    frequency by more than 20 ppm, and here they were a fifth to a third of
    the transistors of each transient."""
    if codes is None:
        return {line: line for line in CODE_LINES + HELD_LOW}
    levels = {line: tuple(code_bits(band, fine)[line] for band, fine in codes)
              for line in CODE_LINES}
    levels.update({line: (0,) * len(codes) for line in HELD_LOW})
    fine_lines = [line for line in CODE_LINES if line.startswith("fine")]
    first, nets = {}, {}
    for line in CODE_LINES + HELD_LOW:
        key = levels[line]
        if key not in first:
            together = [other for other in CODE_LINES + HELD_LOW if levels[other] == key]
            if together == fine_lines:
                first[key] = "fine_all"
            elif len(together) > 1 and len(set(key)) == 1:
                first[key] = "held_high" if key[0] else "held_low"
            else:
                first[key] = line
        nets[line] = first[key]
    return nets


def oscillator_lines(corner, kick=False, drivers=None):
    vdd = corner.vdd
    nets = drivers or code_drivers()
    lines = [
        "* supplies, and the logic's supply for the kit cells",
        f"vana vdda 0 {vdd}",
        f"vdig vddd 0 {vdd}",
        "",
        "* ring enabled just after the operating point",
        f"vstart start_in 0 pwl(0 {vdd} 20p {vdd} 40p 0)",
        "xstart stop start_in vddd 0 sg13g2_buf_1",
        "xen en stop vddd 0 sg13g2_inv_1",
        "",
        "* code bits, and pd and filter_bypass held low (bias on, gate-line filter in circuit)",
    ]
    for net in dict.fromkeys(nets.values()):
        shared = [line for line, own in nets.items() if own == net]
        name = DRIVER_NAMES.get(net, net)
        if drivers is None:
            lines.append(f"v{name} {name}_in 0 0")
            lines.append(f"x{name} {net} {name}_in vddd 0 sg13g2_buf_1")
            continue
        if shared != [net]:
            lines.append(f"* one source for {', '.join(shared)}")
        lines.append(f"v{name} {net} 0 0")
    lines += [
        "",
        f"xbias vdda 0 {nets['pd']} ibias pll_bias",
        "xdco vdda 0 ibias " + " ".join(nets[f"band{i}"] for i in range(4, -1, -1)),
        "+ " + " ".join(nets[f"fine{i}"] for i in range(8, -1, -1)) +
        f" {nets['filter_bypass']} en ph0 ph1 ph2 pll_dco",
        "",
        "* next stages",
        "* A kit inv_2 stands in for the divider's clock input on ph1. The whole divider",
        "* costs five times the simulation time and moved the period by less than 0.1%.",
        "xoutbuf vdda 0 ph0 clk_out pll_outbuf",
        "xdivin ck_load ph1 vdda 0 sg13g2_inv_2",
        "cload clk_out 0 100f",
        "",
        "* wire loads as in the analog top",
        "cw_ibias ibias 0 10f",
        "cw_ph0 ph0 0 5f",
        "cw_ph1 ph1 0 5f",
        "cw_ph2 ph2 0 5f",
        "cw_clk_out clk_out 0 10f",
    ]
    if kick:
        lines += [
            "",
            "* charge kicks into a ring node and the two starved rails",
            "ikick 0 xdco.n0 pwl(0 0)",
            "ikick_pv 0 xdco.pv pwl(0 0)",
            "ikick_sv 0 xdco.sv pwl(0 0)",
        ]
    return lines


def set_code(corner, band, fine, drivers=None):
    nets = drivers or code_drivers()
    bits = code_bits(band, fine)
    levels = {}
    for line in CODE_LINES:
        if levels.setdefault(nets[line], bits[line]) != bits[line]:
            raise BenchError(f"band {band} fine {fine} sets {line} apart from the lines that "
                             f"share its buffer")
    for line in HELD_LOW:
        if levels.get(nets[line], 0) != 0:
            raise BenchError(f"band {band} fine {fine} would raise {line}")
    return [f"alter v{DRIVER_NAMES.get(net, net)} dc = {corner.vdd * bit}"
            for net, bit in levels.items()]


# nodes that the starting guess holds
GUESS_NODE = re.compile(r"^(ibias|ph[012]|clk_out|ck_load|"
                        r"(xdco|xbias|xoutbuf)\.(?!(dband|dfine|nfine)\d+$)\S+)$")


def operating_guess(corner):
    """A .nodeset line for the oscillator decks of a corner, from one operating point.

    Without one, or with one from a code at fine 0, each transient's operating
    point took 400 to 800 Newton iterations of gmin stepping, a third of a
    code's cost. Band 16 at fine
    256, where both sides of the fine steering carry current, leaves each
    code about 40. Nets that the code drives are left out, since held at the
    wrong level they brought the gmin stepping back."""
    if corner.guess is None:
        drivers = code_drivers([(16, 256)])
        lines = corner.head("Prilok oscillator: operating point for the decks' starting guess")
        lines += oscillator_lines(corner, drivers=drivers)
        lines += [".options method=trap", "", ".control"] + set_code(corner, 16, 256, drivers)
        lines += ["op", "print all", ".endc", ".end", ""]
        text = corner.runner.ngspice("dco_guess.sp", "\n".join(lines), "dco")
        nodes = []
        for line in text.splitlines():
            match = re.match(r"^([A-Za-z0-9_.]+) = ([-+0-9.eE]+)$", line.strip())
            if match and GUESS_NODE.match(match.group(1)):
                nodes.append(f"v({match.group(1)})={float(match.group(2)):.6g}")
        if len(nodes) < 20:
            raise BenchError(f"dco_guess printed {len(nodes)} node voltages")
        corner.guess = ".nodeset " + " ".join(nodes)
    return corner.guess


def settled_period(first, second, third):
    """Last of three successive periods, carried on to where the rails settle.

    A trend of more than 1 ps that shrinks from one period to the next is
    extended as a geometric series, and anything else is taken as settled."""
    step, next_step = second - first, third - second
    if abs(step) > 1e-12 and step * next_step > 0 and abs(next_step) < abs(step):
        ratio = min(next_step / step, 0.7)
        return third + next_step * ratio / (1 - ratio)
    return third


def edge_stops(node, level, count):
    """Control lines that run a transient up to the count-th rising crossing and stop there.

    The transient pauses at each crossing and resumes, so the stop time is
    only a guard and the run ends on its edge count. A run that reached the
    guard is not resumed, because resume would start it again."""
    resume = ["let now = vecmax(time)", "if now < stop", "resume", "end"]
    lines = [f"stop when {node} < {level}", "tran $&step $&stop 0 $&step"]
    for edge in range(count):
        lines += ["delete all", f"stop when {node} > {level}"] + resume
        if edge < count - 1:
            lines += ["delete all", f"stop when {node} < {level}"] + resume
    return lines + ["delete all"]


def measure_codes(corner, codes, tag, first_period=None, guesses=None):
    """Period of each code (band, fine) from one short transient, codes in rising order.

    Each transient restarts the ring from its operating point and stops at the
    fifth rising edge of the ring node n0, and the last three periods give the
    settled one (settled_period). The tap ph0 is no use here, because at the
    low bands its swing takes several cycles to reach mid-rail. The deck
    carries its own estimate from code to code: a band's first code starts
    from the first code of the band below and any other code from the code
    before it, and neither is shorter than the period to come while the
    current rises with the code. The guard allows about six periods of start-up, because
    the extracted ring's rails take up to two nanoseconds to settle after en rises at slow, and
    the edge count, not the guard, ends each run. Without first_period, which must not be shorter than the
    first code's period, the first code is run twice, the first time over ten
    periods of a low guess and only for its estimate. guesses, a period for
    each code that is not shorter than the code's own, replaces all of that."""
    vdd = corner.vdd
    drivers = code_drivers(codes)
    lines = corner.head(f"Prilok oscillator at {len(codes)} codes, with the loop's loads")
    lines += oscillator_lines(corner, drivers=drivers)
    lines += [".options method=trap",
              "* The output buffer's coupling capacitor starts charged as it runs, with ph0 at",
              "* mid-rail, so the period is within 0.1% by the third cycle instead of the sixth.",
              f".ic v(ph0)={vdd / 2}",
              operating_guess(corner),
              "", ".control",
              f"set floor = {first_period or 1 / 150e6:.6e}",
              f"set estimate = {first_period or 1 / 150e6:.6e}"]
    rehearsal = first_period is None
    plan = [codes[0]] * rehearsal + list(codes)
    previous_band = None
    for index, (band, fine) in enumerate(plan):
        source = "floor" if band != previous_band else "estimate"
        if guesses:
            source = f"{guesses[(band, fine)]:.6e}"
        else:
            source = "$" + source
        lines += set_code(corner, band, fine, drivers)
        lines += [
            f"let guess_{index} = {source}",
            f"let step = guess_{index} / {FREQUENCY_STEPS}",
            f"let stop = 40e-12 + {16 if rehearsal and index == 0 else 12} * guess_{index}",
        ]
        lines += edge_stops("v(xdco.n0)", vdd / 2, LAST_EDGE)
        for edge in range(2, 6):
            lines.append(f"meas tran edge{edge} when v(xdco.n0)={vdd / 2} rise={edge}")
        lines += [
            f"let first_{index} = edge3 - edge2",
            f"let second_{index} = edge4 - edge3",
            f"let period_{index} = edge5 - edge4",
            f"meas tran vidco_{index} avg v(xdco.idco) from=edge4 to=edge5",
            f"print guess_{index} first_{index} second_{index} period_{index} vidco_{index}",
            f'set estimate = "$&period_{index}"',
        ]
        if source == "$floor":
            lines.append(f'set floor = "$&period_{index}"')
        lines.append("destroy all")
        previous_band = None if rehearsal and index == 0 else band
    lines += [".endc", ".end", ""]
    text = corner.runner.ngspice(f"dco_{tag}.sp", "\n".join(lines), "dco")
    values = figures(text)
    results = []
    for index, (band, fine) in enumerate(plan):
        guess, first, second, period, vidco = need(
            values, [f"guess_{index}", f"first_{index}", f"second_{index}", f"period_{index}",
                     f"vidco_{index}"], f"dco_{tag}")
        period = settled_period(first, second, period)
        if not 0 < period <= guess * 1.02:
            raise BenchError(f"dco_{tag}: band {band} fine {fine} gave a period of {period:.4g} s "
                             f"against an estimate of {guess:.4g} s")
        if index >= rehearsal:
            results.append({"band": band, "fine": fine, "period": period, "vidco": vidco})
    return results


def near_target(table, target=TARGET):
    """Band whose span holds the target nearest its middle, and the fine code there."""
    best = None
    for band in sorted({row["band"] for row in table}):
        rows = sorted((row for row in table if row["band"] == band), key=lambda row: row["fine"])
        low, high = 1 / rows[0]["period"], 1 / rows[-1]["period"]
        if not low <= target <= high:
            continue
        share = (target - low) / (high - low)
        if best is None or abs(share - 0.5) < abs(best[1] - 0.5):
            best = (band, share)
    if best is None:
        raise BenchError(f"no band reaches {target / 1e6:.0f} MHz")
    return best[0]


def fine_for(rows, target):
    """Fine code of one band's measured rows at the target, linear between neighbours."""
    rows = sorted(rows, key=lambda row: row["fine"])
    for low, high in zip(rows, rows[1:]):
        f_low, f_high = 1 / low["period"], 1 / high["period"]
        if f_low <= target <= f_high:
            return low["fine"] + (target - f_low) * (high["fine"] - low["fine"]) / (f_high - f_low)
    raise BenchError(f"band {rows[0]['band']} does not reach {target / 1e6:.0f} MHz")


def oscillator(corner, target=TARGET, table=None):
    """Band, fine code and fine step at the target, with the table rows measured for it.

    Without a table every band is measured at fine 0 and 511. A band that
    holds 600, 700 or 800 MHz between fine 64 and 448, where the calibration can
    leave the code, then gets fine 256 as well, because the frequency bends
    over a band's span, and the 800 MHz band gets the two codes of the fine
    step."""
    if table is None:
        table = measure_codes(corner, [(band, fine) for band in range(32)
                                       for fine in (0, FINE_TOP)], "table")
    band = near_target(table, target)
    extra = {(band, fine) for fine in STEP_CODES}
    ends = {}
    for row in table:
        ends.setdefault(row["band"], {})[row["fine"]] = 1 / row["period"]
    for output in (6 * 100e6, 7 * 100e6, 8 * 100e6, target):
        for number, frequency in ends.items():
            if 0 in frequency and FINE_TOP in frequency:
                low, high = frequency[0], frequency[FINE_TOP]
                code = (output - low) / (high - low) * FINE_TOP
                if 64 <= code <= 448:
                    extra.add((number, 256))
    codes = sorted(extra)
    longest = {number: max(row["period"] for row in table if row["band"] == number)
               for number, _ in codes}
    added = measure_codes(corner, codes, "codes", longest[codes[0][0]],
                          {code: longest[code[0]] * 1.01 for code in codes})
    local = [row for row in added if row["band"] == band and row["fine"] in STEP_CODES]
    step = (1 / local[1]["period"] - 1 / local[0]["period"]) / (STEP_CODES[1] - STEP_CODES[0])
    if not step > 0:
        raise BenchError(f"the fine step at band {band} is not positive")
    rows = [row for row in table + added if row["band"] == band]
    fine = fine_for(rows, target)
    return {"band": band, "fine": fine, "step": step, "table": table + added, "local": local}


# Frozen bias points and .noise

def node_roles(netlist, block, forced_extra=()):
    """Nodes of a block that .noise holds at a bias point, and those it leaves to settle.

    Every port and every net that drives a gate is held. Stack nodes that
    drive no gate settle at the held nodes' bias, so the noise of a series
    device still reaches the node it drives."""
    ports, inner = subcircuit_nodes(netlist, block)
    gates = {gate for _, _, gate, _ in transistors(netlist, block)}
    held = [node for node in inner if node in gates or node in forced_extra]
    loose = [node for node in inner if node not in held]
    return ports, held, loose


def read_spectrum(path):
    """(frequency, density in A^2/Hz) from a wrdata file of onoise_spectrum through 1 ohm."""
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append((float(fields[0]), float(fields[1]) ** 2))
        except (ValueError, IndexError):
            raise BenchError(f"{path}: unreadable line '{line.strip()}'")
    return rows


def fit_noise(freq, density):
    """S(f) = white + flicker / f by relative least squares, both terms not negative."""
    rows = [(1 / s, 1 / (f * s)) for f, s in zip(freq, density)]
    saa = sum(a * a for a, _ in rows)
    sab = sum(a * b for a, b in rows)
    sbb = sum(b * b for _, b in rows)
    sa = sum(a for a, _ in rows)
    sb = sum(b for _, b in rows)
    det = saa * sbb - sab * sab
    white = (sa * sbb - sb * sab) / det
    flicker = (saa * sb - sab * sa) / det
    if white < 0:
        white, flicker = 0.0, sb / sbb
    if flicker < 0:
        white, flicker = sa / saa, 0.0
    return white, flicker


def fit_band(spectrum, gain):
    """White and flicker terms of gain^2 S(f) over CURRENT_FIT_BAND."""
    low, high = CURRENT_FIT_BAND
    points = [(f, gain * gain * s) for f, s in spectrum if low * 0.999 <= f <= high * 1.001]
    if len(points) < 3 or not all(s > 0 and math.isfinite(s) for _, s in points):
        raise BenchError(f"{len(points)} usable points of a current spectrum in the fit band")
    return fit_noise([f for f, _ in points], [s for _, s in points])


def check_fit():
    """The fit must give back the terms of a spectrum built from them."""
    white, flicker = 640.0, 2.5e8
    freq = [10 ** (3 + step / 3) for step in range(16)]
    spectrum = [(f, (white + flicker / f) / 4e12) for f in freq]
    found = fit_band(spectrum, 2e6)
    if abs(found[0] / white - 1) > 1e-6 or abs(found[1] / flicker - 1) > 1e-6:
        raise BenchError(f"the current-noise fit gave {found[0]:.6g} and {found[1]:.6g} for "
                         f"{white:g} and {flicker:g}")


def frozen_noise(corner, tag, instances, points, sweep=NOISE_SWEEP):
    """Noise current into chosen nodes with their blocks held at sampled bias points.

    instances: (instance line, instance name, block, port nets, extra held nodes).
    points: (label, {node: voltage}, sense node). Each point holds every held
    node at its voltage, runs .op and .noise, and reads the current and the
    noise density in the holding source of the sensed node."""
    held_nodes = []
    lines = corner.head(f"Prilok {tag}: noise at bias points held from a transient")
    for instance_line, name, block, port_nets, extra in instances:
        ports, held, _ = node_roles(corner.netlist, block, extra)
        lines.append(instance_line)
        for net in port_nets:
            if net != "0" and net not in held_nodes:
                held_nodes.append(net)
        held_nodes += [f"{name}.{node}" for node in held]
    source = {node: f"vh{index}" for index, node in enumerate(held_nodes)}
    first_values = points[0][1]
    for node in held_nodes:
        if node not in first_values:
            raise BenchError(f"{tag}: no transient value for {node}")
        lines.append(f"{source[node]} {node} 0 dc {first_values[node]:.6g}")
    senses = []
    for _, _, sense in points:
        if sense not in source:
            raise BenchError(f"{tag}: {sense} is not a held node")
        if sense not in senses:
            senses.append(sense)
    for index, sense in enumerate(senses):
        lines.append(f"hs{index} sense{index} 0 {source[sense]} 1")
    lines += ["vnoise_in noise_in 0 dc 0 ac 1", "rnoise_in noise_in 0 1k", "", ".control"]
    for index, (label, values, sense) in enumerate(points):
        for node in held_nodes:
            lines.append(f"alter {source[node]} dc = {values[node]:.6g}")
        lines += [
            "op",
            f"let current_{index} = i({source[sense]})",
            f"print current_{index}",
            f"noise v(sense{senses.index(sense)}) vnoise_in {sweep}",
            "setplot noise1",
            f"wrdata {tag}_{index}.noise onoise_spectrum",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    text = corner.runner.ngspice(f"{tag}.sp", "\n".join(lines), "noise")
    values = figures(text)
    results = []
    for index, (label, _, sense) in enumerate(points):
        (current,) = need(values, [f"current_{index}"], tag)
        spectrum = read_spectrum(corner.runner.path(f"{tag}_{index}.noise"))
        freq = [f for f, _ in spectrum]
        density = [s for _, s in spectrum]
        if len(freq) < 5 or not all(math.isfinite(s) and s > 0 for s in density):
            raise BenchError(f"{tag}: .noise at {label} gave no usable spectrum")
        white, flicker = fit_noise(freq, density)
        results.append({"label": label, "sense": sense, "current": abs(current),
                        "white": white, "flicker": flicker, "freq": freq, "density": density})
    return results


def edge_jitter(corner, tag, instances, wave, path, start, vdd):
    """rms time noise of an edge through a chain of stages, an estimate.

    path: (node, rising, node before it) in the order the edge passes, each
    node a held node of one of the instances; start maps the path's first
    input to its crossing time. At the instant a stage's output crosses
    mid-rail the blocks are held at the transient's voltages, and .noise gives
    the noise current into that output and the current that slews it. White noise
    integrated over the half swing before the crossing, and flicker over the
    jitter band, give the stage's time noise, and the stages add in power."""
    time = wave["time"]
    points = []
    crossing_times = []
    known = dict(start)
    for node, rising, previous in path:
        if node not in wave:
            raise BenchError(f"{tag}: the transient did not record {node}")
        after = known[previous] - 100e-12
        found = [t for t in crossings(time, wave[node], vdd / 2, rising) if t > after]
        if not found:
            raise BenchError(f"{tag}: {node} does not cross mid-rail after {after:.4g} s")
        when = found[0]
        known[node] = when
        crossing_times.append(when)
        values = {name: sample(time, column, when) for name, column in wave.items()
                  if name != "time"}
        points.append((f"{node} at {when * 1e9:.4f} ns", values, node))
    noise = frozen_noise(corner, tag, instances, points)
    low, high = JITTER_BAND
    total = 0.0
    stages = []
    for (node, _, _), when, result in zip(path, crossing_times, noise):
        rate = abs(slope(time, wave[node], when))
        window = vdd / 2 / rate
        white = result["white"] / 2 * window / result["current"] ** 2
        flicker = result["flicker"] * math.log(high / low) * (window / result["current"]) ** 2
        stages.append({"node": node, "rms": math.sqrt(white + flicker), "slew": rate,
                       "current": result["current"]})
        total += white + flicker
    return math.sqrt(total), stages


def wave_nodes(netlist, name, block, port_nets, extra=()):
    _, held, _ = node_roles(netlist, block, extra)
    return [net for net in port_nets if net != "0"] + [f"{name}.{node}" for node in held]


def write_wave(name, nodes):
    return ["set wr_singlescale", "set wr_vecnames", "set numdgt=12",
            f"wrdata {name} " + " ".join(f"v({node})" for node in nodes)]


def wave_columns(path, nodes):
    """Wave columns keyed by node name rather than by v(node)."""
    raw = read_wave(path)
    columns = {"time": raw["time"]}
    for node in nodes:
        key = f"v({node})"
        if key not in raw:
            raise BenchError(f"{path} has no column {key}")
        columns[node] = raw[key]
    return columns


# Ring: phase response to charge kicks and device noise over the cycle

DCO_PORTS = ("vdda 0 ibias band4 band3 band2 band1 band0 "
             "fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 filter_bypass en ph0 ph1 ph2")
RING_RAILS = ("pv", "sv")


def kick_pulses(times, charge):
    points = ["0 0"]
    for when in times:
        peak = 2 * charge / KICK_WIDTH
        points += [f"{when - KICK_WIDTH / 2:.6e} 0", f"{when:.6e} {peak:.6e}",
                   f"{when + KICK_WIDTH / 2:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def ring_kicks(corner, band, fine, period):
    """Ring at one code with charge kicks into n0 at spread phases and into each rail.

    Kicks come every two cycles after ten cycles of settling, because the
    long rail devices take several cycles to settle from the start. The
    phase steps by 11/KICKS of a cycle, so neighbouring kicks lie about half a
    cycle apart and a slow drift of the period can't pass for the ISF, and no
    step falls back by more than half a cycle, so a settled edge always lies
    between two kicks."""
    vdd = corner.vdd
    settle = 40e-12 + SETTLE_CYCLES * period
    node_kicks = [settle + (KICK_SPACING * index + ((11 * index) % KICKS + 0.5) / KICKS) * period
                  for index in range(KICKS)]
    rails_start = settle + KICK_SPACING * KICKS * period
    rail_kicks = {"pv": rails_start + 0.25 * period,
                  "sv": rails_start + (RAIL_SPACING + 0.25) * period}
    stop = rails_start + (2 * RAIL_SPACING + 0.5) * period
    drivers = code_drivers([(band, fine)])
    lines = corner.head("Prilok ring: phase response to charge kicks")
    for line in oscillator_lines(corner, kick=True, drivers=drivers):
        if line.startswith("ikick "):
            line = f"ikick 0 xdco.n0 {kick_pulses(node_kicks, KICK_CHARGE)}"
        elif line.startswith("ikick_pv "):
            line = f"ikick_pv 0 xdco.pv {kick_pulses([rail_kicks['pv']], RAIL_CHARGE)}"
        elif line.startswith("ikick_sv "):
            line = f"ikick_sv 0 xdco.sv {kick_pulses([rail_kicks['sv']], RAIL_CHARGE)}"
        lines.append(line)
    step = period / KICK_STEPS
    # Code lines that share a source are read from it under their own names.
    nodes = wave_nodes(corner.netlist, "xdco", "pll_dco", DCO_PORTS.split(), RING_RAILS)
    net = {node: drivers.get(node, node) for node in nodes}
    written = list(dict.fromkeys(net.values()))
    lines += [".options method=trap", operating_guess(corner), "", ".control"]
    lines += set_code(corner, band, fine, drivers)
    lines += [f"tran {step:.4g} {stop:.4g} 0 {step:.4g}"]
    lines += write_wave("ring_kicks.wave", written)
    lines += [".endc", ".end", ""]
    corner.runner.ngspice("ring_kicks.sp", "\n".join(lines), "ring")
    columns = wave_columns(corner.runner.path("ring_kicks.wave"), written)
    wave = {"time": columns["time"], **{node: columns[net[node]] for node in nodes}}
    return wave, node_kicks, rail_kicks


def solve(matrix, vector):
    """Least squares by normal equations and Gaussian elimination."""
    size = len(matrix[0])
    normal = [[sum(row[i] * row[j] for row in matrix) for j in range(size)] for i in range(size)]
    right = [sum(row[i] * value for row, value in zip(matrix, vector)) for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(normal[row][column]))
        if normal[pivot][column] == 0:
            raise BenchError("the kick fit is singular")
        normal[column], normal[pivot] = normal[pivot], normal[column]
        right[column], right[pivot] = right[pivot], right[column]
        for row in range(size):
            if row != column:
                factor = normal[row][column] / normal[column][column]
                normal[row] = [a - factor * b for a, b in zip(normal[row], normal[column])]
                right[row] -= factor * right[column]
    return [right[index] / normal[index][index] for index in range(size)]


def phase_steps(edges, kicks):
    """Edge-time step of each kick, with the period and a slow drift fitted alongside.

    kicks: (time, recovery) pairs. Edges closer than its recovery after a kick
    are left out, and every other edge is a row of the fit."""
    count = len(kicks)
    base = edges[0]
    scale = edges[-1] - base
    rows, values = [], []
    for number, edge in enumerate(edges):
        if any(0 <= edge - when < recovery for when, recovery in kicks):
            continue
        position = (edge - base) / scale
        row = [1.0, float(number), position * position]
        row += [1.0 if edge > when else 0.0 for when, _ in kicks]
        rows.append(row)
        values.append(edge - base)
    if len(rows) < count + 6:
        raise BenchError(f"the kick run left {len(rows)} usable edges for {count} kicks")
    solution = solve(rows, values)
    residual = [value - sum(a * b for a, b in zip(row, solution))
                for row, value in zip(rows, values)]
    spread = math.sqrt(sum(r * r for r in residual) / max(1, len(rows) - len(solution)))
    return solution[1], solution[3:], spread


def rail_gains(corner, band, fine, period, injections):
    """Settled frequency gain of a small DC current into each bias node, Hz/A.

    A charge kick into a rail settles through the source's and sink's output
    conductances, which can take longer than the kick run's spacing, so the
    rails' low-frequency gains come from the settled period with and without a
    DC current into the node. One deck runs the ring without a current and
    then with each node's current alone, each run from its own operating point."""
    cycles = RAIL_CYCLES
    step = period / FREQUENCY_STEPS
    first, last = cycles - 22, cycles - 2
    drivers = code_drivers([(band, fine)])
    lines = corner.head("Prilok ring: settled gain of a DC current into each bias node")
    lines += oscillator_lines(corner, drivers=drivers)
    lines += [f"iinject_{label} 0 {node} dc 0" for label, node, _ in injections]
    lines += [".options method=trap", operating_guess(corner), "", ".control"]
    lines += set_code(corner, band, fine, drivers)
    for label, _, amount in [("none", None, 0.0)] + list(injections):
        lines += [f"alter iinject_{other} dc = {amount if other == label else 0:.6g}"
                  for other, _, _ in injections]
        lines.append(f"tran {step:.4g} {cycles * period:.4g} 0 {step:.4g}")
        for edge in (first, last):
            lines.append(f"meas tran edge{edge}_{label} when v(xdco.n0)={corner.vdd / 2} "
                         f"rise={edge}")
        lines += [f"let settled_{label} = (edge{last}_{label} - edge{first}_{label}) / "
                  f"{last - first}",
                  f"print settled_{label}", "destroy all"]
    lines += [".endc", ".end", ""]
    text = corner.runner.ngspice("rail_gain.sp", "\n".join(lines), "ring")
    labels = ["none"] + [label for label, _, _ in injections]
    periods = dict(zip(labels, need(figures(text), [f"settled_{label}" for label in labels],
                                    "rail_gain")))
    base = 1 / periods["none"]
    return {node: (1 / periods[label] - base) / amount for label, node, amount in injections}


def ring_noise(corner, band, fine, period):
    """White and flicker phase-noise coefficients of the ring's own devices, an estimate.

    The core's noise enters at the three ring nodes through the ISF from the
    kicks on n0, the stages being alike. The flicker current at a node is taken
    as one source whose strength follows the bias point, so it is upconverted
    by the ISF's weighted mean. The rail devices' noise enters at pv, sv and
    vbn, each through its measured frequency gain. The idco diode's noise
    reaches the ring through idco, so diode_noise measures it on its own."""
    vdd = corner.vdd
    wave, node_kicks, rail_kicks = ring_kicks(corner, band, fine, period)
    time = wave["time"]
    edges = []
    # A kick that lands as n0 passes mid-rail can make it cross twice, so a
    # crossing within half a period of the last one is not an edge.
    for edge in crossings(time, wave["xdco.n0"], vdd / 2, True):
        if not edges or edge - edges[-1] > 0.5 * period:
            edges.append(edge)
    kicks = [(when, 0.5 * period) for when in node_kicks]
    kicks += [(rail_kicks[rail], (RAIL_SPACING - 1.5) * period) for rail in RING_RAILS]
    settled = [edge for edge in edges if edge > 40e-12 + (SETTLE_CYCLES - 1.8) * period]
    period_fit, steps, spread = phase_steps(settled, kicks)
    typical = math.sqrt(sum(step * step for step in steps[:KICKS]) / KICKS)
    if not spread < 0.25 * typical:
        raise BenchError(f"the kick run's edges scatter by {spread * 1e12:.2f} ps against "
                         f"steps of {typical * 1e12:.2f} ps")

    # rad of phase advance per coulomb, against the phase after a rising n0 edge
    response = []
    for when, shift in zip(node_kicks, steps[:KICKS]):
        last = max(edge for edge in edges if edge <= when)
        response.append(((when - last) / period_fit, -2 * math.pi * shift / period_fit /
                         KICK_CHARGE))
    response.sort()
    rail_gain = {rail: -shift / (period_fit * RAIL_CHARGE)
                 for rail, shift in zip(RING_RAILS, steps[KICKS:])}

    # bias points over the cycle before the first kick
    cycle = [edge for edge in edges if edge < node_kicks[0]][-2:]
    if len(cycle) < 2:
        raise BenchError("the kick run has no whole cycle before its first kick")
    start, length = cycle[0], cycle[1] - cycle[0]
    names = [name for name in wave if name != "time"]
    points = []
    for index in range(NOISE_POINTS):
        when = start + (index + 0.5) / NOISE_POINTS * length
        values = {name: sample(time, wave[name], when) for name in names}
        points.append((f"phase {(index + 0.5) / NOISE_POINTS:.3f}", values, "xdco.n0"))
    for index in range(RAIL_POINTS):
        when = start + (index + 0.5) / RAIL_POINTS * length
        values = {name: sample(time, wave[name], when) for name in names}
        for node in ("xdco.pv", "xdco.sv", "xdco.vbn"):
            points.append((f"{node} at phase {(index + 0.5) / RAIL_POINTS:.3f}", values, node))
    instance = (f"xdco {DCO_PORTS} pll_dco", "xdco", "pll_dco", DCO_PORTS.split(),
                RING_RAILS)
    noise = frozen_noise(corner, "ring_noise", [instance], points)
    core = noise[:NOISE_POINTS]
    rails = noise[NOISE_POINTS:]

    # node noise at the kick phases, periodic linear interpolation
    def at_phase(key, phase):
        position = phase * NOISE_POINTS - 0.5
        low = math.floor(position)
        share = position - low
        first = core[low % NOISE_POINTS][key]
        second = core[(low + 1) % NOISE_POINTS][key]
        return first + share * (second - first)

    white_core = sum(h * h * at_phase("white", phase) for phase, h in response) / len(response)
    flicker_core = sum(h * math.sqrt(at_phase("flicker", phase))
                       for phase, h in response) / len(response)
    stages = 3
    parts = {"core": (stages * white_core / (4 * math.pi ** 2),
                      stages * flicker_core ** 2 / (4 * math.pi ** 2))}

    gains = rail_gains(corner, band, fine, period_fit, [("pv", "xdco.pv", 10e-6), ("sv", "xdco.sv", 10e-6), ("vbn", "xdco.vbn", 1e-6)])
    for node, gain in gains.items():
        chosen = [result for result in rails if result["sense"] == node]
        parts[node] = (gain * gain * sum(result["white"] for result in chosen) / len(chosen),
                       gain * gain * sum(result["flicker"] for result in chosen) / len(chosen))
    white_c = sum(white for white, _ in parts.values())
    flicker_c = sum(flicker for _, flicker in parts.values())

    # ISF normalised to the node's full charge swing
    steepest = max(range(NOISE_POINTS), key=lambda index: abs(
        slope(time, wave["xdco.n0"], start + (index + 0.5) / NOISE_POINTS * length)))
    when = start + (steepest + 0.5) / NOISE_POINTS * length
    capacitance = core[steepest]["current"] / abs(slope(time, wave["xdco.n0"], when))
    isf_rms = math.sqrt(sum(h * h for _, h in response) / len(response)) * capacitance * vdd
    return {"white_c": white_c, "flicker_c": flicker_c, "isf_rms": isf_rms,
            "response": response, "rail_gain": rail_gain, "fit_spread": spread,
            "period": period_fit, "capacitance": capacitance, "core": core, "rails": rails,
            "parts": parts}


# DAC and bias: output current and its noise at the ring's idco voltage

# Nets of the DAC after the gate-line filter, by name or by prefix
DAC_NETS = ("gline", "db", "fgate", "fsum", "sum", "dump", "sumgate", "dumpgate")
DAC_NET_PREFIXES = ("dband", "nfine", "dfine")
CURRENT_GROUPS = ("dac_legs", "filter", "bias")


def instances(netlist, name):
    """Nets of every device of one subcircuit, by instance name in lower case."""
    found, inside = {}, False
    for line in netlist_lines(netlist):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt" and fields[1] == name:
            inside = True
            continue
        if inside and fields[0].lower() == ".ends":
            break
        if inside and fields[0][0].lower() in "xmrc":
            nets = [field for field in fields[1:] if "=" not in field][:-1]
            found[fields[0].lower()] = nets
    if not found:
        raise BenchError(f"{name} in {netlist} has no devices")
    return found


def dco_noise_group(nets):
    """Current-noise group of a pll_dco device from its nets, or None outside the DAC.

    The nets rather than the instance names decide, so the extracted netlist,
    whose devices Magic numbers, splits as the schematic does."""
    nets = set(nets)
    dac = {net for net in nets if net in DAC_NETS or net.startswith(DAC_NET_PREFIXES)}
    if "ibias" in nets and "gline" not in nets:
        return "bias"
    if "bypass_b" in nets or ("gline" in nets and ("ibias" in nets or dac <= {"gline"})):
        return "filter"
    if dac:
        return "dac_legs"
    return None


def read_noise_raw(path):
    """Vectors of an ASCII raw file of a noise plot, by name."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + index].split()[1] for index in range(count)]
        values = " ".join(lines[lines.index("Values:", first) + 1:]).split()
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path} is not an ASCII raw file")
    if len(values) != points * (count + 1):
        raise BenchError(f"{path}: {len(values)} values for {points} points of {count} vectors")
    columns = {name: [] for name in names}
    for point in range(points):
        row = values[point * (count + 1) + 1:(point + 1) * (count + 1)]
        for name, value in zip(names, row):
            columns[name].append(float(value.split(",")[0]))
    return columns


def current_groups(netlist, columns):
    """The DAC's current noise at idco in groups, from the noise plot's device contributions.

    ngspice gives each device's output noise (V/rtHz through the 1-ohm sense)
    and each of its sources; the devices' powers add up to onoise_spectrum,
    which is checked. The idco diode, the stopped ring and the bench's own
    drivers belong to no group."""
    freq = columns["frequency"]
    total = [value * value for value in columns["onoise_spectrum"]]
    names = [name[len("onoise_"):] for name in columns
             if name.startswith("onoise_") and name != "onoise_spectrum"]
    named = set(names)
    devices = [name for name in names
               if not any(name.startswith(other + "_") for other in named if other != name)]
    nets = instances(netlist, "pll_dco")
    groups = {group: [0.0] * len(freq) for group in CURRENT_GROUPS}
    summed = [0.0] * len(freq)
    for device in devices:
        path = device.split(".")
        group = None
        if len(path) > 2 and path[1] == "xbias":
            group = "bias"
        elif len(path) > 3 and path[1] == "xdco":
            if path[2] not in nets:
                raise BenchError(f"idco: noise from {device}, which is not a device of pll_dco")
            group = dco_noise_group(nets[path[2]])
        power = [value * value for value in columns["onoise_" + device]]
        summed = [old + new for old, new in zip(summed, power)]
        if group:
            groups[group] = [old + new for old, new in zip(groups[group], power)]
    if not all(abs(part / whole - 1) < 1e-6 for part, whole in zip(summed, total)):
        raise BenchError("idco: the devices' noise does not add up to the total")
    if not all(any(value > 0 for value in groups[group]) for group in CURRENT_GROUPS):
        raise BenchError("idco: a noise group of the DAC found no device")
    return {group: list(zip(freq, groups[group])) for group in CURRENT_GROUPS}


def dac_current(corner, codes, noise_code, vidco):
    """Current into idco at each code, and its noise density at one code.

    The ring is stopped and idco is held at the voltage that the running ring
    gave it, so the holding source takes the DAC's current less the idco
    diode's, and its noise is that of the bias, the DAC and the diode. The
    diode's current depends on the held voltage alone and drops out of the
    difference between two codes. The spectrum is the whole noise in the
    holding source, and the groups split out the DAC's legs, its gate-line
    filter and the bias (current_groups)."""
    vdd = corner.vdd
    lines = corner.head("Prilok DAC and bias: idco current and noise")
    for line in oscillator_lines(corner):
        if line.startswith(("xoutbuf ", "xdivin ", "cload ", "cw_ph", "cw_clk_out",
                            "vstart ", "xstart ", "xen ")):
            continue
        lines.append(line)
    lines += ["ven en 0 dc 0", f"vidco xdco.idco 0 dc {vidco:.6g}", "hsense sense 0 vidco 1",
              "vnoise_in noise_in 0 dc 0 ac 1", "rnoise_in noise_in 0 1k", "", ".control"]
    for index, (band, fine) in enumerate(codes):
        lines += set_code(corner, band, fine)
        lines += ["op", f"let idac_{index} = -i(vidco)", f"print idac_{index}", "destroy all"]
    lines += set_code(corner, *noise_code)
    lines += [f"noise v(sense) vnoise_in {IDCO_SWEEP} 1", "setplot noise1",
              "wrdata idco.noise onoise_spectrum", "set filetype=ascii", "write idco_devices.raw",
              "destroy all", ".endc", ".end", ""]
    text = corner.runner.ngspice("idco.sp", "\n".join(lines), "noise")
    values = figures(text)
    currents = need(values, [f"idac_{index}" for index in range(len(codes))], "idco")
    spectrum = read_spectrum(corner.runner.path("idco.noise"))
    if not 10 <= len(spectrum) <= 20 or not all(s > 0 and math.isfinite(s) for _, s in spectrum):
        raise BenchError(f"idco: .noise gave {len(spectrum)} usable rows")
    groups = current_groups(corner.netlist, read_noise_raw(corner.runner.path("idco_devices.raw")))
    if len(groups["bias"]) != len(spectrum) or \
            any(abs(f / g - 1) > 1e-6 for (f, _), (g, _) in zip(groups["bias"], spectrum)):
        raise BenchError("idco: the device contributions and the total differ in frequency")
    return currents, spectrum, groups


def diode_noise(corner, vidco):
    """Noise current of the idco diode alone, held at the ring's idco voltage.

    The diode's noise moves idco exactly as the DAC's current noise does, so
    dac_current's spectrum holds it too. It belongs to the rails, and is taken
    out of the DAC's share here. The diode is found by its connection (a PMOS
    from vdd with gate and drain on idco), so the extracted netlist serves as
    well as the schematic."""
    diodes, inside = [], False
    for line in netlist_lines(corner.netlist):
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == "pll_dco"
            continue
        if inside and fields[0].lower() == ".ends":
            inside = False
        elif inside and len(fields) > 5 and fields[5] == "sg13_lv_pmos" and \
                fields[1] == fields[2] == "idco" and fields[3] == "vdd":
            diodes.append(fields)
    if not diodes:
        raise BenchError("pll_dco has no PMOS diode on idco")
    lines = corner.head("Prilok idco diode: noise current at the ring's idco voltage")
    for index, fields in enumerate(diodes):
        lines.append(" ".join([f"xdiode{index}", "idco", "idco", "vdda", "vdda"] + fields[5:]))
    lines += [f"vana vdda 0 {corner.vdd}", f"vidco idco 0 dc {vidco:.6g}",
              "hsense sense 0 vidco 1", "vnoise_in noise_in 0 dc 0 ac 1", "rnoise_in noise_in 0 1k",
              "", ".control", "op", "let idiode = abs(i(vidco))", "print idiode",
              f"noise v(sense) vnoise_in {IDCO_SWEEP}", "setplot noise1",
              "wrdata idco_diode.noise onoise_spectrum", ".endc", ".end", ""]
    text = corner.runner.ngspice("idco_diode.sp", "\n".join(lines), "noise")
    (current,) = need(figures(text), ["idiode"], "idco_diode")
    spectrum = read_spectrum(corner.runner.path("idco_diode.noise"))
    if not all(s > 0 and math.isfinite(s) for _, s in spectrum):
        raise BenchError("idco_diode: .noise gave an unusable spectrum")
    return current, spectrum


def noise_groups(ring, current, diode, kdco):
    """a and b of S_phi = a/f^2 + b/f^3 at TARGET for each source group, an estimate.

    The ring's coefficients are moved from its own frequency to TARGET as the
    model moves them, and each current group is fitted over CURRENT_FIT_BAND at
    the oscillator gain. current is dac_current's spectrum: one list, which
    still holds the idco diode, or a dict of the DAC's own groups."""
    scale = TARGET * ring["period"]
    parts = ring["parts"]
    rails = [parts[node] for node in ("xdco.pv", "xdco.sv", "xdco.vbn")]
    if isinstance(current, dict):
        spectra = dict(current)
    else:
        if [f for f, _ in current] != [f for f, _ in diode]:
            raise BenchError("the idco and diode spectra differ in frequency")
        rest = [(f, s - d) for (f, s), (_, d) in zip(current, diode)]
        if not all(s > 0 for _, s in rest):
            raise BenchError("the idco diode is noisier than the whole idco spectrum")
        spectra = {"dac_and_bias": rest}
    gain = kdco * scale
    diode_white, diode_flicker = fit_band(diode, gain)
    groups = {
        "core": (parts["core"][0] * scale, parts["core"][1] * scale),
        "rails": (sum(white for white, _ in rails) * scale + diode_white,
                  sum(flicker for _, flicker in rails) * scale + diode_flicker),
    }
    for name, spectrum in spectra.items():
        if name in groups:
            raise BenchError(f"dac_current returned a group named {name}")
        groups[name] = fit_band(spectrum, gain)
    groups["total"] = (sum(white for white, _ in groups.values()),
                       sum(flicker for _, flicker in groups.values()))
    return groups


# Detector: reference buffer and StrongARM at small input differences

REFBUF_PORTS = "vdd 0 ref_in ref_clk"
REF_HIGH = 5.0e-9
BBPD_PORTS = "vdd 0 ref_clk fb_clk early early_b"


def detector_lines(corner, delay):
    vdd = corner.vdd
    return [
        f".param dly={delay:.6e}",
        f"vdd vdd 0 {vdd}",
        "",
        "* reference from a CMOS oscillator through 50 ohm",
        f"vref_src ref_src 0 pulse(0 {vdd} 200p 300p 300p 4.7n 10n)",
        "rref_src ref_src ref_in 50",
        "xrefbuf vdd 0 ref_in ref_clk pll_refbuf",
        "",
        "* feedback clock from a copy of the divider's output taper, fed by a kit buffer",
        f"vfb_src fb_src 0 pulse({vdd} 0 {{480p+dly}} 60p 60p 4.9n 10n)",
        "rfb_src fb_src fb_pre 50",
        "xfb_q fb_q fb_pre vdd 0 sg13g2_buf_1",
        "xmp_o1 fb_o1 fb_q vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p "
        "pd=3.08u ps=3.08u",
        "xmn_o1 fb_o1 fb_q 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p "
        "pd=1.88u ps=1.88u",
        "xmp_o2 fb_o2 fb_o1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p "
        "pd=5.48u ps=5.48u",
        "xmn_o2 fb_o2 fb_o1 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p "
        "pd=3.08u ps=3.08u",
        "xmp_out fb_clk fb_o2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p "
        "pd=8.68u ps=8.68u",
        "xmn_out fb_clk fb_o2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p "
        "pd=4.68u ps=4.68u",
        "",
        "xbbpd vdd 0 ref_clk fb_clk early early_b pll_bbpd",
        "",
        "* wire loads as in the analog top, and the logic's first gate on every net",
        "cw_ref_clk ref_clk 0 20f",
        "cw_fb_clk fb_clk 0 10f",
        "cw_early early 0 10f",
        "cw_early_b early_b 0 10f",
        "xload_ref ref_l ref_clk vdd 0 sg13g2_inv_1",
        "xload_fb fb_l fb_clk vdd 0 sg13g2_inv_1",
        "xload_early early_l early vdd 0 sg13g2_inv_1",
        "xload_early_b early_b_l early_b vdd 0 sg13g2_inv_1",
        ".options method=trap",
    ]


def detector(corner, search_steps=10, noise=True):
    """Offset, regeneration time constant, clock to decision, window and time noise.

    One deck: a run with aligned sources finds the pins' edges, a bisection
    of the feedback delay finds the offset, and every run of the bisection
    also gives the latch's resolution time at its input difference, from which
    tau follows. A last run at the offset records the edges for .noise.
    Without noise the .noise runs are left out and jitter_s is None."""
    vdd = corner.vdd
    half = vdd / 2
    step = 5e-12
    stop = 1.6e-9
    # The latch's resolution is read where either set line rises.
    inner = subcircuit_nodes(corner.netlist, "pll_bbpd")[1]
    if not {"set_a", "set_b"} <= set(inner):
        raise BenchError("pll_bbpd has no set_a and set_b, which the resolution time is read on")
    lines = corner.head("Prilok detector at small input differences")
    lines += detector_lines(corner, 0.0)
    probe = [
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        f"meas tran t_ref when v(ref_clk)={half} rise=1",
        f"meas tran t_fb when v(fb_clk)={half} rise=1",
        "let either = (v(xbbpd.set_a) + v(xbbpd.set_b)"
        " + abs(v(xbbpd.set_a) - v(xbbpd.set_b))) / 2",
        f"meas tran t_set when either={half} rise=1",
        "let difference = t_fb - t_ref",
        "let resolve = t_set - t_ref",
        f"let decision = v(early)[length(v(early)) - 1] gt {half}",
        "echo probe $&dly_now $&difference $&resolve $&decision",
    ]
    lines += ["", ".control", "let dly_now = 0", "alterparam dly = 0", "reset"] + probe
    lines += [
        "let early_side = t_ref - t_fb - 40e-12",
        "let late_side = t_ref - t_fb + 40e-12",
        "set early_side = \"$&early_side\"",
        "set late_side = \"$&late_side\"",
        "",
        "* large input, fb well ahead, for the clock to decision",
        "let dly_now = $early_side - 60e-12",
        "set dly_now = \"$&dly_now\"",
        "alterparam dly = $dly_now",
        "reset",
    ] + probe + [
        f"meas tran t_early when v(early)={half} rise=1",
        "let clk_to_q = t_early - t_ref",
        "print clk_to_q",
        "",
        "* bisection on the feedback delay",
        f"repeat {search_steps}",
        "  let dly_now = ($early_side + $late_side) / 2",
        "  set mid = \"$&dly_now\"",
        "  alterparam dly = $mid",
        "  reset",
    ] + ["  " + line for line in probe] + [
        "  if decision = 1",
        "    set early_side = $mid",
        "  else",
        "    set late_side = $mid",
        "  end",
        "end",
        "",
        "* at the offset, for the bias points of the edges",
        "let dly_now = ($early_side + $late_side) / 2",
        "set mid = \"$&dly_now\"",
        "alterparam dly = $mid",
        "reset",
    ] + probe
    nodes = (wave_nodes(corner.netlist, "xrefbuf", "pll_refbuf", REFBUF_PORTS.split()) +
             [node for node in wave_nodes(corner.netlist, "xbbpd", "pll_bbpd",
                                          BBPD_PORTS.split()) if node not in ("vdd", "ref_clk")])
    lines += write_wave("detector.wave", nodes)
    lines += [".endc", ".end", ""]
    text = corner.runner.ngspice("detector.sp", "\n".join(lines), "detector")

    probes = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["probe"] and len(fields) == 5:
            probes.append([float(field) for field in fields[1:]])
    if len(probes) != search_steps + 3:
        raise BenchError(f"detector: {len(probes)} runs reported, {search_steps + 3} expected")
    values = figures(text)
    (clk_to_q,) = need(values, ["clk_to_q"], "detector")
    large = probes[1]
    if large[3] != 1:
        raise BenchError("detector: fb_clk 60 ps ahead of the bisection's early side "
                         "was not called early")
    search = probes[2:-1]
    early = [probe[1] for probe in search if probe[3] == 1]
    late = [probe[1] for probe in search if probe[3] == 0]
    if not early or not late:
        raise BenchError("detector: the bisection never saw both decisions")
    offset = (max(early) + min(late)) / 2
    if not max(early) < min(late):
        raise BenchError("detector: early and late decisions overlap in the input difference")

    # tau from resolution time against the log of the input difference
    points = [(math.log(abs(probe[1] - offset)), probe[2]) for probe in search
              if 0.2e-12 <= abs(probe[1] - offset) <= 5e-12]
    if len(points) < 3:
        raise BenchError(f"detector: {len(points)} runs between 0.2 and 5 ps for tau")
    mean_x = sum(x for x, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    tau = -sum((x - mean_x) * (y - mean_y) for x, y in points) / \
        sum((x - mean_x) ** 2 for x, _ in points)
    if not tau > 0:
        raise BenchError(f"detector: resolution time does not grow as the input shrinks "
                         f"(tau {tau:.3g} s)")

    # window: the smallest difference that still resolves before ref_clk falls
    resolve_large = large[2]
    available = REF_HIGH - (clk_to_q - resolve_large)
    smallest = min(points, key=lambda point: point[0])
    log_window = smallest[0] - (available - smallest[1]) / tau
    window = math.exp(max(log_window, math.log(1e-300)))

    found = {"offset_s": offset, "tau_s": tau, "clk_to_q_s": clk_to_q, "window_s": window,
             "jitter_s": None}
    if not noise:
        return found

    # time noise of the two clock paths at their switching points
    nodes_wave = wave_columns(corner.runner.path("detector.wave"), nodes)
    refbuf = (f"xrefbuf {REFBUF_PORTS} pll_refbuf", "xrefbuf", "pll_refbuf",
              REFBUF_PORTS.split(), ())
    bbpd = (f"xbbpd {BBPD_PORTS} pll_bbpd", "xbbpd", "pll_bbpd", BBPD_PORTS.split(), ())
    reference = inverter_tree(corner.netlist, "pll_refbuf", "xrefbuf", REFBUF_PORTS.split(),
                              "ref_in")
    reference += inverter_tree(corner.netlist, "pll_bbpd", "xbbpd", BBPD_PORTS.split(),
                               "ref_clk")
    feedback = inverter_tree(corner.netlist, "pll_bbpd", "xbbpd", BBPD_PORTS.split(), "fb_clk")
    if not any(node == "ref_clk" for node, _, _ in reference) or not feedback:
        raise BenchError("detector: no inverting stages found on the reference or feedback path")
    start = {"ref_in": crossings(nodes_wave["time"], nodes_wave["ref_in"], half, True)[0]}
    ref_rms, ref_stages = edge_jitter(corner, "refbuf_noise", [refbuf, bbpd], nodes_wave,
                                      reference, start, vdd)
    start = {"fb_clk": crossings(nodes_wave["time"], nodes_wave["fb_clk"], half, True)[0]}
    fb_rms, fb_stages = edge_jitter(corner, "fbbuf_noise", [refbuf, bbpd], nodes_wave,
                                    feedback, start, vdd)
    found.update({"jitter_s": math.hypot(ref_rms, fb_rms), "reference_path_s": ref_rms,
                  "feedback_path_s": fb_rms, "stages": ref_stages + fb_stages})
    return found


# Divider on a ring-like clock, with its loads

DIV_PORTS = "vdda 0 ph1 div_sel1 div_sel0 div_rst fb_clk"


def divider(corner, period, ratio_code=(1, 0), noise=True):
    """Delay and restart latency of pll_div, and the time noise of its output edge.

    ph1 comes from a tap inverter like the ring's, driven by a source with
    ring-like edges at the 800 MHz period. div_rst is held for five cycles
    and falls half a period before a falling ph1 edge, on which the divider
    loads; two fb_clk rising edges follow, the first from the restart and the
    second from the running count. Without noise the .noise run is left out
    and jitter_s is None."""
    vdd = corner.vdd
    ratio = {(0, 0): 6, (0, 1): 7, (1, 0): 8}[ratio_code]
    first_fall = 200e-12 + 0.5 * period
    release = first_fall + 5 * period - 0.5 * period
    stop = release + (2 * ratio + 1.5) * period
    edge = 0.3 * period
    lines = corner.head("Prilok divider on a ring-like clock")
    lines += [
        f"vana vdda 0 {vdd}",
        f"vdig vddd 0 {vdd}",
        "",
        "* ring-like ph1 from a tap inverter like the ring's",
        f"vring ring_node 0 pulse({vdd} 0 {200e-12 - edge / 2:.6e} {edge:.6e} {edge:.6e} "
        f"{period / 2 - edge:.6e} {period:.6e})",
        "xtn ph1 ring_node 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u",
        "xtp ph1 ring_node vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=8.68u "
        "ps=8.68u",
        "",
        "* ratio and restart from the logic through kit buffers",
        f"vsel1 sel1_in 0 {vdd * ratio_code[0]}",
        f"vsel0 sel0_in 0 {vdd * ratio_code[1]}",
        f"vrst rst_in 0 pwl(0 {vdd} {release - 25e-12:.6e} {vdd} {release + 25e-12:.6e} 0)",
        "xsel1 div_sel1 sel1_in vddd 0 sg13g2_buf_1",
        "xsel0 div_sel0 sel0_in vddd 0 sg13g2_buf_1",
        "xrst div_rst rst_in vddd 0 sg13g2_buf_1",
        "",
        f"xdiv {DIV_PORTS} pll_div",
        "",
        "* next stages: the detector, held in precharge, and the logic's counter input",
        "vref_low ref_low 0 0",
        "xref_hold ref_clk ref_low vddd 0 sg13g2_buf_1",
        "xbbpd vdda 0 ref_clk fb_clk early early_b pll_bbpd",
        "xload_fb fb_l fb_clk vddd 0 sg13g2_inv_1",
        "xload_early early_l early vddd 0 sg13g2_inv_1",
        "xload_early_b early_b_l early_b vddd 0 sg13g2_inv_1",
        "",
        "* wire loads as in the analog top",
        "cw_ph1 ph1 0 5f",
        "cw_fb_clk fb_clk 0 10f",
        "cw_ref_clk ref_clk 0 20f",
        "cw_early early 0 10f",
        "cw_early_b early_b 0 10f",
        ".options method=trap",
        "* Both gmin steppings fail on the divider's operating point at every corner, and source",
        "* stepping then finds the same one in a tenth of the iterations.",
        ".options gminsteps=0",
        "",
        ".control",
    ]
    step = period / TIMING_STEPS
    nodes = wave_nodes(corner.netlist, "xdiv", "pll_div", DIV_PORTS.split())
    lines += [f"tran {step:.4g} {stop:.4g} 0 {step:.4g}"]
    lines += write_wave("divider.wave", nodes)
    lines += [".endc", ".end", ""]
    corner.runner.ngspice("divider.sp", "\n".join(lines), "divider")
    wave = wave_columns(corner.runner.path("divider.wave"), nodes)
    time = wave["time"]
    half = vdd / 2

    released = crossings(time, wave["div_rst"], half, False)
    falls = crossings(time, wave["ph1"], half, False)
    rises = crossings(time, wave["fb_clk"], half, True)
    if not released:
        raise BenchError("divider: div_rst never fell")
    after = [t for t in rises if t > released[0]]
    if len(after) < 2:
        raise BenchError(f"divider: {len(after)} fb_clk rising edges after the restart, 2 expected")
    first_edge = min(t for t in falls if t > released[0])
    restart = after[0] - first_edge
    running = after[1] - max(t for t in falls if t < after[1])
    cycles = round((after[1] - after[0]) / period)
    if cycles != ratio:
        raise BenchError(f"divider: fb_clk period of {cycles} clock cycles at ratio {ratio}")
    if not 0 < restart < period:
        raise BenchError(f"divider: restart latency of {restart:.4g} s is not within one period")

    if not noise:
        return {"delay_s": running, "restart_latency_s": restart, "jitter_s": None}
    instance = (f"xdiv {DIV_PORTS} pll_div", "xdiv", "pll_div", DIV_PORTS.split(), ())
    path = causal_path(corner.netlist, "pll_div", "xdiv", DIV_PORTS.split(), wave, "fb_clk",
                       after[1], "ph1", vdd)
    start = {"ph1": max(t for t in falls if t < after[1])}
    rms, stages = edge_jitter(corner, "divider_noise", [instance], wave, path, start, vdd)
    return {"delay_s": running, "restart_latency_s": restart, "jitter_s": rms,
            "stages": stages}


# Tables for the model

def write_table(path, columns, rows, notes):
    lines = [f"# {note}" for note in notes] + [" ".join(columns)]
    for row in rows:
        fields = []
        for value in row:
            if isinstance(value, str):
                fields.append(value)
            elif isinstance(value, int):
                fields.append(str(value))
            elif math.isfinite(value):
                fields.append(f"{value:.9g}")
            else:
                raise BenchError(f"{path.name}: {row[0]} is not finite")
        lines.append(" ".join(fields))
    path.write_text("\n".join(lines) + "\n")


def netlist_source(netlist):
    """What the cells netlist holds: the DCO as extracted or every block as a schematic.

    signoff heads an extracted cell with a line that says so."""
    text = Path(netlist).read_text()
    if not re.search(r"^\.subckt pll_dco\b", text, re.M):
        raise BenchError(f"{netlist} holds no pll_dco")
    if re.search(r"^\* pll_dco, extracted\b", text, re.M):
        return "the DCO extracted from its layout, the other blocks schematics with estimated wire loads"
    return "schematics with estimated wire loads"


def write_tables(folder, corner_name, table, detector_result, divider_result, noise, spectrum,
                 source):
    """The model's tables; any of the five results may be None to leave its file out.

    source says what the netlist held (netlist_source). A detector or divider
    measured without its .noise run has a jitter_s of None, which is written
    as 0 with a note, because the model's step run reads the row but adds no
    random jitter. The noise tables, which a budget would read alongside, are
    then refused."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    unmeasured = [name for name, result in (("detector", detector_result),
                                            ("divider", divider_result))
                  if result is not None and result["jitter_s"] is None]
    if unmeasured and (noise is not None or spectrum is not None):
        raise BenchError(f"the {' and '.join(unmeasured)} time noise was not measured, so no "
                         "noise table may go with it")
    origin = f"Written by benches/pll_blocks.py at corner {corner_name}."
    estimate = ("Every value below is an estimate from simulated sensitivities and device "
                f"noise ({source}).")
    not_run = ("jitter_s was not measured (no .noise run) and is written as 0 for a run "
               "without random jitter.")
    write_table(folder / "dco.tsv", ["band", "fine", "period_s"],
                sorted((row["band"], row["fine"], row["period"]) for row in table),
                [origin, "Periods from transients of bias, DAC and ring with the loop's loads "
                 f"({source})."])
    named = ["name", "value"]
    if detector_result is not None:
        notes = [origin, "Offset, tau, clock to decision and window come from transients, "
                 "and jitter_s is an estimate from .noise at the switching points."]
        if detector_result["jitter_s"] is None:
            notes[1] = "Offset, tau, clock to decision and window come from transients."
            notes.append(not_run)
        write_table(folder / "detector.tsv", named,
                    [(name, detector_result[name] or 0.0) if name == "jitter_s" else
                     (name, detector_result[name]) for name in
                     ("offset_s", "tau_s", "clk_to_q_s", "window_s", "jitter_s")], notes)
    if divider_result is not None:
        notes = [origin, "Delay and restart latency come from one transient, and jitter_s "
                 "is an estimate from .noise at the switching points."]
        if divider_result["jitter_s"] is None:
            notes[1] = "Delay and restart latency come from one transient."
            notes.append(not_run)
        write_table(folder / "divider.tsv", named,
                    [(name, divider_result[name] or 0.0) if name == "jitter_s" else
                     (name, divider_result[name]) for name in
                     ("delay_s", "restart_latency_s", "jitter_s")], notes)
    if noise is not None:
        write_table(folder / "dco_noise.tsv", named,
                    [(name, noise[name]) for name in
                     ("f0_hz", "white_c", "flicker_c", "kdco_hz_per_a", "isf_rms")],
                    [origin, estimate,
                     "isf_rms is normalised to the ring node's capacitance times vdd."])
    if spectrum is not None:
        write_table(folder / "idco_noise.tsv", ["freq_hz", "s_a2_per_hz"], spectrum,
                    [origin, estimate, "Bias, DAC and idco diode current noise at idco with the "
                     "gate-line filter in (filter_bypass low) and the ring stopped."])


# Model program

def run_model(runner, arguments):
    if not MODEL.exists():
        raise BenchError(f"{MODEL} is missing: build it with make")
    result = runner.timed("model", [str(MODEL), *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        message = result.stderr.strip() or result.stdout.strip()
        raise BenchError(f"prilok_model {' '.join(arguments)} failed: {message}")
    comments, values = [], []
    for line in result.stdout.splitlines():
        if not line.strip():
            continue
        if line.lstrip().startswith("#"):
            comments.append(line.strip())
            continue
        match = FIGURE.match(line)
        if not match or "." in line.split("=")[0]:
            raise BenchError(f"prilok_model {' '.join(arguments)} printed '{line.strip()}'")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise BenchError(f"prilok_model {' '.join(arguments)}: {match.group(1)} is "
                             f"not finite")
        values.append((match.group(1), value, comments[-1] if comments else None))
    return comments, values


def model_figures(runner, tables):
    """The model's figures on the tables, and the commands that failed.

    Every command runs even when one before it fails, so a run that fails
    still shows all that the model could give; the bench then exits non-zero."""
    folder = str(tables)
    output, failures = [], []

    def attempt(arguments, pick):
        try:
            comments, values = run_model(runner, arguments)
            pick(comments, values)
        except BenchError as error:
            failures.append(str(error))

    def single(name, comment):
        def pick(_, values):
            picked = [value for found, value, _ in values if found == name]
            if len(picked) != 1:
                raise BenchError(f"prilok_model printed {len(picked)} {name}")
            output.append((comment, name, picked[0]))
        return pick

    def budget(ratio):
        def pick(_, values):
            single("bandwidth_mhz", f"# ratio {ratio}")(None, values)
            # the spread over calibration counts forced by plus and minus 2, for the record
            output.extend((None, name, value) for name, value, _ in values
                          if name in ("bandwidth_min_mhz", "bandwidth_max_mhz"))
            if ratio != 8:
                return
            jitter = [(name, value, comment) for name, value, comment in values
                      if name.startswith("jitter_")]
            if "jitter_rms_ps" not in [name for name, _, _ in jitter]:
                raise BenchError("prilok_model budget at ratio 8 printed no jitter_rms_ps")
            shown = None
            for name, value, comment in jitter:
                if comment is None or not comment.startswith("# estimate"):
                    raise BenchError(f"prilok_model printed {name} without its estimate line")
                output.append((comment if comment != shown else None, name, value))
                shown = comment
        return pick

    for ratio in RATIOS:
        attempt(["budget", "--tables", folder, "--ratio", str(ratio)], budget(ratio))
    for ratio in RATIOS:
        attempt(["lock", "--tables", folder, "--ratio", str(ratio), "--seeds", str(SEEDS)],
                single("lock_time_us", f"# ratio {ratio}, worst of {SEEDS} seeds"))
    attempt(["relock", "--tables", folder, "--from", "6", "--to", "8", "--seeds", str(SEEDS)],
            single("relock_us", f"# ratio 6 to 8, worst of {SEEDS} seeds"))
    return output, failures


# The bench

def code_period(rows, fine):
    """Period at a fine code between a band's measured codes, linear in frequency."""
    rows = sorted(rows, key=lambda row: row["fine"])
    for low, high in zip(rows, rows[1:]):
        if low["fine"] <= fine <= high["fine"]:
            share = (fine - low["fine"]) / (high["fine"] - low["fine"])
            return 1 / (1 / low["period"] + share * (1 / high["period"] - 1 / low["period"]))
    raise BenchError(f"fine {fine} lies outside band {rows[0]['band']}'s measured codes")


def measure_blocks(corner):
    """Every block measurement that the model's tables need, at one corner."""
    found = oscillator(corner)
    band, fine = found["band"], int(round(found["fine"]))
    local = found["local"]
    period = code_period([row for row in found["table"] if row["band"] == band], fine)

    # oscillator gain from the DAC current at the two step codes
    vidco = sum(row["vidco"] for row in local) / len(local)
    currents, spectrum, dac_groups = dac_current(corner, [(band, code) for code in STEP_CODES],
                                                 (band, fine), vidco)
    kdco = (1 / local[1]["period"] - 1 / local[0]["period"]) / (currents[1] - currents[0])
    if not kdco > 0:
        raise BenchError(f"the oscillator gain df/d(idco) at band {band} is not positive")

    ring = ring_noise(corner, band, fine, period)
    _, diode = diode_noise(corner, vidco)
    groups = noise_groups(ring, dac_groups, diode, kdco)
    detector_result = detector(corner)
    divider_result = divider(corner, period)
    noise = {"f0_hz": 1 / ring["period"], "white_c": ring["white_c"],
             "flicker_c": ring["flicker_c"], "kdco_hz_per_a": kdco, "isf_rms": ring["isf_rms"]}
    return {"oscillator": found, "band": band, "fine": fine, "period": period, "ring": ring,
            "detector": detector_result, "divider": divider_result, "noise": noise,
            "spectrum": spectrum, "currents": currents, "groups": groups}


def print_lines(lines):
    for comment, name, value in lines:
        if comment:
            print(comment)
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def model_bench(run_dir, header, netlist, vdd, corner_name):
    try:
        check_fit()
        corner = Corner(run_dir, header, netlist, vdd, corner_name)
        if not MODEL.exists():
            raise BenchError(f"{MODEL} is missing: build it with make")
        blocks = measure_blocks(corner)
        tables = corner.runner.path("tables")
        source = netlist_source(netlist)
        write_tables(tables, corner_name, blocks["oscillator"]["table"], blocks["detector"],
                     blocks["divider"], blocks["noise"], blocks["spectrum"], source)
        lines, failures = model_figures(corner.runner, tables)
    except BenchError as error:
        raise SystemExit(f"pll_model: error: {error}")

    found = blocks["oscillator"]
    record = [
        (f"# corner {corner_name}: blocks from {source}, "
         "figures from the model on their tables", "dco_band_800", blocks["band"]),
        (None, "dco_fine_800", found["fine"]),
        (None, "fine_step_khz", found["step"] / 1e3),
        (None, "dco_f_min_mhz", min(1 / row["period"] for row in found["table"]) / 1e6),
        (None, "dco_f_max_mhz", max(1 / row["period"] for row in found["table"]) / 1e6),
        (None, "detector_offset_ps", blocks["detector"]["offset_s"] * 1e12),
        (None, "detector_tau_ps", blocks["detector"]["tau_s"] * 1e12),
        (None, "detector_clk_to_q_ps", blocks["detector"]["clk_to_q_s"] * 1e12),
        ("# estimate: detector and divider time noise from .noise at their switching points",
         "detector_jitter_fs", blocks["detector"]["jitter_s"] * 1e15),
        (None, "divider_jitter_fs", blocks["divider"]["jitter_s"] * 1e15),
        (None, "divider_delay_ps", blocks["divider"]["delay_s"] * 1e12),
        (None, "divider_restart_ps", blocks["divider"]["restart_latency_s"] * 1e12),
        ("# estimate: ring phase noise from the ISF of charge kicks and .noise over the cycle",
         "isf_rms", blocks["ring"]["isf_rms"]),
        (None, "dco_white_c", blocks["noise"]["white_c"]),
        (None, "dco_flicker_c", blocks["noise"]["flicker_c"]),
        (None, "kdco_mhz_per_ua", blocks["noise"]["kdco_hz_per_a"] * 1e-12),
    ]
    parts = blocks["ring"]["parts"]
    record.append(("# estimate: white and flicker coefficients by where the noise enters: " +
                   ", ".join(f"{node} {white:.3g} and {flicker:.3g}"
                             for node, (white, flicker) in parts.items()),
                   "ring_rail_gain_mhz_per_ua", blocks["ring"]["rail_gain"]["pv"] * 1e-12))
    groups = blocks["groups"]
    comment = ("# estimate: DCO phase noise at 800 MHz by source group, S_phi = a/f^2 + b/f^3, "
               "current groups fitted from "
               f"{CURRENT_FIT_BAND[0] / 1e6:g} to {CURRENT_FIT_BAND[1] / 1e6:g} MHz")
    for name, (white, flicker) in groups.items():
        record.append((comment, f"dco_a_{name}", white))
        record.append((None, f"dco_b_{name}", flicker))
        comment = None
    print_lines(record)
    print_lines(lines)
    runner = corner.runner
    measured = sum(seconds for label, seconds in runner.cpu.items() if label != "model")
    print_lines([("# CPU seconds of this corner", "blocks_cpu_s", measured)] +
                [(None, f"{label}_cpu_s", seconds) for label, seconds in runner.cpu.items()])
    if failures:
        raise SystemExit("pll_model: error: " + "; ".join(failures))
