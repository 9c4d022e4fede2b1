#!/usr/bin/env python3
"""Behavioural model of textor-latch: decision time, offset, noise and the bang-bang readout
in each comparison order.

The readout loop and its Gaussian fit follow "A CMOS Fractional-N PLL-Based Microwave
Chemical Sensor With 1.5% Permittivity Accuracy" (IEEE Trans. Microwave Theory and
Techniques, 2013), Section II-B, Section IV-E and Section VI-A.

Units are SI (V, s, F, Hz) unless a name says otherwise (_mv, _ppm, _um, _c).
"""

import argparse
import math
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np
from scipy import optimize, special

BOLTZMANN = 1.380649e-23        # J/K
ZERO_CELSIUS = 273.15           # K

# hold network, from the cap_cmim size and the top-plate load
HOLD_CAPACITANCE = 2e-12        # F, C_S and C_R each
TOP_PLATE_CAPACITANCE = 0.3e-12 # F, C_p + C_in on each top plate, with a 20 um2 input pair

# kit mismatch model (delvto of sg13_lv_nmos), one device
AVT_LV_NMOS_MV_UM = 3.9         # mV um


def top_plate_divider(c_hold=HOLD_CAPACITANCE, c_top=TOP_PLATE_CAPACITANCE):
    """k = C / (C + C_p + C_in), the share of the held difference that reaches the preamplifier.

    c_hold: hold capacitor C (F). c_top: C_p + C_in on one top plate (F).
    """
    return c_hold / (c_hold + c_top)


TOP_PLATE_DIVIDER = top_plate_divider()    # about 0.87


# decision time

class Regeneration(NamedTuple):
    t_fixed: float    # s, clock to output, independent of overdrive
    tau: float        # s, StrongARM regeneration time constant


def decision_time(dv, t_fixed, tau, gain, k=TOP_PLATE_DIVIDER, v_swing=0.6):
    """t_d = t_fixed + tau * ln(v_swing / (gain * k * dv)), in s.

    dv: held difference at VC (V, positive, scalar or array). gain: preamplifier differential
    gain. k: top-plate divider. v_swing: latch output swing at which the decision is taken
    (V, VDD/2, 0.6 V at 1.2 V). t_fixed, tau: from fit_regeneration with the same v_swing.
    """
    dv = np.asarray(dv, dtype=float)
    if not np.all(np.isfinite(dv)) or np.any(dv <= 0):
        raise ValueError("overdrive must be positive and finite")
    latch_input = gain * k * dv

    # an input already past the swing leaves only the fixed delay, so the log is held at zero
    t = t_fixed + tau * np.maximum(np.log(v_swing / latch_input), 0.0)
    return float(t) if t.ndim == 0 else t


def fit_regeneration(overdrive, delay, v_swing=0.6):
    """Least-squares fit of t = t_fixed + tau * ln(v_swing / overdrive).

    overdrive: differential input of the StrongARM latch (V), at least three distinct values
    (2, 5, 15 and 50 mV serve). delay: StrongARM plus SR latch delay at each (s).
    v_swing: as in decision_time (V). Returns Regeneration(t_fixed, tau).
    """
    overdrive = np.asarray(overdrive, dtype=float)
    delay = np.asarray(delay, dtype=float)
    if overdrive.ndim != 1 or overdrive.shape != delay.shape:
        raise ValueError("overdrive and delay must be 1-D and of equal length")
    if not (np.all(np.isfinite(overdrive)) and np.all(np.isfinite(delay))):
        raise ValueError("overdrive or delay is not finite")
    if np.any(overdrive <= 0) or np.any(delay <= 0):
        raise ValueError("overdrive and delay must be positive")
    if np.unique(overdrive).size < 3:
        raise ValueError("the fit needs at least three distinct overdrives")

    # straight line in ln(v_swing / overdrive): intercept t_fixed, slope tau
    design = np.column_stack([np.ones_like(overdrive), np.log(v_swing / overdrive)])
    (t_fixed, tau), *_ = np.linalg.lstsq(design, delay, rcond=None)
    if tau <= 0:
        raise ValueError(f"fitted tau is {tau:.3g} s; the delays do not fall with overdrive")
    return Regeneration(float(t_fixed), float(tau))


