import math

import numpy as np
import pytest

from nemil import noise, noiseplot
from nemil.deck import BenchError

Q = 30e-15
F0 = 600e6
POINTS = 16
THETA = 2 * np.pi * np.arange(POINTS) / POINTS


def flat(value, count=POINTS):
    return np.full(count, float(value))


def constant_gamma(value=0.5, count=32):
    return 2 * np.pi * np.arange(count) / count, flat(value, count)


def single(white=0.0, flicker=0.0, **keys):
    return noise.Source("x", keys.pop("group", "inverter"), flat(white), flat(flicker),
                        copies=keys.pop("copies", 1), **keys)


def expected_dbc(gamma2, density, offset):
    return 10 * math.log10(gamma2 * density / (2 * Q ** 2 * (2 * math.pi * offset) ** 2))


# phase noise: known answers

def test_constant_gamma_and_white_density_give_the_closed_form():
    theta, gamma = constant_gamma(0.5)
    result = noise.phase_noise(theta, gamma, Q, THETA, [single(white=1e-23)], F0)
    for offset, level in zip(result["offsets_hz"], result["total_dbc"]):
        assert level == pytest.approx(expected_dbc(0.25, 1e-23, offset), abs=1e-6)
    assert result["model"]["corner_hz"] == 0


def test_gamma_samples_in_any_order():
    theta = 2 * np.pi * np.arange(32) / 32
    gamma = np.cos(theta) + 0.3
    order = np.random.default_rng(1).permutation(32)
    one = noise.phase_noise(theta, gamma, Q, THETA, [single(flicker=1e-17)], F0)
    two = noise.phase_noise(theta[order], gamma[order], Q, THETA, [single(flicker=1e-17)], F0)
    assert np.allclose(one["total_dbc"], two["total_dbc"])


def test_white_folds_through_the_rms_of_gamma():
    theta = 2 * np.pi * np.arange(64) / 64
    gamma = 0.8 * np.cos(theta) + 0.3 * np.sin(3 * theta)
    result = noise.phase_noise(theta, gamma, Q, THETA, [single(white=2e-23)], F0)
    rms2 = 0.8 ** 2 / 2 + 0.3 ** 2 / 2
    assert noise.level_at(result, 1e6) == pytest.approx(expected_dbc(rms2, 2e-23, 1e6), abs=0.05)


def test_flicker_goes_through_the_mean_of_gamma():
    theta, gamma = constant_gamma(0.4)
    result = noise.phase_noise(theta, gamma, Q, THETA, [single(white=1e-23, flicker=1e-17)], F0)
    assert result["model"]["corner_hz"] == pytest.approx(1e6)
    offset = 1e4
    assert noise.level_at(result, offset) == pytest.approx(
        expected_dbc(0.16, 1e-23 + 1e-17 / offset, offset), abs=1e-6)


def test_symmetric_gamma_upconverts_no_stationary_flicker():
    theta = 2 * np.pi * np.arange(32) / 32
    result = noise.phase_noise(theta, -np.cos(theta), Q, THETA,
                               [single(white=1e-23, flicker=1e-17)], F0)
    assert result["flicker"]["inverter"] == pytest.approx(0, abs=1e-30)
    assert result["model"]["corner_hz"] == pytest.approx(0, abs=1e-6)


def test_cyclostationary_flicker_weights_gamma():
    # noise amplitude 1 + cos theta against Gamma = cos theta: mean of the product is 1/2
    theta = 2 * np.pi * np.arange(256) / 256
    points = 2 * np.pi * np.arange(256) / 256
    amplitude = 1 + np.cos(points)
    source = noise.Source("x", "keeper", np.zeros(256), 1e-17 * amplitude ** 2, copies=1)
    result = noise.phase_noise(theta, np.cos(theta), Q, points, [source], F0)
    assert result["flicker"]["keeper"] == pytest.approx(1e-17 * 0.25, rel=1e-3)


def test_twice_the_qmax_is_six_db_lower():
    theta, gamma = constant_gamma(0.5)
    sources = [single(white=1e-23, flicker=1e-18)]
    one = noise.phase_noise(theta, gamma, Q, THETA, sources, F0)
    two = noise.phase_noise(theta, gamma, 2 * Q, THETA, sources, F0)
    assert np.allclose(one["total_dbc"] - two["total_dbc"], 20 * math.log10(2))


