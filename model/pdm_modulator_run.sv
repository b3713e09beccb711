`timescale 1ns/1ps

module pdm_modulator_run;

  localparam real PI = 3.141592653589793;
  localparam real RAMP_S = 10e-6;
  localparam real IREF_A = 0.475e-6;
  localparam real ITUN_A = 570e-9;

  // input noise: white samples every 100 ns through a 2nd-order Butterworth low-pass at 30 kHz,
  // which keeps the density flat over the audio band and off the carrier's sidebands
  localparam real NOISE_STEP_NS = 100.0;
  localparam real NOISE_CORNER_HZ = 30e3;

  real vdd = 0.0, vss = 0.0, iref = 0.0, itun = 0.0, iin = 0.0;
  logic pdm, pdm_b;

  string out_path;
  real stop_s, iin_dc, iin_amp, tone_hz;
  int preset, fd;
  bit writing = 0;
  real vdd_final, itun_final, level, omega_ns;
  real noise_density, noise_sigma, noise_now = 0.0;
  real b0, a1, a2, x1 = 0.0, x2 = 0.0, y1 = 0.0, y2 = 0.0;
  integer noise_seed;
  int count;

  pdm_modulator dut (.vdd(vdd), .vss(vss), .iref(iref), .itun(itun), .iin(iin), .pdm(pdm), .pdm_b(pdm_b));

  function real ramp(input real t);
    if (preset) return 1.0;
    return t >= RAMP_S ? 1.0 : t / RAMP_S;
  endfunction

  task drive(input real t);
    vdd = vdd_final * ramp(t);
    iref = IREF_A * ramp(t);
    itun = itun_final * ramp(t);
    iin = iin_dc + iin_amp * $sin(2.0 * PI * tone_hz * t);
  endtask

  // numbers are read as the parameter file's are, so that a garbled one stops the run
  function real plusarg_number(input string name, input string text);
    if (dut.read_number(text) != 0) $fatal(1, "pdm_modulator_run: +%s=%s is not a number", name, text);
    return dut.number_value;
  endfunction

  // the model's own draws start from the seed itself, so the input takes another stream
  task start_noise();
    string text;
    real k, norm;
    noise_density = 0.0;
    if ($value$plusargs("noise_input_pa_rthz=%s", text)) noise_density = plusarg_number("noise_input_pa_rthz", text);
    if (noise_density < 0.0) $fatal(1, "pdm_modulator_run: +noise_input_pa_rthz= must not be negative");
    if (noise_density == 0.0) return;
    if (!$value$plusargs("seed=%s", text)) $fatal(1, "pdm_modulator_run: input noise needs a +seed=");
    noise_seed = text.atoi() + 7919;
    noise_sigma = 1e-12 * noise_density * $sqrt(0.5e9 / NOISE_STEP_NS);
    k = $tan(PI * NOISE_CORNER_HZ * NOISE_STEP_NS * 1e-9);
    norm = 1.0 / (1.0 + $sqrt(2.0) * k + k * k);
    b0 = k * k * norm;
    a1 = 2.0 * (k * k - 1.0) * norm;
    a2 = (1.0 - $sqrt(2.0) * k + k * k) * norm;
  endtask

  function real next_noise();
    real x, y;
    x = noise_sigma * $dist_normal(noise_seed, 0, 1000000) * 1e-6;
    y = b0 * (x + 2.0 * x1 + x2) - a1 * y1 - a2 * y2;
    x2 = x1;
    x1 = x;
    y2 = y1;
    y1 = y;
    return y;
  endfunction

  initial begin
    string text;
    stop_s = 0.0;
    iin_dc = 0.0;
    iin_amp = 0.0;
    tone_hz = 0.0;
    preset = 0;
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "pdm_modulator_run: no +out=FILE given");
    if (!$value$plusargs("stop_s=%s", text)) $fatal(1, "pdm_modulator_run: no +stop_s= given");
    stop_s = plusarg_number("stop_s", text);
    if ($value$plusargs("iin_dc=%s", text)) iin_dc = plusarg_number("iin_dc", text);
    if ($value$plusargs("iin_amp=%s", text)) iin_amp = plusarg_number("iin_amp", text);
    if ($value$plusargs("tone_hz=%s", text)) tone_hz = plusarg_number("tone_hz", text);
    if ($value$plusargs("preset=%s", text)) begin
      if (text != "0" && text != "1") $fatal(1, "pdm_modulator_run: +preset= must be 0 or 1");
      preset = text == "1";
    end
    if (stop_s <= 0.0) $fatal(1, "pdm_modulator_run: +stop_s= must be positive");
    start_noise();
    fd = $fopen(out_path, "w");
    if (fd == 0) $fatal(1, "pdm_modulator_run: cannot write %s", out_path);

    omega_ns = 2.0 * PI * tone_hz * 1e-9;
    wait (dut.ready);
    vdd_final = dut.vdd_v;
    itun_final = ITUN_A * (dut.temp_c + 273.15) / 300.15;
    drive(0.0);
    level = pdm ? vdd_final : 0.0;
    $fwrite(fd, "%.12e %.6g\n", 0.0, level);
    writing = 1;

    // inputs change between the model's steps, which sample them at whole 10 ns
    #5;
    while (preset == 0 && $realtime * 1e-9 < RAMP_S + 20e-9) begin
      drive($realtime * 1e-9);
      #10;
    end
    if (tone_hz != 0.0 && iin_amp != 0.0)
      for (count = 0; 1; count++) begin
        if (noise_density > 0.0 && count % 10 == 0) noise_now = next_noise();
        iin = iin_dc + iin_amp * $sin(omega_ns * $realtime) + noise_now;
        #10;
      end
    else if (noise_density > 0.0)
      forever begin
        iin = iin_dc + next_noise();
        #(NOISE_STEP_NS);
      end
  end

  always @(pdm) if (writing && (pdm ? vdd_final : 0.0) != level) begin
    $fwrite(fd, "%.12e %.6g\n", $realtime * 1e-9, level);
    level = pdm ? vdd_final : 0.0;
    $fwrite(fd, "%.12e %.6g\n", $realtime * 1e-9, level);
  end

  initial begin
    wait (dut.ready);
    #(stop_s * 1e9);
    $fwrite(fd, "%.12e %.6g\n", $realtime * 1e-9, pdm ? vdd_final : 0.0);
    $fclose(fd);
    $finish;
  end

endmodule