# offset

class OffsetSigma(NamedTuple):
    preamp: float     # V at VC
    strongarm: float  # V at VC
    other: float      # V at VC
    total: float      # V at VC, root sum of squares


def pelgrom_pair_sigma(avt_mv_um, w_um, l_um):
    """Offset sigma of a matched pair, sqrt(2) * A_vt / sqrt(W L), in V.

    avt_mv_um: A_vt of one device (mV um). w_um, l_um: total width and length of one device (um).
    """
    if avt_mv_um < 0 or w_um <= 0 or l_um <= 0:
        raise ValueError("A_vt must be non-negative and the device size positive")
    return math.sqrt(2) * avt_mv_um / math.sqrt(w_um * l_um) * 1e-3


def offset_sigma(avt_mv_um, preamp_w_um, preamp_l_um, strongarm_w_um, strongarm_l_um,
                 gain, k=TOP_PLATE_DIVIDER, other=0.0):
    """Offset sigma referred to the held difference at VC, in V.

    avt_mv_um: A_vt of one input device (mV um, AVT_LV_NMOS_MV_UM for sg13_lv NMOS).
    preamp_*: one preamplifier input device (cells/tl_preamp.spice, w=40u l=0.5u).
    strongarm_*: one StrongARM input device (cells/tl_strongarm.spice, w=8u l=0.3u).
    gain: preamplifier differential gain. k: top-plate divider.
    other: any further term already referred to VC (V), such as loads or switch injection.
    """
    if gain <= 0 or not 0 < k <= 1:
        raise ValueError("gain must be positive and k in (0, 1]")
    preamp = pelgrom_pair_sigma(avt_mv_um, preamp_w_um, preamp_l_um) / k
    strongarm = pelgrom_pair_sigma(avt_mv_um, strongarm_w_um, strongarm_l_um) / (gain * k)
    total = math.sqrt(preamp**2 + strongarm**2 + other**2)
    return OffsetSigma(preamp, strongarm, other, total)


# noise

class NoiseEstimate(NamedTuple):
    hold: float       # V rms at VC, sampled kT/C of C_S and C_R
    vcm: float        # V rms at VC, VCM sampled on both capacitors
    top_plate: float  # V rms at VC, floating top plates
    preamp: float     # V rms at VC, preamplifier over gain and k
    total: float      # V rms at VC, root sum of squares


def input_noise(temperature_c, preamp_output_rms, gain, k=TOP_PLATE_DIVIDER,
                c_hold=HOLD_CAPACITANCE, c_top=TOP_PLATE_CAPACITANCE, vcm_rms=None):
    """Input-referred noise estimate at the held difference, in V rms.

    temperature_c: junction temperature (C). preamp_output_rms: differential output noise of the
    preamplifier over its band (V rms, from its .noise run). gain, k: as in offset_sigma.
    c_hold: C_S and C_R each (F). c_top: C_p + C_in on one top plate (F).
    vcm_rms: VCM noise over the sampling band (V rms). Without it VCM is taken as one more
    kT/C on each capacitor.

    The top-plate term is the full 2kT(1/C + 1/(C_p + C_in)) across S_X. The preamplifier's
    band limit removes part of it, so this term is an upper bound.
    """
    if gain <= 0 or not 0 < k <= 1 or c_hold <= 0 or c_top <= 0:
        raise ValueError("gain, k and the capacitances must be positive, k at most 1")
    kt = BOLTZMANN * (temperature_c + ZERO_CELSIUS)
    if kt <= 0:
        raise ValueError("temperature below absolute zero")

    hold = math.sqrt(2 * kt / c_hold)
    vcm = hold if vcm_rms is None else math.sqrt(2) * vcm_rms
    top_plate = math.sqrt(2 * kt * (1 / c_hold + 1 / c_top))
    preamp = preamp_output_rms / (gain * k)
    total = math.sqrt(hold**2 + vcm**2 + top_plate**2 + preamp**2)
    return NoiseEstimate(hold, vcm, top_plate, preamp, total)


