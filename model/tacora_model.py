"""Error and noise model of the Tacora temperature sensor.

Each period is the ramp's charging time from its restart voltage to the threshold plus the comparator's
offset, followed by the dead time:

    T = C (V_th + V_os - V_0) / I_ramp,eff + t_d

The sequencer counts PERIODS periods of each phase on a clock of F_CLK, the host forms

    mu = a N_P / (N_N + a N_P)

trims T1 = A mu + B on two points, at 0 and 70 C, and takes out the bow that is left with a fixed
curvature term:

    T = T1 + k (T1 - 0 C) (T1 - 70 C)

A remote sensor at T2 converts through the ramp and comparator at the converter's temperature T1: its levels
are taken at T2 and every other figure at T1. The block figures come from block simulations at one
corner and mismatch sample (model/blocks.py).
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

# ---- constants of the product ----
A_MU = 0.13          # weight of the PTAT count in mu: flattest VNTC + a VPTAT at tt (flattest_a), fixed
K_CURV = -1.8e-4     # curvature of the reading, 1/C: least squares at tt, nominal sample (fit_curvature), fixed
F_CLK = 4.0e6        # sequencer clock, Hz
PERIODS = 64         # periods counted in each phase
T_TRIM = (0.0, 70.0)  # trim temperatures, C
T_SPAN = np.arange(0.0, 71.0, 1.0)  # temperatures of the error curve, C
DT_REMOTE = 20.0     # the remote sensor runs up to this much warmer than the converter, C


class ModelError(Exception):
    """The model can't form a figure from what it was given."""


# ---------------------------------------------------------------- the reading

def period(c: float, v_th: float, v_os: float, v_0: float, i_eff: float, t_d: float) -> float:
    """One ramp period, s: T = C (V_th + V_os - V_0) / I_eff + t_d."""
    if c <= 0 or i_eff <= 0:
        raise ModelError(f"period: capacitance {c:g} F and current {i_eff:g} A must be positive")
    swing = v_th + v_os - v_0
    if swing <= 0:
        raise ModelError(f"period: the ramp swings {swing:g} V")
    return c * swing / i_eff + t_d


def counts(t_period, periods: int = PERIODS, f_clk: float = F_CLK, phase=0.0):
    """Clock count of `periods` periods: N = floor(PERIODS T f_clk + phase), phase in [0, 1)."""
    return np.floor(periods * np.asarray(t_period) * f_clk + phase)


def mu(n_p, n_n, a: float = A_MU):
    """mu = a N_P / (N_N + a N_P); spans or periods serve as well as counts."""
    n_p = np.asarray(n_p, dtype=float)
    n_n = np.asarray(n_n, dtype=float)
    if np.any(n_p <= 0) or np.any(n_n <= 0):
        raise ModelError("mu: counts must be positive")
    return a * n_p / (n_n + a * n_p)


def trim(mu_lo: float, mu_hi: float, t_lo: float = T_TRIM[0], t_hi: float = T_TRIM[1]):
    """Two-point trim: (A, B) of T = A mu + B through (mu_lo, t_lo) and (mu_hi, t_hi)."""
    if not (math.isfinite(mu_lo) and math.isfinite(mu_hi)) or mu_hi == mu_lo:
        raise ModelError(f"trim: readings {mu_lo:g} and {mu_hi:g} do not span temperature")
    gain = (t_hi - t_lo) / (mu_hi - mu_lo)
    return gain, t_lo - gain * mu_lo


def temperature(mu_value, gain: float, offset: float, k: float = K_CURV,
                t_lo: float = T_TRIM[0], t_hi: float = T_TRIM[1]):
    """The host's reading, C: T1 = A mu + B, then T = T1 + k (T1 - t_lo) (T1 - t_hi)."""
    t1 = gain * np.asarray(mu_value, dtype=float) + offset
    return t1 + k * (t1 - t_lo) * (t1 - t_hi)


def fit_curvature(temps, t1, t_lo: float = T_TRIM[0], t_hi: float = T_TRIM[1]) -> float:
    """The k that brings T1 + k (T1 - t_lo) (T1 - t_hi) nearest to temps: least squares."""
    temps = np.asarray(temps, dtype=float)
    t1 = np.asarray(t1, dtype=float)
    shape = (t1 - t_lo) * (t1 - t_hi)
    power = float(np.dot(shape, shape))
    if power == 0:
        raise ModelError("fit_curvature: the readings lie on the trim points only")
    return float(np.dot(temps - t1, shape)) / power


