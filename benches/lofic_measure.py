#!/usr/bin/env python3
import argparse
import collections
import math
import re
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23  # J/K, exact since SI 2019
ZERO_CELSIUS = 273.15


class MeasureError(ValueError):
    pass


# READING

def read_wrdata(path, count=None):
    """Read an ngspice wrdata file written as `t a t b ...`.

    Returns (scale, [vector, ...]). With count=None the vector count is taken
    from the first row. Any defect raises MeasureError; no partial data.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error.strerror}") from None

    # Trailing blank lines are harmless; an inner one separates sweep blocks.
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    if count is None:
        columns = len(lines[0].split())
        if columns < 2 or columns % 2:
            raise MeasureError(f"{path}: line 1 has {columns} columns, expected pairs of scale and value")
        count = columns // 2
    if count < 1:
        raise MeasureError(f"count must be at least 1, got {count}")
    width = 2 * count

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            raise MeasureError(f"{path}: blank line {number}; multi-block records are not supported")
        if len(fields) != width:
            raise MeasureError(f"{path}: line {number} has {len(fields)} columns, expected {width}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds a non-number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}: line {number} holds a non-finite value")
        rows.append(row)

    data = np.array(rows)
    scale = data[:, 0]
    for k in range(1, count):
        if not np.array_equal(data[:, 2 * k], scale):
            raise MeasureError(
                f"{path}: column {2 * k + 1} does not repeat the scale; "
                "only the repeated-scale wrdata form is accepted")
    return scale, [data[:, 2 * k + 1] for k in range(count)]


# TIMING

def _after_edge(t, v, t_edge):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and value must be 1-D arrays of equal length")
    if len(t) < 2:
        raise MeasureError("record needs at least 2 samples")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time must not decrease")
    if not t[0] <= t_edge < t[-1]:
        raise MeasureError(f"edge {t_edge:g} s is outside the record [{t[0]:g}, {t[-1]:g}] s")

    # Start the window with the value interpolated at the edge itself.
    later = t > t_edge
    v_edge = np.interp(t_edge, t, v)
    return np.concatenate(([t_edge], t[later])), np.concatenate(([v_edge], v[later]))


def settle_time(t, v, t_edge, v_final, tol):
    """Seconds from t_edge until |v - v_final| <= tol for the rest of the record."""
    if not tol > 0:
        raise MeasureError(f"tolerance must be positive, got {tol:g}")
    t, v = _after_edge(t, v, t_edge)
    outside = np.abs(v - v_final) > tol
    if outside[-1]:
        raise MeasureError(
            f"never settles: last sample is {v[-1] - v_final:+.4g} V from the final value, band is {tol:g} V")
    if not outside.any():
        return 0.0

    # Last exit from the band, interpolated on the side it left from.
    k = np.flatnonzero(outside)[-1]
    boundary = v_final + math.copysign(tol, v[k] - v_final)
    fraction = (boundary - v[k]) / (v[k + 1] - v[k])
    return float(t[k] + fraction * (t[k + 1] - t[k]) - t_edge)


def overshoot_pct(t, v, t_edge, v_start, v_final):
    """Largest excursion past v_final after t_edge, in % of the step."""
    step = v_final - v_start
    if step == 0:
        raise MeasureError("v_final equals v_start, the step is zero")
    t, v = _after_edge(t, v, t_edge)
    excursion = np.max(math.copysign(1.0, step) * (v - v_final))
    return float(max(excursion, 0.0) / abs(step) * 100.0) + 0.0


def step_overshoots(t, v, edges, hold):
    """Overshoot after each edge, in % of the step from the edge to hold seconds later."""
    values = []
    for edge in sorted(edges):
        end = edge + hold
        if not t[0] <= edge < end <= t[-1]:
            raise MeasureError(f"the window {edge:g} to {end:g} s is outside the record")
        inside = (t >= edge) & (t <= end)
        cut_t = np.concatenate(([edge], t[inside], [end]))
        cut_v = np.concatenate(([np.interp(edge, t, v)], v[inside], [np.interp(end, t, v)]))
        values.append(overshoot_pct(cut_t, cut_v, edge, cut_v[0], cut_v[-1]))
    return values


# LINEARITY

def _inl_and_span(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError("x and y must be 1-D arrays of equal length")
    if len(x) < 3:
        raise MeasureError(f"line fit needs at least 3 points, got {len(x)}")
    dx = x - x.mean()
    spread = np.sum(dx * dx)
    if spread == 0:
        raise MeasureError("all x values are equal")
    slope = np.sum(dx * (y - y.mean())) / spread
    fit = y.mean() + slope * dx
    span = abs(slope) * (x.max() - x.min())

    # Rounding leaves a flat record with a tiny slope; treat it as zero span.
    if span <= 1e-12 * max(np.max(np.abs(y)), np.finfo(float).tiny):
        raise MeasureError("fitted span is zero")
    return float(np.max(np.abs(y - fit)) / span * 100.0), float(span)


def inl_pct(x, y):
    """Largest |y - best-fit line| in % of the fitted span."""
    return _inl_and_span(x, y)[0]


def level_window(level, skip, span):
    """Mask of the fall through skip to skip + span below the first sample.

    The window is the one contiguous run of samples that ends where the level first
    reaches the bottom and starts after the level last stood at or above the top before
    that (the first sample always does).
    Samples that touch the band earlier, such as a dip at a gate edge inside the reset,
    are left out. The record must fall through the whole window, so a short swing is an
    error, not a smaller window.
    """
    level = np.asarray(level, dtype=float)
    if not span > 0 or skip < 0:
        raise MeasureError(f"span must be positive and skip not negative, got {span:g} and {skip:g}")
    top = level[0] - skip
    bottom = top - span
    if level.min() > bottom:
        raise MeasureError(f"the level falls only to {level.min():.4g} V, short of {bottom:.4g} V")
    end = int(np.flatnonzero(level <= bottom)[0])
    start = np.flatnonzero(level[:end] >= top)[-1] + 1
    mask = np.zeros(len(level), dtype=bool)
    mask[start:end + 1] = True
    return mask


def strobe_times(t, v, edges, hold, tol):
    """Settling time of each edge, to within tol of the value hold seconds after it."""
    if not edges:
        raise MeasureError("no edges given")
    times = []
    for edge in sorted(edges):
        end = edge + hold
        if end > t[-1]:
            raise MeasureError(f"hold of the edge at {edge:g} s ends after the record")
        inside = t <= end
        cut_t = np.append(t[inside], end)
        cut_v = np.append(v[inside], np.interp(end, t, v))
        times.append(settle_time(cut_t, cut_v, edge, cut_v[-1], tol))
    return times


def rising_edges(t, v):
    """Times where v rises through the middle of its swing, interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    low, high = float(v.min()), float(v.max())
    if not high - low > 0.1 * max(abs(high), abs(low), 1e-3):
        raise MeasureError(f"the edge vector swings only from {low:.4g} to {high:.4g}, no edges to find")
    middle = 0.5 * (low + high)
    k = np.flatnonzero((v[:-1] < middle) & (v[1:] >= middle))
    return [float(t[i] + (middle - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])) for i in k]


