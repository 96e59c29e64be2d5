import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
from corvale import noise  # noqa: E402
from corvale.errors import MeasurementError  # noqa: E402

PERIOD = 156.25e-12
FREQUENCY = 1 / PERIOD
GRID = (np.arange(512) + 0.5) / 512
FREQS = np.geomspace(1e5, 1e9, 41)


def test_sinusoidal_isf_matches_hajimiri():
    # A normalised ISF of amplitude 1 has an rms of 1/sqrt(2); in time units it is divided by
    # q_max times the angular frequency.
    q_max, density = 0.4e-12, 1e-22
    gamma = np.cos(2 * np.pi * GRID)
    isf = gamma / (q_max * 2 * np.pi * FREQUENCY)
    spectrum = noise.oscillator_spectrum(FREQS, isf[None], np.full((1, 512), density), np.zeros((1, 512, 41)))
    # L = S_phi / 2, with S_phi = (2 pi f0)^2 S_x
    ssb = 0.5 * (2 * np.pi * FREQUENCY) ** 2 * spectrum
    expected = noise.hajimiri_white(1 / math.sqrt(2), density, q_max, FREQS)
    assert np.allclose(ssb, expected, rtol=1e-6)
    assert ssb[20] == pytest.approx(1e-22 / (4 * 0.16e-24 * (2 * np.pi * FREQS[20]) ** 2), rel=1e-6)


def test_flicker_sees_only_the_mean_of_the_isf():
    isf = np.cos(2 * np.pi * GRID)[None] * 50 + 10
    flicker = np.broadcast_to(1e-18 / FREQS, (1, 512, 41))
    spectrum = noise.oscillator_spectrum(FREQS, isf, np.zeros((1, 512)), flicker)
    assert np.allclose(spectrum, 100 * 1e-18 / FREQS / (2 * np.pi * FREQS) ** 2, rtol=1e-6)


def test_flicker_of_two_sources_adds_in_power():
    # two devices conducting in opposite halves of the cycle with an ISF of opposite sign there
    isf = np.where(GRID < 0.5, 40.0, -40.0)
    first = np.where(GRID < 0.5, 1e-18, 0.0)
    second = np.where(GRID < 0.5, 0.0, 1e-18)
    flicker = np.stack([np.repeat(first[:, None], 41, 1), np.repeat(second[:, None], 41, 1)])
    spectrum = noise.oscillator_spectrum(FREQS, np.stack([isf, isf]), np.zeros((2, 512)), flicker)
    single = (40 * 0.5 * 1e-9) ** 2
    assert np.allclose(spectrum, 2 * single / (2 * np.pi * FREQS) ** 2, rtol=1e-6)


def test_integration_of_a_known_spectrum():
    walk = 3e-19
    spectrum = walk / FREQS ** 2
    assert noise.integrate(FREQS, spectrum, 1e6, 1e8) == pytest.approx(walk * (1e-6 - 1e-8), rel=1e-4)
    assert noise.rms_jitter(FREQS, spectrum) == pytest.approx(math.sqrt(walk * (1e-6 - 1e-8)), rel=1e-4)


def test_highpass_of_known_corner():
    response = noise.highpass(np.array([1e5, 1e6, 1e7]), 1e6)
    assert response == pytest.approx([1 / 101, 0.5, 100 / 101])


def test_highpass_removes_the_expected_share():
    walk = 3e-19
    filtered = walk / FREQS ** 2 * noise.highpass(FREQS, 1e6)
    # integral of b / (f^2 + fc^2) from f1 to f2
    expected = walk / 1e6 * (math.atan(100) - math.atan(1))
    assert noise.integrate(FREQS, filtered, 1e6, 1e8) == pytest.approx(expected, rel=1e-3)


def test_window_corner():
    walk, window = 1e-18, 20e-12
    corner = noise.window_corner(walk, window, 5e-9)
    assert corner == pytest.approx(math.pi ** 2 * walk * (2 * math.pi / window) ** 2 / (2 * math.pi))
    # a wider window is crossed less often
    assert noise.window_corner(walk, 2 * window, 5e-9) == pytest.approx(corner / 4)
    # never faster than one decision
    assert noise.window_corner(1e-9, window, 5e-9) == pytest.approx(1 / (2 * math.pi * 5e-9))


def test_edge_noise_of_a_rectangular_isf():
    # h = 1/I over 4 ps before the crossing: white variance S t / (2 I^2)
    offsets = np.array([-6, -4, -3, -2, -1, 0, 2]) * 1e-12
    current = 50e-6
    isf = np.where((offsets >= -4e-12) & (offsets <= 0), 1 / current, 0.0)
    white = np.full((1, 7), 1e-23)
    flicker = np.zeros((1, 7, 3))
    variance, spectrum = noise.edge_noise(offsets, isf, white, flicker)
    # the trapezoid spreads each edge of the rectangle over one spacing: 4 ps, plus half of 2 ps
    # and half of 1 ps... the sampled area is h^2 S over 5 ps
    assert variance == pytest.approx(0.5 * 1e-23 * 5e-12 / current ** 2, rel=1e-6)
    assert np.all(spectrum == 0)


def test_edge_noise_flicker_is_the_square_of_the_area():
    offsets = np.array([-3, -2, -1, 0, 1]) * 1e-12
    isf = np.array([0, 1e7, 1e7, 1e7, 0])
    flicker = np.full((1, 5, 2), 4e-20)
    variance, spectrum = noise.edge_noise(offsets, isf, np.zeros((1, 5)), flicker)
    assert variance == 0
    assert spectrum == pytest.approx([(1e7 * 2e-10 * 3e-12) ** 2] * 2)


