// lufen-charge channel model

// Every signal inside is a deviation from rest, and only the pad carries its baseline.

`include "constants.vams"
`include "disciplines.vams"

// The line is cut into sections of two legs. At the shaping time its charge diffuses over about
// 15 legs, and sections of five legs or more lose 1% or more of the peak.
`define GROUND_SECTIONS 11
`define GUARD_SECTIONS 14
`define SECTIONS 25

`define CLAMP 10.0

module lufen_charge(in, out, vss);
    inout in, out, vss;
    electrical in, out, vss;
    electrical csa, amp, series_noise, shaped, shaped_rate, sh, sh_rate, filter, follower;
    electrical [0:`SECTIONS] line;

    // charge amplifier
    (* type="instance" *) parameter real cf = 200e-15 from (0:inf);
    (* type="instance" *) parameter real cin = 1.5e-12 from [0:inf);
    (* type="instance" *) parameter real a0 = 1e4 from (1:inf);
    (* type="instance" *) parameter real gbw = 300e6 from (0:inf);
    (* type="instance" *) parameter real csa_low = -0.25 from (-inf:0);
    (* type="instance" *) parameter real csa_high = 0.8 from (0:inf);
    (* type="instance" *) parameter real csa_low_knee = 0.05 from (0:inf);
    (* type="instance" *) parameter real csa_high_knee = 0.05 from (0:inf);

    // feedback line: rhigh legs over ground, then legs in the guard well on the CSA output
    (* type="instance" *) parameter real rleg = 400e3 from (0:inf);
    (* type="instance" *) parameter real cleg_ground = 11.8e-15 from [0:inf);
    (* type="instance" *) parameter real cleg_guard = 11.8e-15 from [0:inf);
    (* type="instance" *) parameter real ground_legs = 22 from (0:inf);
    (* type="instance" *) parameter real guard_legs = 28 from (0:inf);

    // shaper: gain and zero (Rpz Cd, set against the feedback), slow pole pair, op-amp pole pair
    (* type="instance" *) parameter real shaper_gain = 0.63 from (0:inf);
    (* type="instance" *) parameter real tz = 4e-6 from (0:inf);
    (* type="instance" *) parameter real ts = 0.8e-6 from (0:inf);
    (* type="instance" *) parameter real qs = 0.5 from (0:inf);
    (* type="instance" *) parameter real ta = 15e-9 from (0:inf);
    (* type="instance" *) parameter real qa = 0.7 from (0:inf);

    // buffer: RC filter, follower and pad
    (* type="instance" *) parameter real tb = 100e-9 from (0:inf);
    (* type="instance" *) parameter real tf = 10e-9 from (0:inf);
    (* type="instance" *) parameter real follower_gain = 0.88 from (0:inf);
    (* type="instance" *) parameter real baseline = 0.7;
    (* type="instance" *) parameter real pad_low = -0.7 from (-inf:0);
    (* type="instance" *) parameter real pad_high = 0.17 from (0:inf);
    (* type="instance" *) parameter real pad_low_knee = 0.05 from (0:inf);
    (* type="instance" *) parameter real pad_high_knee = 0.05 from (0:inf);

    // input-referred noise
    (* type="instance" *) parameter real en = 2e-9 from [0:inf);
    (* type="instance" *) parameter real kf_en = 0 from [0:inf);
    (* type="instance" *) parameter real in_noise = 20e-15 from [0:inf);

    real tau_amp, r_ground, r_guard, c_ground, c_guard;
    genvar i;

    // Smooth limit: a parabola of half-width knee joins the line to each level, so the slope runs
    // from 1 to 0 over 2 knee and the signal is untouched more than one knee from a level.
    analog function real limit;
        input x, low, high, low_knee, high_knee;
        real x, low, high, low_knee, high_knee;
        begin
            if (x > high + high_knee)
                limit = high;
            else if (x > high - high_knee)
                limit = x - (x - high + high_knee) * (x - high + high_knee) / (4.0 * high_knee);
            else if (x < low - low_knee)
                limit = low;
            else if (x < low + low_knee)
                limit = x + (low + low_knee - x) * (low + low_knee - x) / (4.0 * low_knee);
            else
                limit = x;
        end
    endfunction

    analog begin
        tau_amp = a0 / (`M_TWO_PI * gbw);
        r_ground = ground_legs * rleg / `GROUND_SECTIONS;
        r_guard = guard_legs * rleg / `GUARD_SECTIONS;
        c_ground = ground_legs * cleg_ground / `GROUND_SECTIONS;
        c_guard = guard_legs * cleg_guard / `GUARD_SECTIONS;

        // input node
        I(in, vss) <+ cin * ddt(V(in, vss));
        I(in, vss) <+ white_noise(in_noise * in_noise, "parallel");
        I(series_noise, vss) <+ V(series_noise, vss);
        I(series_noise, vss) <+ white_noise(en * en, "series");
        I(series_noise, vss) <+ flicker_noise(kf_en, 1.0, "series_flicker");

        // One-pole amplifier with a clamp at its swing limits. Limiting its drive instead would
        // make the clipped amplifier slew at the limit over tau_amp, microseconds; the clamp
        // conducts what the output passes its limited value by, and holds it from winding up.
        I(amp, vss) <+ V(amp, vss) + ddt(tau_amp * V(amp, vss)) + a0 * (V(in, vss) + V(series_noise, vss));
        I(amp, vss) <+ `CLAMP * a0 * (V(amp, vss)
                                      - limit(V(amp, vss), csa_low, csa_high, csa_low_knee, csa_high_knee));
        V(csa, vss) <+ V(amp, vss);

        // Cf and the line of rhigh legs; each section keeps half its capacitance at either end
        I(in, csa) <+ cf * ddt(V(in, csa));
        V(line[0], in) <+ 0;
        V(line[`SECTIONS], csa) <+ 0;
        for (i = 0; i < `GROUND_SECTIONS; i = i + 1) begin
            I(line[i], line[i + 1]) <+ V(line[i], line[i + 1]) / r_ground;
            I(line[i], vss) <+ 0.5 * c_ground * ddt(V(line[i], vss));
            I(line[i + 1], vss) <+ 0.5 * c_ground * ddt(V(line[i + 1], vss));
        end
        for (i = `GROUND_SECTIONS; i < `SECTIONS; i = i + 1) begin
            I(line[i], line[i + 1]) <+ V(line[i], line[i + 1]) / r_guard;
            I(line[i], csa) <+ 0.5 * c_guard * ddt(V(line[i], csa));
            I(line[i + 1], csa) <+ 0.5 * c_guard * ddt(V(line[i + 1], csa));
        end

        // Shaper. Each pole pair is t^2 y'' + (t/q) y' + y = x, with t y' held on a second node;
        // q is 0.5 for two equal real poles.
        I(shaped, vss) <+ ddt(ts * V(shaped, vss)) - V(shaped_rate, vss);
        I(shaped_rate, vss) <+ ddt(ts * V(shaped_rate, vss)) + V(shaped_rate, vss) / qs + V(shaped, vss)
                               + shaper_gain * (V(csa, vss) + ddt(tz * V(csa, vss)));
        I(sh, vss) <+ ddt(ta * V(sh, vss)) - V(sh_rate, vss);
        I(sh_rate, vss) <+ ddt(ta * V(sh_rate, vss)) + V(sh_rate, vss) / qa + V(sh, vss) - V(shaped, vss);

        // buffer: RC filter, follower into the pad
        I(filter, vss) <+ V(filter, vss) - V(sh, vss) + ddt(tb * V(filter, vss));
        I(follower, vss) <+ V(follower, vss) - V(filter, vss) + ddt(tf * V(follower, vss));
        V(out, vss) <+ baseline + limit(follower_gain * V(follower, vss), pad_low, pad_high,
                                        pad_low_knee, pad_high_knee);
    end
endmodule
