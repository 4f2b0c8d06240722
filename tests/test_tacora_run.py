"""Tests of benches/tacora_run.py on signals with known answers (no ngspice)."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import tacora_run as tr  # noqa: E402
from model import tacora_model as tm  # noqa: E402

VDDD = 1.2
TP, TN = 47.3e-6, 52.1e-6        # PTAT and NTC periods of the synthetic runs
T_RST = 30e-6
T_EN = 35.75e-6                  # rise of en_a, on a clock edge
WAKE = tr.rtl_param("WAKE")
T_WAKE = T_EN + WAKE / tr.F_CLK
FIRST = T_WAKE + 11.0e-6         # first tick after the wake-up wait: the PTAT span starts there
EDGE = 1e-9                      # half rise time of the synthetic edges


def pulse_points(times, width=0.3e-6, high=VDDD):
    """Breakpoints of pulses whose rising edges cross high/2 exactly at `times`."""
    pts = [(0.0, 0.0)]
    for e in times:
        pts += [(e - EDGE, 0.0), (e + EDGE, high), (e + width, high), (e + width + 2 * EDGE, 0.0)]
    return pts


def step_points(t_up, high=VDDD):
    return [(0.0, 0.0), (t_up - EDGE, 0.0), (t_up + EDGE, high)]


def sampled(grid, t_end, *breakpoints):
    """Time points of a synthetic run (the grid and every breakpoint, up to t_end) and a function that
    samples a breakpoint list on them."""
    t = np.unique(np.concatenate([grid] + [np.array([p[0] for p in pts]) for pts in breakpoints]))
    t = t[t <= t_end]

    def wave(pts):
        return np.interp(t, [p[0] for p in pts], [p[1] for p in pts])
    return t, wave


def bus_changes(names, value, t):
    bits = format(value, f"0{len(names)}b")
    return {n: [(0.0, "0"), (t, b)] for n, b in zip(names, bits)}


def synthetic(n_ptat=None, n_ntc=None, count_off=(0, 0), sel_after=None, valid=True,
              t_end=None, idda=(1e-6, 1e-6), first=FIRST, wake_ticks=None, en_a=None, ntc_gap=0):
    """A run as the bench would record it: en_a rises at T_EN, the ramps run through the wake-up wait
    with ticks that are not counted, and from `first` the ticks have period TP until SEL rises, then TN.
    ntc_gap puts that many more ticks between the PTAT span's end and the NTC phase's settle tick."""
    p_ticks = [first + k * TP for k in range(tr.PERIODS + 1)]
    p1 = p_ticks[-1]
    t_sel = p1 + 0.8e-6 if sel_after is None else sel_after
    n_ticks = [p1 + k * TN for k in range(1, tr.PERIODS + 2 + ntc_gap)]
    n0, n1 = n_ticks[ntc_gap], n_ticks[-1]
    t_valid = n1 + 0.9e-6
    t_end = t_valid + 0.1e-6 if t_end is None else t_end
    if wake_ticks is None:
        wake_ticks = [first - k * TP for k in (3, 2, 1) if first - k * TP > T_EN]  # inside the wait
    ticks = [12e-6] + wake_ticks + p_ticks + n_ticks    # one tick before reset, ignored
    grid = np.linspace(0.0, t_end, 4001)
    tick_pts = pulse_points(ticks)
    sel_pts = step_points(t_sel)
    rst_pts = step_points(T_RST)
    t, wave = sampled(grid, t_end, tick_pts, sel_pts, rst_pts)

    span_p, span_n = p1 - p_ticks[0], n1 - n0
    cur = np.where(t < t_sel, idda[0], idda[1])
    vcd = {"d_en_a": [(0.0, "0"), (T_EN, "1")] if en_a is None else en_a}
    if valid:
        vcd["d_valid"] = [(0.0, "0"), (t_valid, "1")]
        np_val = round(span_p * tr.F_CLK) + count_off[0] if n_ptat is None else n_ptat
        nn_val = round(span_n * tr.F_CLK) + count_off[1] if n_ntc is None else n_ntc
        vcd.update(bus_changes(tr.NP_BITS, np_val, t_valid))
        vcd.update(bus_changes(tr.NN_BITS, nn_val, t_valid))
    else:
        vcd["d_valid"] = [(0.0, "0")]
    w = tr.Waves(t=t, tick=wave(tick_pts), sel=wave(sel_pts), rst=wave(rst_pts), idda=cur, vcd=vcd)
    return w, span_p, span_n


def analyse(w):
    return tr.analyse(w, VDDD, WAKE)


# ---------------------------------------------------------------- spans and counts

def test_spans_are_the_counted_edge_intervals():
    w, sp, sn = synthetic()
    c = analyse(w)
    assert c.span_p == pytest.approx(tr.PERIODS * TP, abs=1e-12)
    assert c.span_n == pytest.approx(tr.PERIODS * TN, abs=1e-12)
    assert c.n_ptat == round(tr.PERIODS * TP * tr.F_CLK)      # 757
    assert c.n_ntc == round(tr.PERIODS * TN * tr.F_CLK)       # 834
    assert c.count_err < 0.5
    assert c.mu == pytest.approx(tm.A_MU * TP / (TN + tm.A_MU * TP), rel=1e-9)


def test_count_off_by_three_clocks_fails():
    w, _, _ = synthetic(count_off=(3, 0))
    with pytest.raises(tr.BenchError, match="PTAT count"):
        analyse(w)
    w, _, _ = synthetic(count_off=(0, -3))
    with pytest.raises(tr.BenchError, match="NTC count"):
        analyse(w)


def test_swapped_counts_fail():
    w, sp, sn = synthetic()
    w2, _, _ = synthetic(n_ptat=round(sn * tr.F_CLK), n_ntc=round(sp * tr.F_CLK))
    with pytest.raises(tr.BenchError, match="count"):
        analyse(w2)


def test_valid_low_fails():
    w, _, _ = synthetic(valid=False)
    with pytest.raises(tr.BenchError, match="valid low"):
        analyse(w)


def test_no_edges_fails():
    w, _, _ = synthetic()
    w.tick = np.zeros_like(w.tick)
    with pytest.raises(tr.BenchError, match="TICK edge"):
        analyse(w)


def test_sel_away_from_a_tick_fails():
    w, _, _ = synthetic(sel_after=FIRST + (tr.PERIODS - 0.5) * TP)
    with pytest.raises(tr.BenchError, match="SEL rose"):
        analyse(w)


# ---------------------------------------------------------------- the wake-up

def test_wake_is_the_rtl_default_and_the_span_starts_after_it():
    assert WAKE == 560
    w, _, _ = synthetic()
    c = analyse(w)
    assert c.t_wake == pytest.approx(T_EN + 140e-6) and c.t_en == T_EN
    assert c.edges_p[0] == pytest.approx(FIRST, abs=1e-12)


def test_tick_counted_before_the_wake_up_wait_ends_fails():
    # the sequencer took a tick 40 ns before en_a + WAKE
    w, _, _ = synthetic(first=T_WAKE - 40e-9, wake_ticks=[T_EN + 70e-6])
    with pytest.raises(tr.BenchError, match="before the wake-up wait ends"):
        analyse(w)
    # a tick a clock after the wait's end is taken
    w, _, _ = synthetic(first=T_WAKE + 250e-9, wake_ticks=[T_EN + 70e-6])
    assert analyse(w).edges_p[0] == pytest.approx(T_WAKE + 250e-9, abs=1e-12)


def test_tick_skipped_after_the_wake_up_fails():
    # the span starts one period after the first tick that followed the wait
    w, _, _ = synthetic(first=T_WAKE + 5e-6 + TP, wake_ticks=[T_EN + 70e-6, T_WAKE + 5e-6])
    with pytest.raises(tr.BenchError, match="not at the first tick after the wake-up"):
        analyse(w)


def test_en_a_missing_late_or_falling_fails():
    w, _, _ = synthetic(en_a=[(0.0, "0")])
    with pytest.raises(tr.BenchError, match="en_a never rose"):
        analyse(w)
    w, _, _ = synthetic(en_a=[(0.0, "0"), (20e-6, "1")])
    with pytest.raises(tr.BenchError, match="en_a high before rst_n"):
        analyse(w)
    w, _, _ = synthetic(en_a=[(0.0, "0"), (T_EN, "1"), (FIRST + TP, "0")])
    with pytest.raises(tr.BenchError, match="en_a fell"):
        analyse(w)
    w, _, _ = synthetic()
    del w.vcd["d_en_a"]
    with pytest.raises(tr.BenchError, match="no d_en_a"):
        analyse(w)


def test_ntc_span_not_direct_fails():
    w, _, _ = synthetic(ntc_gap=1)
    with pytest.raises(tr.BenchError, match="NTC span starts 2 ticks after"):
        analyse(w)


def test_too_few_ticks_fails():
    w, _, _ = synthetic()
    w.tick = np.where(w.t < FIRST + 2.5 * TP, 0.0, w.tick)
    with pytest.raises(tr.BenchError, match="TICK edges"):
        analyse(w)


def test_count_err_takes_the_worse_phase_in_both_orders():
    a = tr.Conversion(span_p=100e-6, span_n=200e-6, n_ptat=401, n_ntc=800, idda=0,
                      edges_p=(0, 0), edges_n=(0, 0))
    b = tr.Conversion(span_p=100e-6, span_n=200e-6, n_ptat=400, n_ntc=801, idda=0,
                      edges_p=(0, 0), edges_n=(0, 0))
    assert a.count_err == pytest.approx(1.0)
    assert b.count_err == pytest.approx(1.0)
    c = tr.Conversion(span_p=100e-6, span_n=200e-6, n_ptat=400, n_ntc=800.5, idda=0,
                      edges_p=(0, 0), edges_n=(0, 0))
    assert c.count_err == pytest.approx(0.5)


def test_idda_is_the_mean_over_the_counted_phases():
    w, sp, sn = synthetic(idda=(1e-6, 3e-6))
    c = analyse(w)
    assert c.idda == pytest.approx((1e-6 * sp + 3e-6 * sn) / (sp + sn), rel=1e-6)


# ---------------------------------------------------------------- sensor 2 after sensor 1

WAKE2 = tr.rtl_param("WAKE2")
TP2, TN2 = 45.1e-6, 54.3e-6      # sensor 2's periods


def synthetic2(en2_at=None, first2_gap=10e-6, extra2=0, count2_off=(0, 0), tag=True):
    """Both sensors in turn: sensor 1's run of synthetic(), then sensor 2's. en2_a rises en2_at after
    sensor 1's PTAT span ends (in its NTC phase by default); SEL falls at valid and sensor 2's first
    counted tick comes first2_gap after valid, with extra2 uncounted ticks before it. The result's tag and
    sensor 2's counts change together, just after its last tick."""
    p_ticks = [FIRST + k * TP for k in range(tr.PERIODS + 1)]
    p1 = p_ticks[-1]
    n_ticks = [p1 + k * TN for k in range(1, tr.PERIODS + 2)]
    n1 = n_ticks[-1]
    t_sel, t_valid = p1 + 0.8e-6, n1 + 0.9e-6
    first2 = t_valid + first2_gap
    pre2 = [first2 - (extra2 - k) * 2e-6 for k in range(extra2)]
    p2 = [first2 + k * TP2 for k in range(tr.PERIODS + 1)]
    n2 = [p2[-1] + k * TN2 for k in range(1, tr.PERIODS + 2)]
    t_sel2, t_tag = p2[-1] + 0.8e-6, n2[-1] + 0.9e-6
    t_end = t_tag + 0.1e-6
    ticks = [12e-6] + p_ticks + n_ticks + pre2 + p2 + n2
    tick_pts = pulse_points(ticks)
    sel_pts = [(0.0, 0.0), (t_sel - EDGE, 0.0), (t_sel + EDGE, VDDD), (t_valid + 0.1e-6, VDDD),
               (t_valid + 0.1e-6 + 2 * EDGE, 0.0), (t_sel2 - EDGE, 0.0), (t_sel2 + EDGE, VDDD)]
    rst_pts = step_points(T_RST)
    t, wave = sampled(np.linspace(0.0, t_end, 8001), t_end, tick_pts, sel_pts, rst_pts)

    span_p2, span_n2 = p2[-1] - p2[0], n2[-1] - n2[0]
    counts1 = (round((p1 - p_ticks[0]) * tr.F_CLK), round((n1 - n_ticks[0]) * tr.F_CLK))
    counts2 = (round(span_p2 * tr.F_CLK) + count2_off[0], round(span_n2 * tr.F_CLK) + count2_off[1])
    vcd = {"d_en_a": [(0.0, "0"), (T_EN, "1")],
           "d_valid": [(0.0, "0"), (t_valid, "1")],
           "d_sensor": [(0.0, "0")] + ([(t_tag, "1")] if tag else []),
           "d_en2_a": [(0.0, "0"), (p1 + (0.9e-6 if en2_at is None else en2_at), "1")]}
    for names, k in ((tr.NP_BITS, 0), (tr.NN_BITS, 1)):
        for n, b1, b2 in zip(names, format(counts1[k], "016b"), format(counts2[k], "016b")):
            vcd[n] = [(0.0, "0"), (t_valid, b1)] + ([(t_tag, b2)] if tag else [])
    cur = np.where(t < t_valid, 0.5e-6, 0.9e-6)
    w = tr.Waves(t=t, tick=wave(tick_pts), sel=wave(sel_pts), rst=wave(rst_pts), idda=cur, vcd=vcd)
    return w, span_p2, span_n2


