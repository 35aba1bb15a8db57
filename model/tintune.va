// Tintune behavioural model: control current, ring law, first-order wake, phase integration

`include "constants.vams"
`include "disciplines.vams"

module tintune(vdd, vss, vin, pd, clk);
    inout vdd, vss, vin, pd, clk;
    electrical vdd, vss, vin, pd, clk;
    electrical phase, awake;

    // offset current from the reference
    parameter real i_off = 1.8e-6 from [0:inf);

    // R3 path: lifted follower, conducts from the bottom of the range
    parameter real g_r3 = 1.4e-5 from (0:inf);
    parameter real v_r3 = -0.2;
    parameter real s_r3 = 0.02 from (0:inf);
    parameter real i_r3_max = 15e-6 from (0:inf);
    parameter real c_r3 = 0.6e-6 from (0:inf);

    // R1 path: plain follower, takes over at the top
    parameter real g_r1 = 2.1e-5 from (0:inf);
    parameter real v_r1 = 0.2;
    parameter real s_r1 = 0.06 from (0:inf);
    parameter real i_r1_max = 23e-6 from (0:inf);
    parameter real c_r1 = 2e-6 from (0:inf);

    // ring law f = f_unit * (I/1 uA)^alpha / (1 + I/i_sat)
    parameter real f_unit = 1.8e7 from (0:inf);
    parameter real alpha = 0.93 from (0:2];
    parameter real i_sat = 1.4e-4 from (0:inf);

    // wake after pd falls
    parameter real tau_wake = 20e-9 from (0:inf);

    // supply current
    parameter real i_q = 10e-6 from [0:inf);
    parameter real k_ctl = 3.0 from [0:inf);
    parameter real c_sw = 50e-15 from [0:inf);

    // input capacitance of vin
    parameter real c_vin = 80e-15 from [0:inf);

    // clock output
    parameter real edge_width = 0.1 from (0:1);
    parameter real r_out = 100 from (0:inf);
    parameter real tau_hold = 1e-9 from (0:inf);
    parameter real pd_width = 0.02 from (0:inf);

    // phase is held in cycles on a 1 pF node, with a 1 s leak so that it has a DC solution
    localparam real c_phase = 1e-12;
    localparam real tau_leak = 1.0;
    localparam real i_unit = 1e-6;

    real supply, asleep, i_r1, i_r3, i_ctl, i_ring, freq, level;

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 0)
                softplus = x + ln(1 + exp(-x));
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    // follower current g*(v - v_on) with a soft turn-on of width s, and a soft clip at i_max
    analog function real follower;
        input v, g, v_on, s, i_max, c;
        real v, g, v_on, s, i_max, c, open;
        begin
            open = g * s * softplus((v - v_on) / s);
            follower = i_max - c * softplus((i_max - open) / c);
        end
    endfunction

    analog begin
        supply = V(vdd, vss);
        asleep = 0.5 * (1 + tanh((V(pd, vss) - 0.5 * supply) / pd_width));

        // vin loads the loop filter
        I(vin, vss) <+ c_vin * ddt(V(vin, vss));

        // control current
        i_r3 = follower(V(vin, vss), g_r3, v_r3, s_r3, i_r3_max, c_r3);
        i_r1 = follower(V(vin, vss), g_r1, v_r1, s_r1, i_r1_max, c_r1);
        i_ctl = i_off + i_r1 + i_r3;

        // first-order wake
        I(awake) <+ V(awake) - (1 - asleep);
        I(awake) <+ tau_wake * ddt(V(awake));
        i_ring = max(V(awake) * i_ctl, 1e-12);

        // ring law
        freq = f_unit * pow(i_ring / i_unit, alpha) / (1 + i_ring / i_sat);

        // phase in cycles, pulled to a whole cycle in power-down so that clk rests low
        I(phase) <+ c_phase * ddt(V(phase));
        I(phase) <+ -c_phase * freq;
        I(phase) <+ c_phase * asleep * sin(2 * `M_PI * V(phase)) / (2 * `M_PI * tau_hold);
        I(phase) <+ c_phase * V(phase) / tau_leak;

        // clock, low for the first quarter cycle after a whole cycle
        level = (1 - asleep) * 0.5 * (1 + tanh(sin(2 * `M_PI * (V(phase) - 0.25)) / edge_width));
        I(clk, vss) <+ (V(clk, vss) - supply * level) / r_out;

        // supply current
        I(vdd, vss) <+ V(awake) * (i_q + k_ctl * i_ctl) + c_sw * supply * freq;
    end
endmodule