def test_nodes_fed_at_once_add_in_amplitude():
    theta, gamma = constant_gamma(0.5)
    phases = tuple(2 * np.pi * np.arange(8) / 8)
    shared = noise.phase_noise(theta, gamma, Q, THETA,
                               [single(flicker=1e-18, share=phases, copies=1)], F0)
    apart = noise.phase_noise(theta, gamma, Q, THETA, [single(flicker=1e-18, copies=8)], F0)
    assert noise.level_at(shared, 1e5) - noise.level_at(apart, 1e5) == pytest.approx(
        10 * math.log10(8))


def test_a_source_that_does_not_fold_keeps_only_its_dc_term():
    theta = 2 * np.pi * np.arange(32) / 32
    gamma = 0.2 + np.cos(theta)
    folded = noise.phase_noise(theta, gamma, Q, THETA, [single(white=1e-23)], F0)
    near = noise.phase_noise(theta, gamma, Q, THETA, [single(white=1e-23, fold=False)], F0)
    assert folded["white"]["inverter"] == pytest.approx(1e-23 * (0.04 + 0.5), rel=1e-3)
    assert near["white"]["inverter"] == pytest.approx(1e-23 * 0.04, rel=1e-3)
    assert near["model"]["white_period_jitter_folded_s"] == 0
    assert near["model"]["white_period_jitter_near_dc_s"] == pytest.approx(
        near["model"]["white_period_jitter_s"])


def test_groups_add_up_to_the_total():
    theta, gamma = constant_gamma(0.5)
    sources = [single(white=1e-23, group="inverter"), single(white=3e-23, group="bias")]
    result = noise.phase_noise(theta, gamma, Q, THETA, sources, F0)
    added = 10 * np.log10(sum(10 ** (result["dbc"][group] / 10) for group in noise.GROUPS))
    assert np.allclose(added, result["total_dbc"], atol=1e-6)
    assert noise.level_at(result, 1e6, "bias") - noise.level_at(result, 1e6, "inverter") == \
        pytest.approx(10 * math.log10(3))


def test_time_domain_terms_match_the_levels():
    theta, gamma = constant_gamma(0.5)
    result = noise.phase_noise(theta, gamma, Q, THETA, [single(white=1e-23, flicker=1e-17)], F0)
    model = result["model"]
    b = 0.25 * 1e-23 / (2 * Q ** 2 * (2 * math.pi) ** 2)
    assert model["white_coefficient_hz"] == pytest.approx(b)
    assert model["white_period_jitter_s"] == pytest.approx(math.sqrt(b / F0 ** 3))
    assert model["white_fm_h0_per_hz"] == pytest.approx(2 * b / F0 ** 2)
    assert model["flicker_fm_h_minus1"] == pytest.approx(2 * b * 1e6 / F0 ** 2)
    assert noise.model_noise(result) == pytest.approx(
        {"white_ps": math.sqrt(b / F0 ** 3) * 1e12, "flicker_h": 2 * b * 1e6 / F0 ** 2})


def test_flicker_level_matches_the_edge_models_frequency_noise():
    # L(f) = f0^2 S_y(f) / (2 f^2) with S_y = h_-1 / f
    theta, gamma = constant_gamma(0.5)
    result = noise.phase_noise(theta, gamma, Q, THETA, [single(flicker=1e-17)], F0)
    h = result["model"]["flicker_fm_h_minus1"]
    offset = 1e5
    assert noise.level_at(result, offset) == pytest.approx(
        10 * math.log10(F0 ** 2 * h / offset / (2 * offset ** 2)))


# phase noise: garbled input

@pytest.mark.parametrize("change", [
    {"gamma": np.array([0.5] * 31 + [np.nan])},
    {"gamma": np.array([0.5] * 4), "theta_gamma": np.arange(4) * 1.5},
    {"theta_gamma": np.linspace(0, 2 * np.pi, 32)},
    {"theta_gamma": np.repeat(np.arange(16) * 0.39, 2)},
    {"qmax": -Q},
    {"qmax": float("nan")},
    {"f0": 0.0},
    {"sources": []},
    {"sources": [noise.Source("x", "inverter", flat(1e-23, 15), flat(0, 15))]},
    {"sources": [noise.Source("x", "inverter", flat(-1e-23), flat(0))]},
    {"sources": [noise.Source("x", "bogus", flat(1e-23), flat(0))]},
    {"theta_points": THETA[::-1]},
])
def test_garbled_input_raises(change):
    theta, gamma = constant_gamma(0.5)
    arguments = {"theta_gamma": theta, "gamma": gamma, "qmax": Q, "theta_points": THETA,
                 "sources": [single(white=1e-23)], "f0": F0}
    arguments.update(change)
    with pytest.raises(noise.NoiseInputError):
        noise.phase_noise(**arguments)


