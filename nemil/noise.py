"""Device noise of a ring stage along the cycle, and the free-running ring's phase noise by source.

One stage is held at bias points taken from a free-running wave, and a noise
analysis at each point gives every device's noise current into p0. The
densities weight the impulse sensitivity function of p0 ("A General Theory of
Phase Noise in Electrical Oscillators", section on cyclostationary noise
sources), white noise folds through the rms of the effective function and
flicker through its mean (same paper, eq. 21 and eqs. 22 to 24). The eight
nodes are alike, so p0's function serves every node.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from nemil.deck import (HAND_CORNERS, BenchError, corner_from_environment, fill_params,
                        strip_control, template)
from nemil.plan import read_plan
from nemil.waves import crossings, read_wrdata

POINTS = 16
WAVE_NAMES = ("p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3", "vbp", "vbn")
HELD = ("p3", "n3", "n0", "p0", "vbp", "vbn")
GROUPS = ("inverter", "keeper", "starving", "bias", "load")
GROUP_TITLES = {"inverter": "main inverters", "keeper": "keepers", "starving": "header and footer",
                "bias": "bias (idac)", "load": "node loads"}
NODES = 8

# noise deck sweep and fit
FSTART_HZ = 1e3
FSTOP_HZ = 10e9
PER_DECADE = 10
FIT_BAND_HZ = (1e3, 100e6)
# The idac's decoupling rolls its noise off from a few tens of MHz, so its fit
# stops at 10 MHz and only its noise near dc reaches the ring.
BIAS_FIT_BAND_HZ = (1e3, 10e6)

# free-running wave for the bias points, until the kick deck hands over its own
WAVE_SETTLE_NS = 20.0
WAVE_CYCLES = 3
WAVE_TMAX = "5p"
TRIM = 16

OFFSETS_HZ = np.logspace(4, 8, 41)
SYNTHETIC_GAMMA_RMS = 0.5
SYNTHETIC_NODE_F = 25e-15

MAIN = ("xpp", "xpn", "xnp", "xnn")
HEADER_FOOTER = ("xhead", "xfoot")


class NoiseInputError(ValueError):
    pass


@dataclass
class Source:
    """One device's noise into p0 at the bias points, S(f) = white + flicker/f.

    sign is the sign of its low-frequency current into p0 at each point. share
    lists the phases (radians) of the nodes the same device feeds, and copies
    how many independent devices of its kind the ring holds. A source that
    does not fold brings in its noise near dc only, none from the harmonics.
    rolloff, when given, is a pair of frequencies and the ratio of the
    measured density to the fit there, applied to the source's L(f).
    """
    name: str
    group: str
    white: np.ndarray
    flicker: np.ndarray
    sign: np.ndarray = None
    share: tuple = (0.0,)
    copies: int = NODES
    fold: bool = True
    rolloff: tuple = None

    def __post_init__(self):
        self.white = np.asarray(self.white, dtype=float)
        self.flicker = np.asarray(self.flicker, dtype=float)
        if self.sign is None:
            self.sign = np.ones_like(self.white)
        self.sign = np.asarray(self.sign, dtype=float)


@dataclass
class BiasPoints:
    theta: np.ndarray
    levels: dict
    period: float


@dataclass
class NoiseRun:
    points: BiasPoints
    sources: list
    frequency: np.ndarray
    densities: dict = field(default_factory=dict)
    gbp: np.ndarray = None
    gbn: np.ndarray = None
    cpu: float = 0.0


# free-running wave

def wave_text(plan, settle_ns=WAVE_SETTLE_NS, cycles=WAVE_CYCLES, tmax=WAVE_TMAX):
    """The loop bench's free-running ring deck with a control block that writes the waves."""
    circuit = strip_control(fill_params(template("loop_response.sp"), {
        "band": int(plan["band"]), "coarse": int(plan["coarse"]), "fine": int(plan["fine_start"]),
        "trim": TRIM}))
    period_ns = plan["start_period_ps"] * 1e-3
    stop = settle_ns + (cycles + 1) * period_ns
    vectors = " ".join(f"v({name})" for name in WAVE_NAMES)
    return (f"* NEMIL free-running ring with its real loads, waves of the nodes and the bias\n"
            f"{circuit}"
            f".control\nset num_threads=1\noption method=trap\n"
            f"tran 10p {stop:.4f}n {settle_ns:.4f}n {tmax}\n"
            f"wrdata ring_wave.txt {vectors}\nrusage time\n.endc\n.end\n")