# bang-bang readout

def volts_to_ppm(dv, kvco=600e6, f_vco=10e9):
    """VC difference (V) as a VCO frequency difference in ppm, Kvco * dv / f_vco * 1e6.

    kvco: VCO gain (Hz/V). f_vco: VCO frequency (Hz).
    """
    return kvco * dv / f_vco * 1e6


@dataclass(frozen=True)
class Readout:
    """The sensor PLL around the comparator.

    Each VCO locks to 8 N f_ref, so with equations (3) and (4) of Section II-B the held
    difference is V_S - V_R = (8 f_ref (N_S - N_R) + shift) / Kvco, and balance gives
    equation (7). The reference divider is N_R = word / 2**fractional_bits.

    The paper's divider has 25 fractional bits. The default of 12 puts one step near a
    fifth of a 0.4 mV noise sigma, so the closed loop dithers across the whole transition.
    """
    f_ref: float = 25e6           # Hz, reference clock (Table I)
    kvco: float = 600e6           # Hz/V, both VCOs (Table I)
    prescale: int = 8             # on-chip divide-by-8 ahead of both dividers
    n_sensor: int = 50            # N_S, puts the sensor VCO at 10 GHz
    fractional_bits: int = 12     # step of 48.8 kHz, 4.9 ppm, 0.081 mV at VC
    word_bits: int = 18           # N_R up to 64, saturating
    shift: float = 10e6           # Hz, f_free_R - f_free_S, an example sensor shift

    @property
    def f_vco(self):
        return self.prescale * self.n_sensor * self.f_ref

    @property
    def word_max(self):
        return 2**self.word_bits - 1

    @property
    def lsb(self):
        """One word step as a VC difference (V)."""
        return self.prescale * self.f_ref / 2**self.fractional_bits / self.kvco

    @property
    def shift_v(self):
        return self.shift / self.kvco

    @property
    def balance_word(self):
        """Word at which V_S = V_R (not an integer in general)."""
        return (self.n_sensor + self.shift / (self.prescale * self.f_ref)) * 2**self.fractional_bits

    def difference(self, word):
        """Divider difference N_S - N_R as its share of V_S - V_R (V)."""
        n_reference = np.asarray(word, dtype=float) / 2**self.fractional_bits
        return self.prescale * self.f_ref * (self.n_sensor - n_reference) / self.kvco

    def held(self, word):
        """V_S - V_R for a word (V)."""
        return self.difference(word) + self.shift_v


@dataclass(frozen=True)
class Curve:
    """Mean comparator output against divider difference, ascending in difference.

    mean is the average of DOUT counted as +1 and -1, so it rises from -1 to +1 through the
    transition. difference_mv and difference_ppm are N_S - N_R as a VC difference and as ppm
    of the sensor VCO frequency.
    """
    word: np.ndarray
    difference_mv: np.ndarray
    difference_ppm: np.ndarray
    mean: np.ndarray
    count: np.ndarray


@dataclass(frozen=True)
class LoopRun:
    words: np.ndarray     # word in use at each decision
    dout: np.ndarray      # decision, True when the sensor sample is higher
    curve: Curve          # both orders together when ORDER changes within the run
    order: np.ndarray     # ORDER at each decision


def tally(readout, words, dout):
    """Curve of every word in words, with the number of decisions taken at each."""
    words = np.asarray(words, dtype=np.int64)
    signed = np.where(np.asarray(dout, dtype=bool), 1.0, -1.0)
    visited, inverse, count = np.unique(words, return_inverse=True, return_counts=True)
    mean = np.bincount(inverse, weights=signed) / count

    ascending = np.argsort(readout.difference(visited))
    difference = readout.difference(visited[ascending])
    return Curve(word=visited[ascending],
                 difference_mv=difference * 1e3,
                 difference_ppm=volts_to_ppm(difference, readout.kvco, readout.f_vco),
                 mean=mean[ascending],
                 count=count[ascending])


