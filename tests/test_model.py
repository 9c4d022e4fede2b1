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


# comparison order

def test_order_sequences():
    assert model.order_sequence("fixed_0", 6).tolist() == [0, 0, 0, 0, 0, 0]
    assert model.order_sequence("fixed_1", 6).tolist() == [1, 1, 1, 1, 1, 1]
    assert model.order_sequence("each_pair", 6).tolist() == [0, 1, 0, 1, 0, 1]
    assert model.order_sequence("bursts", 16, burst=2).tolist() == [0, 0, 1, 1, 1, 1, 0, 0,
                                                                   0, 0, 1, 1, 1, 1, 0, 0]


@pytest.mark.parametrize("sequence, decisions, burst", [
    ("alternate", 10, 2), ("", 10, 2), ("bursts", 0, 2), ("bursts", 10, 0),
])
def test_order_sequence_refuses(sequence, decisions, burst):
    with pytest.raises(ValueError):
        model.order_sequence(sequence, decisions, burst)


@pytest.mark.parametrize("order, reason", [
    ([0, 1, 0], "one value a decision"),
    (np.zeros((2, 2)), "one value a decision"),
    ([0, 1, 2, 1], "0 or 1"),
    ([0, 1, np.nan, 1], "0 or 1"),
    (-1, "0 or 1"),
])
def test_loop_refuses_garbled_order(order, reason):
    with pytest.raises(ValueError, match=reason):
        model.run_loop(model.Readout(), 4, sigma=0.4e-3, order=order)


def test_loop_order_zero_keeps_its_decisions():
    readout = model.Readout()
    plain = model.run_loop(readout, 3000, 0.4e-3, offset=0.5e-3, seed=4)
    for order in (0, np.zeros(3000, dtype=int), model.order_sequence("fixed_0", 3000)):
        run = model.run_loop(readout, 3000, 0.4e-3, offset=0.5e-3, seed=4, order=order)
        assert np.array_equal(run.words, plain.words)
        assert np.array_equal(run.dout, plain.dout)
    assert not np.any(plain.order)


@pytest.mark.parametrize("order, sign", [(0, 1), (1, -1)])
def test_loop_order_flips_own_offset_only(order, sign):
    readout = model.Readout()
    offset = 3.3 * readout.lsb
    residual = 1.2 * readout.lsb
    run = model.run_loop(readout, 300, sigma=0.0, offset=offset, residual=residual, order=order,
                         start_word=round(readout.balance_word))
    assert set(run.words[50:].tolist()) == balance_pair(readout, residual + sign * offset)
    assert np.all(run.order == order)


@pytest.mark.parametrize("order, sign", [(0, 1), (1, -1)])
def test_loop_follows_drift(order, sign):
    # 0.02 LSB a decision puts the own offset at 40 LSB after 2000 decisions
    readout = model.Readout()
    drift = 0.02 * readout.lsb
    run = model.run_loop(readout, 2000, sigma=0.0, drift=drift, order=order,
                         start_word=round(readout.balance_word))
    n = np.arange(1800, 2000)
    expected = readout.balance_word - sign * drift * n / readout.lsb
    assert np.all(np.abs(run.words[n] - expected) < 1.5)


def test_sweep_order_flips_own_offset_only():
    readout = model.Readout(shift=0.0)
    words = np.arange(round(readout.balance_word) - 60, round(readout.balance_word) + 61, 4)
    centres = []
    for order in (0, 1):
        curve = model.sweep(readout, words, 400, 0.3e-3, offset=1.5e-3, residual=0.2e-3, order=order)
        centres.append(model.fit_gaussian(curve.difference_mv, curve.mean, curve.count).mu)
    assert centres[0] == pytest.approx(1.7, abs=0.05)
    assert centres[1] == pytest.approx(-1.3, abs=0.05)


@pytest.mark.parametrize("order", [-1, 2, 0.5, [0, 1]])
def test_sweep_refuses_order(order):
    with pytest.raises(ValueError, match="ORDER"):
        model.sweep(model.Readout(), [205000, 205001], 10, 0.3e-3, order=order)


# readings

