// robeh.va: the ROBEH harvester in the envelope domain (OpenVAF, loaded by ngspice as OSDI).
//
// One state a block, every quantity an envelope (a 900 MHz amplitude or a DC value), so a
// start-up of tens of microseconds takes a second. The equations are those of two papers:
//   [P1] "Maximizing the Power Conversion Efficiency of Ultra-Low-Voltage CMOS Multi-Stage
//        Rectifiers", Sections II and IV, Appendix A;
//   [P2] "Analysis of the Rectifier Circuit Valid Down to Its Low-Voltage Limit", (11).
// The parameters come from block simulations of the cells at the same corner (benches/model.py):
// the diode's I_S and n phi_t, the drawn multiplier's alpha_P, C_in and loss at V_A, the clamp's
// I-V, the detector's thresholds and current, the switch's on-resistance, the store.
//
// Ports:
//   pav    available power from the antenna, as a voltage: 1 V = 1 dBm (-14 V is -14 dBm)
//   vout   stored output (robeh_core's VOUT)        vload  switched output (VLOAD)
//   va     V_A, the peak RF voltage at the multiplier input, solved from the L-match (volts)
//   st     the detector's state: 0 = switch open, 1 = switch closed
//   rin    R_in of the RF node in kohm, as a voltage  pin  P_in into the RF node in uW
//   s11    input reflection at the antenna port in dB
//   vss    ground
// The load (current sink and C_L) is outside, in the deck.
`include "constants.vams"
`include "disciplines.vams"

