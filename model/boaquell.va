// Boaquell behavioural model, small-signal about the operating point of each range
`include "constants.vams"
`include "disciplines.vams"

module boaquell(VIN, VSS, VOUT, VREF, IBIAS, EN, RANGE);
    inout VIN, VSS, VOUT, VREF, IBIAS, EN, RANGE;
    electrical VIN, VSS, VOUT, VREF, IBIAS, EN, RANGE;
    electrical fb, ea_i, vb, vg, r1_c1, cc_x, enh_lp;

    // design constants, read from the netlists
    (* type="instance" *) parameter real divider_r_top = 0 from (0:inf);
    (* type="instance" *) parameter real divider_r_bottom = 0 from (0:inf);
    (* type="instance" *) parameter real divider_c_top = 0 from (0:inf);
    (* type="instance" *) parameter real divider_c_bottom = 0 from (0:inf);
    (* type="instance" *) parameter real cout = 0 from (0:inf);
    (* type="instance" *) parameter real cc = 0 from (0:inf);
    (* type="instance" *) parameter real c1 = 0 from (0:inf);
    (* type="instance" *) parameter real r1 = 0 from (0:inf);
    (* type="instance" *) parameter real ibias_r = 0 from (0:inf);

    // error amplifier, VREF - FB to VB
    (* type="instance" *) parameter real ea_gain_fast = 0 from (0:inf);
    (* type="instance" *) parameter real ea_gain_lp = 0 from (0:inf);
    (* type="instance" *) parameter real ea_pole_fast = 0 from (0:inf);
    (* type="instance" *) parameter real ea_pole_lp = 0 from (0:inf);
    (* type="instance" *) parameter real ea_inner_pole_fast = 0 from (0:inf);
    (* type="instance" *) parameter real ea_inner_pole_lp = 0 from (0:inf);
    (* type="instance" *) parameter real ea_cin_fast = 0 from (-inf:inf);
    (* type="instance" *) parameter real ea_cin_lp = 0 from (-inf:inf);
    (* type="instance" *) parameter real casc_r_fast = 0 from (0:inf);
    (* type="instance" *) parameter real casc_r_lp = 0 from (0:inf);
    (* type="instance" *) parameter real casc_c_fast = 0 from (-inf:inf);
    (* type="instance" *) parameter real casc_c_lp = 0 from (-inf:inf);

    // VB node beyond the EA's own output, to VIN and to VSS
    (* type="instance" *) parameter real vb_g_vin_fast = 0 from (-inf:inf);
    (* type="instance" *) parameter real vb_g_vin_lp = 0 from (-inf:inf);
    (* type="instance" *) parameter real vb_c_vin_fast = 0 from (-inf:inf);
    (* type="instance" *) parameter real vb_c_vin_lp = 0 from (-inf:inf);
    (* type="instance" *) parameter real vb_g_vss_fast = 0 from (-inf:inf);
    (* type="instance" *) parameter real vb_g_vss_lp = 0 from (-inf:inf);
    (* type="instance" *) parameter real vb_c_vss_fast = 0 from (-inf:inf);
    (* type="instance" *) parameter real vb_c_vss_lp = 0 from (-inf:inf);

    // buffer, VB to VG
    (* type="instance" *) parameter real buf_gm_fast = 0 from (0:inf);
    (* type="instance" *) parameter real buf_gm_lp = 0 from (0:inf);
    (* type="instance" *) parameter real buf_vsg_fast = 0 from (-inf:inf);
    (* type="instance" *) parameter real buf_vsg_lp = 0 from (-inf:inf);

    // pass gate node, to VIN and to VSS
    (* type="instance" *) parameter real vg_g_vin_fast = 0 from (-inf:inf);
    (* type="instance" *) parameter real vg_g_vin_lp = 0 from (-inf:inf);
    (* type="instance" *) parameter real vg_c_vin_fast = 0 from (-inf:inf);
    (* type="instance" *) parameter real vg_c_vin_lp = 0 from (-inf:inf);
    (* type="instance" *) parameter real vg_g_vss_fast = 0 from (-inf:inf);
    (* type="instance" *) parameter real vg_g_vss_lp = 0 from (-inf:inf);
    (* type="instance" *) parameter real vg_c_vss_fast = 0 from (-inf:inf);
    (* type="instance" *) parameter real vg_c_vss_lp = 0 from (-inf:inf);

    // pass device about its operating point
    (* type="instance" *) parameter real pass_current_fast = 0 from (0:inf);
    (* type="instance" *) parameter real pass_current_lp = 0 from (0:inf);
    (* type="instance" *) parameter real pass_vsg_fast = 0 from (0:inf);
    (* type="instance" *) parameter real pass_vsg_lp = 0 from (0:inf);
    (* type="instance" *) parameter real pass_vsd_fast = 0 from (0:inf);
    (* type="instance" *) parameter real pass_vsd_lp = 0 from (0:inf);
    (* type="instance" *) parameter real pass_gm_fast = 0 from (0:inf);
    (* type="instance" *) parameter real pass_gm_lp = 0 from (0:inf);
    (* type="instance" *) parameter real pass_gds_fast = 0 from (0:inf);
    (* type="instance" *) parameter real pass_gds_lp = 0 from (0:inf);
    (* type="instance" *) parameter real pass_cgd_fast = 0 from (-inf:inf);
    (* type="instance" *) parameter real pass_cgd_lp = 0 from (-inf:inf);
    (* type="instance" *) parameter real pass_cdv_fast = 0 from (-inf:inf);
    (* type="instance" *) parameter real pass_cdv_lp = 0 from (-inf:inf);

    // output node beyond the pass device, the capacitor and the divider
    (* type="instance" *) parameter real vout_g_vin_fast = 0 from (-inf:inf);
    (* type="instance" *) parameter real vout_g_vin_lp = 0 from (-inf:inf);
    (* type="instance" *) parameter real vout_g_vss_fast = 0 from (-inf:inf);
    (* type="instance" *) parameter real vout_g_vss_lp = 0 from (-inf:inf);
    (* type="instance" *) parameter real vout_c_vss_fast = 0 from (-inf:inf);
    (* type="instance" *) parameter real vout_c_vss_lp = 0 from (-inf:inf);

    // enhancer, current into VB per volt of VIN above its high-pass corner
    (* type="instance" *) parameter real enh_gain_fast = 0 from (-inf:inf);
    (* type="instance" *) parameter real enh_gain_lp = 0 from (-inf:inf);
    (* type="instance" *) parameter real enh_corner_fast = 0 from (0:inf);
    (* type="instance" *) parameter real enh_corner_lp = 0 from (0:inf);

    // quiescent current
    (* type="instance" *) parameter real iq_fast = 0 from (0:inf);
    (* type="instance" *) parameter real iq_lp = 0 from (0:inf);

    // logic inputs switch over 50 mV about VIN / 2
    localparam real logic_width = 0.05;

    real fast, enabled;
    real ea_r, ea_gm, casc_r, casc_c, buf_gm, buf_vsg, vout_g_vin, vout_g_vss, vout_c_vss;
    real vb_g_vin, vb_c_vin, vb_g_vss, vb_c_vss, vg_g_vin, vg_c_vin, vg_g_vss, vg_c_vss;
    real pass_current, pass_vsg, pass_vsd, pass_gm, pass_gds, pass_cgd, pass_cdv;
    real ea_tau, ea_cin, enh_gain, enh_tau, iq, pass;

    analog begin
        fast = 0.5 * (1 + tanh((V(RANGE, VSS) - 0.5 * V(VIN, VSS)) / logic_width));
        enabled = 0.5 * (1 + tanh((V(EN, VSS) - 0.5 * V(VIN, VSS)) / logic_width));

        // range blend
        pass_current = fast * pass_current_fast + (1 - fast) * pass_current_lp;
        pass_vsg = fast * pass_vsg_fast + (1 - fast) * pass_vsg_lp;
        pass_vsd = fast * pass_vsd_fast + (1 - fast) * pass_vsd_lp;
        pass_gm = fast * pass_gm_fast + (1 - fast) * pass_gm_lp;
        pass_gds = fast * pass_gds_fast + (1 - fast) * pass_gds_lp;
        pass_cgd = fast * pass_cgd_fast + (1 - fast) * pass_cgd_lp;
        pass_cdv = fast * pass_cdv_fast + (1 - fast) * pass_cdv_lp;
        casc_r = fast * casc_r_fast + (1 - fast) * casc_r_lp;
        casc_c = fast * casc_c_fast + (1 - fast) * casc_c_lp;
        vout_g_vin = fast * vout_g_vin_fast + (1 - fast) * vout_g_vin_lp;
        vout_g_vss = fast * vout_g_vss_fast + (1 - fast) * vout_g_vss_lp;
        vout_c_vss = fast * vout_c_vss_fast + (1 - fast) * vout_c_vss_lp;
        buf_vsg = fast * buf_vsg_fast + (1 - fast) * buf_vsg_lp;
        buf_gm = fast * buf_gm_fast + (1 - fast) * buf_gm_lp;
        vb_g_vin = fast * vb_g_vin_fast + (1 - fast) * vb_g_vin_lp;
        vb_c_vin = fast * vb_c_vin_fast + (1 - fast) * vb_c_vin_lp;
        vb_g_vss = fast * vb_g_vss_fast + (1 - fast) * vb_g_vss_lp;
        vb_c_vss = fast * vb_c_vss_fast + (1 - fast) * vb_c_vss_lp;
        vg_g_vin = fast * vg_g_vin_fast + (1 - fast) * vg_g_vin_lp;
        vg_c_vin = fast * vg_c_vin_fast + (1 - fast) * vg_c_vin_lp;
        vg_g_vss = fast * vg_g_vss_fast + (1 - fast) * vg_g_vss_lp;
        vg_c_vss = fast * vg_c_vss_fast + (1 - fast) * vg_c_vss_lp;
        enh_gain = fast * enh_gain_fast + (1 - fast) * enh_gain_lp;
        enh_tau = fast / (2 * `M_PI * enh_corner_fast) + (1 - fast) / (2 * `M_PI * enh_corner_lp);
        iq = fast * iq_fast + (1 - fast) * iq_lp;

        // EA gain and pole on C1
        ea_r = fast / (2 * `M_PI * ea_pole_fast * c1) + (1 - fast) / (2 * `M_PI * ea_pole_lp * c1);
        ea_gm = (fast * ea_gain_fast + (1 - fast) * ea_gain_lp) / ea_r;
        ea_tau = fast / (2 * `M_PI * ea_inner_pole_fast) + (1 - fast) / (2 * `M_PI * ea_inner_pole_lp);
        ea_cin = fast * ea_cin_fast + (1 - fast) * ea_cin_lp;

        // divider with its feed-forward capacitors, loaded by the EA input
        I(VOUT, fb) <+ V(VOUT, fb) / divider_r_top + divider_c_top * ddt(V(VOUT, fb));
        I(fb, VSS) <+ V(fb, VSS) / divider_r_bottom + (divider_c_bottom + ea_cin) * ddt(V(fb, VSS));

        // error amplifier, its input stage's pole and then its transconductance into VB
        I(ea_i, VSS) <+ V(ea_i, VSS) - V(fb, VREF) + ea_tau * ddt(V(ea_i, VSS));
        I(VSS, vb) <+ enabled * ea_gm * V(ea_i, VSS);
        I(VIN, vb) <+ V(VIN, vb) / ea_r;
        I(vb, r1_c1) <+ V(vb, r1_c1) / r1;
        I(r1_c1, VIN) <+ c1 * ddt(V(r1_c1, VIN));
        I(vb, VIN) <+ vb_g_vin * V(vb, VIN) + vb_c_vin * ddt(V(vb, VIN));
        I(vb, VSS) <+ vb_g_vss * V(vb, VSS) + vb_c_vss * ddt(V(vb, VSS));

        // Cc into the cascode source, its current returned to VB
        I(VOUT, cc_x) <+ cc * ddt(V(VOUT, cc_x));
        I(cc_x, VSS) <+ V(cc_x, VSS) / casc_r + casc_c * ddt(V(cc_x, VSS));
        I(VSS, vb) <+ V(cc_x, VSS) / casc_r;

        // enhancer, high-pass of VIN into VB
        I(enh_lp, VSS) <+ V(enh_lp, VIN) + enh_tau * ddt(V(enh_lp, VSS));
        I(VSS, vb) <+ enabled * enh_gain * V(VIN, enh_lp);

        // buffer, PMOS follower, and the rest of the gate node
        I(vg, VSS) <+ buf_gm * (V(vg, vb) - buf_vsg);
        I(vg, VIN) <+ vg_g_vin * V(vg, VIN) + vg_c_vin * ddt(V(vg, VIN));
        I(vg, VSS) <+ vg_g_vss * V(vg, VSS) + vg_c_vss * ddt(V(vg, VSS));

        // pass device
        pass = pass_current + pass_gm * (V(VIN, vg) - pass_vsg) + pass_gds * (V(VIN, VOUT) - pass_vsd);
        I(VIN, VOUT) <+ enabled * pass;
        I(vg, VOUT) <+ pass_cgd * ddt(V(vg, VOUT));
        I(VOUT, VIN) <+ pass_cdv * ddt(V(VOUT, VIN)) + vout_g_vin * V(VOUT, VIN);
        I(VOUT, VSS) <+ vout_g_vss * V(VOUT, VSS) + vout_c_vss * ddt(V(VOUT, VSS));

        // output capacitor
        I(VOUT, VSS) <+ cout * ddt(V(VOUT, VSS));

        // supply current and bias input
        I(VIN, VSS) <+ enabled * iq;
        I(IBIAS, VSS) <+ V(IBIAS, VSS) / ibias_r;
    end
endmodule