def _ring(shifts, kicks, count=60):
    """Crossings of one node whose phase steps by each shift at each kick, one edge a period."""
    times = np.arange(count) * PERIOD + 3e-12
    delay = np.zeros(count)
    for shift, kick in zip(shifts, kicks):
        delay += np.where(times > kick, shift, 0.0)
    return times + delay


def test_kick_shifts_known_answer():
    kicks = np.array([10.3, 11.6, 12.9, 14.2]) * PERIOD
    shifts = np.array([0.4e-12, -0.3e-12, 0.1e-12, -0.2e-12])
    # six crossings a period, as three nodes rising and falling give
    lists = [_ring(shifts, kicks - k * PERIOD / 6) + k * PERIOD / 6 for k in range(6)]
    references = [3e-12 + k * PERIOD / 6 for k in range(6)]
    found, before = noise.kick_shifts(lists, references, PERIOD, kicks)
    assert found == pytest.approx(shifts, abs=1e-16)
    assert before == pytest.approx(np.concatenate(([0], np.cumsum(shifts)[:-1])), abs=1e-16)


def test_kick_shifts_sign_follows_the_delay():
    kicks = np.array([10.3, 11.6]) * PERIOD
    references = [3e-12 + k * PERIOD / 6 for k in range(6)]
    for shift in (0.5e-12, -0.5e-12):
        lists = [_ring([shift, 0.0], kicks - k * PERIOD / 6) + k * PERIOD / 6 for k in range(6)]
        found = noise.kick_shifts(lists, references, PERIOD, kicks)[0][0]
        assert found == pytest.approx(shift, abs=1e-16)


def test_cycle_mean_wraps():
    phases = np.array([0.1, 0.4, 0.7])
    values = np.array([1.0, 4.0, 7.0])
    assert noise.cycle_mean(phases, values, np.array([0.25, 0.85, 0.0])) == pytest.approx([2.5, 4.75, 2.5])
    # order of the samples does not matter
    assert noise.cycle_mean(phases[::-1], values[::-1], np.array([0.25])) == pytest.approx([2.5])


@pytest.mark.parametrize("call", [
    lambda: noise.kick_shifts([np.arange(5.0)], [0.0], PERIOD, [1e-9, 1.05e-9]),
    lambda: noise.kick_shifts([], [], PERIOD, [1e-9]),
    lambda: noise.cycle_mean([0.1, 0.1], [1, 2], [0.5]),
    lambda: noise.cycle_mean([0.1, 0.2], [1, float("nan")], [0.5]),
    lambda: noise.oscillator_spectrum(FREQS, np.ones((1, 8)), np.ones((1, 7)), np.ones((1, 8, 41))),
    lambda: noise.oscillator_spectrum(FREQS, np.ones((1, 8)), -np.ones((1, 8)), np.ones((1, 8, 41))),
    lambda: noise.oscillator_spectrum(FREQS[::-1], np.ones((1, 8)), np.ones((1, 8)), np.ones((1, 8, 41))),
    lambda: noise.integrate(FREQS, np.ones(41), 1e4, 1e8),
    lambda: noise.integrate(FREQS, np.zeros(41), 1e6, 1e8),
    lambda: noise.integrate(FREQS, np.ones(40), 1e6, 1e8),
    lambda: noise.integrate(FREQS, "garbled", 1e6, 1e8),
    lambda: noise.highpass(FREQS, float("nan")),
    lambda: noise.window_corner(1e-18, 0, 5e-9),
    lambda: noise.edge_noise([0, 0, 1], [1, 2, 3], np.ones((1, 3)), np.ones((1, 3, 2))),
    lambda: noise.edge_noise([0, 1, 2], [1, 2], np.ones((1, 3)), np.ones((1, 3, 2))),
])
def test_garbled_input_fails(call):
    with pytest.raises(MeasurementError):
        call()


def test_missing_noise_file_fails(tmp_path):
    import noise as bench
    with pytest.raises(MeasurementError):
        bench.read_noise(tmp_path / "absent.txt", ["n.xdut.n1"])
    (tmp_path / "partial.txt").write_text("frequency onoise_n.xdut.n1\n1e6 1e-12\n1e7 1e-12\n")
    with pytest.raises(MeasurementError):
        bench.read_noise(tmp_path / "partial.txt", ["n.xdut.n1"])


def test_code_index_round_trip():
    import noise as bench
    for coarse, fine in ((0, 128), (3, 159), (7, 276), (15, 400)):
        assert bench.code_of(bench.code_index(coarse, fine)) == (coarse, fine)
    assert bench.code_of(-50) == (0, 0)
    assert bench.code_of(10 ** 6) == (15, 511)


def test_device_names_flatten():
    import noise as bench
    text = (".subckt inner a b\nN1 a b 0 0 nmos_lvt nfin=1\n.ends\n"
            ".subckt outer a\nxi a a inner\nNp a a 1 1 pmos_lvt nfin=2\nR1 a 0 1k\n.ends\n")
    assert bench.flat_devices([text], [("xtop", "outer")]) == ["n.xtop.xi.n1", "n.xtop.np"]
    with pytest.raises(MeasurementError):
        bench.flat_devices([text], [("xtop", "missing")])


def test_failed_points_are_named():
    import noise as bench
    log = ("point ring0\nNo. of Data Rows : 5\npoint ring1\nNOISE operating point failed -\n"
           "point stage0\nNo. of Data Rows : 5\nrun_done\n")
    assert bench.failed_points(log) == ["ring1"]
    assert bench.failed_points(log.replace("NOISE operating point failed -\n", "")) == []
    with pytest.raises(MeasurementError):
        bench.failed_points("run_done\n")