def range_strobes(t, v, edges, hold, tol, top, span, last):
    """Settling of every strobe whose settled level lies within span below top.

    Returns [(edge, settled level, settling time)] for the strobes inside the range.
    One of them must settle in the last `last` volts of the range, so a record that
    never reaches the bottom fails instead of passing on the easy strobes.
    """
    if not 0 < last <= span:
        raise MeasureError(f"the last part of the range must lie inside it, got {last:g} of {span:g} V")
    times = strobe_times(t, v, edges, hold, tol)
    inside = []
    for edge, time in zip(sorted(edges), times):
        level = float(np.interp(edge + hold, t, v))
        if top - span <= level <= top:
            inside.append((edge, level, time))
    if not inside:
        raise MeasureError(f"no strobe settles within {span:g} V below {top:.4g} V")
    deepest = min(level for _, level, _ in inside)
    if deepest > top - span + last:
        raise MeasureError(f"the deepest strobe settles {(top - deepest) * 1e3:.1f} mV below the top, "
                           f"short of the last {last * 1e3:.0f} mV of the {span * 1e3:.0f} mV range")
    return inside


def start_steps(t, v, strobes, before=5e-9):
    """How far the node sits above its settled level just before each strobe's edge."""
    return [float(np.interp(edge - before, t, v)) - level for edge, level, _ in strobes]


# CODES

def code_steps(ratios):
    """Largest step between neighbouring codes in mean LSBs, and whether every step rises."""
    codes = sorted(ratios)
    if codes != list(range(16)):
        raise MeasureError(f"ratios for codes {codes}, not 0 to 15")
    values = np.array([ratios[code] for code in codes])
    steps = np.diff(values)
    mean_lsb = (values[-1] - values[0]) / 15
    if not mean_lsb > 0:
        raise MeasureError(f"the ratio falls from code 0 ({values[0]:.4g}) to 15 ({values[-1]:.4g})")
    return float(np.max(np.abs(steps)) / mean_lsb), bool(np.all(steps > 0))


# NOISE

def rss(values):
    return math.sqrt(math.fsum(value * value for value in values))


