"""The drawn-rectifier model (design/robeh_rect.py) on cases with known answers, no simulator.

The model is held to the transistors by the rect bench's row (rect_error, <= 30 mV at every
corner); these cases hold its parts: the diode law read back from a table of the papers'
Shockley-Bessel diode, whose answers are closed forms; the equivalent swing of a swing with a
harmonic, against the conduction integral done numerically; and the network at small signal
against a hand-solved divider.
"""
import os
import sys

import numpy as np
import pytest
from scipy.special import i0e, i1e

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "design"))
import robeh_rect as rr  # noqa: E402

I_S, NPHIT = 2e-11, 0.040          # a Shockley diode, A and V
W = rr.W_RF


def shockley_law():
    """The block's table for I = I_S (exp(v/n phi_t) - 1) under a sin swing: I_dc = I_S (e^(V_b/n)
    I0(a/n) - 1), G a / 2 = (I_dc + I_S) I1/I0 (the power (8) of the first paper over a), and a
    constant C."""
    amp, bias = rr.CAL_AMP, rr.CAL_BIAS
    a, vb = np.meshgrid(amp, bias, indexing="ij")
    z = a / NPHIT
    i0 = i0e(z) * np.exp(z)
    i_dc = I_S * (np.exp(vb / NPHIT) * i0 - 1.0)
    g = 2.0 * (i_dc + I_S) * (i1e(z) / i0e(z)) / a
    c = np.full_like(a, 10e-15)
    return rr.DiodeLaw(rr.law_table(i_dc, g, c))


def test_bias_for_reads_the_bessel_law():
    """V_b where the diode carries I_L at swing a: n phi_t ln((I_L/I_S + 1)/I0(a/n phi_t)), on and
    between the grid's amplitudes, where V_b lies within the grid. Tolerance: 1 mV (a 2.5 % slip
    of the current)."""
    law = shockley_law()
    for a in (0.5, 0.625, 0.7):
        for i_l in (1e-6, 3e-6):
            z = a / NPHIT
            exact = NPHIT * (np.log(i_l / I_S + 1.0) - (np.log(i0e(z)) + z))
            assert law.bias_for(a, i_l) == pytest.approx(exact, abs=1e-3)


def test_admittance_keeps_the_power_of_the_law():
    """G from kappa = G a/(2 I_dc): at the working point the power 0.5 G a^2 is (I_L + I_S) a
    I1/I0; C is the table's. Tolerance: 2 % on G, 1e-6 relative on C. A G interpolated as it
    stands overstates it by 15 to 18 % at these points (the slip this guards)."""
    law = shockley_law()
    for a, i_l in ((0.625, 1e-6), (0.68, 1.1e-6)):
        vb = law.bias_for(a, i_l)
        y = law.admittance(a, vb, i_l)
        z = a / NPHIT
        g = 2.0 * (i_l + I_S) * (i1e(z) / i0e(z)) / a
        assert y.real == pytest.approx(g, rel=0.02)
        assert y.imag / W == pytest.approx(10e-15, rel=1e-6)


def conduction(v, nphit):
    """The DC current's shape: the mean of exp(v(t)/n phi_t) over a cycle."""
    t = np.linspace(0.0, 2.0 * np.pi, 200001)
    return np.trapezoid(np.exp(v(t) / nphit), t) / (2.0 * np.pi)


@pytest.mark.parametrize("h, a_h", [(3, 0.009 * np.exp(-0.4j)), (3, -0.012 + 0.003j),
                                    (2, 0.006 * np.exp(0.8j))])
def test_equivalent_swing_conducts_as_the_distorted_swing(h, a_h):
    """A sine of the equivalent amplitude conducts as much as a sin t + Im(A_h e^(j h t)):
    the mean of exp(v/n phi_t) of both, done numerically. Tolerance: 3 % of the current
    (about 1 mV of swing); the distortion alone moves it by 5 to 30 %."""
    a, nphit = 0.68, 0.040
    a_e = rr.equivalent_swing(a, {h: a_h}, nphit)
    distorted = conduction(lambda t: a * np.sin(t) + np.imag(a_h * np.exp(1j * h * t)), nphit)
    sine = conduction(lambda t: a_e * np.sin(t), nphit)
    plain = conduction(lambda t: a * np.sin(t), nphit)
    assert sine == pytest.approx(distorted, rel=0.03)
    assert abs(plain / distorted - 1.0) > 0.05
    assert rr.equivalent_swing(a, {}, nphit) == pytest.approx(a, abs=1e-9)


class FlatKit:
    """A kit with a fixed MIM per area and a fixed pocket capacitance."""

    def mim_cap_wl(self, corner, w, l):
        return 2e-15 * w * l

    def pocket_cap(self, corner, area, perim, v_rev):
        return 5e-15


def test_small_signal_rf_node_of_a_doubler():
    """N = 2: RF couples to N1 by a 10 x 10 um MIM (200 fF); N1 holds its pocket (5 fF), a 7 fF
    wire to VSS and the two diodes (to VSS and to VOUT, both AC ground, 4 fF each); RF has 3 fF
    to VSS. C = 3 + 200 (5 + 7 + 8)/(200 + 20) fF. Tolerance: 1e-9 relative."""
    tile = dict(n=2, mims=[("RF", "N1", 10.0, 10.0)], caps=[("N1", "VSS", 7e-15),
                                                          ("RF", "VSS", 3e-15)],
                pockets=[("N1", "VOUT", 1)], pocket=(10.0, 12.0))
    c, terms = rr.rf_node_small_signal(FlatKit(), "typ", tile, 4e-15)
    assert c == pytest.approx((3 + 200 * 20 / 220) * 1e-15, rel=1e-9)
    assert terms["each diode, small signal at 1/N V reverse"] == pytest.approx(4e-15)
