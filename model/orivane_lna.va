// ------------------------------------------------------------------------------
// orivane_lna.va    behavioural model of the Orivane receive LNA
// ------------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module orivane_lna(rfin, rfout, en, gnd);
    inout rfin, rfout, en, gnd;
    electrical rfin, rfout, en, gnd;

    // input branch current, series capacitor, resonator, its flux, enable
    // state, output inductor current
    electrical input_current, input_cap, shape, shape_flux, state, output_current;

    // ==========================================================================
    // Parameters
    // ==========================================================================

    // input admittance, series R-L-C
    parameter real r_in      = 20       from (0:inf);    // ohm
    parameter real l_in      = 0        from [0:inf);    // H
    parameter real c_in      = 136e-15  from [0:inf);    // F, 0 leaves it out

    // band shape
    parameter real f_ref     = 28e9     from (0:inf);    // Hz, unity gain here
    parameter real f0        = 28e9     from (0:inf);    // Hz
    parameter real q_shape   = 0.1      from (0:inf);

    // transfer and compression
    parameter real gm        = 0.3      from [0:inf);    // S
    parameter real v_sat     = 0.1      from (0:inf);    // V

    // output admittance, parallel G with C or L
    parameter real g_out     = 20e-3    from (0:inf);    // S
    parameter real c_out     = 0        from [0:inf);    // F
    parameter real l_out     = 0        from [0:inf);    // H, 0 leaves it out

    // enable
    parameter real tau_wake  = 10e-9    from (0:inf);    // s
    parameter real v_th      = 1.25;                     // V
    parameter real v_w       = 0.05     from (0:inf);    // V

    // input noise current
    parameter real i_n2      = 0        from [0:inf);    // A^2/Hz

    // The inner currents are carried as node voltages across this resistance,
    // so that they sit near the RF node voltages in the solver's tolerances.
    localparam real r_state  = 50;                       // ohm
    localparam real r_shape  = 1e3;                      // ohm

    real w0, mistune, gain_at_ref, i_input, v_limited, enabled;

    analog begin
        w0          = 2 * `M_PI * f0;
        mistune     = f_ref / f0 - f0 / f_ref;
        gain_at_ref = sqrt(1 + q_shape * q_shape * mistune * mistune);

        // ======================================================================
        // Input
        // ======================================================================

        // r_in i + l_in di/dt + v_c = V(rfin)
        i_input = V(input_current) / r_state;
        I(rfin, gnd)      <+ i_input;
        I(input_current)  <+ (l_in * ddt(i_input) + r_in * i_input + V(input_cap) - V(rfin, gnd)) / r_state;

        // c_in dv_c/dt = i
        if (c_in > 0)
            I(input_cap)  <+ c_in * ddt(V(input_cap)) - i_input;
        else
            I(input_cap)  <+ V(input_cap) / r_state;

        I(rfin, gnd)      <+ white_noise(i_n2, "input");

        // ======================================================================
        // Band shape
        // ======================================================================

        // V(shape) / V(rfin) = gain_at_ref / (1 + j q (f/f0 - f0/f)), which is
        // of magnitude 1 at f_ref; V(shape_flux) is the flux times w0
        I(shape)          <+ (V(shape) - gain_at_ref * V(rfin, gnd)) / r_shape
                             + q_shape / (w0 * r_shape) * ddt(V(shape))
                             + q_shape * V(shape_flux) / r_shape;
        I(shape_flux)     <+ (ddt(V(shape_flux)) / w0 - V(shape)) / r_shape;

        // ======================================================================
        // Compression
        // ======================================================================

        v_limited = v_sat * tanh(V(shape) / v_sat);

        // ======================================================================
        // Enable
        // ======================================================================

        // tau_wake ds/dt + s = e(V(en))
        enabled = 0.5 * (1 + tanh((V(en, gnd) - v_th) / v_w));
        I(state)          <+ tau_wake * ddt(V(state)) + V(state) - enabled;

        // ======================================================================
        // Output
        // ======================================================================

        I(rfout, gnd)     <+ -gm * V(state) * v_limited;
        I(rfout, gnd)     <+ g_out * V(rfout, gnd) + c_out * ddt(V(rfout, gnd));

        // l_out di/dt = V(rfout)
        if (l_out > 0) begin
            I(rfout, gnd)     <+ V(output_current) / r_state;
            I(output_current) <+ (l_out * ddt(V(output_current) / r_state) - V(rfout, gnd)) / r_state;
        end else
            I(output_current) <+ V(output_current) / r_state;
    end
endmodule
