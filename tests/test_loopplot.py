import numpy as np
import pytest

from nemil import loopplot

from test_loopmeas import VDD, loop_case


def test_lock_transient_reads_phase_and_codes():
    reference, phase, clock, fine, dly = loopplot.lock_transient(loop_case(), VDD)
    assert reference.size == clock.size == fine.size == dly.size
    assert np.allclose(phase, 3e-12, atol=1e-15)
    assert list(fine[1:4]) == [70, 71, 72]
    assert set(dly[1:]) == {131, 132}


def test_too_few_edges_fail():
    waves = loop_case()
    waves["div"] = np.zeros_like(waves["div"])
    with pytest.raises(ValueError, match="too few"):
        loopplot.lock_transient(waves, VDD)


def test_plot_writes_png_with_far_edges(tmp_path):
    # one divided edge nanoseconds off, as before the divider's restart
    waves = loop_case(offset=np.where(np.arange(32) == 0, -2e-9, 3e-12))
    png = tmp_path / "loop.png"
    loopplot.plot(waves, VDD, png)
    assert png.stat().st_size > 0