def bias_points(waves, vdd, points=POINTS, before=None):
    """Held levels at points evenly spread over the last full cycle, from p0's fall.

    With before given (s), the cycle is the last one that ends by then, so a
    wave whose later part carries kicks can hand over its free cycles.
    """
    missing = [name for name in ("time", *HELD) if name not in waves]
    if missing:
        raise NoiseInputError(f"the wave has no {', '.join(missing)}")
    time = waves["time"]
    falls = crossings(time, waves["p0"], vdd / 2, "fall")
    if before is not None:
        falls = falls[falls <= before]
    if falls.size < 2:
        raise NoiseInputError("the wave holds fewer than two falls of p0")
    start, stop = falls[-2], falls[-1]
    period = stop - start
    times = start + period * np.arange(points) / points
    levels = {name: np.interp(times, time, waves[name]) for name in HELD}
    return BiasPoints(2 * np.pi * np.arange(points) / points, levels, period)


# noise deck

def fill_vectors(text, values):
    """Set the values of the deck's `compose NAME values ...` lines; every name once."""
    for name, numbers in values.items():
        pattern = re.compile(rf"^(\s*compose\s+{re.escape(name)}\s+values)\b.*$", re.M)
        if len(pattern.findall(text)) != 1:
            raise BenchError(f"vector {name!r} is not composed exactly once in the deck")
        # ngspice reads "a -b" in a compose line as a difference, so a negative value
        # goes in parentheses.
        line = " ".join(f"({number:.6g})" if number < 0 else f"{number:.6g}"
                        for number in map(float, numbers))
        text = pattern.sub(lambda match: f"{match.group(1)} {line}", text)
    return text


def noise_text(plan, points):
    text = fill_params(template("ring_noise.sp"), {
        "band": int(plan["band"]), "coarse": int(plan["coarse"]), "fine": int(plan["fine_start"]),
        "trim": TRIM, "fstart": f"{FSTART_HZ:g}", "fstop": f"{FSTOP_HZ:g}",
        "perdecade": PER_DECADE})
    text = fill_vectors(text, {f"held_{name}": points.levels[name] for name in HELD})
    loop = re.compile(r"^foreach k 0\s*$", re.M)
    if len(loop.findall(text)) != 1:
        raise BenchError("ring_noise.sp has no single point loop")
    count = len(points.theta)
    return loop.sub("foreach k " + " ".join(str(k) for k in range(count)), text)


def read_raw(path):
    """Plot name, vector names and values (points x vectors) of an ASCII raw file."""
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except FileNotFoundError:
        raise NoiseInputError(f"{path}: no such raw file") from None
    head = {}
    k = 0
    while k < len(lines) and not lines[k].startswith("Variables:"):
        key, _, value = lines[k].partition(":")
        head[key.strip()] = value.strip()
        k += 1
    try:
        count = int(head["No. Variables"])
        rows = int(head["No. Points"])
    except (KeyError, ValueError):
        raise NoiseInputError(f"{path}: no variable or point count") from None
    names = []
    for line in lines[k + 1:k + 1 + count]:
        tokens = line.split()
        if len(tokens) < 3:
            raise NoiseInputError(f"{path}: unreadable variable line {line!r}")
        names.append(tokens[1])
    start = k + 1 + count
    if len(names) != count or start >= len(lines) or not lines[start].startswith("Values:"):
        raise NoiseInputError(f"{path}: no values after {len(names)} of {count} variables")
    # each point is its index and then one value a vector
    tokens = " ".join(lines[start + 1:]).split()
    if len(tokens) != (count + 1) * rows:
        raise NoiseInputError(f"{path}: {len(tokens)} entries, expected {(count + 1) * rows}")
    try:
        table = np.array(tokens, dtype=float).reshape(rows, count + 1)
    except ValueError:
        raise NoiseInputError(f"{path}: non-numeric value") from None
    if not np.array_equal(table[:, 0], np.arange(rows)):
        raise NoiseInputError(f"{path}: points out of order")
    data = table[:, 1:]
    if not np.all(np.isfinite(data)):
        raise NoiseInputError(f"{path}: non-finite value")
    return head.get("Plotname", ""), names, data


