"""Lock transient of the closed-loop bench: codes and detector phase at each reference edge."""
import argparse
import sys

import numpy as np

from nemil import loopmeas
from nemil import waves as wv

MEAN_CYCLES = 8
PHASE_RANGE_PS = 60.0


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
    axes[0].step(clock * 1e6, fine, where="post", linewidth=0.5, color="tab:blue", label="code")
    # fine steps between two codes every cycle, so its mean over a gating period is drawn too
    if fine.size >= MEAN_CYCLES:
        mean = np.convolve(fine, np.ones(MEAN_CYCLES) / MEAN_CYCLES, mode="valid")
        axes[0].plot(clock[MEAN_CYCLES - 1:] * 1e6, mean, color="black", linewidth=1.2,
                     label=f"mean over {MEAN_CYCLES} cycles")
        axes[0].legend(loc="lower right", fontsize="small")
    axes[0].set_ylabel("fine code")
    axes[1].step(clock * 1e6, dly, where="post", color="tab:orange")
    axes[1].set_ylabel("dly code, lag on gated edges")
    axes[2].plot(reference * 1e6, phase * 1e12, ".", markersize=3, color="tab:green")
    axes[2].axhline(0, color="grey", linewidth=0.5)
    # The edges before the divider's restart lie nanoseconds off and would hide the lock.
    outside = int(np.sum(np.abs(phase) * 1e12 > PHASE_RANGE_PS))
    axes[2].set_ylim(-PHASE_RANGE_PS, PHASE_RANGE_PS)
    if outside:
        axes[2].text(0.99, 0.05, f"{outside} edges beyond ±{PHASE_RANGE_PS:.0f} ps not shown",
                     transform=axes[2].transAxes, ha="right", fontsize="small")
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
    parser.add_argument("--settle", action="store_true",
                        help="the file is the settling run's settle.txt")
    args = parser.parse_args(argv)
    names = loopmeas.SETTLE_NAMES if args.settle else loopmeas.LOOP_NAMES
    try:
        waves = wv.read_wrdata(args.file, list(names))
        plot(waves, args.vdd, args.png)
    except (OSError, ValueError) as error:
        print(f"loopplot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
