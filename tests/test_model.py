"""The Verilog-A model (model/robeh.va) and the code that gives it its parameters
(model/robeh_params.py), on inputs of known answer.

The parameter fits get curves made from known parameters; the model, compiled by OpenVAF into a
temporary folder, is run by ngspice at fixed points and compared with the Bessel law of
design/robeh_model.py (the papers' equations as the design script has them) and with the
L-match solved as a circuit. openvaf or ngspice missing, a crash or a figure not printed fails.
"""
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "design"))
import robeh_params as rp  # noqa: E402
import robeh_model as bessel  # noqa: E402


# ---- the parameter fits -----------------------------------------------------------------------
def test_diode_fit_recovers_a_shockley_diode():
    v = np.arange(-0.4, 0.6, 0.002)
    i = 6.2e-11 * np.expm1(v / 0.0387)
    i_s, nphit = rp.fit_diode(v, i, 1e-6)
    assert i_s == pytest.approx(6.2e-11, rel=0.01)
    assert nphit == pytest.approx(0.0387, rel=0.002)


def test_diode_fit_refuses_a_curve_without_the_window():
    v = np.arange(-0.4, 0.1, 0.002)
    with pytest.raises(rp.FitError):
        rp.fit_diode(v, 1e-12 * np.expm1(v / 0.04), 1e-6)


def test_alpha_from_one_point_of_the_bessel_law():
    n, nphit, i_s, alpha, v_a, v_o = 6, 0.0387, 6.2e-11, 0.87, 0.77, 1.22
    z = alpha * v_a / nphit
    i_out = i_s * (math.exp(float(bessel.ln_i0(z)) - v_o / (n * nphit)) - 1.0)
    assert bessel.output_voltage(v_a, n, nphit, i_s, i_out, alpha) == pytest.approx(v_o, abs=1e-9)
    assert rp.solve_alpha(v_a, v_o, i_out, n, nphit, i_s) == pytest.approx(alpha, abs=1e-6)


def test_alpha_refuses_an_output_that_no_coupling_gives():
    with pytest.raises(rp.FitError):
        rp.solve_alpha(0.3, 1.5, 1e-3, 6, 0.0387, 6.2e-11)


def test_node_loss_is_the_conductance_beyond_the_diodes():
    r_p, g_p = rp.node_loss(20e-6, 15e-6)
    assert r_p == pytest.approx(200e3) and g_p == pytest.approx(5e-6)
    r_p, g_p = rp.node_loss(15e-6, 16e-6)
    assert r_p == 1e12 and g_p < 0


CLAMP = dict(a=-20.4, b=12.3, c=-9.1, vk=1.40, vw=0.011, v0=1.35, k=1.1e-3)


def test_clamp_fit_recovers_its_own_form():
    v = np.arange(0.0, 2.0001, 0.005)
    got = rp.fit_clamp(v, rp.clamp_current(v, **CLAMP))
    assert got["vk"] == pytest.approx(CLAMP["vk"], abs=0.004)
    assert got["k"] == pytest.approx(CLAMP["k"], rel=0.03)
    assert got["v0"] == pytest.approx(CLAMP["v0"], abs=0.01)
    for vq in (1.0, 1.2, 1.4, 1.85):
        assert float(rp.clamp_current(vq, **got)) == pytest.approx(
            float(rp.clamp_current(vq, **CLAMP)), rel=0.05)


def test_clamp_fit_refuses_a_curve_without_a_knee():
    v = np.arange(0.0, 2.0001, 0.005)
    with pytest.raises(rp.FitError):
        rp.fit_clamp(v, 1e-9 * np.exp(v / 0.2) * (v < 1.8))


