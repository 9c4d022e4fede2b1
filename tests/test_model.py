import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import special

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import textor_latch as model

# recovery tolerances for the gaussian fit: a factor of 2 in sigma or a swapped offset fails
SIGMA_TOLERANCE = 0.15              # relative
MU_TOLERANCE_SIGMAS = 0.1
MU_TOLERANCE_MV = 0.01


def exact_curve(x, mu, sigma):
    return 2 * special.ndtr((x - mu) / sigma) - 1


def check_recovered(fit, mu, sigma):
    assert abs(fit.sigma / sigma - 1) < SIGMA_TOLERANCE
    assert abs(fit.mu - mu) < MU_TOLERANCE_SIGMAS * sigma + MU_TOLERANCE_MV


# top-plate divider

def test_top_plate_divider():
    assert model.top_plate_divider(2e-12, 0.3e-12) == pytest.approx(0.869565, rel=1e-5)
    assert model.top_plate_divider(2e-12, 0.6e-12) == pytest.approx(0.769231, rel=1e-5)


# decision time

def test_decision_time_hand_points():
    # 1 mV: 3.48 mV at the latch, 0.3 ns + 50 ps * ln(0.6 / 3.48e-3)
    t = model.decision_time(1e-3, t_fixed=0.3e-9, tau=50e-12, gain=4, k=0.87, v_swing=0.6)
    assert t == pytest.approx(0.557495e-9, rel=1e-5)

    # 10 mV takes ln(10) * tau less
    t = model.decision_time(10e-3, t_fixed=0.3e-9, tau=50e-12, gain=4, k=0.87, v_swing=0.6)
    assert t == pytest.approx(0.442366e-9, rel=1e-5)


def test_decision_time_array_and_order():
    times = model.decision_time([10e-3, 1e-3], 0.3e-9, 50e-12, gain=4, k=0.87)
    assert times[0] < times[1]
    assert times[1] - times[0] == pytest.approx(50e-12 * math.log(10), rel=1e-9)


def test_decision_time_overdrive_beyond_swing():
    # the swing is reached at 0.6 V / 3.48 = 172 mV held
    assert model.decision_time(0.18, 0.3e-9, 50e-12, gain=4, k=0.87) == 0.3e-9
    assert model.decision_time(1.0, 0.3e-9, 50e-12, gain=4, k=0.87) == 0.3e-9
    assert model.decision_time(0.17, 0.3e-9, 50e-12, gain=4, k=0.87) > 0.3e-9


@pytest.mark.parametrize("dv", [0.0, -1e-3, float("nan")])
def test_decision_time_refuses_bad_overdrive(dv):
    with pytest.raises(ValueError):
        model.decision_time(dv, 0.3e-9, 50e-12, gain=4, k=0.87)


# regeneration fit

OVERDRIVES = np.array([2e-3, 5e-3, 15e-3, 50e-3])


def synthetic_delays(t_fixed, tau, v_swing=0.6):
    return t_fixed + tau * np.log(v_swing / OVERDRIVES)


def test_fit_regeneration_recovers_synthetic():
    fit = model.fit_regeneration(OVERDRIVES, synthetic_delays(0.25e-9, 45e-12))
    assert fit.t_fixed == pytest.approx(0.25e-9, rel=1e-9)
    assert fit.tau == pytest.approx(45e-12, rel=1e-9)


def test_fit_regeneration_any_order():
    delays = synthetic_delays(0.25e-9, 45e-12)
    order = [3, 0, 2, 1]
    fit = model.fit_regeneration(OVERDRIVES[order], delays[order])
    assert fit.tau == pytest.approx(45e-12, rel=1e-9)
    assert fit.t_fixed == pytest.approx(0.25e-9, rel=1e-9)


def test_fit_regeneration_feeds_decision_time():
    # the latch input at 1 mV held, gain 4 and k 0.87 is 3.48 mV
    fit = model.fit_regeneration(OVERDRIVES, synthetic_delays(0.25e-9, 45e-12))
    t = model.decision_time(1e-3, fit.t_fixed, fit.tau, gain=4, k=0.87)
    assert t == pytest.approx(0.25e-9 + 45e-12 * math.log(0.6 / 3.48e-3), rel=1e-9)


