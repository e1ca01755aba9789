// ronhold real-number model: the differential source EMF in, differential volts at the comparator inputs out.
// The front buffers are the static curves of inbuf and efdiff, each scaled to its gain at the tone, followed by a
// two-pole track response. The switched emitter followers follow it per side as in equation (2) of the reference
// paper, the held value takes a fitted track-to-hold term and noise at the sampling instant, and in hold it droops
// and picks up feedthrough that depends on the trim code. outbuf is a fitted term in the held value and the slope
// at the sampling instant. Every coefficient comes from plusargs, which the model bench fits from block
// simulations at the same corner.

`timescale 1fs / 1fs

module ronhold_model;

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE = 1.602176634e-19;

  // front buffers and track response
  real inbuf_c1, inbuf_c2, inbuf_c3, inbuf_c4, inbuf_c5;
  real efdiff_c1, efdiff_c2, efdiff_c3, efdiff_c4, efdiff_c5;
  real f0_hz, q_factor;

  // switched emitter followers
  real temp_c, c_hold_f, i_tail_a;

  // track-to-hold term, referred to the frequency that it was fitted at
  real t2h_gain, t2h_slope, t2h_k2, t2h_k3, t2h_ks, omega_fit;

  // hold
  real ft0_re, ft0_im, ft1_re, ft1_im, trim_code, droop_rate;
  real noise_v;
  integer seed;

  // outbuf, read in hold
  real out_gain, out_slope, out_k2, out_k3, out_ks;

  // state
  real dt;
  real y, y_dot;                // two-pole output and its slope, at Q1's bases
  real v_base, v_base_dot;      // differential at Q1's bases
  real v_hold_p, v_hold_n;      // emitter side of each follower
  real v_track, v_track_dot;    // differential hold node in track
  real v_buffer;                // differential at efdiff's input
  real held, base_at_sample, base_dot_at_sample;
  real v_hold, v_out;
  real sampled, sampled_dot;    // the followers' value at the last sampling instant
  bit holding, from_efdiff;
  real vt;

  function automatic real required(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) begin
      $display("ronhold_model: plusarg +%s is missing", name);
      $fatal(1);
    end
    return value;
  endfunction

  task automatic load(input real step_s, input bit at_efdiff);
    dt = step_s;
    from_efdiff = at_efdiff;
    f0_hz = required("f0_hz");
    q_factor = required("q_factor");
    inbuf_c1 = required("inbuf_c1");
    inbuf_c2 = required("inbuf_c2");
    inbuf_c3 = required("inbuf_c3");
    inbuf_c4 = required("inbuf_c4");
    inbuf_c5 = required("inbuf_c5");
    efdiff_c1 = required("efdiff_c1");
    efdiff_c2 = required("efdiff_c2");
    efdiff_c3 = required("efdiff_c3");
    efdiff_c4 = required("efdiff_c4");
    efdiff_c5 = required("efdiff_c5");
    temp_c = required("temp_c");
    c_hold_f = required("c_hold_f");
    i_tail_a = required("i_tail_a");
    t2h_gain = required("t2h_gain");
    t2h_slope = required("t2h_slope");
    t2h_k2 = required("t2h_k2");
    t2h_k3 = required("t2h_k3");
    t2h_ks = required("t2h_ks");
    omega_fit = required("omega_fit");
    ft0_re = required("ft0_re");
    ft0_im = required("ft0_im");
    ft1_re = required("ft1_re");
    ft1_im = required("ft1_im");
    trim_code = required("trim_code");
    droop_rate = required("droop_rate");
    noise_v = required("noise_v");
    seed = $rtoi(required("seed"));
    out_gain = required("out_gain");
    out_slope = required("out_slope");
    out_k2 = required("out_k2");
    out_k3 = required("out_k3");
    out_ks = required("out_ks");
    if (f0_hz <= 0 || q_factor <= 0 || c_hold_f <= 0 || i_tail_a <= 0 || omega_fit <= 0) begin
      $display("ronhold_model: f0_hz, q_factor, c_hold_f, i_tail_a and omega_fit must be positive");
      $fatal(1);
    end
    // RK4 on the track response stays accurate to about a tenth of a radian a step
    if (2.0 * 3.141592653589793 * f0_hz * dt > 0.1) begin
      $display("ronhold_model: a %g s step is too coarse for f0_hz = %g", dt, f0_hz);
      $fatal(1);
    end

    vt = BOLTZMANN * (temp_c + 273.15) / CHARGE;
    y = 0;
    y_dot = 0;
    v_hold_p = 0;
    v_hold_n = 0;
    v_track = 0;
    v_track_dot = 0;
    holding = 0;
    held = 0;
    v_hold = 0;
  endtask

  // two-pole track response: y'' = w0^2 (u - y) - (w0 / Q) y', one RK4 step with u held
  function automatic real accel(input real u, input real position, input real velocity);
    real w0;
    w0 = 2.0 * 3.141592653589793 * f0_hz;
    return w0 * w0 * (u - position) - w0 / q_factor * velocity;
  endfunction

  task automatic track_response(input real u);
    real k1y, k1v, k2y, k2v, k3y, k3v, k4y, k4v;
    k1y = y_dot;
    k1v = accel(u, y, y_dot);
    k2y = y_dot + dt / 2 * k1v;
    k2v = accel(u, y + dt / 2 * k1y, y_dot + dt / 2 * k1v);
    k3y = y_dot + dt / 2 * k2v;
    k3v = accel(u, y + dt / 2 * k2y, y_dot + dt / 2 * k2v);
    k4y = y_dot + dt * k3v;
    k4v = accel(u, y + dt * k3y, y_dot + dt * k3v);
    y = y + dt / 6 * (k1y + 2 * k2y + 2 * k3y + k4y);
    y_dot = y_dot + dt / 6 * (k1v + 2 * k2v + 2 * k3v + k4v);
  endtask

  // static curve of a buffer, without its offset
  function automatic real curve(input real x, input real c1, input real c2, input real c3,
                                input real c4, input real c5);
    return x * (c1 + x * (c2 + x * (c3 + x * (c4 + x * c5))));
  endfunction

  // equation (2), one side: v_h = v_b - V_T ln(1 + i_CH / I_T1) with i_CH = C_H dv_h/dt.
  // Each side has its own tail here, so I_T1 is that side's current. The step is solved for
  // z = ln(I_C / I_T1), where the residual is convex and increasing and Newton cannot overshoot
  // into a negative collector current.
  function automatic real follower(input real vb, input real vh_previous);
    real z, step, per_volt, residual, slope;
    integer iteration;
    per_volt = c_hold_f / (dt * i_tail_a);
    z = 0;
    step = 1;
    for (iteration = 0; iteration < 20 && (step > 1e-12 || step < -1e-12); iteration = iteration + 1) begin
      residual = ($exp(z) - 1.0) / per_volt + vt * z + vh_previous - vb;
      slope = $exp(z) / per_volt + vt;
      step = residual / slope;
      z = z - step;
      if (z < -30.0) z = -30.0;
    end
    return vh_previous + ($exp(z) - 1.0) / per_volt;
  endfunction

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // one time step; hold is 1 from the core's track-to-hold crossing to its hold-to-track crossing
  task automatic advance(input real vin, input bit hold);
    real previous_track, ft_re, ft_im, x, x_dot, out_dot;

    // front buffers: inbuf's and efdiff's static curves, then the track response at Q1's bases.
    // The core block run drives efdiff directly, and so does the model when it is fitted to it.
    v_buffer = from_efdiff ? vin : curve(vin, inbuf_c1, inbuf_c2, inbuf_c3, inbuf_c4, inbuf_c5);
    track_response(curve(v_buffer, efdiff_c1, efdiff_c2, efdiff_c3, efdiff_c4, efdiff_c5));
    v_base = y;
    v_base_dot = y_dot;

    // followers, each side at half the differential
    previous_track = v_track;
    v_hold_p = follower(v_base / 2, v_hold_p);
    v_hold_n = follower(-v_base / 2, v_hold_n);
    v_track = v_hold_p - v_hold_n;
    v_track_dot = (v_track - previous_track) / dt;

    if (hold && !holding) begin
      // track-to-hold: gain and aperture, the fitted distortion, then noise
      x = v_track;
      x_dot = v_track_dot / omega_fit;
      sampled = x;
      sampled_dot = v_track_dot;
      held = t2h_gain * x + t2h_slope * x_dot + t2h_k2 * x * x + t2h_k3 * x * x * x
             + t2h_ks * x * x * x_dot;
      if (noise_v > 0) held = held + noise_v * gaussian();
      base_at_sample = v_base;
      base_dot_at_sample = v_base_dot;
      v_hold = held;
    end else if (hold) begin
      // hold: droop, and feedthrough of the bases' movement since the sample, a line in trim code
      held = held * (1.0 - droop_rate * dt);
      ft_re = ft0_re + ft1_re * trim_code;
      ft_im = ft0_im + ft1_im * trim_code;
      v_hold = held + t2h_gain * (ft_re * (v_base - base_at_sample)
                                  + ft_im * (v_base_dot - base_dot_at_sample) / omega_fit);
    end else begin
      v_hold = t2h_gain * v_track;
    end
    holding = hold;

    // outbuf: in hold its slope term is the followers' slope at the sample, as in its fit
    out_dot = (hold ? sampled_dot : v_track_dot) / omega_fit;
    v_out = out_gain * v_hold + out_slope * out_dot + out_k2 * v_hold * v_hold
            + out_k3 * v_hold * v_hold * v_hold + out_ks * v_hold * v_hold * out_dot;
  endtask

endmodule
