// Corvale DCO, behavioural: period over the whole band table and fine range
`include "constants.vams"
`include "disciplines.vams"

module corvale_dco_table(out, en, dist, c3, c2, c1, c0, f8, f7, f6, f5, f4, f3, f2, f1, f0);
    inout out;
    input en, dist, c3, c2, c1, c0, f8, f7, f6, f5, f4, f3, f2, f1, f0;
    electrical out, en, dist, c3, c2, c1, c0, f8, f7, f6, f5, f4, f3, f2, f1, f0;
    electrical phase;

    parameter real vdd = 0.7 from (0:inf);
    parameter real sharpness = 5 from (0:inf);
    parameter real shift = 0 from (-0.5:0.5);

    // Period at fine code 0 and period added per fine LSB, one pair a band.
    // The period is stretched by shift times V(dist)/vdd: a step when the logic drives dist,
    // a drift when a ramp source does.
    parameter real period_0 = 100e-12 from (0:inf);
    parameter real period_1 = 110e-12 from (0:inf);
    parameter real period_2 = 120e-12 from (0:inf);
    parameter real period_3 = 130e-12 from (0:inf);
    parameter real period_4 = 140e-12 from (0:inf);
    parameter real period_5 = 150e-12 from (0:inf);
    parameter real period_6 = 160e-12 from (0:inf);
    parameter real period_7 = 170e-12 from (0:inf);
    parameter real period_8 = 180e-12 from (0:inf);
    parameter real period_9 = 190e-12 from (0:inf);
    parameter real period_10 = 200e-12 from (0:inf);
    parameter real period_11 = 210e-12 from (0:inf);
    parameter real period_12 = 220e-12 from (0:inf);
    parameter real period_13 = 230e-12 from (0:inf);
    parameter real period_14 = 240e-12 from (0:inf);
    parameter real period_15 = 250e-12 from (0:inf);
    parameter real slope_0 = 0.05e-12;
    parameter real slope_1 = 0.05e-12;
    parameter real slope_2 = 0.05e-12;
    parameter real slope_3 = 0.05e-12;
    parameter real slope_4 = 0.05e-12;
    parameter real slope_5 = 0.05e-12;
    parameter real slope_6 = 0.05e-12;
    parameter real slope_7 = 0.05e-12;
    parameter real slope_8 = 0.05e-12;
    parameter real slope_9 = 0.05e-12;
    parameter real slope_10 = 0.05e-12;
    parameter real slope_11 = 0.05e-12;
    parameter real slope_12 = 0.05e-12;
    parameter real slope_13 = 0.05e-12;
    parameter real slope_14 = 0.05e-12;
    parameter real slope_15 = 0.05e-12;

    integer coarse;
    real fine, base, slope, period, running, half, since;

    analog begin
        coarse = 8 * (V(c3) > vdd / 2) + 4 * (V(c2) > vdd / 2) + 2 * (V(c1) > vdd / 2) + (V(c0) > vdd / 2);
        fine = 256 * (V(f8) > vdd / 2) + 128 * (V(f7) > vdd / 2) + 64 * (V(f6) > vdd / 2)
             + 32 * (V(f5) > vdd / 2) + 16 * (V(f4) > vdd / 2) + 8 * (V(f3) > vdd / 2)
             + 4 * (V(f2) > vdd / 2) + 2 * (V(f1) > vdd / 2) + (V(f0) > vdd / 2);
        running = V(en) > vdd / 2;

        case (coarse)
            0: begin base = period_0; slope = slope_0; end
            1: begin base = period_1; slope = slope_1; end
            2: begin base = period_2; slope = slope_2; end
            3: begin base = period_3; slope = slope_3; end
            4: begin base = period_4; slope = slope_4; end
            5: begin base = period_5; slope = slope_5; end
            6: begin base = period_6; slope = slope_6; end
            7: begin base = period_7; slope = slope_7; end
            8: begin base = period_8; slope = slope_8; end
            9: begin base = period_9; slope = slope_9; end
            10: begin base = period_10; slope = slope_10; end
            11: begin base = period_11; slope = slope_11; end
            12: begin base = period_12; slope = slope_12; end
            13: begin base = period_13; slope = slope_13; end
            14: begin base = period_14; slope = slope_14; end
            15: begin base = period_15; slope = slope_15; end
        endcase
        period = (base + slope * fine) * (1 + shift * V(dist) / vdd);

        // Phase in cycles, starting where the output is lowest. It only ramps, and trapezoidal
        // integration of a ramp is exact, so the frequency does not depend on the time step.
        V(phase) <+ idt(running / period, 0.75);

        // Bound the step so that a time point falls 0.05 ps past each crossing of vdd/2. The
        // bridge to the logic then stamps every edge within 0.05 ps, with about two points a
        // cycle. A point that a breakpoint puts right on a crossing sits inside the bridge's
        // dead band, so the next one is taken 0.05 ps later instead of half a cycle, to avoid
        // losing the pulse.
        if (running > 0.5) begin
            half = 2 * V(phase) - floor(2 * V(phase));
            since = half * period / 2;
            if (since < 0.02e-12)
                $bound_step(0.05e-12);
            else
                $bound_step((1 - half) * period / 2 + 0.05e-12);
        end

        V(out) <+ vdd * (0.5 + 0.5 * tanh(sharpness * sin(2 * `M_PI * V(phase))));
    end
endmodule