def ktc_uv(c_farad, temp_c):
    """sqrt(kT/C) in microvolts."""
    if not c_farad > 0:
        raise MeasureError(f"capacitance must be positive, got {c_farad:g} F")
    kelvin = temp_c + ZERO_CELSIUS
    if not kelvin > 0:
        raise MeasureError(f"temperature {temp_c:g} C is below absolute zero")
    return math.sqrt(BOLTZMANN * kelvin / c_farad) * 1e6


def logged_values(text, names):
    """The last value printed as `name = number` in an ngspice log, for each name."""
    found = {}
    for line in text.splitlines():
        name, equals, rest = line.partition("=")
        if equals and name.strip() in names:
            try:
                found[name.strip()] = float(rest.split()[0])
            except (ValueError, IndexError):
                raise MeasureError(f"garbled value in {line.strip()!r}") from None
    if missing := [name for name in names if name not in found]:
        raise MeasureError(f"the log has no value for {', '.join(missing)}")
    if bad := [name for name in names if not math.isfinite(found[name]) or found[name] < 0]:
        raise MeasureError(f"negative or non-finite {', '.join(bad)}")
    return found


def lcg_noise_uv(read_v, c_on, gain, csy_v, cs, temp_c):
    """LCG noise parts at COL in uV: the read noise from .noise, and two sampled terms.

    Double sampling takes two resets, so the reset kT/C on C_on and the bottom-plate
    noise that CSY leaves on CSX when the reset opens each count twice.
    """
    if not 0 < cs < c_on:
        raise MeasureError(f"CS {cs:g} F must lie between 0 and C_on {c_on:g} F")
    if not gain > 0:
        raise MeasureError(f"follower gain {gain:g} must be positive")
    parts = {
        "read_uv": read_v * 1e6,
        "reset_uv": math.sqrt(2) * ktc_uv(c_on, temp_c) * gain,
        "bottom_uv": math.sqrt(2) * csy_v * 1e6 * cs / c_on * gain,
    }
    parts["lcg_uv"] = rss(parts.values())
    return parts


# FULLY-ON SWITCHES

# Its channel thermal noise in .noise is wrong at Vds = 0.
KIT_NFET = "sky130_fd_pr__nfet_g5v0d10v5"
CORE_CELL = "lofic_core"

# Gate and the two channel nets of each switch, as the noise deck names them. The deck's
# source isw_NAME sits across the same two nets. The bench's code 8 turns the three
# lower NG2 bypasses on, and the feedback's strobe the stack's foot.
SWITCHES = {
    "sel": ("sel", "xcore.xpix.sfs", "col"),
    "fben": ("fben", "xcore.ns1", "vfbs"),
    "sg": ("sg", "xcore.fd", "xcore.csx"),
    "bypass0": ("xcore.xfb.feb0", "xcore.xfb.n0", "xcore.xfb.nb"),
    "bypass1": ("xcore.xfb.feb1", "xcore.xfb.n1", "xcore.xfb.n0"),
    "bypass2": ("xcore.xfb.feb2", "xcore.xfb.n2", "xcore.xfb.n1"),
    "foot": ("fben", "xcore.xfb.ns2", "xcore.csy"),
}

# ngspice's floor on a logarithm, and the slopes within which its noise integration
# takes a density as flat or as 1/f
NOISE_MIN_LOG = 1e-38
NOISE_FLAT_SLOPE = 1e-10


Transistor = collections.namedtuple("Transistor", "device model drain gate source")


def spice_statements(text):
    """Statements of a SPICE text in lower case: continuations joined, comments and control blocks left out."""
    statements, control = [], False
    for raw in text.splitlines():
        line = re.split(r"\s\$", raw, maxsplit=1)[0].strip().lower()
        if line.startswith(".control"):
            control = True
        elif line.startswith(".endc"):
            control = False
        elif control or not line or line.startswith("*"):
            continue
        elif line.startswith("+"):
            if not statements:
                raise MeasureError(f"continuation line with nothing to continue: {raw.strip()!r}")
            statements[-1] += " " + line[1:].strip()
        else:
            statements.append(line)
    return statements


def subcircuits(statements):
    """{name: (ports, body)} of the .subckt blocks, and the statements outside them.

    ngspice keeps the first definition of a subcircuit, and so does this.
    """
    cells, top, current = {}, [], None
    for statement in statements:
        words = statement.split()
        if words[0] == ".subckt":
            if current is not None or len(words) < 2:
                raise MeasureError(f"misplaced {statement!r}")
            current = (words[1], [word for word in words[2:] if "=" not in word and not word.endswith(":")], [])
        elif words[0] == ".ends":
            if current is None:
                raise MeasureError(".ends without .subckt")
            cells.setdefault(current[0], current[1:])
            current = None
        elif current is not None:
            current[2].append(words)
        else:
            top.append(words)
    if current is not None:
        raise MeasureError(f".subckt {current[0]} has no .ends")
    return cells, top