def device_densities(path):
    """Frequency and each device's total density of a noise raw file.

    A device's total is the one vector whose name no other vector's name
    extends by an underscore. The totals must add up to the output density.
    """
    plot, names, data = read_raw(path)
    if not plot.startswith("Noise Spectral Density"):
        raise NoiseInputError(f"{path}: plot {plot!r} is not a noise density")
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise NoiseInputError(f"{path}: no frequency or output density")
    devices = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(devices)
    totals = [name for name in devices
              if not any(name[:k] in known for k, letter in enumerate(name) if letter == "_"
                         and k > len("onoise"))]
    if not totals:
        raise NoiseInputError(f"{path}: no device densities")
    column = {name: names.index(name) for name in totals}
    densities = {name[len("onoise_"):]: data[:, index] for name, index in column.items()}
    spectrum = data[:, names.index("onoise_spectrum")]
    added = np.sum(list(densities.values()), axis=0)
    if not np.allclose(added, spectrum, rtol=1e-3, atol=1e-40):
        raise NoiseInputError(f"{path}: device densities do not add up to the output density")
    return data[:, 0], densities


def group_of(device):
    parts = device.lower().split(".")
    if "xidac" in parts:
        return "bias"
    if "xstage" in parts:
        name = parts[parts.index("xstage") + 1]
        if name in MAIN:
            return "inverter"
        if name in HEADER_FOOTER:
            return "starving"
        if name.startswith("xk"):
            return "keeper"
        raise NoiseInputError(f"stage device {device!r} belongs to no group")
    return "load"


def fit_white_flicker(frequency, density, band=FIT_BAND_HZ):
    """White level (A^2/Hz) and flicker coefficient (A^2) of S(f) = white + flicker/f."""
    white, flicker = fit_many(frequency, np.atleast_2d(density), band)
    return float(white[0]), float(flicker[0])


def fit_many(frequency, densities, band=FIT_BAND_HZ):
    """fit_white_flicker for every row of densities at once.

    The fit weighs every frequency by its own level, so both ends count alike.
    A negative term is dropped and the other refitted alone.
    """
    frequency = np.asarray(frequency, dtype=float)
    densities = np.asarray(densities, dtype=float)
    inside = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    if np.count_nonzero(inside) < 3:
        raise NoiseInputError("fewer than three frequencies in the fit band")
    f, s = frequency[inside], densities[:, inside]
    if np.any(s < 0) or not np.all(np.isfinite(s)):
        raise NoiseInputError("negative or non-finite density")
    peak = s.max(axis=1, keepdims=True)
    empty = peak[:, 0] == 0
    # levels are scaled to the row's peak, so the sums stay well inside the float range
    weight = peak / np.maximum(s, np.where(empty[:, None], 1.0, peak * 1e-12))
    x, y = weight, weight / f
    xx, xy, yy = (x * x).sum(1), (x * y).sum(1), (y * y).sum(1)
    bx, by = x.sum(1), y.sum(1)
    det = xx * yy - xy ** 2
    with np.errstate(divide="ignore", invalid="ignore"):
        white = np.where(det > 0, (bx * yy - by * xy) / det, 0.0)
        flicker = np.where(det > 0, (by * xx - bx * xy) / det, 0.0)
        only_flicker = white < 0
        only_white = flicker < 0
        white = np.where(only_flicker, 0.0, np.where(only_white, bx / xx, white))
        flicker = np.where(only_flicker, by / yy, np.where(only_white, 0.0, flicker))
    white = np.where(empty, 0.0, white * peak[:, 0])
    flicker = np.where(empty, 0.0, flicker * peak[:, 0])
    return white, flicker


