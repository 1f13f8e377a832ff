"""The benches' measurement includes (benches/lib/) on decks with known answers (tests/cases/).

Each case is a plain ngspice deck without kit models that .includes the very files the benches
use, runs in a second or two with `ngspice -b`, and prints its figures as "name = value" (or
"name = word" where the include must give no value). Test inputs are tight enough to catch a
factor of 2 (a peak taken for an rms value), a swapped edge or sign, and each worst-of pick gets
unequal values in both orders. ngspice missing, a crash, a time-out or a figure not printed fails.
"""
import math
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
CASES = os.path.join(ROOT, "tests", "cases")
LIB = os.path.join(ROOT, "benches", "lib")
BENCHES = os.path.join(ROOT, "benches")

# the measurement includes; every one is used by a bench and run by a case
MEASURES = ["figure.spice", "mean.spice", "pin.spice", "cross.spice", "window.spice",
            "worst.spice", "drift.spice"]

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def run_case(name):
    """Run tests/cases/NAME.sp with ngspice -b; return {figure: [printed values, in order]}."""
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice is not on PATH: the measurement cases cannot run")
    try:
        res = subprocess.run([exe, "-b", name + ".sp"], cwd=CASES, capture_output=True,
                             text=True, timeout=120)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{name}: ngspice timed out")
    out = res.stdout + res.stderr
    if res.returncode != 0:
        pytest.fail(f"{name}: ngspice exited with {res.returncode}\n{out[-2000:]}")
    figs = {}
    for line in out.splitlines():
        m = FIGURE.match(line.strip())
        if m:
            figs.setdefault(m.group(1), []).append(m.group(2))
    return figs


def as_number(text):
    try:
        x = float(text)
    except ValueError:
        return None
    return x if math.isfinite(x) else None


def number(figs, name):
    """The one value printed under NAME, which must be a finite number."""
    assert name in figs, f"{name} not printed"
    assert len(figs[name]) == 1, f"{name} printed {len(figs[name])} times: {figs[name]}"
    x = as_number(figs[name][0])
    assert x is not None, f"{name} = {figs[name][0]} is no number"
    return x


def word(figs, name):
    """The one value printed under NAME, which must be a word (no value)."""
    assert name in figs, f"{name} not printed: a missing figure must still be printed, as a word"
    assert len(figs[name]) == 1, f"{name} printed {len(figs[name])} times: {figs[name]}"
    assert as_number(figs[name][0]) is None, f"{name} = {figs[name][0]} should be no value"
    return figs[name][0]


# ---- input power, V_A and R_in (pin.spice) ---------------------------------------------------
def test_pin_resistive_load_of_known_power():
    """2 V peak behind 1 kohm into 4 kohm: V_A = 1.6 V, P = V_A^2/(2 x 4 kohm) = 320 uW, R_in =
    4 kohm. Tolerance 0.5 %: an rms slip is 29 %, a factor of 2 is 100 %."""
    f = run_case("pin_resistive")
    assert number(f, "v_a") == pytest.approx(1.6, rel=5e-3)
    assert number(f, "p_in_uw") == pytest.approx(320.0, rel=5e-3)
    assert number(f, "r_in_kohm") == pytest.approx(4.0, rel=5e-3)


def test_pin_through_the_bench_antenna():
    """robeh_antenna of benches/lib/robeh_bench.spice at -10 dBm into 2 kohm, read as sense and
    pce read it (the current through Rlm): the phasor answer. Tolerance 0.5 %."""
    f = run_case("pin_antenna")
    v_ant = math.sqrt(8 * 50 * 1e-3 * 10 ** (-10 / 10))
    w = 2 * math.pi * 900e6
    l_m = 185e-9
    r_lm = w * l_m / 10
    r_load = 2e3
    i = v_ant / abs(complex(50 + r_lm + r_load, w * l_m))
    assert number(f, "v_a") == pytest.approx(i * r_load, rel=5e-3)
    assert number(f, "p_in_uw") == pytest.approx(1e6 * i * i * r_load / 2, rel=5e-3)
    assert number(f, "r_in_kohm") == pytest.approx(r_load / 1e3, rel=5e-3)


def test_pin_truncated_run_gives_no_figure():
    f = run_case("pin_truncated")
    for name in ("p_in_uw", "v_a", "r_in_kohm"):
        word(f, name)