def _nets_and_cell(words):
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise MeasureError(f"garbled instance {' '.join(words)!r}")
    return plain[:-1], plain[-1]


def core_transistors(deck, netlist, cell=CORE_CELL):
    """Every kit transistor under the deck's one instance of cell, its nets named from the top."""
    cells, top = subcircuits(netlist + deck)
    if cell not in cells:
        raise MeasureError(f"the netlist defines no {cell}")
    instances = [words for words in top if words[0].startswith("x") and _nets_and_cell(words)[1] == cell]
    if len(instances) != 1:
        raise MeasureError(f"the deck holds {len(instances)} instances of {cell}, not one")

    found = []

    def expand(name, path, nets):
        ports, body = cells[name]
        if len(ports) != len(nets):
            raise MeasureError(f"{path} gives {len(nets)} nets to the {len(ports)} ports of {name}")
        outer = dict(zip(ports, nets))

        def net(local):
            return "0" if local in ("0", "gnd") else outer.get(local, f"{path}.{local}")

        for words in body:
            if not words[0].startswith("x"):
                continue
            inner, target = _nets_and_cell(words)
            child = f"{path}.{words[0]}"
            if target in cells:
                expand(target, child, [net(each) for each in inner])
            elif target.startswith("sky130_fd_pr__") and "fet_" in target:
                if len(inner) != 4:
                    raise MeasureError(f"{child} has {len(inner)} terminals, not drain, gate, source and body")
                drain, gate, source, _ = map(net, inner)
                found.append(Transistor(f"m.{child}.m{target}", target, drain, gate, source))

    nets, _ = _nets_and_cell(instances[0])
    expand(cell, instances[0][0], nets)
    return found


def net_key(name):
    """One name for a net in the schematic and in the extracted core.

    The schematic's xcore.xpix.sfs is xcore.xpix_sfs in the extracted core, and an
    RC extraction names a net's further pieces NAME__k.
    """
    return re.sub(r"__\w*$", "", name.lower().replace(".", "_"))


def find_switches(transistors, switches=SWITCHES):
    """{name: transistor} of each switch, found by its gate and channel nets exactly once."""
    found = {}
    for name, (gate, one, other) in switches.items():
        channel = {net_key(one), net_key(other)}
        hits = [each for each in transistors
                if net_key(each.gate) == net_key(gate) and {net_key(each.drain), net_key(each.source)} == channel]
        if len(hits) != 1:
            raise MeasureError(f"switch {name} (gate {gate}, channel {one} to {other}) "
                               f"is in the netlist {len(hits)} times, not once")
        if hits[0].model != KIT_NFET:
            raise MeasureError(f"switch {name} is a {hits[0].model}, not the kit's {KIT_NFET}")
        found[name] = hits[0]
    return found


def check_probes(deck, switches=SWITCHES):
    """The deck's isw_NAME sources must stand across the channels of the listed switches, one each."""
    probes = {}
    for words in map(str.split, deck):
        if words[0].startswith("isw_"):
            if len(words) < 3 or words[0][4:] in probes:
                raise MeasureError(f"garbled or repeated probe source {' '.join(words)!r}")
            probes[words[0][4:]] = words[1:3]
    if missing := sorted(set(switches) - set(probes)):
        raise MeasureError(f"the deck has no probe source for {', '.join(missing)}")
    if extra := sorted(set(probes) - set(switches)):
        raise MeasureError(f"the deck probes {', '.join(extra)}, which the switch list does not hold")
    for name, (_, one, other) in switches.items():
        if {net_key(net) for net in probes[name]} != {net_key(one), net_key(other)}:
            raise MeasureError(f"isw_{name} sits across {' and '.join(probes[name])}, not {one} and {other}")


def show_values(text, parameter):
    """{device: value} of one parameter in an ngspice `show` listing written with altshow set."""
    values, device = {}, None
    for line in text.splitlines():
        if re.fullmatch(r"\S+:", line):
            device = line[:-1].lower()
            continue
        words = line.split()
        if device is None or len(words) != 2 or words[0] != parameter:
            continue
        if device in values:
            raise MeasureError(f"{device} lists {parameter} twice")
        try:
            values[device] = float(words[1])
        except ValueError:
            raise MeasureError(f"garbled {parameter} of {device}: {words[1]!r}") from None
    return values


