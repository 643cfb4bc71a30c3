"""Command bench of the corner: block decks, then the closed transistor loop."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from nemil import loopmeas
from nemil import waves as wv

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("ring", "pulsegen", "div8", "bbpd", "idac", "outbuf", "dccdet")

TREF = 13.3333e-9
TARGET_MHZ = 600.0
GATE = 8
WINDOW = 4
STEP_PS = 50.0
RECOVERY_CYCLES = 2

# code search
SEARCH_COARSE = 55
SEARCH_FINE = 64
COARSE_LSB_GUESS = 0.004
SEARCH_TMAX = "25p"
LOOP_TMAX = "10p"
SETTLE_NS = 8.0
# The fine points set the settling run's period and the settled bias, so they
# wait until the bias has settled with the ring running (at tt vbn is 1.8 fine
# LSB off and the period 0.31 ps short at 8 ns, and both hold from 40 ns on).
FINE_SETTLE_NS = 40.0
SEARCH_PERIODS = 8

# phase window: pulses from 300 ps after p0's free-running fall to the fall itself
PHASE_PULSES = 6
PHASE_FROM_PS = -300
PHASE_TO_PS = 0

# lag and start
MIN_SLOPE = 0.12
MAX_LAG_PS = 5.0
START_LATE_DEG = 20.0

# Two-run scheme of the specification. The settling run has the ring and the
# divider behavioural (benches/behavioural/ring_div8.sv), fitted to the decks
# above. It starts at the decks' lock code and is checked once a gating
# period. SHARE_CYCLES after the first check at which the last four gating
# periods are locked it stops and takes the share over the windows since
# then, or else it stops after SETTLE_CYCLES. The transistor run starts in
# lock from its codes and phase, holds for HELD_CYCLES reference cycles after
# the controller's start-up (loops from edge 8 with one pull cycle), and then
# takes the reference step.
SETTLE_CYCLES = 200
SHARE_CYCLES = 16
SETTLE_FIRST_CHECK = GATE * WINDOW + GATE
SETTLE_TFIRST_NS = 2.0
# the reference source rises in 100 ps, so its 50 % crossing comes 50 ps after it starts
REF_HALF_RISE_PS = 50.0
SETTLE_TMAX = "200p"
DRIVER_PROBE_NS = 45.0
STARTUP_CYCLES = 9
HELD_CYCLES = 10
HELD_GATES = 1
SETTLE_NAMES = loopmeas.SETTLE_NAMES
PULSE_LINE = re.compile(r"ring_div8 pulse ([-+0-9.eE]+) ([-+0-9.eE]+) ([-+0-9.eE]+)\s*$", re.M)
DIV_LINE = re.compile(r"ring_div8 div ([01]) ([-+0-9.eE]+)\s*$", re.M)
# a pulse or div event whose analog edge misses the model's time by more than this fails the run
EVENT_TOLERANCE_PS = 2.0

# loop run
PROBE_NS = 20.0
STEPS = STARTUP_CYCLES + HELD_CYCLES
MARGIN_NS = 5.0

# divider state s3..s0 = 0011 for an operating point
DIVIDER_STATE = (".ic v({instance}.xe0.pre)={{vdd}} v({instance}.xe1.pre)={{vdd}}\n"
                 "+ v({instance}.xe2.pre)=0 v({instance}.xe3.pre)=0 v({instance}.xer.pre)=0\n"
                 "+ v({instance}.latch0)=0 v({instance}.latch1)=0 v({instance}.latch2)={{vdd}}\n"
                 "+ v({instance}.latch3)={{vdd}} v({instance}.latchr)={{vdd}}\n")

FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = ([-+0-9.eE]+|nan|inf)\s*$", re.M)
FAILED_MEASURE = re.compile(r"^\s*meas\S* .* failed!", re.M | re.I)


class BenchError(RuntimeError):
    pass


# decks

def parse_figures(text):
    """Every `name = number` line of a log, the last value of a name winning."""
    figures = {}
    for name, value in FIGURE.findall(text):
        figures[name] = float(value)
    return figures


def fill_params(text, values):
    """Set the named values on the deck's `.param` lines; every name must be there."""
    lines = text.splitlines()
    for name, value in values.items():
        pattern = re.compile(rf"(^\.param\b.*?\s){re.escape(name)}=(\{{[^}}]*\}}|\S+)", re.I)
        hits = [k for k, line in enumerate(lines) if pattern.search(line)]
        if len(hits) != 1:
            raise BenchError(f"parameter {name!r} found on {len(hits)} .param lines, expected 1")
        k = hits[0]
        lines[k] = pattern.sub(lambda match: f"{match.group(1)}{name}={value}", lines[k], count=1)
    return "\n".join(lines) + "\n"


