"""Lock transient of the closed-loop bench: codes and detector phase at each reference edge."""
import argparse
import sys

import numpy as np

from nemil import loopmeas
from nemil import waves as wv


def lock_transient(waves, vdd):
    """Times and values of fine, dly and div - ref_pd at each ref_pd rising edge."""
    t = waves["time"]
    half = vdd / 2
    reference = wv.crossings(t, waves["ref_pd"], half, "rise")
    divided = wv.crossings(t, waves["div"], half, "rise")
    if reference.size < 2 or divided.size < 2:
        raise wv.WaveFormatError("too few ref_pd or div edges to plot")
    index = np.clip(np.searchsorted(divided, reference), 1, divided.size - 1)
    nearest = np.where(np.abs(divided[index] - reference) < np.abs(divided[index - 1] - reference),
                       divided[index], divided[index - 1])
    clock = wv.crossings(t, waves["ref_clk"], half, "rise")
    fine = loopmeas.decode(waves, loopmeas.FINE, clock, vdd)
    dly = loopmeas.decode(waves, loopmeas.DLY, clock, vdd)
    return reference, (nearest - reference), clock, fine, dly


def plot(waves, vdd, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    reference, phase, clock, fine, dly = lock_transient(waves, vdd)
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 6.0), sharex=True)
    axes[0].step(clock * 1e6, fine, where="post")
    axes[0].set_ylabel("fine code")
    axes[1].step(clock * 1e6, dly, where="post", color="tab:orange")
    axes[1].set_ylabel("dly code")
    axes[2].plot(reference * 1e6, phase * 1e12, ".", markersize=3, color="tab:green")
    axes[2].axhline(0, color="grey", linewidth=0.5)
    axes[2].set_ylabel("div - ref_pd (ps)")
    axes[2].set_xlabel("time (us)")
    axes[0].set_title("NEMIL closed loop, lock transient")
    figure.tight_layout()
    figure.savefig(png, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nemil.loopplot",
                                     description="Plot the lock transient of a loop run.")
    parser.add_argument("file")
    parser.add_argument("png")
    parser.add_argument("--vdd", type=float, default=1.2)
    args = parser.parse_args(argv)
    try:
        waves = wv.read_wrdata(args.file, list(loopmeas.LOOP_NAMES))
        plot(waves, args.vdd, args.png)
    except (OSError, ValueError) as error:
        print(f"loopplot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
