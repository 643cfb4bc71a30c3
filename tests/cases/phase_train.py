"""Writes phase_train.txt, a made-up pulse train with known shifts, for the phase tests."""

from pathlib import Path

import numpy as np

VDD = 1.2
PERIOD = 1.6e-9
EDGE = 20e-12
LATER = 8

# pulses: centre after the fall it is placed against, and the lead of p0 it leaves
CENTRES = (0.25 * PERIOD, 0.875 * PERIOD, 150e-12, 60e-12)
SHIFTS = (2e-12, 40e-12, 3e-12, 0.5e-12)
WIDTH = 100e-12
# p0 creeps on by 0.1 ps a cycle over the three readings, and the tap leads p0 by 0.05 ps more
CREEP = 0.1e-12
TAP_EXTRA = 0.05e-12
TAP_DELAY = 0.3 * PERIOD
FIRST_EDGE = 10
SPACING = 11


def train():
    falls, taps, pulses = [], [], []
    edges = [FIRST_EDGE + SPACING * j for j in range(len(CENTRES))]
    count = edges[-1] + SPACING + 1
    for n in range(count):
        lead = tap_lead = 0.0
        for edge, shift in zip(edges, SHIFTS):
            if n >= edge + 2:
                lead += shift + CREEP * min(max(n - edge - LATER, 0), 2)
                tap_lead += TAP_EXTRA
        falls.append(n * PERIOD - lead)
        taps.append(n * PERIOD - lead - tap_lead + TAP_DELAY)
    for edge, centre in zip(edges, CENTRES):
        pulses.append(falls[edge] + centre)
    return np.array(falls), np.array(taps), np.array(pulses)


def square(falls, low_for):
    """Breakpoints of a wave that falls at each time and rises low_for later."""
    points = [(0.0, VDD)]
    for fall in falls:
        points += [(fall - EDGE, VDD), (fall + EDGE, 0.0),
                   (fall + low_for - EDGE, 0.0), (fall + low_for + EDGE, VDD)]
    return points


def main():
    falls, taps, centres = train()
    p0 = square(falls[1:], PERIOD / 2)
    tap = [(time, VDD - value) for time, value in square(taps[1:], PERIOD / 2)]
    inj = [(0.0, 0.0)]
    for centre in centres:
        start, end = centre - WIDTH / 2, centre + WIDTH / 2
        inj += [(start - EDGE, 0.0), (start + EDGE, VDD), (end - EDGE, VDD), (end + EDGE, 0.0)]
    stop = falls[-1] + PERIOD / 4
    waves = {"p0": p0, "tap": tap, "inj": inj}
    time = np.unique(np.concatenate([[t for t, _ in points] for points in waves.values()] + [[stop]]))
    time = time[(time >= 0) & (time <= stop)]
    columns = []
    for points in waves.values():
        columns += [time, np.interp(time, *zip(*points))]
    path = Path(__file__).with_name("phase_train.txt")
    np.savetxt(path, np.column_stack(columns), fmt="% .15e")


if __name__ == "__main__":
    main()