def strip_control(text):
    """The deck without its title line and its .control block."""
    lines = text.splitlines()[1:]
    out, inside = [], False
    for line in lines:
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        elif word.startswith(".endc"):
            inside = False
        elif not inside and not word.startswith(".end"):
            out.append(line)
    return "\n".join(out) + "\n"


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path
    cpu: dict = field(default_factory=dict)

    def compose(self, text, cosim=None):
        """A deck with the corner's header and cells in place of its own models and cells."""
        lines = text.splitlines()
        out = [lines[0], f".include {self.header}", f".include {self.netlist}"]
        for line in lines[1:]:
            word = line.strip()
            low = word.lower()
            if low.startswith(".lib "):
                continue
            match = re.match(r"\.include\s+(\S+)", word, re.I)
            if match:
                target = match.group(1)
                base = Path(target).name
                if target.startswith("../cells/") and base[:-len(".spice")] in CELLS:
                    continue
                if target.startswith("../cells/"):
                    line = f".include {ROOT / 'cells' / base}"
                elif base == "ctrl_cosim.inc":
                    if cosim is None:
                        raise BenchError("deck includes the controller but no copy was made")
                    line = f".include {cosim}"
                else:
                    line = line.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "$PDK_ROOT"))
            out.append(line)
        return "\n".join(out) + "\n"

    def run(self, key, text, expect=(), cosim=False, files=None, controller="nemil_ctrl.vvp",
            pause=None, may_fail=None):
        """Run one deck in its own folder and return its figures and folder.

        files maps names to bytes written into the folder before the run, and
        controller names the compiled controller that the d_cosim copy loads.
        With pause given, the deck runs in ngspice's pipe mode and stops at its
        own first check (see steer_paused). may_fail is a pattern that the
        line of a failed measure may match, for a search that expects misses;
        any other failed measure fails the run.
        """
        folder = self.folder / key
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        write_spiceinit(folder)
        for name, data in (files or {}).items():
            (folder / name).write_bytes(data)
        inc = None
        if cosim:
            inc = folder / "ctrl_cosim.inc"
            source = (ROOT / "benches" / "ctrl_cosim.inc").read_text()
            if "nemil_ctrl.vvp" not in source:
                raise BenchError("ctrl_cosim.inc does not load nemil_ctrl.vvp")
            source = source.replace("nemil_ctrl.vvp", controller)
            if not (ROOT / "build" / "rtl" / controller).is_file():
                raise BenchError(f"build/rtl/{controller} is missing: run make rtl")
            inc.write_text(source.replace("$ROOT", str(ROOT)))
        deck = folder / "deck.sp"
        deck.write_text(self.compose(text, inc))
        env = dict(os.environ, PDK="ihp-sg13g2")
        with open(folder / "run.log", "w") as log:
            if pause is None:
                process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                                           stdout=log, stderr=subprocess.STDOUT)
            else:
                process = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=folder, env=env,
                                           stdin=subprocess.PIPE, stdout=log,
                                           stderr=subprocess.STDOUT, text=True)
                steer_paused(process, folder, text, pause)
            _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        cpu = usage.ru_utime + usage.ru_stime
        group = key.split("_")[0]
        self.cpu[group] = self.cpu.get(group, 0.0) + cpu
        logtext = (folder / "run.log").read_text(errors="replace")
        if process.returncode != 0:
            raise BenchError(f"{key}: ngspice exited with {process.returncode}, see {folder}/run.log")
        failed = [line for line in FAILED_MEASURE.findall(logtext)
                  if may_fail is None or not may_fail.match(line)]
        if failed:
            raise BenchError(f"{key}: a measure failed ({failed[0].strip()}), see {folder}/run.log")
        figures = parse_figures(logtext)
        missing = [name for name in expect if name not in figures]
        if missing:
            raise BenchError(f"{key}: no figure {', '.join(missing)} in {folder}/run.log")
        bad = [name for name in expect if not math.isfinite(figures[name])]
        if bad:
            raise BenchError(f"{key}: figure {', '.join(bad)} is not a number")
        print(f"corner: {key} done in {cpu:.1f} s of CPU", file=sys.stderr)
        return figures, folder


PAUSED = "settle paused"
PAUSE_LINE = re.compile(rf"^{PAUSED}\s*$", re.M)


def steer_paused(process, folder, text, pause):
    """Resume a paused run until pause(folder) returns no further stop time.

    The deck's control block stops its transient at the first check, writes
    its waves and echoes PAUSED. At each pause the bench reads the waves and
    either resumes the run to the next stop time (in seconds), writing the
    waves again, or quits. A run that ends on its own tstop pauses once more
    and is then quit.
    """
    control = text[text.lower().index(".control"):]
    lines = control.splitlines()
    start = next(k for k, line in enumerate(lines) if line.lower().startswith("wrdata "))
    write = lines[start]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        write += " " + line[1:].strip()
    log = folder / "run.log"
    seen = 0
    while True:
        while True:
            count = len(PAUSE_LINE.findall(log.read_text(errors="replace")))
            if count > seen or process.poll() is not None:
                break
            time.sleep(1.0)
        if process.poll() is not None:
            return
        seen = count
        try:
            stop = pause(folder)
        except BaseException:
            process.kill()
            process.wait()
            raise
        if stop is None:
            break
        process.stdin.write(f"stop when time = {stop:.6e}\nresume\n{write}\necho \"{PAUSED}\"\n")
        process.stdin.flush()
    process.stdin.write("quit\n")
    process.stdin.close()


def write_spiceinit(folder):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {pdk / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi",
                                                  "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


HAND_CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 1.2, 25),
    "slow": ("mos_ss", "res_wcs", "cap_wcs", 1.14, 125),
    "fast": ("mos_ff", "res_bcs", "cap_bcs", 1.26, -40),
}


def corner_from_environment(args):
    header = os.environ.get("SIGNOFF_HEADER")
    if header:
        try:
            return Corner(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                          Path(header), Path(os.environ["SIGNOFF_NETLIST"]),
                          Path(os.environ["SIGNOFF_DIR"]))
        except KeyError as error:
            raise BenchError(f"{error.args[0]} is not set") from None
    if not args.corner or not args.dir:
        raise BenchError("outside the sign-off tool, --corner and --dir are needed")

    # hand run: header and cells as the sign-off tool would write them
    mos, res, cap, vdd, temp = HAND_CORNERS[args.corner]
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    (folder / "header.spice").write_text(
        f"* {args.corner}\n.lib {models}/cornerMOSlv.lib {mos}\n.lib {models}/cornerRES.lib {res}\n"
        f".lib {models}/cornerCAP.lib {cap}\n.option seed=1 method=trap\n.temp {temp}\n"
        f".param vdd={vdd}\n")
    (folder / "cells.spice").write_text(
        "".join((ROOT / "cells" / f"{cell}.spice").read_text() + "\n" for cell in CELLS))
    return Corner(args.corner, vdd, folder / "header.spice", folder / "cells.spice", folder)


def template(name):
    return (ROOT / "benches" / name).read_text()


# code search

def code_value(coarse, fine):
    """Position on the combined code axis, in fine LSB (a coarse step is 32)."""
    return 32 * coarse + fine


def split_code(value):
    """Coarse and fine for a combined code, with fine in [64, 96) as the ring bench places it."""
    coarse = int(math.floor((value - 64) / 32))
    return coarse, int(round(value - 32 * coarse))


def secant(points, target):
    """Code at which the measured value (frequency or period) reaches target, from the two
    nearest points."""
    ordered = sorted(points, key=lambda point: abs(point[1] - target))[:2]
    (x0, f0), (x1, f1) = ordered
    if f1 == f0:
        raise BenchError("two code points give the same value")
    return x0 + (target - f0) * (x1 - x0) / (f1 - f0)


def slowest_band(reaches):
    """Highest band code that still reaches the target, by a binary search on 0..7.

    reaches(band) is True when the band reaches the target at the top of the
    coarse window. Band 0 is the fastest, so the answer is the last True.
    """
    low, high = 0, 7
    while low < high:
        middle = (low + high + 1) // 2
        if reaches(middle):
            low = middle
        else:
            high = middle - 1
    return low