def order_signs(order, decisions):
    """Sign with which the comparator's own offset enters at each decision, +1 for ORDER 0.

    order: None for ORDER low throughout, 0 or 1 for the whole run, or one 0 or 1 a decision.
    """
    if order is None:
        order = 0
    order = np.asarray(order)
    if order.ndim == 0:
        order = np.full(decisions, order.item())
    if order.shape != (decisions,):
        raise ValueError(f"ORDER needs one value a decision, {decisions} in all")
    if not np.all((order == 0) | (order == 1)):
        raise ValueError("ORDER values must be 0 or 1")
    return 1.0 - 2.0 * order.astype(float)


def run_loop(readout, decisions, sigma, offset=0.0, seed=1, start_word=None, order=None,
             drift=0.0, residual=0.0):
    """Closed bang-bang loop for a number of decisions.

    sigma: comparator and system noise at VC (V rms). offset: the comparator's own offset,
    input-referred (V), a positive offset needing a higher sensor sample for DOUT = 1 with
    ORDER low. start_word: defaults to N_R = N_S. Each decision steps the word by one, up on
    DOUT = 1 so that V_R rises.

    order: ORDER as order_signs takes it, low when omitted. With ORDER high the own offset
    enters with the opposite sign. drift: change of the own offset at each decision (V).
    residual: offset ahead of the input join (V), which keeps its sign in both orders.
    """
    if decisions < 1 or sigma < 0:
        raise ValueError("decisions must be at least 1 and sigma non-negative")
    word = round(readout.n_sensor * 2**readout.fractional_bits) if start_word is None else int(start_word)
    if not 0 <= word <= readout.word_max:
        raise ValueError("start word outside the word range")
    signs = order_signs(order, decisions)
    noise = np.random.default_rng(seed).normal(0.0, sigma, decisions)
    threshold = signs * (offset + drift * np.arange(decisions)) + residual

    words = np.empty(decisions, dtype=np.int64)
    dout = np.empty(decisions, dtype=bool)
    held_at_zero = float(readout.held(0))
    for n, (noise_v, threshold_v) in enumerate(zip(noise.tolist(), threshold.tolist())):
        held = held_at_zero - word * readout.lsb
        decision = held + noise_v - threshold_v > 0
        words[n] = word
        dout[n] = decision
        word = min(word + 1, readout.word_max) if decision else max(word - 1, 0)

    return LoopRun(words=words, dout=dout, curve=tally(readout, words, dout),
                   order=(signs < 0).astype(np.int8))


def sweep(readout, words, decisions_per_word, sigma, offset=0.0, seed=1, order=0, residual=0.0):
    """Open-loop curve: the word held at each value for decisions_per_word decisions.

    order: ORDER for the whole sweep, 0 or 1. offset and residual as in run_loop.
    """
    words = np.asarray(words, dtype=np.int64)
    if words.ndim != 1 or words.size == 0 or decisions_per_word < 1 or sigma < 0:
        raise ValueError("words must be a non-empty list and decisions_per_word at least 1")
    if np.any(words < 0) or np.any(words > readout.word_max):
        raise ValueError("word outside the word range")
    if order not in (0, 1):
        raise ValueError("a sweep holds ORDER at 0 or 1")
    threshold = (1.0 - 2.0 * order) * offset + residual
    noise = np.random.default_rng(seed).normal(0.0, sigma, (words.size, decisions_per_word))
    dout = readout.held(words)[:, None] + noise - threshold > 0
    return tally(readout, np.repeat(words, decisions_per_word), dout.ravel())


# comparison order

ORDER_SEQUENCES = ("fixed_0", "fixed_1", "each_pair", "bursts")

# 1 ms at a 1 MHz PHI. the loop must cross 2 Vos after each change of ORDER (140 decisions
# for 5.7 mV) inside the first half of a burst, which the reading leaves out
BURST_DECISIONS = 1000
READING_TAIL = 0.5
BURSTS_PER_READING = 4
READINGS = 4

OFFSET_SIGMAS = 3
DRIFT_PER_BURST = 0.1e-3        # V, far above a thermal drift over 1 ms, so that a residue shows
ORDER_SEED = 1


