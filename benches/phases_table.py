"""Markdown table of the phases bench's mismatch samples, from the run logs of a signoff sim folder."""
import re
import sys
from pathlib import Path

VALUE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)
ANALYSIS = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")
COLUMNS = ["spacing_error_deg", "ring_spacing_error_deg", "spacing_error_cycle_deg", "lag_ps",
           "f_locked_mhz", "pulse_step_deg"]


def row(log):
    text = log.read_text(errors="replace")
    values = dict(VALUE.findall(text))
    cpu = ANALYSIS.findall(text)
    cpu = f"{float(cpu[-1]):.0f}" if cpu else "none"
    sample = log.parent.name.rsplit("_", 1)[-1]
    if "spacing_error_deg" not in values:
        why = "not locked" if values.get("locked") == "0" else "no figure"
        return [sample, why] + [""] * len(COLUMNS) + [values.get("search_runs", ""), cpu]
    codes = ", ".join(str(int(float(values[name]))) for name in ("code_band", "code_coarse", "code_fine"))
    figures = [f"{float(values[name]):.3f}" if name == "f_locked_mhz" else f"{float(values[name]):.2f}"
               for name in COLUMNS]
    return [sample] + figures + [codes, values["search_runs"], cpu]


def main(argv):
    folders = [Path(name) for name in argv[1:]] or [Path("build/signoff/nemil.sim.phases")]
    logs = sorted((log for folder in folders for log in folder.glob("spec/phases/*_sample_*/run.log")),
                  key=lambda log: (log.parent.name.rsplit("_", 2)[0], int(log.parent.name.rsplit("_", 1)[-1])))
    if not logs:
        print("phases_table: no run logs of the phases bench", file=sys.stderr)
        return 1
    corner = None
    for log in logs:
        name = log.parent.name.rsplit("_", 2)[0]
        if name != corner:
            corner = name
            print(f"\n{corner}\n")
            print("| Sample | " + " | ".join(COLUMNS) + " | Band, coarse, fine | search_runs | CPU s |")
            print("|---" * (len(COLUMNS) + 4) + "|")
        print("| " + " | ".join(row(log)) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