def analyse_both(w):
    first = tr.analyse(w, VDDD, WAKE)
    return first, tr.analyse2(w, first, VDDD, WAKE2)


def test_sensor_2s_spans_counts_and_current():
    w, sp2, sn2 = synthetic2()
    first, c = analyse_both(w)
    assert first.span_p == pytest.approx(tr.PERIODS * TP, abs=1e-12)
    assert c.span_p == pytest.approx(sp2, abs=1e-12) and c.span_n == pytest.approx(sn2, abs=1e-12)
    assert c.span_p == pytest.approx(tr.PERIODS * TP2, abs=1e-12)
    assert c.n_ptat == round(sp2 * tr.F_CLK) and c.n_ntc == round(sn2 * tr.F_CLK)
    assert c.idda == pytest.approx(0.9e-6) and first.idda == pytest.approx(0.5e-6)
    assert c.t_en == w.vcd["d_en2_a"][1][0] and first.t_en == T_EN


def test_sensor_2_count_off_by_two_fails():
    w, _, _ = synthetic2(count2_off=(0, 2))
    with pytest.raises(tr.BenchError, match="sensor 2: NTC count"):
        analyse_both(w)


def test_sensor_2_without_its_tag_fails():
    w, _, _ = synthetic2(tag=False)
    with pytest.raises(tr.BenchError, match="no result tagged sensor 2"):
        analyse_both(w)


