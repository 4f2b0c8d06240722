"""Known answers of the error model (model/tacora_model.py) and of its block-run readers (model/blocks.py)."""

import math

import numpy as np
import pytest

from model import blocks as bl
from model import tacora_model as tm


# ---- reading and trim ----

def test_mu_of_known_counts_in_both_orders():
    assert tm.mu(100, 200, a=0.5) == pytest.approx(50 / 250)
    assert tm.mu(200, 100, a=0.5) == pytest.approx(100 / 200)


def test_mu_refuses_a_zero_count():
    with pytest.raises(tm.ModelError):
        tm.mu(0, 100)


def test_trim_of_a_rising_and_a_falling_line():
    gain, offset = tm.trim(0.1, 0.1 + 0.001 * 70)
    assert (gain, offset) == (pytest.approx(1000.0), pytest.approx(-100.0))
    gain, offset = tm.trim(0.5, 0.5 - 0.002 * 70)
    assert (gain, offset) == (pytest.approx(-500.0), pytest.approx(250.0))


def test_trim_refuses_equal_readings():
    with pytest.raises(tm.ModelError):
        tm.trim(0.2, 0.2)


def test_trim_error_of_a_parabola():
    temps = np.arange(0.0, 71.0)
    readings = 0.1 + 1e-3 * temps + 1e-6 * temps * (temps - 70)
    errors = tm.trim_error(temps, readings, k=0.0)
    # the chord through both ends leaves the bow: 1e-6 * 35 * 35 / 1e-3 C at the middle, below the line
    assert errors[35] == pytest.approx(-1.225, rel=1e-9)
    assert errors[0] == pytest.approx(0.0, abs=1e-9)
    assert errors[70] == pytest.approx(0.0, abs=1e-9)


def test_curvature_term_takes_out_a_parabola():
    temps = np.arange(0.0, 71.0)
    readings = 0.1 + 1e-3 * temps + 1e-6 * temps * (temps - 70)
    gain, offset = tm.trim(readings[0], readings[70])
    t1 = gain * readings + offset
    # T1 = T + (T (T - 70))/1000 to first order; k = -1e-3 takes it out to second order in 1e-3 T (T - 70)
    assert tm.fit_curvature(temps, t1) == pytest.approx(-1e-3, rel=0.05)
    assert max(abs(tm.trim_error(temps, readings, k=-1e-3))) < 0.05 * 1.225
    # the opposite bow needs the opposite sign
    falling = 0.1 + 1e-3 * temps - 1e-6 * temps * (temps - 70)
    g2, o2 = tm.trim(falling[0], falling[70])
    assert tm.fit_curvature(temps, g2 * falling + o2) == pytest.approx(1e-3, rel=0.05)


def test_temperature_of_known_values():
    # T1 = 1000 * 0.135 - 100 = 35 C; T = 35 + k * 35 * (35 - 70)
    assert tm.temperature(0.135, 1000.0, -100.0, k=-2e-4) == pytest.approx(35.0 + 2e-4 * 1225)
    # the trim points stay where the trim put them
    assert tm.temperature(0.1, 1000.0, -100.0, k=-2e-4) == pytest.approx(0.0, abs=1e-12)
    assert tm.temperature(0.17, 1000.0, -100.0, k=-2e-4) == pytest.approx(70.0)
    assert tm.temperature(0.135, 1000.0, -100.0, k=0.0) == pytest.approx(35.0)


def test_fit_curvature_refuses_readings_on_the_trim_points():
    with pytest.raises(tm.ModelError):
        tm.fit_curvature([0.0, 70.0], [0.0, 70.0])


def test_trim_error_worst_end_in_both_orders():
    temps = np.arange(0.0, 71.0)
    line = 0.1 + 1e-3 * temps
    bump_low = line + np.where(temps == 10, 2e-3, 0.0)
    bump_high = line + np.where(temps == 60, -3e-3, 0.0)
    assert abs(tm.trim_error(temps, bump_low, k=0.0)).argmax() == 10
    assert abs(tm.trim_error(temps, bump_high, k=0.0)).argmax() == 60
    assert max(abs(tm.trim_error(temps, bump_high, k=0.0))) == pytest.approx(3.0)


def test_trim_error_needs_both_trim_points():
    with pytest.raises(tm.ModelError):
        tm.trim_error(np.arange(0.0, 60.0), np.linspace(0.1, 0.2, 60))


def test_flattest_a():
    temps = np.arange(0.0, 71.0)
    assert tm.flattest_a(0.55 + 2e-3 * temps, 0.7 - 0.26e-3 * temps) == pytest.approx(0.13)


