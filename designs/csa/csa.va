`include "disciplines.vams"
`include "constants.vams"

module csa_model(in, out, vdd, vss, ikrum, ibias);
    inout in, out, vdd, vss, ikrum, ibias;
    electrical in, out, vdd, vss, ikrum, ibias;
    electrical lag, slow;

    // CORE, from the tt operating point of the schematic
    parameter real gm_in = 210e-6;
    parameter real r_out = 15.2e6;
    parameter real c_out = 12e-15;
    parameter real c_in = 31e-15;
    parameter real v_in = 0.615;
    parameter real v_base = 0.679;

    // FEEDBACK
    parameter real c_feedback = 10.42e-15;
    parameter real slope_pair = 1.43;
    parameter real c_common = 6e-15;
    parameter real slope_slow = 2.25;
    parameter real c_slow = 0.93e-12;

    // BIAS PINS AND SUPPLY
    parameter real r_ibias = 1.47e6;
    parameter real r_ikrum = 40.4e6;
    parameter real supply_per_ibias = 24.9;

    real ikrum_now, ibias_now, gm_pair, share, i_slow;

    analog begin
        ibias_now = V(ibias, vss) / r_ibias;
        ikrum_now = V(ikrum, vss) / r_ikrum;

        // bias pins as resistors that set the currents
        I(ibias, vss) <+ ibias_now;
        I(ikrum, vss) <+ ikrum_now;
        I(vdd, vss) <+ supply_per_ibias * ibias_now + ikrum_now;

        // folded cascode as one transconductance with its output pole
        I(out, vss) <+ gm_in * (V(in, vss) - v_in) + (V(out, vss) - v_base) / r_out + c_out * ddt(V(out, vss));
        I(in, vss) <+ c_in * ddt(V(in, vss));
        I(in, out) <+ c_feedback * ddt(V(in, out));

        // pair common source, a lag of c_common over both transconductances
        gm_pair = 0.5 * ikrum_now / (slope_pair * $vt);
        I(lag) <+ 2 * gm_pair * (V(lag) - V(out, vss) + v_base) + c_common * ddt(V(lag));

        // fast path, the tail split by tanh of the lagged output excursion
        share = tanh(-V(lag) / (2 * slope_pair * $vt));
        I(in, vss) <+ 0.5 * ikrum_now * (1 + share);

        // slow path, the diode and Cg13 filter the other half and the leakage device mirrors it
        i_slow = 0.5 * ikrum_now * limexp(V(slow) / (slope_slow * $vt));
        I(slow) <+ c_slow * ddt(V(slow)) + i_slow - 0.5 * ikrum_now * (1 - share);
        I(in, vss) <+ -i_slow;
    end
endmodule