def test_pin_missing_node_gives_no_figure():
    f = run_case("pin_missing")
    for name in ("p_in_uw", "v_a", "r_in_kohm"):
        word(f, name)


# ---- window means and values at one time (mean.spice) -------------------------------------
def test_mean_and_value_at_known_times():
    """A 0 -> 1 V ramp over 10 us: mean over 2-4 us 0.3 V (tolerance 0.5 mV: meas's avg may
    start on the step after the window's start), value at 5 us 0.5 V, at the run's end 1.0 V."""
    f = run_case("mean")
    assert number(f, "mean_2_4") == pytest.approx(0.3, abs=5e-4)
    assert number(f, "at_5") == pytest.approx(0.5, abs=1e-6)
    assert number(f, "at_end") == pytest.approx(1.0, abs=1e-6)


def test_mean_past_the_run_or_missing_gives_no_figure():
    """A window past the run's end, where ngspice's meas returns 0 without an error, and a node
    not in the run."""
    f = run_case("mean")
    word(f, "mean_past_end")
    word(f, "at_past_end")
    word(f, "mean_nonode")


# ---- thresholds from slow ramps (cross.spice) -----------------------------------------------
def test_cross_rising_and_falling_told_apart():
    """Closing at 1.05 V on the rising ramp, opening at 0.90 V on the falling one, with VOUT's
    stand-in pulled down 80 mV while closed; both cycles. Read at the crossing, mid-edge:
    1.0105 V and 0.8595 V; read 2 us before it: 1.0485 V (open) and 0.8215 V (closed). A
    crossing of one direction looked for in the other's stretch gives no value. Tolerance 1 mV
    (the answers differ by 38 mV and more)."""
    f = run_case("cross_ramp")
    for cycle in ("", "2"):
        assert number(f, f"v_close{cycle}") == pytest.approx(1.0105, abs=1e-3)
        assert number(f, f"v_open{cycle}") == pytest.approx(0.8595, abs=1e-3)
        assert number(f, f"v_close{cycle}_lead") == pytest.approx(1.0485, abs=1e-3)
        assert number(f, f"v_open{cycle}_lead") == pytest.approx(0.8215, abs=1e-3)
    word(f, "rise_in_fall")
    word(f, "fall_in_rise")


def test_cross_truncated_or_missing_gives_no_figure():
    f = run_case("cross_truncated")
    word(f, "v_close_short")
    word(f, "v_close_nonode")


# ---- worst-of picks (worst.spice, window.spice) ---------------------------------------------
def test_worst_of_lists_both_orders():
    f = run_case("worst_list")
    for order in ("ab", "ba"):
        assert number(f, f"max_{order}") == pytest.approx(0.7, abs=1e-9)
        assert number(f, f"min_{order}") == pytest.approx(0.3, abs=1e-9)
        assert number(f, f"negmax_{order}") == pytest.approx(-0.2, abs=1e-9)
        assert number(f, f"negmin_{order}") == pytest.approx(-0.5, abs=1e-9)
        word(f, f"max_failed_{order}")


def test_worst_of_waveform_windows_both_orders():
    """Peaks of +0.4/+0.9 and dips of -0.3/-0.1 in two windows, swapped between P and Q, with a
    higher peak (+1.5) and a deeper dip (-1.0) between the windows that must not count."""
    f = run_case("worst_wave")
    for w in ("p", "q"):
        assert number(f, f"max_{w}") == pytest.approx(0.9, abs=1e-6)
        assert number(f, f"min_{w}") == pytest.approx(-0.3, abs=1e-6)
        assert number(f, f"max_run_{w}") == pytest.approx(1.5, abs=1e-6)
        assert number(f, f"min_run_{w}") == pytest.approx(-1.0, abs=1e-6)
    word(f, "max_nonode")
    word(f, "max_short")
    word(f, "min_short")


# ---- the drift rule (drift.spice, mean.spice) -----------------------------------------------
def _exp_mean(a, b, tau=1e-6):
    """Mean of 1 - 0.2 exp(-t/tau) over [a, b]."""
    return 1 - 0.2 * tau * (math.exp(-a / tau) - math.exp(-b / tau)) / (b - a)