def test_core_2_woken_before_sensor_1s_ntc_phase_fails():
    w, _, _ = synthetic2(en2_at=-20e-6)
    with pytest.raises(tr.BenchError, match="en2_a did not rise in sensor 1's NTC phase"):
        analyse_both(w)


def test_sensor_2_span_must_start_at_the_first_tick_after_its_wait():
    w, _, _ = synthetic2(extra2=1)         # a tick after valid that the sequencer did not count
    with pytest.raises(tr.BenchError, match="not at the first tick after the wait"):
        analyse_both(w)
    # core 2 woken late in sensor 1's NTC phase: its wait of WAKE2 clocks ends after valid
    late = tr.PERIODS * TN - 20e-6
    w, _, _ = synthetic2(en2_at=late)
    with pytest.raises(tr.BenchError, match="not at the first tick after the wait"):
        analyse_both(w)
    w, _, _ = synthetic2(en2_at=late, first2_gap=WAKE2 / tr.F_CLK)
    analyse_both(w)


# ---------------------------------------------------------------- reading and trim

def test_reading_and_trim_are_the_models():
    # known answers of mu and trim are in test_model.py; here the bench's wrappers must pass them on
    assert tr.reading(1.0, 3.0) == pytest.approx(tm.A_MU / (3.0 + tm.A_MU))
    assert tr.trim(0.40, 0.47) == (pytest.approx(1000.0), pytest.approx(-400.0))
    with pytest.raises(tr.BenchError):
        tr.reading(0.0, 1.0)
    with pytest.raises(tr.BenchError):
        tr.trim(0.4, 0.4)


def test_temperature_is_the_models_reading_with_its_curvature():
    # T1 = 1000 * 0.435 - 400 is 35 C at mid-range, where the curvature term is largest
    t1 = 1000.0 * 0.435 - 400.0
    assert tr.temperature(0.435, 1000.0, -400.0) == pytest.approx(t1 + tm.K_CURV * t1 * (t1 - 70.0))
    assert tr.temperature(0.40, 1000.0, -400.0) == pytest.approx(0.0, abs=1e-9)
    assert tr.temperature(0.47, 1000.0, -400.0) == pytest.approx(70.0)


def test_crossings_interpolate_both_directions():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    x = np.array([0.0, 1.0, 1.0, 0.0])
    assert tr.crossings(t, x, 0.25, rising=True) == pytest.approx([0.25])
    assert tr.crossings(t, x, 0.25, rising=False) == pytest.approx([2.75])


