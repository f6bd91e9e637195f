`include "disciplines.vams"

module adars_model(VDD, VDDH, VSS, IN, HOLD, ROW);
    inout VDD, VDDH, VSS, IN, HOLD, ROW;
    electrical VDD, VDDH, VSS, IN, HOLD, ROW;
    electrical decision, out, chain; // states, referred to VSS

    // LEVEL SHIFTER
    parameter real tau_shift_rise = 0.4e-9 from (0:inf);  // gating and latch decision lag, s
    parameter real tau_shift_fall = 0.3e-9 from (0:inf);
    parameter real out_slew_rise = 5e9 from (0:inf);      // latch current limit over OUT capacitance, V/s
    parameter real out_slew_fall = 20e9 from (0:inf);     // pull-down current over OUT capacitance, V/s
    parameter real tau_out = 20e-12 from (0:inf);         // OUT settling once off its slew limit, s

    // DRIVER
    parameter real driver_threshold = 0.5 from (0:1);     // OUT level, over VDDH, at which the chain switches
    parameter real tau_chain_rise = 0.4e-9 from (0:inf);  // tapered inverter chain lag, s
    parameter real tau_chain_fall = 0.9e-9 from (0:inf);
    parameter real r_pullup = 60 from (0:inf);            // output stage to VDDH, ohm
    parameter real r_pulldown = 40 from (0:inf);          // output stage to VSS, ohm

    // SMOOTHING
    parameter real switch_width = 0.005 from (0:0.25);    // part of a state's swing over which the next stage switches
    parameter real switch_voltage = 0.05 from (0:inf);    // the same for voltages on pins and OUT, V
    parameter real c_state = 1e-12 from (0:inf);          // scale of the state equations, F

    real vdd, vddh, enable, inp, tau, gate_level, target, error, slew_rate, out_level, drive;

    analog function real step;
        input x, width;
        real x, width;
        step = 0.5 * (1 + tanh(x / width));
    endfunction

    analog begin
        vdd = V(VDD, VSS);
        vddh = V(VDDH, VSS);

        // GATING, INP = IN and not HOLD
        enable = 1 - step(V(HOLD, VSS) - 0.5 * vdd, switch_voltage);
        inp = enable * step(V(IN, VSS) - 0.5 * vdd, switch_voltage);

        // LATCH DECISION, first-order lag of INP
        tau = tau_shift_fall + (tau_shift_rise - tau_shift_fall) * step(inp - V(decision, VSS), switch_width);
        I(decision, VSS) <+ c_state * (ddt(V(decision, VSS)) - (inp - V(decision, VSS)) / tau);
        gate_level = step(V(decision, VSS) - 0.5, switch_width);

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
