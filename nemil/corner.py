"""Command bench of the corner: block decks and the model, or with --loop the closed transistor loop."""

import argparse
import math
import os
import sys

import numpy as np

from nemil import isf, kicks, model, noise
from nemil.noiseplot import plot
from nemil.deck import HAND_CORNERS, BenchError, corner_from_environment, format_figure
from nemil.loopmeas import write_step_csv
from nemil.plan import TREF, prepare, read_plan
from nemil.settle import settle_run
from nemil.transistor import carry_loop, closed_loop


def cpu_figures(corner):
    figures = {f"cpu_{group}_s": corner.cpu.get(group, 0.0)
               for group in ("codes", "pulsegen", "bbpd", "response", "kicks", "switch",
                             "node", "noise", "driver", "settle", "loop", "carry", "model")}
    figures["cpu_s"] = sum(corner.cpu.values())
    return figures


def run_loop(args, corner):
    # A hand run may start from the plan of an earlier run, to repeat the closed deck only.
    if args.plan:
        figures = read_plan(args.plan, args.set or ())
    else:
        figures = prepare(corner)
    write_plan(corner, figures)
    settled = settle_run(corner, figures)
    figures.update(settled)
    if args.settle_only:
        return figures
    figures.update(closed_loop(corner, figures, settled))
    figures.update(model_step(corner, figures))
    if corner.name in (args.carry_corner or ()):
        figures.update(carry_loop(corner, figures, settled))
    figures.update(cpu_figures(corner))
    return figures


def run_model(corner):
    """Block decks, ISF, device noise and the edge model at the corner: the model bench."""
    plan = prepare(corner)
    write_plan(corner, plan)
    out = {}

    # impulse sensitivity and switch charge at the 600 MHz code
    table = kicks.measure(corner, plan["band"], plan["coarse"], plan["fine_start"],
                          plan["pulse_width_ps"], plan["start_period_ps"])
    qmax = table["qmax_c"]
    theta = table["theta_rad"][:kicks.KICKS]
    gamma = kicks.gamma(table, qmax, kicks.KICKS)
    ctilde = isf.fourier(theta, gamma, kmax=3)
    for k, value in enumerate(ctilde):
        out[f"ctilde{k}_abs"] = abs(value)
    out.update(gamma_rms=isf.gamma_rms(theta, gamma), qmax_fc=qmax * 1e15,
               halving_error_pct=table["halving_error_pct"], tap_error_pct=table["tap_error_pct"])
    charge = kicks.periodic(theta, table["switch_theta_rad"], table["switch_q_c"])
    out["lock_range_pct"] = isf.lock_range_pct(theta, gamma, charge, qmax)

    # device noise along the cycle and the free ring's phase noise
    # the kick deck's last whole free cycle before its first kick gives the bias points
    run = noise.measure(corner, plan, wave=corner.folder / "kicks" / "isf_kicks.txt",
                        names=kicks.WAVES, before=table["free_fall_s"] + 1.5 * table["period_s"])
    result = noise.phase_noise(theta, gamma, qmax, run.points.theta, run.sources,
                               1 / run.points.period)
    noise.write_levels(corner.folder / "phase_noise.csv", result)
    for group in noise.GROUPS:
        out[f"l1mhz_{group}_dbc"] = noise.level_at(result, 1e6, group)
    out["l1mhz_dbc"] = noise.level_at(result, 1e6)
    ring_noise = model.Noise(**noise.model_noise(result))
    out.update(white_period_jitter_ps=ring_noise.white_ps, flicker_h=ring_noise.flicker_h)

    # The switch moves its charge over the pulse, so its rate is taken as even across it.
    width_rad = 2 * math.pi * table["switch_width_s"] / (plan["start_period_ps"] * 1e-12)
    injection = model.IsfInjection(theta, gamma, -charge / width_rad, qmax,
                                   plan["start_period_ps"], plan["pulse_width_ps"],
                                   model.WindowInjection.from_plan(plan))

    # edge model, and the output jitter from the free ring's noise and the injection's recovery
    figures = model.model_figures(plan, corner.folder / "model", ring_noise, injection=injection)
    corner.cpu["model"] = figures["cpu_model_s"]
    out.update(figures)
    rows = model.read_step_rows(corner.folder / "model" / "model_step.csv")
    decay = model.recovery_decay(rows)
    offsets = np.geomspace(noise.OFFSETS_HZ[0], noise.OFFSETS_HZ[-1], 201)
    f0 = 1 / run.points.period
    reference = model.Noise().ref_ps

    def jitter(groups):
        terms = [term for group in groups for term in result["terms"][group]]
        level = noise.level_terms(terms, offsets, qmax)
        return model.injected_jitter_ps(offsets, level, f0, decay, 1 / TREF, ref_ps=reference)

    out.update(recovery_decay=decay, rj_rms_ps=jitter(noise.GROUPS),
               rj_without_bias_ps=jitter([group for group in noise.GROUPS if group != "bias"]))
    plot(result, corner.name, f"Gamma from {kicks.KICKS} kicks, qmax = {qmax * 1e15:.4g} fC",
         corner.folder / "phase_noise.png")
    return out


def write_plan(corner, figures):
    (corner.folder / "plan.txt").write_text(
        "".join(f"{name} = {format_figure(value)}\n" for name, value in figures.items()))


def model_step(corner, plan):
    """The model's recovery from the transistor run's reference step, and their difference."""
    transistor = model.read_step_rows(corner.folder / "loop_step.csv")
    # The frequency loop runs from the start in both, so both start from the same codes.
    presets = {"preset_fine": int(plan["fine_preset"]), "preset_dly": int(plan["settle_dly"])}
    rows, cpu = model.step_case(plan, corner.folder / "model", presets=presets)
    corner.cpu["model"] = corner.cpu.get("model", 0.0) + cpu
    write_step_csv(corner.folder / "model_step.csv", rows)
    return {"model_error_pct": model.model_error_pct(rows, transistor),
            "model_last_out0_ps": rows[-1]["out0_ps"]}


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
    parser.add_argument("--carry-corner", action="append", metavar="CORNER",
                        help="corner at which the loop also runs with fine dithering across "
                             "a carry (repeatable)")
    parser.add_argument("--settle-only", action="store_true",
                        help="stop after the settling run (hand runs)")
    args = parser.parse_args(argv)
    if args.settle_only and os.environ.get("SIGNOFF_HEADER"):
        parser.error("--settle-only is for hand runs only")
    if args.set and not args.plan:
        parser.error("--set needs --plan")
    if args.plan and os.environ.get("SIGNOFF_HEADER"):
        parser.error("--plan is for hand runs only")
    if (args.plan or args.settle_only or args.carry_corner) and not args.loop:
        parser.error("--plan, --settle-only and --carry-corner belong to --loop")
    corner = None
    try:
        corner = corner_from_environment(args)
        if args.loop:
            figures = run_loop(args, corner)
        else:
            figures = run_model(corner)
            figures.update(cpu_figures(corner))
    except (BenchError, OSError, ValueError) as error:
        print(f"corner: {error}", file=sys.stderr)
        # The cost so far still goes to the log, for the CPU table.
        if corner is not None:
            for name, value in cpu_figures(corner).items():
                print(f"{name} = {format_figure(value)}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {format_figure(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
