"""doc/sensitivity_table.py on run folders with known answers, no simulator.

Each case writes sense run logs (the figures as the sense bench prints them) into a temporary
RUNS_DIR and checks the corner's least available power that holds 1.0 V into 1 uA, and that a
missing log or figure stops the script.
"""
import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "doc"))
import sensitivity_table as st  # noqa: E402


def write_run(runs, corner, p, vload, settled="1", lost="0", skip=None):
    d = os.path.join(runs, corner, "spec", "sense", f"{corner}_iload_1e-06_pav_dbm_{p:.1f}"
                     if p == int(p) else f"{corner}_iload_1e-06_pav_dbm_{p:g}")
    os.makedirs(d, exist_ok=True)
    figs = {"vload": vload, "settled": settled, "load_lost": lost}
    with open(os.path.join(d, "run.log"), "w") as fh:
        fh.write("Doing analysis at TEMP = 27\n")
        for k, v in figs.items():
            if k != skip:
                fh.write(f"{k} = {v}\n")


def table(runs):
    r = subprocess.run([sys.executable, os.path.join(ROOT, "doc", "sensitivity_table.py"), runs],
                       capture_output=True, text=True)
    return r.returncode, r.stdout, r.stderr


def row(out, corner):
    return next(line for line in out.splitlines() if line.startswith(f"| {corner} |"))


def test_least_power_is_the_lowest_point_above_which_all_hold(tmp_path):
    runs = str(tmp_path)
    for p, v in [(-14, "1.20"), (-14.25, "1.12"), (-14.5, "1.03"), (-14.75, "0.99"), (-15, "1.01")]:
        write_run(runs, "typ", p, v)
    rc, out, err = table(runs)
    assert rc == 0, err
    # -15 holds again, but -14.75 does not: the figure is -14.5
    assert row(out, "typ").split("|")[2].strip() == "-14.5 dBm"


def test_unsettled_and_lost_points_do_not_hold(tmp_path):
    runs = str(tmp_path)
    write_run(runs, "slow_cold", -14, "1.15")
    write_run(runs, "slow_cold", -14.25, "1.05", settled="0")
    write_run(runs, "fast_hot", -14, "0.7", lost="1")
    write_run(runs, "fast_hot", -14.25, "unsettled", settled="0")
    rc, out, err = table(runs)
    assert rc == 0, err
    assert row(out, "slow_cold").split("|")[2].strip() == "-14 dBm"
    assert row(out, "fast_hot").split("|")[2].strip() == "above -14 dBm"
    assert "(unsettled)" in row(out, "slow_cold")
    assert "(lost)" in row(out, "fast_hot")


def test_all_points_holding_is_bounded_by_the_grid(tmp_path):
    runs = str(tmp_path)
    for p in (-14, -14.5, -15):
        write_run(runs, "typ", p, "1.3")
    rc, out, err = table(runs)
    assert rc == 0, err
    assert "at most -15 dBm" in row(out, "typ")


@pytest.mark.parametrize("skip", ["vload", "settled", "load_lost"])
def test_a_missing_figure_stops_the_table(tmp_path, skip):
    runs = str(tmp_path)
    write_run(runs, "typ", -14, "1.3", skip=skip)
    rc, out, err = table(runs)
    assert rc == 1 and out == "" and skip in err


def test_no_runs_stops_the_table(tmp_path):
    os.makedirs(os.path.join(str(tmp_path), "typ", "spec", "sense"))
    rc, out, err = table(str(tmp_path))
    assert rc == 1 and "no sense runs" in err


def test_holds_reads_the_three_figures():
    assert st.holds({"vload": "1.0", "settled": "1", "load_lost": "0"})
    assert not st.holds({"vload": "0.999", "settled": "1", "load_lost": "0"})
    assert not st.holds({"vload": "failed", "settled": "1", "load_lost": "0"})