def noise_blocks(text, markers):
    """{marker: (its value, {name: value})} of the onoise lines printed after each marker.

    The deck prints each noise run's total under a marker name and then every part of
    that run, so the parts of a run are the onoise lines up to the next marker.
    """
    blocks, parts = {}, None
    for line in text.splitlines():
        name, equals, rest = line.partition("=")
        name = name.strip()
        if not equals or not (name in markers or name.startswith("onoise_total")):
            continue
        try:
            value = float(rest.split()[0])
        except (ValueError, IndexError):
            raise MeasureError(f"garbled value in {line.strip()!r}") from None
        if name in markers:
            # `print all` repeats the marker among its own run's parts.
            if name in blocks and blocks[name][1] is parts and blocks[name][0] == value:
                continue
            if name in blocks:
                raise MeasureError(f"{name} is printed for two noise runs")
            parts = {}
            blocks[name] = (value, parts)
        elif parts is None:
            raise MeasureError(f"{name} is printed before any of {', '.join(markers)}")
        elif name in parts:
            raise MeasureError(f"{name} is printed twice in one noise run")
        else:
            parts[name] = value
    for marker in markers:
        if marker not in blocks:
            raise MeasureError(f"the log has no value for {marker}")
        value, parts = blocks[marker]
        if "onoise_total" not in parts:
            raise MeasureError(f"the log lists no parts after {marker}")
        if not math.isclose(parts["onoise_total"], value, rel_tol=1e-9):
            raise MeasureError(f"{marker} = {value:g} is not the onoise_total {parts['onoise_total']:g} printed after it")
    return blocks


def noise_integral(frequency, density):
    """Integral of a spectral density, a power law between points as in ngspice's .noise."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise MeasureError("a density needs at least 2 points, one for each frequency")
    if not np.all(frequency > 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must be positive and rise")
    if np.any(density < 0):
        raise MeasureError("a density must not be negative")
    total = 0.0
    for k in range(1, len(frequency)):
        last_ln_f, ln_f = math.log(frequency[k - 1]), math.log(frequency[k])
        last_ln_d = math.log(max(density[k - 1], NOISE_MIN_LOG))
        ln_d = math.log(max(density[k], NOISE_MIN_LOG))
        exponent = (ln_d - last_ln_d) / (ln_f - last_ln_f)
        if abs(exponent) < NOISE_FLAT_SLOPE:
            total += density[k] * (frequency[k] - frequency[k - 1])
            continue
        scale = math.exp(ln_d - exponent * ln_f)
        exponent += 1
        if abs(exponent) < NOISE_FLAT_SLOPE:
            total += scale * (ln_f - last_ln_f)
        else:
            total += scale * (math.exp(exponent * ln_f) - math.exp(exponent * last_ln_f)) / exponent
    return total


def channel_noise_v2(gds, frequency, transfer, temp_c):
    """4kT gds of a channel at Vds = 0 through its transfer in V/A, integrated, in V^2."""
    if not (math.isfinite(gds) and gds > 0):
        raise MeasureError(f"gds {gds:g} S must be positive")
    kelvin = temp_c + ZERO_CELSIUS
    if not kelvin > 0:
        raise MeasureError(f"temperature {temp_c:g} C is below absolute zero")
    transfer = np.asarray(transfer, dtype=float)
    return 4 * BOLTZMANN * kelvin * gds * noise_integral(frequency, transfer * transfer)


def signed_root(power):
    return math.copysign(math.sqrt(abs(power)), power)


def code_ratios(text):
    """{code: ratio} from the `code_ratio = CODE RATIO` lines of the core deck's log."""
    ratios = {}
    for line in text.splitlines():
        name, equals, rest = line.partition("=")
        if not equals or name.strip() != "code_ratio":
            continue
        words = rest.split()
        try:
            code, ratio = int(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise MeasureError(f"garbled line {line.strip()!r}") from None
        if not 0 < ratio < 10:
            raise MeasureError(f"code {code} has ratio {ratio:g}, which no working core gives")
        ratios[code] = ratio
    if sorted(ratios) != list(range(16)):
        raise MeasureError(f"the log holds ratios for codes {sorted(ratios)}, not 0 to 15")
    return ratios


def hcg_points(text):
    """[(level, hcg_mv, overflow_mv, sg_step_mv)] from the `hcg_point = ...` lines of a log."""
    points = []
    for line in text.splitlines():
        name, equals, rest = line.partition("=")
        if not equals or name.strip() != "hcg_point":
            continue
        try:
            values = tuple(float(word) for word in rest.split())
        except ValueError:
            raise MeasureError(f"garbled line {line.strip()!r}") from None
        if len(values) != 4 or not all(math.isfinite(value) for value in values):
            raise MeasureError(f"garbled line {line.strip()!r}")
        points.append(values)
    if len(points) < 3:
        raise MeasureError(f"the log holds {len(points)} HCG points, a fit needs at least 3")
    levels = [point[0] for point in points]
    if levels[0] != 0 or any(b <= a for a, b in zip(levels, levels[1:])):
        raise MeasureError(f"HCG levels {levels} must start at 0 and rise")
    return points


def hcg_figures(points, electrons_per_level, spill_limit_mv):
    """Conversion gain and INL over the photodiode's well, and FD's step at SG opening.

    The photodiode's charge couples onto CSX in proportion, which the first exposure
    shows. The well ends at the last exposure whose CSX moved by no more than the spill
    limit beyond that coupling, so the fit sees only charge that stayed in the photodiode.
    """
    if not electrons_per_level > 0 or not spill_limit_mv > 0:
        raise MeasureError(f"electrons per level and the spill limit must be positive, "
                           f"got {electrons_per_level:g} and {spill_limit_mv:g}")
    level0, _, move0, _ = points[0]
    coupling = (points[1][2] - move0) / (points[1][0] - level0)
    inside = []
    for point in points:
        if point[2] - move0 - coupling * (point[0] - level0) > spill_limit_mv:
            break
        inside.append(point)
    if len(inside) < 3:
        raise MeasureError(f"only {len(inside)} exposures stay in the photodiode, a fit needs at least 3")
    electrons = np.array([point[0] for point in inside]) * electrons_per_level
    signal = np.array([point[1] for point in inside]) * 1e-3
    inl, span = _inl_and_span(electrons, signal)
    gain = span / (electrons[-1] - electrons[0])
    return {
        "hcg_uv_per_e": gain * 1e6,
        "hcg_inl_pct": inl,
        "hcg_well_e": electrons[-1],
        "hcg_offset_mv": inside[0][1],
        "hcg_sg_step_mv": max(abs(point[3]) for point in inside),
    }


def best_code(ratios, target=1.6):
    """The code whose ratio lies nearest the target; the lower code on an exact tie."""
    return min(sorted(ratios), key=lambda code: abs(ratios[code] - target))


# RUN TIME

def analysis_seconds(text):
    """The analysis time that ngspice's `rusage time` printed last in a log."""
    found = [line.split("=", 1)[1].strip() for line in text.splitlines()
             if line.strip().startswith("Total analysis time (seconds)")]
    if not found:
        raise MeasureError("the log has no 'Total analysis time' line; the deck must run `rusage time`")
    try:
        seconds = float(found[-1])
    except ValueError:
        raise MeasureError(f"garbled analysis time {found[-1]!r}") from None
    if not seconds >= 0:
        raise MeasureError(f"negative analysis time {seconds:g}")
    return seconds


# COMMAND LINE

def _figure(name, value):
    return f"{name} = {value:.6g}"


def _settle_command(args):
    t, vectors = read_wrdata(args.file)
    v = vectors[0]
    lines = [_figure(f"{args.name}_ns", settle_time(t, v, args.edge, args.final, args.tol) * 1e9)]
    if args.start is not None:
        lines.append(_figure(f"{args.name}_overshoot_pct",
                             overshoot_pct(t, v, args.edge, args.start, args.final)))
    return lines


def _read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error.strerror}") from None