def test_mean_over_windows():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([1.0, 1.0, 3.0, 3.0, 3.0])
    # ramp from 1 to 3 between 1 and 2: mean over [1, 2] is 2; over [3, 4] it is 3
    assert tr.mean_over(t, y, [(1.0, 2.0)]) == pytest.approx(2.0)
    assert tr.mean_over(t, y, [(1.0, 2.0), (3.0, 4.0)]) == pytest.approx(2.5)
    with pytest.raises(tr.BenchError):
        tr.mean_over(t, y, [(3.0, 5.0)])


# ---------------------------------------------------------------- files

def test_read_wrdata_good_garbled_missing(tmp_path):
    p = tmp_path / "a.txt"
    p.write_text(" time v(tick) i(vdda)\n 0.0 0.1 -1e-6\n 1e-6 1.2 -2e-6\n")
    d = tr.read_wrdata(p)
    assert d["v(tick)"][1] == 1.2 and d["i(vdda)"][0] == -1e-6
    p.write_text(" time v(tick) i(vdda)\n 0.0 0.1 -1e-6\n 1e-6 1.2x -2e-6\n")
    with pytest.raises(tr.BenchError, match="not a number"):
        tr.read_wrdata(p)
    p.write_text(" time v(tick) i(vdda)\n 0.0 0.1 -1e-6\n 1e-6 1.2\n")
    with pytest.raises(tr.BenchError, match="fields"):
        tr.read_wrdata(p)
    with pytest.raises(tr.BenchError, match="no such file"):
        tr.read_wrdata(tmp_path / "missing.txt")


def test_read_vcd_bus_and_unknown(tmp_path):
    p = tmp_path / "a.vcd"
    p.write_text("$timescale 1 ps $end\n"
                 "$var wire 1 ! valid $end\n$var wire 1 \" b1 $end\n$var wire 1 # b0 $end\n"
                 "$enddefinitions $end\n$dumpvars\n0!\n0\"\nx#\n$end\n"
                 "#2000000\n1!\n1\"\n0#\n")
    v = tr.read_vcd(p)
    assert tr.first_rise(v["valid"]) == pytest.approx(2e-6)
    assert tr.bus_at(v, ["b1", "b0"], 2e-6) == 2
    with pytest.raises(tr.BenchError, match="b0 is x"):
        tr.bus_at(v, ["b1", "b0"], 1e-6)
    p.write_text("$timescale 1 ps $end\n$var wire 1 ! valid $end\n$enddefinitions $end\n#12\n1?\n")
    with pytest.raises(tr.BenchError, match="unexpected token"):
        tr.read_vcd(p)


HEADER = """.lib /x/cornerMOSlv.lib mos_tt
.option seed=3
.temp 27
.param vdd=1.2
.param vddd=1.2
"""


def test_header_edits():
    h = tr.set_temp(HEADER, 70)
    assert ".temp 70\n" in h and ".temp 27" not in h
    h = tr.set_vdd(HEADER, 1.08)
    assert ".param vdd=1.08\n" in h and ".param vddd=1.2" in h
    assert tr.header_param(h, "vddd") == 1.2
    with pytest.raises(tr.BenchError, match=".temp"):
        tr.set_temp(HEADER.replace(".temp 27\n", ""), 0)
    with pytest.raises(tr.BenchError, match="param vdd"):
        tr.set_vdd(HEADER + ".param vdd=1.3\n", 1.08)
    assert tr.header_temp(HEADER) == 27 and tr.header_temp(tr.set_temp(HEADER, 0)) == 0
    with pytest.raises(tr.BenchError, match="one .temp line, found 0"):
        tr.header_temp(HEADER.replace(".temp 27\n", ""))
    with pytest.raises(tr.BenchError, match="no temperature"):
        tr.header_temp(HEADER.replace(".temp 27", ".temp"))


def test_stdcell_included_once():
    assert tr.stdcell_include("* nothing") .startswith(".include")
    assert tr.stdcell_include(".subckt sg13g2_buf_1 X A VDD VSS\n.ends").startswith("*")
    assert tr.stdcell_include(".include /pdk/sg13g2_stdcell.spice").startswith("*")


def test_read_waves_supply_current_is_positive_when_drawn(tmp_path):
    # ngspice gives a source delivering current a negative branch current
    (tmp_path / "r.txt").write_text(" time v(TICK) v(SEL) v(rst_b) i(Vdda)\n"
                                    " 0.0 0 0 0 -8e-7\n 1e-6 0 0 1.2 -9e-7\n")
    (tmp_path / "r.vcd").write_text("$timescale 1 ps $end\n$var wire 1 ! d_valid $end\n"
                                    "$enddefinitions $end\n#0\n0!\n")
    w = tr.read_waves(tmp_path / "r.txt", tmp_path / "r.vcd")
    assert w.idda == pytest.approx([8e-7, 9e-7])
    assert w.rst[1] == 1.2
    (tmp_path / "r.txt").write_text(" time v(TICK) v(SEL) i(Vdda)\n"
                                    " 0.0 0 0 -8e-7\n 1e-6 0 0 -9e-7\n")
    with pytest.raises(tr.BenchError, match="no column v\\(rst_b\\)"):
        tr.read_waves(tmp_path / "r.txt", tmp_path / "r.vcd")


def test_log_counts_shim_reversals_and_keeps_other_errors():
    rev = "Error: time reversal (0.000276624999->0.0002766142768) in Icarus Shim VPI!"
    n, bad = tr.log_problems(f"ok\n{rev}\n{rev}\nngspice-45 done\n")
    assert (n, bad) == (2, [])
    n, bad = tr.log_problems(f"{rev}\ndoAnalyses: TRAN:  Timestep too small; time = 1e-05\n")
    assert n == 1 and len(bad) == 1 and "Timestep too small" in bad[0]
    n, bad = tr.log_problems("Error: time reversal in something else\n")
    assert n == 0 and bad == ["Error: time reversal in something else"]