@pytest.mark.parametrize("overdrive, delay, reason", [
    ([2e-3, 5e-3], [0.6e-9, 0.5e-9], "three distinct"),
    ([2e-3, 2e-3, 5e-3], [0.6e-9, 0.6e-9, 0.5e-9], "three distinct"),
    ([0.0, 5e-3, 15e-3], [0.6e-9, 0.5e-9, 0.4e-9], "positive"),
    ([-2e-3, 5e-3, 15e-3], [0.6e-9, 0.5e-9, 0.4e-9], "positive"),
    ([2e-3, 5e-3, 15e-3], [0.6e-9, 0.0, 0.4e-9], "positive"),
    ([2e-3, 5e-3, 15e-3], [0.6e-9, float("nan"), 0.4e-9], "finite"),
    ([2e-3, 5e-3, 15e-3], [0.6e-9, 0.5e-9], "equal length"),
    ([2e-3, 5e-3, 15e-3, 50e-3], [0.4e-9, 0.45e-9, 0.5e-9, 0.55e-9], "tau"),
])
def test_fit_regeneration_refuses(overdrive, delay, reason):
    with pytest.raises(ValueError, match=reason):
        model.fit_regeneration(overdrive, delay)


# offset

def test_pelgrom_pairs_at_cell_sizes():
    # sqrt(2) * 3.9 / sqrt(20) and sqrt(2) * 3.9 / sqrt(2.4), mV
    assert model.pelgrom_pair_sigma(3.9, 40, 0.5) == pytest.approx(1.23329e-3, rel=1e-5)
    assert model.pelgrom_pair_sigma(3.9, 8, 0.3) == pytest.approx(3.56020e-3, rel=1e-5)


def test_offset_sigma_at_cell_sizes():
    sigma = model.offset_sigma(3.9, 40, 0.5, 8, 0.3, gain=4.38, k=0.87)
    assert sigma.preamp == pytest.approx(1.41757e-3, rel=1e-4)
    assert sigma.strongarm == pytest.approx(0.934288e-3, rel=1e-4)
    assert sigma.total == pytest.approx(1.69776e-3, rel=1e-4)

    sigma = model.offset_sigma(3.9, 40, 0.5, 8, 0.3, gain=4.38, k=0.87, other=0.4e-3)
    assert sigma.total == pytest.approx(1.74424e-3, rel=1e-4)


def test_offset_sigma_stages_not_interchangeable():
    # the small pair costs less behind the preamplifier than in front of it
    small_behind = model.offset_sigma(3.9, 40, 0.5, 8, 0.3, gain=4.38, k=0.87)
    small_in_front = model.offset_sigma(3.9, 8, 0.3, 40, 0.5, gain=4.38, k=0.87)
    assert small_in_front.total == pytest.approx(math.hypot(3.56020 / 0.87, 1.23329 / (4.38 * 0.87)) * 1e-3,
                                                 rel=1e-4)
    assert small_in_front.total > 2 * small_behind.total


def test_offset_sigma_gain_scales_strongarm_alone():
    high = model.offset_sigma(3.9, 40, 0.5, 8, 0.3, gain=5.0, k=0.87)
    low = model.offset_sigma(3.9, 40, 0.5, 8, 0.3, gain=2.5, k=0.87)
    assert low.strongarm == pytest.approx(2 * high.strongarm, rel=1e-12)
    assert low.preamp == high.preamp


@pytest.mark.parametrize("arguments", [
    dict(gain=0), dict(gain=4.38, k=0), dict(gain=4.38, k=1.2),
])
def test_offset_sigma_refuses(arguments):
    with pytest.raises(ValueError):
        model.offset_sigma(3.9, 40, 0.5, 8, 0.3, **arguments)


def test_pelgrom_refuses_zero_size():
    with pytest.raises(ValueError):
        model.pelgrom_pair_sigma(3.9, 0, 0.5)


# noise