def trim_error(temps, readings, t_lo: float = T_TRIM[0], t_hi: float = T_TRIM[1], k: float = K_CURV):
    """Error of the host's reading after two-point trim and the curvature term, C, at each temperature."""
    temps = np.asarray(temps, dtype=float)
    readings = np.asarray(readings, dtype=float)
    lo = np.flatnonzero(temps == t_lo)
    hi = np.flatnonzero(temps == t_hi)
    if len(lo) != 1 or len(hi) != 1:
        raise ModelError(f"trim_error: the temperatures must hold {t_lo:g} and {t_hi:g} C once each")
    gain, offset = trim(readings[lo[0]], readings[hi[0]], t_lo, t_hi)
    return temperature(readings, gain, offset, k, t_lo, t_hi) - temps


def flattest_a(v_ptat, v_ntc) -> float:
    """The weight a that makes VNTC + a VPTAT flattest: least squares against temperature."""
    v_ptat = np.asarray(v_ptat, dtype=float) - np.mean(v_ptat)
    v_ntc = np.asarray(v_ntc, dtype=float) - np.mean(v_ntc)
    power = float(np.dot(v_ptat, v_ptat))
    if power == 0:
        raise ModelError("flattest_a: VPTAT does not move")
    return -float(np.dot(v_ntc, v_ptat)) / power


# ---------------------------------------------------------------- noise and quantization

def period_jitter(v_noise_rms: float, slope: float) -> float:
    """Crossing-time jitter, s rms, of a ramp of `slope` V/s through a threshold with noise v_noise_rms."""
    if slope <= 0:
        raise ModelError(f"period_jitter: ramp slope {slope:g} V/s must be positive")
    return v_noise_rms / slope


def span_sigma(jitter_fast: float, jitter_slow: float, periods: int = PERIODS) -> float:
    """rms error of a span of `periods` periods: independent jitter adds in rms, slow noise adds linearly."""
    return math.sqrt(periods * jitter_fast ** 2 + (periods * jitter_slow) ** 2)


def count_sigma(span_rms: float, f_clk: float = F_CLK) -> float:
    """rms error of one count: uniform quantization (1/12 clock^2) and the span's jitter."""
    return math.sqrt(1.0 / 12.0 + (span_rms * f_clk) ** 2)


def reading_sigma(n_p: float, n_n: float, sigma_p: float, sigma_n: float, gain: float,
                  a: float = A_MU) -> float:
    """rms of one trimmed reading, C, from independent count errors (first order)."""
    den = (n_n + a * n_p) ** 2
    d_p = a * n_n / den
    d_n = -a * n_p / den
    return abs(gain) * math.sqrt((d_p * sigma_p) ** 2 + (d_n * sigma_n) ** 2)


