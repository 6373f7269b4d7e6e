// ----------------------------------------------------------------------------
// kelstack_env.va  complex-envelope AM-AM and AM-PM model of kelstack
// ----------------------------------------------------------------------------
// The input envelope is the available wave of the 50 ohm source, in volts
// peak (P = |in|^2 / 100 ohm), and the output envelope is the voltage across
// the 50 ohm load, in volts peak. vbat is the battery in volts and code the
// trim code as a voltage (0 to 15).

`include "disciplines.vams"
`include "constants.vams"

module kelstack_env(in_i, in_q, vbat, code, out_i, out_q);
    input in_i, in_q, vbat, code;
    output out_i, out_q;
    electrical in_i, in_q, vbat, code, out_i, out_q;

    // small-signal and large-signal gain, as voltage ratios at 3.0 V, code 8
    parameter real gain_small = 9.0      from (0:inf);
    parameter real gain_large = 13.0     from (0:inf);
    parameter real a_expand   = 0.05     from (0:inf);
    parameter real n_code     = 1.0      from [-4:4];

    // saturation, Rapp smoothness and supply knee
    parameter real a_sat      = 1.35     from (0:inf);
    parameter real smooth     = 1.0      from [0.2:20];
    parameter real v_knee     = 0.6      from [0:2.3];

    // AM-PM in degrees: small-signal phase, its bias and battery slopes,
    // Saleh form against the input amplitude
    parameter real phi_small  = 0.0;
    parameter real phi_code   = 0.0;
    parameter real phi_vbat   = 0.0;
    parameter real alpha      = 0.0;
    parameter real beta       = 0.0      from [0:inf);

    // reference battery and code of gain_small and a_sat
    parameter real vbat_ref   = 3.0      from (0:inf);
    parameter real code_ref   = 8.0      from [0:15];

    real magnitude, square, bias, gain_ss, gain, linear, ceiling, magnitude_out;
    real phase, cosine, sine;

    analog begin
        square    = V(in_i) * V(in_i) + V(in_q) * V(in_q);
        magnitude = sqrt(square + 1e-24);

        // the DAC scales the bias current by (17 + code) / 25
        bias    = (17.0 + V(code)) / (17.0 + code_ref);
        gain_ss = gain_small * pow(max(bias, 1e-3), n_code);

        // deep class AB: the gain rises from its quiescent value toward the
        // large-signal one as the drive grows
        gain   = gain_large - (gain_large - gain_ss) / (1.0 + square / (a_expand * a_expand));
        linear = gain * magnitude;

        // Rapp saturation, ceiling proportional to the headroom above the knee
        ceiling = a_sat * max(V(vbat) - v_knee, 1e-3) / (vbat_ref - v_knee);
        magnitude_out = linear / pow(1.0 + pow(linear / ceiling, 2.0 * smooth), 0.5 / smooth);

        phase  = phi_small + phi_code * (V(code) - code_ref) + phi_vbat * (V(vbat) - vbat_ref)
                 + alpha * square / (1.0 + beta * square);
        phase  = phase * `M_PI / 180.0;
        cosine = cos(phase);
        sine   = sin(phase);

        // out = |out| exp(j phase) in / |in|
        V(out_i) <+ magnitude_out * (cosine * V(in_i) - sine * V(in_q)) / magnitude;
        V(out_q) <+ magnitude_out * (sine * V(in_i) + cosine * V(in_q)) / magnitude;
    end
endmodule
