// apd_lna core, behavioural
`include "constants.vams"
`include "disciplines.vams"

module lna_core_va(gp, gn, srcp, srcn, tail, cp, cn, dp, dn, imain, iaux, vcas, vss);
    inout gp, gn, srcp, srcn, tail, cp, cn, dp, dn, imain, iaux, vcas, vss;
    electrical gp, gn, srcp, srcn, tail, cp, cn, dp, dn, imain, iaux, vcas, vss;
    electrical auxs;

    // main pair M1
    parameter real m1_is = 20e-3 from (0:inf);
    parameter real m1_vt = 0.45;
    parameter real m1_n = 1.3 from (0:inf);
    parameter real m1_gamma = 0.0;
    parameter real m1_theta1 = 0.0 from [0:inf);
    parameter real m1_theta2 = 0.0 from [0:inf);
    parameter real m1_sigma = 0.0;
    parameter real m1_lambda = 0.0;
    parameter real m1_kappa = 1.0 from (0:inf);
    parameter real m1_vclm = 1e9 from (0:inf);

    // cascodes M3
    parameter real m3_is = 80e-3 from (0:inf);
    parameter real m3_vt = 0.35;
    parameter real m3_n = 1.3 from (0:inf);
    parameter real m3_gamma = 0.0;
    parameter real m3_theta1 = 0.0 from [0:inf);
    parameter real m3_theta2 = 0.0 from [0:inf);
    parameter real m3_sigma = 0.0;
    parameter real m3_lambda = 0.0;
    parameter real m3_kappa = 1.0 from (0:inf);
    parameter real m3_vclm = 1e9 from (0:inf);

    // auxiliary pair M2
    parameter real m2_is = 8e-3 from (0:inf);
    parameter real m2_vt = 0.35;
    parameter real m2_n = 1.3 from (0:inf);
    parameter real m2_gamma = 0.0;
    parameter real m2_theta1 = 0.0 from [0:inf);
    parameter real m2_theta2 = 0.0 from [0:inf);
    parameter real m2_sigma = 0.0;
    parameter real m2_lambda = 0.0;
    parameter real m2_kappa = 1.0 from (0:inf);
    parameter real m2_vclm = 1e9 from (0:inf);

    // main tail mirror, reference and output share one law
    parameter real mm_is_ref = 0.5e-3 from (0:inf);
    parameter real mm_is_out = 20e-3 from (0:inf);
    parameter real mm_vt = 0.45;
    parameter real mm_n = 1.3 from (0:inf);
    parameter real mm_gamma = 0.0;
    parameter real mm_theta1 = 0.0 from [0:inf);
    parameter real mm_theta2 = 0.0 from [0:inf);
    parameter real mm_sigma = 0.0;
    parameter real mm_lambda = 0.0;
    parameter real mm_kappa = 1.0 from (0:inf);
    parameter real mm_vclm = 1e9 from (0:inf);

    // auxiliary tail mirror
    parameter real am_is_ref = 2e-3 from (0:inf);
    parameter real am_is_out = 8e-3 from (0:inf);
    parameter real am_vt = 0.45;
    parameter real am_n = 1.3 from (0:inf);
    parameter real am_gamma = 0.0;
    parameter real am_theta1 = 0.0 from [0:inf);
    parameter real am_theta2 = 0.0 from [0:inf);
    parameter real am_sigma = 0.0;
    parameter real am_lambda = 0.0;
    parameter real am_kappa = 1.0 from (0:inf);
    parameter real am_vclm = 1e9 from (0:inf);

    // cascode drain charge beyond the matrix, for M3 near triode
    parameter real m3_q_alpha = 0.5;
    parameter real m3_q_bias = 0.0;
    parameter real m3_q_knee = -0.5;
    parameter real m3_q_width = 0.05 from (0:inf);
    parameter real m3_q_drain_slope = 0.0, m3_q_drain_step = 0.0;
    parameter real m3_q_gate_slope = 0.0, m3_q_gate_step = 0.0;
    parameter real m3_q_source_slope = 0.0, m3_q_source_step = 0.0;

    // capacitance matrix at the bias: charge on the first node per volt on the second
    parameter real c_gp_gp = 0.0, c_gp_gn = 0.0, c_gp_srcp = 0.0, c_gp_cp = 0.0;
    parameter real c_gn_gn = 0.0, c_gn_gp = 0.0, c_gn_srcn = 0.0, c_gn_cn = 0.0;
    parameter real c_srcp_srcp = 0.0, c_srcp_gp = 0.0, c_srcp_srcn = 0.0, c_srcp_cp = 0.0, c_srcp_cn = 0.0;
    parameter real c_srcn_srcn = 0.0, c_srcn_gn = 0.0, c_srcn_srcp = 0.0, c_srcn_cn = 0.0, c_srcn_cp = 0.0;
    parameter real c_cp_cp = 0.0, c_cp_gp = 0.0, c_cp_srcp = 0.0, c_cp_srcn = 0.0, c_cp_cn = 0.0, c_cp_dp = 0.0, c_cp_vcas = 0.0, c_cp_auxs = 0.0;
    parameter real c_cn_cn = 0.0, c_cn_gn = 0.0, c_cn_srcn = 0.0, c_cn_srcp = 0.0, c_cn_cp = 0.0, c_cn_dn = 0.0, c_cn_vcas = 0.0, c_cn_auxs = 0.0;
    parameter real c_dp_dp = 0.0, c_dp_cp = 0.0, c_dp_dn = 0.0, c_dp_vcas = 0.0, c_dp_auxs = 0.0;
    parameter real c_dn_dn = 0.0, c_dn_cn = 0.0, c_dn_dp = 0.0, c_dn_vcas = 0.0, c_dn_auxs = 0.0;
    parameter real c_tail_tail = 0.0, c_tail_imain = 0.0;
    parameter real c_imain_imain = 0.0, c_imain_tail = 0.0;
    parameter real c_iaux_iaux = 0.0, c_iaux_auxs = 0.0;
    parameter real c_vcas_vcas = 0.0, c_vcas_cp = 0.0, c_vcas_cn = 0.0, c_vcas_dp = 0.0, c_vcas_dn = 0.0;
    parameter real c_auxs_auxs = 0.0, c_auxs_cp = 0.0, c_auxs_cn = 0.0, c_auxs_dp = 0.0, c_auxs_dn = 0.0, c_auxs_iaux = 0.0;

    // EKV law taken from the source, with a linear body effect, DIBL,
    // channel-length modulation and mobility loss; vss is the body. kappa
    // stretches the drain voltage at which the reverse current dies out, and
    // the modulation grows as the log of VDS over vclm (linear when vclm is large).
    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 40.0)
                softplus = x;
            else
                softplus = ln(1.0 + exp(x));
        end
    endfunction

    analog function real forward_current;
        input vg, vd, vs, is, vt, n, gamma, theta1, theta2, sigma, lambda, kappa, vclm, ut;
        real vg, vd, vs, is, vt, n, gamma, theta1, theta2, sigma, lambda, kappa, vclm, ut;
        real vds, vp, forward, reverse, overdrive;
        begin
            vds = vd - vs;
            vp = (vg - vs - vt - gamma * vs + sigma * vds) / n;
            forward = softplus(vp / (2.0 * ut));
            reverse = softplus((vp - vds / kappa) / (2.0 * ut));
            overdrive = 2.0 * ut * forward;
            forward_current = is * (forward * forward - reverse * reverse)
                * (1.0 + lambda * vclm * ln(1.0 + vds / vclm))
                / (1.0 + theta1 * overdrive + theta2 * overdrive * overdrive);
        end
    endfunction

    // Swap drain and source when reversed, so CLM and DIBL act on |vds|.
    analog function real drain_current;
        input vg, vd, vs, is, vt, n, gamma, theta1, theta2, sigma, lambda, kappa, vclm, ut;
        real vg, vd, vs, is, vt, n, gamma, theta1, theta2, sigma, lambda, kappa, vclm, ut;
        begin
            if (vd >= vs)
                drain_current = forward_current(vg, vd, vs, is, vt, n, gamma, theta1, theta2, sigma, lambda, kappa, vclm, ut);
            else
                drain_current = -forward_current(vg, vs, vd, is, vt, n, gamma, theta1, theta2, sigma, lambda, kappa, vclm, ut);
        end
    endfunction

    // Charge of slope * x + step * (s(x) - s(0)) farads, with s a logistic step
    // that rises below the knee, so the matrix alone holds at the bias.
    analog function real drain_charge;
        input x, knee, width, slope, step;
        real x, knee, width, slope, step;
        real at_bias;
        begin
            at_bias = 1.0 / (1.0 + exp(-knee / width));
            drain_charge = slope * x * x / 2.0 + step * (x - width * softplus((x - knee) / width)
                + width * softplus(-knee / width) - at_bias * x);
        end
    endfunction

    real ut, xp, xn;

    analog begin
        ut = $vt;

        // main pair
        I(cp, srcp) <+ drain_current(V(gp, vss), V(cp, vss), V(srcp, vss),
            m1_is, m1_vt, m1_n, m1_gamma, m1_theta1, m1_theta2, m1_sigma, m1_lambda, m1_kappa, m1_vclm, ut);
        I(cn, srcn) <+ drain_current(V(gn, vss), V(cn, vss), V(srcn, vss),
            m1_is, m1_vt, m1_n, m1_gamma, m1_theta1, m1_theta2, m1_sigma, m1_lambda, m1_kappa, m1_vclm, ut);

        // cascodes
        I(dp, cp) <+ drain_current(V(vcas, vss), V(dp, vss), V(cp, vss),
            m3_is, m3_vt, m3_n, m3_gamma, m3_theta1, m3_theta2, m3_sigma, m3_lambda, m3_kappa, m3_vclm, ut);
        I(dn, cn) <+ drain_current(V(vcas, vss), V(dn, vss), V(cn, vss),
            m3_is, m3_vt, m3_n, m3_gamma, m3_theta1, m3_theta2, m3_sigma, m3_lambda, m3_kappa, m3_vclm, ut);

        // auxiliary pair, gate on its own side's cascode node
        I(dp, auxs) <+ drain_current(V(cp, vss), V(dp, vss), V(auxs, vss),
            m2_is, m2_vt, m2_n, m2_gamma, m2_theta1, m2_theta2, m2_sigma, m2_lambda, m2_kappa, m2_vclm, ut);
        I(dn, auxs) <+ drain_current(V(cn, vss), V(dn, vss), V(auxs, vss),
            m2_is, m2_vt, m2_n, m2_gamma, m2_theta1, m2_theta2, m2_sigma, m2_lambda, m2_kappa, m2_vclm, ut);

        // tail mirrors
        I(imain, vss) <+ drain_current(V(imain, vss), V(imain, vss), 0.0,
            mm_is_ref, mm_vt, mm_n, mm_gamma, mm_theta1, mm_theta2, mm_sigma, mm_lambda, mm_kappa, mm_vclm, ut);
        I(tail, vss) <+ drain_current(V(imain, vss), V(tail, vss), 0.0,
            mm_is_out, mm_vt, mm_n, mm_gamma, mm_theta1, mm_theta2, mm_sigma, mm_lambda, mm_kappa, mm_vclm, ut);
        I(iaux, vss) <+ drain_current(V(iaux, vss), V(iaux, vss), 0.0,
            am_is_ref, am_vt, am_n, am_gamma, am_theta1, am_theta2, am_sigma, am_lambda, am_kappa, am_vclm, ut);
        I(auxs, vss) <+ drain_current(V(iaux, vss), V(auxs, vss), 0.0,
            am_is_out, am_vt, am_n, am_gamma, am_theta1, am_theta2, am_sigma, am_lambda, am_kappa, am_vclm, ut);

        // cascode drain charge, on the drain, the cascode gate and the cascode node
        xp = V(dp, vss) - m3_q_alpha * V(cp, vss) - (1.0 - m3_q_alpha) * V(vcas, vss) - m3_q_bias;
        xn = V(dn, vss) - m3_q_alpha * V(cn, vss) - (1.0 - m3_q_alpha) * V(vcas, vss) - m3_q_bias;
        I(dp, vss) <+ ddt(drain_charge(xp, m3_q_knee, m3_q_width, m3_q_drain_slope, m3_q_drain_step));
        I(dn, vss) <+ ddt(drain_charge(xn, m3_q_knee, m3_q_width, m3_q_drain_slope, m3_q_drain_step));
        I(cp, vss) <+ ddt(drain_charge(xp, m3_q_knee, m3_q_width, m3_q_source_slope, m3_q_source_step));
        I(cn, vss) <+ ddt(drain_charge(xn, m3_q_knee, m3_q_width, m3_q_source_slope, m3_q_source_step));
        I(vcas, vss) <+ ddt(drain_charge(xp, m3_q_knee, m3_q_width, m3_q_gate_slope, m3_q_gate_step)
            + drain_charge(xn, m3_q_knee, m3_q_width, m3_q_gate_slope, m3_q_gate_step));

        // capacitances, a linear charge on each node
        I(gp, vss) <+ ddt(c_gp_gp * V(gp, vss) + c_gp_gn * V(gn, vss) + c_gp_srcp * V(srcp, vss) +
            c_gp_cp * V(cp, vss));
        I(gn, vss) <+ ddt(c_gn_gn * V(gn, vss) + c_gn_gp * V(gp, vss) + c_gn_srcn * V(srcn, vss) +
            c_gn_cn * V(cn, vss));
        I(srcp, vss) <+ ddt(c_srcp_srcp * V(srcp, vss) + c_srcp_gp * V(gp, vss) +
            c_srcp_srcn * V(srcn, vss) + c_srcp_cp * V(cp, vss) + c_srcp_cn * V(cn, vss));
        I(srcn, vss) <+ ddt(c_srcn_srcn * V(srcn, vss) + c_srcn_gn * V(gn, vss) +
            c_srcn_srcp * V(srcp, vss) + c_srcn_cn * V(cn, vss) + c_srcn_cp * V(cp, vss));
        I(cp, vss) <+ ddt(c_cp_cp * V(cp, vss) + c_cp_gp * V(gp, vss) + c_cp_srcp * V(srcp, vss) +
            c_cp_srcn * V(srcn, vss) + c_cp_cn * V(cn, vss) + c_cp_dp * V(dp, vss) +
            c_cp_vcas * V(vcas, vss) + c_cp_auxs * V(auxs, vss));
        I(cn, vss) <+ ddt(c_cn_cn * V(cn, vss) + c_cn_gn * V(gn, vss) + c_cn_srcn * V(srcn, vss) +
            c_cn_srcp * V(srcp, vss) + c_cn_cp * V(cp, vss) + c_cn_dn * V(dn, vss) +
            c_cn_vcas * V(vcas, vss) + c_cn_auxs * V(auxs, vss));
        I(dp, vss) <+ ddt(c_dp_dp * V(dp, vss) + c_dp_cp * V(cp, vss) + c_dp_dn * V(dn, vss) +
            c_dp_vcas * V(vcas, vss) + c_dp_auxs * V(auxs, vss));
        I(dn, vss) <+ ddt(c_dn_dn * V(dn, vss) + c_dn_cn * V(cn, vss) + c_dn_dp * V(dp, vss) +
            c_dn_vcas * V(vcas, vss) + c_dn_auxs * V(auxs, vss));
        I(tail, vss) <+ ddt(c_tail_tail * V(tail, vss) + c_tail_imain * V(imain, vss));
        I(imain, vss) <+ ddt(c_imain_imain * V(imain, vss) + c_imain_tail * V(tail, vss));
        I(iaux, vss) <+ ddt(c_iaux_iaux * V(iaux, vss) + c_iaux_auxs * V(auxs, vss));
        I(vcas, vss) <+ ddt(c_vcas_vcas * V(vcas, vss) + c_vcas_cp * V(cp, vss) +
            c_vcas_cn * V(cn, vss) + c_vcas_dp * V(dp, vss) + c_vcas_dn * V(dn, vss));
        I(auxs, vss) <+ ddt(c_auxs_auxs * V(auxs, vss) + c_auxs_cp * V(cp, vss) +
            c_auxs_cn * V(cn, vss) + c_auxs_dp * V(dp, vss) + c_auxs_dn * V(dn, vss) +
            c_auxs_iaux * V(iaux, vss));
    end
endmodule