def order_sequence(sequence, decisions, burst=BURST_DECISIONS):
    """ORDER at each decision for one of ORDER_SEQUENCES.

    In bursts mode ORDER is bit 1 XOR bit 0 of the burst count, 0 1 1 0 0 1 1 0, with burst
    decisions to a burst.
    """
    if decisions < 1 or burst < 1:
        raise ValueError("decisions and burst must be at least 1")
    n = np.arange(decisions)
    if sequence == "fixed_0":
        return np.zeros(decisions, dtype=np.int8)
    if sequence == "fixed_1":
        return np.ones(decisions, dtype=np.int8)
    if sequence == "each_pair":
        return (n % 2).astype(np.int8)
    if sequence == "bursts":
        count = n // burst
        return ((count ^ (count >> 1)) & 1).astype(np.int8)
    raise ValueError(f"unknown ORDER sequence {sequence!r}, choose from {', '.join(ORDER_SEQUENCES)}")


def readings(words, burst=BURST_DECISIONS, tail=READING_TAIL):
    """Readings of a run: the mean word over the last tail share of each burst, averaged over
    each group of four bursts. Returns one reading (a fractional word) a group.

    words: word at each decision, a whole number of groups of four bursts.
    """
    words = np.asarray(words, dtype=float)
    group = BURSTS_PER_READING * burst
    if burst < 1 or not 0 < tail <= 1:
        raise ValueError("burst must be at least 1 and tail in (0, 1]")
    if words.ndim != 1 or words.size == 0 or words.size % group:
        raise ValueError(f"{words.size} words are not a whole number of readings of {group} decisions")
    if not np.all(np.isfinite(words)):
        raise ValueError("a word is not finite")
    kept = max(1, round(tail * burst))
    per_burst = words.reshape(-1, burst)[:, -kept:].mean(axis=1)
    return per_burst.reshape(-1, BURSTS_PER_READING).mean(axis=1)


def readout_error(readout, sequence, sigma, offset, drift_per_burst=0.0, residual=0.0,
                  start_word=None, seed=ORDER_SEED, burst=BURST_DECISIONS, count=READINGS):
    """Mean of count readings less the balance word, as a held difference at VC (V).

    A positive error reads as a higher sensor sample, as a positive offset does with ORDER
    low. drift_per_burst: change of the own offset over one burst (V). Other arguments as in
    run_loop.
    """
    if count < 1:
        raise ValueError("at least one reading")
    if sequence == "bursts" and 2 * abs(offset) / readout.lsb > (1 - READING_TAIL) * burst:
        raise ValueError("bursts too short for the loop to cross twice the offset before the reading")
    decisions = BURSTS_PER_READING * burst * count
    run = run_loop(readout, decisions, sigma, offset, seed, start_word,
                   order=order_sequence(sequence, decisions, burst),
                   drift=drift_per_burst / burst, residual=residual)
    return float((readout.balance_word - readings(run.words, burst).mean()) * readout.lsb)


def larger(first, second):
    """The one of two signed values with the larger magnitude."""
    return first if abs(first) >= abs(second) else second


def approach_words(readout, sigma, offset, drift_per_burst=0.0, bursts=BURSTS_PER_READING * READINGS):
    """Start words below and above balance, outside any band the loop can stall in."""
    span = abs(offset) + abs(drift_per_burst) * bursts + 6 * sigma
    distance = math.ceil(span / readout.lsb) + 8
    centre = round(readout.balance_word)
    return centre - distance, centre + distance


