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
            "worst.spice", "drift.spice", "yin.spice", "cycles.spice", "settle.spice"]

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


def bench_inductor():
    """The bench library's l_match (H), which the case's antenna uses."""
    with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "lib",
                           "robeh_bench.spice")) as fh:
        m = re.search(r"^\.param l_match = ([0-9.]+)n\s*$", fh.read(), re.M)
    assert m, "benches/lib/robeh_bench.spice: no .param l_match = ...n"
    return float(m.group(1)) * 1e-9


def test_pin_through_the_bench_antenna():
    """robeh_antenna of benches/lib/robeh_bench.spice at -10 dBm into 2 kohm, read as sense and
    pce read it (the current through Rlm): the phasor answer. Tolerance 0.5 %."""
    f = run_case("pin_antenna")
    v_ant = math.sqrt(8 * 50 * 1e-3 * 10 ** (-10 / 10))
    w = 2 * math.pi * 900e6
    l_m = bench_inductor()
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


# ---- the estimating passes (settle.spice) ----------------------------------------------------
def _rc_mean(a, b, tau):
    """Mean of 1.2 - 0.2 exp(-t/tau) over [a, b]."""
    return 1.2 - 0.2 * tau * (math.exp(-a / tau) - math.exp(-b / tau)) / (b - a)


def test_settle_extrapolates_an_exponential_and_caps_a_slow_one():
    f = run_case("settle")
    # tau 1 us: Aitken's extrapolation of the window means is exact
    assert number(f, "fast_est") == pytest.approx(1.2, abs=1e-4)
    assert number(f, "fast_next") == pytest.approx(1.195, abs=1e-4)
    # tau 20 us: the steps' ratio 0.966 is above settle_ratio_max, the step is taken at 0.95
    w2, w3 = (_rc_mean(a, a + 1e-7, 20e-6) for a in (1.1e-6, 1.8e-6))
    capped = w3 + (w3 - w2) * 0.95 / 0.05
    assert capped < 1.2 - 0.05
    assert number(f, "slow_est") == pytest.approx(capped, abs=2e-4)
    assert number(f, "slow_next") == pytest.approx(capped - 0.005, abs=2e-4)


# ---- the switch's cycles (cycles.spice) -------------------------------------------------------
# cycles_square's waveforms: VLOAD's stand-ins against VOUT = 1.25 V, 1.2 V closed, 0 V open, edges
# of 10 ns; a closing rises through 0.6 VOUT, an opening falls through 0.4 VOUT; window 0-4 us.
CY_VOUT, CY_LEVEL, CY_EDGE = 1.25, 1.2, 0.01e-6


def _square(start, toggles, t_end=4e-6):
    """PWL corners (t, v) of a wave that starts at START and toggles at TOGGLES (s)."""
    pts, v = [(0.0, start)], start
    for t in toggles:
        pts.append((t, v))
        v = CY_LEVEL if v == 0 else 0.0
        pts.append((t + CY_EDGE, v))
    pts.append((t_end, v))
    return pts


def _crossings(pts, level, rising):
    """Times where the PWL passes LEVEL upwards (rising) or downwards."""
    out = []
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if (rising and v0 < level <= v1) or (not rising and v0 > level >= v1):
            out.append(t0 + (t1 - t0) * (level - v0) / (v1 - v0))
    return out


def _mean_square(pts, a, b):
    """The exact mean of v^2 of the PWL over [a, b]."""
    total = 0.0
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        lo, hi = max(t0, a), min(t1, b)
        if hi <= lo or t1 <= t0:
            continue
        slope = (v1 - v0) / (t1 - t0)
        u0, u1 = v0 + slope * (lo - t0), v0 + slope * (hi - t0)
        total += (hi - lo) * (u0 * u0 + u0 * u1 + u1 * u1) / 3
    return total / (b - a)