# fit

def test_fit_recovers_white_and_flicker():
    frequency = np.logspace(3, 10, 71)
    white, flicker = noise.fit_white_flicker(frequency, 2e-23 + 4e-16 / frequency)
    assert white == pytest.approx(2e-23, rel=1e-6)
    assert flicker == pytest.approx(4e-16, rel=1e-6)


def test_fit_keeps_to_its_band():
    frequency = np.logspace(3, 10, 71)
    density = 2e-23 + 4e-16 / frequency + 1e-40 * frequency ** 2
    white, flicker = noise.fit_white_flicker(frequency, density)
    assert white == pytest.approx(2e-23, rel=1e-3)


def test_fit_of_pure_white_drops_the_flicker_term():
    frequency = np.logspace(3, 10, 71)
    density = 1e-23 * (1 + 1e-3 * np.cos(np.arange(71)))
    white, flicker = noise.fit_white_flicker(frequency, density)
    assert flicker >= 0
    assert white == pytest.approx(1e-23, rel=1e-2)


def test_fit_refuses_a_negative_density():
    with pytest.raises(noise.NoiseInputError):
        noise.fit_white_flicker(np.logspace(3, 8, 10), -np.ones(10))


# raw files and groups

RAW = """Title: ring stage
Date: today
Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz
Flags: real
No. Variables: 6
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tvoltage^2-density
\t2\tonoise_n.xstage.xfoot.nsg13_lv_nmos\tvoltage^2-density
\t3\tonoise_n.xstage.xfoot.nsg13_lv_nmos_flicker\tvoltage^2-density
\t4\tonoise_n.xidac.xvbp.nsg13_lv_pmos\tvoltage^2-density
\t5\tonoise_spectrum\tvoltage^2-density
Values:
 0\t1.0e+03
\t1.0e-10
\t3.0e-20
\t2.9e-20
\t1.0e-20
\t4.0e-20
 1\t1.0e+04
\t1.0e-11
\t3.0e-21
\t2.9e-21
\t1.0e-21
\t4.0e-21
"""


def test_raw_file_gives_device_totals(tmp_path):
    path = tmp_path / "point.raw"
    path.write_text(RAW)
    frequency, densities = noise.device_densities(path)
    assert list(frequency) == [1e3, 1e4]
    assert sorted(densities) == ["n.xidac.xvbp.nsg13_lv_pmos", "n.xstage.xfoot.nsg13_lv_nmos"]
    assert densities["n.xstage.xfoot.nsg13_lv_nmos"][1] == pytest.approx(3e-21)


@pytest.mark.parametrize("old, new", [
    ("\t4.0e-21\n", "\t5.0e-21\n"),
    ("\t4.0e-21\n", ""),
    ("\t1.0e-21\n", "\tx\n"),
    ("No. Points: 2", "No. Points: two"),
    ("Plotname: Noise Spectral Density Curves", "Plotname: Integrated Noise"),
])
def test_garbled_raw_file_raises(tmp_path, old, new):
    path = tmp_path / "point.raw"
    path.write_text(RAW.replace(old, new))
    with pytest.raises(noise.NoiseInputError):
        noise.device_densities(path)


def test_missing_raw_file_raises(tmp_path):
    with pytest.raises(noise.NoiseInputError):
        noise.device_densities(tmp_path / "none.raw")


@pytest.mark.parametrize("device, group", [
    ("n.xstage.xnp.nsg13_lv_pmos", "inverter"),
    ("n.xstage.xknn.nsg13_lv_nmos", "keeper"),
    ("n.xstage.xhead.nsg13_lv_pmos", "starving"),
    ("n.xidac.xres1.nr1", "bias"),
    ("n.xloadp0.xtp.nsg13_lv_pmos", "load"),
])
def test_devices_fall_into_their_groups(device, group):
    assert noise.group_of(device) == group


def test_unknown_stage_device_raises():
    with pytest.raises(noise.NoiseInputError):
        noise.group_of("n.xstage.xextra.nsg13_lv_nmos")


# bias points and the deck

def ring_wave(period=1.6e-9, vdd=1.2, cycles=4, steps=400):
    time = np.linspace(0, cycles * period, cycles * steps + 1)
    waves = {"time": time}
    for name, fall_deg in (("p0", 0), ("p3", 315), ("n3", 135), ("n0", 180)):
        # a node falls through half supply at its own phase
        waves[name] = vdd / 2 * (1 + np.sin(2 * np.pi * time / period - math.radians(fall_deg)
                                            + np.pi))
    waves["vbp"] = np.full_like(time, 0.47)
    waves["vbn"] = np.full_like(time, 0.60)
    return waves