def order_figures(noise_sigma, offset_sigma, drift_per_burst=DRIFT_PER_BURST, readout=None,
                  seed=ORDER_SEED):
    """Readout error of each sequence from a 3 sigma offset, in mV at VC and in ppm.

    noise_sigma: noise at VC (V rms). offset_sigma: the comparator's own offset sigma (V).
    drift_per_burst: the linear drift of the drift cases (V a burst). Each case runs from a
    start word below balance and from one above it, and keeps the larger error.

    Names: SEQUENCE_error (offset, noise), SEQUENCE_noiseless_error, SEQUENCE_drift_error
    (offset and drift, noise), SEQUENCE_drift_noiseless_error, with SEQUENCE fixed (ORDER
    low), each_pair or bursts, each in _mv and _ppm. each_pair_band is half the spread of
    the each-pair errors from the two starts with noise, the band in which that loop stalls.
    """
    values = (noise_sigma, offset_sigma, drift_per_burst)
    if not all(math.isfinite(value) for value in values):
        raise ValueError("noise, offset sigma and drift must be finite")
    if noise_sigma < 0 or offset_sigma <= 0:
        raise ValueError("noise must be non-negative and the offset sigma positive")
    readout = readout or Readout()
    offset = OFFSET_SIGMAS * offset_sigma
    starts = approach_words(readout, noise_sigma, offset, drift_per_burst)

    def ppm(volts):
        return volts_to_ppm(volts, readout.kvco, readout.f_vco)

    errors = {}
    for name, sequence in (("fixed", "fixed_0"), ("each_pair", "each_pair"), ("bursts", "bursts")):
        for case, drift in (("", 0.0), ("drift_", drift_per_burst)):
            for quiet, sigma in (("", noise_sigma), ("noiseless_", 0.0)):
                errors[f"{name}_{case}{quiet}error"] = [
                    readout_error(readout, sequence, sigma, offset, drift, start_word=start, seed=seed)
                    for start in starts]

    figures = {"offset_mv": offset * 1e3, "drift_mv_per_burst": drift_per_burst * 1e3}
    for name, (below, above) in errors.items():
        error = larger(below, above)
        figures[f"{name}_mv"] = error * 1e3
        figures[f"{name}_ppm"] = ppm(error)
    below, above = errors["each_pair_error"]
    figures["each_pair_band_mv"] = (below - above) / 2 * 1e3
    figures["each_pair_band_ppm"] = ppm((below - above) / 2)
    return figures


# gaussian fit

# the deviance follows chi-square with points less two degrees of freedom once the counts
# are large, so a true Gaussian curve then fails this bound once in 10,000 fits. a bound on
# the probability rather than on a fixed reduced chi-square holds for any number of points.
FIT_P_MIN = 1e-4

# a standard error of 0.5 in ln(sigma) is a factor of 1.65 either way, beyond which sigma
# counts as undetermined
FIT_LOG_SIGMA_ERROR_MAX = 0.5

MIN_POINTS = 5


class GaussianFit(NamedTuple):
    mu: float           # transition, in the unit of the difference
    sigma: float        # in the unit of the difference
    mu_error: float     # one standard error
    sigma_error: float  # one standard error
    deviance: float     # binomial deviance at the fit
    dof: int            # points less two
    p_value: float      # chi-square probability of the deviance


def _deviance_residuals(p, ones, count):
    p = np.clip(p, 1e-15, 1 - 1e-15)
    zeros = count - ones
    term = special.xlogy(ones, ones / (count * p)) + special.xlogy(zeros, zeros / (count * (1 - p)))
    return np.sign(ones / count - p) * np.sqrt(np.maximum(2 * term, 0.0))


def _start(x, mean, count):
    """Starting mu and sigma from a probit line through the points inside the transition."""
    inside = np.abs(mean) < 0.95
    if np.count_nonzero(inside) >= 2 and np.ptp(x[inside]) > 0:
        probit = special.ndtri((1 + mean[inside]) / 2)
        slope, intercept = np.polyfit(x[inside], probit, 1, w=np.sqrt(count[inside]))
        if slope > 0:
            return -intercept / slope, 1 / slope

    # no usable middle: start at the gap between the last low and the first high point
    order = np.argsort(x)
    x, mean = x[order], mean[order]
    low = x[mean < 0].max()
    high = x[mean > 0].min()
    return (low + high) / 2, max(abs(high - low) / 2, np.min(np.diff(np.unique(x))))