def band_rms(freq, density, f_lo: float, f_hi: float) -> float:
    """rms of a noise density (V/sqrt(Hz)) integrated over [f_lo, f_hi], on a log-interpolated grid."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(freq) < 2 or np.any(np.diff(freq) <= 0) or np.any(density < 0):
        raise ModelError("band_rms: the spectrum needs rising frequencies and densities >= 0")
    f_lo = max(f_lo, freq[0])
    f_hi = min(f_hi, freq[-1])
    if f_hi <= f_lo:
        return 0.0
    grid = np.geomspace(f_lo, f_hi, 400)
    power = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(density, 1e-30) ** 2)))
    return math.sqrt(float(np.trapezoid(power, grid)))


# ---------------------------------------------------------------- blocks to periods

@dataclass
class LoopPoint:
    """Comparator and ramp at one temperature and level, from one whole period of the loop run."""
    v_os: float          # static offset, V (comparator input minus VTH at the first stage's balance)
    t_d: float           # dead time, s: from the ramp crossing V_th + V_os to its restart
    v_0: float           # ramp node at the restart, V
    c_eff: float         # ramp node capacitance that gives the run's charging time with I_eff(V), F


@dataclass
class Blocks:
    """Block figures of one corner and mismatch sample."""
    temps: np.ndarray                 # C, sense run points
    v_ptat: np.ndarray                # V
    v_ntc: np.ndarray                 # V
    i_source: np.ndarray              # A, the ramp's current source alone
    loop_temps: tuple                 # C, the loop run's temperatures (0, 27, 70)
    leak_v: np.ndarray                # V, ramp node voltages of the leakage sweep
    leak: np.ndarray                  # A, reset-switch leakage [loop temperature, voltage]
    ptat: tuple                       # LoopPoint at each loop temperature, PTAT level
    ntc: tuple                        # the same at the NTC level
    noise_f: np.ndarray               # Hz
    noise_out: np.ndarray             # V/sqrt(Hz) at the comparator's first stage, 27 C
    noise_gain: float                 # first stage's low-frequency gain


def _quadratic(xs, ys, x):
    """Quadratic through three points, evaluated at x (array)."""
    return np.polyval(np.polyfit(np.asarray(xs, float), np.asarray(ys, float), len(xs) - 1), x)


class Sensor:
    """The model of one corner and sample: periods, counts and readings against temperature."""

    def __init__(self, blocks: Blocks, a: float = A_MU):
        b = blocks
        if len(b.temps) < 4 or np.any(np.diff(b.temps) <= 0):
            raise ModelError("sense run: at least four rising temperatures are needed")
        if b.temps[0] > T_SPAN[0] or b.temps[-1] < T_SPAN[-1]:
            raise ModelError(f"sense run: {b.temps[0]:g} to {b.temps[-1]:g} C does not cover 0 to 70 C")
        if len(b.loop_temps) != 3 or len(b.ptat) != 3 or len(b.ntc) != 3:
            raise ModelError("loop run: three temperatures are needed")
        self.blocks = b
        self.a = a
        self._v_ptat = CubicSpline(b.temps, b.v_ptat)
        self._v_ntc = CubicSpline(b.temps, b.v_ntc)
        self._i_source = CubicSpline(b.temps, b.i_source)

    # levels and currents
    def _covered(self, temp, first: float, last: float, run: str):
        """Refuse temperatures outside a block run: its fits would extrapolate silently."""
        t = np.asarray(temp, dtype=float)
        if np.any(t < first) or np.any(t > last):
            raise ModelError(f"{run} run covers {first:g} to {last:g} C, not {np.min(t):g} to {np.max(t):g} C")

    def level(self, temp, ntc: bool):
        self._covered(temp, self.blocks.temps[0], self.blocks.temps[-1], "sense")
        return (self._v_ntc if ntc else self._v_ptat)(temp)

    def loop_figure(self, name: str, temp, ntc: bool):
        loop_temps = self.blocks.loop_temps
        self._covered(temp, loop_temps[0], loop_temps[-1], "loop")
        points = self.blocks.ntc if ntc else self.blocks.ptat
        return _quadratic(loop_temps, [getattr(p, name) for p in points], temp)

    def leakage(self, temp: float, v):
        """Reset-switch leakage at the ramp node voltage v, quadratic in temperature."""
        loop_temps = self.blocks.loop_temps
        self._covered(temp, loop_temps[0], loop_temps[-1], "loop")
        at_t = _quadratic(loop_temps, self.blocks.leak, temp)
        return np.interp(v, self.blocks.leak_v, at_t)

    def effective_current(self, temp: float, v):
        self._covered(temp, self.blocks.temps[0], self.blocks.temps[-1], "sense")
        return self._i_source(temp) - self.leakage(temp, v)

    def swing(self, temp: float, ntc: bool, t_conv: float | None = None) -> tuple[float, float]:
        """(V_0, V_th + V_os): where the ramp restarts and where the comparator trips.

        The level is taken at the sensor's temperature temp, the rest at the converter's t_conv.
        """
        t_conv = temp if t_conv is None else t_conv
        v_0 = float(self.loop_figure("v_0", t_conv, ntc))
        v_end = float(self.level(temp, ntc) + self.loop_figure("v_os", t_conv, ntc))
        if not v_0 < v_end:
            raise ModelError(f"{temp:g} C: the ramp restarts at {v_0:g} V, above its end {v_end:g} V")
        return v_0, v_end

    def effective_i(self, temp: float, ntc: bool, t_conv: float | None = None) -> float:
        """I_ramp,eff: the constant current that charges the node over the same swing in the same time."""
        t_conv = temp if t_conv is None else t_conv
        v_0, v_end = self.swing(temp, ntc, t_conv)
        v = np.linspace(v_0, v_end, 201)
        i = self.effective_current(t_conv, v)
        if np.any(i <= 0):
            raise ModelError(f"{t_conv:g} C: the leakage exceeds the ramp current")
        return (v_end - v_0) / float(np.trapezoid(1.0 / i, v))

    def period(self, temp: float, ntc: bool, t_conv: float | None = None) -> float:
        t_conv = temp if t_conv is None else t_conv
        v_0, v_end = self.swing(temp, ntc, t_conv)
        return period(float(self.loop_figure("c_eff", t_conv, ntc)), float(self.level(temp, ntc)),
                      float(self.loop_figure("v_os", t_conv, ntc)), v_0, self.effective_i(temp, ntc, t_conv),
                      float(self.loop_figure("t_d", t_conv, ntc)))

    def periods(self, temps=T_SPAN, t_conv=None):
        t_conv = temps if t_conv is None else t_conv
        t_p = np.array([self.period(t, False, c) for t, c in zip(temps, t_conv)])
        t_n = np.array([self.period(t, True, c) for t, c in zip(temps, t_conv)])
        return t_p, t_n

    # readings
    def readings(self, temps=T_SPAN, quantized: bool = True, t_conv=None):
        """mu at each temperature, from counts (quantized) or from the periods themselves."""
        t_p, t_n = self.periods(temps, t_conv)
        if quantized:
            return mu(counts(t_p), counts(t_n), self.a)
        return mu(t_p, t_n, self.a)

    def trim_errors(self, temps=T_SPAN):
        return trim_error(temps, self.readings(temps))

    def remote_errors(self, dt_max: float = DT_REMOTE, step: float = 1.0):
        """Errors of a remote sensor's trimmed reading, C, with the converter up to dt_max cooler.

        The sensor and the converter share one temperature at trim (0 and 70 C). In use the sensor is at T2
        over T_SPAN and the converter at T1 from max(0, T2 - dt_max) to T2. Returns (T2, T1, error) arrays.
        """
        gain, offset = trim(*self.readings(np.array(T_TRIM)))
        t2s, t1s = [], []
        for t2 in T_SPAN:
            for t1 in np.arange(t2, max(T_SPAN[0], t2 - dt_max) - step / 2, -step):
                t2s.append(t2)
                t1s.append(t1)
        t2s, t1s = np.array(t2s), np.array(t1s)
        errors = temperature(self.readings(t2s, t_conv=t1s), gain, offset) - t2s
        return t2s, t1s, errors

    def noise_rms(self, f_lo: float, f_hi: float) -> float:
        """Comparator input noise over [f_lo, f_hi]: output noise referred by the low-frequency gain."""
        b = self.blocks
        if b.noise_gain <= 0:
            raise ModelError(f"noise run: gain {b.noise_gain:g}")
        return band_rms(b.noise_f, b.noise_out, f_lo, f_hi) / b.noise_gain

    def slope(self, temp: float, ntc: bool) -> float:
        """The ramp's slope at its threshold, V/s."""
        return self.effective_i(temp, ntc) / float(self.loop_figure("c_eff", temp, ntc))

    def jitter(self, temp: float, ntc: bool) -> float:
        """rms jitter of one period, s, from the comparator's input noise over its whole band (estimate)."""
        return period_jitter(self.noise_rms(0.0, 1e12), self.slope(temp, ntc))

    def resolution(self, temps=T_SPAN) -> float:
        """rms of one conversion, C, worst over temperature (comparator noise is an estimate)."""
        t_p, t_n = self.periods(temps)
        readings = mu(counts(t_p), counts(t_n), self.a)
        gain, offset = trim(readings[0], readings[-1])
        t1 = gain * readings + offset
        dt_dt1 = 1.0 + K_CURV * (2.0 * t1 - T_TRIM[0] - T_TRIM[1])
        worst = 0.0
        for k, temp in enumerate(temps):
            sigmas = []
            for ntc, t in ((False, t_p[k]), (True, t_n[k])):
                slope = self.slope(temp, ntc)
                fast = self.noise_rms(1.0 / t, 1e12)
                slow = self.noise_rms(1.0 / (2 * PERIODS * t), 1.0 / t)
                span = span_sigma(period_jitter(fast, slope), period_jitter(slow, slope))
                sigmas.append(count_sigma(span))
            n_p, n_n = PERIODS * t_p[k] * F_CLK, PERIODS * t_n[k] * F_CLK
            worst = max(worst, reading_sigma(n_p, n_n, sigmas[0], sigmas[1], gain * dt_dt1[k], self.a))
        return worst
