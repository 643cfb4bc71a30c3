"""Delay per sigma of each mismatch draw of one outbuf device, from outbuf_share.sh runs."""
import math
import re
import sys
from pathlib import Path

import numpy as np

# kit mismatch parameters (sg13g2_moslv_mismatch.lib)
THRESHOLD = {"n": 0.0039, "p": 0.0022}  # V um
MOBILITY = {"n": 0.005, "p": 0.0033}  # um
WIDTH = 4e-9
LENGTH = 2e-9

DEVICE = re.compile(r"^(x\w+) \S+ \S+ \S+ \S+ sg13_lv_([np])mos w=(\S+)u l=(\S+)u", re.M)
BUFFER = re.compile(r"^buffer \d+ rise (\S+) fall (\S+)", re.M)
DRAW = re.compile(r"delvto\s+(\S+)\s+factuo\s+(\S+)\s+w\s+(\S+)\s+l\s+(\S+)")


def fit(device, runs):
    # draws in units of their own sigma, then a linear fit of each edge's delay
    rows, rise, fall = [], [], []
    for run in runs:
        cell = {name: (kind, float(w) * 1e-6, float(l) * 1e-6)
                for name, kind, w, l in DEVICE.findall((run / "outbuf.spice").read_text())}
        kind, width, length = cell[device]
        area = width * length * 1e12
        log = (run / "run.log").read_text(errors="replace")
        delays = BUFFER.findall(log)
        draws = DRAW.findall(log)
        if len(delays) != 16 or len(draws) != 16:
            raise SystemExit(f"outbuf_sens: {run} holds {len(delays)} delays and {len(draws)} draws, not 16")
        for (r, f), (vt, u, w, l) in zip(delays, draws):
            rows.append([float(vt) / (THRESHOLD[kind] / math.sqrt(area)),
                         (float(u) - 1) / (MOBILITY[kind] / math.sqrt(area)),
                         (float(w) - width) / WIDTH,
                         (float(l) - length) / LENGTH, 1.0])
            rise.append(float(r))
            fall.append(float(f))
    x = np.array(rows)
    print(f"{device}: {len(rows)} buffers, ps per sigma of threshold, mobility, width, length, and their root sum of squares")
    for edge, y in (("rise", np.array(rise)), ("fall", np.array(fall))):
        c, *_ = np.linalg.lstsq(x, y, rcond=None)
        residual = float(np.std(y - x @ c))
        total = math.sqrt(sum(v * v for v in c[:4]))
        print(f"  {edge}: {c[0]:6.2f} {c[1]:6.2f} {c[2]:6.2f} {c[3]:6.2f}   total {total:5.2f}   residual {residual:.2f}")


def main(argv):
    if len(argv) < 3:
        print("usage: outbuf_sens.py DEVICE RUNDIR...", file=sys.stderr)
        return 2
    fit(argv[1], [Path(p) for p in argv[2:]])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
