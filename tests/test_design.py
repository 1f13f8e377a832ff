"""The ROBEH model (design/robeh_model.py) against published answers and its own properties.

Sources, cited by title and section:
  [P1] "Maximizing the Power Conversion Efficiency of Ultra-Low-Voltage CMOS Multi-Stage
       Rectifiers" (de Carli, Juppa, Cardoso, Galup-Montoro, Schneider);
  [P2] "Analysis of the Rectifier Circuit Valid Down to Its Low-Voltage Limit" (Cardoso,
       de Carli, Galup-Montoro, Schneider).
No simulator is needed: these cases import the equations only.
"""
import os
import sys

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import minimize_scalar

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "design"))
import robeh_model as m  # noqa: E402

# The design example of [P1] Sections III and IV.
V_L, I_L, R_ANT, NPHIT = 1.0, 1e-6, 50.0, 0.036


# ---- the three published answers ------------------------------------------------------------
def test_kc_of_the_design_example():
    """[P1] Section III: V_L = 1 V, I_L = 1 uA, R_ant = 50 ohm and n phi_t = 36 mV give
    k_C = R_ant I_L V_L/(n phi_t)^2 of about 0.039. Tolerance: +/- 0.0005, half a unit of the
    last figure the paper gives (the exact value is 0.03858)."""
    assert m.rectifier_parameter_kc(R_ANT, I_L, V_L, NPHIT) == pytest.approx(0.039, abs=5e-4)


def test_input_resistance_on_the_optimum_at_60_mv():
    """[P1] Section III: at V_A = 60 mV on the optimum, the normalized input resistance from
    (10) with (15) is about 0.101 of (n phi_t)^2/(V_L I_L) = 1296 ohm, R_in about 131 ohm.
    Tolerance: 3 % (read from the paper's Fig. 7; the same section quotes 136 ohm for this point
    from Fig. 9, and (10) with (15) gives 133.6 ohm)."""
    unit = m.resistance_unit(V_L, I_L, NPHIT)
    assert unit == pytest.approx(1296.0, rel=1e-9)
    r_norm = m.optimum_normalized_input_resistance(0.060, NPHIT)
    assert r_norm == pytest.approx(0.101, rel=0.03)
    assert r_norm * unit == pytest.approx(131.0, rel=0.03)
    # the same figure from (10) itself, with N and I_S of the optimum (15), (16)
    x = m.optimum_load_ratio(0.060, NPHIT)
    i_s = I_L / x
    n_diodes = V_L / (x * NPHIT)
    assert m.input_resistance(0.060, n_diodes, NPHIT, i_s, I_L) == pytest.approx(131.0, rel=0.03)


def test_square_wave_output_at_25_mv_small_signal_expression():
    """[P2] Section V: a 25 mV square wave into the half-wave rectifier with n phi_t = 48.5 mV at
    light load gives V_L = V_P^2/(2 n phi_t) = 6.4 mV. This checks the paper's small-signal
    expression (5), which is where its 6.4 mV comes from. Tolerance: 1 % (6.44 mV exactly)."""
    assert m.square_output_voltage_small_signal(0.025, 0.0485) == pytest.approx(6.4e-3, rel=0.01)


def test_square_wave_output_at_25_mv_exact_expression():
    """[P2] Section V, the same point with the exact expression (4),
    V_L = n phi_t ln[cosh(V_P/n phi_t)/(1 + I_L/I_S)], at I_L << I_S (the paper's I_S = 4.5 nA,
    I_L = 0): about 6.2 mV, below the small-signal 6.4 mV since ln cosh x < x^2/2.
    Tolerance: 1 % of 6.2 mV (6.18 mV exactly)."""
    v_l = m.square_output_voltage(0.025, 1, 0.0485, 4.5e-9, 0.0)
    assert v_l == pytest.approx(6.2e-3, rel=0.01)
    assert v_l < m.square_output_voltage_small_signal(0.025, 0.0485)


# ---- further published figures of the same sections -----------------------------------------
def test_design_example_optimum_n_and_is():
    """[P1] Section II, Fig. 4 and Section III: the minimum available power for the design
    example is at N about 86 and I_S about 3.1 uA, V_A about 60 mV, V_ANT about 82 mV,
    around -17.7 dBm. Tolerances: 2 % on N and I_S, 1 mV on V_ANT, 0.2 dB on the power."""
    x = m.optimum_load_ratio(0.060, NPHIT)
    n_diodes = V_L / (x * NPHIT)
    i_s = m.optimum_saturation_current(V_L, I_L, n_diodes, NPHIT)
    assert n_diodes == pytest.approx(86, rel=0.02)
    assert i_s == pytest.approx(3.1e-6, rel=0.02)
    v_ant = m.antenna_voltage(0.060, R_ANT, n_diodes, NPHIT, i_s, I_L)
    assert v_ant == pytest.approx(0.082, abs=1e-3)
    p_dbm = 10 * np.log10(m.available_power(v_ant, R_ANT) / 1e-3)
    assert p_dbm == pytest.approx(-17.7, abs=0.2)