def test_bias_points_start_at_the_fall_of_p0():
    points = noise.bias_points(ring_wave(), 1.2)
    assert points.period == pytest.approx(1.6e-9, rel=1e-4)
    assert points.theta[4] == pytest.approx(np.pi / 2)
    assert points.levels["p0"][0] == pytest.approx(0.6, abs=1e-3)
    assert points.levels["p0"][4] == pytest.approx(0.0, abs=1e-3)
    assert points.levels["n0"][0] == pytest.approx(0.6, abs=1e-3)
    assert points.levels["n0"][4] == pytest.approx(1.2, abs=1e-3)


def test_bias_points_take_the_last_cycle_before_a_time():
    waves = ring_wave()
    late = noise.bias_points(waves, 1.2)
    early = noise.bias_points(waves, 1.2, before=2.5 * 1.6e-9)
    assert early.period == pytest.approx(late.period, rel=1e-4)
    with pytest.raises(noise.NoiseInputError):
        noise.bias_points(waves, 1.2, before=0.5 * 1.6e-9)


def test_bias_points_need_two_falls():
    waves = ring_wave(cycles=1)
    waves["p0"] = np.full_like(waves["time"], 1.2)
    with pytest.raises(noise.NoiseInputError):
        noise.bias_points(waves, 1.2)


def test_noise_deck_holds_every_point():
    points = noise.bias_points(ring_wave(), 1.2)
    plan = {"band": 2, "coarse": 40, "fine_start": 78}
    text = noise.noise_text(plan, points)
    assert ".param band=2 coarse=40 fine=78 trim=16" in text
    assert "foreach k " + " ".join(str(k) for k in range(16)) + "\n" in text
    line = next(line for line in text.splitlines() if line.startswith("compose held_vbn"))
    assert line.split()[3:] == ["0.6"] * 16
    assert "klu" not in text.lower()


def test_a_vector_missing_from_the_deck_raises():
    with pytest.raises(BenchError):
        noise.fill_vectors("compose held_p0 values 0\n", {"held_n0": [1.0]})


def test_gamma_file_with_header(tmp_path):
    path = tmp_path / "gamma.csv"
    path.write_text("theta_rad,gamma\n0.0,0.1\n3.0,-0.2\n")
    theta, gamma = noise.read_gamma(path)
    assert list(gamma) == [0.1, -0.2]
    path.write_text("theta_rad,gamma\n0.0,0.1\n3.0\n")
    with pytest.raises(noise.NoiseInputError):
        noise.read_gamma(path)


# plot

def test_plot_is_small(tmp_path):
    theta, gamma = constant_gamma(0.5)
    result = noise.phase_noise(theta, gamma, Q, THETA, [single(white=1e-23, flicker=1e-17)], F0)
    noise.write_levels(tmp_path / "phase_noise.csv", result)
    png = tmp_path / "phase_noise.png"
    noiseplot.plot(noiseplot.read_levels(tmp_path / "phase_noise.csv"), "tt", "test Gamma", png)
    import matplotlib.image
    height, width = matplotlib.image.imread(png).shape[:2]
    assert (width, height) == (800, 500)


def test_plot_refuses_a_garbled_table(tmp_path):
    path = tmp_path / "phase_noise.csv"
    path.write_text("offset_hz,total_dbc\n1e4,-80\n1e5,-100\n")
    with pytest.raises(ValueError):
        noiseplot.read_levels(path)


# bias through the header and footer

def raw_text(frequency, columns):
    names = ["frequency", "inoise_spectrum", *(f"onoise_{name}" for name in columns),
             "onoise_spectrum"]
    rows = []
    for k, f in enumerate(frequency):
        values = [f, 1.0, *(columns[name][k] for name in columns),
                  sum(columns[name][k] for name in columns)]
        rows.append(f" {k}\t" + "\n\t".join(f"{value:.12e}" for value in values))
    variables = "\n".join(f"\t{k}\t{name}\tvoltage^2-density" for k, name in enumerate(names))
    return ("Title: idac\nDate: today\nPlotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz\n"
            f"Flags: real\nNo. Variables: {len(names)}\nNo. Points: {len(frequency)}\n"
            f"Variables:\n{variables}\nValues:\n" + "\n".join(rows) + "\n")