def bias_sources(folder, frequency, gbp, gbn):
    """Each idac device's noise into p0 at the points, through the header and footer.

    The cross term of a device's shares on vbp and vbn comes from the density
    of their difference, and gives the sign of the vbn share against the vbp
    share. gbp and gbn are the transfers of vbp and vbn to the current into p0.
    """
    shares = {}
    for key in ("vbp", "vbn", "diff"):
        f, densities = device_densities(folder / f"idac_{key}.raw")
        if f.shape != frequency.shape or not np.allclose(f, frequency):
            raise NoiseInputError(f"idac_{key}.raw has other frequencies than the stage runs")
        shares[key] = {name: value for name, value in densities.items() if group_of(name) == "bias"}
    if not shares["vbp"] or not set(shares["vbp"]) == set(shares["vbn"]) == set(shares["diff"]):
        raise NoiseInputError("the idac runs do not name the same devices")
    sources = []
    low = 0
    for name in sorted(shares["vbp"]):
        a2, b2, d2 = shares["vbp"][name], shares["vbn"][name], shares["diff"][name]
        cross = (a2 + b2 - d2) / 2
        density = np.maximum(np.outer(gbp ** 2, a2) + np.outer(gbn ** 2, b2)
                             + np.outer(2 * gbp * gbn, cross), 0.0)
        white, flicker = fit_many(frequency, density, BIAS_FIT_BAND_HZ)
        # roll-off of the fit, from the point where the device is strongest
        strongest = int(np.argmax(density[:, low]))
        fitted = white[strongest] + flicker[strongest] / frequency
        ratio = np.divide(density[strongest], fitted, out=np.ones_like(fitted), where=fitted > 0)
        amplitude = gbp * math.sqrt(a2[low]) + gbn * math.copysign(math.sqrt(b2[low]), cross[low])
        sign = np.where(amplitude >= 0, 1.0, -1.0)
        sources.append(Source(name, "bias", white, flicker, sign,
                              share=tuple(2 * np.pi * np.arange(NODES) / NODES), copies=1,
                              fold=False, rolloff=(frequency, ratio)))
    return sources


def stage_sources(densities_by_point, frequency):
    names = sorted(densities_by_point[0])
    for densities in densities_by_point:
        if sorted(densities) != names:
            raise NoiseInputError("the points do not name the same devices")
    missing = set(GROUPS) - {group_of(name) for name in names}
    if missing:
        raise NoiseInputError(f"no device of {', '.join(sorted(missing))} in the noise run")
    sources = []
    for name in names:
        group = group_of(name)
        if group == "bias":
            continue
        white, flicker = fit_many(frequency, [densities[name] for densities in densities_by_point])
        if not np.any(white) and not np.any(flicker):
            continue
        if group == "starving":
            # one header and one footer feed both nodes of their stage
            sources.append(Source(name, group, white, flicker, share=(0.0, np.pi), copies=4))
        else:
            sources.append(Source(name, group, white, flicker))
    return sources