def test_matched_step_up_of_the_41_nh_example():
    """[P1] Section IV: the 41 nH inductor (232 ohm at 900 MHz, R_L = 21 ohm) matched at
    R_S = R_ant + R_L = 71 ohm gives V_A/V_ANT = 1.71 by (23) and R_in of about 830 ohm by (20).
    The circuit solve node_voltage must give the same gain at that R_in with the node capacitance
    that peaks V_A. Tolerances: 1 % on the published figures, 1e-6 between (23) and the solve."""
    l_m, r_l, f = 41e-9, 21.0, 900e6
    gain = m.matched_voltage_gain(l_m, R_ANT, r_l, f)
    r_in = m.matched_input_resistance(l_m, R_ANT, r_l, f)
    assert gain == pytest.approx(1.71, rel=0.01)
    assert r_in == pytest.approx(830.0, rel=0.01)
    q = 2 * np.pi * f * l_m / r_l
    c = m.node_capacitance_for_peak(l_m, q, R_ANT, f)
    assert m.node_voltage(1.0, R_ANT, l_m, q, f, r_in, c) == pytest.approx(gain, rel=1e-6)


def test_pce_maximum_at_va_8_nphit():
    """[P1] Section III, Fig. 5: at V_A/n phi_t = 8 the PCE (9) peaks at about 47 % for
    I_L/I_S of about 4.5. Tolerances: 2 points of PCE, 10 % on I_L/I_S (both read from the
    figure's text); (15) must give the numerical maximum of (9) to 1e-6."""
    v_a = 8 * NPHIT
    res = minimize_scalar(lambda lx: -m.pce(v_a, np.exp(lx), NPHIT), bounds=(-5, 5),
                          method="bounded", options={"xatol": 1e-10})
    assert -res.fun == pytest.approx(0.47, abs=0.02)
    assert np.exp(res.x) == pytest.approx(4.5, rel=0.10)
    assert m.optimum_load_ratio(v_a, NPHIT) == pytest.approx(np.exp(res.x), rel=1e-6)


def test_square_wave_pce_maximum_at_vp_6_nphit():
    """[P2] Section III, Fig. 3: for V_P/n phi_t = 6 the doubler's PCE (14) peaks near
    I_L/I_S of 4. Tolerance: 10 % (read from the paper's text); (16) must give the maximum."""
    v_p = 6 * NPHIT
    res = minimize_scalar(lambda lx: -m.square_pce(v_p, np.exp(lx), NPHIT), bounds=(-5, 5),
                          method="bounded", options={"xatol": 1e-10})
    assert np.exp(res.x) == pytest.approx(4.0, rel=0.10)
    x = res.x
    lc = float(m.ln_cosh(v_p / NPHIT))
    # (16) of [P2]: x = ln[cosh(V_P/n phi_t)/(1 + x)] at the maximum
    assert np.exp(x) == pytest.approx(lc - np.log1p(np.exp(x)), rel=1e-5)


# ---- properties of the model ----------------------------------------------------------------
@pytest.mark.parametrize("z", [0.5, 1.67, 3.2, 8.0, 16.0, 25.0])
def test_optimum_condition_maximises_pce(z):
    """(15) of [P1] is the maximum of (9) over I_L/I_S at fixed V_A, and (16) is the same
    condition: I_L/I_S = V_L/(N n phi_t). Tolerance: 1e-6 relative."""
    v_a = z * NPHIT
    x = m.optimum_load_ratio(v_a, NPHIT)
    res = minimize_scalar(lambda lx: -m.pce(v_a, np.exp(lx), NPHIT), bounds=(-12, 8),
                          method="bounded", options={"xatol": 1e-12})
    assert x == pytest.approx(np.exp(res.x), rel=1e-6)
    for n_diodes in (2, 10, 86):
        i_s = I_L / x
        v_l = m.output_voltage(v_a, n_diodes, NPHIT, i_s, I_L)
        assert x == pytest.approx(v_l / (n_diodes * NPHIT), rel=1e-9)


