import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import rtl  # noqa: E402


def case(name: str) -> str:
    return (CASES / name).read_text()


# BENCH OUTPUT

def test_known_bench_output():
    assert rtl.parse_bench(case("rtl_bench_known.txt")) == (196, 3)


def test_clean_bench_output():
    text = "CONVERSION 27 C n_ptat 14029 n_ntc 14873 nominal 14028.8 14873.6\n" \
           "SUMMARY tacora_seq_tb checks=197 failures=0\n"
    assert rtl.parse_bench(text) == (197, 0)


def test_wake_lines_are_information():
    text = "WAKE en low in the PTAT phase's counting: first valid 7465.8 us after en_a rose, wait 800 clocks\n" \
           "FAIL wake-up with ten high: first valid 7465.8 us after en_a rose (at 1.000 us)\n" \
           "SUMMARY tacora_seq_tb checks=506 failures=1\n"
    assert rtl.parse_bench(text) == (506, 1)


def test_garbled_bench_output_fails():
    with pytest.raises(rtl.BenchError, match="can't be parsed"):
        rtl.parse_bench(case("rtl_bench_garbled.txt"))


def test_bench_output_without_summary_fails():
    with pytest.raises(rtl.BenchError, match="no summary"):
        rtl.parse_bench(case("rtl_bench_no_summary.txt"))


def test_summary_against_listed_failures_fails():
    with pytest.raises(rtl.BenchError, match="1 failures, 2 FAIL"):
        rtl.parse_bench(case("rtl_bench_miscount.txt"))


def test_truncated_summary_fails():
    with pytest.raises(rtl.BenchError):
        rtl.parse_bench("SUMMARY tacora_seq_tb checks=197 failu\n")


def test_summary_not_last_fails():
    text = case("rtl_bench_known.txt") + "FAIL end: ovf high (at 1.000 us)\n"
    with pytest.raises(rtl.BenchError, match="not the last"):
        rtl.parse_bench(text)


def test_bench_without_checks_fails():
    with pytest.raises(rtl.BenchError, match="no check"):
        rtl.parse_bench("SUMMARY tacora_seq_tb checks=0 failures=0\n")


def test_known_reset_output():
    assert rtl.parse_reset(case("rtl_reset_known.txt")) == (40008, 2)


def test_reset_error_fails():
    with pytest.raises(rtl.BenchError, match="can't be parsed"):
        rtl.parse_reset(case("rtl_reset_error.txt"))


def test_reset_output_without_summary_fails():
    text = case("rtl_reset_known.txt").replace("SUMMARY", "SUMARY")
    with pytest.raises(rtl.BenchError):
        rtl.parse_reset(text)


def test_bench_summary_is_not_a_reset_summary():
    with pytest.raises(rtl.BenchError):
        rtl.parse_reset("SUMMARY tacora_seq_tb checks=197 failures=0\n")


# PERIODS

def test_known_periods_in_any_row_order():
    table = rtl.read_periods(CASES / "nominal_periods_known.csv")
    assert table == {0: (51.9, 61.1, 2.0), 27: (54.8, 58.1, 2.5), 70: (60.4, 54.7, 3.0)}
    args = rtl.plusargs(table, seed=7)
    assert args[:3] == ["+ptat_0=51.9", "+ntc_0=61.1", "+jitter_0=2"]
    assert "+ptat_70=60.4" in args and "+ntc_70=54.7" in args and "+jitter_27=2.5" in args
    assert args[-1] == "+seed=7"


@pytest.mark.parametrize("name", ["nominal_periods_missing_row.csv", "nominal_periods_bad_value.csv",
                                  "nominal_periods_bad_columns.csv", "no_such_file.csv"])
def test_bad_periods_fail(name):
    with pytest.raises(rtl.BenchError):
        rtl.read_periods(CASES / name)


# TOOLS

def test_missing_icarus_gives_no_figures(tmp_path):
    r = subprocess.run([sys.executable, str(ROOT / "benches" / "rtl.py")], capture_output=True, text=True,
                       cwd=ROOT, env={"PATH": str(tmp_path), "SIGNOFF_DIR": str(tmp_path)})
    assert r.returncode != 0
    assert r.stdout == ""
    assert "iverilog not found" in r.stderr


def test_compile_failure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(rtl, "RTL", CASES / "tacora_seq_broken.sv")
    with pytest.raises(rtl.BenchError, match="compiling"):
        rtl.build(tmp_path, "tacora_seq_tb", rtl.BENCH)
