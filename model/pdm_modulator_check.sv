`timescale 1ns/1ps

module pdm_pulse_meter (
  input logic pdm,
  input real  start_ns
);

  real first_rise = -1.0, last_rise = -1.0, rise = -1.0, high_ns = 0.0, pulse_ns = 0.0;
  int periods = 0;

  // whole periods run from rising edge to rising edge, so a pulse is counted when the next one starts
  always @(posedge pdm) if ($realtime >= start_ns) begin
    if (first_rise < 0.0) first_rise = $realtime;
    else begin
      periods++;
      high_ns += pulse_ns;
      last_rise = $realtime;
    end
    rise = $realtime;
    pulse_ns = 0.0;
  end

  always @(negedge pdm) if (rise >= 0.0) pulse_ns = $realtime - rise;

  function real carrier_khz();
    return periods > 0 ? 1e6 * periods / (last_rise - first_rise) : 0.0;
  endfunction

  function real duty_pct();
    return periods > 0 ? 100.0 * high_ns / (last_rise - first_rise) : 0.0;
  endfunction

endmodule

module pdm_modulator_check;

  localparam real RAMP_NS = 10e3;
  localparam real SETTLE_NS = 60e3;
  localparam real STOP_NS = 160e3;
  localparam real IREF_A = 0.475e-6;
  localparam real ITUN_A = 570e-9;
  localparam real STEP_A = 0.8e-6;
  localparam int MIN_PERIODS = 5;
  localparam real BUMP_A = 1.6e-6;
  localparam real BUMP_AFTER_NS = 500.0;
  localparam real LONG_BUMP_NS = 700.0;
  localparam real SHORT_BUMP_NS = 10.0;

  real vdd = 0.0, vss = 0.0, iref = 0.0, itun = 0.0, zero = 0.0, step = STEP_A;
  real vdd_final, itun_final, fraction;
  logic pdm_zero, pdm_zero_b, pdm_step, pdm_step_b, pdm_bump, pdm_bump_b;
  int failures = 0;

  // bumps of iin inside a gap, for the inertial output
  real bump = 0.0, bump_start_ns, first_edge_ns, output_delay_ns = -1.0;
  int bump_edges = 0, long_edges = -1, short_edges = -1;

  pdm_modulator at_zero (.vdd(vdd), .vss(vss), .iref(iref), .itun(itun), .iin(zero), .pdm(pdm_zero), .pdm_b(pdm_zero_b));
  pdm_modulator at_step (.vdd(vdd), .vss(vss), .iref(iref), .itun(itun), .iin(step), .pdm(pdm_step), .pdm_b(pdm_step_b));
  pdm_modulator at_bump (.vdd(vdd), .vss(vss), .iref(iref), .itun(itun), .iin(bump), .pdm(pdm_bump), .pdm_b(pdm_bump_b));

  pdm_pulse_meter zero_meter (.pdm(pdm_zero), .start_ns(SETTLE_NS));
  pdm_pulse_meter step_meter (.pdm(pdm_step), .start_ns(SETTLE_NS));

  // supply and bias currents ramp from zero, and the latches start unknown
  initial begin
    wait (at_zero.ready && at_step.ready && at_bump.ready);
    vdd_final = at_zero.vdd_v;
    itun_final = ITUN_A * (at_zero.temp_c + 273.15) / 300.15;
    #5;
    while ($realtime < RAMP_NS + 20.0) begin
      fraction = $realtime >= RAMP_NS ? 1.0 : $realtime / RAMP_NS;
      vdd = vdd_final * fraction;
      iref = IREF_A * fraction;
      itun = itun_final * fraction;
      #10;
    end
  end

  // outputs known after start-up, sampled every step and at every change
  always @(pdm_zero or pdm_zero_b or pdm_step or pdm_step_b or pdm_bump or pdm_bump_b) check_known();

  always @(pdm_bump) begin
    if (bump_edges == 0) first_edge_ns = $realtime;
    bump_edges++;
  end

  // The bump starts half a microsecond into a gap and lifts iin_copy above itri_out, which is still
  // rising there. Its rising edge has the shorter delay, so a transport delay would keep a runt.
  // The bump changes iin between the model's steps, as the run driver does.
  task bump_gap(input real width_ns, output int edges);
    @(negedge pdm_bump);
    #(BUMP_AFTER_NS);
    #(15.0 - ($realtime - 10.0 * $floor($realtime / 10.0)));
    bump_edges = 0;
    bump_start_ns = $realtime;
    bump = BUMP_A;
    #(width_ns);
    bump = 0.0;
    #(LONG_BUMP_NS);
    edges = bump_edges;
  endtask

  initial begin
    #(SETTLE_NS);
    bump_gap(LONG_BUMP_NS, long_edges);
    if (long_edges > 0) output_delay_ns = first_edge_ns - bump_start_ns;
    bump_gap(SHORT_BUMP_NS, short_edges);
  end

  initial begin
    #(SETTLE_NS);
    forever begin
      check_known();
      #10;
    end
  end

  task check_known();
    if ($realtime < SETTLE_NS) return;
    // reduce to one bit, since Icarus' $isunknown misreads a concatenation
    if ((^{pdm_zero, pdm_zero_b, pdm_step, pdm_step_b, pdm_bump, pdm_bump_b}) === 1'bx)
      $fatal(1, "FAIL: unknown output at %0.3f us (pdm %b %b %b, pdm_b %b %b %b)", $realtime * 1e-3,
             pdm_zero, pdm_step, pdm_bump, pdm_zero_b, pdm_step_b, pdm_bump_b);
    if (pdm_zero_b !== !pdm_zero || pdm_step_b !== !pdm_step || pdm_bump_b !== !pdm_bump)
      $fatal(1, "FAIL: pdm_b is not the complement of pdm at %0.3f us", $realtime * 1e-3);
  endtask

  task require(input bit condition, input string what);
    if (condition) $display("ok    %s", what);
    else begin
      $display("FAIL  %s", what);
      failures++;
    end
  endtask

  initial begin
    #(STOP_NS);
    $display("zero input: %0d periods, carrier %0.3f kHz, duty %0.3f %%", zero_meter.periods,
             zero_meter.carrier_khz(), zero_meter.duty_pct());
    $display("+%0.1f uA: %0d periods, carrier %0.3f kHz, duty %0.3f %%", STEP_A * 1e6, step_meter.periods,
             step_meter.carrier_khz(), step_meter.duty_pct());
    require(zero_meter.periods >= MIN_PERIODS && step_meter.periods >= MIN_PERIODS, "whole carrier periods after settling");
    require(zero_meter.carrier_khz() >= 75.0 && zero_meter.carrier_khz() <= 125.0, "carrier within 75 to 125 kHz");
    require(zero_meter.duty_pct() >= 48.0 && zero_meter.duty_pct() <= 52.0, "zero-input duty within 48 to 52 %");
    require(step_meter.duty_pct() > zero_meter.duty_pct(), "positive input raises the duty");
    $display("bump of %0.1f uA: %0d edges after %0.0f ns, %0d after %0.0f ns, output delay %0.1f ns",
             BUMP_A * 1e6, long_edges, LONG_BUMP_NS, short_edges, SHORT_BUMP_NS, output_delay_ns);
    require(long_edges == 2 && output_delay_ns >= 0.0 && output_delay_ns < LONG_BUMP_NS,
            "a bump longer than the output delay reaches pdm");
    require(short_edges == (output_delay_ns > SHORT_BUMP_NS ? 0 : 2),
            "a bump shorter than the output delay is dropped");
    if (failures > 0) $fatal(1, "FAIL: %0d checks failed", failures);
    $display("PASS");
    $finish;
  end

endmodule