def read_noise_run(folder, points, figures):
    """Sources of every group from the raw files and figures of a noise deck run."""
    folder = Path(folder)
    count = len(points.theta)
    try:
        gbp = np.array([figures[f"gbp_{k}"] for k in range(count)])
        gbn = np.array([figures[f"gbn_{k}"] for k in range(count)])
    except KeyError as error:
        raise NoiseInputError(f"no transfer {error.args[0]} in the noise run") from None
    frequency = None
    by_point = []
    for k in range(count):
        f, densities = device_densities(folder / f"ring_noise_{k}.raw")
        if frequency is None:
            frequency = f
        elif f.shape != frequency.shape or not np.allclose(f, frequency):
            raise NoiseInputError(f"point {k} has other frequencies")
        by_point.append(densities)
    sources = stage_sources(by_point, frequency) + bias_sources(folder, frequency, gbp, gbn)
    return NoiseRun(points, sources, frequency, {k: d for k, d in enumerate(by_point)}, gbp, gbn)


CONTROL_ERROR = re.compile(r"(?:Error|Warning: (?:upper|lower) limit)[^\n]*")


def check_held(points, figures, log):
    """Every point was held at the levels sent, and the control block met no error.

    ngspice carries on after an error in a control line, with the vector of
    the line before, so a run can end well with the wrong levels held.
    """
    error = CONTROL_ERROR.search(log)
    if error:
        raise BenchError(f"noise deck: control block error ({error.group(0).strip()})")
    for name in HELD:
        for k, level in enumerate(points.levels[name]):
            held = figures.get(f"held_{name}_{k}")
            if held is None or abs(held - level) > 1e-5:
                raise BenchError(f"noise deck held {name} at {held} V at point {k}, "
                                 f"not {level:.6g} V")


def measure(corner, plan, wave=None, names=WAVE_NAMES, before=None):
    """Bias points from a wave file (or a free-running run of the ring), then the noise deck.

    names are the vectors of the wave file in their order, which must hold
    p0, p3, n3, n0, vbp and vbn, and before ends the free cycles it holds.
    """
    if wave is None:
        _, folder = corner.run("noisewave", wave_text(plan))
        wave, names = folder / "ring_wave.txt", WAVE_NAMES
    points = bias_points(read_wrdata(wave, names), corner.vdd, before=before)
    spent = corner.cpu.get("noise", 0.0)
    held = [f"held_{name}_{k}" for name in HELD for k in range(POINTS)]
    expect = [f"gbp_{k}" for k in range(POINTS)] + [f"gbn_{k}" for k in range(POINTS)] + held
    figures, folder = corner.run("noise", noise_text(plan, points), expect=expect)
    check_held(points, figures, (folder / "run.log").read_text(errors="replace"))
    run = read_noise_run(folder, points, figures)
    run.cpu = corner.cpu.get("noise", 0.0) - spent
    return run


# phase noise

def _periodic(theta, values, grid):
    return np.interp(grid, theta, values, period=2 * np.pi)


def _check_inputs(theta_gamma, gamma, qmax, theta_points, sources, f0):
    theta_gamma = np.asarray(theta_gamma, dtype=float)
    gamma = np.asarray(gamma, dtype=float)
    theta_points = np.asarray(theta_points, dtype=float)
    if gamma.ndim != 1 or gamma.size < 8 or theta_gamma.shape != gamma.shape:
        raise NoiseInputError("Gamma needs at least 8 samples with one phase each")
    # kicks need not come in the order of their phases
    order = np.argsort(theta_gamma, kind="stable")
    theta_gamma, gamma = theta_gamma[order], gamma[order]
    for name, theta in (("Gamma", theta_gamma), ("bias point", theta_points)):
        if (not np.all(np.isfinite(theta)) or np.any(np.diff(theta) <= 0) or theta[0] < 0
                or theta[-1] >= 2 * np.pi):
            raise NoiseInputError(f"{name} phases must rise within [0, 2 pi)")
    if not np.all(np.isfinite(gamma)):
        raise NoiseInputError("Gamma holds a non-finite sample")
    if not (isinstance(qmax, (int, float, np.floating)) and math.isfinite(qmax) and qmax > 0):
        raise NoiseInputError("qmax must be a positive number")
    if not (math.isfinite(f0) and f0 > 0):
        raise NoiseInputError("the oscillation frequency must be positive")
    if not sources:
        raise NoiseInputError("no noise sources")
    for source in sources:
        for name in ("white", "flicker", "sign"):
            values = getattr(source, name)
            if values.shape != theta_points.shape or not np.all(np.isfinite(values)):
                raise NoiseInputError(f"{source.name}: {name} does not match the bias points")
        if np.any(source.white < 0) or np.any(source.flicker < 0):
            raise NoiseInputError(f"{source.name}: negative density")
        if source.group not in GROUPS:
            raise NoiseInputError(f"{source.name}: unknown group {source.group!r}")
    return theta_gamma, gamma, theta_points


