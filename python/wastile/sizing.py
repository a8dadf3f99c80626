import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy import stats

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wastile import spice  # noqa: E402
from wastile.spice import Failure, split_runs  # noqa: E402

BITS = 8
UNARY_CELLS = 15
UNARY_LSB = 16
BINARY_WEIGHTS = (8, 4, 2, 1)           # LSB, from D[3] down to D[0]
DEPTHS = {8: 2, 4: 4, 2: 8, 1: 16}      # stack depth of each binary weight
COPIES = {1: 32, 2: 16, 4: 8, 8: 4, 16: 2}   # parallel copy units feeding each depth's replica
DIODE_COPIES = 5
COPY_TOTAL = DIODE_COPIES + sum(COPIES.values())
SOURCES_TOTAL = UNARY_CELLS + 2 * sum(COPIES) - 1     # unit sources in the array and the replicas
LSB_CURRENT = 4e-6
IREF = 10e-6
LOAD = 250.0
OUTPUT_DROP = 0.255
INL_TARGET = 0.5
YIELD_TARGET = 0.95
WEIGHT_LIMIT = 0.01
FULL_SCALE = 1.02e-3
FULL_SCALE_LIMIT = 0.05

# 95 % point of the Kolmogorov distribution: the largest excursion of a Brownian bridge, in units of
# the bridge's scale, stays below it in 95 % of cases
KOLMOGOROV_95 = 1.3581

MODELS = {
    "nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "nfet_01v8_lvt": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet_01v8_lvt": "sky130_fd_pr__pfet_01v8_lvt",
}


# MODEL LIBRARY

