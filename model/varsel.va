// Behavioural model of the VARSEL receive arm, composed of its three blocks.

`include "constants.vams"
`include "disciplines.vams"

// OpenVAF instantiates no module inside another, so each block's equations are
// macros, used once in the block's own module and once in the composed arm.

`define WEIGHT(v) (0.5 * (1 + tanh(((v) - logic_threshold_v) / logic_width_v)))

`define COMMON_PARAMETERS \
    parameter real freq_hz = 60e9 from (0:inf); \
    parameter real logic_threshold_v = 0.6; \
    parameter real logic_width_v = 0.05 from (0:inf);

// SERIES R-L-C BRANCH
// Thermal noise of its resistance at the device temperature.
`define BRANCH(a, x1, x2, b, r, l, c) \
    I(a, x1) <+ V(a, x1) / (r); \
    I(a, x1) <+ white_noise(4 * `P_K * $temperature / (r), "thermal"); \
    V(x1, x2) <+ (l) * ddt(I(x1, x2)); \
    I(x2, b) <+ (c) * ddt(V(x2, b));

// RATIONAL ADMITTANCE
// Two tanks (centre f1 and f2, quality q1 and q2) and a real pole (fr), each
// state on a 1 ohm node driven by u. The current is d u + e du/dt plus each
// tank's bandpass (a) and lowpass (b) part and the pole's lowpass (g) part.
`define RATIONAL(u, t1a, t1b, t2a, t2b, tr, f1, q1, f2, q2, fr) \
    I(t1a) <+ ddt(V(t1a)) / (`M_TWO_PI * (f1)) - V(t1b); \
    I(t1b) <+ ddt(V(t1b)) / (`M_TWO_PI * (f1)) + V(t1b) / (q1) + V(t1a) - (u); \
    I(t2a) <+ ddt(V(t2a)) / (`M_TWO_PI * (f2)) - V(t2b); \
    I(t2b) <+ ddt(V(t2b)) / (`M_TWO_PI * (f2)) + V(t2b) / (q2) + V(t2a) - (u); \
    I(tr) <+ ddt(V(tr)) / (`M_TWO_PI * (fr)) + V(tr) - (u);

`define RATIONAL_CURRENT(u, t1a, t1b, t2a, t2b, tr, d, e, a1, b1, a2, b2, g) \
    ((d) * (u) + (e) * ddt(u) + (a1) * V(t1b) + (b1) * V(t1a) + (a2) * V(t2b) + (b2) * V(t2a) + (g) * V(tr))

`define RATIONAL_PARAMETERS(d, e, f1, q1, a1, b1, f2, q2, a2, b2, fr, g) \
    parameter real d = 0; \
    parameter real e = 0; \
    parameter real f1 = 60e9 from (0:inf); \
    parameter real q1 = 1 from (0:inf); \
    parameter real a1 = 0; \
    parameter real b1 = 0; \
    parameter real f2 = 60e9 from (0:inf); \
    parameter real q2 = 1 from (0:inf); \
    parameter real a2 = 0; \
    parameter real b2 = 0; \
    parameter real fr = 60e9 from (0:inf); \
    parameter real g = 0;