class Search:
    def __init__(self, corner):
        self.corner = corner
        self.count = 0
        self.text = template("loop_codes.sp")

    def probe(self, band, coarse, fine, tmax, period_guess_ps=2500.0, settle_ns=SETTLE_NS):
        self.count += 1
        stop = settle_ns + (SEARCH_PERIODS + 2.5) * period_guess_ps * 1e-3
        deck = fill_params(self.text, {
            "band": band, "coarse": coarse, "fine": fine,
            "tmeasure": f"{settle_ns}n", "periods": SEARCH_PERIODS,
            "tstop": f"{stop:.3f}n", "tmax": tmax})

        expect = ["period_ps", "f_mhz", "vbp_v", "vbn_v", "p0_to_div_ps", "p0_to_tap_ps"]
        figures, _ = self.corner.run(f"codes_{self.count:02d}", deck, expect=expect)
        print(f"corner: band {band} coarse {coarse} fine {fine} tmax {tmax}: "
              f"{figures['f_mhz']:.3f} MHz", file=sys.stderr)
        return figures


def find_band_coarse(search):
    """Band and coarse for 600 MHz as the ring bench places them, from a short search."""
    seen = {}

    def reaches(band):
        figures = search.probe(band, SEARCH_COARSE, SEARCH_FINE, SEARCH_TMAX)
        seen[band] = figures["f_mhz"]
        return figures["f_mhz"] >= TARGET_MHZ

    band = slowest_band(reaches)
    if band not in seen:
        reaches(band)
    if seen[band] < TARGET_MHZ:
        raise BenchError(f"no band reaches {TARGET_MHZ} MHz at coarse {SEARCH_COARSE}")

    # secant on the combined code
    top = code_value(SEARCH_COARSE, SEARCH_FINE)
    points = [(top, seen[band])]
    guess = top - (seen[band] / TARGET_MHZ - 1) / COARSE_LSB_GUESS * 32
    for _ in range(2):
        guess = min(max(guess, code_value(0, SEARCH_FINE)), top)
        coarse, fine = split_code(guess)
        value = code_value(coarse, fine)
        if any(abs(value - x) < 1 for x, _ in points):
            break
        figures = search.probe(band, coarse, fine, SEARCH_TMAX, 1e6 / TARGET_MHZ)
        points.append((value, figures["f_mhz"]))
        guess = secant(points, TARGET_MHZ)
    coarse, fine = split_code(guess)
    if coarse < 0 or coarse > SEARCH_COARSE:
        raise BenchError(f"600 MHz falls at coarse {coarse} in band {band}")
    slope = TARGET_MHZ * COARSE_LSB_GUESS / 32
    if len(points) > 1:
        (x0, f0), (x1, f1) = sorted(points, key=lambda point: abs(point[1] - TARGET_MHZ))[:2]
        slope = (f1 - f0) / (x1 - x0)
    return band, coarse, fine, slope


def fine_for_period(points, target_ps):
    """Fine code (real) at which the free-running period is target_ps, by interpolation."""
    return secant(points, target_ps)


# lag from the phase response

def stable_branch(phase_deg, shift_ps):
    """Points of the falling side of the phase response, up to its stable zero.

    Phases are in degrees after p0's free-running fall, and a positive shift is
    an advance. Going later in phase from the largest advance, the shift falls
    through zero once a cycle (the stable zero). The branch is returned in that
    order, the phases unwrapped so that they increase.
    """
    phase = np.asarray(phase_deg, dtype=float) % 360
    shift = np.asarray(shift_ps, dtype=float)
    if phase.size < 4 or phase.size != shift.size or not np.all(np.isfinite(shift)):
        raise BenchError("phase response needs at least four finite points")
    order = np.argsort(phase)
    phase, shift = phase[order], shift[order]
    count = phase.size
    zeros = [k for k in range(count) if shift[k] > 0 and shift[(k + 1) % count] <= 0]
    if len(zeros) != 1:
        raise BenchError(f"phase response has {len(zeros)} stable zeros, expected 1")
    top = int(np.argmax(shift))
    indices = []
    k = zeros[0] + 1
    while True:
        indices.append(k % count)
        if k % count == top:
            break
        k -= 1
    indices.reverse()
    turns = np.cumsum([0] + [1 if phase[b] < phase[a] else 0
                             for a, b in zip(indices[:-1], indices[1:])])
    return phase[indices] + 360 * turns, shift[indices]


def window_branch(phase_deg, shift_ps):
    """Points of a window of pulses on the falling side, from its largest advance on.

    The window holds no stable zero, so the phases are only wrapped into
    (-180, 180] and sorted. The advance must fall by at least half over the branch.
    """
    phase = (np.asarray(phase_deg, dtype=float) + 180) % 360 - 180
    shift = np.asarray(shift_ps, dtype=float)
    if phase.size < 3 or phase.size != shift.size or not np.all(np.isfinite(shift)):
        raise BenchError("phase window needs at least three finite points")
    order = np.argsort(phase)
    phase, shift = phase[order], shift[order]
    top = int(np.argmax(shift))
    phase, shift = phase[top:], shift[top:]
    if phase.size < 3 or shift[-1] > shift[0] / 2:
        raise BenchError("phase window does not reach down the falling side")
    return phase, shift


def lock_point(phase_deg, shift_ps, period_ps, lag_ps, branch=stable_branch):
    """Phase and slope where the falling side gives lag_ps of advance.

    The phase is in degrees in [-180, 180), the slope in ps of advance per ps
    of lateness.
    """
    phase, shift = branch(phase_deg, shift_ps)
    for k in range(phase.size - 1):
        high, low = shift[k], shift[k + 1]
        if high >= lag_ps >= low and high > low:
            where = phase[k] + (high - lag_ps) / (high - low) * (phase[k + 1] - phase[k])
            slope = (high - low) / ((phase[k + 1] - phase[k]) / 360 * period_ps)
            where = (where + 180) % 360 - 180
            return float(where), float(slope)
    raise BenchError(f"a lag of {lag_ps:.2f} ps lies outside the falling side")


def smallest_lag(phase_deg, shift_ps, period_ps, min_slope=MIN_SLOPE, branch=stable_branch):
    """Smallest advance at which the falling side is at least min_slope steep."""
    phase, shift = branch(phase_deg, shift_ps)
    for k in range(phase.size - 2, -1, -1):
        slope = (shift[k] - shift[k + 1]) / ((phase[k + 1] - phase[k]) / 360 * period_ps)
        if slope >= min_slope:
            return max(float(shift[k + 1]), 0.0)
    raise BenchError(f"the phase response is nowhere {min_slope} ps per ps steep")


def lag_codes(lag_ps, trim_lsb_ps, max_lag_ps=MAX_LAG_PS):
    """LAG in trim codes: the lag rounded up, unless that passes max_lag_ps."""
    if trim_lsb_ps <= 0 or lag_ps < 0:
        raise BenchError("trim LSB must be positive and the lag not negative")
    codes = max(1, math.ceil(lag_ps / trim_lsb_ps - 1e-9))
    if codes * trim_lsb_ps > max_lag_ps:
        codes = max(1, math.floor(max_lag_ps / trim_lsb_ps))
    return codes