@pytest.mark.parametrize("z", [0.2, 1.0, 4.0, 20.0])
def test_bessel_functions_are_the_papers_integrals(z):
    """(4) and the I1 of (8) in [P1]: I0(z) = 1/2pi int exp(z cos t) dt and
    I1(z) = 1/2pi int cos t exp(z cos t) dt; the model's ln I0 and I1/I0 must equal them.
    Tolerance: 1e-9 relative."""
    i0 = quad(lambda t: np.exp(z * np.cos(t)), -np.pi, np.pi)[0] / (2 * np.pi)
    i1 = quad(lambda t: np.cos(t) * np.exp(z * np.cos(t)), -np.pi, np.pi)[0] / (2 * np.pi)
    assert float(m.ln_i0(z)) == pytest.approx(np.log(i0), rel=1e-9)
    assert float(m.i1_over_i0(z)) == pytest.approx(i1 / i0, rel=1e-9)


def test_output_voltage_is_the_dc_balance_of_the_diode():
    """(2) of [P1]: the diode's current averaged over a cycle equals I_L when V_L is given by
    (3), the one-diode case of (6). Checked by integrating the Shockley current (1).
    Tolerance: 1e-8 relative."""
    nphit, i_s, i_l, v_a = 0.03, 1e-12, 1e-6, 0.6
    v_c = m.output_voltage(v_a, 1, nphit, i_s, i_l)
    avg = quad(lambda t: i_s * np.expm1((v_a * np.cos(t) - v_c) / nphit),
               -np.pi, np.pi)[0] / (2 * np.pi)
    assert avg == pytest.approx(i_l, rel=1e-8)


def test_input_resistance_is_input_power():
    """(10) of [P1]: R_in = V_A^2/(2 P_in), P_in the second term of (8), which is the power the
    Shockley diodes take from the RF, 1/2pi int V_A cos t I_D(t) dt. Tolerance: 1e-8 relative."""
    nphit, i_s, i_l, v_a, n_diodes = 0.03, 1e-12, 1e-6, 0.6, 6
    v_c = m.output_voltage(v_a, 1, nphit, i_s, i_l)
    p_one = quad(lambda t: v_a * np.cos(t) * i_s * np.expm1((v_a * np.cos(t) - v_c) / nphit),
                 -np.pi, np.pi)[0] / (2 * np.pi)
    assert m.input_power(v_a, n_diodes, nphit, i_s, i_l) == pytest.approx(n_diodes * p_one,
                                                                          rel=1e-8)
    r_in = m.input_resistance(v_a, n_diodes, nphit, i_s, i_l)
    assert r_in == pytest.approx(v_a ** 2 / (2 * n_diodes * p_one), rel=1e-8)


def test_input_resistance_limits():
    """(11) and (12) of [P1]: R_in -> V_A/(2N(I_L + I_S)) for large z and n phi_t/(N(I_L + I_S))
    for small z. Tolerances: 3 % at z = 40 (I0/I1 = 1 + 1/(2z) + ...), 1 % at z = 0.05."""
    nphit, i_s, i_l, n_diodes = 0.03, 1e-9, 1e-6, 4
    big, small = 40 * nphit, 0.05 * nphit
    assert m.input_resistance(big, n_diodes, nphit, i_s, i_l) == pytest.approx(
        big / (2 * n_diodes * (i_l + i_s)), rel=0.03)
    assert m.input_resistance(small, n_diodes, nphit, i_s, i_l) == pytest.approx(
        nphit / (n_diodes * (i_l + i_s)), rel=0.01)


@pytest.mark.parametrize("v_a", [0.01, 0.05, 0.2, 0.6, 1.5])
def test_sine_reduces_to_square_through_the_equivalence(v_a):
    """[P2] Appendix II: with V_P from I0(V_A/n phi_t) = cosh(V_P/n phi_t) (A2.3), the sine form
    (6) of [P1] equals the square-wave form (9) of [P2] at any load. Tolerance: 1e-9 relative."""
    nphit, i_s, i_l, n_diodes = 0.0485, 4.5e-9, 1e-9, 4
    v_p = m.equivalent_square_amplitude(v_a, nphit)
    assert float(m.output_voltage(v_a, n_diodes, nphit, i_s, i_l)) == pytest.approx(
        float(m.square_output_voltage(v_p, n_diodes, nphit, i_s, i_l)), rel=1e-9)