def _cycle_answer(pts):
    """Closings, openings, whole cycles (closing to closing, or opening to opening where that
    holds more), their span, the closed share of it and the mean of v^2 over it."""
    close = _crossings(pts, 0.6 * CY_VOUT, True)
    open_ = _crossings(pts, 0.4 * CY_VOUT, False)
    edges = close if (len(close) >= 2 and len(close) >= len(open_)) else open_
    ta, tb = edges[0], edges[-1]
    closed = 0.0
    for tc in close:
        to = min([t for t in open_ if t > tc], default=math.inf)
        closed += max(0.0, min(to, tb) - max(tc, ta))
    return dict(n_close=len(close), n_open=len(open_), whole=len(edges) - 1, ta=ta, tb=tb,
                duty=closed / (tb - ta), mean=_mean_square(pts, ta, tb), open1=open_[0],
                close1=close[0])


def test_cycles_square_wave_of_known_duty_and_power():
    """Period 1 us, closed 0.2-0.9 us of each, window 0-4 us: 4 closings, 4 openings, cycling;
    3 whole cycles from the first to the last closing, duty 0.6996 and mean of v^2 1.0032 V^2
    (v^2, not v: 1.2 V closed tells them apart by 20 %). Times within 1 ns, duty within 1e-4,
    the mean within 0.1 %. The wave with 30 mV of 900 MHz ripple counts the same."""
    f = run_case("cycles_square")
    pts = _square(0.0, [k * 1e-6 + d for k in range(4) for d in (0.2e-6, 0.9e-6)])
    want = _cycle_answer(pts)
    assert want["whole"] == 3 and want["duty"] == pytest.approx(0.6996, abs=1e-4)
    for tag, extra in (("even", 0.0), ("ripple", 0.03 ** 2 / 2)):
        assert number(f, f"{tag}_n_close") == 4
        assert number(f, f"{tag}_n_open") == 4
        assert number(f, f"{tag}_cycling") == 1
        assert number(f, f"{tag}_whole") == 3
        assert number(f, f"{tag}_ta_us") == pytest.approx(1e6 * want["ta"], abs=1e-3)
        assert number(f, f"{tag}_tb_us") == pytest.approx(1e6 * want["tb"], abs=1e-3)
        assert number(f, f"{tag}_duty") == pytest.approx(want["duty"], abs=1e-4)
        assert number(f, f"{tag}_mean") == pytest.approx(want["mean"] + extra, rel=1e-3)
        assert number(f, f"{tag}_open1_us") == pytest.approx(1e6 * want["open1"], abs=1e-3)
        assert number(f, f"{tag}_close1_us") == pytest.approx(1e6 * want["close1"], abs=1e-3)


def test_cycles_that_do_not_fit_the_window():
    """Closed from 0, then a 1.4 us period (open 1 us, closed 0.4 us) from the opening at 1 us:
    3 openings, 2 closings in 0-4 us; the whole cycles run from the first to the last opening,
    1.0058-3.8058 us (2 cycles), duty 0.2854 and mean of v^2 0.408 V^2, where the window's mean
    is 0.647 V^2 and the first-to-last-closing span holds 1 cycle."""
    f = run_case("cycles_square")
    pts = _square(CY_LEVEL, [1.0e-6, 2.0e-6, 2.4e-6, 3.4e-6, 3.8e-6])
    want = _cycle_answer(pts)
    assert want["whole"] == 2 and want["mean"] == pytest.approx(0.408, abs=1e-3)
    assert _mean_square(pts, 0.0, 4e-6) == pytest.approx(0.6468, abs=1e-4)
    assert number(f, "uneven_n_close") == 2
    assert number(f, "uneven_n_open") == 3
    assert number(f, "uneven_cycling") == 1
    assert number(f, "uneven_whole") == 2
    assert number(f, "uneven_ta_us") == pytest.approx(1e6 * want["ta"], abs=1e-3)
    assert number(f, "uneven_tb_us") == pytest.approx(1e6 * want["tb"], abs=1e-3)
    assert number(f, "uneven_duty") == pytest.approx(want["duty"], abs=1e-4)
    assert number(f, "uneven_mean") == pytest.approx(want["mean"], rel=1e-3)