def test_convert_once_retries_a_stopped_run_once_with_chgtol(tmp_path, monkeypatch):
    steps, runs, folders, nices = [], [], [], []

    def fake_write(folder, name, header, netlist, vvp, t_max=None, options="", turns=False, aggr=False):
        steps.append((t_max, options))
        folders.append(folder)
        return folder / "run.sp"

    def fake_run(deck, nice=0):
        runs.append(deck)
        nices.append(nice)
        if len(runs) == 1:
            raise tr.BenchError("x/run.sp: ngspice reported: doAnalyses: TRAN:  Timestep too small")
        return 3

    monkeypatch.setattr(tr, "write_run", fake_write)
    monkeypatch.setattr(tr, "run_ngspice", fake_run)
    monkeypatch.setattr(tr, "read_waves", lambda txt, vcd: tr.Waves(*(np.array([0.0, 1e-3]),) * 5))
    monkeypatch.setattr(tr, "analyse", lambda w, vddd, wake, label: tr.Conversion(
        1e-4, 2e-4, 400, 800, 5e-7, (0.0, 1e-4), (2e-4, 4e-4)))
    c = tr.convert_once(tmp_path, "r", ".param vddd=1.2\n", tmp_path / "n", tmp_path / "v")
    assert steps == [(tr.T_MAX, ""), (tr.T_MAX, tr.RETRY_OPTIONS)] and c.retries == 1 and c.reversals == 3
    assert folders == [tmp_path / "r", tmp_path / "r"]
    assert nices == [tr.NICE_ONE] * 2     # sensor 1 alone yields the CPU to the runs of both sensors

    # a run of both sensors starts with chgtol and repeats with the default
    steps.clear()
    runs.clear()
    monkeypatch.setattr(tr, "analyse2", lambda w, first, vddd, wake2, label: first)
    nices.clear()
    c = tr.convert_once(tmp_path, "r", ".temp 27\n.param vddd=1.2\n", tmp_path / "n", tmp_path / "v", turns=True)
    assert steps == [(tr.T_MAX_TURNS, tr.RETRY_OPTIONS), (tr.T_MAX_TURNS, "")] and c.retries == 1
    assert c.s2 is not None and nices == [0, 0]

    # after two stops a run of both sensors is tried with chgtol again at half its step limit
    steps.clear()
    runs.clear()
    def stops_twice_then_runs(deck, nice=0):
        runs.append(deck)
        if len(runs) < 3:
            raise tr.BenchError("x/run.sp: ngspice reported: doAnalyses: TRAN:  Timestep too small")
        return 0

    monkeypatch.setattr(tr, "run_ngspice", stops_twice_then_runs)
    c = tr.convert_once(tmp_path, "r", ".temp 27\n.param vddd=1.2\n", tmp_path / "n", tmp_path / "v", turns=True)
    assert steps == [(tr.T_MAX_TURNS, tr.RETRY_OPTIONS), (tr.T_MAX_TURNS, ""),
                     (tr.T_MAX_TURNS_RETRY, tr.RETRY_OPTIONS)]
    assert c.retries == 2

    # at 0 and 70 C a run of both sensors starts without chgtol and repeats with it
    for temp in (0, 70):
        steps.clear()
        runs.clear()
        tr.convert_once(tmp_path, "r", f".temp {temp}\n.param vddd=1.2\n", tmp_path / "n", tmp_path / "v",
                        turns=True)
        assert steps == [(tr.T_MAX_TURNS, ""), (tr.T_MAX_TURNS, tr.RETRY_OPTIONS),
                         (tr.T_MAX_TURNS_RETRY, tr.RETRY_OPTIONS)]

    def always_stops(deck, nice=0):
        runs.append(deck)
        raise tr.BenchError("x/run.sp: ngspice reported: doAnalyses: TRAN:  Timestep too small")

    # after two stops a third run with half the step limit; a third stop fails
    steps.clear()
    monkeypatch.setattr(tr, "run_ngspice", always_stops)
    with pytest.raises(tr.BenchError):
        tr.convert_once(tmp_path, "r", ".param vddd=1.2\n", tmp_path / "n", tmp_path / "v")
    assert steps == [(tr.T_MAX, ""), (tr.T_MAX, tr.RETRY_OPTIONS), (tr.T_MAX_RETRY, "")]

    def stops_twice(deck, nice=0):
        runs.append(deck)
        if len(runs) < 3:
            raise tr.BenchError("x/run.sp: ngspice reported: doAnalyses: TRAN:  Timestep too small")
        return 0

    steps.clear()
    runs.clear()
    monkeypatch.setattr(tr, "run_ngspice", stops_twice)
    c = tr.convert_once(tmp_path, "r", ".param vddd=1.2\n", tmp_path / "n", tmp_path / "v")
    assert steps[-1] == (tr.T_MAX_RETRY, "") and c.retries == 2

    # a coupling run holds only if core 2 woke after the aggressors started
    monkeypatch.setattr(tr, "run_ngspice", lambda deck, nice=0: 0)
    for t_en2, ok in ((tr.AGGR_START + 66e-6, True), (tr.AGGR_START - 1e-6, False)):
        monkeypatch.setattr(tr, "analyse2", lambda w, first, vddd, wake2, label, t=t_en2: tr.Conversion(
            1e-4, 2e-4, 400, 800, 5e-7, (0.0, 1e-4), (2e-4, 4e-4), t_en=t))
        if ok:
            c = tr.convert_once(tmp_path, "a", ".temp 27\n.param vddd=1.2\n", tmp_path / "n", tmp_path / "v",
                                turns=True, aggr=True)
            assert c.s2.t_en == t_en2
        else:
            with pytest.raises(tr.BenchError, match="before the aggressors started"):
                tr.convert_once(tmp_path, "a", ".temp 27\n.param vddd=1.2\n", tmp_path / "n", tmp_path / "v",
                                turns=True, aggr=True)

    def other_error(deck, nice=0):
        raise tr.BenchError("x/run.sp: ngspice exit code 1")

    steps.clear()
    monkeypatch.setattr(tr, "run_ngspice", other_error)
    with pytest.raises(tr.BenchError):
        tr.convert_once(tmp_path, "r", ".param vddd=1.2\n", tmp_path / "n", tmp_path / "v")
    assert steps == [(tr.T_MAX, "")]