# ---- the sweep's staircase and its step figures -----------------------------------------------
def test_staircase_goes_up_and_back_down():
    levels, dirs, ends, pts = rp.staircase(-20, 0, 1, 100e-6, 40e-6, 100e-9)
    assert levels[0] == -20 and levels[20] == 0 and levels[-1] == -20 and len(levels) == 41
    assert dirs.count("up") == 21 and dirs.count("down") == 20
    assert ends[0] == pytest.approx(100e-6) and ends[-1] == pytest.approx(100e-6 + 40 * 40e-6)
    ts = [t for t, _ in pts]
    assert all(b >= a for a, b in zip(ts, ts[1:]))


def test_step_figures_mark_only_the_step_that_cycles():
    ends = [40e-6, 80e-6, 120e-6]
    t = np.arange(0, 120e-6 + 1e-12, 50e-9)
    vout = np.where(t < 40e-6, 1.0, np.where(t < 80e-6, 1.2, 1.1))
    st = np.where(t < 40e-6, 0.0, 1.0)
    # the third step: the switch opens and closes every 5 us
    st = np.where(t >= 80e-6, (np.floor(t / 5e-6) % 2), st)
    rows = rp.step_figures(t, {"vout": vout, "st": st}, ends)
    assert [r["cycling"] for r in rows] == [0, 0, 1]
    assert rows[0]["vout"] == pytest.approx(1.0) and rows[1]["vout"] == pytest.approx(1.2)


def test_step_figures_refuse_a_truncated_run():
    t = np.arange(0, 60e-6, 50e-9)
    with pytest.raises(rp.FitError):
        rp.step_figures(t, {"st": 0 * t}, [40e-6, 80e-6])


# ---- the compiled model ---------------------------------------------------------------------
FIG = re.compile(r"^([\w()]+)\s*=\s*(\S+)")
PARS = dict(i_s=6.2e-11, nphit=0.0387, alpha=0.89, c_in=163e-15, r_p=5e6, c_pump=0.76e-12,
            c_store=10e-12, cl_a=-100.0, cl_b=0.0, cl_c=0.0, cl_vk=10.0, cl_vw=0.01, cl_v0=0.0,
            cl_k=1e-3, v_close=1.05, v_open=0.90, det_w=2e-3, det_tau=0.3e-6, i_det=0.0,
            r_on=1e3)


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    for exe in ("openvaf", "ngspice"):
        if shutil.which(exe) is None:
            pytest.fail(f"{exe} is not on PATH: the model cannot be tested")
    d = tmp_path_factory.mktemp("model")
    res = subprocess.run(["openvaf", os.path.join(ROOT, "model", "robeh.va"), "-o",
                          str(d / "robeh.osdi")], capture_output=True, text=True, timeout=300)
    if res.returncode != 0 or not (d / "robeh.osdi").is_file():
        pytest.fail("openvaf failed:\n" + res.stdout + res.stderr)
    return d