def test_drift_rule_on_known_slopes():
    f = run_case("drift")
    assert number(f, "slow_drift_mv") == pytest.approx(0.72, abs=0.01)
    assert number(f, "slow_settled") == 1
    assert number(f, "slow_mean") == pytest.approx(1.0028, abs=1e-5)
    assert number(f, "slow_conv") == 0
    assert number(f, "up_drift_mv") == pytest.approx(1.8, abs=0.01)
    assert number(f, "up_settled") == 0
    assert number(f, "down_drift_mv") == pytest.approx(-1.8, abs=0.01)
    assert number(f, "down_settled") == 0
    # the include's own figure, once a call, in the deck's order
    drift = [as_number(x) for x in f["drift_mv"][:4]]
    assert drift == pytest.approx([0.72, 1.8, -1.8, 1000 * (_exp_mean(3.9e-6, 4e-6)
                                                            - _exp_mean(3e-6, 3.1e-6))], abs=0.01)


def test_drift_extrapolates_an_exponential():
    f = run_case("drift")
    expected = 1000 * (_exp_mean(3.9e-6, 4e-6) - _exp_mean(3e-6, 3.1e-6))
    assert number(f, "exp_drift_mv") == pytest.approx(expected, abs=0.01)
    assert number(f, "exp_settled") == 0
    assert number(f, "exp_mean") == pytest.approx(_exp_mean(3e-6, 4e-6), abs=1e-5)
    assert number(f, "exp_conv") == 1
    assert number(f, "exp_est") == pytest.approx(1.0, abs=1e-4)


def test_drift_truncated_or_missing_gives_no_figure():
    f = run_case("drift")
    for tag in ("nonode", "short"):
        for name in ("drift_mv", "settled", "mean", "conv", "est"):
            word(f, f"{tag}_{name}")
    assert [as_number(x) for x in f["drift_mv"][4:]] == [None, None]


# ---- the cases run the benches' own files ---------------------------------------------------
def _includes(path):
    """Files that PATH .includes, resolved against PATH's folder, with the nested ones."""
    found = []
    with open(path) as fh:
        for line in fh:
            m = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
            if m:
                inc = os.path.normpath(os.path.join(os.path.dirname(path), m.group(1)))
                found.append(inc)
                if inc.startswith(LIB) and os.path.isfile(inc):
                    found += _includes(inc)
    return found


def test_cases_include_the_bench_library_itself():
    """No copies: every include of a case resolves into benches/lib/, and the cases, with the
    includes' own nesting, run every measurement include."""
    used = set()
    for name in sorted(os.listdir(CASES)):
        if name.endswith(".sp"):
            for inc in _includes(os.path.join(CASES, name)):
                assert os.path.dirname(inc) == LIB, f"{name} includes {inc}, not benches/lib"
                assert os.path.isfile(inc), f"{name} includes {inc}, which does not exist"
                used.add(os.path.basename(inc))
    for measure in MEASURES:
        assert measure in used, f"no case runs benches/lib/{measure}"
    in_benches = set()
    for name in os.listdir(BENCHES):
        if name.endswith(".sp"):
            in_benches |= {os.path.basename(p) for p in _includes(os.path.join(BENCHES, name))}
    for measure in MEASURES:
        assert measure in in_benches, f"no bench uses benches/lib/{measure}"
    copies = [n for n in os.listdir(os.path.join(ROOT, "tests"))
              if n.endswith(".spice")] + [n for n in os.listdir(CASES) if n.endswith(".spice")]
    assert not copies, f"copies of includes in tests/: {copies}"


@pytest.mark.parametrize("bench,needed", [
    ("sense.sp", ["pin.spice", "drift.spice", "figure.spice"]),
    ("pce.sp", ["pin.spice", "drift.spice", "figure.spice"]),
    ("clamp.sp", ["drift.spice", "worst.spice", "window.spice", "figure.spice"]),
    ("thresh.sp", ["cross.spice", "worst.spice", "window.spice", "figure.spice"]),
    ("iq.sp", ["mean.spice", "worst.spice", "figure.spice"]),
    ("release.sp", ["mean.spice", "worst.spice", "window.spice", "figure.spice"]),
    ("brownout.sp", ["mean.spice", "figure.spice"]),
])
def test_benches_measure_with_the_library(bench, needed):
    """The benches take these figures through the shared includes that the cases test."""
    used = {os.path.basename(p) for p in _includes(os.path.join(BENCHES, bench))}
    for measure in needed:
        assert measure in used, f"benches/{bench} does not use lib/{measure}"