def test_a_run_stopped_at_its_last_result_is_kept_and_an_earlier_stop_repeated(tmp_path, monkeypatch):
    # ngspice stopped at the valid edge: the run is read as it is; stopped before valid: it is repeated
    whole, _, _ = synthetic()
    t_valid = whole.vcd["d_valid"][1][0]
    t_cut = np.append(whole.t[whole.t < t_valid], t_valid)     # the data end at the valid edge

    def cut(x):
        return np.interp(t_cut, whole.t, x)
    at_valid = tr.Waves(t=t_cut, tick=cut(whole.tick), sel=cut(whole.sel), rst=cut(whole.rst),
                        idda=cut(whole.idda), vcd=whole.vcd)
    short, _, _ = synthetic(valid=False, t_end=t_valid - 2e-6)
    runs, steps = [], []

    def fake_write(folder, name, header, netlist, vvp, t_max=None, options="", turns=False, aggr=False):
        steps.append((t_max, options))
        folder.mkdir(parents=True, exist_ok=True)
        return folder / "run.sp"

    def stops(deck, nice=0):
        w = waves[len(runs)]
        runs.append(w)
        deck.with_suffix(".log").write_text(
            "Error: time reversal (0.000385125->0.0003851141893) in Icarus Shim VPI!\n"
            f"doAnalyses: TRAN:  Timestep too small; time = {w.t[-1]:.9g}, timestep = 2.5e-20: cause "
            "unrecorded.\ntran simulation(s) aborted\n")
        raise tr.BenchError(f"{deck}: ngspice reported: doAnalyses: TRAN:  Timestep too small")

    monkeypatch.setattr(tr, "write_run", fake_write)
    monkeypatch.setattr(tr, "run_ngspice", stops)
    monkeypatch.setattr(tr, "read_waves", lambda txt, vcd: runs[-1])
    header = f".param vddd={VDDD}\n"
    waves = [at_valid]
    c = tr.convert_once(tmp_path, "r", header, tmp_path / "n", tmp_path / "v")
    assert c.end_stops == 1 and c.retries == 0 and c.reversals == 1 and steps == [(tr.T_MAX, "")]
    assert c.mu == pytest.approx(analyse(whole).mu)

    runs.clear()
    steps.clear()
    waves = [short, at_valid]
    c = tr.convert_once(tmp_path, "r", header, tmp_path / "n", tmp_path / "v")
    assert c.end_stops == 1 and c.retries == 1 and steps == [(tr.T_MAX, ""), (tr.T_MAX, tr.RETRY_OPTIONS)]
    assert (tmp_path / "r" / "run_stopped.log").is_file()

    # a log whose stop time is not the end of the data, or with another error, is no end stop
    log = tmp_path / "x.log"
    log.write_text(f"doAnalyses: TRAN:  Timestep too small; time = {t_valid - 1e-6:.9g}, timestep = 1e-20\n")
    assert tr.stopped_at_end(log, lambda: analyse(at_valid)) is None
    log.write_text(f"doAnalyses: TRAN:  Timestep too small; time = {t_valid:.9g}, timestep = 1e-20\n"
                   "Error: unable to open run.txt\n")
    assert tr.stopped_at_end(log, lambda: analyse(at_valid)) is None
    assert tr.stopped_at_end(tmp_path / "missing.log", lambda: analyse(at_valid)) is None


# ---------------------------------------------------------------- the deck and its run folder

def deck_cards(text):
    """Cards of a deck with continuation lines joined and comments dropped, lower-cased as ngspice reads them."""
    cards = []
    for line in text.lower().splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            cards.append(line.strip())
    return cards


def card(cards, start):
    found = [c for c in cards if c.startswith(start)]
    assert len(found) == 1, f"{len(found)} cards start with {start!r}"
    return found[0]


def test_deck_nodes_and_files_match_the_reader():
    cards = deck_cards(tr.DECK.read_text())
    assert cards[0] == ".include run.inc"
    outputs = (["d_en_a", "d_sel_ntc", "d_valid", "d_stall", "d_ovf", "d_en2_a", "d_ssel", "d_sensor"]
               + tr.NP_BITS + tr.NN_BITS)
    aseq = card(cards, "aseq ").split("]")
    assert aseq[1].replace("[", "").split() == outputs
    assert aseq[0].replace("aseq [", "").split() == ["d_clk", "d_rst_n", "d_en", "d_tick", "d_ten",
                                                     "d_tsel1", "d_tsel0", "d_tsel2", "d_sensors1",
                                                     "d_sensors0"]
    vcd = card(cards, "eprvcd ").split()
    assert vcd[1:-2] == outputs and vcd[-2:] == [">", "run.vcd"]
    # tools/datasheet.py reads the same five columns
    assert card(cards, "wrdata ").split()[1:] == ["run.txt", "v(tick)", "v(sel)", "v(rst_b)", "i(vdda)"]
    assert f'sim_args=["{tr.IMAGE}"]' in card(cards, ".model seq ")
    assert card(cards, "tran ").split()[-1] == "$&tmax"
    assert tr.IMAGE == tr.IMAGE.lower()