def run_deck(d, name, body):
    card = " ".join(f"{k}={v:.10g}" for k, v in PARS.items())
    text = (f"{name}\nN1 PAV VOUT VLOAD VA ST RIN PIN S11 0 robeh\n"
            f".model robeh robeh_model n_d=6 {card}\n{body}\n.end\n")
    (d / f"{name}.sp").write_text(text)
    res = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=d, capture_output=True, text=True,
                         timeout=120)
    out = res.stdout + res.stderr
    if res.returncode != 0:
        pytest.fail(f"{name}: ngspice exited with {res.returncode}\n{out[-2000:]}")
    figs = {}
    for line in out.splitlines():
        m = FIG.match(line.strip())
        if m:
            try:
                figs[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return figs


@pytest.mark.parametrize("pav,v_o", [(-14.0, 1.2), (-20.0, 0.5), (-5.0, 1.6), (0.0, 1.8)])
def test_model_multiplier_and_match_follow_the_bessel_law(osdi, pav, v_o):
    """At a forced VOUT the model's V_A solves the L-match with its own R_in, its output current
    is (6) of [P1] inverted, and R_in, P_in and s11 are those of the circuit."""
    body = f"""Vpav PAV 0 {pav}
Vo VOUT 0 {v_o}
Vl VLOAD 0 {v_o}
.control
pre_osdi robeh.osdi
op
print v(VA) v(RIN) v(PIN) v(S11) i(Vo) i(Vl)
.endc"""
    f = run_deck(osdi, f"bessel_{int(-pav)}", body)
    for k in ("v(va)", "v(rin)", "v(pin)", "v(s11)", "i(vo)", "i(vl)"):
        assert k in f, f"{k} not printed"
    p = PARS
    v_a = f["v(va)"]
    z = p["alpha"] * v_a / p["nphit"]
    i_mult = p["i_s"] * (math.exp(float(bessel.ln_i0(z)) - v_o / (6 * p["nphit"])) - 1.0)
    # the multiplier's current flows into the two sources (VOUT's and, via the switch, VLOAD's)
    assert (f["i(vo)"] + f["i(vl)"]) == pytest.approx(i_mult, rel=1e-3, abs=1e-12)
    p_d = bessel.input_power(v_a, 6, p["nphit"], p["i_s"], i_mult, p["alpha"])
    p_in = p_d + v_a ** 2 / (2 * p["r_p"])
    r_in = v_a ** 2 / (2 * p_in)
    assert f["v(pin)"] == pytest.approx(1e6 * p_in, rel=1e-3)
    assert f["v(rin)"] == pytest.approx(1e-3 * r_in, rel=1e-3)
    v_ant = bessel.source_peak_voltage(bessel.dbm_to_watt(pav), 50.0)
    assert v_a == pytest.approx(bessel.node_voltage(v_ant, 50.0, 185e-9, 10.0, 900e6, r_in,
                                                    p["c_in"]), rel=1e-4)
    w = 2 * math.pi * 900e6
    z_in = w * 185e-9 / 10 + 1j * w * 185e-9 + 1.0 / (1.0 / r_in + 1j * w * p["c_in"])
    s11 = 20 * math.log10(abs((z_in - 50) / (z_in + 50)))
    assert f["v(s11)"] == pytest.approx(s11, abs=1e-3)


def test_model_detector_has_hysteresis_and_no_event(osdi):
    """VOUT ramped 0 -> 1.4 -> 0.6 V through 1 kohm: the state closes near v_close on the rise
    and opens near v_open on the fall, once each."""
    body = """Vpav PAV 0 -40
Vr VR 0 PWL(0 0 140u 1.4 220u 0.6)
Rr VR VOUT 1k
Rl VLOAD 0 1e9
.control
pre_osdi robeh.osdi
tran 50n 220u 0 50n uic
meas tran vc find v(VOUT) when v(ST)=0.5 rise=1
meas tran vo find v(VOUT) when v(ST)=0.5 fall=1
meas tran n2 when v(ST)=0.5 rise=2
.endc"""
    f = run_deck(osdi, "hyst", body)
    assert f["vc"] == pytest.approx(1.05, abs=0.01)
    assert f["vo"] == pytest.approx(0.90, abs=0.01)
    assert "n2" not in f, "a second closing on one ramp"
    src = open(os.path.join(ROOT, "model", "robeh.va")).read()
    code = "\n".join(l.split("//")[0] for l in src.splitlines())
    for word in ("cross", "timer", "transition", "idtmod", "absdelay", "@"):
        assert not re.search(r"\b" + re.escape(word) + r"\b" if word != "@" else "@", code), word


# ---- the model through the sense bench's procedure (benches/model/latched.sp) ----------------
def _held_point(pav, i_l):
    """The model's end state with the switch closed and i_l drawn (no clamp, no detector
    current in PARS): V_A solving the L-match with R_in at i_l, VOUT from (6) of [P1]."""
    from scipy.optimize import brentq
    p = PARS
    v_ant = bessel.source_peak_voltage(bessel.dbm_to_watt(pav), 50.0)

    def f(v_a):
        p_in = (bessel.input_power(v_a, 6, p["nphit"], p["i_s"], i_l, p["alpha"])
                + v_a ** 2 / (2 * p["r_p"]))
        return bessel.node_voltage(v_ant, 50.0, 185e-9, 10.0, 900e6, v_a ** 2 / (2 * p_in),
                                   p["c_in"]) - v_a

    v_a = brentq(f, 1e-3, 20 * v_ant)
    return v_a, bessel.output_voltage(v_a, 6, p["nphit"], p["i_s"], i_l, p["alpha"])


def run_latched(d, pav, i_l=1e-6):
    """benches/model/latched.sp (its includes inlined, as the model bench runs it) in D."""
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import simrun  # noqa: E402
    card = " ".join(f"{k}={v:.10g}" for k, v in PARS.items())
    run_dir = d / f"latched_{int(-pav * 10)}"
    run_dir.mkdir(exist_ok=True)
    shutil.copy(d / "robeh.osdi", run_dir / "robeh.osdi")
    (run_dir / "params.spice").write_text(f".model robeh robeh_model n_d=6 {card}\n"
                                          f".param pav_dbm={pav} iload={i_l}\n")
    (run_dir / ".spiceinit").write_text("set num_threads=1\n")
    try:
        return simrun.run("latched", os.path.join(ROOT, "benches", "model", "latched.sp"),
                          str(run_dir), kit=False, timeout=300)
    except simrun.BenchError as e:
        pytest.fail(f"latched.sp: {e}")


def test_latched_run_holds_the_load_at_its_end_state(osdi):
    """At -14 dBm the model holds 1 uA with the switch closed: started latched closed at 0.95 V,
    the estimating passes find the held point of (6) with the L-match (1.386 V), and the run
    proper, started 8 mV below it, approaches it from below (the store's time constant is about
    2.5 us): it ends settled with the load held, VOUT in the last 1 us within 8 mV below the
    held point and V_L 1 mV (r_on x 1 uA) below VOUT; no switching in the run proper."""
    f = run_latched(osdi, -14.0)
    v_a, v_o = _held_point(-14.0, 1e-6)
    assert v_o == pytest.approx(1.386, abs=2e-3)
    assert float(f["model_load_lost"]) == 0
    assert float(f["model_settled"]) == 1
    assert float(f["model_cycles"]) == 0
    assert float(f["model_n_open"]) == 0
    v_out = float(f["model_vout"])
    assert v_o - 8e-3 < v_out < v_o
    assert float(f["vl_model"]) == pytest.approx(v_out - PARS["r_on"] * 1e-6, abs=0.2e-3)
    assert float(f["model_va"]) == pytest.approx(v_a, rel=2e-3)


def test_latched_run_loses_the_load_below_the_open_threshold(osdi):
    """At -16 dBm the held point lies at 0.48 V, below the 0.9 V open threshold: the switch
    opens in the run proper, the load is lost and V_L is the mean of VLOAD over the last 100 ns,
    far below VOUT."""
    f = run_latched(osdi, -16.0)
    assert _held_point(-16.0, 1e-6)[1] < 0.6
    assert float(f["model_load_lost"]) == 1
    assert float(f["model_n_open"]) >= 1
    assert float(f["vl_model"]) < 0.5 * float(f["model_vout"])


def test_agreement_compares_like_states_only():
    """vl_error_mv: the difference in mV when both sides end in the same state, the word
    state_differs when they do not, and a side's word where its V_L has no value."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench",
                                                  os.path.join(ROOT, "benches", "model.py"))
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    assert bench.agreement("1.2500", "0", "1.2100", "0") == pytest.approx(40.0)
    assert bench.agreement("0.1030", "1", "0.0030", "1") == pytest.approx(100.0)
    assert bench.agreement("0.3160", "0", "0.1030", "1") == "state_differs"
    assert bench.agreement("0.1030", "1", "1.2100", "0") == "state_differs"
    assert bench.agreement("unsettled", "0", "1.2100", "0") == "unsettled"
    assert bench.agreement("1.2500", "0", "unsettled", "0") == "unsettled"
    assert bench.agreement("1.2500", "failed", "1.2100", "0") == "failed"
