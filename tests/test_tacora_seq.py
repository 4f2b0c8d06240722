"""Short Icarus check of rtl/tacora_seq.sv on modelled ticks (tests/cases/tacora_seq_tb.sv).

Icarus is needed: without it these tests fail (no skip)."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_counts_within_one_clock_of_modelled_periods(tmp_path):
    vvp = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "tacora_seq_tb", "-o", str(vvp),
                    str(ROOT / "rtl" / "tacora_seq.sv"),
                    str(ROOT / "tests" / "cases" / "tacora_seq_tb.sv")],
                   check=True, capture_output=True, text=True)
    r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, check=True)
    assert "FAIL" not in r.stdout, r.stdout
    assert "PASS" in r.stdout, r.stdout


def test_cosim_wrapper_builds(tmp_path):
    subprocess.run(["make", "-s", "-C", str(ROOT), "-f", "mk/rtl.mk",
                    f"RTL_BUILD={tmp_path}", "rtl"], check=True, capture_output=True, text=True)
    assert (tmp_path / "tacora_seq_p4.vvp").is_file()


def test_sequencer_compiles_without_warnings(tmp_path):
    r = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "tacora_seq", "-o", str(tmp_path / "seq.vvp"),
                        str(ROOT / "rtl" / "tacora_seq.sv")], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert r.stderr.strip() == "", r.stderr