def test_noise_terms_at_105_c():
    # kT at 378.15 K is 5.2209e-21 J
    noise = model.input_noise(105, preamp_output_rms=0.8e-3, gain=4, k=0.87,
                              c_hold=2e-12, c_top=0.3e-12)
    assert noise.hold == pytest.approx(72.256e-6, rel=1e-4)            # sqrt(2 kT / 2 pF)
    assert noise.vcm == pytest.approx(72.256e-6, rel=1e-4)
    assert noise.top_plate == pytest.approx(200.068e-6, rel=1e-4)      # sqrt(2 kT (1/2 pF + 1/0.3 pF))
    assert noise.preamp == pytest.approx(229.885e-6, rel=1e-4)         # 0.8 mV / 3.48
    assert noise.total == pytest.approx(321.428e-6, rel=1e-4)


def test_noise_single_ktc():
    # one 2 pF capacitor at 378 K is 51.1 uV, so both are sqrt(2) times that
    noise = model.input_noise(378 - 273.15, 0.0, gain=4, k=0.87, c_hold=2e-12)
    assert noise.hold / math.sqrt(2) == pytest.approx(51.08e-6, rel=1e-3)


def test_noise_vcm_given():
    noise = model.input_noise(105, 0.0, gain=4, k=0.87, vcm_rms=50e-6)
    assert noise.vcm == pytest.approx(70.711e-6, rel=1e-4)


def test_noise_scales_with_temperature():
    cold = model.input_noise(-40, 0.0, gain=4, k=0.87)
    hot = model.input_noise(105, 0.0, gain=4, k=0.87)
    assert hot.hold / cold.hold == pytest.approx(math.sqrt(378.15 / 233.15), rel=1e-9)


# ppm conversion

def test_ppm_of_section_iv_e():
    assert model.volts_to_ppm(0.2e-3, kvco=600e6, f_vco=10e9) == pytest.approx(12.0, rel=1e-12)
    assert model.volts_to_ppm(0.25e-3, kvco=500e6, f_vco=10e9) == pytest.approx(12.5, rel=1e-12)


# readout

def test_readout_figures():
    readout = model.Readout()
    assert readout.f_vco == pytest.approx(10e9)
    assert readout.lsb == pytest.approx(200e6 / 4096 / 600e6, rel=1e-12)
    assert readout.balance_word == pytest.approx(50 * 4096 + 10e6 / 200e6 * 4096, rel=1e-12)
    assert readout.held(readout.balance_word) == pytest.approx(0.0, abs=1e-12)

    # a higher reference word raises V_R, so the held difference falls
    assert readout.held(204900) > 0 > readout.held(205100)


def test_curve_units():
    readout = model.Readout()
    curve = model.sweep(readout, [205000, 205010, 204990], 10, sigma=0.2e-3, seed=1)
    assert np.all(np.diff(curve.difference_mv) > 0)
    assert list(curve.word) == [205010, 205000, 204990]
    assert curve.difference_ppm == pytest.approx(curve.difference_mv * 60, rel=1e-12)
    assert list(curve.count) == [10, 10, 10]


# closed loop

def balance_pair(readout, offset=0.0):
    centre = readout.balance_word - offset / readout.lsb
    return {math.floor(centre), math.ceil(centre)}


@pytest.mark.parametrize("distance", [-50, 50])
def test_loop_converges_and_dithers(distance):
    readout = model.Readout()
    start = round(readout.balance_word) + distance
    run = model.run_loop(readout, 200, sigma=0.0, start_word=start)

    # walks straight to balance, one LSB a decision
    steps = np.diff(run.words[:abs(distance)])
    assert np.all(steps == -np.sign(distance))

    # then alternates between the two words around balance
    tail = run.words[60:]
    assert set(tail.tolist()) == balance_pair(readout)
    assert np.all(np.abs(np.diff(tail)) == 1)


@pytest.mark.parametrize("offset_lsb", [3.3, -3.3])
def test_loop_offset_moves_balance(offset_lsb):
    readout = model.Readout()
    offset = offset_lsb * readout.lsb
    run = model.run_loop(readout, 300, sigma=0.0, offset=offset, start_word=round(readout.balance_word))
    assert set(run.words[50:].tolist()) == balance_pair(readout, offset)


