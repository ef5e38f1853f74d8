// Analog front end, behavioural model

`include "constants.vams"
`include "disciplines.vams"

// Smooth logic level and code weights keep the model continuous in time
`define LEVEL(v, threshold) (0.5 * (1.0 + tanh(((v) - (threshold)) / vlogic)))
`define HAT(code, k) max(0.0, 1.0 - abs((code) - (k)))

module frontend_analog(RFIN, LOIP, LOIN, LOQP, LOQN, IBIAS, EN, LNAON, LNALIN, TESTON, ITEST, C0, C1, C2, C3,
                       IFIP, IFIN, IFQP, IFQN, VDDLNA, VDDSTEER, VDDBAL, VDDMIX, VDDTIA, VDDBIAS, VSS);
    inout RFIN, LOIP, LOIN, LOQP, LOQN, IBIAS, EN, LNAON, LNALIN, TESTON, ITEST, C0, C1, C2, C3;
    inout IFIP, IFIN, IFQP, IFQN, VDDLNA, VDDSTEER, VDDBAL, VDDMIX, VDDTIA, VDDBIAS, VSS;
    electrical RFIN, LOIP, LOIN, LOQP, LOQN, IBIAS, EN, LNAON, LNALIN, TESTON, ITEST, C0, C1, C2, C3;
    electrical IFIP, IFIN, IFQP, IFQN, VDDLNA, VDDSTEER, VDDBAL, VDDMIX, VDDTIA, VDDBIAS, VSS;

    // differential virtual ground and amplifier output of each channel, and the states of the RF tanks
    electrical xi, xq, oi, oq, tank1, tank1_b, tank2, tank2_b;

    // pins
    parameter real vlogic = 0.02 from (0:inf);
    parameter real rin = 50 from (0:inf);
    parameter real ribias = 50k from (0:inf);
    parameter real ritest = 50k from (0:inf);

    // RF path: pin voltage to mixer difference current, compressed at the pin as v (1 + (v / vx)^2)^(-px / 2):
    // its cubic term px v^3 / (2 vx^2) sets the IIP3, px how fast the gain falls through compression
    parameter real gm_rf = 0.05 from (0:inf);
    parameter real vx_rf = 0.03 from (0:inf);
    parameter real px_rf = 1 from (0:inf);

    // The LNA's and balun's tuned loads keep the compression's products near 3 LO, which the LO's third harmonic
    // would fold onto the IF, out of the mixer. Two second-order band-passes, unity at f_tank, stand for them.
    parameter real f_tank = 1575.42M from (0:inf);
    parameter real q_tank = 4 from (0:inf);

    // RF path with LNALIN high, two thirds of M1's current steered to VDDSTEER
    parameter real gm_rf_lin = 0.016 from (0:inf);
    parameter real vx_rf_lin = 0.1 from (0:inf);
    parameter real px_rf_lin = 1 from (0:inf);

    // switching: LO differential voltage over which a switch pair commutates
    parameter real vlo = 0.05 from (0:inf);

    // commutated gm-node capacitance as a resistor at the virtual ground, active mode only
    parameter real rcom = 5k from (0:inf);

    // shunt at the virtual ground with a static LO: the gm nodes' output conductance through the switches
    parameter real g_shunt = 250u from [0:inf);

    // feedback network per code, per side
    parameter real rf0 = 842, rf1 = 889, rf2 = 941, rf3 = 1000, rf4 = 1067, rf5 = 1143, rf6 = 1231, rf7 = 1333;
    parameter real rf8 = 1455, rf9 = 1600, rf10 = 1778, rf11 = 2000, rf12 = 2286, rf13 = 2667, rf14 = 3200, rf15 = 4000;
    parameter real cf0 = 19p, cf1 = 18p, cf2 = 17p, cf3 = 16p, cf4 = 15p, cf5 = 14p, cf6 = 13p, cf7 = 12p;
    parameter real cf8 = 11p, cf9 = 10p, cf10 = 9p, cf11 = 8p, cf12 = 7p, cf13 = 6p, cf14 = 5p, cf15 = 4p;

    // amplifier with its code's feedback load: gain and one pole per code
    parameter real av0 = 40, av1 = 41, av2 = 42, av3 = 43, av4 = 44, av5 = 46, av6 = 48, av7 = 50;
    parameter real av8 = 52, av9 = 54, av10 = 57, av11 = 60, av12 = 63, av13 = 67, av14 = 72, av15 = 77;
    parameter real fa0 = 6M, fa1 = 6M, fa2 = 6M, fa3 = 6M, fa4 = 6M, fa5 = 6M, fa6 = 6M, fa7 = 6M;
    parameter real fa8 = 6M, fa9 = 6M, fa10 = 6M, fa11 = 6M, fa12 = 6M, fa13 = 6M, fa14 = 6M, fa15 = 6M;

    // output swing and common mode
    parameter real vsat = 0.8 from (0:inf);
    parameter real vcm_out = 0.6;
    parameter real rout = 1 from (0:inf);

    // test injector: difference current per tester current, about the 10 uA mid level
    parameter real k_inj = 1.0;
    parameter real itest_mid = 10u;

    // noise: RF noise factor up to the mixer output, source-referred RF transfer, amplifier current noise
    parameter real f_rf = 1.5 from [1:inf);
    parameter real hrf = 0.025 from [0:inf);
    parameter real f_rf_lin = 4 from [1:inf);
    parameter real hrf_lin = 0.008 from [0:inf);
    parameter real rsource = 50 from (0:inf);
    parameter real in_amp = 0 from [0:inf);

    // supply current per pin: active, test, power-down, and the LNA's two pins with LNALIN high
    parameter real idd_lna_on = 0, idd_lna_lin = 0, idd_lna_test = 0, idd_lna_off = 0;
    parameter real idd_steer_on = 0, idd_steer_lin = 0, idd_steer_test = 0, idd_steer_off = 0;
    parameter real idd_bal_on = 0, idd_bal_test = 0, idd_bal_off = 0;
    parameter real idd_mix_on = 0, idd_mix_test = 0, idd_mix_off = 0;
    parameter real idd_tia_on = 0, idd_tia_test = 0, idd_tia_off = 0;
    parameter real idd_bias_on = 0, idd_bias_test = 0, idd_bias_off = 0;

    // value of a 16-entry table at a code, linear between codes
    analog function real table16;
        input code, v0, v1, v2, v3, v4, v5, v6, v7, v8, v9, v10, v11, v12, v13, v14, v15;
        real code, v0, v1, v2, v3, v4, v5, v6, v7, v8, v9, v10, v11, v12, v13, v14, v15;
        begin
            table16 = v0 * `HAT(code, 0) + v1 * `HAT(code, 1) + v2 * `HAT(code, 2) + v3 * `HAT(code, 3)
                    + v4 * `HAT(code, 4) + v5 * `HAT(code, 5) + v6 * `HAT(code, 6) + v7 * `HAT(code, 7)
                    + v8 * `HAT(code, 8) + v9 * `HAT(code, 9) + v10 * `HAT(code, 10) + v11 * `HAT(code, 11)
                    + v12 * `HAT(code, 12) + v13 * `HAT(code, 13) + v14 * `HAT(code, 14) + v15 * `HAT(code, 15);
        end
    endfunction

    real threshold, enable, active, linear, testing, code, gf, cf, gain, pole, lo_i, lo_q, rf_pin, i_mix_i, i_mix_q;
    real gm_mode, vx_mode, px_mode, f_mode, hrf_mode, i_test, g_total, vo_i, vo_q, folded, fold_noise, resistor_noise, vcm;

    analog begin
        // mode and code from the logic pins
        threshold = V(VDDBIAS, VSS) / 2;
        enable = `LEVEL(V(EN, VSS), threshold);
        active = enable * `LEVEL(V(LNAON, VSS), threshold);
        linear = `LEVEL(V(LNALIN, VSS), threshold);
        testing = enable * `LEVEL(V(TESTON, VSS), threshold);
        code = `LEVEL(V(C0, VSS), threshold) + 2 * `LEVEL(V(C1, VSS), threshold)
             + 4 * `LEVEL(V(C2, VSS), threshold) + 8 * `LEVEL(V(C3, VSS), threshold);
        gf = table16(code, 1 / rf0, 1 / rf1, 1 / rf2, 1 / rf3, 1 / rf4, 1 / rf5, 1 / rf6, 1 / rf7,
                     1 / rf8, 1 / rf9, 1 / rf10, 1 / rf11, 1 / rf12, 1 / rf13, 1 / rf14, 1 / rf15);
        cf = table16(code, cf0, cf1, cf2, cf3, cf4, cf5, cf6, cf7, cf8, cf9, cf10, cf11, cf12, cf13, cf14, cf15);
        gain = table16(code, av0, av1, av2, av3, av4, av5, av6, av7, av8, av9, av10, av11, av12, av13, av14, av15);
        pole = table16(code, fa0, fa1, fa2, fa3, fa4, fa5, fa6, fa7, fa8, fa9, fa10, fa11, fa12, fa13, fa14, fa15);

        // pins that only sink current
        I(RFIN, VSS) <+ V(RFIN, VSS) / rin;
        I(IBIAS, VSS) <+ V(IBIAS, VSS) / ribias;
        I(ITEST, VSS) <+ V(ITEST, VSS) / ritest;

        // RF parameters of the LNA mode
        gm_mode = gm_rf + linear * (gm_rf_lin - gm_rf);
        vx_mode = vx_rf + linear * (vx_rf_lin - vx_rf);
        px_mode = px_rf + linear * (px_rf_lin - px_rf);
        f_mode = f_rf + linear * (f_rf_lin - f_rf);
        hrf_mode = hrf + linear * (hrf_lin - hrf);

        // front-end transconductance with compression, commutated by the LO
        rf_pin = V(RFIN, VSS) * pow(1 + pow(V(RFIN, VSS) / vx_mode, 2), -px_mode / 2);
        I(tank1) <+ ddt(V(tank1)) / (`M_TWO_PI * f_tank) - (rf_pin - V(tank1)) / q_tank + V(tank1_b);
        I(tank1_b) <+ ddt(V(tank1_b)) / (`M_TWO_PI * f_tank) - V(tank1);
        I(tank2) <+ ddt(V(tank2)) / (`M_TWO_PI * f_tank) - (V(tank1) - V(tank2)) / q_tank + V(tank2_b);
        I(tank2_b) <+ ddt(V(tank2_b)) / (`M_TWO_PI * f_tank) - V(tank2);
        lo_i = tanh(V(LOIP, LOIN) / vlo);
        lo_q = tanh(V(LOQP, LOQN) / vlo);
        i_mix_i = active * gm_mode * V(tank2) * lo_i;
        i_mix_q = active * gm_mode * V(tank2) * lo_q;

        // tester current into both channels
        i_test = testing * k_inj * (V(ITEST, VSS) / ritest - itest_mid);

        // virtual ground: input current against the shunt and the feedback network
        g_total = g_shunt + active / rcom;
        vo_i = vsat * tanh(V(oi) / vsat);
        vo_q = vsat * tanh(V(oq) / vsat);
        I(xi) <+ -(i_mix_i + i_test) + g_total * V(xi) + gf * (V(xi) + vo_i) + cf * ddt(V(xi) + vo_i);
        I(xq) <+ -(i_mix_q + i_test) + g_total * V(xq) + gf * (V(xq) + vo_q) + cf * ddt(V(xq) + vo_q);

        // amplifier: vo = a x / (1 + s / (2 pi fa)), with each input fed back from the opposite output
        I(oi) <+ V(oi) - gain * enable * V(xi) + ddt(V(oi)) / (`M_TWO_PI * pole);
        I(oq) <+ V(oq) - gain * enable * V(xq) + ddt(V(oq)) / (`M_TWO_PI * pole);

        // noise at the virtual ground, as difference current: RF excess folded from the odd LO harmonics
        // (pi^2/8) and carried to both sidebands, the commutation and feedback resistors, the amplifier
        folded = 1 + `M_PI * `M_PI / 8 * (f_mode - 1);
        fold_noise = active * (folded - 1) * 2 * pow(2 / `M_PI, 2) * 4 * `P_K * 290 * rsource * hrf_mode * hrf_mode;
        resistor_noise = 2 * 4 * `P_K * $temperature * (gf + active / rcom);
        I(xi) <+ white_noise(fold_noise + resistor_noise + enable * in_amp * in_amp, "frontend");
        I(xq) <+ white_noise(fold_noise + resistor_noise + enable * in_amp * in_amp, "frontend");

        // outputs; the core crosses the Q outputs
        vcm = enable * vcm_out;
        I(IFIP, VSS) <+ (V(IFIP, VSS) - vcm - vo_i / 2) / rout;
        I(IFIN, VSS) <+ (V(IFIN, VSS) - vcm + vo_i / 2) / rout;
        I(IFQP, VSS) <+ (V(IFQP, VSS) - vcm + vo_q / 2) / rout;
        I(IFQN, VSS) <+ (V(IFQN, VSS) - vcm - vo_q / 2) / rout;

        // supply current per pin and mode; the LNA's current divides between its pins by the LNALIN level
        I(VDDLNA, VSS) <+ active * (idd_lna_on + linear * (idd_lna_lin - idd_lna_on)) + testing * idd_lna_test
                        + (1 - enable) * idd_lna_off;
        I(VDDSTEER, VSS) <+ active * (idd_steer_on + linear * (idd_steer_lin - idd_steer_on))
                          + testing * idd_steer_test + (1 - enable) * idd_steer_off;
        I(VDDBAL, VSS) <+ active * idd_bal_on + testing * idd_bal_test + (1 - enable) * idd_bal_off;
        I(VDDMIX, VSS) <+ active * idd_mix_on + testing * idd_mix_test + (1 - enable) * idd_mix_off;
        I(VDDTIA, VSS) <+ active * idd_tia_on + testing * idd_tia_test + (1 - enable) * idd_tia_off;
        I(VDDBIAS, VSS) <+ active * idd_bias_on + testing * idd_bias_test + (1 - enable) * idd_bias_off;
    end
endmodule
