// coil-span differential LNA, one half

`include "constants.vams"
`include "disciplines.vams"

// One half of dlna in 50 ohm waves, with a mode input. Both paths are
// driven by the incident wave at the input, 2 a1 = V(in) + 50 I(in), the
// source EMF behind the half's 50 ohm source. Each port is a wave port,
// b = S a, whose reflection is the mode-weighted sum of the two paths'
// series R-L-C reflections, and b2 = S21 (2 a1)/2 + S22 a2 with S21 the
// mode-weighted sum of the two paths' gains.
//
// High gain: the lna_model terms, a cubic on the EMF, the low pole pair
// with the coupling zeros at DC and the high pole pair with its zeros.
// Low gain: the bypass, y = L(u - low_cubic u^3) with the threshold
// limiter L(w) = w / (1 + (|w|/low_limit)^low_order)^(1/low_order), then
// its own two pole pairs.
// Mode: lowgain passes a smoothstep that is exactly 0 below mode_off and
// exactly 1 above mode_on. The bypass weight follows it through a lag of
// tau_bypass. The amplifier follows a bias state with the bias nodes'
// time constant tau_bias, and its gain rises from that state as
// exp(-wake_steepness (1 - state)), as a bipolar's gm rises from its base.
module dlna_half(in, out, mode);
    inout in, out;
    input mode;
    electrical in, out, mode;
    electrical incident_in, in_high_w, in_high_u, in_low_w, in_low_u;
    electrical incident_out, out_high_w, out_high_u, out_low_w, out_low_u;
    electrical drive, low_w, low_u, low_y, high_w, high_u;
    electrical bypass_drive, bypass_low_w, bypass_low_u, bypass_low_y, bypass_high_w, bypass_high_u;
    electrical bias, bypass, source, reflect_in, reflect_out;

    branch (in) input_port;
    branch (out) output_port;

    // high-gain ports, series R-L-C; a capacitance of 0 leaves the capacitor out
    parameter real r_in = 50.0 from (0:inf);
    parameter real l_in = 0.0 from [0:inf);
    parameter real c_in = 0.0 from [0:inf);
    parameter real r_out = 50.0 from (0:inf);
    parameter real l_out = 0.0 from [0:inf);
    parameter real c_out = 0.0 from [0:inf);

    // high-gain S21: midband factor, low pair with the coupling zeros at DC, high pair with its zeros
    parameter real gain = 1.0;
    parameter real f_low = 2e9 from (0:inf);
    parameter real q_low = 1.0 from (0:inf);
    parameter real f_high = 14e9 from (0:inf);
    parameter real q_high = 1.0 from (0:inf);
    parameter real zero_a1 = 0.0;
    parameter real zero_a2 = 0.0;

    // high-gain cubic: the EMF at which the fundamental gain has fallen to 2/3
    parameter real v_knee = 0.1 from (0:inf);

    // high-gain input-referred noise of the EMF: white, rising as f squared, falling as 1/f squared
    parameter real noise_white = 0.0 from [0:inf);
    parameter real noise_f2 = 0.0 from [0:inf);
    parameter real noise_f_2 = 0.0 from [0:inf);

    // low-gain ports
    parameter real low_r_in = 50.0 from (0:inf);
    parameter real low_l_in = 0.0 from [0:inf);
    parameter real low_c_in = 0.0 from [0:inf);
    parameter real low_r_out = 50.0 from (0:inf);
    parameter real low_l_out = 0.0 from [0:inf);
    parameter real low_c_out = 0.0 from [0:inf);

    // low-gain S21, in the form of high gain's
    parameter real low_gain = 0.5;
    parameter real low_f_low = 1e9 from (0:inf);
    parameter real low_q_low = 0.7 from (0:inf);
    parameter real low_f_high = 20e9 from (0:inf);
    parameter real low_q_high = 0.7 from (0:inf);
    parameter real low_zero_a1 = 0.0;
    parameter real low_zero_a2 = 0.0;

    // low-gain nonlinearity: the switches' weak cubic in 1/V^2, the limiter's onset in V and its sharpness
    parameter real low_cubic = 0.0 from [0:inf);
    parameter real low_limit = 10.0 from (0:inf);
    parameter real low_order = 8.0 from [4:inf);

    // low-gain input-referred noise of the EMF
    parameter real low_noise_white = 0.0 from [0:inf);
    parameter real low_noise_f2 = 0.0 from [0:inf);
    parameter real low_noise_f_2 = 0.0 from [0:inf);

    // mode: the limiter's ends on the lowgain pin, the bypass lag, the bias time constant and the wake
    parameter real mode_off = 0.3;
    parameter real mode_on = 0.9;
    parameter real tau_bypass = 1e-9 from (0:inf);
    parameter real tau_bias = 12e-9 from (0:inf);
    parameter real wake_steepness = 20.0 from (0:inf);
    parameter real wake_leak = 0.0 from [0:1);

    real w_low, w_high, lw_low, lw_high;
    real n0_hi, n1_hi, n2_hi, d1_hi, d2_hi, n0_li, n1_li, n2_li, d1_li, d2_li;
    real n0_ho, n1_ho, n2_ho, d1_ho, d2_ho, n0_lo, n1_lo, n2_lo, d1_lo, d2_lo;
    real emf, y, w, onset, level, lowgain, state, wake, high_weight, low_weight;

    analog begin
        w_low = `M_TWO_PI * f_low;
        w_high = `M_TWO_PI * f_high;
        lw_low = `M_TWO_PI * low_f_low;
        lw_high = `M_TWO_PI * low_f_high;

        // each port's reflection (Z - 50)/(Z + 50) as n(s)/d(s)
        if (c_in > 0) begin
            n0_hi = 1.0;
            n1_hi = (r_in - 50.0) * c_in;
            n2_hi = l_in * c_in;
            d1_hi = (r_in + 50.0) * c_in;
            d2_hi = l_in * c_in;
        end else begin
            n0_hi = (r_in - 50.0) / (r_in + 50.0);
            n1_hi = l_in / (r_in + 50.0);
            n2_hi = 0.0;
            d1_hi = l_in / (r_in + 50.0);
            d2_hi = 0.0;
        end
        if (low_c_in > 0) begin
            n0_li = 1.0;
            n1_li = (low_r_in - 50.0) * low_c_in;
            n2_li = low_l_in * low_c_in;
            d1_li = (low_r_in + 50.0) * low_c_in;
            d2_li = low_l_in * low_c_in;
        end else begin
            n0_li = (low_r_in - 50.0) / (low_r_in + 50.0);
            n1_li = low_l_in / (low_r_in + 50.0);
            n2_li = 0.0;
            d1_li = low_l_in / (low_r_in + 50.0);
            d2_li = 0.0;
        end
        if (c_out > 0) begin
            n0_ho = 1.0;
            n1_ho = (r_out - 50.0) * c_out;
            n2_ho = l_out * c_out;
            d1_ho = (r_out + 50.0) * c_out;
            d2_ho = l_out * c_out;
        end else begin
            n0_ho = (r_out - 50.0) / (r_out + 50.0);
            n1_ho = l_out / (r_out + 50.0);
            n2_ho = 0.0;
            d1_ho = l_out / (r_out + 50.0);
            d2_ho = 0.0;
        end
        if (low_c_out > 0) begin
            n0_lo = 1.0;
            n1_lo = (low_r_out - 50.0) * low_c_out;
            n2_lo = low_l_out * low_c_out;
            d1_lo = (low_r_out + 50.0) * low_c_out;
            d2_lo = low_l_out * low_c_out;
        end else begin
            n0_lo = (low_r_out - 50.0) / (low_r_out + 50.0);
            n1_lo = low_l_out / (low_r_out + 50.0);
            n2_lo = 0.0;
            d1_lo = low_l_out / (low_r_out + 50.0);
            d2_lo = 0.0;
        end

        // mode: smoothstep of the lowgain pin, exactly 0 and 1 at its ends
        level = (V(mode) - mode_off) / (mode_on - mode_off);
        if (level <= 0.0)
            lowgain = 0.0;
        else if (level >= 1.0)
            lowgain = 1.0;
        else
            lowgain = level * level * (3.0 - 2.0 * level);

        // bypass weight, a fast lag both ways
        I(bypass) <+ V(bypass) + tau_bypass * ddt(V(bypass)) - lowgain;

        // bias state, a lag with the bias nodes' time constant
        I(bias) <+ V(bias) + tau_bias * ddt(V(bias)) - (1.0 - lowgain);

        // weights: the amplifier wakes steeply from its bias state, behind its output switches
        // Both lags stay within 0 and 1 by themselves. Leave them unclamped, since OpenVAF's
        // min and max at a bound gave the input port a wrong small-signal reflection.
        state = V(bias);
        wake = (exp(-wake_steepness * (1.0 - state)) - exp(-wake_steepness)) / (1.0 - exp(-wake_steepness));
        low_weight = V(bypass);
        high_weight = (1.0 - low_weight) * (wake_leak + (1.0 - wake_leak) * wake);

        // input wave: a1 = (V + 50 I)/2, and 2 a1 is the source EMF
        emf = V(in) + 50.0 * I(input_port);
        I(incident_in) <+ V(incident_in) - 0.5 * emf;

        // high gain: cubic on the EMF, held flat beyond its peak, then the input noise
        if (emf > v_knee)
            y = 2.0 * v_knee / 3.0;
        else if (emf < -v_knee)
            y = -2.0 * v_knee / 3.0;
        else
            y = emf - emf * emf * emf / (3.0 * v_knee * v_knee);
        I(drive) <+ V(drive) - y;
        I(drive) <+ white_noise(noise_white, "input white");
        I(drive) <+ flicker_noise(noise_f2, -2.0, "input rising");
        I(drive) <+ flicker_noise(noise_f_2, 2.0, "input falling");

        // high gain, low pair: (s/w)^2 / (1 + s/(q w) + (s/w)^2)
        I(low_u) <+ V(low_u) - ddt(V(low_w));
        I(low_w) <+ V(low_w) + ddt(V(low_w)) / (q_low * w_low) + ddt(V(low_u)) / (w_low * w_low) - V(drive);
        I(low_y) <+ V(low_y) - ddt(V(low_u)) / (w_low * w_low);

        // high gain, high pair: (1 + a1 s + a2 s^2) / (1 + s/(q w) + (s/w)^2)
        I(high_u) <+ V(high_u) - ddt(V(high_w));
        I(high_w) <+ V(high_w) + ddt(V(high_w)) / (q_high * w_high) + ddt(V(high_u)) / (w_high * w_high) - V(low_y);

        // low gain: weak cubic, then the threshold limiter, then the input noise
        w = emf - low_cubic * emf * emf * emf;
        onset = abs(w) / low_limit;
        if (onset > 1e-6)
            y = w / pow(1.0 + pow(onset, low_order), 1.0 / low_order);
        else
            y = w;
        I(bypass_drive) <+ V(bypass_drive) - y;
        I(bypass_drive) <+ white_noise(low_noise_white, "low input white");
        I(bypass_drive) <+ flicker_noise(low_noise_f2, -2.0, "low input rising");
        I(bypass_drive) <+ flicker_noise(low_noise_f_2, 2.0, "low input falling");

        // low gain, low pair
        I(bypass_low_u) <+ V(bypass_low_u) - ddt(V(bypass_low_w));
        I(bypass_low_w) <+ V(bypass_low_w) + ddt(V(bypass_low_w)) / (low_q_low * lw_low)
            + ddt(V(bypass_low_u)) / (lw_low * lw_low) - V(bypass_drive);
        I(bypass_low_y) <+ V(bypass_low_y) - ddt(V(bypass_low_u)) / (lw_low * lw_low);

        // low gain, high pair
        I(bypass_high_u) <+ V(bypass_high_u) - ddt(V(bypass_high_w));
        I(bypass_high_w) <+ V(bypass_high_w) + ddt(V(bypass_high_w)) / (low_q_high * lw_high)
            + ddt(V(bypass_high_u)) / (lw_high * lw_high) - V(bypass_low_y);

        // blend the two paths by the mode weights
        I(source) <+ V(source)
            - high_weight * gain * (V(high_w) + zero_a1 * V(high_u) + zero_a2 * ddt(V(high_u)))
            - low_weight * low_gain * (V(bypass_high_w) + low_zero_a1 * V(bypass_high_u)
                + low_zero_a2 * ddt(V(bypass_high_u)));

        // input reflection of each path: d(s) w = a1, b = n(s) w
        I(in_high_u) <+ V(in_high_u) - ddt(V(in_high_w));
        I(in_high_w) <+ V(in_high_w) + d1_hi * ddt(V(in_high_w)) + d2_hi * ddt(V(in_high_u)) - V(incident_in);
        I(in_low_u) <+ V(in_low_u) - ddt(V(in_low_w));
        I(in_low_w) <+ V(in_low_w) + d1_li * ddt(V(in_low_w)) + d2_li * ddt(V(in_low_u)) - V(incident_in);

        // input wave port: V(in) - 50 I(in) = 2 S11 a1
        I(reflect_in) <+ V(reflect_in)
            - (1.0 - low_weight) * (n0_hi * V(in_high_w) + n1_hi * V(in_high_u) + n2_hi * ddt(V(in_high_u)))
            - low_weight * (n0_li * V(in_low_w) + n1_li * V(in_low_u) + n2_li * ddt(V(in_low_u)));
        V(input_port) <+ 50.0 * I(input_port) + 2.0 * V(reflect_in);

        // output reflection of each path
        I(incident_out) <+ V(incident_out) - 0.5 * (V(out) + 50.0 * I(output_port));
        I(out_high_u) <+ V(out_high_u) - ddt(V(out_high_w));
        I(out_high_w) <+ V(out_high_w) + d1_ho * ddt(V(out_high_w)) + d2_ho * ddt(V(out_high_u)) - V(incident_out);
        I(out_low_u) <+ V(out_low_u) - ddt(V(out_low_w));
        I(out_low_w) <+ V(out_low_w) + d1_lo * ddt(V(out_low_w)) + d2_lo * ddt(V(out_low_u)) - V(incident_out);

        // output wave port: V(out) - 50 I(out) = S21 (2 a1) + 2 S22 a2
        I(reflect_out) <+ V(reflect_out)
            - (1.0 - low_weight) * (n0_ho * V(out_high_w) + n1_ho * V(out_high_u) + n2_ho * ddt(V(out_high_u)))
            - low_weight * (n0_lo * V(out_low_w) + n1_lo * V(out_low_u) + n2_lo * ddt(V(out_low_u)));
        V(output_port) <+ 50.0 * I(output_port) + V(source) + 2.0 * V(reflect_out);
    end
endmodule