def test_equivalence_limits():
    """[P2] (A2.4) and (A2.5): V_A = sqrt(2) V_P for V_A << n phi_t, and
    V_A/n phi_t - ln(V_A/n phi_t)/2 = V_P/n phi_t + ln sqrt(pi/2) for V_A >> n phi_t.
    Tolerances: 1e-4 relative at V_A = 0.01 n phi_t, 1e-3 absolute (in n phi_t) at 200 n phi_t."""
    nphit = 0.03
    v_a = 0.01 * nphit
    assert v_a == pytest.approx(np.sqrt(2) * m.equivalent_square_amplitude(v_a, nphit), rel=1e-4)
    z = 200.0
    x = m.equivalent_square_amplitude(z * nphit, nphit) / nphit
    assert z - np.log(z) / 2 == pytest.approx(x + np.log(np.sqrt(np.pi / 2)), abs=1e-3)


def test_coupling_factor_scales_the_input():
    """[P2] (11): a parasitic C_P beside C_1 acts as the input V_P scaled by
    alpha_P = C_1/(C_1 + C_P); the stage-by-stage form with equal alphas is (6) with alpha_P.
    Tolerance: 1e-12 relative."""
    a = m.coupling_factor(900e-15, 100e-15)
    assert a == pytest.approx(0.9, rel=1e-12)
    v = m.square_output_voltage(0.3, 2, 0.03, 1e-12, 1e-6, alpha=a)
    assert v == pytest.approx(float(m.square_output_voltage(0.27, 2, 0.03, 1e-12, 1e-6)),
                              rel=1e-12)
    s = m.stage_output_voltage(0.6, [a] * 6, 0.03, 1e-12, 1e-6)
    assert s == pytest.approx(float(m.output_voltage(0.6, 6, 0.03, 1e-12, 1e-6, alpha=a)),
                              rel=1e-12)
    r = m.stage_input_resistance(0.6, [1.0] * 6, 0.03, 1e-12, 1e-6)
    assert r == pytest.approx(m.input_resistance(0.6, 6, 0.03, 1e-12, 1e-6), rel=1e-12)


def test_large_arguments_stay_finite():
    """An lvt multiplier runs at z = V_A/n phi_t of 10-40 and the clamp point near 80, where
    I0(z) overflows a plain exponential form past about 700: ln I0 and I1/I0 stay exact.
    Tolerance: the asymptotic ln I0(z) = z - ln(2 pi z)/2 + 1/(8z), to 1e-6 absolute at z = 800."""
    z = 800.0
    assert float(m.ln_i0(z)) == pytest.approx(z - 0.5 * np.log(2 * np.pi * z) + 1 / (8 * z),
                                              abs=1e-6)
    assert np.isfinite(float(m.i1_over_i0(z)))
    assert float(m.i1_over_i0(z)) == pytest.approx(1 - 1 / (2 * z), rel=1e-5)


def test_built_cells_read_as_the_modelled_dickson():
    """The design script evaluates the built chain from the cells themselves:
    design/robeh_cells.py must read cells/robeh_mult.spice as the Dickson of the model
    (N even, diode k from node k-1 to node k with drain = gate = bulk
    on the anode, one equal MIM on every stage node, odd nodes to RF), the match MIMs and the
    bench's inductor, or raise CellError. Checked here without a simulator: the reader's figures
    against the cell's own lines and the capacitance sums by hand. Tolerance: exact."""
    import robeh_cells as cells
    cell = cells.read_all()
    n = cell["n"]
    assert n >= 2 and n % 2 == 0
    assert set(cell["node_loads"]) == set(range(1, n))
    assert cell["l_match"] > 0 and cell["q_l"] > 0 and cell["f_rf"] == pytest.approx(900e6)
    with open(os.path.join(cells.ROOT, cells.MULT)) as f:
        text = f.read()
    diodes = [ln for ln in text.splitlines() if ln.startswith("X") and cells.DIODE_MODEL in ln]
    assert len(diodes) == n
    assert f"w={cell['diode']['w']:g}" in diodes[0] and f"l={cell['diode']['l']:g}" in diodes[0]
    caps = [ln.split() for ln in text.splitlines() if ln[:1] in "Cc"]
    total = sum(cells.spice_number(c[3]) for c in caps if "VOUT" not in (c[1], c[2])
                or "VSS" not in (c[1], c[2]))
    read = (sum(c for loads in cell["node_loads"].values() for _, _, c in loads)
            + sum(c for _, c in cell["rf_loads"]))
    assert read == pytest.approx(total, rel=1e-12)
    assert cells.spice_number("185n") == pytest.approx(185e-9)
    assert cells.spice_number("16.5f") == pytest.approx(16.5e-15)
    assert cells.spice_number("1meg") == pytest.approx(1e6)