def _cpu_command(args):
    text = _read_text(args.file)
    return [_figure("cpu_s", analysis_seconds(text))]


def _noise_command(args):
    folder = Path(args.folder)
    log = _read_text(folder / "run.log")
    deck = spice_statements(_read_text(folder / "run.sp"))
    switches = find_switches(core_transistors(deck, spice_statements(_read_text(folder / "cells.spice"))))
    check_probes(deck)
    gds = show_values(_read_text(folder / "op_gds.txt"), "gds")
    values = logged_values(log, ("c_on", "sf_gain", "csy_v2"))
    blocks = noise_blocks(log, ("read_v2", "csy_v2"))
    total, read_parts = blocks["read_v2"]

    # SWITCH PARTS
    # Each switch's channel part (.id) gives way to 4kT gds through the deck's probe;
    # its drain, source, body and flicker parts stay as the kit gives them.
    lines, kit_sum, thermal_sum, grid = [], 0.0, 0.0, None
    for name, switch in switches.items():
        if switch.device not in gds:
            raise MeasureError(f"op_gds.txt has no gds for {switch.device} (switch {name})")
        kit = read_parts.get(f"onoise_total.{switch.device}.id")
        if kit is None:
            raise MeasureError(f"the read noise lists no channel part for {switch.device} (switch {name})")
        if not math.isfinite(kit):
            raise MeasureError(f"the channel part of switch {name} is not finite")
        frequency, (transfer,) = read_wrdata(folder / f"transfer_{name}.dat", 1)
        if grid is not None and not np.array_equal(frequency, grid):
            raise MeasureError(f"transfer_{name}.dat has another frequency grid than the other switches")
        grid = frequency
        thermal = channel_noise_v2(gds[switch.device], frequency, transfer, args.temp)
        kit_sum += kit
        thermal_sum += thermal
        lines += [_figure(f"{name}_ron_ohm", 1 / gds[switch.device]),
                  _figure(f"{name}_kit_uv", signed_root(kit) * 1e6),
                  _figure(f"{name}_4ktr_uv", math.sqrt(thermal) * 1e6)]

    # NEGATIVE PARTS
    replaced = {f"onoise_total.{switch.device}{suffix}" for switch in switches.values() for suffix in ("", ".id")}
    bad = [part for part, value in read_parts.items()
           if part not in replaced and part != "onoise_total" and not (math.isfinite(value) and value >= 0)]
    bad += [part for part, value in blocks["csy_v2"][1].items() if not (math.isfinite(value) and value >= 0)]
    if bad:
        raise MeasureError(f"negative or non-finite noise parts, .noise is not to be trusted here: {', '.join(bad)}")
    read_v2 = total - kit_sum + thermal_sum
    if not read_v2 > 0:
        raise MeasureError(f"the read noise with the switches replaced is {read_v2:g} V^2, not positive")

    parts = lcg_noise_uv(math.sqrt(read_v2), values["c_on"], values["sf_gain"], math.sqrt(values["csy_v2"]),
                         args.cs, args.temp)
    kit_lcg = total * 1e12 + parts["reset_uv"] ** 2 + parts["bottom_uv"] ** 2
    lines += [_figure("read_kit_uv", signed_root(total) * 1e6), _figure("lcg_kit_uv", signed_root(kit_lcg))]
    return lines + [_figure(name, value) for name, value in parts.items()]


