"""Command bench of the corner: block decks, then the closed transistor loop."""

import argparse
import os
import sys

import numpy as np

from nemil import model
from nemil.deck import HAND_CORNERS, BenchError, corner_from_environment
from nemil.plan import prepare, read_plan
from nemil.settle import settle_run
from nemil.transistor import closed_loop


def cpu_figures(corner):
    figures = {f"cpu_{group}_s": corner.cpu.get(group, 0.0)
               for group in ("codes", "pulsegen", "bbpd", "response", "driver", "settle", "loop",
                             "model")}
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
    figures.update(model_step(corner, figures))
    figures.update(cpu_figures(corner))
    return figures


def model_step(corner, plan):
    """The model's recovery from the transistor run's reference step, and their difference."""
    transistor = model.read_step_rows(corner.folder / "loop_step.csv")
    rows, cpu = model.step_case(plan, corner.folder / "model")
    corner.cpu["model"] = corner.cpu.get("model", 0.0) + cpu
    model.write_rows(corner.folder / "model_step.csv", rows)
    return {"model_error_pct": model.model_error_pct(rows, transistor),
            "model_last_out0_ps": rows[-1]["out0_ps"]}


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