# delay prediction

def trim_code(delays, target_ps):
    """Trim code (real) whose inj to ref_pd delay is target_ps, from measured codes.

    delays maps code to delay, and is interpolated piecewise linearly.
    """
    codes = sorted(delays)
    values = [delays[code] for code in codes]
    if any(b <= a for a, b in zip(values[:-1], values[1:])):
        raise BenchError("the trim delay does not rise with the code")
    if not values[0] <= target_ps <= values[-1]:
        raise BenchError(f"the divided edge at {target_ps:.1f} ps after inj lies outside the "
                         f"trim ({values[0]:.1f} to {values[-1]:.1f} ps)")
    return float(np.interp(target_ps, values, codes))


def divided_edge(pulse_width_ps, lock_phase_deg, period_ps, lag_ps, p0_to_div_ps):
    """Time from the rise of inj to the divided edge in lock.

    The pulse centre sits lock_phase after p0's free-running fall, every edge
    after it is advanced by the lag, and div follows that fall by p0_to_div.
    """
    return pulse_width_ps / 2 - lock_phase_deg / 360 * period_ps - lag_ps + p0_to_div_ps


# steps

def measure_pulsegen(corner):
    circuit = strip_control(template("pulsegen.sp"))
    control = template("loop_pulsegen.sp")
    text = control.splitlines()[0] + "\n" + circuit + "\n".join(control.splitlines()[1:]) + "\n"
    figures, _ = corner.run("pulsegen", text, expect=(
        "inj_to_pd_ps_0", "inj_to_pd_ps_128", "inj_to_pd_ps_255", "pulse_width_ps",
        "src_to_inj_centre_ps"))
    delays = {0: figures["inj_to_pd_ps_0"], 128: figures["inj_to_pd_ps_128"],
              255: figures["inj_to_pd_ps_255"]}
    lsb = (delays[255] - delays[0]) / 255
    return delays, lsb, figures


def measure_threshold(corner):
    circuit = strip_control(template("bbpd.sp"))

    # The threshold moves with the div edge (-8.4 ps with the deck's inv_2,
    # +7.9 ps with an inv_4 at tt), and the divider's own output rises in about
    # 50 ps, as fast as the inv_4 drives it, so the inv_4 stands in for it here.
    driver = re.compile(r"^(xdivdrv\s+div\s+divsrc\s+vdd\s+0\s+)sg13g2_inv_2\s*$", re.M)
    if len(driver.findall(circuit)) != 1:
        raise BenchError("bbpd.sp has no single inv_2 div driver to replace")
    circuit = driver.sub(r"\1sg13g2_inv_4", circuit)
    control = template("loop_bbpd.sp")
    text = control.splitlines()[0] + "\n" + circuit + "\n".join(control.splitlines()[1:]) + "\n"
    figures, _ = corner.run("bbpd", text, expect=("threshold_ps", "bracket_moved"))
    if figures["bracket_moved"] != 1:
        raise BenchError("the detector threshold lies outside -60 to 40 ps")
    return figures["threshold_ps"]


def measure_phase_response(corner, band, coarse, fine, width_ps):
    """Advance of p0 against the phase of one pulse of the real width, over the window."""
    text = fill_params(template("ring_phase.sp"), {
        "band": band, "coarse": coarse, "fine": fine, "phase_count": 0,
        "dense_count": PHASE_PULSES, "dense_from_ps": PHASE_FROM_PS,
        "dense_to_ps": PHASE_TO_PS, "width_ps": f"{width_ps:.1f}"})

    # At slow the deck's operating point did not converge with the divider's
    # dynamic nodes free, so they get the loop decks' legal state.
    if ".control" not in text:
        raise BenchError("ring_phase.sp has no .control block")
    text = text.replace(".control", DIVIDER_STATE.format(instance="xdiv") + ".control", 1)
    figures, folder = corner.run("phase", text, expect=("f_mhz",))
    table = np.genfromtxt(folder / "ring_phase.csv", delimiter=",", names=True)
    if table.size < 4:
        raise BenchError("ring_phase.csv holds fewer than four points")
    return figures, table["phase_deg"], table["shift_p0_ps"], table["tau_ps"]


