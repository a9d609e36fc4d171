// Phase-integrating oscillator and clock source for the behavioural loop.
`include "constants.vams"
`include "disciplines.vams"

// The oscillator's frequency arrives as a voltage in GHz, so the spline lives in the netlist and one
// compiled model serves every fit. The phase node counts cycles of the divide-by-120 output and has
// no DC solution, so every run sets it by .ic. Both outputs are drawn from it, so their edges stay
// aligned at every frequency.
module krivo_osc(fghz, phase, fb, fb4, vdd, vss);
    inout fghz, phase, fb, fb4, vdd, vss;
    electrical fghz, phase, fb, fb4, vdd, vss;

    parameter real trise = 10e-12 from (0:inf);      // 10 to 90 % time of fb at fnom
    parameter real fnom = 6e9 from (0:inf);
    parameter real rout = 100 from (0:inf);

    real gain_fb, gain_fb4, level, swing, rate, position, since, until;

    analog begin
        // tanh reaches 80 % of its swing at ln(9)/2 either side of zero
        gain_fb = ln(9.0) / (`M_TWO_PI * (fnom / 30.0) * trise);
        gain_fb4 = 4.0 * gain_fb;

        I(phase) <+ 1e-12 * ddt(V(phase));
        I(phase) <+ -1e-12 * V(fghz, vss) * 1e9 / 120.0;

        swing = V(vdd, vss);
        level = 0.5 * (1.0 + tanh(gain_fb * sin(`M_TWO_PI * 4.0 * V(phase))));
        I(fb, vss) <+ (V(fb, vss) - swing * level) / rout;
        level = 0.5 * (1.0 + tanh(gain_fb4 * sin(`M_TWO_PI * V(phase))));
        I(fb4, vss) <+ (V(fb4, vss) - swing * level) / rout;

        // STEP CONTROL
        // The detector's bridges see an edge only at an accepted time point, so the step is cut to a
        // fifth of the edge time around every rising edge of fb and left free between them.
        rate = max(4.0 * V(fghz, vss) * 1e9 / 120.0, 1e6);
        position = 4.0 * V(phase);
        since = (position - floor(position)) / rate;
        until = (floor(position) + 1.0 - position) / rate;
        if (since < 1.5 * trise || until < 1.5 * trise)
            $bound_step(trise / 5.0);
        else
            $bound_step(until - trise);
    end
endmodule

// Reference clock with its frequency as a voltage in MHz; a frequency of zero stops it.
module krivo_clock(fmhz, phase, out, vdd, vss);
    inout fmhz, phase, out, vdd, vss;
    electrical fmhz, phase, out, vdd, vss;

    parameter real trise = 10e-12 from (0:inf);      // 10 to 90 % time at fnom
    parameter real fnom = 200e6 from (0:inf);
    parameter real rout = 50 from (0:inf);

    real gain, level, rate, position, since, until;

    analog begin
        gain = ln(9.0) / (`M_TWO_PI * fnom * trise);

        I(phase) <+ 1e-12 * ddt(V(phase));
        I(phase) <+ -1e-12 * V(fmhz, vss) * 1e6;

        level = 0.5 * (1.0 + tanh(gain * sin(`M_TWO_PI * V(phase))));
        I(out, vss) <+ (V(out, vss) - V(vdd, vss) * level) / rout;

        // STEP CONTROL
        rate = max(V(fmhz, vss) * 1e6, 1e3);
        position = V(phase);
        since = (position - floor(position)) / rate;
        until = (floor(position) + 1.0 - position) / rate;
        if (since < 1.5 * trise || until < 1.5 * trise)
            $bound_step(trise / 5.0);
        else
            $bound_step(until - trise);
    end
endmodule