# ---- period, counts, noise ----

def test_period_of_known_values():
    # 2 pF over 0.6 V at 24 nA is 50 us, plus 0.8 us
    assert tm.period(2e-12, 0.6, 0.001, 0.001, 24e-9, 0.8e-6) == pytest.approx(50.8e-6)
    assert tm.period(2e-12, 0.6, 0.0, 0.0, 12e-9, 0.0) == pytest.approx(100e-6)


def test_period_refuses_a_ramp_that_does_not_swing():
    with pytest.raises(tm.ModelError):
        tm.period(2e-12, 0.5, -0.6, 0.0, 24e-9, 0.0)


def test_counts_quantize_down():
    assert tm.counts(50e-6, 64, 4e6) == 12800
    assert tm.counts(50.0001e-6, 64, 4e6) == 12800
    assert tm.counts(50.0001e-6, 64, 4e6, phase=0.99) == 12801


def test_jitter_span_and_count():
    assert tm.period_jitter(1e-3, 1e4) == pytest.approx(1e-7)
    assert tm.span_sigma(1e-7, 0.0, 64) == pytest.approx(8e-7)
    assert tm.span_sigma(0.0, 1e-8, 64) == pytest.approx(6.4e-7)
    assert tm.count_sigma(8e-7, 4e6) == pytest.approx(math.sqrt(1 / 12 + 3.2 ** 2))


def test_band_rms_of_a_flat_density():
    freq = np.geomspace(10.0, 1e6, 41)
    assert tm.band_rms(freq, np.full(41, 1e-6), 100.0, 10100.0) == pytest.approx(1e-4, rel=1e-3)


def test_reading_sigma_of_known_counts():
    # mu = a Np / (Nn + a Np); with a = 1 and Np = Nn = 1000, dmu/dNp = 1/4000 and dmu/dNn = -1/4000
    sigma = tm.reading_sigma(1000, 1000, 3.0, 4.0, gain=2000.0, a=1.0)
    assert sigma == pytest.approx(2000.0 * 5.0 / 4000.0)


# ---- the sensor model on made-up blocks ----

def made_up_blocks(t_d=0.8e-6, v_os=1e-3, leak_scale=0.0):
    temps = np.arange(-5.0, 71.0, 5.0)
    point = tm.LoopPoint(v_os=v_os, t_d=t_d, v_0=0.0005, c_eff=2.0e-12)
    return tm.Blocks(temps=temps, v_ptat=0.55 + 2e-3 * temps, v_ntc=0.65 - 0.26e-3 * temps,
                     i_source=np.full(len(temps), 24e-9), loop_temps=(0, 27, 70),
                     leak_v=bl.LEAK_V, leak=leak_scale * np.ones((3, len(bl.LEAK_V))),
                     ptat=(point,) * 3, ntc=(point,) * 3,
                     noise_f=np.geomspace(10, 1e8, 71), noise_out=np.full(71, 1e-6), noise_gain=10.0)


def test_sensor_period_at_27_c():
    sensor = tm.Sensor(made_up_blocks())
    expected = 2e-12 * (0.55 + 2e-3 * 27 + 1e-3 - 0.0005) / 24e-9 + 0.8e-6
    assert sensor.period(27.0, ntc=False) == pytest.approx(expected, rel=1e-6)


def test_sensor_leakage_lengthens_the_period():
    clean = tm.Sensor(made_up_blocks()).period(70.0, ntc=True)
    leaky = tm.Sensor(made_up_blocks(leak_scale=1e-9)).period(70.0, ntc=True)
    assert leaky == pytest.approx(clean + (clean - 0.8e-6) * (24 / 23 - 1), rel=1e-6)


def test_sensor_refuses_a_sense_run_short_of_70_c():
    b = made_up_blocks()
    b.temps, b.v_ptat, b.v_ntc, b.i_source = b.temps[:-1], b.v_ptat[:-1], b.v_ntc[:-1], b.i_source[:-1]
    with pytest.raises(tm.ModelError):
        tm.Sensor(b)


@pytest.mark.parametrize("temp", [-10.0, 95.0])
def test_sensor_refuses_temperatures_outside_its_block_runs(temp):
    sensor = tm.Sensor(made_up_blocks())
    with pytest.raises(tm.ModelError):
        sensor.period(temp, ntc=False)
    with pytest.raises(tm.ModelError):
        sensor.period(35.0, ntc=True, t_conv=temp)


