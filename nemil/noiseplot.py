"""Plot of the free-running ring's phase noise by source group."""

import argparse
import sys

import numpy as np

from nemil.noise import GROUP_TITLES, GROUPS

COLUMNS = ("offset_hz", *(f"{group}_dbc" for group in GROUPS), "total_dbc")
FLOOR_DBC = -200


def read_levels(path):
    """phase_noise.csv of a noise run, as the result dict the plot takes."""
    try:
        table = np.genfromtxt(path, delimiter=",", names=True, dtype=float, invalid_raise=True)
    except FileNotFoundError:
        raise FileNotFoundError(f"{path}: no such phase noise table") from None
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if table.dtype.names is None or set(table.dtype.names) != set(COLUMNS):
        raise ValueError(f"{path}: header must name {', '.join(COLUMNS)}")
    table = np.atleast_1d(table)
    if table.size < 2 or np.any(~np.isfinite(np.column_stack([table[c] for c in COLUMNS]))):
        raise ValueError(f"{path}: fewer than two rows or non-numeric entries")
    return {"offsets_hz": table["offset_hz"], "total_dbc": table["total_dbc"],
            "dbc": {group: table[f"{group}_dbc"] for group in GROUPS}}


def plot(result, corner, origin, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    offsets = np.asarray(result["offsets_hz"])
    total = np.asarray(result["total_dbc"])
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for group in GROUPS:
        level = np.asarray(result["dbc"][group])
        if np.all(level < FLOOR_DBC):
            continue
        axes.semilogx(offsets, level, label=GROUP_TITLES[group])
    axes.semilogx(offsets, total, color="black", linewidth=1.5, linestyle="--", label="total")
    axes.set_ylim(max(FLOOR_DBC, total.min() - 60), total.max() + 10)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Free-running ring phase noise by source, {corner} (schematic)")
    axes.text(0.01, 0.01, "Estimate from simulated sensitivities and device noise.\n" + origin,
              transform=axes.transAxes, fontsize="small", va="bottom")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize="small", loc="upper right")
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nemil.noiseplot",
                                     description="Plot phase_noise.csv of a noise run to a PNG.")
    parser.add_argument("csv")
    parser.add_argument("png")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--origin", required=True, help="where Gamma came from, for the plot")
    args = parser.parse_args(argv)
    try:
        plot(read_levels(args.csv), args.corner, args.origin, args.png)
    except (OSError, ValueError) as error:
        print(f"noiseplot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
