import numpy as np
import pytest

from nemil import transistor


# correction of the transistor run started in lock

def correction_waves(codes, early_level, vdd=1.2):
    """ref_clk at every TREF with an inj pulse at each edge, and dly stepping through codes."""
    tref = transistor.TREF
    t = np.arange(0, (len(codes) + 1) * tref, 20e-12)
    phase = (t % tref) / tref
    waves = {"time": t, "ref_clk": np.where(phase < 0.5, vdd, 0.0),
             "inj": np.where((phase > 0.02) & (phase < 0.03), vdd, 0.0),
             "early": np.full(t.size, vdd if early_level else 0.0)}
    # the code of cycle k holds from a little before its edge
    index = np.minimum(((t + 0.1 * tref) / tref).astype(int), len(codes) - 1)
    for bit in range(8):
        waves[f"dly{bit}"] = vdd * ((np.array(codes)[index] >> bit) & 1)
    return waves


@pytest.mark.parametrize("codes, early, late, right", [
    ([70] * 5 + [71] * 5, 0, 7, True),     # late samples, code up
    ([70] * 5 + [69] * 5, 0, 7, False),    # late samples, code down
    ([70] * 10, 0, 7, False),              # late samples, no move
    ([70] * 5 + [69] * 5, 7, 0, True),     # early samples, code down
    ([70] * 5 + [71] * 5, 7, 0, False),    # early samples, code up
    ([70] * 10, 3, 4, True),               # both signs
])
def test_correction_sign(codes, early, late, right):
    waves = correction_waves(codes, early > late)
    stop = len(codes) * transistor.TREF - transistor.TREF / 4
    lock = {"injected_early": early, "injected_late": late}
    assert transistor.correction_sign(lock, stop, waves, 1.2, lag=0) is right


@pytest.mark.parametrize("mean, preset", [(76.3, 76), (76.0, 76), (75.99, 75), (0.4, 0)])
def test_transistor_fine_is_the_code_below_the_mean(mean, preset):
    assert transistor.transistor_fine({"settle_fine_mean": mean}) == preset