// LIMITER AND DELAY
// u limited softly, 1 dB down at the knee amplitude (the limit times 0.712697),
// then a first-order all-pass of delay tau: the output is 2 V(lag) - V(lim).
`define LIMITED(u, lim, lag, knee, tau) \
    I(lim) <+ V(lim) - (knee) / 0.712697 * tanh((u) * 0.712697 / (knee)); \
    I(lag) <+ V(lag) + 0.5 * (tau) * ddt(V(lag)) - V(lim);

// INPUT NOISE
// en in series with the input and in = iu + (gcor + j bcor) en across it, with
// bcor held at freq_hz. The stage's equations take the input less en, which
// is the series source without a voltage branch of its own.
`define INPUT_NOISE(p, gnd, en, iu, rn, gu, gcor, bcor) \
    I(en) <+ V(en); \
    I(en) <+ white_noise(4 * 1.380649e-23 * 290 * (rn), "en"); \
    I(iu) <+ V(iu); \
    I(iu) <+ white_noise(4 * 1.380649e-23 * 290 * (gu), "in"); \
    I(p, gnd) <+ V(iu) + (gcor) * V(en) + (bcor) / (`M_TWO_PI * freq_hz) * ddt(V(en));

// SWITCH: PI NETWORK FROM ANT TO STAGE 1'S BASE
// At ANT a shunt conductance and capacitance, the shunt resonator (branch 1)
// and the switch path (branch 2); in series Cdc with Lin (branch 3); at the
// far end a shunt capacitance. The shunt elements at ANT and branch 2 move to
// their transmit values with CTL.
`define SWITCH_DECLARATIONS \
    electrical sw_a1, sw_a2, sw_b1, sw_b2, sw_s1, sw_s2; \
    real sw_tx, sw_g0, sw_c0, sw_r2, sw_l2, sw_c2; \
    parameter real sw_g0_s = 1e-6 from (0:inf); \
    parameter real sw_c0_f = 1e-15 from (0:inf); \
    parameter real sw_r1_ohm = 1 from (0:inf); \
    parameter real sw_l1_h = 50e-12 from (0:inf); \
    parameter real sw_c1_f = 1e-12 from (0:inf); \
    parameter real sw_r2_ohm = 5 from (0:inf); \
    parameter real sw_l2_h = 10e-12 from (0:inf); \
    parameter real sw_c2_f = 100e-15 from (0:inf); \
    parameter real sw_g0_tx_s = 1e-6 from (0:inf); \
    parameter real sw_c0_tx_f = 1e-15 from (0:inf); \
    parameter real sw_r2_tx_ohm = 4 from (0:inf); \
    parameter real sw_l2_tx_h = 10e-12 from (0:inf); \
    parameter real sw_c2_tx_f = 2e-12 from (0:inf); \
    parameter real sw_r3_ohm = 3 from (0:inf); \
    parameter real sw_l3_h = 100e-12 from (0:inf); \
    parameter real sw_c3_f = 600e-15 from (0:inf); \
    parameter real sw_c4_f = 1e-18 from (0:inf);

`define SWITCH_ANALOG(a, b, ctl, gnd) \
    sw_tx = `WEIGHT(V(ctl, gnd)); \
    sw_g0 = sw_g0_s + sw_tx * (sw_g0_tx_s - sw_g0_s); \
    sw_c0 = sw_c0_f + sw_tx * (sw_c0_tx_f - sw_c0_f); \
    sw_r2 = sw_r2_ohm + sw_tx * (sw_r2_tx_ohm - sw_r2_ohm); \
    sw_l2 = sw_l2_h + sw_tx * (sw_l2_tx_h - sw_l2_h); \
    sw_c2 = sw_c2_f + sw_tx * (sw_c2_tx_f - sw_c2_f); \
    I(a, gnd) <+ sw_g0 * V(a, gnd) + sw_c0 * ddt(V(a, gnd)); \
    I(a, gnd) <+ white_noise(4 * `P_K * $temperature * sw_g0, "thermal"); \
    `BRANCH(a, sw_a1, sw_a2, gnd, sw_r1_ohm, sw_l1_h, sw_c1_f) \
    `BRANCH(a, sw_b1, sw_b2, gnd, sw_r2, sw_l2, sw_c2) \
    `BRANCH(a, sw_s1, sw_s2, b, sw_r3_ohm, sw_l3_h, sw_c3_f) \
    I(b, gnd) <+ sw_c4_f * ddt(V(b, gnd));

// STAGE 1: BASE TO THE INTERSTAGE, LE1 AND LC1 INCLUDED
// Y-parameters of the noiseless stage. Y21 acts on the limited and
// delayed input. The knee depends on the load, so each mode has its own.
`define STAGE1_DECLARATIONS \
    electrical s1_en, s1_iu, s1_lim, s1_lag; \
    electrical s1_11t1a, s1_11t1b, s1_11t2a, s1_11t2b, s1_11tr; \
    electrical s1_12t1a, s1_12t1b, s1_12t2a, s1_12t2b, s1_12tr; \
    electrical s1_21t1a, s1_21t1b, s1_21t2a, s1_21t2b, s1_21tr; \
    electrical s1_22t1a, s1_22t1b, s1_22t2a, s1_22t2b, s1_22tr; \
    real s1_hg, s1_knee; \
    `RATIONAL_PARAMETERS(s1_11_d, s1_11_e, s1_11_f1, s1_11_q1, s1_11_a1, s1_11_b1, s1_11_f2, s1_11_q2, s1_11_a2, s1_11_b2, s1_11_fr, s1_11_g) \
    `RATIONAL_PARAMETERS(s1_12_d, s1_12_e, s1_12_f1, s1_12_q1, s1_12_a1, s1_12_b1, s1_12_f2, s1_12_q2, s1_12_a2, s1_12_b2, s1_12_fr, s1_12_g) \
    `RATIONAL_PARAMETERS(s1_21_d, s1_21_e, s1_21_f1, s1_21_q1, s1_21_a1, s1_21_b1, s1_21_f2, s1_21_q2, s1_21_a2, s1_21_b2, s1_21_fr, s1_21_g) \
    `RATIONAL_PARAMETERS(s1_22_d, s1_22_e, s1_22_f1, s1_22_q1, s1_22_a1, s1_22_b1, s1_22_f2, s1_22_q2, s1_22_a2, s1_22_b2, s1_22_fr, s1_22_g) \
    parameter real s1_tau_s = 0 from [0:inf); \
    parameter real s1_knee_hg_v = 1 from (0:inf); \
    parameter real s1_knee_lg_v = 1 from (0:inf); \
    parameter real s1_rn_ohm = 0 from [0:inf); \
    parameter real s1_gu_s = 0 from [0:inf); \
    parameter real s1_gcor_s = 0; \
    parameter real s1_bcor_s = 0;

`define STAGE1_ANALOG(a, b, mode, gnd) \
    s1_hg = `WEIGHT(V(mode, gnd)); \
    s1_knee = s1_hg * s1_knee_hg_v + (1 - s1_hg) * s1_knee_lg_v; \
    `INPUT_NOISE(a, gnd, s1_en, s1_iu, s1_rn_ohm, s1_gu_s, s1_gcor_s, s1_bcor_s) \
    `LIMITED((V(a, gnd) - V(s1_en)), s1_lim, s1_lag, s1_knee, s1_tau_s) \
    `RATIONAL((V(a, gnd) - V(s1_en)), s1_11t1a, s1_11t1b, s1_11t2a, s1_11t2b, s1_11tr, s1_11_f1, s1_11_q1, s1_11_f2, s1_11_q2, s1_11_fr) \
    `RATIONAL(V(b, gnd), s1_12t1a, s1_12t1b, s1_12t2a, s1_12t2b, s1_12tr, s1_12_f1, s1_12_q1, s1_12_f2, s1_12_q2, s1_12_fr) \
    `RATIONAL(2 * V(s1_lag) - V(s1_lim), s1_21t1a, s1_21t1b, s1_21t2a, s1_21t2b, s1_21tr, s1_21_f1, s1_21_q1, s1_21_f2, s1_21_q2, s1_21_fr) \
    `RATIONAL(V(b, gnd), s1_22t1a, s1_22t1b, s1_22t2a, s1_22t2b, s1_22tr, s1_22_f1, s1_22_q1, s1_22_f2, s1_22_q2, s1_22_fr) \
    I(a, gnd) <+ `RATIONAL_CURRENT((V(a, gnd) - V(s1_en)), s1_11t1a, s1_11t1b, s1_11t2a, s1_11t2b, s1_11tr, s1_11_d, s1_11_e, s1_11_a1, s1_11_b1, s1_11_a2, s1_11_b2, s1_11_g) \
                   + `RATIONAL_CURRENT(V(b, gnd), s1_12t1a, s1_12t1b, s1_12t2a, s1_12t2b, s1_12tr, s1_12_d, s1_12_e, s1_12_a1, s1_12_b1, s1_12_a2, s1_12_b2, s1_12_g); \
    I(b, gnd) <+ `RATIONAL_CURRENT(2 * V(s1_lag) - V(s1_lim), s1_21t1a, s1_21t1b, s1_21t2a, s1_21t2b, s1_21tr, s1_21_d, s1_21_e, s1_21_a1, s1_21_b1, s1_21_a2, s1_21_b2, s1_21_g) \
                + `RATIONAL_CURRENT(V(b, gnd), s1_22t1a, s1_22t1b, s1_22t2a, s1_22t2b, s1_22tr, s1_22_d, s1_22_e, s1_22_a1, s1_22_b1, s1_22_a2, s1_22_b2, s1_22_g);

// STAGE 2: INTERSTAGE TO RFOUT, LE2, LC2, LOUT AND THE MATCH INCLUDED
// A high-gain (h) and a low-gain (l) set of Y-parameters, weighted by MODE.
`define STAGE2_DECLARATIONS \
    electrical s2_en, s2_iu, s2h_lim, s2h_lag, s2l_lim, s2l_lag; \
    electrical s2h_11t1a, s2h_11t1b, s2h_11t2a, s2h_11t2b, s2h_11tr; \
    electrical s2h_12t1a, s2h_12t1b, s2h_12t2a, s2h_12t2b, s2h_12tr; \
    electrical s2h_21t1a, s2h_21t1b, s2h_21t2a, s2h_21t2b, s2h_21tr; \
    electrical s2h_22t1a, s2h_22t1b, s2h_22t2a, s2h_22t2b, s2h_22tr; \
    electrical s2l_11t1a, s2l_11t1b, s2l_11t2a, s2l_11t2b, s2l_11tr; \
    electrical s2l_12t1a, s2l_12t1b, s2l_12t2a, s2l_12t2b, s2l_12tr; \
    electrical s2l_21t1a, s2l_21t1b, s2l_21t2a, s2l_21t2b, s2l_21tr; \
    electrical s2l_22t1a, s2l_22t1b, s2l_22t2a, s2l_22t2b, s2l_22tr; \
    real s2_hg; \
    `RATIONAL_PARAMETERS(s2h_11_d, s2h_11_e, s2h_11_f1, s2h_11_q1, s2h_11_a1, s2h_11_b1, s2h_11_f2, s2h_11_q2, s2h_11_a2, s2h_11_b2, s2h_11_fr, s2h_11_g) \
    `RATIONAL_PARAMETERS(s2h_12_d, s2h_12_e, s2h_12_f1, s2h_12_q1, s2h_12_a1, s2h_12_b1, s2h_12_f2, s2h_12_q2, s2h_12_a2, s2h_12_b2, s2h_12_fr, s2h_12_g) \
    `RATIONAL_PARAMETERS(s2h_21_d, s2h_21_e, s2h_21_f1, s2h_21_q1, s2h_21_a1, s2h_21_b1, s2h_21_f2, s2h_21_q2, s2h_21_a2, s2h_21_b2, s2h_21_fr, s2h_21_g) \
    `RATIONAL_PARAMETERS(s2h_22_d, s2h_22_e, s2h_22_f1, s2h_22_q1, s2h_22_a1, s2h_22_b1, s2h_22_f2, s2h_22_q2, s2h_22_a2, s2h_22_b2, s2h_22_fr, s2h_22_g) \
    `RATIONAL_PARAMETERS(s2l_11_d, s2l_11_e, s2l_11_f1, s2l_11_q1, s2l_11_a1, s2l_11_b1, s2l_11_f2, s2l_11_q2, s2l_11_a2, s2l_11_b2, s2l_11_fr, s2l_11_g) \
    `RATIONAL_PARAMETERS(s2l_12_d, s2l_12_e, s2l_12_f1, s2l_12_q1, s2l_12_a1, s2l_12_b1, s2l_12_f2, s2l_12_q2, s2l_12_a2, s2l_12_b2, s2l_12_fr, s2l_12_g) \
    `RATIONAL_PARAMETERS(s2l_21_d, s2l_21_e, s2l_21_f1, s2l_21_q1, s2l_21_a1, s2l_21_b1, s2l_21_f2, s2l_21_q2, s2l_21_a2, s2l_21_b2, s2l_21_fr, s2l_21_g) \
    `RATIONAL_PARAMETERS(s2l_22_d, s2l_22_e, s2l_22_f1, s2l_22_q1, s2l_22_a1, s2l_22_b1, s2l_22_f2, s2l_22_q2, s2l_22_a2, s2l_22_b2, s2l_22_fr, s2l_22_g) \
    parameter real s2h_tau_s = 0 from [0:inf); \
    parameter real s2l_tau_s = 0 from [0:inf); \
    parameter real s2h_knee_v = 1 from (0:inf); \
    parameter real s2l_knee_v = 1 from (0:inf); \
    parameter real s2h_rn_ohm = 0 from [0:inf); \
    parameter real s2h_gu_s = 0 from [0:inf); \
    parameter real s2h_gcor_s = 0; \
    parameter real s2h_bcor_s = 0; \
    parameter real s2l_rn_ohm = 0 from [0:inf); \
    parameter real s2l_gu_s = 0 from [0:inf); \
    parameter real s2l_gcor_s = 0; \
    parameter real s2l_bcor_s = 0;

`define STAGE2_ANALOG(a, b, mode, gnd) \
    s2_hg = `WEIGHT(V(mode, gnd)); \
    `INPUT_NOISE(a, gnd, s2_en, s2_iu, s2_hg * s2h_rn_ohm + (1 - s2_hg) * s2l_rn_ohm, \
                 s2_hg * s2h_gu_s + (1 - s2_hg) * s2l_gu_s, s2_hg * s2h_gcor_s + (1 - s2_hg) * s2l_gcor_s, \
                 s2_hg * s2h_bcor_s + (1 - s2_hg) * s2l_bcor_s) \
    `LIMITED((V(a, gnd) - V(s2_en)), s2h_lim, s2h_lag, s2h_knee_v, s2h_tau_s) \
    `LIMITED((V(a, gnd) - V(s2_en)), s2l_lim, s2l_lag, s2l_knee_v, s2l_tau_s) \
    `RATIONAL((V(a, gnd) - V(s2_en)), s2h_11t1a, s2h_11t1b, s2h_11t2a, s2h_11t2b, s2h_11tr, s2h_11_f1, s2h_11_q1, s2h_11_f2, s2h_11_q2, s2h_11_fr) \
    `RATIONAL(V(b, gnd), s2h_12t1a, s2h_12t1b, s2h_12t2a, s2h_12t2b, s2h_12tr, s2h_12_f1, s2h_12_q1, s2h_12_f2, s2h_12_q2, s2h_12_fr) \
    `RATIONAL(2 * V(s2h_lag) - V(s2h_lim), s2h_21t1a, s2h_21t1b, s2h_21t2a, s2h_21t2b, s2h_21tr, s2h_21_f1, s2h_21_q1, s2h_21_f2, s2h_21_q2, s2h_21_fr) \
    `RATIONAL(V(b, gnd), s2h_22t1a, s2h_22t1b, s2h_22t2a, s2h_22t2b, s2h_22tr, s2h_22_f1, s2h_22_q1, s2h_22_f2, s2h_22_q2, s2h_22_fr) \
    `RATIONAL((V(a, gnd) - V(s2_en)), s2l_11t1a, s2l_11t1b, s2l_11t2a, s2l_11t2b, s2l_11tr, s2l_11_f1, s2l_11_q1, s2l_11_f2, s2l_11_q2, s2l_11_fr) \
    `RATIONAL(V(b, gnd), s2l_12t1a, s2l_12t1b, s2l_12t2a, s2l_12t2b, s2l_12tr, s2l_12_f1, s2l_12_q1, s2l_12_f2, s2l_12_q2, s2l_12_fr) \
    `RATIONAL(2 * V(s2l_lag) - V(s2l_lim), s2l_21t1a, s2l_21t1b, s2l_21t2a, s2l_21t2b, s2l_21tr, s2l_21_f1, s2l_21_q1, s2l_21_f2, s2l_21_q2, s2l_21_fr) \
    `RATIONAL(V(b, gnd), s2l_22t1a, s2l_22t1b, s2l_22t2a, s2l_22t2b, s2l_22tr, s2l_22_f1, s2l_22_q1, s2l_22_f2, s2l_22_q2, s2l_22_fr) \
    I(a, gnd) <+ s2_hg * (`RATIONAL_CURRENT((V(a, gnd) - V(s2_en)), s2h_11t1a, s2h_11t1b, s2h_11t2a, s2h_11t2b, s2h_11tr, s2h_11_d, s2h_11_e, s2h_11_a1, s2h_11_b1, s2h_11_a2, s2h_11_b2, s2h_11_g) \
                             + `RATIONAL_CURRENT(V(b, gnd), s2h_12t1a, s2h_12t1b, s2h_12t2a, s2h_12t2b, s2h_12tr, s2h_12_d, s2h_12_e, s2h_12_a1, s2h_12_b1, s2h_12_a2, s2h_12_b2, s2h_12_g)) \
                   + (1 - s2_hg) * (`RATIONAL_CURRENT((V(a, gnd) - V(s2_en)), s2l_11t1a, s2l_11t1b, s2l_11t2a, s2l_11t2b, s2l_11tr, s2l_11_d, s2l_11_e, s2l_11_a1, s2l_11_b1, s2l_11_a2, s2l_11_b2, s2l_11_g) \
                             + `RATIONAL_CURRENT(V(b, gnd), s2l_12t1a, s2l_12t1b, s2l_12t2a, s2l_12t2b, s2l_12tr, s2l_12_d, s2l_12_e, s2l_12_a1, s2l_12_b1, s2l_12_a2, s2l_12_b2, s2l_12_g)); \
    I(b, gnd) <+ s2_hg * (`RATIONAL_CURRENT(2 * V(s2h_lag) - V(s2h_lim), s2h_21t1a, s2h_21t1b, s2h_21t2a, s2h_21t2b, s2h_21tr, s2h_21_d, s2h_21_e, s2h_21_a1, s2h_21_b1, s2h_21_a2, s2h_21_b2, s2h_21_g) \
                          + `RATIONAL_CURRENT(V(b, gnd), s2h_22t1a, s2h_22t1b, s2h_22t2a, s2h_22t2b, s2h_22tr, s2h_22_d, s2h_22_e, s2h_22_a1, s2h_22_b1, s2h_22_a2, s2h_22_b2, s2h_22_g)) \
                + (1 - s2_hg) * (`RATIONAL_CURRENT(2 * V(s2l_lag) - V(s2l_lim), s2l_21t1a, s2l_21t1b, s2l_21t2a, s2l_21t2b, s2l_21tr, s2l_21_d, s2l_21_e, s2l_21_a1, s2l_21_b1, s2l_21_a2, s2l_21_b2, s2l_21_g) \
                          + `RATIONAL_CURRENT(V(b, gnd), s2l_22t1a, s2l_22t1b, s2l_22t2a, s2l_22t2b, s2l_22tr, s2l_22_d, s2l_22_e, s2l_22_a1, s2l_22_b1, s2l_22_a2, s2l_22_b2, s2l_22_g));

// BLOCKS ON THEIR OWN

module varsel_switch(a, b, ctl, gnd);
    inout a, b, ctl, gnd;
    electrical a, b, ctl, gnd;
    `COMMON_PARAMETERS
    `SWITCH_DECLARATIONS
    analog begin
        `SWITCH_ANALOG(a, b, ctl, gnd)
    end
endmodule

module varsel_stage1(a, b, mode, gnd);
    inout a, b, mode, gnd;
    electrical a, b, mode, gnd;
    `COMMON_PARAMETERS
    `STAGE1_DECLARATIONS
    analog begin
        `STAGE1_ANALOG(a, b, mode, gnd)
    end
endmodule

module varsel_stage2(a, b, mode, gnd);
    inout a, b, mode, gnd;
    electrical a, b, mode, gnd;
    `COMMON_PARAMETERS
    `STAGE2_DECLARATIONS
    analog begin
        `STAGE2_ANALOG(a, b, mode, gnd)
    end
endmodule

// THE ARM
// The three blocks joined at stage 1's base (in1) and the interstage (c2).
// The supply current and the IREF pin's voltage come from the block benches,
// where the whole bias network runs.

module varsel(ANT, RFOUT, CTL, MODE, VCC, GND, IREF);
    inout ANT, RFOUT, CTL, MODE, VCC, GND, IREF;
    electrical ANT, RFOUT, CTL, MODE, VCC, GND, IREF;
    electrical in1, c2;
    `COMMON_PARAMETERS
    `SWITCH_DECLARATIONS
    `STAGE1_DECLARATIONS
    `STAGE2_DECLARATIONS
    parameter real hg_icc_a = 10e-3 from [0:inf);
    parameter real lg_icc_a = 10e-3 from [0:inf);
    parameter real iref_v = 0.9 from (0:inf);          // IREF pin at 100 uA
    parameter real leak_ohm = 1e6 from (0:inf);        // DC path of every RF node
    parameter real vcc_min_v = 1.5;                    // supply current fades below this
    parameter real vcc_width_v = 0.05 from (0:inf);
    real hg, on;

    analog begin
        `SWITCH_ANALOG(ANT, in1, CTL, GND)
        `STAGE1_ANALOG(in1, c2, MODE, GND)
        `STAGE2_ANALOG(c2, RFOUT, MODE, GND)

        I(ANT, GND) <+ V(ANT, GND) / leak_ohm;
        I(in1, GND) <+ V(in1, GND) / leak_ohm;
        I(c2, GND) <+ V(c2, GND) / leak_ohm;
        I(RFOUT, GND) <+ V(RFOUT, GND) / leak_ohm;

        // SUPPLY AND REFERENCE
        hg = `WEIGHT(V(MODE, GND));
        on = 0.5 * (1 + tanh((V(VCC, GND) - vcc_min_v) / vcc_width_v));
        I(VCC, GND) <+ on * (hg * hg_icc_a + (1 - hg) * lg_icc_a);
        I(IREF, GND) <+ 100e-6 * V(IREF, GND) / iref_v;
    end
endmodule