def prepare(corner):
    """Codes, lag, start phase and delay code of the corner, from its block decks."""
    out = {}

    # band and coarse
    search = Search(corner)
    band, coarse, fine_guess, slope_mhz = find_band_coarse(search)

    # trim, pulse and detector
    delays, trim_lsb_ps, pulse = measure_pulsegen(corner)
    threshold_ps = measure_threshold(corner)

    # phase response to a pulse of the generator's own width
    phase_figures, phase_deg, shift_ps, tau_ps = measure_phase_response(
        corner, band, coarse, fine_guess, pulse["pulse_width_ps"])
    period_phase_ps = 1e6 / phase_figures["f_mhz"]

    # lag
    lag_wanted_ps = phase_figures.get("lag_ps")
    if lag_wanted_ps is None or not phase_figures.get("lag_found"):
        lag_wanted_ps = smallest_lag(phase_deg, shift_ps, period_phase_ps, branch=window_branch)
    lag = lag_codes(lag_wanted_ps, trim_lsb_ps)
    lag_ps = lag * trim_lsb_ps
    lock_phase_deg, lag_slope = lock_point(phase_deg, shift_ps, period_phase_ps, lag_ps,
                                           branch=window_branch)

    # Fine for eight periods of Tref + lag, on the loop's step limit. Two
    # points at most: the search's code and the code it predicts, since the
    # line through them places the lock code within a fraction of an LSB.
    target_ps = (TREF * 1e12 + lag_ps) / 8
    first = search.probe(band, coarse, fine_guess, LOOP_TMAX, 1e6 / TARGET_MHZ,
                         settle_ns=FINE_SETTLE_NS)
    step_guess = -1e6 / TARGET_MHZ ** 2 * slope_mhz
    other = math.floor(fine_guess + (target_ps - first["period_ps"]) / step_guess)
    if other == fine_guess:
        other = fine_guess + 4 if fine_guess + 4 <= 127 else fine_guess - 4
    if not 0 <= other <= 127:
        raise BenchError(f"the lock code lies near fine {other}, outside 0 to 127")
    points = {fine_guess: first,
              other: search.probe(band, coarse, other, LOOP_TMAX, target_ps,
                                  settle_ns=FINE_SETTLE_NS)}
    fine_real = fine_for_period([(code, f["period_ps"]) for code, f in points.items()],
                                target_ps)
    start = math.floor(fine_real)
    if not 0 <= start <= 127:
        raise BenchError(f"start fine code {start} outside 0 to 127")

    # figures at the start code, on the line through the two points
    codes = [float(code) for code in points]

    def at_start(name):
        slope, offset = np.polyfit(codes, [f[name] for f in points.values()], 1)
        return float(offset + slope * start), float(slope)

    period_ref_ps, period_slope_ps = at_start("period_ps")
    vbp_settled, vbp_lsb = at_start("vbp_v")
    vbn_settled, vbn_lsb = at_start("vbn_v")
    p0_to_div_ps, _ = at_start("p0_to_div_ps")

    # detector alignment
    edge_ps = divided_edge(pulse["pulse_width_ps"], lock_phase_deg, period_ref_ps,
                           lag_ps, p0_to_div_ps)
    # A divided edge outside the trim starts dly at the near rail, so that the
    # run still gives every figure, and the miss is printed.
    wanted_ps = edge_ps - threshold_ps
    low_ps, high_ps = min(delays.values()), max(delays.values())
    dly_miss_ps = max(low_ps - wanted_ps, 0.0) + max(wanted_ps - high_ps, 0.0)
    dly = int(round(trim_code(delays, min(max(wanted_ps, low_ps), high_ps))))
    if dly_miss_ps > 0:
        print(f"corner: the divided edge lies {dly_miss_ps:.1f} ps outside the trim, "
              f"dly starts at {dly}", file=sys.stderr)

    out.update(band=band, coarse=coarse, fine_lock=round(fine_real, 2), fine_start=start,
               start_period_ps=period_ref_ps, target_period_ps=target_ps,
               vbp_settled_v=vbp_settled, vbn_settled_v=vbn_settled,
               p0_to_div_ps=p0_to_div_ps, trim_lsb_ps=trim_lsb_ps,
               threshold_ps=threshold_ps, lag_wanted_ps=lag_wanted_ps, lag_codes=lag,
               lag_ps=lag_ps, lag_slope=lag_slope, lock_phase_deg=lock_phase_deg,
               dly_predicted=dly, dly_miss_ps=dly_miss_ps, inj_to_div_ps=edge_ps,
               pulse_width_ps=pulse["pulse_width_ps"])
    for name in ("lag_slope", "lag_tau_ps"):
        if name in phase_figures:
            out[f"phase_{name}"] = phase_figures[name]
    out.update(start_target_deg=lock_phase_deg - START_LATE_DEG,
               src_to_inj_centre_ps=pulse["src_to_inj_centre_ps"],
               vbp_lsb_v=vbp_lsb, vbn_lsb_v=vbn_lsb,
               period_fine_ref=start, period_ref_ps=period_ref_ps,
               period_slope_ps=period_slope_ps, phase_points=len(tau_ps))
    for k, (tau, shift) in enumerate(sorted(zip(tau_ps, shift_ps))):
        out[f"phase_tau_ps_{k}"] = float(tau)
        out[f"phase_shift_ps_{k}"] = float(shift)
    return out


# settling run

def ring_fit_text(plan, driver_ps):
    """ring_fit.svh for benches/behavioural/ring_div8.sv, from the plan of the run.

    The advance is the phase-response deck's, piecewise linear in tau. For a
    pulse later than the deck's window it falls to zero over 50 ps, and for
    one earlier it holds the window's last value.
    """
    count = int(plan["phase_points"])
    if count < 3:
        raise BenchError("the ring model needs three points of the phase response at least")
    points = sorted((plan[f"phase_tau_ps_{k}"], plan[f"phase_shift_ps_{k}"])
                    for k in range(count))
    taus = [tau for tau, _ in points]
    shifts = [shift for _, shift in points]
    if any(b <= a for a, b in zip(taus[:-1], taus[1:])):
        raise BenchError("the phase response has two pulses at one tau")
    start_tau = -plan["start_target_deg"] / 360 * plan["start_period_ps"]
    lines = [
        "// Generated by nemil.corner (two-run scheme of the loop bench) from the",
        "// ring decks of this run. Not a source file.",
        f"localparam real FINE_REF = {plan['period_fine_ref']:.6f};",
        f"localparam real PERIOD_REF_PS = {plan['period_ref_ps']:.6f};",
        f"localparam real PERIOD_SLOPE_PS = {plan['period_slope_ps']:.6f};",
        f"localparam real P0_TO_DIV_PS = {plan['p0_to_div_ps']:.6f};",
        f"localparam real DRIVER_RISE_PS = {driver_ps[0]:.6f};",
        f"localparam real DRIVER_FALL_PS = {driver_ps[1]:.6f};",
        f"localparam real REF_EDGE_PS = {SETTLE_TFIRST_NS * 1e3 + REF_HALF_RISE_PS:.6f};",
        f"localparam real TREF_PS = {TREF * 1e12:.6f};",
        f"localparam real CENTRE_DELAY_PS = {plan['src_to_inj_centre_ps']:.6f};",
        f"localparam real WIDTH_PS = {plan['pulse_width_ps']:.6f};",
        f"localparam real START_TAU_PS = {start_tau:.6f};",
        "function automatic real advance_ps(input real tau);",
        f"    if (tau <= {taus[0] - 50:.6f}) return 0.0;",
        f"    if (tau < {taus[0]:.6f}) return {shifts[0]:.6f} * (tau - {taus[0] - 50:.6f}) / 50.0;",
    ]
    for (t0, a0), (t1, a1) in zip(points[:-1], points[1:]):
        lines.append(f"    if (tau < {t1:.6f}) return {a0:.6f} + {a1 - a0:.6f} * (tau - {t0:.6f})"
                     f" / {t1 - t0:.6f};")
    lines += [f"    return {shifts[-1]:.6f};", "endfunction", ""]
    return "\n".join(lines)


