// coil-span LNA behavioural model

`include "constants.vams"
`include "disciplines.vams"

// Two-port in 50 ohm waves. The input is a series R-L-C to ground, and the
// gain is driven by the incident wave at the input, 2 a1 = V(in) + 50 I(in),
// which is the source EMF behind a 50 ohm source. The output is a wave port,
// b2 = S21 a1 + S22 a2, so S21 and S22 do not depend on each other.
module lna_model(in, out);
    inout in, out;
    electrical in, out;
    electrical in_l, in_r;
    electrical drive, low_w, low_u, low_y, high_w, high_u, source;
    electrical incident, reflect_w, reflect_u, reflect;

    branch (in, in_l) input_coil;
    branch (out) output_port;

    // input port, series R-L-C; a capacitance of 0 leaves the capacitor out
    parameter real r_in = 50.0 from (0:inf);
    parameter real l_in = 0.0 from [0:inf);
    parameter real c_in = 0.0 from [0:inf);

    // output port impedance, series R-L-C, seen through S22
    parameter real r_out = 50.0 from (0:inf);
    parameter real l_out = 0.0 from [0:inf);
    parameter real c_out = 0.0 from [0:inf);

    // S21: midband factor, low pole pair with the coupling zeros at DC, high pole pair with its zeros
    parameter real gain = 1.0;
    parameter real f_low = 2e9 from (0:inf);
    parameter real q_low = 1.0 from (0:inf);
    parameter real f_high = 14e9 from (0:inf);
    parameter real q_high = 1.0 from (0:inf);
    parameter real zero_a1 = 0.0;
    parameter real zero_a2 = 0.0;

    // cubic: the source EMF at which the fundamental gain has fallen to 2/3
    parameter real v_knee = 0.1 from (0:inf);

    // input-referred noise of the source EMF: white, rising as f squared, falling as 1/f squared
    parameter real noise_white = 0.0 from [0:inf);
    parameter real noise_f2 = 0.0 from [0:inf);
    parameter real noise_f_2 = 0.0 from [0:inf);

    real w_low, w_high, x, y;
    real n0, n1, n2, d1, d2;

    analog begin
        w_low = `M_TWO_PI * f_low;
        w_high = `M_TWO_PI * f_high;

        // S22 = (Zout - 50)/(Zout + 50) as n(s)/d(s)
        if (c_out > 0) begin
            n0 = 1.0;
            n1 = (r_out - 50.0) * c_out;
            n2 = l_out * c_out;
            d1 = (r_out + 50.0) * c_out;
            d2 = l_out * c_out;
        end else begin
            n0 = (r_out - 50.0) / (r_out + 50.0);
            n1 = l_out / (r_out + 50.0);
            n2 = 0.0;
            d1 = l_out / (r_out + 50.0);
            d2 = 0.0;
        end

        // input port
        V(input_coil) <+ l_in * ddt(I(input_coil));
        if (c_in > 0)
            I(in_l, in_r) <+ c_in * ddt(V(in_l, in_r));
        else
            V(in_l, in_r) <+ 0.0;
        I(in_r) <+ V(in_r) / r_in;

        // cubic on the source EMF, held flat beyond its peak
        x = V(in) + 50.0 * I(input_coil);
        if (x > v_knee)
            y = 2.0 * v_knee / 3.0;
        else if (x < -v_knee)
            y = -2.0 * v_knee / 3.0;
        else
            y = x - x * x * x / (3.0 * v_knee * v_knee);
        I(drive) <+ V(drive) - y;
        I(drive) <+ white_noise(noise_white, "input white");
        I(drive) <+ flicker_noise(noise_f2, -2.0, "input rising");
        I(drive) <+ flicker_noise(noise_f_2, 2.0, "input falling");

        // low pair: (s/w)^2 / (1 + s/(q w) + (s/w)^2)
        I(low_u) <+ V(low_u) - ddt(V(low_w));
        I(low_w) <+ V(low_w) + ddt(V(low_w)) / (q_low * w_low) + ddt(V(low_u)) / (w_low * w_low) - V(drive);
        I(low_y) <+ V(low_y) - ddt(V(low_u)) / (w_low * w_low);

        // high pair: (1 + a1 s + a2 s^2) / (1 + s/(q w) + (s/w)^2)
        I(high_u) <+ V(high_u) - ddt(V(high_w));
        I(high_w) <+ V(high_w) + ddt(V(high_w)) / (q_high * w_high) + ddt(V(high_u)) / (w_high * w_high) - V(low_y);
        I(source) <+ V(source) - gain * (V(high_w) + zero_a1 * V(high_u) + zero_a2 * ddt(V(high_u)));

        // output wave port: V(out) - 50 I(out) = S21 (2 a1) + 2 S22 a2
        I(incident) <+ V(incident) - 0.5 * (V(out) + 50.0 * I(output_port));
        I(reflect_u) <+ V(reflect_u) - ddt(V(reflect_w));
        I(reflect_w) <+ V(reflect_w) + d1 * ddt(V(reflect_w)) + d2 * ddt(V(reflect_u)) - V(incident);
        I(reflect) <+ V(reflect) - (n0 * V(reflect_w) + n1 * V(reflect_u) + n2 * ddt(V(reflect_u)));
        V(output_port) <+ 50.0 * I(output_port) + V(source) + 2.0 * V(reflect);
    end
endmodule