def _strobes_command(args):
    t, vectors = read_wrdata(args.file)
    try:
        edges = [float(word) for word in args.edges.split(",")]
    except ValueError:
        raise MeasureError(f"--edges {args.edges!r} is not a list of times") from None
    v = vectors[0]
    times = strobe_times(t, v, edges, args.hold, args.tol)
    lines = [_figure(f"{args.name}_ns", value * 1e9) for value in times]
    if args.overshoot:
        lines += [_figure(args.overshoot, value) for value in step_overshoots(t, v, edges, args.hold)]
    return lines


def _range_command(args):
    t, vectors = read_wrdata(args.file)
    if len(vectors) < 2:
        raise MeasureError(f"{args.file}: needs two vectors, the node and the strobe control")
    v, control = vectors[0], vectors[1]
    edges = rising_edges(t, control)
    if not t[0] <= args.top_at <= t[-1]:
        raise MeasureError(f"--top-at {args.top_at:g} s is outside the record")
    top = float(np.interp(args.top_at, t, v))
    inside = range_strobes(t, v, edges, args.hold, args.tol, top, args.span, args.last)
    lines = [_figure(f"{args.name}_ns", time * 1e9) for _, _, time in inside]
    lines += [_figure(f"{args.name}_start_mv", start * 1e3) for start in start_steps(t, v, inside)]
    lines.append(_figure(f"{args.name}_count", len(inside)))
    lines.append(_figure(f"{args.name}_deepest_mv", (top - min(level for _, level, _ in inside)) * 1e3))
    return lines


def _steps_command(args):
    text = _read_text(args.file)
    ratios = code_ratios(text)
    largest, rising = code_steps(ratios)
    return [_figure("largest_step_lsb", largest), _figure("monotonic", int(rising)),
            _figure("best_code", best_code(ratios))]


def _hcg_command(args):
    text = _read_text(args.file)
    figures = hcg_figures(hcg_points(text), args.electrons, args.spill)
    return [_figure(name, value) for name, value in figures.items()]


def _passes_command(args):
    text = _read_text(args.file)
    codes = logged_values(text, ("pass1_code", "pass2_code"))
    for name, code in codes.items():
        if code != int(code) or not 0 <= code <= 15:
            raise MeasureError(f"{name} = {code:g} is not a 4-bit code")
    return [_figure("pass_at_end", int(any(code in (0, 15) for code in codes.values())))]


def _inl_command(args):
    t, vectors = read_wrdata(args.file)
    v = vectors[0]
    if args.span is not None:
        if len(vectors) < 2:
            raise MeasureError(f"{args.file}: --span needs a second vector, the level that sets the window")
        inside = level_window(vectors[1], args.skip, args.span)
        inl, span = _inl_and_span(t[inside], v[inside])
        return [_figure(f"{args.name}_pct", inl), _figure("fs_mv", span * 1e3)]
    if args.start is None or args.stop is None:
        raise MeasureError("give --from and --to, or --span")
    if not args.start < args.stop:
        raise MeasureError(f"--from {args.start:g} must be before --to {args.stop:g}")
    if args.start < t[0] or args.stop > t[-1]:
        raise MeasureError(f"window [{args.start:g}, {args.stop:g}] s is outside the record [{t[0]:g}, {t[-1]:g}] s")
    inside = (t >= args.start) & (t <= args.stop)
    inl, span = _inl_and_span(t[inside], v[inside])
    return [_figure(f"{args.name}_pct", inl), _figure("fs_mv", span * 1e3)]


