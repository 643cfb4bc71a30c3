"""CPU time of every simulated bench run of the last sign-off, by bench and corner."""
import re
import sys
from pathlib import Path

ANALYSIS = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")
COMMAND = re.compile(r"^(cpu(?:_[a-z0-9]+)?_s) = ([0-9.eE+-]+)\s*$", re.M)


def main(argv):
    top = Path(argv[1] if len(argv) > 1 else "build/signoff")
    runs = sorted({log.parent for pattern in ("*/spec/*/*/run.log", "*/spec/*/*/command.log")
                   for log in top.glob(pattern)})
    if not runs:
        print(f"cputable: no bench run logs under {top}", file=sys.stderr)
        return 1
    missing = 0
    print(f"{'configuration':14} {'bench':8} {'corner':8} {'deck':10} {'cpu_s':>8}")
    for run in runs:
        corner = run.name
        bench = run.parent.name
        config = run.parent.parent.parent.name

        # A command bench prints its own CPU time a deck, a deck bench has ngspice's.
        rows = []
        if (run / "command.log").exists():
            found = COMMAND.findall((run / "command.log").read_text(errors="replace"))
            rows = [(name[4:-2] or "all", float(value)) for name, value in found]
        elif (run / "run.log").exists():
            # A deck that re-parses its circuit (reset) restarts ngspice's analysis time, so
            # it prints the time of each part before the reset and once at its end.
            found = ANALYSIS.findall((run / "run.log").read_text(errors="replace"))
            rows = [("all", sum(float(value) for value in found))] if found else []
        if not rows:
            print(f"{config:14} {bench:8} {corner:8} {'all':10} {'none':>8}")
            missing += 1
        for deck, value in rows:
            print(f"{config:14} {bench:8} {corner:8} {deck:10} {value:8.1f}")
    if missing:
        print(f"cputable: {missing} run logs hold no CPU time", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