def compile_settle_logic(corner, fit_text, key):
    """The controller with the behavioural ring and divider, compiled with this fit.

    Returns the bytes of the .vvp. d_cosim runs one Icarus simulation a
    process, so both go into one top, benches/behavioural/settle_top.sv.
    """
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise BenchError("iverilog is not installed")
    folder = corner.folder / key
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ring_fit.svh").write_text(fit_text)
    target = folder / "settle_top.vvp"
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [
        ROOT / "benches" / "behavioural" / "ring_div8.sv",
        ROOT / "benches" / "behavioural" / "settle_top.sv"]
    result = subprocess.run(
        [iverilog, "-g2012", "-Wall", "-I", str(folder), "-s", "settle_top", "-o", str(target),
         *map(str, sources)], capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        raise BenchError(f"the settling run's logic did not compile: {result.stderr.strip()}")
    return target.read_bytes()


def _replace_once(text, old, new):
    if text.count(old) != 1:
        raise BenchError(f"ctrl_cosim.inc: expected one {old.strip()!r}")
    return text.replace(old, new)


def settle_cosim_text():
    """settle_cosim.inc: ctrl_cosim.inc with inj in and the ring model's p0 and divsrc out."""
    text = (ROOT / "benches" / "ctrl_cosim.inc").read_text()
    text = _replace_once(text, 'sim_args=["$ROOT/build/rtl/nemil_ctrl.vvp"]',
                         'sim_args=["settle_top.vvp"]')
    text = _replace_once(text, ".subckt ctrl_cosim ", ".subckt settle_cosim ")
    text = _replace_once(text, ".ends ctrl_cosim", ".ends settle_cosim")
    text = _replace_once(text, "+ inj_en arm dcc_clk dcc_chop tracking\n+ params:",
                         "+ inj_en arm dcc_clk dcc_chop tracking inj divsrc\n+ params:")
    text = _replace_once(text, "+ %vd(preset_lag0 vss)]", "+ %vd(preset_lag0 vss) %vd(inj vss)]")
    text = _replace_once(text, "+ preset_lag1_d preset_lag0_d]\n+ ctrl_adc",
                         "+ preset_lag1_d preset_lag0_d inj_d]\n+ ctrl_adc")
    text = _replace_once(text, "+ preset_lag1_d preset_lag0_d]\n+ [band2_q",
                         "+ preset_lag1_d preset_lag0_d inj_d]\n+ [band2_q")
    # p0 stays digital: its edges every half ring cycle would cost analog steps
    text = _replace_once(text, "+ dcc_clk_q dcc_chop_q tracking_q]\n+ ctrl_logic",
                         "+ dcc_clk_q dcc_chop_q tracking_q p0_q div_q]\n+ ctrl_logic")
    text = _replace_once(text, ".ends settle_cosim", (
        "* ring model output: the divider's source edge (60 ps, inverted)\n"
        ".model ring_div_dac dac_bridge out_low={supply} out_high=0 out_undef={supply/2}"
        " t_rise=60p t_fall=60p\n"
        "adivsrc [div_q] [divsrc] ring_div_dac\n"
        ".ends settle_cosim"))
    return text.replace("$ROOT", str(ROOT))


def settle_time_ns(cycles):
    """End of a settling run of that many reference cycles, half a cycle after the edge."""
    return SETTLE_TFIRST_NS + (cycles + 0.5) * TREF * 1e9


def settle_cycles(waves):
    """Whole reference cycles in a settling record, as settle_time_ns counts them."""
    return int(math.floor((waves["time"][-1] * 1e9 - SETTLE_TFIRST_NS) / (TREF * 1e9) - 0.5 + 1e-6))


def settle_deck(plan, tstop_ns, tcheck_ns=None):
    tcheck_ns = tstop_ns + 1 if tcheck_ns is None else tcheck_ns
    return fill_params(template("loop_settle.sp"), {
        "band": plan["band"], "coarse": plan["coarse"], "fine": plan["fine_start"],
        "dly": plan["dly_predicted"], "lag": plan["lag_codes"], "trim": 16,
        "tfirst": f"{SETTLE_TFIRST_NS}n", "tstop": f"{tstop_ns:.3f}n", "tmax": SETTLE_TMAX,
        "tcheck": f"{tcheck_ns:.3f}n"})


def model_events(folder, vdd):
    """Pulse and div events of the ring model against the analog edges of the run.

    Returns the model's pulses as (time, tau, advance) in ps, the div events
    as (level, time) in ps, and the waves.
    """
    text = (folder / "run.log").read_text(errors="replace")
    pulses = np.array([[float(x) for x in line] for line in PULSE_LINE.findall(text)])
    divs = np.array([[float(x) for x in line] for line in DIV_LINE.findall(text)])
    waves = wv.read_wrdata(folder / "settle.txt", SETTLE_NAMES)
    return pulses.reshape(-1, 3), divs.reshape(-1, 2), waves


def div_delays(divs, waves, vdd, level):
    """Delay from each div event of the model to the given level (1 rising, 0 falling) to
    div's next crossing of that direction, in ps."""
    t = waves["time"]
    edges = wv.crossings(t, waves["div"], vdd / 2, "rise" if level else "fall")
    delays = []
    for event_level, time_ps in divs:
        if int(event_level) != level:
            continue
        later = edges[edges >= time_ps * 1e-12 - 50e-12]
        if later.size == 0:
            continue
        delays.append(later[0] * 1e12 - time_ps)
    return np.array(delays)


def measure_driver(corner, plan):
    """Delay from a div event of the ring model to div's 50 % crossing, in ps."""
    inc = settle_cosim_text()
    vvp = compile_settle_logic(corner, ring_fit_text(plan, (0.0, 0.0)),
                               "driver_logic")
    _, folder = corner.run("driver", settle_deck(plan, DRIVER_PROBE_NS),
                           files={"settle_top.vvp": vvp, "settle_cosim.inc": inc.encode()})
    _, divs, waves = model_events(folder, corner.vdd)
    result = []
    for level in (1, 0):
        # the first edge comes while the run leaves its operating point
        delays = div_delays(divs, waves, corner.vdd, level)[1:]
        if delays.size < 1:
            raise BenchError(f"driver: no settled {('falling', 'rising')[level]} div edge")
        if np.ptp(delays) > EVENT_TOLERANCE_PS:
            raise BenchError(f"driver: the div driver delay spreads {np.ptp(delays):.2f} ps")
        result.append(float(np.mean(delays)))
    return tuple(result)


def settle_run(corner, plan):
    """The settling run: behavioural ring and divider, the other blocks and the logic real."""
    out = {}
    driver_ps = measure_driver(corner, plan)
    inc = settle_cosim_text()
    vvp = compile_settle_logic(corner, ring_fit_text(plan, driver_ps), "settle_logic")
    tstop = settle_time_ns(SETTLE_CYCLES)

    # Once a gating period the run pauses, and every window that ended since
    # the last pause is judged. After the first locked one the run goes on for
    # SHARE_CYCLES, so that the share can be taken.
    lag = plan["lag_codes"]
    found = {}
    judged = [GATE * WINDOW]

    def locked_at(waves, cycles):
        return loopmeas.measure_loop(waves, corner.vdd, TREF, GATE, WINDOW,
                                     stop=settle_time_ns(cycles) * 1e-9, lag=lag)["locked"]

    def pause(folder):
        if found:
            return None
        waves = wv.read_wrdata(folder / "settle.txt", SETTLE_NAMES)
        cycles = settle_cycles(waves)
        for end in range(judged[0] + 1, cycles + 1):
            if locked_at(waves, end):
                found["cycle"] = end
                return settle_time_ns(min(end + SHARE_CYCLES, SETTLE_CYCLES)) * 1e-9
        judged[0] = cycles
        if cycles >= SETTLE_CYCLES:
            return None
        return settle_time_ns(min(cycles + GATE, SETTLE_CYCLES)) * 1e-9

    deck = settle_deck(plan, tstop, settle_time_ns(SETTLE_FIRST_CHECK))
    _, folder = corner.run("settle", deck, pause=pause,
                           files={"settle_top.vvp": vvp, "settle_cosim.inc": inc.encode()})
    pulses, divs, waves = model_events(folder, corner.vdd)
    cycles = settle_cycles(waves)
    lock_cycle = found.get("cycle", cycles)
    stop = settle_time_ns(lock_cycle) * 1e-9
    out.update(settle_cycles=cycles, settle_lock_cycle=found.get("cycle", -1))

    # the model's events against the analog edges
    errors = np.concatenate([div_delays(divs, waves, corner.vdd, 1)[1:] - driver_ps[0],
                             div_delays(divs, waves, corner.vdd, 0)[1:] - driver_ps[1]])
    t = waves["time"]
    rises = wv.crossings(t, waves["inj"], corner.vdd / 2, "rise")
    falls = wv.crossings(t, waves["inj"], corner.vdd / 2, "fall")
    if pulses.shape[0] == 0 or errors.size == 0 or rises.size == 0:
        raise BenchError("settle: the ring model saw no pulse or gave no div edge")
    ends = falls[np.clip(np.searchsorted(falls, rises), 0, falls.size - 1)]
    centres = 0.5 * (rises + ends) * 1e12
    model_centres = pulses[:, 0] + 0.5 * plan["pulse_width_ps"]
    misses = np.array([m - centres[np.argmin(np.abs(centres - m))] for m in model_centres])
    out.update(driver_rise_ps=driver_ps[0], driver_fall_ps=driver_ps[1],
               settle_div_error_ps=float(np.max(np.abs(errors))),
               settle_inj_error_ps=float(np.max(np.abs(misses))))
    if max(out["settle_div_error_ps"], out["settle_inj_error_ps"]) > EVENT_TOLERANCE_PS:
        raise BenchError("settle: the ring model's events miss the analog edges by "
                         f"{out['settle_div_error_ps']:.2f} ps (div) and "
                         f"{out['settle_inj_error_ps']:.2f} ps (inj centre)")

    # lock over the four gating periods before the first locked edge, or the
    # last four when none was
    lock = loopmeas.measure_loop(waves, corner.vdd, TREF, GATE, WINDOW, stop=stop, lag=lag)
    for name in ("locked", "phase_offset_ps", "phase_worst_ps", "fine", "fine_mean", "dly", "fine_span",
                 "dly_span", "gated_early", "gated_late", "injected_early", "injected_late"):
        out[f"settle_{name}"] = lock[name]

    # How steady the lock is: the share of the windows ending at each of the
    # SHARE_CYCLES reference edges after it (the last ones, when not locked).
    first = lock_cycle + 1 if "cycle" in found else cycles - SHARE_CYCLES + 1
    ends = [end for end in range(first, first + SHARE_CYCLES) if end <= cycles]
    out["settle_locked_share"] = float(np.mean([locked_at(waves, end) for end in ends]))

    # the lock point: pulses in the window, and those outside the measured response
    window = pulses[(pulses[:, 0] * 1e-12 >= stop - GATE * WINDOW * TREF)
                    & (pulses[:, 0] * 1e-12 <= stop)]
    if window.shape[0] == 0:
        raise BenchError("settle: no pulse in the lock window, so no lock phase")
    taus = [plan[f"phase_tau_ps_{k}"] for k in range(int(plan["phase_points"]))]
    outside = (pulses[:, 1] < min(taus)) | (pulses[:, 1] > max(taus))
    period = plan["period_ref_ps"] + plan["period_slope_ps"] * (lock["fine"] - plan["period_fine_ref"])
    out.update(settle_lock_tau_ps=float(np.mean(window[:, 1])),
               settle_lock_advance_ps=float(np.mean(window[:, 2])),
               settle_pulses_outside=int(np.sum(outside)),
               settle_lock_phase_deg=float(-np.mean(window[:, 1]) / period * 360))
    return out


def correction_sign(lock, stop, waves, vdd, lag):
    """Whether the alignment loop corrected in the sign that its samples asked for.

    Over the held window the injected samples either show both signs (the
    alignment dithers about the threshold), or every move of the alignment
    code in the window follows the detector: up after late samples, down after
    early ones, with at least one move. A decision is captured on a falling
    edge of ref_clk and moves the integrator at the next rising edge, and the
    trim register presents the move on the falling edge after that, so a move
    seen at a rising edge is paired with the detector output at the second
    falling edge before it.
    """
    if lock["injected_early"] > 0 and lock["injected_late"] > 0:
        return True
    t = waves["time"]
    rises = wv.crossings(t, waves["ref_clk"], vdd / 2, "rise")
    falls = wv.crossings(t, waves["ref_clk"], vdd / 2, "fall")
    clock = rises[(rises >= stop - HELD_GATES * GATE * TREF) & (rises <= stop)]
    inj = wv.crossings(t, waves["inj"], vdd / 2, "rise")
    dly = loopmeas.decode(waves, loopmeas.DLY, clock, vdd)
    gated = np.array([inj.size == 0 or np.min(np.abs(inj - c)) > TREF / 4 for c in clock])
    base = dly - lag * gated
    right = wrong = 0
    for k in range(1, clock.size):
        move = int(base[k]) - int(base[k - 1])
        before = falls[falls < clock[k]][-2:]
        if move == 0 or before.size < 2:
            continue
        early = wv.sample(t, waves["early"], before[:1]) > vdd / 2
        if (move < 0) == bool(early[0]):
            right += 1
        else:
            wrong += 1
    return right > 0 and wrong == 0


def transistor_fine(settled):
    """Preset fine of the transistor run, from the settling run's mean fine over its window.

    The controller starts its tracking accumulator half an LSB above the
    preset, and fine steps between two codes around it, so the preset is the
    code below the settled mean.
    """
    return int(np.floor(settled["settle_fine_mean"]))


def closed_loop(corner, plan, settled):
    """The whole transistor loop started in lock from the settling run, and its figures."""
    out = {}
    fine = transistor_fine(settled)
    out["fine_preset"] = fine
    # The first edge comes at most a ring period after tprobe + 0.5 ns, and
    # the last recovery cycle needs its out0, ref_pd and div edges.
    tstop = PROBE_NS + (STEPS + RECOVERY_CYCLES - 1) * TREF * 1e9 + MARGIN_NS
    deck = fill_params(template("loop.sp"), {
        "band": plan["band"], "coarse": plan["coarse"], "fine": fine,
        "dly": settled["settle_dly"], "lag": plan["lag_codes"], "trim": 16,
        "steps": STEPS, "step": f"{STEP_PS}p", "tstop": f"{tstop:.3f}n", "tmax": LOOP_TMAX,
        "tprobe": f"{PROBE_NS}n", "period": f"{plan['start_period_ps']:.3f}p",
        "phase": f"{settled['settle_lock_phase_deg'] / 360:.5f}",
        "dinj": f"{plan['src_to_inj_centre_ps']:.2f}p"})
    figures, folder = corner.run("loop", deck, cosim=True, controller="nemil_ctrl_tracking.vvp",
                                 expect=("tfirst_ns", "tstep_ns", "vbp_first_v", "vbn_first_v",
                                         "ring_period_ps"))
    waves = wv.read_wrdata(folder / "loop.txt", loopmeas.LOOP_NAMES)
    lag = plan["lag_codes"]

    # start
    out.update(start_phase_deg=loopmeas.first_pulse_phase(waves, corner.vdd),
               vbp_first_v=figures["vbp_first_v"], vbn_first_v=figures["vbn_first_v"])
    # The settled bias was probed at fine_start, so it moves by one LSB step a code to the run's fine.
    codes_off = fine - plan["fine_start"]
    for bias in ("vbp", "vbn"):
        lsb = plan[f"{bias}_lsb_v"]
        if lsb != 0:
            expected = plan[f"{bias}_settled_v"] + lsb * codes_off
            out[f"{bias}_first_lsb"] = (figures[f"{bias}_first_v"] - expected) / lsb

    # held window before the step: codes, injected signs, phase and count
    step_time = figures["tstep_ns"] * 1e-9
    stop = step_time - TREF / 4
    lock = loopmeas.measure_loop(waves, corner.vdd, TREF, GATE, HELD_GATES, stop=stop, lag=lag)
    count = loopmeas.count_check(waves, corner.vdd, stop - HELD_CYCLES * TREF, stop)
    out.update(lock)
    out.update(count)
    count_right = (count["ring_per_ref_min"] == count["ring_per_ref_max"] == 8
                   and count["div_per_ref_min"] == count["div_per_ref_max"] == 1)
    correction = correction_sign(lock, stop, waves, corner.vdd, lag)
    held = bool(lock["lock_codes"] and lock["lock_phase"] and count_right and correction)
    out.update(held=int(held), count_right=int(count_right), correction_right=int(correction))
    out["locked"] = int(held and settled["settle_locked"])

    # Offset and jitter are figures of a locked loop, so an unlocked run prints them
    # under other names and the rows that read them get no value.
    if not out["locked"]:
        out["offset_unlocked_ps"] = out.pop("static_phase_error_ps")
        out["dj_pp_unlocked_ps"] = out.pop("dj_pp_ps")
    rows = loopmeas.step_recovery(waves, corner.vdd, TREF, step_time, RECOVERY_CYCLES,
                                  HELD_CYCLES)
    loopmeas.write_step_csv(corner.folder / "loop_step.csv", rows)
    out["step_first_out0_ps"] = rows[0]["out0_ps"]
    out["step_last_out0_ps"] = rows[-1]["out0_ps"]

    return out


INTEGER_PLAN = ("band", "coarse", "fine_start", "lag_codes", "dly_predicted", "phase_points")
NEEDED_PLAN = (*INTEGER_PLAN, "period_fine_ref", "period_ref_ps", "period_slope_ps")


def read_plan(path, changes=()):
    """A plan written by an earlier run, with NAME=VALUE changes applied."""
    figures = parse_figures(Path(path).read_text())
    for change in changes:
        name, _, value = change.partition("=")
        if name not in figures:
            raise BenchError(f"the plan has no {name!r}")
        figures[name] = float(value)
    missing = [name for name in NEEDED_PLAN if name not in figures]
    if missing:
        raise BenchError(f"the plan lacks {', '.join(missing)}")
    for name in INTEGER_PLAN:
        figures[name] = int(round(figures[name]))
    lacking = [f"{kind}_{k}" for k in range(figures["phase_points"])
               for kind in ("phase_tau_ps", "phase_shift_ps") if f"{kind}_{k}" not in figures]
    if lacking:
        raise BenchError(f"the plan lacks {', '.join(lacking)}")
    return figures


def cpu_figures(corner):
    figures = {f"cpu_{group}_s": corner.cpu.get(group, 0.0)
               for group in ("codes", "phase", "pulsegen", "bbpd", "driver", "settle", "loop")}
    figures["cpu_s"] = sum(corner.cpu.values())
    return figures


def run_loop(args, corner):
    # A hand run may start from the plan of an earlier run, to repeat the closed deck only.
    if args.plan:
        figures = read_plan(args.plan, args.set or ())
    else:
        figures = prepare(corner)
    (corner.folder / "plan.txt").write_text(
        "".join(f"{name} = {_format(value)}\n" for name, value in figures.items()))
    settled = settle_run(corner, figures)
    figures.update(settled)
    if args.settle_only:
        return figures
    figures.update(closed_loop(corner, figures, settled))
    figures.update(cpu_figures(corner))
    return figures


def _format(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{float(value):.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nemil.corner",
                                     description="Block decks and the closed loop at one corner.")
    parser.add_argument("--loop", action="store_true", help="run the closed transistor loop")
    parser.add_argument("--corner", choices=sorted(HAND_CORNERS),
                        help="corner of a hand run outside the sign-off tool")
    parser.add_argument("--dir", help="run folder of a hand run")
    parser.add_argument("--plan", help="plan.txt of an earlier hand run, skipping the block decks")
    parser.add_argument("--set", action="append", metavar="NAME=VALUE",
                        help="change one entry of the plan given by --plan")
    parser.add_argument("--settle-only", action="store_true",
                        help="stop after the settling run (hand runs)")
    args = parser.parse_args(argv)
    if args.settle_only and os.environ.get("SIGNOFF_HEADER"):
        parser.error("--settle-only is for hand runs only")
    if args.set and not args.plan:
        parser.error("--set needs --plan")
    if args.plan and os.environ.get("SIGNOFF_HEADER"):
        parser.error("--plan is for hand runs only")
    if not args.loop:
        parser.error("nothing to run: give --loop")
    corner = None
    try:
        corner = corner_from_environment(args)
        figures = run_loop(args, corner)
    except (BenchError, OSError, ValueError) as error:
        print(f"corner: {error}", file=sys.stderr)
        # The cost so far still goes to the log, for the CPU table.
        if corner is not None:
            for name, value in cpu_figures(corner).items():
                print(f"{name} = {_format(value)}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {_format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
