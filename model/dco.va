// Corvale DCO, behavioural: period fitted to the transistor ring around one band
`include "constants.vams"
`include "disciplines.vams"

module corvale_dco(out, c3, c2, c1, c0, f8, f7, f6, f5, f4, f3, f2, f1, f0);
    inout out;
    input c3, c2, c1, c0, f8, f7, f6, f5, f4, f3, f2, f1, f0;
    electrical out, c3, c2, c1, c0, f8, f7, f6, f5, f4, f3, f2, f1, f0;
    electrical phase;

    parameter real vdd = 0.7;
    parameter integer band = 8 from [0:15];
    parameter real period_fine0 = 156.25e-12 from (0:inf);
    parameter real period_slope = 0.05e-12;
    parameter real period_curve = 0;
    parameter real period_band = 10e-12;
    parameter real sharpness = 5 from (0:inf);

    real coarse, fine, period;

    analog begin
        // Code bits at the bridge threshold
        coarse = 8 * (V(c3) > vdd / 2) + 4 * (V(c2) > vdd / 2) + 2 * (V(c1) > vdd / 2) + (V(c0) > vdd / 2);
        fine = 256 * (V(f8) > vdd / 2) + 128 * (V(f7) > vdd / 2) + 64 * (V(f6) > vdd / 2)
             + 32 * (V(f5) > vdd / 2) + 16 * (V(f4) > vdd / 2) + 8 * (V(f3) > vdd / 2)
             + 4 * (V(f2) > vdd / 2) + 2 * (V(f1) > vdd / 2) + (V(f0) > vdd / 2);

        period = period_fine0 + period_slope * fine + period_curve * fine * fine + period_band * (coarse - band);

        // Phase in cycles, zero at the operating point. It only ever ramps, and trapezoidal
        // integration of a ramp is exact, so the frequency does not depend on the time step.
        V(phase) <+ idt(1 / period, 0);

        // Smooth rail-to-rail output, rising at whole cycles
        V(out) <+ vdd * (0.5 + 0.5 * tanh(sharpness * sin(2 * `M_PI * V(phase))));
    end
endmodule
