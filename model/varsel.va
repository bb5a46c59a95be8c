// Behavioural model of the VARSEL receive arm, fitted at 60 GHz in each state.

`include "constants.vams"
`include "disciplines.vams"

module varsel(ANT, RFOUT, CTL, MODE, VCC, GND, IREF);
    inout ANT, RFOUT, CTL, MODE, VCC, GND, IREF;
    electrical ANT, RFOUT, CTL, MODE, VCC, GND, IREF;
    electrical in_l, in_c, drive, tank1, coil1, tank2, coil2, lag, thev, out_l, out_c;

    // REFERENCE CONDITIONS
    parameter real freq_hz = 60e9 from (0:inf);         // frequency of the fit
    parameter real z0_ohm = 50 from (0:inf);            // source of NF and P1dB
    parameter real logic_threshold_v = 0.6;             // CTL and MODE
    parameter real logic_width_v = 0.05 from (0:inf);
    parameter real vcc_min_v = 1.5;                     // gain fades below this supply
    parameter real vcc_width_v = 0.05 from (0:inf);

    // HIGH GAIN, MODE HIGH
    parameter real hg_gain_db = 20;                     // S21
    parameter real hg_phase_deg = 0;                    // S21
    parameter real hg_nf_db = 5 from [0:inf);
    parameter real hg_p1db_dbm = -20;                   // input
    parameter real hg_rin_ohm = 50 from (0:inf);        // input, series R-L-C to GND
    parameter real hg_lin_h = 1e-15 from (0:inf);
    parameter real hg_cin_f = 1e-9 from (0:inf);
    parameter real hg_rout_ohm = 50 from (0:inf);       // output, series R-L-C from the source
    parameter real hg_lout_h = 1e-15 from (0:inf);
    parameter real hg_cout_f = 1e-9 from (0:inf);
    parameter real hg_icc_a = 10e-3 from [0:inf);       // supply
    parameter real hg_tank1_hz = 65e9 from (0:inf);       // S21 shape, two tanks
    parameter real hg_tank1_q = 0.5 from (0:inf);
    parameter real hg_tank2_hz = 65e9 from (0:inf);
    parameter real hg_tank2_q = 0.5 from (0:inf);

    // LOW GAIN, MODE LOW
    parameter real lg_gain_db = 9;
    parameter real lg_phase_deg = 0;
    parameter real lg_nf_db = 6 from [0:inf);
    parameter real lg_p1db_dbm = -12;
    parameter real lg_rin_ohm = 50 from (0:inf);
    parameter real lg_lin_h = 1e-15 from (0:inf);
    parameter real lg_cin_f = 1e-9 from (0:inf);
    parameter real lg_rout_ohm = 50 from (0:inf);
    parameter real lg_lout_h = 1e-15 from (0:inf);
    parameter real lg_cout_f = 1e-9 from (0:inf);
    parameter real lg_icc_a = 10e-3 from [0:inf);
    parameter real lg_tank1_hz = 65e9 from (0:inf);
    parameter real lg_tank1_q = 0.5 from (0:inf);
    parameter real lg_tank2_hz = 65e9 from (0:inf);
    parameter real lg_tank2_q = 0.5 from (0:inf);

    // TRANSMIT, CTL HIGH, HIGH-GAIN BIAS
    parameter real tx_gain_db = -20;
    parameter real tx_phase_deg = 0;
    parameter real tx_rin_ohm = 5 from (0:inf);
    parameter real tx_lin_h = 1e-15 from (0:inf);
    parameter real tx_cin_f = 1e-9 from (0:inf);
    parameter real tx_rout_ohm = 50 from (0:inf);
    parameter real tx_lout_h = 1e-15 from (0:inf);
    parameter real tx_cout_f = 1e-9 from (0:inf);
    parameter real tx_tank1_hz = 65e9 from (0:inf);
    parameter real tx_tank1_q = 0.5 from (0:inf);
    parameter real tx_tank2_hz = 65e9 from (0:inf);
    parameter real tx_tank2_q = 0.5 from (0:inf);

    // BIAS REFERENCE
    parameter real iref_v = 0.9 from (0:inf);           // IREF pin at 100 uA
    parameter real leak_ohm = 1e6 from (0:inf);         // DC path of ANT and RFOUT

    localparam real kt0 = 1.380649e-23 * 290;

    real omega, hg, lg, tx, on;
    real rin, lin, cin, rout, lout, cout, f1, q1, f2, q2;
    real theta_hg, theta_lg, theta_tx, sign_hg, sign_lg, sign_tx, av, tau, vsat, nf, icc;

    // FIXED PARTS OF S21 AT freq_hz
    // S21 = Av H1 H2 (1 + S11) z0/(z0 + Zout), with 1 + S11 = 2 Zin/(z0 + Zin):
    // each state's open-circuit gain Av takes out its tanks and port factors.
    // These functions read parameters alone, so that the simulator sees the
    // derived values as constants.

    analog function real port_in_gain;                  // |1 + S11|
        input r, l, c, w, z0;
        real r, l, c, w, z0, x;
        begin
            x = w * l - 1 / (w * c);
            port_in_gain = 2 * sqrt((r * r + x * x) / ((z0 + r) * (z0 + r) + x * x));
        end
    endfunction

    analog function real port_in_phase;
        input r, l, c, w, z0;
        real r, l, c, w, z0, x;
        begin
            x = w * l - 1 / (w * c);
            port_in_phase = atan2(x, r) - atan2(x, z0 + r);
        end
    endfunction

    analog function real port_out_gain;                 // |z0/(z0 + Zout)|
        input r, l, c, w, z0;
        real r, l, c, w, z0, x;
        begin
            x = w * l - 1 / (w * c);
            port_out_gain = z0 / sqrt((z0 + r) * (z0 + r) + x * x);
        end
    endfunction

    analog function real port_out_phase;
        input r, l, c, w, z0;
        real r, l, c, w, z0, x;
        begin
            x = w * l - 1 / (w * c);
            port_out_phase = -atan2(x, z0 + r);
        end
    endfunction

    // tank (w_t/q) s / (s^2 + (w_t/q) s + w_t^2) at s = j w
    analog function real tank_gain;
        input f_t, q, w;
        real f_t, q, w, w_t;
        begin
            w_t = `M_TWO_PI * f_t;
            tank_gain = (w * w_t / q) / sqrt(pow(w_t * w_t - w * w, 2) + pow(w * w_t / q, 2));
        end
    endfunction

    analog function real tank_phase;
        input f_t, q, w;
        real f_t, q, w, w_t;
        begin
            w_t = `M_TWO_PI * f_t;
            tank_phase = `M_PI / 2 - atan2(w * w_t / q, w_t * w_t - w * w);
        end
    endfunction

    // phase left for the sign and the all-pass, wrapped to -pi..pi
    analog function real residual_phase;
        input phase_deg, ri, li, ci, ro, lo, co, fa, qa, fb, qb, w, z0;
        real phase_deg, ri, li, ci, ro, lo, co, fa, qa, fb, qb, w, z0, lead;
        begin
            lead = phase_deg * `M_PI / 180 - port_in_phase(ri, li, ci, w, z0)
                   - port_out_phase(ro, lo, co, w, z0) - tank_phase(fa, qa, w) - tank_phase(fb, qb, w);
            residual_phase = lead - `M_TWO_PI * floor((lead + `M_PI) / `M_TWO_PI);
        end
    endfunction

    // |Av| over |S21|
    analog function real source_loss;
        input ri, li, ci, ro, lo, co, fa, qa, fb, qb, w, z0;
        real ri, li, ci, ro, lo, co, fa, qa, fb, qb, w, z0;
        source_loss = port_in_gain(ri, li, ci, w, z0) * port_out_gain(ro, lo, co, w, z0)
                      * tank_gain(fa, qa, w) * tank_gain(fb, qb, w);
    endfunction

    // ANT voltage at the input P1dB from a z0 source, over the tanh's 1 dB drive
    analog function real knee;
        input p1db_dbm, ri, li, ci, w, z0;
        real p1db_dbm, ri, li, ci, w, z0;
        knee = sqrt(8 * z0 * pow(10, (p1db_dbm - 30) / 10)) * 0.5 * port_in_gain(ri, li, ci, w, z0) / 0.712697;
    endfunction

    analog begin
        omega = `M_TWO_PI * freq_hz;

        // STATE WEIGHTS
        tx = 0.5 * (1 + tanh((V(CTL, GND) - logic_threshold_v) / logic_width_v));
        hg = (1 - tx) * 0.5 * (1 + tanh((V(MODE, GND) - logic_threshold_v) / logic_width_v));
        lg = 1 - tx - hg;
        on = 0.5 * (1 + tanh((V(VCC, GND) - vcc_min_v) / vcc_width_v));

        // ELEMENTS
        rin = hg * hg_rin_ohm + lg * lg_rin_ohm + tx * tx_rin_ohm;
        lin = hg * hg_lin_h + lg * lg_lin_h + tx * tx_lin_h;
        cin = hg * hg_cin_f + lg * lg_cin_f + tx * tx_cin_f;
        rout = hg * hg_rout_ohm + lg * lg_rout_ohm + tx * tx_rout_ohm;
        lout = hg * hg_lout_h + lg * lg_lout_h + tx * tx_lout_h;
        cout = hg * hg_cout_f + lg * lg_cout_f + tx * tx_cout_f;
        f1 = hg * hg_tank1_hz + lg * lg_tank1_hz + tx * tx_tank1_hz;
        q1 = hg * hg_tank1_q + lg * lg_tank1_q + tx * tx_tank1_q;
        f2 = hg * hg_tank2_hz + lg * lg_tank2_hz + tx * tx_tank2_hz;
        q2 = hg * hg_tank2_q + lg * lg_tank2_q + tx * tx_tank2_q;
        nf = (hg + tx) * hg_nf_db + lg * lg_nf_db;
        icc = on * ((hg + tx) * hg_icc_a + lg * lg_icc_a);

        // GAIN, PHASE AND KNEE OF EACH STATE
        theta_hg = residual_phase(hg_phase_deg, hg_rin_ohm, hg_lin_h, hg_cin_f, hg_rout_ohm, hg_lout_h, hg_cout_f,
                                  hg_tank1_hz, hg_tank1_q, hg_tank2_hz, hg_tank2_q, omega, z0_ohm);
        theta_lg = residual_phase(lg_phase_deg, lg_rin_ohm, lg_lin_h, lg_cin_f, lg_rout_ohm, lg_lout_h, lg_cout_f,
                                  lg_tank1_hz, lg_tank1_q, lg_tank2_hz, lg_tank2_q, omega, z0_ohm);
        theta_tx = residual_phase(tx_phase_deg, tx_rin_ohm, tx_lin_h, tx_cin_f, tx_rout_ohm, tx_lout_h, tx_cout_f,
                                  tx_tank1_hz, tx_tank1_q, tx_tank2_hz, tx_tank2_q, omega, z0_ohm);
        // A residual phase above zero is met by -1 and an all-pass
        // (1 - s tau)/(1 + s tau), which lags by 2 atan(w tau), 0 to 180 degrees.
        sign_hg = 1;
        sign_lg = 1;
        sign_tx = 1;
        if (theta_hg > 0) begin
            sign_hg = -1;
            theta_hg = theta_hg - `M_PI;
        end
        if (theta_lg > 0) begin
            sign_lg = -1;
            theta_lg = theta_lg - `M_PI;
        end
        if (theta_tx > 0) begin
            sign_tx = -1;
            theta_tx = theta_tx - `M_PI;
        end
        av = on * (hg * sign_hg * pow(10, hg_gain_db / 20)
                   / source_loss(hg_rin_ohm, hg_lin_h, hg_cin_f, hg_rout_ohm, hg_lout_h, hg_cout_f,
                                 hg_tank1_hz, hg_tank1_q, hg_tank2_hz, hg_tank2_q, omega, z0_ohm)
                   + lg * sign_lg * pow(10, lg_gain_db / 20)
                   / source_loss(lg_rin_ohm, lg_lin_h, lg_cin_f, lg_rout_ohm, lg_lout_h, lg_cout_f,
                                 lg_tank1_hz, lg_tank1_q, lg_tank2_hz, lg_tank2_q, omega, z0_ohm)
                   + tx * sign_tx * pow(10, tx_gain_db / 20)
                   / source_loss(tx_rin_ohm, tx_lin_h, tx_cin_f, tx_rout_ohm, tx_lout_h, tx_cout_f,
                                 tx_tank1_hz, tx_tank1_q, tx_tank2_hz, tx_tank2_q, omega, z0_ohm));
        tau = (hg * tan(min(-theta_hg, 0.999 * `M_PI) / 2) + lg * tan(min(-theta_lg, 0.999 * `M_PI) / 2)
               + tx * tan(min(-theta_tx, 0.999 * `M_PI) / 2)) / omega;
        vsat = (hg + tx) * knee(hg_p1db_dbm, hg_rin_ohm, hg_lin_h, hg_cin_f, omega, z0_ohm)
               + lg * knee(lg_p1db_dbm, lg_rin_ohm, lg_lin_h, lg_cin_f, omega, z0_ohm);

        // INPUT
        // Zin as series R-L-C to GND, and the added noise as a current at ANT:
        // from a z0 source, F = 1 + in^2 z0 / (4 k T0)
        I(ANT, in_l) <+ V(ANT, in_l) / rin;
        V(in_l, in_c) <+ lin * ddt(I(in_l, in_c));
        I(in_c, GND) <+ cin * ddt(V(in_c, GND));
        I(ANT, GND) <+ V(ANT, GND) / leak_ohm;
        I(ANT, GND) <+ white_noise(4 * kt0 * (pow(10, nf / 10) - 1) / z0_ohm, "added");

        // LIMITER, TANKS AND ALL-PASS
        // Every internal node is a 1 ohm node. A tank is C = q/w_t in parallel
        // with L = 1/(q w_t), the inductor current held as the voltage of its own node.
        I(drive, GND) <+ V(drive, GND) - vsat * tanh(V(ANT, GND) / vsat);
        I(tank1, GND) <+ V(tank1, GND) - V(drive, GND) + V(coil1, GND)
                         + q1 / (`M_TWO_PI * f1) * ddt(V(tank1, GND));
        I(coil1, GND) <+ ddt(V(coil1, GND)) / (q1 * `M_TWO_PI * f1) - V(tank1, GND);
        I(tank2, GND) <+ V(tank2, GND) - V(tank1, GND) + V(coil2, GND)
                         + q2 / (`M_TWO_PI * f2) * ddt(V(tank2, GND));
        I(coil2, GND) <+ ddt(V(coil2, GND)) / (q2 * `M_TWO_PI * f2) - V(tank2, GND);
        I(lag, GND) <+ V(lag, GND) - V(tank2, GND) + tau * ddt(V(lag, GND));

        // OUTPUT
        // Thevenin source Av (2 lag - tank2) behind Zout as series R-L-C
        V(thev, GND) <+ av * (2 * V(lag, GND) - V(tank2, GND));
        I(thev, out_l) <+ V(thev, out_l) / rout;
        V(out_l, out_c) <+ lout * ddt(I(out_l, out_c));
        I(out_c, RFOUT) <+ cout * ddt(V(out_c, RFOUT));
        I(RFOUT, GND) <+ V(RFOUT, GND) / leak_ohm;

        // SUPPLY AND REFERENCE
        I(VCC, GND) <+ icc;
        I(IREF, GND) <+ 100e-6 * V(IREF, GND) / iref_v;
    end
endmodule