def test_cycles_not_cycling():
    """Closed throughout, opened once for good, closed once for good, closed then opened: no
    cycling, and no whole cycle (those figures words). Opened then closed again is cycling, with
    no whole cycle inside the window. The first opening and closing at their crossings (an
    edge's crossing lies 5.8 or 6.3 ns into it), a word where there is none."""
    f = run_case("cycles_square")
    for tag, n_close, n_open, cycling, close1, open1 in (
            ("steady", 0, 0, 0, None, None), ("lost", 0, 1, 0, None, 2.00583),
            ("startup", 1, 0, 0, 1.00625, None), ("closeopen", 1, 1, 0, 1.00625, 3.00583),
            ("openclose", 1, 1, 1, 3.00625, 1.00583)):
        assert number(f, f"{tag}_n_close") == n_close, tag
        assert number(f, f"{tag}_n_open") == n_open, tag
        assert number(f, f"{tag}_cycling") == cycling, tag
        for name, t in (("close1_us", close1), ("open1_us", open1)):
            if t is None:
                word(f, f"{tag}_{name}")
            else:
                assert number(f, f"{tag}_{name}") == pytest.approx(t, abs=1e-4), tag
        for name in ("whole", "duty", "mean", "ta_us", "tb_us"):
            word(f, f"{tag}_{name}")


def test_cycles_truncated_or_missing_gives_no_figure():
    f = run_case("cycles_truncated")
    for tag in ("short", "nonode"):
        for name in ("n_close", "n_open", "cycling", "whole", "duty", "mean", "ta_us", "tb_us",
                     "open1_us", "close1_us"):
            word(f, f"{tag}_{name}")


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
    for folder in (BENCHES, os.path.join(BENCHES, "model")):
        for name in os.listdir(folder):
            if name.endswith(".sp"):
                in_benches |= {os.path.basename(p) for p in _includes(os.path.join(folder, name))}
    for measure in MEASURES:
        assert measure in in_benches, f"no bench uses benches/lib/{measure}"
    copies = [n for n in os.listdir(os.path.join(ROOT, "tests"))
              if n.endswith(".spice")] + [n for n in os.listdir(CASES) if n.endswith(".spice")]
    assert not copies, f"copies of includes in tests/: {copies}"


@pytest.mark.parametrize("bench,needed", [
    ("sense.sp", ["pin.spice", "drift.spice", "window.spice", "worst.spice", "figure.spice"]),
    ("pce.sp", ["pin.spice", "drift.spice", "cycles.spice", "window.spice", "worst.spice",
                "figure.spice"]),
    ("clamp.sp", ["drift.spice", "worst.spice", "window.spice", "figure.spice"]),
    ("thresh.sp", ["cross.spice", "worst.spice", "window.spice", "figure.spice"]),
    ("iq.sp", ["mean.spice", "worst.spice", "figure.spice"]),
    ("release.sp", ["mean.spice", "worst.spice", "window.spice", "figure.spice"]),
    ("brownout.sp", ["mean.spice", "figure.spice"]),
    ("detramp.sp", ["cycles.spice", "figure.spice"]),
])
def test_benches_measure_with_the_library(bench, needed):
    """The benches take these figures through the shared includes that the cases test."""
    used = {os.path.basename(p) for p in _includes(os.path.join(BENCHES, bench))}
    for measure in needed:
        assert measure in used, f"benches/{bench} does not use lib/{measure}"


# ---- input admittance at the fundamental (yin.spice) ----------------------------------------
def _yin_divider(v_src, r_src, y):
    """The node's phasor amplitude behind R_SRC from a V_SRC peak sine, for a load admittance Y."""
    z = 1 / y
    return abs(v_src * z / (r_src + z))