def burst_words(values, burst):
    """Words that sit at 1000 in the first half of each burst and at its value in the second."""
    return np.concatenate([[1000] * (burst // 2) + [value] * (burst - burst // 2) for value in values])


def test_readings_average_the_tail_of_each_burst():
    words = burst_words([1, 2, 3, 4, 10, 20, 30, 50], burst=10)
    assert model.readings(words, burst=10).tolist() == [2.5, 27.5]

    # the whole burst takes in the junk of the first half
    assert model.readings(words, burst=10, tail=1.0).tolist() == [501.25, 513.75]


@pytest.mark.parametrize("words, tail, reason", [
    (burst_words([1, 2, 3, 4], 10)[:-1], 0.5, "whole number"),
    (np.array([]), 0.5, "whole number"),
    (burst_words([1, 2, 3, 4], 10).reshape(4, 10), 0.5, "whole number"),
    (burst_words([1, 2, 3, 4], 10), 0.0, "tail"),
    (burst_words([1, 2, 3, 4], 10), 1.5, "tail"),
    (np.where(np.arange(40) == 7, np.nan, 5.0), 0.5, "finite"),
])
def test_readings_refuse(words, tail, reason):
    with pytest.raises(ValueError, match=reason):
        model.readings(words, burst=10, tail=tail)


# readout error in each ORDER sequence

OWN_OFFSET = 1.9e-3


def quiet_error(sequence, start_side=None, **arguments):
    readout = model.Readout()
    start = None
    if start_side is not None:
        below, above = model.approach_words(readout, 0.0, arguments.get("offset", OWN_OFFSET))
        start = below if start_side == "below" else above
    arguments.setdefault("offset", OWN_OFFSET)
    return model.readout_error(readout, sequence, 0.0, start_word=start, count=1, **arguments)


def test_readout_error_fixed_orders_carry_the_offset():
    half_lsb = model.Readout().lsb / 2
    assert quiet_error("fixed_0") == pytest.approx(OWN_OFFSET, abs=half_lsb)
    assert quiet_error("fixed_1") == pytest.approx(-OWN_OFFSET, abs=half_lsb)


def test_readout_error_bursts_cancel_the_own_offset_only():
    half_lsb = model.Readout().lsb / 2
    assert abs(quiet_error("bursts")) < half_lsb
    assert quiet_error("bursts", residual=0.4e-3) == pytest.approx(0.4e-3, abs=half_lsb)


@pytest.mark.parametrize("side, sign", [("below", 1), ("above", -1)])
def test_readout_error_each_pair_stalls_where_it_enters(side, sign):
    # without noise the two orders disagree anywhere inside plus and minus the offset. the
    # order-0 decisions come two steps apart, so the loop stops up to 1.5 LSB inside the edge
    lsb = model.Readout().lsb
    assert quiet_error("each_pair", side) == pytest.approx(sign * OWN_OFFSET, abs=1.5 * lsb)


def test_readout_error_fixed_order_follows_drift():
    # the readings average decisions 500 to 999 of each of four bursts, mean 2249.5
    drift = 0.4e-3
    expected = OWN_OFFSET + drift / model.BURST_DECISIONS * 2249.5
    error = quiet_error("fixed_0", drift_per_burst=drift)
    assert error == pytest.approx(expected, abs=model.Readout().lsb)


def test_readout_error_bursts_cancel_linear_drift():
    assert abs(quiet_error("bursts", drift_per_burst=1e-3)) < model.Readout().lsb


def test_order_toggled_each_burst_leaves_half_the_drift():
    # 0 1 0 1 bursts leave -delta / 2 in the mean of four, where 0 1 1 0 leaves none
    readout = model.Readout()
    burst = model.BURST_DECISIONS
    decisions = 4 * burst
    drift = 1e-3
    order = (np.arange(decisions) // burst) % 2
    run = model.run_loop(readout, decisions, 0.0, OWN_OFFSET, order=order, drift=drift / burst,
                         start_word=round(readout.balance_word))
    error = (readout.balance_word - model.readings(run.words, burst).mean()) * readout.lsb
    assert error == pytest.approx(-drift / 2, abs=readout.lsb)


def test_readout_error_with_noise():
    readout = model.Readout()
    offset = 5.7e-3
    below, above = model.approach_words(readout, 0.37e-3, offset)
    fixed = model.readout_error(readout, "fixed_0", 0.37e-3, offset, start_word=below)
    bursts = model.readout_error(readout, "bursts", 0.37e-3, offset, start_word=above)
    assert fixed == pytest.approx(offset, abs=0.1e-3)
    assert abs(bursts) < 0.1e-3


def test_readout_error_refuses_no_readings():
    with pytest.raises(ValueError, match="reading"):
        model.readout_error(model.Readout(), "bursts", 0.0, OWN_OFFSET, count=0)


def test_readout_error_refuses_bursts_too_short_for_the_offset():
    # 2 x 1.9 mV is 47 steps, more than the 40 in the first half of an 80-decision burst
    with pytest.raises(ValueError, match="too short"):
        model.readout_error(model.Readout(), "bursts", 0.0, OWN_OFFSET, burst=80)
    model.readout_error(model.Readout(), "bursts", 0.0, OWN_OFFSET, burst=100, count=1)


def test_approach_words_lie_outside_the_band():
    readout = model.Readout()
    below, above = model.approach_words(readout, 0.4e-3, 5e-3, drift_per_burst=0.1e-3, bursts=16)
    reach = (5e-3 + 1.6e-3 + 2.4e-3) / readout.lsb
    assert below < readout.balance_word - reach and above > readout.balance_word + reach


@pytest.mark.parametrize("first, second, worse", [(3, -5, -5), (-5, 3, -5), (5, -3, 5), (-3, 5, 5)])
def test_larger_keeps_the_sign(first, second, worse):
    assert model.larger(first, second) == worse


# order figures at 0.37 mV noise and 1.9 mV offset sigma

@pytest.fixture(scope="module")
def order_figures():
    return model.order_figures(0.37e-3, 1.9e-3)


def test_order_figure_names(order_figures):
    names = {"offset_mv", "drift_mv_per_burst", "each_pair_band_mv", "each_pair_band_ppm"}
    for sequence in ("fixed", "each_pair", "bursts"):
        for case in ("", "noiseless_", "drift_", "drift_noiseless_"):
            names |= {f"{sequence}_{case}error_mv", f"{sequence}_{case}error_ppm"}
    assert set(order_figures) == names
    for name, value in order_figures.items():
        if name.endswith("_ppm"):
            assert value == pytest.approx(order_figures[name[:-4] + "_mv"] * 60, rel=1e-9)


def test_order_figures_fixed(order_figures):
    assert order_figures["offset_mv"] == pytest.approx(5.7)
    assert order_figures["fixed_error_mv"] == pytest.approx(5.7, abs=0.1)
    assert order_figures["fixed_noiseless_error_mv"] == pytest.approx(5.7, abs=0.05)

    # the offset at the mean time of the readings, 8.25 bursts in
    assert order_figures["fixed_drift_error_mv"] == pytest.approx(5.7 + 0.825, abs=0.1)
    assert order_figures["fixed_drift_noiseless_error_mv"] == pytest.approx(5.7 + 0.825, abs=0.05)


def test_order_figures_bursts(order_figures):
    for case in ("", "noiseless_", "drift_", "drift_noiseless_"):
        assert abs(order_figures[f"bursts_{case}error_mv"]) < 0.05


def test_order_figures_each_pair(order_figures):
    assert abs(order_figures["each_pair_noiseless_error_mv"]) == pytest.approx(5.7, abs=0.13)

    # the band lies inside the offset less two noise sigmas
    band = order_figures["each_pair_band_mv"]
    assert 5.7 - 4 * 0.37 < band < 5.7 - 2 * 0.37
    # the larger error of the two starts, which is at least the band
    assert band <= abs(order_figures["each_pair_error_mv"]) < band + 0.3


@pytest.mark.parametrize("noise, offset_sigma", [
    (float("nan"), 1.9e-3), (0.37e-3, float("inf")), (-0.1e-3, 1.9e-3), (0.37e-3, 0.0),
])
def test_order_figures_refuse(noise, offset_sigma):
    with pytest.raises(ValueError):
        model.order_figures(noise, offset_sigma)


# gaussian fit in both orders

def curve_of(x, mean, count):
    x = np.asarray(x, dtype=float)
    return model.Curve(word=np.arange(x.size), difference_mv=x, difference_ppm=x * 60,
                       mean=np.asarray(mean, dtype=float), count=np.asarray(count, dtype=float))


def exact_order_curves(mu, own_offset, sigma_0, sigma_1):
    x_0 = np.linspace(-5.0, 5.0, 41) + mu + own_offset
    x_1 = np.linspace(-5.0, 5.0, 41) + mu - own_offset
    return (curve_of(x_0, exact_curve(x_0, mu + own_offset, sigma_0), np.full(41, 400)),
            curve_of(x_1, exact_curve(x_1, mu - own_offset, sigma_1), np.full(41, 400)))


def test_two_orders_exact_curves():
    low, high = exact_order_curves(0.3, 1.9, 0.35, 0.45)
    fit = model.fit_two_orders(low, high)
    assert fit.mu == pytest.approx(0.3, abs=1e-6)
    assert fit.own_offset == pytest.approx(1.9, abs=1e-6)
    assert fit.sigma == pytest.approx(0.4, rel=1e-6)
    assert fit.order_0.sigma == pytest.approx(0.35, rel=1e-6)
    assert fit.order_1.sigma == pytest.approx(0.45, rel=1e-6)

    fit_ppm = model.fit_two_orders(low, high, unit="ppm")
    assert fit_ppm.mu == pytest.approx(18.0, abs=1e-4)
    assert fit_ppm.sigma == pytest.approx(24.0, rel=1e-6)

    # the curves handed over the wrong way round swap the own offset, not the centre
    swapped = model.fit_two_orders(high, low)
    assert swapped.own_offset == pytest.approx(-1.9, abs=1e-6)
    assert swapped.mu == pytest.approx(0.3, abs=1e-6)


@pytest.mark.parametrize("residual_mv, offset_mv", [(0.25, 1.9), (-0.25, -1.9), (0.0, 5.7)])
@pytest.mark.parametrize("source", ["loop", "sweep"])
def test_two_orders_recover_model_curves(source, residual_mv, offset_mv):
    readout = model.Readout(shift=0.0)
    sigma = 0.37e-3
    curves = []
    for order in (0, 1):
        threshold = residual_mv * 1e-3 + (1 - 2 * order) * offset_mv * 1e-3
        if source == "loop":
            curves.append(model.run_loop(readout, 20000, sigma, offset_mv * 1e-3, seed=7 + order,
                                         order=order, residual=residual_mv * 1e-3).curve)
        else:
            centre = round(readout.balance_word - threshold / readout.lsb)
            words = np.arange(centre - 20, centre + 21)
            curves.append(model.sweep(readout, words, 400, sigma, offset_mv * 1e-3, seed=7 + order,
                                      order=order, residual=residual_mv * 1e-3))
    fit = model.fit_two_orders(*curves)
    check_recovered(fit, residual_mv, 0.37)
    assert fit.own_offset == pytest.approx(offset_mv, abs=MU_TOLERANCE_SIGMAS * 0.37 + MU_TOLERANCE_MV)


def test_two_orders_tolerance_catches_factor_two_and_sign():
    low, high = exact_order_curves(0.3, 1.9, 0.35, 0.45)
    fit = model.fit_two_orders(low, high)
    for mu, sigma in ((0.3, 0.8), (0.3, 0.2), (-0.3, 0.4), (1.9, 0.4)):
        with pytest.raises(AssertionError):
            check_recovered(fit, mu, sigma)


def flat(x):
    return np.ones_like(x)


def one_sided(x):
    return exact_curve(x, x.min() - 1.0, 0.3)


def garbled(x):
    mean = exact_curve(x, 0.0, 0.3)
    mean[18:23] = mean[18:23][::-1]
    return mean


@pytest.mark.parametrize("bad_order", [0, 1])
@pytest.mark.parametrize("shape, reason", [(flat, "flat"), (one_sided, "one-sided"), (garbled, "counts")])
def test_two_orders_refuse_a_bad_curve_in_either_order(bad_order, shape, reason):
    x = np.linspace(-1.0, 1.0, 41)
    good = curve_of(x, exact_curve(x, 0.0, 0.3), np.full(41, 400))
    bad = curve_of(x, shape(x), np.full(41, 400))
    curves = (bad, good) if bad_order == 0 else (good, bad)
    with pytest.raises(ValueError, match=f"ORDER {bad_order} curve: .*{reason}"):
        model.fit_two_orders(*curves)


def test_two_orders_refuse_a_missing_curve_or_unit():
    low, high = exact_order_curves(0.3, 1.9, 0.35, 0.45)
    with pytest.raises(ValueError, match="ORDER 1: no readout curve"):
        model.fit_two_orders(low, None)
    with pytest.raises(ValueError, match="ORDER 0: no readout curve"):
        model.fit_two_orders((low.difference_mv, low.mean, low.count), high)
    with pytest.raises(ValueError, match="unit"):
        model.fit_two_orders(low, high, unit="v")


# command line, ORDER sequences

def run_command(capsys, *argv):
    model.main(["loop", *argv])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def test_command_line_order_high(capsys):
    figures = run_command(capsys, "--order", "fixed_1", "--sigma-mv", "0.5", "--offset-mv", "-0.4",
                          "--seed", "5", "--decisions", "20000")
    assert abs(figures["system_offset_mv"] - 0.4) < MU_TOLERANCE_SIGMAS * 0.5 + MU_TOLERANCE_MV
    assert figures["readout_error_mv"] == pytest.approx(0.4, abs=0.05)
    assert figures["readings"] == 5


def test_command_line_bursts(capsys):
    figures = run_command(capsys, "--order", "bursts", "--sigma-mv", "0.37", "--offset-mv", "1.9",
                          "--drift-mv", "0.2", "--decisions", "20000")
    assert abs(figures["readout_error_mv"]) < 0.05
    assert figures["readout_error_ppm"] == pytest.approx(figures["readout_error_mv"] * 60, rel=1e-5)
    assert "system_sigma_mv" not in figures


def test_command_line_each_pair_stalls(capsys):
    # from N_R = N_S the loop comes from below and stops near the top of the band
    figures = run_command(capsys, "--order", "each_pair", "--sigma-mv", "0", "--offset-mv", "1.9",
                          "--decisions", "8000")
    assert figures["readout_error_mv"] == pytest.approx(1.9, abs=0.1)


@pytest.mark.parametrize("argv", [["--order", "alternate"], ["--decisions", "3000"],
                                  ["--burst", "0"]])
def test_command_line_refuses(argv):
    with pytest.raises(SystemExit):
        model.main(["loop", *argv])