def phase_noise(theta_gamma, gamma, qmax, theta_points, sources, f0, offsets=OFFSETS_HZ,
                grid=1024):
    """L(f) of the free-running ring by source group, its 1/f^3 corner and time-domain terms.

    For every source the effective function Gamma(theta) a(theta), with a the
    signed noise amplitude along the cycle, is summed over the nodes the
    device feeds at once. White noise adds copies * mean(G^2) S (copies *
    mean(G)^2 S for a source that does not fold) and flicker copies *
    mean(G)^2 K/f, and L = (white + flicker/f) / (2 qmax^2 (2 pi f)^2).
    """
    theta_gamma, gamma, theta_points = _check_inputs(theta_gamma, gamma, qmax, theta_points,
                                                     sources, f0)
    offsets = np.asarray(offsets, dtype=float)
    theta = 2 * np.pi * np.arange(grid) / grid
    isf = _periodic(theta_gamma, gamma, theta)
    white_sum = {group: 0.0 for group in GROUPS}
    flicker_sum = {group: 0.0 for group in GROUPS}
    terms = {group: [] for group in GROUPS}
    near_dc = 0.0
    for source in sources:
        white_amplitude = _periodic(theta_points, source.sign * np.sqrt(source.white), theta)
        flicker_amplitude = _periodic(theta_points, source.sign * np.sqrt(source.flicker), theta)
        nodes = len(source.share)
        if source.fold:
            shared = sum(np.interp(theta - phase, theta, isf * white_amplitude, period=2 * np.pi)
                         for phase in source.share)
            white_part = source.copies * float(np.mean(shared ** 2))
        else:
            white_part = source.copies * (nodes * float(np.mean(isf * white_amplitude))) ** 2
            near_dc += white_part
        flicker_part = source.copies * (nodes * float(np.mean(isf * flicker_amplitude))) ** 2
        white_sum[source.group] += white_part
        flicker_sum[source.group] += flicker_part
        terms[source.group].append((white_part, flicker_part, source.rolloff))
    scale = 2 * qmax ** 2 * (2 * np.pi) ** 2
    level = {group: level_terms(terms[group], offsets, qmax) for group in GROUPS}
    total = sum(level.values())
    white = sum(white_sum.values())
    flicker = sum(flicker_sum.values())
    b = white / scale
    h = flicker / scale
    model = {
        "f0_hz": f0,
        "white_coefficient_hz": b,
        "flicker_coefficient_hz2": h,
        "white_period_jitter_s": math.sqrt(b / f0 ** 3),
        "white_fm_h0_per_hz": 2 * b / f0 ** 2,
        "flicker_fm_h_minus1": 2 * h / f0 ** 2,
        "corner_hz": flicker / white if white > 0 else math.inf,
        # split of the white jitter between sources that fold and the filtered ones
        "white_period_jitter_folded_s": math.sqrt((white - near_dc) / scale / f0 ** 3),
        "white_period_jitter_near_dc_s": math.sqrt(near_dc / scale / f0 ** 3),
    }
    return {
        "offsets_hz": offsets,
        "dbc": {group: 10 * np.log10(np.maximum(value, 1e-300)) for group, value in level.items()},
        "total_dbc": 10 * np.log10(np.maximum(total, 1e-300)),
        "white": white_sum,
        "flicker": flicker_sum,
        "terms": terms,
        "model": model,
        "qmax": float(qmax),
    }