def library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Failure("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise Failure(f"the kit's model library {path} is missing")
    return path


def kit_matching(device):
    """The kit's threshold matching constant of one device (V um), read from its global model file."""
    path = library().parent / "continuous" / "models_global.spice"
    pattern = re.compile(rf"sw_mm_vth0_{re.escape(MODELS[device])}\s*=\s*(\S+)")
    for line in path.read_text().splitlines():
        match = pattern.search(line)
        if match:
            return float(match.group(1))
    raise Failure(f"{path} gives no threshold matching constant for {device}")


def kit_sigma_vt(device, w, l, constant):
    """Threshold deviation of one device (V) as the kit's model file computes it."""
    sigma = constant / math.sqrt(w * l)
    if device == "nfet_01v8":
        # this model scales the mismatch term with its own geometry factor
        sigma *= (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return sigma


# NGSPICE OUTPUT

def read_values(text, labels):
    """The values printed after each 'run LABEL PLOT' line, by label."""
    values = {}
    for label, lines in split_runs(text).items():
        if label is None:
            continue
        try:
            values[label] = spice.read_values("\n".join(lines))
        except Failure as error:
            raise Failure(f"run {label}: {error}") from None
    for wanted in labels:
        if wanted not in values:
            raise Failure(f"ngspice output holds no run {wanted}")
    return values


def need(values, names, where):
    missing = [name for name in names if name not in values]
    if missing:
        raise Failure(f"{where}: ngspice printed no {missing[0]} ({len(missing)} values missing)")
    return [values[name] for name in names]


def print_lines(names, width=12):
    return ["print " + " ".join(names[i:i + width]) for i in range(0, len(names), width)]


# MISMATCH PAIRS

def pair_deck(device, w, l, pairs, seed, corner="tt_mm", density=0.1e-6, multiplier=1):
    """Diode-connected pairs at a constant current density; the gate voltage of each is measured."""
    model = MODELS[device]
    current = density * w / l * multiplier
    size = f"W={w} L={l}" + (f" m={multiplier}" if multiplier != 1 else "")
    lines = [f"* {device} pairs W = {w} L = {l}", f".lib {library()} {corner}", f".option seed={seed}",
             "VSUP sup 0 1.8"]
    for i in range(pairs):
        for side in "ab":
            node = f"g{side}{i}"
            if device.startswith("pfet"):
                lines += [f"X{side}{i} {node} {node} sup sup {model} {size}", f"I{side}{i} {node} 0 {current}"]
            else:
                lines += [f"X{side}{i} {node} {node} 0 0 {model} {size}", f"I{side}{i} sup {node} {current}"]
    names = [f"v(g{side}{i})" for i in range(pairs) for side in "ab"]
    lines += [".control", "op", "echo run pairs $curplot"] + print_lines(names) + [".endc", ".end", ""]
    return "\n".join(lines)


def pair_differences(values, device, pairs):
    """Gate-voltage difference of each pair (V); for a pfet the source-gate voltage is compared."""
    names = [f"v(g{side}{i})" for i in range(pairs) for side in "ab"]
    volts = np.array(need(values, names, f"{device} pairs")).reshape(pairs, 2)
    sign = -1.0 if device.startswith("pfet") else 1.0
    return sign * (volts[:, 0] - volts[:, 1])


def sigma_interval(sigma, count, level=0.95):
    """Two-sided confidence interval of a standard deviation estimated from count zero-mean samples."""
    if count < 2:
        raise Failure("a deviation needs at least two samples")
    low = math.sqrt(count / stats.chi2.ppf(0.5 + level / 2, count))
    high = math.sqrt(count / stats.chi2.ppf(0.5 - level / 2, count))
    return sigma * low, sigma * high


def fit_avt(groups):
    """Pelgrom fit through the origin of sigma(delta VT) against 1/sqrt(WL).

    groups holds (w, l, differences) for each geometry. The pair constant is pooled from every
    sample, each scaled by sqrt(WL), and its interval comes from the chi-squared law of the pool."""
    if len(groups) < 3:
        raise Failure(f"the fit needs at least three geometries, got {len(groups)}")
    scaled = np.concatenate([np.asarray(d, float) * math.sqrt(w * l) for w, l, d in groups])
    if not np.all(np.isfinite(scaled)):
        raise Failure("a pair difference is not finite")
    count = scaled.size
    pair = float(np.sqrt(np.mean(scaled ** 2)))
    low, high = sigma_interval(pair, count)
    rows = []
    for w, l, d in groups:
        d = np.asarray(d, float)
        sigma = float(np.sqrt(np.mean(d ** 2)))
        rows.append({"w": w, "l": l, "pairs": d.size, "sigma": sigma, "interval": sigma_interval(sigma, d.size),
                     "constant": sigma * math.sqrt(w * l), "mean": float(np.mean(d))})
    return {"pair": pair, "pair_interval": (low, high), "single": pair / math.sqrt(2),
            "single_interval": (low / math.sqrt(2), high / math.sqrt(2)), "samples": count, "rows": rows}


# DESIGN PROCEDURE

def razavi_inl(sigma_lsb, bits=BITS):
    """Equation 2 of the article's Design Procedure: INL_max = sigma(I)/I sqrt(2^N) / 2, in LSB."""
    return sigma_lsb * math.sqrt(2 ** bits) / 2


def bridge_factor():
    """Largest excursion of a Brownian bridge at 95 % over its standard deviation at mid-scale."""
    return 2 * KOLMOGOROV_95


def unary_sigma_limit(bits=BITS, cell_lsb=UNARY_LSB):
    """Largest sigma(I)/I of a unary source for which equation 2, raised to a 95 % point, meets the target.

    A unary source of 16 LSB has the area of 16 LSB sources, so an LSB source of the same design
    would show four times its relative deviation."""
    return INL_TARGET / (bridge_factor() * razavi_inl(math.sqrt(cell_lsb), bits))


def meets_target(sigma_unary, bits=BITS, cell_lsb=UNARY_LSB):
    inl = bridge_factor() * razavi_inl(sigma_unary * math.sqrt(cell_lsb), bits)
    return inl <= INL_TARGET, inl


def area_for_sigma(sigma_current, gm_id, avt_single):
    """Gate area (um2) at which a source's sigma(I)/I equals sigma_current: sigma = gm/Id A / sqrt(WL)."""
    return (gm_id * avt_single / sigma_current) ** 2


def area_example(bits=10, overdrive=0.2, avt=6e-3, inl=INL_TARGET):
    """The article's 10-bit example, in two readings of A_VTH.

    'single' reads A_VTH as the constant of one device, sigma(VT) = A / sqrt(WL), and takes
    sigma(I)/I = 2 sigma(VT) / Vov for one source. 'pair' reads A_VTH as the constant of the
    difference of two devices, so that the relation for two nominally identical sources gives the
    deviation of their difference, sqrt(2) times that of one source."""
    sigma_current = 2 * inl / math.sqrt(2 ** bits)
    sigma_vt_single = sigma_current * overdrive / 2
    single = (avt / sigma_vt_single) ** 2
    sigma_vt_pair = math.sqrt(2) * sigma_vt_single
    pair = (avt / sigma_vt_pair) ** 2
    return {"sigma_current": sigma_current, "single_um2": single, "pair_um2": pair}


def rout_example(units=1024, load=50.0, inl_fraction=1e-3):
    """Output resistance for the article's Static Errors example: INL / full scale = M RL / (4 rO)."""
    return units * load / (4 * inl_fraction)


def output_levels(r_unit, units, load, differential):
    """Output voltage of each code with every on unit a current source of one unit in parallel with r_unit."""
    codes = np.arange(units + 1, dtype=float)

    def side(on):
        with np.errstate(divide="ignore"):
            conductance = np.where(on > 0, on / r_unit, 0.0)
        return on * load / (1 + load * conductance)

    if differential:
        return side(units - codes) - side(codes)
    return -side(codes)


def endpoint_inl(levels):
    levels = np.asarray(levels, float)
    step = (levels[-1] - levels[0]) / (levels.size - 1)
    if step == 0 or not np.isfinite(step):
        raise Failure("the output levels have no endpoint step")
    return (levels - levels[0]) / step - np.arange(levels.size)


def rout_inl(r_unit, units, load, differential):
    """Largest endpoint INL (LSB) that a finite unit output resistance gives, solved exactly."""
    return float(np.max(np.abs(endpoint_inl(output_levels(r_unit, units, load, differential)))))


def rout_closed_form(units, load, differential, inl=INL_TARGET):
    """Unit resistance for a given INL in LSB: single-ended RL M^2 / (4 INL); differential from the cubic term
    alone, (RL / rO)^2 M^3 / (12 sqrt(3)). The next odd term is about 2 M RL / rO of the cubic one, near
    0.45 for our differential output, so the exact solution is the figure to use there."""
    if differential:
        return load * math.sqrt(units ** 3 / (12 * math.sqrt(3) * inl))
    return load * units ** 2 / (4 * inl)


def rout_needed(units, load, differential, inl=INL_TARGET):
    """The unit resistance at which the exact INL equals the target, by bisection on a log scale."""
    low, high = 1.0, 1e15
    if rout_inl(high, units, load, differential) > inl:
        raise Failure("no output resistance meets the INL target")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if rout_inl(middle, units, load, differential) > inl:
            low = middle
        else:
            high = middle
    return high


# BEHAVIOURAL MONTE CARLO

def converter_levels(unary, binary):
    """Output current of every code from the unary cells (samples x 15) and the binary weights (samples x 4).

    binary holds the weights of D[3], D[2], D[1] and D[0] in that order."""
    unary = np.asarray(unary, float)
    binary = np.asarray(binary, float)
    if unary.shape[-1] != UNARY_CELLS or binary.shape[-1] != len(BINARY_WEIGHTS):
        raise Failure("the weights do not hold 15 unary cells and 4 binary cells")
    codes = np.arange(2 ** BITS)
    unary_sum = np.concatenate([np.zeros(unary.shape[:-1] + (1,)), np.cumsum(unary, axis=-1)], axis=-1)
    bits = np.array([[(code >> (3 - j)) & 1 for j in range(4)] for code in codes], float)
    return unary_sum[..., codes >> 4] + binary @ bits.T


def linearity(levels):
    """Endpoint INL and DNL of each sample (samples x 256), in LSB."""
    levels = np.asarray(levels, float)
    step = (levels[..., -1] - levels[..., 0]) / (levels.shape[-1] - 1)
    if np.any(step <= 0) or not np.all(np.isfinite(levels)):
        raise Failure("a sample has no positive endpoint step")
    inl = (levels - levels[..., :1]) / step[..., None] - np.arange(levels.shape[-1])
    dnl = np.diff(inl, axis=-1)
    return inl, dnl


class MismatchModel:
    """Relative deviations of every source in the converter, drawn once and scaled afterwards.

    Each unary cell deviates by its own source; the unary replica and the 32 copy units that feed it
    shift all 15 together. Each binary weight deviates by its stack, its replica stack and its copy
    units. A stack of d units is taken to match like one device of d times the unit's area."""

    def __init__(self, samples, seed):
        generator = np.random.default_rng(seed)
        self.cells = generator.standard_normal((samples, UNARY_CELLS))
        self.unary_replica = generator.standard_normal(samples)
        self.unary_copies = generator.standard_normal(samples)
        self.stacks = generator.standard_normal((samples, 4))
        self.stack_replicas = generator.standard_normal((samples, 4))
        self.stack_copies = generator.standard_normal((samples, 4))

    def weights(self, sigma_unit, sigma_copy, nominal):
        """Weights in LSB. nominal maps depth to the simulated current of that source over its share."""
        depth = np.array([DEPTHS[w] for w in BINARY_WEIGHTS], float)
        copies = np.array([COPIES[DEPTHS[w]] for w in BINARY_WEIGHTS], float)
        gain = (sigma_unit * self.unary_replica + sigma_copy / math.sqrt(COPIES[1]) * self.unary_copies)
        unary = UNARY_LSB * nominal[1] * (1 + sigma_unit * self.cells - gain[:, None])
        stack_gain = np.array([nominal[DEPTHS[w]] for w in BINARY_WEIGHTS])
        binary = np.array(BINARY_WEIGHTS, float) * stack_gain * (
            1 + sigma_unit / np.sqrt(depth) * (self.stacks - self.stack_replicas)
            + sigma_copy / np.sqrt(copies) * self.stack_copies)
        return unary, binary

    def yields(self, sigma_unit, sigma_copy, nominal):
        unary, binary = self.weights(sigma_unit, sigma_copy, nominal)
        inl, dnl = linearity(converter_levels(unary, binary))
        worst_inl = np.max(np.abs(inl), axis=-1)
        worst_dnl = np.max(np.abs(dnl), axis=-1)
        return {"inl": float(np.mean(worst_inl <= INL_TARGET)), "dnl": float(np.mean(worst_dnl <= INL_TARGET)),
                "monotonic": float(np.mean(np.all(dnl > -1, axis=-1))),
                "inl_p95": float(np.percentile(worst_inl, 95)), "dnl_p95": float(np.percentile(worst_dnl, 95))}

    def margin(self, sigma_unit, sigma_copy, nominal, low=0.25, high=8.0, steps=30):
        """Largest common factor on both deviations at which both yields still reach the target."""
        def holds(scale):
            result = self.yields(scale * sigma_unit, scale * sigma_copy, nominal)
            return min(result["inl"], result["dnl"]) >= YIELD_TARGET

        if not holds(low):
            return low
        if holds(high):
            return high
        for _ in range(steps):
            middle = math.sqrt(low * high)
            if holds(middle):
                low = middle
            else:
                high = middle
        return low


# CORNER TABLES

def pick(rows, key, better, what):
    if not rows:
        raise Failure(f"no rows to pick a {what} from")
    best = None
    for row in rows:
        value = row.get(key)
        if value is None or not math.isfinite(value):
            raise Failure(f"row {row.get('point', '?')} has no finite {key}")
        if best is None or better(value, best[key]):
            best = row
    return best


def worst(rows, key):
    """The row with the largest magnitude of key; the first such row where two are equal."""
    return pick(rows, key, lambda a, b: abs(a) > abs(b), "worst")


def least(rows, key):
    return pick(rows, key, lambda a, b: a < b, "least")


def stack_errors(currents, drop_currents=None):
    """Weight errors against their ideal shares and the full-scale current from the simulated sources.

    currents maps depth to the current (A) of the unit (depth 1) and of each stack. Full scale is 15
    unary cells and the four stacks."""
    for depth in COPIES:
        value = currents.get(depth)
        if value is None or not math.isfinite(value) or value <= 0:
            raise Failure(f"no positive current for the source of depth {depth}")
    full = UNARY_CELLS * currents[1] + sum(currents[DEPTHS[w]] for w in BINARY_WEIGHTS)
    errors = {}
    for depth in COPIES:
        lsb = UNARY_LSB if depth == 1 else 16 // depth
        errors[depth] = currents[depth] / full / (lsb / (2 ** BITS - 1)) - 1
    absolute = {depth: currents[depth] / (LSB_CURRENT * (UNARY_LSB if depth == 1 else 16 // depth)) - 1
                for depth in COPIES}
    return {"full_scale": full, "full_scale_error": full / FULL_SCALE - 1, "share_errors": errors,
            "absolute_errors": absolute}


# DRAWN CELL

DEVICE_LINE = re.compile(r"(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)\s+(.*)", re.I)


def drawn_unit(path):
    """Source and switch of the unit cell's netlist: model, finger W and L (um) and finger count."""
    devices = {}
    for line in Path(path).read_text().splitlines():
        match = DEVICE_LINE.fullmatch(line.strip())
        if not match:
            continue
        name = match.group(1).upper()
        parameters = dict(item.split("=", 1) for item in match.group(7).lower().split() if "=" in item)
        try:
            devices[name] = {"model": match.group(6), "w": float(parameters["w"]), "l": float(parameters["l"]),
                             "fingers": int(parameters.get("m", "1"))}
        except (KeyError, ValueError):
            raise Failure(f"{path}: device {name} has no readable W, L and m")
    for name in ("XMS", "XMP", "XMN"):
        if name not in devices:
            raise Failure(f"{path} holds no device {name}")
    return {"source": devices["XMS"], "switch": devices["XMP"]}


def finger_lines(prefix, d, g, s, b, device):
    # Each finger is its own instance: m on an instance repeats one random draw in every copy.
    return [f"{prefix}F{i} {d} {g} {s} {b} {device['model']} W={device['w']} L={device['l']}"
            for i in range(device["fingers"])]


def header(title, corner, temp=None, seed=None):
    lines = [f"* {title}", f".lib {library()} {corner}"]
    if temp is not None:
        lines.append(f".temp {temp}")
    if seed is not None:
        lines.append(f".option seed={seed}")
    return lines


# OPERATING-POINT MISMATCH OF THE UNIT

def unit_pair_deck(point, unit, pairs, seed, tail):
    """Pairs of unit sources on one gate line with their drains at the tail voltage; a second
    operating point raises the gate by 1 mV, which gives gm/Id of every source."""
    corner, vdd, temp = point
    source = unit["source"]
    current = UNARY_LSB * LSB_CURRENT
    lines = header(f"unit pairs at {corner} {vdd} V {temp} C", f"{corner}_mm", temp, seed)
    lines += [f"VSUP sup 0 {vdd}", f"IREF sup vbr {current}", f"VTAIL tail 0 {tail}", "VSHIFT vb vbr 0"]
    lines += finger_lines("XR", "vbr", "vbr", "0", "0", source)
    names = []
    for i in range(pairs):
        for side in "ab":
            lines.append(f"VA{side}{i} tail d{side}{i} 0")
            lines += finger_lines(f"X{side}{i}", f"d{side}{i}", "vb", "0", "0", source)
            names.append(f"i(va{side}{i})")
    lines += [".control", "op", "echo run base $curplot"] + print_lines(names)
    lines += ["alter vshift dc = 1m", "op", "echo run shift $curplot"] + print_lines(names)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def unit_pair_figures(values, pairs):
    names = [f"i(va{side}{i})" for i in range(pairs) for side in "ab"]
    base = np.array(need(values["base"], names, "unit pairs"))
    shift = np.array(need(values["shift"], names, "unit pairs, shifted gate"))
    if np.any(base <= 0):
        raise Failure("a unit source of the pairs carries no current")
    gm_id = (shift - base) / base / 1e-3
    base = base.reshape(pairs, 2)
    relative = (base[:, 0] - base[:, 1]) / base.mean(axis=1)
    return {"differences": relative, "sigma_single": float(np.sqrt(np.mean(relative ** 2)) / math.sqrt(2)),
            "gm_id": float(np.mean(gm_id)), "mean_current": float(base.mean())}


# NOMINAL DEVICE FIGURES

def device_deck(point, candidates, tail):
    """Each candidate source mirrored from its own diode, drain at the given voltage (nfet) or at the
    supply minus it (pfet); gm, Id, Vdsat, VT and Vgs are printed for one finger."""
    corner, vdd, temp = point
    lines = header(f"candidate sources at {corner} {vdd} V {temp} C", corner, temp)
    lines += [f"VSUP sup 0 {vdd}", f"VTAIL tail 0 {tail}", f"VCOPY top 0 {vdd - tail}"]
    names = []
    for k, item in enumerate(candidates):
        device = {"model": MODELS[item["device"]], "w": item["w"], "l": item["l"], "fingers": item["fingers"]}
        instance = f"XM{k}F0.m{device['model']}".lower()
        if item["device"].startswith("pfet"):
            lines += finger_lines(f"XD{k}", f"g{k}", f"g{k}", "sup", "sup", device)
            lines += [f"ID{k} g{k} 0 {item['current']}"]
            lines += finger_lines(f"XM{k}", "top", f"g{k}", "sup", "sup", device)
        else:
            lines += finger_lines(f"XD{k}", f"g{k}", f"g{k}", "0", "0", device)
            lines += [f"ID{k} sup g{k} {item['current']}"]
            lines += finger_lines(f"XM{k}", "tail", f"g{k}", "0", "0", device)
        names += [f"@m.{instance}[{p}]" for p in ("gm", "id", "vdsat", "vth")] + [f"v(g{k})"]
    lines += [".control", "op", "echo run nominal $curplot"] + print_lines(names, 5) + [".endc", ".end", ""]
    return "\n".join(lines)


def device_figures(values, candidates, vdd):
    rows = []
    for k, item in enumerate(candidates):
        instance = f"xm{k}f0.m{MODELS[item['device']]}".lower()
        gm, current, vdsat, vth, gate = need(
            values["nominal"], [f"@m.{instance}[{p}]" for p in ("gm", "id", "vdsat", "vth")] + [f"v(g{k})"],
            f"candidate {k}")
        current = abs(current)
        if current <= 0:
            raise Failure(f"candidate {k} carries no current")
        vgs = vdd - gate if item["device"].startswith("pfet") else gate
        rows.append(dict(item, gm_id=abs(gm) / current, vdsat=abs(vdsat), vth=abs(vth), vgs=vgs,
                         overdrive=vgs - abs(vth), finger_current=current))
    return rows


# STACKS AND REPLICAS

def stack_deck(point, unit, copy, rout_step=0.01):
    """The unit and the 2- to 16-deep stacks, each on its own gate line from a replica of the same
    stack below a replica switch held on, fed by parallel copy units from a 10 uA reference that is
    sunk out of the diode of five copy units. Every source steers into OUTP held at the full-scale
    swing below the supply. A second operating point raises the unit's OUTP for its output
    resistance."""
    corner, vdd, temp = point
    source, switch = unit["source"], unit["switch"]
    copy_device = {"model": MODELS["pfet_01v8_lvt"], "w": copy["w"], "l": copy["l"], "fingers": 1}
    lines = header(f"stacks and replicas at {corner} {vdd} V {temp} C", corner, temp)
    lines += [".subckt sizing_unit d g s"] + finger_lines("X", "d", "g", "s", "0", source) + [".ends"]
    lines += [".subckt sizing_switch d g s"] + finger_lines("X", "d", "g", "s", "0", switch) + [".ends"]
    for depth in COPIES:
        nodes = ["d"] + [f"n{i}" for i in range(1, depth)] + ["s"]
        lines += [f".subckt sizing_stack{depth} d g s"]
        lines += [f"XU{i} {nodes[i]} g {nodes[i + 1]} sizing_unit" for i in range(depth)] + [".ends"]
    lines += [f"VDD vdd 0 {vdd}", f"IREF iref 0 {IREF}"]
    for i in range(DIODE_COPIES):
        lines += finger_lines(f"XDIODE{i}", "iref", "iref", "vdd", "vdd", copy_device)
    for depth, count in COPIES.items():
        for i in range(count):
            lines += finger_lines(f"XC{depth}_{i}", f"vb{depth}", "iref", "vdd", "vdd", copy_device)
        lines += [f"XRSW{depth} vb{depth} vdd rt{depth} sizing_switch",
                  f"XRST{depth} rt{depth} vb{depth} 0 sizing_stack{depth}",
                  f"XAST{depth} tail{depth} vb{depth} 0 sizing_stack{depth}",
                  f"XASP{depth} outp{depth} vdd tail{depth} sizing_switch",
                  f"XASN{depth} outn{depth} 0 tail{depth} sizing_switch",
                  f"VP{depth} outp{depth} 0 {vdd - OUTPUT_DROP}",
                  f"VN{depth} outn{depth} 0 {vdd}"]
    base = [f"i(vp{d})" for d in COPIES] + ["i(vdd)", "v(iref)"]
    base += [f"v(vb{d})" for d in COPIES] + [f"v(rt{d})" for d in COPIES] + [f"v(tail{d})" for d in COPIES]
    base += ["@m.xast1.xu0.xf0.msky130_fd_pr__nfet_01v8[vdsat]", "@m.xasp1.xf0.msky130_fd_pr__nfet_01v8_lvt[vdsat]",
             "@m.xc1_0f0.msky130_fd_pr__pfet_01v8_lvt[vdsat]", "@m.xc16_0f0.msky130_fd_pr__pfet_01v8_lvt[vdsat]"]
    lines += [".control", "op", "echo run base $curplot"] + print_lines(base, 6)
    lines += [f"alter vp1 dc = {vdd - OUTPUT_DROP + rout_step}", "op", "echo run rout $curplot", "print i(vp1)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def stack_figures(values, rout_step=0.01):
    base = values["base"]
    currents = {d: -v for d, v in zip(COPIES, need(base, [f"i(vp{d})" for d in COPIES], "stacks"))}
    result = stack_errors(currents)
    shifted = -need(values["rout"], ["i(vp1)"], "stacks, raised output")[0]
    if shifted == currents[1]:
        raise Failure("the unit's current does not move with its output voltage")
    names = ["i(vdd)", "v(iref)", "v(tail1)", "v(rt1)", "v(vb1)", "v(vb16)",
             "@m.xast1.xu0.xf0.msky130_fd_pr__nfet_01v8[vdsat]", "@m.xasp1.xf0.msky130_fd_pr__nfet_01v8_lvt[vdsat]",
             "@m.xc1_0f0.msky130_fd_pr__pfet_01v8_lvt[vdsat]", "@m.xc16_0f0.msky130_fd_pr__pfet_01v8_lvt[vdsat]"]
    supply, iref, tail, replica_tail, vb1, vb16, source_vdsat, switch_vdsat, copy1_vdsat, copy16_vdsat = need(base, names, "stacks")
    result.update(currents=currents, rout=rout_step / (shifted - currents[1]), bias_current=-supply, iref_v=iref,
                  tail=tail, replica_tail=replica_tail, vb1=vb1, vb16=vb16, source_vdsat=abs(source_vdsat), switch_vdsat=abs(switch_vdsat),
                  copy_vdsat=max(abs(copy1_vdsat), abs(copy16_vdsat)))
    return result


def worst_weight(errors):
    """The depth and signed error of the weight furthest from its share."""
    if not errors:
        raise Failure("no weight errors")
    depth = None
    for d, value in errors.items():
        if not math.isfinite(value):
            raise Failure(f"the error of depth {d} is not finite")
        if depth is None or abs(value) > abs(errors[depth]):
            depth = d
    return depth, errors[depth]


def stack_misses(rows):
    """Points whose worst weight is past 1 % or whose full scale is past 5 %."""
    return [point for point, row in rows.items()
            if abs(worst_weight(row["share_errors"])[1]) > WEIGHT_LIMIT
            or abs(row["full_scale_error"]) > FULL_SCALE_LIMIT]