def test_remote_reading_with_the_converter_at_the_sensor_temperature_is_the_local_one():
    sensor = tm.Sensor(made_up_blocks())
    t2, t1, errors = sensor.remote_errors(dt_max=0.0)
    assert np.array_equal(t2, tm.T_SPAN) and np.array_equal(t1, tm.T_SPAN)
    assert np.allclose(errors, sensor.trim_errors())


def test_remote_reading_covers_the_stated_temperatures():
    t2, t1, _ = tm.Sensor(made_up_blocks()).remote_errors()
    assert t1.min() == 0.0 and t2.max() == 70.0
    assert np.all(t2 - t1 <= tm.DT_REMOTE) and np.all(t1 <= t2)
    assert len(t2) == sum(min(t, 20) + 1 for t in range(71))


def test_remote_reading_moves_with_the_converter_offset():
    # an offset that grows with the converter's temperature reads a cooler converter as a lower PTAT level
    warm = made_up_blocks()
    points = tuple(tm.LoopPoint(v_os=1e-3 + 1e-5 * t, t_d=0.8e-6, v_0=0.0005, c_eff=2.0e-12) for t in (0, 27, 70))
    warm.ptat = points
    sensor = tm.Sensor(warm)
    t2, t1, errors = sensor.remote_errors()
    shift = errors - sensor.trim_errors()[t2.astype(int)]
    # 20 C cooler is 0.2 mV less offset on a 2 mV/C level: about 0.1 C low, less a count's rounding
    assert np.all(shift <= 0) and np.all(shift[t1 == t2] == 0)
    assert shift[t2 - t1 == 20].min() == pytest.approx(-0.1, abs=0.01)


# ---- block-run readers ----

def test_read_table_refuses_a_garbled_line(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" a b\n 1.0 2.0\n 1.0 x\n")
    with pytest.raises(tm.ModelError):
        bl.read_table(path, 2)
    with pytest.raises(tm.ModelError):
        bl.read_table(tmp_path / "missing.txt", 2)
    path.write_text(" a b\n 1.0 2.0 3.0\n")
    with pytest.raises(tm.ModelError):
        bl.read_table(path, 2)


def synthetic_period():
    """The node starts at 0.5905 V and rises at 10 mV/us, and the comparator's first stage balances at
    0.6005 V (0.6 V plus 0.5 mV of offset) after 1 us; it trips 50 ns later and the switch holds the node
    for 0.5 us. The ramp then restarts from 1 mV at the same 10 mV/us (20 nA into 2 pF) and trips again:
    a dead time of 0.55 us."""
    t = np.arange(0.0, 65e-6, 5e-9)
    t_1 = 1.55e-6
    t_c = t_1 + 0.5995 / 1e4
    v = np.where(t < 1.05e-6, 0.5905 + 1e4 * t, 0.0)
    v = np.where((t >= t_1) & (t < t_c + 0.05e-6), 0.001 + 1e4 * (t - t_1), v)
    rst = np.where(((t >= 1.05e-6) & (t < t_1)) | ((t >= t_c + 0.05e-6) & (t < t_c + 0.55e-6)), 1.2, 0.0)
    level = np.full(len(t), 0.6)
    x = 26 * (0.6005 - v)
    return np.column_stack([t, v, level, level, rst, rst, x, np.zeros(len(t))])


def test_loop_point_of_a_synthetic_period():
    p = bl.loop_point(synthetic_period(), vdd=1.2, i_ramp=20e-9, leak_v=bl.LEAK_V,
                      leak=np.zeros(len(bl.LEAK_V)))
    assert p.v_os == pytest.approx(0.5e-3, abs=1e-6)
    assert p.t_d == pytest.approx(0.55e-6, abs=6e-9)
    assert p.v_0 == pytest.approx(0.001, abs=5e-5)  # the step edge sits half a 5 ns sample early
    assert p.c_eff == pytest.approx(2e-12, rel=1e-3)


def test_loop_point_counts_the_leakage():
    # 2 nA of leakage at every voltage leaves 18 nA: the same run then means 1.8 pF
    p = bl.loop_point(synthetic_period(), 1.2, 20e-9, bl.LEAK_V, np.full(len(bl.LEAK_V), 2e-9))
    assert p.c_eff == pytest.approx(1.8e-12, rel=1e-3)


def test_loop_point_fails_without_a_reset():
    tran = synthetic_period()
    tran[:, 5] = 0.0
    with pytest.raises(tm.ModelError):
        bl.loop_point(tran, 1.2, 20e-9, bl.LEAK_V, np.zeros(len(bl.LEAK_V)))