def test_deck_drives_en_from_the_sequencer():
    cards = deck_cards(tr.DECK.read_text())
    xtop = card(cards, "xtop ").split()
    en = xtop[4]
    assert xtop[-1] == "tacora_top" and en == "en"
    on_en = [c for c in cards if en in c.split()[1:3] and c[0] in "rvcl"]
    bridge = card(cards, "aen ").split("]")
    assert bridge[0].replace("aen [", "").split() == ["d_en_a"]
    out = bridge[1].replace("[", "").split()[0]
    assert on_en == [f"ren {out} {en} 100"]
    assert card(cards, "ain ").split("]")[1].replace("[", "").split()[:2] == ["d_rst_n", "d_en"]


def test_write_run_fills_the_folder(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt tacora_mux a b\n.ends\n")
    vvp = tmp_path / "seq.vvp"
    vvp.write_text("#! vvp image\n")
    folder = tmp_path / "Run_t70"
    folder.mkdir()
    (folder / "run.txt").write_text("stale\n")
    deck = tr.write_run(folder, "convert_t70", tr.set_temp(HEADER, 70), netlist, vvp, 1.234567891e-8)
    assert deck == folder / "run.sp"
    assert deck.read_text() == tr.DECK.read_text()
    assert (folder / tr.IMAGE).read_text() == "#! vvp image\n"
    assert not (folder / "run.txt").exists()
    inc = (folder / "run.inc").read_text().splitlines()
    assert inc[0].startswith("* convert_t70:")
    assert ".temp 70" in inc and ".temp 27" not in inc and ".param vddd=1.2" in inc
    assert inc[-6:-3] == [f".include {netlist.resolve()}", f".include {tr.TOP.resolve()}",
                          f".include {tr.STDCELL}"]
    assert inc[-3:] == [".param tmax=1.234567891e-08", f".param tstop={tr.T_STOP[False]!r}",
                        f".include {tr.ONE.resolve()}"]
    tr.write_run(folder, "convert_t70", HEADER, netlist, vvp)
    inc = (folder / "run.inc").read_text().splitlines()
    assert inc[-3] == f".param tmax={tr.T_MAX!r}" and inc.count(tr.KLU.strip()) == 1
    tr.write_run(folder, "convert_t27", HEADER, netlist, vvp, turns=True)
    inc = (folder / "run.inc").read_text().splitlines()
    assert f".param tmax={tr.T_MAX_TURNS!r}" in inc and tr.KLU.strip() not in inc
    tr.write_run(folder, "convert_aggr_t27", HEADER, netlist, vvp, turns=True, aggr=True)
    inc = (folder / "run.inc").read_text().splitlines()
    assert inc[-5:] == [f".param tstop={tr.T_STOP[True]!r}", f".param aggr_start={tr.AGGR_START!r}",
                        f".include {tr.TURNS.resolve()}", f".include {tr.ROUTE.resolve()}",
                        f".include {tr.AGGR.resolve()}"]
    # the aggressors' sources start at the parameter that only the coupling run's values define
    for src in ("vag1 ", "vag2 "):
        assert card(deck_cards(tr.AGGR.read_text()), src).split("(")[1].split()[2] == "{aggr_start}"
    tr.write_run(folder, "convert_t27", HEADER, netlist, vvp, turns=True)
    assert not [ln for ln in (folder / "run.inc").read_text().splitlines() if "aggr_start" in ln]
    with pytest.raises(tr.BenchError, match="coupling run converts both"):
        tr.write_run(folder, "convert_aggr_t27", HEADER, netlist, vvp, aggr=True)
    with pytest.raises(tr.BenchError, match="no such file"):
        tr.write_run(folder, "convert_t70", HEADER, netlist, tmp_path / "missing.vvp")


def test_each_sensors_file_stops_the_run_on_its_last_result():
    # whole.sp stops on done_a; sensor 1 alone ends at valid, both in turn at the sensor tag
    for path, node in ((tr.ONE, "d_valid"), (tr.TURNS, "d_sensor")):
        cards = deck_cards(path.read_text())
        bridge = card(cards, "adone ").split("]")
        assert bridge[0].replace("adone [", "").split() == [node]
        assert bridge[1].replace("[", "").split() + bridge[2].split() == ["done_a", "toval"]
    assert "stop when v(done_a) > 0.5" in deck_cards(tr.DECK.read_text())
    assert not [c for c in deck_cards(tr.AGGR.read_text()) if "done_a" in c]


def test_run_health_counts_sensor_2s_error():
    c = tr.Conversion(1e-4, 2e-4, 400, 800, 5e-7, (0.0, 1e-4), (2e-4, 4e-4))
    c.s2 = tr.Conversion(1e-4, 2e-4, 402, 800, 5e-7, (0.0, 1e-4), (2e-4, 4e-4))
    assert dict(tr.run_health([c]))["count_err_clk"] == pytest.approx(2.0)


def test_run_health_takes_the_worst_count_error_in_either_order():
    def conv(err, rev, ret, end):
        c = tr.Conversion(1e-4, 2e-4, round(1e-4 * tr.F_CLK + err), 800, 5e-7, (0.0, 1e-4), (2e-4, 4e-4))
        c.reversals, c.retries, c.end_stops = rev, ret, end
        return c
    for pair in ((conv(0.0, 1, 0, 1), conv(1.0, 2, 1, 0)), (conv(1.0, 2, 1, 1), conv(0.0, 1, 0, 1))):
        health = dict(tr.run_health(pair))
        assert health == {"count_err_clk": 1.0, "shim_reversals": 3, "step_retries": 1,
                          "end_stops": health["end_stops"]}
        assert health["end_stops"] == sum(c.end_stops for c in pair)


# ---------------------------------------------------------------- parallel runs and the sequencer's WAKE

def test_parallel_runs_give_every_result():
    assert tr.run_parallel({"a": lambda: 1, 27: lambda: (2, 3)}) == {"a": 1, 27: (2, 3)}


def test_any_failed_run_fails_the_bench_with_its_reason():
    def stopped():
        raise tr.BenchError("convert_t70: ngspice exit code 1")

    def broken():
        raise ValueError("bad table")

    with pytest.raises(tr.BenchError, match="convert_t70: ngspice exit code 1") as err:
        tr.run_parallel({0: lambda: 1, 70: stopped, "model": broken})
    assert "model: ValueError: bad table" in str(err.value)


def test_parallel_runs_overlap():
    import threading
    barrier = threading.Barrier(3, timeout=10)
    assert tr.run_parallel({k: (lambda k=k: barrier.wait() >= 0 and k) for k in range(3)}) == {0: 0, 1: 1, 2: 2}


def test_rtl_param_reads_one_default(tmp_path):
    rtl = tmp_path / "seq.sv"
    rtl.write_text("module m #(\n    parameter int WAKE       = 800,   // clocks\n"
                   "    parameter int STALL_LOG2 = 12\n) ();\nendmodule\n")
    assert tr.rtl_param("WAKE", rtl) == 800
    assert tr.rtl_param("STALL_LOG2", rtl) == 12
    with pytest.raises(tr.BenchError, match="one parameter TEST_WAIT, found 0"):
        tr.rtl_param("TEST_WAIT", rtl)
    rtl.write_text("parameter int WAKE = 800,\nparameter int WAKE = 900,\n")
    with pytest.raises(tr.BenchError, match="found 2"):
        tr.rtl_param("WAKE", rtl)
    with pytest.raises(tr.BenchError, match="no such file"):
        tr.rtl_param("WAKE", tmp_path / "missing.sv")


def test_only_the_typical_nominal_run_converts_both_sensors(monkeypatch):
    for corner, seed, both in (("tt", "", True), ("tt", "2", False), ("slow_cold", "", False),
                               ("fast_hot", "1", False)):
        monkeypatch.setenv("SIGNOFF_CORNER", corner)
        monkeypatch.setenv("SIGNOFF_SEED", seed)
        assert tr.both_sensors() is both
    monkeypatch.delenv("SIGNOFF_SEED")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert tr.both_sensors() is True


def fake_bench_runs(monkeypatch, tmp_path, corner, seed=""):
    """Sets up shift's and convert's mains over faked runs; returns {run name: (turns, aggr)}, filled as they run.

    A run's sensor-1 reading is 0.100 + temp / 2000 (the model's 0 and 70 C readings the same), and in a run of
    both sensors sensor 2 reads 20e-6 less, 40e-6 less with the aggressors."""
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    monkeypatch.setattr(tr, "setup", lambda: tr.Setup(HEADER, tmp_path / "n", tmp_path, tmp_path / "v"))
    made = {}

    def conv(mu, t_en=0.0):
        # spans with the reading mu = a span_p / (span_n + a span_p), counted at one count a clock
        span_n = 4e-4
        span_p = mu * span_n / (tm.A_MU * (1 - mu))
        c = tr.Conversion(span_p, span_n, round(span_p * tr.F_CLK), round(span_n * tr.F_CLK),
                          5e-7, (0.0, 1.0), (1.0, 2.0), t_en=t_en)
        assert abs(c.mu - mu) < 1e-12
        return c

    def fake_once(run_dir, name, header, netlist, vvp, turns=False, aggr=False):
        made[name] = (turns, aggr)
        c = conv(0.100 + tr.header_temp(header) / 2000)
        if turns:
            c.s2 = conv(c.mu - (40e-6 if aggr else 20e-6), t_en=tr.AGGR_START + 1e-6)
        return c

    monkeypatch.setattr(tr, "convert_once", fake_once)
    monkeypatch.setattr(tr, "model_readings", lambda s, temps: np.array([0.100 + t / 2000 for t in temps]))
    return made


def figures_of(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_shift_holds_the_coupling_run_at_the_typical_nominal_corner_only(monkeypatch, tmp_path):
    import shift
    made = fake_bench_runs(monkeypatch, tmp_path, "tt")
    out = figures_of(shift.main())
    assert made == {"shift_v1p08": (False, False), "shift_v1p32": (False, False),
                    "shift_quiet_t27": (True, False), "shift_aggr_t27": (True, True)}
    gain, offset = tr.trim(0.100, 0.135)
    assert out["coupling2_c"] == pytest.approx(abs(tr.temperature(out["mu2_aggr_t27"], gain, offset)
                                                   - tr.temperature(out["mu2_quiet_t27"], gain, offset)), rel=1e-5)
    assert out["mu2_quiet_t27"] - out["mu2_aggr_t27"] == pytest.approx(20e-6, rel=1e-3)
    assert out["coupling2_c"] == pytest.approx(20e-6 * 2000, rel=0.05)    # the trim's slope, with curvature
    for corner, seed in (("tt", "3"), ("slow_cold", "")):
        made = fake_bench_runs(monkeypatch, tmp_path, corner, seed)
        out = figures_of(shift.main())
        assert set(made) == {"shift_v1p08", "shift_v1p32"} and "coupling2_c" not in out


def test_convert_at_the_typical_nominal_corner_converts_both_sensors_without_aggressors(monkeypatch, tmp_path):
    import convert
    made = fake_bench_runs(monkeypatch, tmp_path, "tt")
    out = figures_of(convert.main())
    assert made == {f"convert_t{t}": (True, False) for t in (0, 27, 70)}
    assert "trim_err2_c" in out and "coupling2_c" not in out
    made = fake_bench_runs(monkeypatch, tmp_path, "fast_hot")
    out = figures_of(convert.main())
    assert made == {f"convert_t{t}": (False, False) for t in (0, 27, 70)} and "trim_err2_c" not in out