def test_loop_dithers_with_noise():
    readout = model.Readout()
    run = model.run_loop(readout, 20000, sigma=0.4e-3, seed=3)
    assert abs(run.words[5000:].mean() - readout.balance_word) < 1.0
    assert run.curve.count.sum() == 20000


def test_loop_saturates_at_both_ends():
    top = model.Readout(word_bits=18, shift=3e9)       # balance above the 18-bit range
    run = model.run_loop(top, 100, sigma=0.0, start_word=top.word_max - 10)
    assert run.words[-1] == top.word_max and np.all(run.words[20:] == top.word_max)

    bottom = model.Readout(shift=-12e9)                 # balance below zero
    run = model.run_loop(bottom, 100, sigma=0.0, start_word=10)
    assert np.all(run.words[20:] == 0)


def test_loop_is_reproducible():
    readout = model.Readout()
    first = model.run_loop(readout, 2000, sigma=0.4e-3, seed=11)
    second = model.run_loop(readout, 2000, sigma=0.4e-3, seed=11)
    assert np.array_equal(first.words, second.words)


# gaussian fit, known curves

CASES = [  # sigma (mV), offset (mV), fractional bits for an LSB near sigma / 3
    (0.2, 0.3, 12), (0.2, -0.3, 12),
    (0.5, 0.7, 11), (0.5, -0.7, 11),
    (2.0, 1.5, 9), (2.0, -1.5, 9),
]


def readout_for(bits):
    return model.Readout(fractional_bits=bits, word_bits=bits + 6)


@pytest.mark.parametrize("sigma_mv, offset_mv, bits", CASES)
def test_fit_recovers_closed_loop(sigma_mv, offset_mv, bits):
    readout = readout_for(bits)
    curve = model.run_loop(readout, 20000, sigma_mv * 1e-3, offset_mv * 1e-3, seed=7).curve
    fit = model.fit_gaussian(curve.difference_mv, curve.mean, curve.count)

    # the transition sits where the held difference equals the offset
    check_recovered(fit, offset_mv - readout.shift_v * 1e3, sigma_mv)


@pytest.mark.parametrize("sigma_mv, offset_mv, bits", CASES)
def test_fit_recovers_sweep(sigma_mv, offset_mv, bits):
    readout = readout_for(bits)
    centre = round(readout.balance_word - offset_mv * 1e-3 / readout.lsb)
    half = math.ceil(4 * sigma_mv * 1e-3 / readout.lsb)
    words = np.arange(centre - half, centre + half + 1)
    curve = model.sweep(readout, words, 400, sigma_mv * 1e-3, offset_mv * 1e-3, seed=7)
    fit = model.fit_gaussian(curve.difference_mv, curve.mean, curve.count)
    check_recovered(fit, offset_mv - readout.shift_v * 1e3, sigma_mv)

    # the same fit in ppm: 60 ppm per mV at 600 MHz/V and 10 GHz
    fit_ppm = model.fit_gaussian(curve.difference_ppm, curve.mean, curve.count)
    assert fit_ppm.sigma == pytest.approx(fit.sigma * 60, rel=1e-6)


@pytest.mark.parametrize("sigma_mv, offset_mv", [(s, o) for s, o, _ in CASES])
def test_fit_recovers_exact_curve(sigma_mv, offset_mv):
    x = np.linspace(offset_mv - 4 * sigma_mv, offset_mv + 4 * sigma_mv, 17) + 0.013
    fit = model.fit_gaussian(x, exact_curve(x, offset_mv, sigma_mv), np.full(x.size, 400))
    assert fit.sigma == pytest.approx(sigma_mv, rel=1e-6)
    assert fit.mu == pytest.approx(offset_mv, abs=1e-6 * sigma_mv)


def test_fit_tolerance_catches_factor_two_and_sign():
    x = np.linspace(-2.0, 2.0, 21)
    fit = model.fit_gaussian(x, exact_curve(x, 0.3, 0.5), np.full(x.size, 400))
    with pytest.raises(AssertionError):
        check_recovered(fit, 0.3, 1.0)
    with pytest.raises(AssertionError):
        check_recovered(fit, 0.3, 0.25)
    with pytest.raises(AssertionError):
        check_recovered(fit, -0.3, 0.5)


