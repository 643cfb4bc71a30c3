"""Decks at one corner: composed with the corner's models and cells, run, and read."""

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

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("ring", "pulsegen", "div8", "bbpd", "idac", "outbuf", "dccdet")

FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = ([-+0-9.eE]+|nan|inf)\s*$", re.M)
FAILED_MEASURE = re.compile(r"^\s*meas\S* .* failed!", re.M | re.I)


class BenchError(RuntimeError):
    pass



def parse_figures(text):
    """Every `name = number` line of a log, the last value of a name winning."""
    figures = {}
    for name, value in FIGURE.findall(text):
        figures[name] = float(value)
    return figures


def format_figure(value):
    """A figure as the benches print it: integers whole, the rest to six digits."""
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{float(value):.6g}"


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


def with_circuit(control, circuit):
    """The control deck with a block's circuit put in after its title line."""
    lines = control.splitlines()
    return lines[0] + "\n" + circuit + "\n".join(lines[1:]) + "\n"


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