def level_terms(terms, offsets, qmax):
    """Linear L at the offsets of a list of (white, flicker, rolloff) terms."""
    offsets = np.asarray(offsets, dtype=float)
    level = np.zeros_like(offsets)
    for white, flicker, rolloff in terms:
        part = white + flicker / offsets
        if rolloff is not None:
            frequency, ratio = rolloff
            part = part * np.interp(np.log(offsets), np.log(frequency), ratio)
        level = level + part
    return level / (2 * qmax ** 2 * (2 * np.pi * offsets) ** 2)


def level_at(result, offset_hz, group=None):
    """L in dBc/Hz at one offset, of a group or of the total."""
    groups = GROUPS if group is None else (group,)
    terms = [term for name in groups for term in result["terms"][name]]
    value = float(level_terms(terms, [offset_hz], result["qmax"])[0])
    return 10 * math.log10(max(value, 1e-300))


def period_slope(theta_gamma, gamma, qmax, run, dvbp, dvbn, grid=1024):
    """Change of the free period (s) for a step of dvbp and dvbn, from Gamma and the transfers.

    A current I(theta) into every node advances the phase by
    8 T mean(Gamma I) / qmax each period. Set against the loop plan's period
    slope per fine code, this checks Gamma and qmax against the ring's own
    tuning.
    """
    theta = 2 * np.pi * np.arange(grid) / grid
    isf = _periodic(np.asarray(theta_gamma, dtype=float), np.asarray(gamma, dtype=float), theta)
    current = _periodic(run.points.theta, run.gbp * dvbp + run.gbn * dvbn, theta)
    period = run.points.period
    return -NODES * period ** 2 * float(np.mean(isf * current)) / (2 * np.pi * qmax)


def model_noise(result):
    """The ring's white period jitter (ps rms a period) and flicker h_-1, as the edge model takes them."""
    model = result["model"]
    return {"white_ps": model["white_period_jitter_s"] * 1e12,
            "flicker_h": model["flicker_fm_h_minus1"]}


def synthetic_gamma(count=32, rms=SYNTHETIC_GAMMA_RMS):
    """A stand-in for p0's Gamma: -cos theta, negative on the fall at 0 and positive on the rise."""
    theta = 2 * np.pi * np.arange(count) / count
    return theta, -math.sqrt(2) * rms * np.cos(theta)


def group_table(run, point=0):
    """Each group's white level (A^2/Hz) and flicker corner (Hz) at one bias point."""
    table = {}
    for group in GROUPS:
        members = [source for source in run.sources if source.group == group]
        white = sum(float(source.white[point]) for source in members)
        flicker = sum(float(source.flicker[point]) for source in members)
        table[group] = (white, flicker / white if white > 0 else math.inf)
    return table


# hand runs

def read_gamma(path):
    """Phases (radians) and Gamma from a two-column CSV file, an optional header first."""
    try:
        table = np.genfromtxt(path, delimiter=",", skip_header=0, dtype=float)
    except (OSError, ValueError) as error:
        raise NoiseInputError(f"{path}: {error}") from None
    if table.ndim == 2 and np.all(np.isnan(table[0])):
        table = table[1:]
    if table.ndim != 2 or table.shape[1] != 2 or not np.all(np.isfinite(table)):
        raise NoiseInputError(f"{path}: expected rows of theta, Gamma")
    return table[:, 0], table[:, 1]


def write_points(path, run):
    with open(path, "w", encoding="ascii") as handle:
        handle.write("source,group,point,theta_rad,white_a2hz,flicker_a2,sign\n")
        for source in run.sources:
            for k, theta in enumerate(run.points.theta):
                handle.write(f"{source.name},{source.group},{k},{theta:.6f},{source.white[k]:.6e},"
                             f"{source.flicker[k]:.6e},{source.sign[k]:+.0f}\n")


