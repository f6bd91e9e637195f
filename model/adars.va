`include "disciplines.vams"

module adars_model(VDD, VDDH, VSS, IN, PD, HOLD, ROW);
    inout VDD, VDDH, VSS, IN, PD, HOLD, ROW;
    electrical VDD, VDDH, VSS, IN, PD, HOLD, ROW;
    electrical rail, unclamped, decision, out, chain; // states, referred to VSS

    // DETECTOR
    parameter real trip_fall = 1.18 from (0:inf);         // VDD at which a falling rail is lost, V
    parameter real trip_rise = 1.26 from (0:inf);         // VDD at which a rising rail is good again, V
    parameter real tau_rail_fall = 71e-9 from (0:inf);    // comparator lag on a falling rail, s
    parameter real tau_rail_rise = 7.1e-6 from (0:inf);   // comparator lag on a rising rail, s
    parameter real tau_clamp_rise = 7.7e-9 from (0:inf);  // PD path and CLAMP driver lag, s
    parameter real tau_clamp_fall = 2.7e-9 from (0:inf);

    // LEVEL SHIFTER
    parameter real tau_shift_rise = 0.44e-9 from (0:inf); // gating and latch decision lag, s
    parameter real tau_shift_fall = 0.29e-9 from (0:inf);
    parameter real out_slew_rise = 5.3e9 from (0:inf);    // latch current limit over OUT capacitance, V/s
    parameter real out_slew_fall = 22e9 from (0:inf);     // pull-down current over OUT capacitance, V/s
    parameter real tau_out = 20e-12 from (0:inf);         // OUT settling once off its slew limit, s

    // DRIVER
    parameter real driver_threshold = 0.48 from (0:1);    // OUT level, over VDDH, at which the chain switches
    parameter real tau_chain_rise = 0.49e-9 from (0:inf); // tapered inverter chain lag, s
    parameter real tau_chain_fall = 0.80e-9 from (0:inf);
    parameter real r_pullup = 99 from (0:inf);            // output stage to VDDH, ohm
    parameter real r_pulldown = 75 from (0:inf);          // output stage to VSS, ohm

    // SMOOTHING
    parameter real switch_width = 0.005 from (0:0.25);    // part of a state's swing over which the next stage switches
    parameter real switch_voltage = 0.05 from (0:inf);    // the same for voltages on pins and OUT, V
    parameter real trip_width = 0.005 from (0:inf);       // the same for VDD at the trips, V
    parameter real c_state = 1e-12 from (0:inf);          // scale of the state equations, F

    real vdd, vddh, trip, good, powered_down, released, enable, inp, tau, gate_level, target, error,
         slew_rate, out_level, drive;

    analog function real step;
        input x, width;
        real x, width;
        step = 0.5 * (1 + tanh(x / width));
    endfunction

    analog begin
        vdd = V(VDD, VSS);
        vddh = V(VDDH, VSS);

        // RAIL COMPARATOR
        // The trip follows the state, which gives the hysteresis. A state of 1 is a good rail, and
        // a run from zero state (uic) starts with the rail lost and the row clamped.
        trip = trip_rise + (trip_fall - trip_rise) * V(rail, VSS);
        good = step(vdd - trip, trip_width);
        tau = tau_rail_fall + (tau_rail_rise - tau_rail_fall) * step(good - V(rail, VSS), switch_width);
        I(rail, VSS) <+ c_state * (ddt(V(rail, VSS)) - (good - V(rail, VSS)) / tau);

        // CLAMP, released while the rail is good and PD is low
        powered_down = step(V(PD, VSS) - 0.5 * vdd, switch_voltage);
        released = step(V(rail, VSS) - 0.5, switch_width) * (1 - powered_down);
        tau = tau_clamp_rise + (tau_clamp_fall - tau_clamp_rise) * step(released - V(unclamped, VSS), switch_width);
        I(unclamped, VSS) <+ c_state * (ddt(V(unclamped, VSS)) - (released - V(unclamped, VSS)) / tau);

        // GATING, INP = IN and not HOLD
        enable = 1 - step(V(HOLD, VSS) - 0.5 * vdd, switch_voltage);
        inp = enable * step(V(IN, VSS) - 0.5 * vdd, switch_voltage);

        // LATCH DECISION, first-order lag of INP
        tau = tau_shift_fall + (tau_shift_rise - tau_shift_fall) * step(inp - V(decision, VSS), switch_width);
        I(decision, VSS) <+ c_state * (ddt(V(decision, VSS)) - (inp - V(decision, VSS)) / tau);
        gate_level = step(V(decision, VSS) - 0.5, switch_width) * step(V(unclamped, VSS) - 0.5, switch_width);

        // OUT, slew-limited towards its rail
        target = gate_level * vddh;
        error = target - V(out, VSS);
        slew_rate = out_slew_fall + (out_slew_rise - out_slew_fall) * step(error, switch_voltage);
        I(out, VSS) <+ c_state * (ddt(V(out, VSS)) - slew_rate * tanh(error / (slew_rate * tau_out)));

        // DRIVER CHAIN, first-order lag of OUT past the first inverter's threshold
        out_level = step(V(out, VSS) - driver_threshold * vddh, switch_voltage);
        tau = tau_chain_fall + (tau_chain_rise - tau_chain_fall) * step(out_level - V(chain, VSS), switch_width);
        I(chain, VSS) <+ c_state * (ddt(V(chain, VSS)) - (out_level - V(chain, VSS)) / tau);
        drive = step(V(chain, VSS) - 0.5, switch_width);

        // OUTPUT STAGE
        I(VDDH, ROW) <+ drive * V(VDDH, ROW) / r_pullup;
        I(ROW, VSS) <+ (1 - drive) * V(ROW, VSS) / r_pulldown;
    end
endmodule