def test_fit_sigma_in_ppm():
    x = np.linspace(-1.0, 1.0, 21)
    fit = model.fit_gaussian(x, exact_curve(x, 0.0, 0.2), np.full(x.size, 1000))
    assert model.volts_to_ppm(fit.sigma * 1e-3) == pytest.approx(12.0, rel=1e-6)


# gaussian fit, refused curves

X = np.linspace(-1.0, 1.0, 21)
COUNTS = np.full(21, 400)


def test_fit_refuses_flat_curve():
    with pytest.raises(ValueError, match="flat"):
        model.fit_gaussian(X, np.ones(21), COUNTS)
    with pytest.raises(ValueError, match="flat"):
        model.fit_gaussian(X, np.zeros(21), COUNTS)


def test_fit_refuses_one_sided_curve():
    low = np.linspace(-1.0, 0.0, 11)
    with pytest.raises(ValueError, match="one-sided"):
        model.fit_gaussian(low, exact_curve(low, 0.0, 0.2), np.full(11, 400))
    high = np.linspace(0.0, 1.0, 11)
    with pytest.raises(ValueError, match="one-sided"):
        model.fit_gaussian(high, exact_curve(high, 0.0, 0.2), np.full(11, 400))


def test_fit_refuses_falling_curve():
    # a swapped DOUT polarity mirrors the curve
    with pytest.raises(ValueError, match="rise"):
        model.fit_gaussian(X, -exact_curve(X, 0.1, 0.3), COUNTS)


def test_fit_refuses_step():
    # a transition inside one point spacing leaves sigma undetermined
    with pytest.raises(ValueError, match="not determined"):
        model.fit_gaussian(X, np.where(X > 0.05, 1.0, -1.0), COUNTS)


def test_fit_refuses_scatter_beyond_counts():
    bumped = exact_curve(X, 0.1, 0.3)
    bumped[::2] = np.clip(bumped[::2] + 0.1, -1, 1)
    with pytest.raises(ValueError, match="counts"):
        model.fit_gaussian(X, bumped, COUNTS)

    # the same bump is within the scatter of four decisions a point
    model.fit_gaussian(X, bumped, np.full(21, 4))


def test_fit_refuses_garbled_sweep():
    readout = model.Readout()
    centre = round(readout.balance_word)
    curve = model.sweep(readout, np.arange(centre - 12, centre + 13), 400, 0.2e-3, seed=2)
    mean = curve.mean.copy()
    mean[10:15] = mean[10:15][::-1]
    with pytest.raises(ValueError, match="counts"):
        model.fit_gaussian(curve.difference_mv, mean, curve.count)


@pytest.mark.parametrize("difference, mean, count, reason", [
    (X, np.where(np.arange(21) == 5, np.nan, exact_curve(X, 0, 0.3)), COUNTS, "finite"),
    (X[:20], exact_curve(X, 0, 0.3), COUNTS, "equal length"),
    (X, exact_curve(X, 0, 0.3) * 1.2, COUNTS, "outside"),
    (X[:4], exact_curve(X[:4], -0.6, 0.1), COUNTS[:4], "at least 5"),
    (X, exact_curve(X, 0, 0.3), np.where(np.arange(21) == 3, 0, 400), "not positive"),
])
def test_fit_refuses_garbled_input(difference, mean, count, reason):
    with pytest.raises(ValueError, match=reason):
        model.fit_gaussian(difference, mean, count)


def test_fit_refuses_no_convergence():
    with pytest.raises(ValueError, match="converge"):
        model.fit_gaussian(X, exact_curve(X, 0.1, 0.3), COUNTS, max_evaluations=1)


# command line

def test_command_line(capsys):
    model.main(["loop", "--sigma-mv", "0.5", "--offset-mv", "-0.4", "--seed", "5", "--decisions", "20000"])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    assert abs(figures["system_sigma_mv"] / 0.5 - 1) < SIGMA_TOLERANCE
    assert abs(figures["system_offset_mv"] + 0.4) < MU_TOLERANCE_SIGMAS * 0.5 + MU_TOLERANCE_MV
    assert figures["system_sigma_ppm"] == pytest.approx(figures["system_sigma_mv"] * 60, rel=1e-5)
