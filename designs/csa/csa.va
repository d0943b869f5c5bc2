`include "disciplines.vams"
`include "constants.vams"

module csa_model(in, out, vdd, vss, ikrum, ibias);
    inout in, out, vdd, vss, ikrum, ibias;
    electrical in, out, vdd, vss, ikrum, ibias;
    electrical fold, common, slow;
    branch (ibias, vss) bias_diode;
    branch (ikrum, vss) mirror_diode;

    // The row of csa_corners.va, counted in the order of the corners of signoff/csa.limits.toml.
    (*type="instance"*) parameter integer corner = 0;

    // A conductance of 1 pS holds common and slow when Newton's first steps drive the pair's
    // exponentials to nothing. It is some 1e-5 of the pair's own.
    localparam real g_hold = 1e-12;

    real temperature, v_in, v_base, g_input, gm_input, g_fold, g_fold_out, gm_cascode, g_out;
    real c_in, c_in_fold, c_feedback, c_in_common, c_in_slow;
    real c_fold, c_fold_in, c_fold_out, c_fold_common, c_fold_slow;
    real c_out, c_out_in, c_out_fold, c_out_common, c_out_slow;
    real c_common, c_common_in, c_common_fold, c_common_out, c_common_slow;
    real c_slow, c_slow_in, c_slow_fold, c_slow_out, c_slow_common;
    real tail_ratio, slope_pair, slope_source, slope_diode, slope_leak;
    real gm_sink, i_ibias, v_ibias, g_ibias, c_ibias, i_ikrum, v_ikrum, g_ikrum, c_ikrum, supply_per_ibias;
    real input_white, input_flicker, input_exponent, fold_white, fold_flicker, fold_exponent;
    real sink_white, sink_flicker, sink_exponent, bias_white, bias_flicker, bias_exponent;
    real pair_white, pair_flicker, pair_exponent, compare_white, compare_flicker, compare_exponent;
    real tail_white, tail_flicker, tail_exponent, mirror_white, mirror_flicker, mirror_exponent;
    real leak_white, leak_flicker, leak_exponent;
    real vt, ibias_now, ikrum_now, tail, scale, drive, excursion, i_reset, i_compare, i_diode, i_leak;

    analog begin
        `include "csa_corners.va"

        // Every row holds at its corner's temperature only, so a run at another one stops.
        if (abs($temperature - `P_CELSIUS0 - temperature) > 0.5)
            $fatal(1, "csa_model: corner %d is characterised at %g C, the run is at %g C",
                   corner, temperature, $temperature - `P_CELSIUS0);
        vt = `P_K * (temperature + `P_CELSIUS0) / `P_Q;

        // BIAS PINS AND SUPPLY
        // Each pin's diode is a branch whose current is solved for rather than read from its
        // voltage, so that the tail is right from the first Newton step.
        V(bias_diode) <+ v_ibias + (I(bias_diode) - i_ibias) / g_ibias;
        V(mirror_diode) <+ v_ikrum + (I(mirror_diode) - i_ikrum) / g_ikrum;
        ibias_now = I(bias_diode);
        ikrum_now = I(mirror_diode);
        tail = tail_ratio * ikrum_now;
        scale = ikrum_now / i_ikrum;
        I(ibias, vss) <+ c_ibias * ddt(V(ibias, vss));
        I(ikrum, vss) <+ c_ikrum * ddt(V(ikrum, vss));
        I(vdd, vss) <+ supply_per_ibias * ibias_now + tail;

        // CORE
        // fold is the excursion of the fold node, where M1's current meets the cascode M3.
        drive = V(in, vss) - v_in;
        excursion = V(out, vss) - v_base;
        I(in, vss) <+ g_input * drive;
        I(fold) <+ gm_input * drive + g_fold * V(fold) + g_fold_out * excursion;
        I(out, vss) <+ -gm_cascode * V(fold) + g_out * excursion + gm_sink / g_ibias * (ibias_now - i_ibias);

        // KRUMMENACHER PAIR
        // common is the excursion of the pair's common source ks. Both devices are exponential
        // in their gate and in their source.
        i_reset = 0.5 * tail * limexp(-V(common) / (slope_source * vt));
        i_compare = 0.5 * tail * limexp(excursion / (slope_pair * vt) - V(common) / (slope_source * vt));
        I(common) <+ tail - i_reset - i_compare + g_hold * V(common);
        I(in, vss) <+ i_reset;

        // SLOW LOOP
        // slow is the excursion of kg, which the diode M14 and Cg13 hold and M12 copies into in.
        i_diode = 0.5 * tail * limexp(-V(slow) / (slope_diode * vt));
        i_leak = 0.5 * tail * limexp(-V(slow) / (slope_leak * vt));
        I(slow) <+ i_compare - i_diode + g_hold * V(slow);
        I(in, vss) <+ -i_leak;

        // CAPACITANCES
        I(in, vss) <+ ddt(c_in * drive + c_in_fold * (drive - V(fold)) + c_feedback * (drive - excursion)
                          + c_in_common * (drive - V(common)) + c_in_slow * (drive - V(slow)));
        I(fold) <+ ddt(c_fold * V(fold) + c_fold_in * (V(fold) - drive) + c_fold_out * (V(fold) - excursion)
                       + c_fold_common * (V(fold) - V(common)) + c_fold_slow * (V(fold) - V(slow)));
        I(out, vss) <+ ddt(c_out * excursion + c_out_in * (excursion - drive) + c_out_fold * (excursion - V(fold))
                           + c_out_common * (excursion - V(common)) + c_out_slow * (excursion - V(slow)));
        I(common) <+ ddt(c_common * V(common) + c_common_in * (V(common) - drive)
                         + c_common_fold * (V(common) - V(fold)) + c_common_out * (V(common) - excursion)
                         + c_common_slow * (V(common) - V(slow)));
        I(slow) <+ ddt(c_slow * V(slow) + c_slow_in * (V(slow) - drive) + c_slow_fold * (V(slow) - V(fold))
                       + c_slow_out * (V(slow) - excursion) + c_slow_common * (V(slow) - V(common)));

        // NOISE
        // M1's noise is referred to its gate. Every other device puts its drain-current noise
        // where its drain and source sit, and the pair's side follows Ikrum, white as the current
        // and flicker as its square.
        I(fold) <+ white_noise(gm_input * gm_input * input_white, "input");
        I(fold) <+ flicker_noise(gm_input * gm_input * input_flicker, input_exponent, "input");
        I(fold) <+ white_noise(fold_white, "fold");
        I(fold) <+ flicker_noise(fold_flicker, fold_exponent, "fold");
        I(out, vss) <+ white_noise(sink_white, "sink");
        I(out, vss) <+ flicker_noise(sink_flicker, sink_exponent, "sink");
        I(ibias, vss) <+ white_noise(bias_white, "bias");
        I(ibias, vss) <+ flicker_noise(bias_flicker, bias_exponent, "bias");
        I(in, common) <+ white_noise(scale * pair_white, "pair");
        I(in, common) <+ flicker_noise(scale * scale * pair_flicker, pair_exponent, "pair");
        I(slow, common) <+ white_noise(scale * compare_white, "compare");
        I(slow, common) <+ flicker_noise(scale * scale * compare_flicker, compare_exponent, "compare");
        I(common) <+ white_noise(scale * tail_white, "tail");
        I(common) <+ flicker_noise(scale * scale * tail_flicker, tail_exponent, "tail");
        I(ikrum, vss) <+ white_noise(scale * mirror_white, "mirror");
        I(ikrum, vss) <+ flicker_noise(scale * scale * mirror_flicker, mirror_exponent, "mirror");
        I(in, vss) <+ white_noise(scale * leak_white, "leak");
        I(in, vss) <+ flicker_noise(scale * scale * leak_flicker, leak_exponent, "leak");
    end
endmodule
