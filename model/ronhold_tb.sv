// Testbench of the ronhold model: a coherent tone, the 10 GHz clock, and one read per hold phase.
// In chain mode the tone is the source EMF; in core mode it is at efdiff's input, as in the core block
// run. Each row holds the read, the followers' value and slope at the sampling instant, and the
// inbuf output, the Q1 bases and the hold nodes at the read.

`timescale 1fs / 1fs

module ronhold_tb;

  localparam real PI = 3.141592653589793;

  ronhold_model model ();

  real step_s, tone_hz, amplitude_v, first_edge_s, core_delay_s, read_delay_s, period_s;
  integer settle, samples, out, k;
  string mode, path;
  bit core_only;

  real t, offset, read_time, fraction;
  real previous_out, previous_buffer, previous_base, previous_hold;
  integer n, phase, steps_per_period, first_sample;

  initial begin
    if (!$value$plusargs("mode=%s", mode)) mode = "chain";
    if (mode != "chain" && mode != "core") begin
      $display("ronhold_tb: +mode=%s is neither chain nor core", mode);
      $fatal(1);
    end
    core_only = mode == "core";
    if (!$value$plusargs("out=%s", path)) begin
      $display("ronhold_tb: plusarg +out is missing");
      $fatal(1);
    end
    step_s = model.required("step_s");
    tone_hz = model.required("tone_hz");
    amplitude_v = model.required("amplitude_v");
    period_s = model.required("period_s");
    first_edge_s = model.required("first_edge_s");
    core_delay_s = model.required("core_delay_s");
    read_delay_s = model.required("read_delay_s");
    settle = $rtoi(model.required("settle"));
    samples = $rtoi(model.required("samples"));
    if (step_s <= 0 || step_s > 1e-12 || period_s < 20 * step_s || samples < 1 || settle < 0) begin
      $display("ronhold_tb: step_s must lie in (0, 1 ps], period_s over 20 steps, samples >= 1, settle >= 0");
      $fatal(1);
    end
    model.load(step_s, core_only);

    out = $fopen(path, "w");
    if (out == 0) begin
      $display("ronhold_tb: cannot write %s", path);
      $fatal(1);
    end

    // The time grid puts a step exactly on every core track-to-hold crossing, because the
    // followers' value is sampled at a step; reads in between are interpolated.
    steps_per_period = $rtoi(period_s / step_s + 0.5);
    if ($abs(steps_per_period * step_s - period_s) > 1e-6 * step_s || steps_per_period % 2) begin
      $display("ronhold_tb: period_s is not an even number of steps");
      $fatal(1);
    end
    offset = first_edge_s + core_delay_s;
    offset = offset - step_s * $floor(offset / step_s);
    first_sample = $rtoi((first_edge_s + core_delay_s - offset) / step_s + 0.5);

    k = 0;
    n = 0;
    previous_out = 0;
    previous_buffer = 0;
    previous_base = 0;
    previous_hold = 0;
    while (k < settle + samples) begin
      t = offset + n * step_s;
      phase = (n - first_sample) % steps_per_period;
      if (phase < 0) phase = phase + steps_per_period;
      model.advance(amplitude_v * $sin(2 * PI * tone_hz * t), phase < steps_per_period / 2);

      read_time = first_edge_s + k * period_s + read_delay_s;
      if (t >= read_time) begin
        fraction = (t - read_time) / step_s;
        if (k >= settle)
          $fdisplay(out, "%0d %.15e %.15e %.15e %.15e %.15e %.15e %.15e", k - settle, read_time,
                    model.v_out + (previous_out - model.v_out) * fraction,
                    model.sampled, model.sampled_dot,
                    model.v_buffer + (previous_buffer - model.v_buffer) * fraction,
                    model.v_base + (previous_base - model.v_base) * fraction,
                    model.v_hold + (previous_hold - model.v_hold) * fraction);
        k = k + 1;
      end
      previous_out = model.v_out;
      previous_buffer = model.v_buffer;
      previous_base = model.v_base;
      previous_hold = model.v_hold;
      n = n + 1;
    end
    $fclose(out);
    $finish;
  end

endmodule