def test_yin_parallel_rc_at_any_phase():
    """47 kohm || 150 fF behind 200 ohm, the drive at 37 degrees: 1/G = 47 kohm and C = 150 fF
    within 1 %, V_A and P from the divider (P = V_A^2 G/2). G is 2.5 % of w C, so a sin taken for
    a cos, or a sign slip, moves 1/G by far more than 1 %; a factor of 2 moves all by 100 %."""
    f = run_case("yin_parallel")
    w = 2 * math.pi * 900e6
    r_p, c_p = 47e3, 150e-15
    y = complex(1 / r_p, w * c_p)
    v_a = _yin_divider(1.0, 200.0, y)
    assert 1e6 / number(f, "par_g_us") == pytest.approx(r_p, rel=1e-2)
    assert number(f, "par_c_ff") == pytest.approx(150.0, rel=1e-2)
    assert number(f, "par_va") == pytest.approx(v_a, rel=1e-2)
    assert number(f, "par_p_uw") == pytest.approx(1e6 * v_a * v_a / (2 * r_p), rel=1e-2)
    # the outputs as vectors, without the prefix
    assert 1 / number(f, "g_s") == pytest.approx(r_p, rel=1e-2)
    assert number(f, "ok") == 1


def test_yin_series_rc_frequency_dependent():
    """1 kohm in series with 200 fF behind 200 ohm, the drive at -61 degrees: the exact Y =
    j w C/(1 + j w R C) at 900 MHz (G = 0.561 mS, C_eff = 87.7 fF), within 1 %."""
    f = run_case("yin_series")
    w = 2 * math.pi * 900e6
    r_s, c_s = 1e3, 200e-15
    y = 1j * w * c_s / (1 + 1j * w * r_s * c_s)
    v_a = _yin_divider(0.8, 200.0, y)
    assert number(f, "ser_g_us") == pytest.approx(1e6 * y.real, rel=1e-2)
    assert number(f, "ser_c_ff") == pytest.approx(1e15 * y.imag / w, rel=1e-2)
    assert number(f, "ser_va") == pytest.approx(v_a, rel=1e-2)
    assert number(f, "ser_p_uw") == pytest.approx(1e6 * v_a * v_a * y.real / 2, rel=1e-2)


def test_yin_truncated_run_gives_no_figure():
    """The run stops at 12 ns of the 20 ns that the window needs: yin_ok = 0, every figure a
    word."""
    f = run_case("yin_truncated")
    assert number(f, "ok") == 0
    for name in ("short_g_us", "short_c_ff", "short_va", "short_p_uw"):
        word(f, name)


def test_yin_diode_keeps_the_fundamental_capacitance():
    """A diode (IS = 1e-14 A, ideal) across 150 fF, driven straight at 0.2 V + 0.45 V peak: C
    within 2 % of 150 fF. The diode's fundamental conductance and the mean v*i follow from the
    pure-sine drive, G = (1/(pi V1)) int i cos(theta) and P = (1/2 pi) int v i over a cycle (i the
    diode's current; the capacitor takes no power), within 2 %; the diode's peak current shows
    that the case is far from linear."""
    f = run_case("yin_diode")
    v0, v1, i_s = 0.2, 0.45, 1e-14
    v_t = 1.38064852e-23 * 300.15 / 1.6021766208e-19  # kT/q at ngspice's 27 C
    n = 4096
    g_int = 0.0
    p_int = 0.0
    for k in range(n):
        th = 2 * math.pi * k / n
        v = v0 + v1 * math.cos(th)
        i = i_s * (math.exp(v / v_t) - 1)
        g_int += i * math.cos(th)
        p_int += v * i
    g = 2 * g_int / n / v1
    p = p_int / n
    assert number(f, "dio_c_ff") == pytest.approx(150.0, rel=2e-2)
    assert number(f, "dio_g_us") == pytest.approx(1e6 * g, rel=2e-2)
    assert number(f, "dio_p_uw") == pytest.approx(1e6 * p, rel=2e-2)
    assert number(f, "dio_va") == pytest.approx(v1, rel=1e-2)
    i_cap_pk = 2 * math.pi * 900e6 * 150e-15 * v1  # the capacitor's peak current, 0.38 mA
    assert number(f, "id_pk_ua") > 1.5 * 1e6 * i_cap_pk