def _parser():
    parser = argparse.ArgumentParser(prog="lofic_measure.py",
                                     description="Figures from ngspice wrdata files.")
    commands = parser.add_subparsers(dest="command", required=True)

    settle = commands.add_parser("settle", help="settling time and overshoot of the first vector")
    settle.add_argument("file")
    settle.add_argument("--edge", type=float, required=True, help="edge time, s")
    settle.add_argument("--final", type=float, required=True, help="final value, V")
    settle.add_argument("--tol", type=float, required=True, help="half width of the band, V")
    settle.add_argument("--start", type=float, help="value before the edge, V; adds the overshoot")
    settle.add_argument("--name", default="settle")
    settle.set_defaults(run=_settle_command)

    inl = commands.add_parser("inl", help="INL of the first vector against time")
    inl.add_argument("file")
    inl.add_argument("--from", dest="start", type=float, help="window start, s")
    inl.add_argument("--to", dest="stop", type=float, help="window end, s")
    inl.add_argument("--span", type=float, help="window by the second vector: this far below its start, V")
    inl.add_argument("--skip", type=float, default=0.0, help="with --span: start this far below, V")
    inl.add_argument("--name", default="inl")
    inl.set_defaults(run=_inl_command)

    cpu = commands.add_parser("cpu", help="analysis time from an ngspice log")
    cpu.add_argument("file")
    cpu.set_defaults(run=_cpu_command)

    noise = commands.add_parser("noise", help="LCG noise parts, the fully-on switches at 4kT/R_on")
    noise.add_argument("folder", help="the noise deck's run folder: run.log, run.sp, cells.spice, op_gds.txt, "
                                      "transfer_*.dat")
    noise.add_argument("--temp", type=float, required=True, help="simulation temperature, C")
    noise.add_argument("--cs", type=float, required=True, help="LOFIC capacitor, F")
    noise.set_defaults(run=_noise_command)

    strobes = commands.add_parser("strobes", help="settling time of the first vector after each edge")
    strobes.add_argument("file")
    strobes.add_argument("--edges", required=True, help="edge times, s, separated by commas")
    strobes.add_argument("--hold", type=float, required=True, help="settled value taken this long after each edge, s")
    strobes.add_argument("--tol", type=float, required=True, help="half width of the band, V")
    strobes.add_argument("--name", default="strobe")
    strobes.add_argument("--overshoot", metavar="NAME", help="also print each edge's overshoot under NAME")
    strobes.set_defaults(run=_strobes_command)

    strobe_range = commands.add_parser("range", help="settling of every strobe inside the range below the top")
    strobe_range.add_argument("file", help="wrdata of the node, then the strobe control")
    strobe_range.add_argument("--top-at", type=float, required=True, help="the node's value here is the top, s")
    strobe_range.add_argument("--span", type=float, required=True, help="the range below the top, V")
    strobe_range.add_argument("--last", type=float, required=True, help="a strobe must settle in this last part, V")
    strobe_range.add_argument("--hold", type=float, required=True, help="settled value taken this long after each edge, s")
    strobe_range.add_argument("--tol", type=float, required=True, help="half width of the band, V")
    strobe_range.add_argument("--name", default="strobe")
    strobe_range.set_defaults(run=_range_command)

    steps = commands.add_parser("steps", help="largest step, monotonicity and best code of the code_ratio lines of a log")
    steps.add_argument("file")
    steps.set_defaults(run=_steps_command)

    hcg = commands.add_parser("hcg", help="HCG gain and linearity from the hcg_point lines of a log")
    hcg.add_argument("file")
    hcg.add_argument("--electrons", type=float, required=True, help="electrons per unit of light level")
    hcg.add_argument("--spill", type=float, required=True, help="largest move of CSX inside the well, mV")
    hcg.set_defaults(run=_hcg_command)

    passes = commands.add_parser("passes", help="whether a search pass ended at a code end, from the cal log")
    passes.add_argument("file")
    passes.set_defaults(run=_passes_command)
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)

    # Build every line before printing so a late failure leaves no figure behind.
    try:
        lines = args.run(args)
    except MeasureError as error:
        print(f"lofic_measure.py: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
