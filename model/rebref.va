// rebref behavioural model, one parameter set a corner (written by model/fit.py)

`include "constants.vams"
`include "disciplines.vams"

// Tsividis reference temperature
`define T_REF 300.15
// Width of the smooth logic threshold at the test and trim pins, for the solver only
`define LOGIC_EDGE 0.02
// One bit of the trim register, high above half of VDDD
`define BIT(pin) (0.5 * (1 + tanh((V(pin, vss) - 0.5 * V(vddd, vss)) / `LOGIC_EDGE)))
// Width of the supply trip, narrow because VDD at slow is only 30 mV above the rising trip point
`define TRIP_EDGE 0.001
// Conductance that scales the currents on the wake timer node and the code nodes
`define TIMER_G 1e-6
// VDDD below which trimshift holds every code line low (0.5 to 0.7 V on transistors)
`define VDDD_ON 0.6
// Time constant of the code nodes. A change of the code restarts the wake pulse while the code node
// lags its reading by more than CODE_EDGE, that is for about 1.5 us after a step of one code.
`define CODE_LAG 1e-6
`define CODE_EDGE 0.1

module rebref(vdd, vss, vref, tm_byp, tm_itap, test, vddd, c5, c4, c3, c2, c1, c0, cv, pd);
    inout vdd, vss, vref, tm_byp, tm_itap, test, vddd, c5, c4, c3, c2, c1, c0, cv, pd;
    electrical vdd, vss, vref, tm_byp, tm_itap, test, vddd, c5, c4, c3, c2, c1, c0, cv, pd;
    electrical core, supply_1, supply_2, supply_3, hiss_1, hiss_2, wake_timer, code, valid;

    // Fit conditions
    parameter real vdd_fit = 1.8 from (0:inf);
    parameter real temp_fit = 27 from (-273.15:inf);

    // CTAT: npn V_BE and the k/N ladder
    parameter real vbe_ref = 0.66 from (0:inf);
    parameter real vg0 = 1.1 from (0:inf);
    parameter real xti = 3 from (-inf:inf);
    parameter real ladder = 0.6857 from (0:1);
    parameter real ladder_step = 2.8e-4 from (0:inf);
    parameter real ladder_square = 0 from (-inf:inf);
    parameter real ladder_bow = 0 from (-inf:inf);

    // Feed DAC: V_BE moves by dac_gain * V_T * ln(1 + code / dac_codes); none by default
    parameter real dac_gain = 0 from [0:inf);
    parameter real dac_codes = 70 from (32:inf);

    // PTAT: three stacked cells
    parameter real ptat_gain = 7 from (-inf:inf);
    parameter real ptat_offset = 0 from (-inf:inf);
    parameter real ptat_curve = 0 from (-inf:inf);

    // Supply rejection of VCORE, and coupling from VDD straight onto VREF
    parameter real line = 1e-3 from (-inf:inf);
    parameter real zero_1 = 1e4 from (0:inf);
    parameter real pole_1 = 1e5 from (0:inf);
    parameter real zero_2 = 1e6 from (0:inf);
    parameter real pole_2 = 1e7 from (0:inf);
    parameter real zero_3 = 1e9 from (0:inf);
    parameter real pole_3 = 5e6 from (0:inf);
    parameter real c_couple = 1e-15 from [0:inf);

    // Noise of VCORE
    parameter real noise_white = 1e-13 from [0:inf);
    parameter real noise_flicker = 1e-10 from [0:inf);
    parameter real noise_slope = 1 from (0:3);
    parameter real noise_pole = 1e5 from (0:inf);
    parameter real noise_white_2 = 2e-14 from [0:inf);
    parameter real noise_pole_2 = 1e6 from (0:inf);

    // Filter: cut-off PMOS and C_F
    parameter real i_off = 1e-14 from (0:inf);
    parameter real v_off = 0.026 from (0:inf);
    parameter real e_off = 0.5 from [0:inf);
    parameter real c_filter = 40e-12 from (0:inf);

    // Bypass switch with the core's slew limit, and the mode-11 read path
    parameter real i_slew = 3e-6 from (0:inf);
    parameter real r_bypass = 3e4 from (0:inf);
    parameter real r_read = 8e4 from (0:inf);

    // Bias current at the TEST pad and supply current
    parameter real i_tap = 5e-7 from (0:inf);
    parameter real tap_exponent = 1 from (-inf:inf);
    parameter real i_supply = 6e-6 from (0:inf);
    parameter real supply_exponent = 1 from (-inf:inf);

    // Supply current in power-down, at the fit temperature
    parameter real i_down = 1e-11 from (0:inf);

    // Wake block: supply trip point and bypass pulse width
    parameter real v_dip = 1.37 from (0:inf);
    parameter real t_wake = 210e-6 from (0:inf);

    real temp, vt, ratio, vbe, vcore, ripple, off, slope, v_filter, bypass, current_tap, read_mode;
    real armed, wake_pulse, switch_on;
    real vddd_on, code_read, valid_read, change, restart, down;

    analog begin
        temp = $temperature;
        vt = $vt;
        ratio = temp / `T_REF;

        // Trim register, read at half of VDDD; every line is low while VDDD is off
        vddd_on = 0.5 * (1 + tanh((V(vddd, vss) - `VDDD_ON) / `LOGIC_EDGE));
        code_read = vddd_on * (-32 * `BIT(c5) + 16 * `BIT(c4) + 8 * `BIT(c3) + 4 * `BIT(c2)
            + 2 * `BIT(c1) + `BIT(c0));
        valid_read = vddd_on * `BIT(cv);

        // Power-down, read at half of VDDD and low while VDDD is off, as for the code lines
        down = vddd_on * `BIT(pd);

        // Code at the ladder, and the valid flag, each on a node that lags its reading
        I(code, vss) <+ `TIMER_G * (V(code, vss) - code_read);
        I(code, vss) <+ `TIMER_G * `CODE_LAG * ddt(V(code, vss));
        I(valid, vss) <+ `TIMER_G * (V(valid, vss) - valid_read);
        I(valid, vss) <+ `TIMER_G * `CODE_LAG * ddt(V(valid, vss));

        // VREF against temperature
        vbe = vg0 - (vg0 - vbe_ref) * ratio - xti * vt * ln(ratio)
            + dac_gain * vt * ln(1 + V(code, vss) / dac_codes);
        vcore = (ladder + ladder_step * V(code, vss) + ladder_square * V(code, vss) * V(code, vss)
            + ladder_bow * V(code, vss) * abs(V(code, vss))) * vbe
            + ptat_gain * vt + ptat_offset + ptat_curve * vt * ln(ratio);

        // Supply ripple through three lead-lag sections
        ripple = V(vdd, vss) - vdd_fit;
        I(supply_1, vss) <+ V(supply_1, vss) - ripple;
        I(supply_1, vss) <+ ddt(V(supply_1, vss) / (`M_TWO_PI * pole_1) - ripple / (`M_TWO_PI * zero_1));
        I(supply_2, vss) <+ V(supply_2, vss) - V(supply_1, vss);
        I(supply_2, vss) <+ ddt(V(supply_2, vss) / (`M_TWO_PI * pole_2) - V(supply_1, vss) / (`M_TWO_PI * zero_2));
        I(supply_3, vss) <+ V(supply_3, vss) - V(supply_2, vss);
        I(supply_3, vss) <+ ddt(V(supply_3, vss) / (`M_TWO_PI * pole_3) - V(supply_2, vss) / (`M_TWO_PI * zero_3));

        // Core noise: white and flicker under one pole, and a second white part under a higher pole
        I(hiss_1, vss) <+ V(hiss_1, vss);
        I(hiss_1, vss) <+ ddt(V(hiss_1, vss)) / (`M_TWO_PI * noise_pole);
        I(hiss_1, vss) <+ white_noise(noise_white, "core_white");
        I(hiss_1, vss) <+ flicker_noise(noise_flicker, noise_slope, "core_flicker");
        I(hiss_2, vss) <+ V(hiss_2, vss);
        I(hiss_2, vss) <+ ddt(V(hiss_2, vss)) / (`M_TWO_PI * noise_pole_2);
        I(hiss_2, vss) <+ white_noise(noise_white_2, "core_white_2");

        // The core collapses in power-down. VREF is not held: the filter element lets it follow.
        V(core, vss) <+ (1 - down) * (vcore + line * V(supply_3, vss) + V(hiss_1, vss) + V(hiss_2, vss));

        // Filter element: forward off current against its reverse copy
        // The noise is the pair's shot noise scaled by V_T/v_off, so 4kTg at V = 0 for any slope.
        off = i_off * exp(e_off / $vt(temp_fit + `P_CELSIUS0) * (1 - (temp_fit + `P_CELSIUS0) / temp));
        slope = v_off * temp / (temp_fit + `P_CELSIUS0);
        v_filter = V(core, vref);
        I(core, vref) <+ off * (1 - limexp(-v_filter / slope));
        I(core, vref) <+ white_noise(2 * `P_Q * off * vt / slope * (1 + limexp(-v_filter / slope)), "filter");
        I(vref, vss) <+ ddt(c_filter * V(vref, vss));
        I(vdd, vref) <+ ddt(c_couple * V(vdd, vref));

        // Wake one-shot
        // The timer is set to 2 V while armed and decays with a time constant of t_wake / ln 2 once
        // VDD is back, so it passes 1 V, where the pulse ends, after t_wake. Every term is linear in
        // the timer, so it rests at zero, the finished state, in an operating point and in a
        // transient started with uic, and BYPW stays low with VDD steady.
        // A change of the code or the valid flag sets the timer to 2 V again, as the change
        // detectors clear C_T, so T_W counts from the last change. The change is the gap between a
        // reading and its lagging node, which is zero in an operating point.
        // Power-down arms it as a low supply does, so T_W runs from the end of PD.
        armed = 1 - 0.5 * (1 + tanh((V(vdd, vss) - v_dip) / `TRIP_EDGE)) * (1 - down);
        change = pow(code_read - V(code, vss), 2) + pow(valid_read - V(valid, vss), 2);
        restart = tanh(change / (`CODE_EDGE * `CODE_EDGE));
        I(wake_timer, vss) <+ `TIMER_G * t_wake / `M_LN2 * ddt(V(wake_timer, vss));
        I(wake_timer, vss) <+ `TIMER_G * 1e3 * armed * (V(wake_timer, vss) - 2);
        I(wake_timer, vss) <+ `TIMER_G * 1e4 * restart * (V(wake_timer, vss) - 2);
        I(wake_timer, vss) <+ `TIMER_G * (1 - armed) * V(wake_timer, vss);
        wake_pulse = (1 - armed) * 0.5 * (1 + tanh((V(wake_timer, vss) - 1) / 0.01));

        // Test modes
        // The bypass switch closes on TM_BYP or BYPW, the tap and read enables on the pins alone
        bypass = 0.5 * (1 + tanh((V(tm_byp, vss) - 0.5 * V(vdd, vss)) / `LOGIC_EDGE));
        current_tap = 0.5 * (1 + tanh((V(tm_itap, vss) - 0.5 * V(vdd, vss)) / `LOGIC_EDGE));
        read_mode = bypass * current_tap;
        switch_on = 1 - (1 - bypass) * (1 - wake_pulse);

        I(core, vref) <+ switch_on * i_slew * tanh(v_filter / (i_slew * r_bypass));
        I(core, vref) <+ white_noise(4 * `P_K * temp * switch_on / r_bypass, "bypass");
        I(core, test) <+ read_mode * V(core, test) / r_read;
        I(vdd, test) <+ (1 - down) * (1 - bypass) * current_tap * i_tap * pow(ratio, tap_exponent)
            * (1 - limexp(-V(vdd, test) / vt));

        // Quiescent current, and the leakage that remains in power-down
        I(vdd, vss) <+ ((1 - down) * i_supply * pow(ratio, supply_exponent) + down * i_down)
            * (1 - limexp(-V(vdd, vss) / vt));
    end
endmodule