def write_levels(path, result):
    with open(path, "w", encoding="ascii") as handle:
        handle.write("offset_hz," + ",".join(f"{group}_dbc" for group in GROUPS) + ",total_dbc\n")
        for k, offset in enumerate(result["offsets_hz"]):
            values = [result["dbc"][group][k] for group in GROUPS] + [result["total_dbc"][k]]
            handle.write(f"{offset:.6g}," + ",".join(f"{value:.3f}" for value in values) + "\n")


def figures_of(run, result, point=0):
    figures = {"noise_cpu_s": run.cpu, "period_ps": run.points.period * 1e12}
    figures.update(result.get("checks", {}))
    for group, (white, corner) in group_table(run, point).items():
        figures[f"white_{group}_a2hz"] = white
        figures[f"corner_{group}_mhz"] = corner * 1e-6
    for group in GROUPS:
        figures[f"l1mhz_{group}_dbc"] = level_at(result, 1e6, group)
    figures["l1mhz_dbc"] = level_at(result, 1e6)
    model = result["model"]
    figures["corner_khz"] = model["corner_hz"] * 1e-3
    figures["period_jitter_fs"] = model["white_period_jitter_s"] * 1e15
    figures["period_jitter_folded_fs"] = model["white_period_jitter_folded_s"] * 1e15
    figures["period_jitter_near_dc_fs"] = model["white_period_jitter_near_dc_s"] * 1e15
    figures["flicker_fm_h_minus1"] = model["flicker_fm_h_minus1"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nemil.noise",
                                     description="Device noise along the cycle and the ring's "
                                                 "phase noise by source, at one corner.")
    parser.add_argument("--corner", choices=sorted(HAND_CORNERS))
    parser.add_argument("--dir", help="run folder of a hand run")
    parser.add_argument("--plan", required=True, help="plan.txt of a loop bench run")
    parser.add_argument("--wave", help="wrdata file of p0..p3, n0..n3, vbp, vbn")
    parser.add_argument("--gamma", help="CSV of theta (rad) and Gamma of p0, else a stand-in")
    parser.add_argument("--qmax", type=float, help="qmax in coulomb, with --gamma")
    parser.add_argument("--origin", help="where Gamma came from, for the plot")
    parser.add_argument("--png", help="phase noise plot")
    args = parser.parse_args(argv)
    if bool(args.gamma) != bool(args.qmax):
        parser.error("--gamma and --qmax go together")
    try:
        corner = corner_from_environment(args)
        plan = read_plan(args.plan)
        run = measure(corner, plan, args.wave)
        if args.gamma:
            theta, gamma = read_gamma(args.gamma)
            qmax = args.qmax
            origin = args.origin or f"Gamma from {Path(args.gamma).name}, qmax = {qmax * 1e15:.4g} fC"
        else:
            theta, gamma = synthetic_gamma()
            qmax = SYNTHETIC_NODE_F * corner.vdd
            origin = (f"stand-in Gamma = -{SYNTHETIC_GAMMA_RMS:g} sqrt(2) cos(theta), "
                      f"qmax = {SYNTHETIC_NODE_F * 1e15:g} fF x {corner.vdd:g} V")
        result = phase_noise(theta, gamma, qmax, run.points.theta, run.sources,
                             1 / run.points.period)
        slope = period_slope(theta, gamma, qmax, run, plan["vbp_lsb_v"], plan["vbn_lsb_v"])
        result["checks"] = {"period_slope_gamma_ps": slope * 1e12,
                            "period_slope_plan_ps": plan["period_slope_ps"]}
    except (BenchError, OSError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    write_points(corner.folder / "noise_points.csv", run)
    write_levels(corner.folder / "phase_noise.csv", result)
    if args.png:
        from nemil.noiseplot import plot
        plot(result, corner.name, origin, args.png)
    for name, value in figures_of(run, result).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