module robeh_model(pav, vout, vload, va, st, rin, pin, s11, vss);
  inout pav, vout, vload, va, st, rin, pin, s11, vss;
  electrical pav, vout, vload, va, st, rin, pin, s11, vss;

  // ---- source and L-match ([P1] Section IV, Fig. 10): off-core series inductor, Q = 10 ----
  parameter real r_ant = 50 from (0:inf);          // antenna resistance, ohm
  parameter real freq = 900e6 from (0:inf);        // carrier, Hz
  parameter real l_m = 185e-9 from (0:inf);        // series inductor, H (185 nH +/- 2 %)
  parameter real q_l = 10 from (0:inf);            // its Q at 900 MHz: R_L = omega L/Q
  // ---- multiplier ([P1] (6), (8), (10); [P2] (11)) ----
  parameter real n_d = 6 from [1:inf);             // diodes N (six-diode Dickson)
  parameter real i_s = 6.6e-11 from (0:inf);       // diode I_S, A (block run: local fit)
  parameter real nphit = 0.039 from (0:inf);       // diode n phi_t, V (block run)
  parameter real alpha = 0.89 from (0:1];          // coupling factor alpha_P (block run)
  parameter real c_in = 163e-15 from [0:inf);      // RF-node capacitance, F: multiplier + match
  parameter real r_p = 1e7 from (0:inf);           // RF-node loss beside the diodes, ohm
  parameter real c_pump = 0.76e-12 from [0:inf);   // multiplier's charge at VOUT: sum C_c (k/N)^2
  // ---- store, clamp, detector, switch ----
  parameter real c_store = 10e-12 from (0:inf);    // robeh_store, F
  parameter real cl_a = -19.4;                     // clamp leak: ln(I/A) = a + b (V-1) + c (V-1)^2
  parameter real cl_b = 16.2;                      //   per V
  parameter real cl_c = -5.8;                      //   per V^2
  parameter real cl_vk = 1.35;                     // clamp shunt: turn-on level, V
  parameter real cl_vw = 0.002 from (0:inf);       //   turn-on width, V
  parameter real cl_v0 = 1.35;                     //   square law's threshold, V
  parameter real cl_k = 1.1e-3 from (0:inf);       //   square law's factor, A/V^2
  parameter real v_close = 1.05;                   // detector: closes rising through this, V
  parameter real v_open = 0.90;                    //   opens falling through this, V
  parameter real det_w = 2e-3 from (0:inf);        //   decision width, V (sets the loop gain)
  parameter real det_tau = 0.3e-6 from (0:inf);    //   decision time constant, s
  parameter real i_det = 55e-9 from [0:inf);       //   its supply current, A
  parameter real r_on = 1e3 from (0:inf);          // switch on-resistance, ohm
  parameter real g_off = 1e-12 from [0:inf);       //   off conductance, S

  real w, r_l, x_l, r_s, p_av, v_ant, v_a, v_o, z, ln_i0z, x, i_mult, g_d, g_in, b_in;
  real sw, sp_va, re, im, p_in, g2, zr, zi, gam2, leak, shunt, v_th, target, s;

  // ln I0(x) (Abramowitz and Stegun, Handbook of Mathematical Functions, 9.8.1 and 9.8.2;
  // relative error below 2e-7). Written as a logarithm: I0 of the operating point is ~1e7.
  analog function real ln_i0;
    input x;
    real x, t, ax;
    begin
      ax = abs(x);
      if (ax <= 3.75) begin
        t = (ax / 3.75) * (ax / 3.75);
        ln_i0 = ln(1.0 + t * (3.5156229 + t * (3.0899424 + t * (1.2067492
                + t * (0.2659732 + t * (0.0360768 + t * 0.0045813))))));
      end else begin
        t = 3.75 / ax;
        ln_i0 = ax - 0.5 * ln(ax) + ln(0.39894228 + t * (0.01328592 + t * (0.00225319
                + t * (-0.00157565 + t * (0.00916281 + t * (-0.02057706 + t * (0.02635537
                + t * (-0.01647633 + t * 0.00392377))))))));
      end
    end
  endfunction

  // 2 I1(x) / (x I0(x)): 1 at x = 0, 2/x for large x (A and S 9.8.1 to 9.8.4).
  analog function real two_i1_x_i0;
    input x;
    real x, t, ax, p0, p1;
    begin
      ax = abs(x);
      if (ax <= 3.75) begin
        t = (ax / 3.75) * (ax / 3.75);
        p0 = 1.0 + t * (3.5156229 + t * (3.0899424 + t * (1.2067492 + t * (0.2659732
             + t * (0.0360768 + t * 0.0045813)))));
        p1 = 0.5 + t * (0.87890594 + t * (0.51498869 + t * (0.15084934 + t * (0.02658733
             + t * (0.00301532 + t * 0.00032411)))));
        two_i1_x_i0 = 2.0 * p1 / p0;
      end else begin
        t = 3.75 / ax;
        p0 = 0.39894228 + t * (0.01328592 + t * (0.00225319 + t * (-0.00157565
             + t * (0.00916281 + t * (-0.02057706 + t * (0.02635537 + t * (-0.01647633
             + t * 0.00392377)))))));
        p1 = 0.39894228 + t * (-0.03988024 + t * (-0.00362018 + t * (0.00163801
             + t * (-0.01031555 + t * (0.02282967 + t * (-0.02895312 + t * (0.01787654
             - t * 0.00420059)))))));
        two_i1_x_i0 = 2.0 * p1 / (ax * p0);
      end
    end
  endfunction

  analog begin
    w = 2.0 * `M_PI * freq;
    x_l = w * l_m;                                  // inductor reactance
    r_l = x_l / q_l;                                // its loss, R_L = omega L / Q
    r_s = r_ant + r_l;

    // Available power and the source's peak voltage, [P1] (13): P_AV = V_ANT^2 / (8 R_ant).
    p_av = 1e-3 * pow(10.0, V(pav, vss) / 10.0);
    v_ant = sqrt(8.0 * r_ant * p_av);

    v_a = V(va, vss);
    v_o = V(vout, vss);

    // Multiplier DC output: [P1] (6), V_L = N n phi_t ln[I0(z)/(1 + I_L/I_S)], with each diode
    // seeing alpha_P V_A ([P2] (11)), z = alpha_P V_A / n phi_t, solved for the current that
    // it delivers into V_L = v_o: I_L = I_S [I0(z) exp(-v_o/(N n phi_t)) - 1].
    z = alpha * v_a / nphit;
    ln_i0z = ln_i0(z);
    x = min(ln_i0z - v_o / (n_d * nphit), 80.0);
    i_mult = i_s * (exp(x) - 1.0);

    // Input conductance at V_A: [P1] (8) and (10), P_in = N (I_L + I_S) alpha V_A I1(z)/I0(z),
    // G = 2 P_in / V_A^2 = N (I_L + I_S) alpha^2 / n phi_t * 2 I1(z)/(z I0(z)); at small z this
    // is N diodes' small-signal conductance, [P1] (12). Beside it the node's own loss 1/r_p.
    g_d = n_d * (i_mult + i_s) * alpha * alpha / nphit * two_i1_x_i0(z);
    g_in = g_d + 1.0 / r_p;
    b_in = w * c_in;                                // C_in: N C_D + couplings' share + match ([P1] App. A)

    // The L-match as a circuit ([P1] Fig. 10): V_A = V_ANT / |1 + (R_s + j omega L)(G + j omega C)|.
    // The envelope of the tank settles in nanoseconds, so V_A follows it at once: the node va
    // carries the implicit equation V_A |1 + Z_s Y(V_A)| = V_ANT as logarithms,
    // ln V_A + ln|1 + Z_s Y| - ln V_ANT = 0: G grows as I0(z), about e^z, so its logarithm is
    // near linear in V_A where the plain form sends Newton's steps far out. V_A enters through
    // a softplus of 1 mV, which keeps the residual rising for any trial value, negative too.
    re = 1.0 + r_s * g_in - x_l * b_in;
    im = x_l * g_in + r_s * b_in;
    sp_va = 1e-3 * ln(1.0 + exp(min(v_a / 1e-3, 200.0)));
    if (v_a > 0.2) sp_va = v_a;
    I(va, vss) <+ ln(sp_va) + 0.5 * ln(re * re + im * im) - ln(v_ant);

    // Power into the RF node, R_in = V_A^2/(2 P_in), and the reflection at the antenna port:
    // Z_in = R_L + j omega L + 1/(G + jB), Gamma = (Z_in - R_ant)/(Z_in + R_ant).
    p_in = 0.5 * g_in * v_a * v_a;
    g2 = g_in * g_in + b_in * b_in;
    zr = r_l + g_in / g2;
    zi = x_l - b_in / g2;
    gam2 = ((zr - r_ant) * (zr - r_ant) + zi * zi) / ((zr + r_ant) * (zr + r_ant) + zi * zi);
    V(rin, vss) <+ 1e-3 / g_in;
    V(pin, vss) <+ 1e6 * p_in;
    V(s11, vss) <+ 10.0 * log(gam2);

    // The multiplier charges VOUT; its coupling and stage capacitors charge with it
    // (node k rises by k/N of VOUT: c_pump = sum C_c (k/N)^2). The store.
    I(vout, vss) <+ -i_mult;
    I(vout, vss) <+ ddt((c_store + c_pump) * v_o);

    // Clamp I-V (block run of robeh_clamp): the sense path's leakage below the knee; above it
    // the mirror-fed shunt in saturation, cl_k (V - cl_v0)^2, handed over within cl_vw of cl_vk.
    leak = exp(min(cl_a + cl_b * (v_o - 1.0) + cl_c * (v_o - 1.0) * (v_o - 1.0), 0.0));
    shunt = 0.5 * (1.0 + tanh((v_o - cl_vk) / cl_vw));
    I(vout, vss) <+ (1.0 - shunt) * leak + shunt * cl_k * max(v_o - cl_v0, 0.0) * max(v_o - cl_v0, 0.0);

    // Detector: a continuous state s with positive feedback. Its threshold moves from v_close
    // (s = 0, open) to v_open (s = 1, closed); s relaxes towards a steep function of VOUT less
    // that threshold, so the loop gain (v_close - v_open)/(2 det_w) > 1 makes it bistable
    // within the band: det_tau ds/dt = target(VOUT, s) - s. No event, no timer.
    s = V(st, vss);
    v_th = v_close - (v_close - v_open) * s;
    target = 0.5 * (1.0 + tanh((v_o - v_th) / det_w));
    I(st, vss) <+ 1e-6 * (s - target);
    I(st, vss) <+ ddt(1e-6 * det_tau * s);
    I(vout, vss) <+ i_det * tanh(v_o / 0.1);         // its bias, up from about 0.1 V

    // Load switch: on-resistance r_on when closed, g_off when open. The detector decides first
    // and its driver (three inverters) moves the gate after, so the switch turns on only as the
    // state passes 0.9, when the threshold has already moved 90 % of the way to v_open: the dip
    // that C_L makes when the switch closes onto it (C_L/(C_L + C_store) of VOUT, about 95 mV)
    // then leaves the decision standing. A conductance in proportion to s let the state's tail
    // (s ~ 1e-4, where the positive feedback is weak) hold the switch half-open as a regulator,
    // and one centred at s = 0.5 let that dip undo the decision: neither is what the
    // transistors do (rows snap_mid, snap_open; doc/failures.md).
    sw = 0.5 * (1.0 + tanh((s - 0.9) / 0.02));
    I(vout, vload) <+ (sw / r_on + g_off) * V(vout, vload);
  end
endmodule