def test_bias_shares_on_vbp_and_vbn_add_with_their_signs(tmp_path):
    # one device moves vbp by +1 and vbn by -2 (a change of the idac current),
    # another moves vbn alone
    frequency = np.logspace(3, 8, 26)
    shape = 1 + 1e6 / frequency
    device, other = "n.xidac.xvbp.nsg13_lv_pmos", "n.xidac.xvbn.nsg13_lv_nmos"
    shares = {"vbp": {device: 1.0 * shape, other: 0 * shape},
              "vbn": {device: 4.0 * shape, other: 0.25 * shape},
              "diff": {device: 9.0 * shape, other: 0.25 * shape}}
    for key, columns in shares.items():
        (tmp_path / f"idac_{key}.raw").write_text(raw_text(frequency, columns))
    gbp = np.array([-1e-3, 0.0, -2e-4])
    gbn = np.array([0.0, -1e-3, -3e-4])
    sources = {source.name: source for source in noise.bias_sources(tmp_path, frequency, gbp, gbn)}
    current = gbp * 1.0 + gbn * -2.0
    assert sources[device].white == pytest.approx(current ** 2, rel=1e-6)
    assert sources[device].flicker == pytest.approx(1e6 * current ** 2, rel=1e-6)
    assert list(sources[device].sign) == list(np.sign(current))
    assert list(sources[other].sign) == [1.0, -1.0, -1.0]
    assert not sources[device].fold and sources[device].copies == 1
    assert len(sources[device].share) == 8


def test_idac_runs_naming_other_devices_raise(tmp_path):
    frequency = np.logspace(3, 8, 26)
    one, two = "n.xidac.xvbp.nsg13_lv_pmos", "n.xidac.xvbn.nsg13_lv_nmos"
    for key, name in (("vbp", one), ("vbn", one), ("diff", two)):
        (tmp_path / f"idac_{key}.raw").write_text(raw_text(frequency, {name: 1e-12 + 0 * frequency}))
    with pytest.raises(noise.NoiseInputError):
        noise.bias_sources(tmp_path, frequency, np.zeros(3), np.zeros(3))


def test_rolloff_scales_the_level_of_its_source():
    theta, gamma = constant_gamma(0.5)
    frequency = np.array([1e3, 1e7, 1e8])
    plain = single(white=1e-23)
    rolled = single(white=1e-23, rolloff=(frequency, np.array([1.0, 1.0, 0.1])))
    one = noise.phase_noise(theta, gamma, Q, THETA, [plain], F0)
    two = noise.phase_noise(theta, gamma, Q, THETA, [rolled], F0)
    assert noise.level_at(two, 1e6) == pytest.approx(noise.level_at(one, 1e6))
    assert noise.level_at(one, 1e8) - noise.level_at(two, 1e8) == pytest.approx(10)


def test_period_slope_of_a_constant_current():
    # 1 uA into every node with Gamma = 0.5 advances each period by 8 T 0.5 1e-6 / qmax rad
    theta, gamma = constant_gamma(0.5)
    points = noise.BiasPoints(THETA, {}, 1.6e-9)
    run = noise.NoiseRun(points, [], np.array([1.0]), gbp=flat(1e-3), gbn=flat(0.0))
    change = noise.period_slope(theta, gamma, Q, run, 1e-3, 0.0)
    assert change == pytest.approx(-8 * 1.6e-9 ** 2 * 0.5 * 1e-6 / (2 * math.pi * Q))


def held_figures(points):
    return {f"held_{name}_{k}": float(level) for name in noise.HELD
            for k, level in enumerate(points.levels[name])}


def test_held_levels_are_checked_against_those_sent():
    points = noise.bias_points(ring_wave(), 1.2)
    figures = held_figures(points)
    noise.check_held(points, figures, "held levels echoed\n")
    figures["held_p0_15"] = figures["held_p0_14"]
    with pytest.raises(BenchError):
        noise.check_held(points, figures, "")


@pytest.mark.parametrize("line", [
    "Reference value :  1.00000e+03Warning: upper limit 15 should be 14",
    "Error: RHS \"const.held_p0[3] - x\" invalid",
])
def test_a_control_error_fails_the_run(line):
    points = noise.bias_points(ring_wave(), 1.2)
    with pytest.raises(BenchError):
        noise.check_held(points, held_figures(points), f"first\n{line}\nlast\n")


def test_a_run_without_every_group_raises():
    frequency = np.logspace(3, 8, 11)
    densities = [{"n.xstage.xnp.nsg13_lv_pmos": 1e-23 + 1e-18 / frequency}] * POINTS
    with pytest.raises(noise.NoiseInputError):
        noise.stage_sources(densities, frequency)