def fit_gaussian(difference, mean, count, max_evaluations=200):
    """Fit mean = 2 Phi((difference - mu) / sigma) - 1 by maximum likelihood.

    difference: divider difference, any unit (mV or ppm). mean: average of DOUT as +1 and -1
    at each point. count: decisions at each point. Each point is binomial, so the fit
    minimises the binomial deviance, which weights every point by its count.
    """
    x = np.asarray(difference, dtype=float)
    mean = np.asarray(mean, dtype=float)
    count = np.asarray(count, dtype=float)

    # input checks
    if not (x.ndim == mean.ndim == count.ndim == 1) or not (x.size == mean.size == count.size):
        raise ValueError("difference, mean and count must be 1-D and of equal length")
    if x.size < MIN_POINTS:
        raise ValueError(f"{x.size} points, the fit needs at least {MIN_POINTS}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(mean)) and np.all(np.isfinite(count))):
        raise ValueError("difference, mean or count is not finite")
    if np.any(np.abs(mean) > 1) or np.any(count <= 0):
        raise ValueError("mean output outside [-1, 1] or a count that is not positive")
    if np.unique(x).size != x.size:
        raise ValueError("repeated difference values")

    # shape checks
    if np.ptp(mean) == 0:
        raise ValueError("flat curve, no transition")
    if not (np.any(mean < 0) and np.any(mean > 0)):
        raise ValueError("one-sided curve, every point lies on one side of the transition")
    weights = count / count.sum()
    if np.sum(weights * (x - np.sum(weights * x)) * mean) <= 0:
        raise ValueError("mean output does not rise with difference")

    # fit in units of the starting sigma around the starting mu
    mu_start, sigma_start = _start(x, mean, count)
    u = (x - mu_start) / sigma_start
    ones = count * (1 + mean) / 2

    def residuals(theta):
        return _deviance_residuals(special.ndtr((u - theta[0]) * np.exp(-theta[1])), ones, count)

    solution = optimize.least_squares(residuals, [0.0, 0.0], max_nfev=max_evaluations,
                                      x_scale=1.0, xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if solution.status <= 0 or not np.all(np.isfinite(solution.x)):
        raise ValueError(f"fit did not converge: {solution.message}")
    mu_u, log_sigma_u = solution.x

    # standard errors from the binomial Fisher information
    z = (u - mu_u) * np.exp(-log_sigma_u)
    p = np.clip(special.ndtr(z), 1e-15, 1 - 1e-15)
    density = np.exp(-z**2 / 2) / math.sqrt(2 * math.pi)
    weight = count * density**2 / (p * (1 - p))
    gradient = np.stack([-np.exp(-log_sigma_u) * np.ones_like(z), -z])
    information = (gradient * weight) @ gradient.T
    try:
        covariance = np.linalg.inv(information)
    except np.linalg.LinAlgError:
        raise ValueError("sigma is not determined by the points")
    mu_error_u, log_sigma_error = np.sqrt(np.maximum(np.diag(covariance), 0.0))
    if not np.isfinite(log_sigma_error) or log_sigma_error > FIT_LOG_SIGMA_ERROR_MAX:
        raise ValueError(f"sigma is not determined by the points (log error {log_sigma_error:.2g})")

    # goodness of fit
    deviance = float(np.sum(solution.fun**2))
    dof = x.size - 2
    p_value = float(special.chdtrc(dof, deviance))
    if p_value < FIT_P_MIN:
        raise ValueError(f"scatter beyond what the counts explain: deviance {deviance:.1f} "
                         f"on {dof} degrees of freedom, p = {p_value:.2g}")

    sigma = sigma_start * math.exp(log_sigma_u)
    return GaussianFit(mu=float(mu_start + sigma_start * mu_u), sigma=float(sigma),
                       mu_error=float(sigma_start * mu_error_u), sigma_error=float(sigma * log_sigma_error),
                       deviance=deviance, dof=dof, p_value=p_value)


class TwoOrderFit(NamedTuple):
    mu: float            # mean of the two centres, the transition without the own offset
    sigma: float         # mean of the two widths
    own_offset: float    # half the ORDER-low centre less the ORDER-high centre
    order_0: GaussianFit
    order_1: GaussianFit


def fit_two_orders(order_0, order_1, unit="mv"):
    """Readout curves taken with ORDER held low and held high, each with its own Gaussian fit.

    order_0, order_1: Curve of each run. unit: "mv" or "ppm", the difference the fits use.
    The own offset moves the two centres apart and leaves their mean, so mu carries only
    what sits ahead of the input join.
    """
    if unit not in ("mv", "ppm"):
        raise ValueError(f"unit must be mv or ppm, not {unit!r}")
    fits = []
    for order, curve in ((0, order_0), (1, order_1)):
        if not isinstance(curve, Curve):
            raise ValueError(f"ORDER {order}: no readout curve")
        try:
            fits.append(fit_gaussian(getattr(curve, f"difference_{unit}"), curve.mean, curve.count))
        except ValueError as error:
            raise ValueError(f"ORDER {order} curve: {error}") from None
    low, high = fits
    return TwoOrderFit(mu=(low.mu + high.mu) / 2, sigma=(low.sigma + high.sigma) / 2,
                       own_offset=(low.mu - high.mu) / 2, order_0=low, order_1=high)


# command line

def _loop_command(arguments):
    readout = Readout(fractional_bits=arguments.bits, word_bits=arguments.bits + 6)
    burst = arguments.burst
    group = BURSTS_PER_READING * burst
    if not 1 <= group <= arguments.decisions:
        raise ValueError(f"{arguments.decisions} decisions do not make one reading of four bursts "
                         f"of {burst}")
    order = order_sequence(arguments.order, arguments.decisions, burst)
    run = run_loop(readout, arguments.decisions, arguments.sigma_mv * 1e-3,
                   offset=arguments.offset_mv * 1e-3, seed=arguments.seed, order=order,
                   drift=arguments.drift_mv * 1e-3 / burst)
    curve = run.curve
    figures = {
        "decisions": arguments.decisions,
        "lsb_mv": readout.lsb * 1e3,
        "balance_word": readout.balance_word,
        "final_word": int(run.words[-1]),
        "words_visited": curve.word.size,
    }

    # a run that changes ORDER mixes two curves, so only a fixed order is fitted
    if arguments.order.startswith("fixed"):
        fit = fit_gaussian(curve.difference_mv, curve.mean, curve.count)

        # the transition sits at offset - shift / Kvco, so the shift is added back
        offset_mv = fit.mu + readout.shift_v * 1e3
        figures.update({
            "system_sigma_mv": fit.sigma,
            "system_sigma_error_mv": fit.sigma_error,
            "system_sigma_ppm": volts_to_ppm(fit.sigma * 1e-3, readout.kvco, readout.f_vco),
            "system_offset_mv": offset_mv,
            "system_offset_ppm": volts_to_ppm(offset_mv * 1e-3, readout.kvco, readout.f_vco),
            "fit_p_value": fit.p_value,
        })

    # readings over whole groups of bursts, a trailing part group is left out
    values = readings(run.words[:arguments.decisions // group * group], burst)
    error = (readout.balance_word - values.mean()) * readout.lsb
    figures.update({
        "readings": values.size,
        "readout_error_mv": error * 1e3,
        "readout_error_ppm": volts_to_ppm(error, readout.kvco, readout.f_vco),
    })
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.7g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="textor_latch.py")
    commands = parser.add_subparsers(dest="command", required=True)
    loop = commands.add_parser("loop", help="closed bang-bang loop and Gaussian fit")
    loop.add_argument("--sigma-mv", type=float, default=0.43, help="noise at VC, mV rms")
    loop.add_argument("--offset-mv", type=float, default=0.0, help="comparator offset at VC, mV")
    loop.add_argument("--seed", type=int, default=1)
    loop.add_argument("--decisions", type=int, default=40000)
    loop.add_argument("--bits", type=int, default=12, help="fractional bits of the divider word")
    loop.add_argument("--order", choices=ORDER_SEQUENCES, default="fixed_0",
                      help="ORDER sequence, fixed_0 by default")
    loop.add_argument("--burst", type=int, default=BURST_DECISIONS, help="decisions a burst")
    loop.add_argument("--drift-mv", type=float, default=0.0,
                      help="linear drift of the comparator offset, mV a burst")
    loop.set_defaults(handler=_loop_command)
    arguments = parser.parse_args(argv)
    try:
        arguments.handler(arguments)
    except ValueError as error:
        parser.exit(2, f"textor_latch.py: {error}\n")


if __name__ == "__main__":
    main()
