`timescale 1ps/1fs

module check;

  localparam real step_ps = 0.5;
  localparam real pi = 3.14159265358979;
  localparam real tone_v = 0.01;
  localparam real tone_ghz = 1;
  localparam real period_ps = 1000;
  localparam real release_ns = 100;
  localparam real switch_ns = 500;
  localparam real unknown_ns = 530;
  localparam real end_ns = 540;
  localparam int first_code = 31;
  localparam int second_code = 0;
  localparam int periods = 540;

  real vcc = 3.3;
  real gnd = 0;
  real iref = 100e-6;
  real inp, inn, outp, outn;
  logic [4:0] gain;
  logic pd;
  logic ocen = 1;

  string params_path;
  real high [0:periods - 1];
  real low [0:periods - 1];
  int pd_samples = 0;
  int unknown_samples = 0;
  int cm_samples = 0;

  faiga #(.step_ps(step_ps), .noise(0)) dut (
    .vcc, .gnd, .inp, .inn, .iref, .outp, .outn,
    .gain4(gain[4]), .gain3(gain[3]), .gain2(gain[2]), .gain1(gain[1]), .gain0(gain[0]), .pd, .ocen
  );

  function automatic logic [4:0] code_at(input real time_ps);
    logic [4:0] value;
    value = time_ps < switch_ns * 1e3 ? first_code : second_code;
    if (time_ps >= unknown_ns * 1e3 && time_ps < unknown_ns * 1e3 + period_ps)
      value[0] = 1'bx;
    return value;
  endfunction

  function automatic bit unknown_at(input real time_ps);
    return time_ps >= unknown_ns * 1e3 && time_ps < unknown_ns * 1e3 + period_ps;
  endfunction

  // mid-band, thermal and two-pole magnitude at f
  function automatic real formula_gain(input int c, input real f_hz);
    real w_tau, k, ratio;
    w_tau = 2 * pi * f_hz * dut.thermal_ns[c] * 1e-9;
    k = 10 ** (dut.thermal_db[c] / 20);
    ratio = f_hz / (dut.f0_ghz[c] * 1e9);
    return dut.gain[c] * $sqrt((k * k + w_tau * w_tau) / (1 + w_tau * w_tau))
      / $sqrt((1 - ratio * ratio) ** 2 + (ratio / dut.q[c]) ** 2);
  endfunction

  function automatic real db(input real ratio);
    return 20 * $log10(ratio);
  endfunction

  function automatic real amplitude(input int period);
    return high[period] - low[period];
  endfunction

  // pins are written half a step ahead of each model step
  task automatic apply();
    real next_ps, vd;
    #(step_ps / 2);
    forever begin
      next_ps = $realtime + step_ps / 2;
      vd = tone_v * $sin(2 * pi * tone_ghz * 1e-3 * next_ps);
      inp = vcc - 0.3 + vd / 2;
      inn = vcc - 0.3 - vd / 2;
      gain = code_at(next_ps);
      pd = next_ps < release_ns * 1e3;
      #(step_ps);
    end
  endtask

  // outputs are read half a step after each model step
  task automatic watch();
    real sample_ps, vd;
    int period;
    #(step_ps * 1.5);
    forever begin
      sample_ps = $realtime - step_ps / 2;
      if (unknown_at(sample_ps)) begin
        if (outp == outp || outn == outn)
          $fatal(1, "check: a known output at %g ps with an unknown gain pin", sample_ps);
        unknown_samples++;
      end else begin
        if (!(outp - outp == 0) || !(outn - outn == 0))
          $fatal(1, "check: the output is not a finite number at %g ps", sample_ps);
        vd = outp - outn;
        if (sample_ps < release_ns * 1e3) begin
          if (vd != 0 || outp - (vcc - dut.cm_pd_drop_v) > 1e-12 || (vcc - dut.cm_pd_drop_v) - outp > 1e-12)
            $fatal(1, "check: power-down outputs %g V and %g V at %g ps", outp, outn, sample_ps);
          pd_samples++;
        end
        if (sample_ps >= (switch_ns - 10) * 1e3 && sample_ps < switch_ns * 1e3) begin
          if ((outp + outn) / 2 - (vcc - dut.cm_drop_v) > 1e-6 || (vcc - dut.cm_drop_v) - (outp + outn) / 2 > 1e-6)
            $fatal(1, "check: output common mode %g V at %g ps", (outp + outn) / 2, sample_ps);
          cm_samples++;
        end
        period = $rtoi(sample_ps / period_ps);
        if (period < periods) begin
          if (vd > high[period]) high[period] = vd;
          if (vd < low[period]) low[period] = vd;
        end
      end
      #(step_ps);
    end
  endtask

  task automatic check_wake();
    real final_amplitude, error_db, largest, settle_ns, overshoot, expected, allowed;
    int release_period, final_period, last_outside;
    release_period = $rtoi(release_ns * 1e3 / period_ps);
    final_period = $rtoi(switch_ns * 1e3 / period_ps) - 10;
    final_amplitude = 0;
    for (int p = final_period; p < final_period + 10; p++)
      final_amplitude += amplitude(p) / 10;
    if (final_amplitude <= 0)
      $fatal(1, "check: no output after the release");

    // settling and overshoot, period by period
    last_outside = -1;
    largest = 0;
    for (int p = release_period; p < final_period; p++) begin
      error_db = db(amplitude(p) / final_amplitude);
      if (error_db > 0.5 || error_db < -0.5) last_outside = p;
      if (amplitude(p) > largest) largest = amplitude(p);
    end
    settle_ns = ((last_outside + 1) * period_ps * 1e-3) - release_ns;
    overshoot = db(largest / final_amplitude);
    $display("wake-up: %.2f ns to 0.5 dB (parameter %.2f ns), overshoot %.5f dB (parameter %.5f dB)",
             settle_ns, dut.wake_ns, overshoot, dut.overshoot_db);
    if (settle_ns - dut.wake_ns > period_ps * 1e-3 || dut.wake_ns - settle_ns > period_ps * 1e-3)
      $fatal(1, "check: the gain settles %.2f ns after the release, not within a period of wake_ns", settle_ns);
    allowed = dut.overshoot_db > 0 ? 0.1 * dut.overshoot_db : 0.001;
    if (overshoot - dut.overshoot_db > allowed || dut.overshoot_db - overshoot > allowed)
      $fatal(1, "check: overshoot %.5f dB against %.5f dB", overshoot, dut.overshoot_db);

    // settled gain
    expected = 2 * tone_v * formula_gain(first_code, tone_ghz * 1e9);
    $display("code %0d: %.4f dB against the formula", first_code, db(final_amplitude / expected));
    if (db(final_amplitude / expected) > 0.05 || db(final_amplitude / expected) < -0.05)
      $fatal(1, "check: code %0d gain off the formula", first_code);
  endtask

  task automatic check_code_change();
    real expected, error_db, worst;
    int first, last;
    expected = 2 * tone_v * formula_gain(second_code, tone_ghz * 1e9);
    first = $rtoi(switch_ns * 1e3 / period_ps) + 1;
    last = $rtoi(unknown_ns * 1e3 / period_ps);
    worst = 0;
    for (int p = first; p < last; p++) begin
      error_db = db(amplitude(p) / expected);
      if (error_db > worst || -error_db > worst) worst = error_db < 0 ? -error_db : error_db;
    end
    $display("code %0d from one period after the change: worst %.4f dB against the formula", second_code, worst);
    if (worst > 0.05)
      $fatal(1, "check: code %0d gain off the formula by %.4f dB after the change", second_code, worst);
  endtask

  // the envelope alone, over a set of wake-up times and overshoots
  task automatic check_envelope(input real wake, input real overshoot);
    real weight, value, value_db, largest, allowed;
    weight = dut.bump_weight(overshoot);
    if (dut.wake_envelope(0, wake, weight) != 0)
      $fatal(1, "check: the envelope does not start from 0");
    largest = 0;
    for (int i = 1; i <= 20000; i++) begin
      value = dut.wake_envelope(wake * i / 1000.0, wake, weight);
      value_db = db(value);
      if (i < 1000 && value_db >= -0.5)
        $fatal(1, "check: envelope within 0.5 dB before wake (%g ns, %g dB)", wake, overshoot);
      if (i >= 1000 && (value_db < -0.5 - 1e-9 || value_db > 0.5))
        $fatal(1, "check: envelope outside 0.5 dB after wake (%g ns, %g dB)", wake, overshoot);
      if (value > largest) largest = value;
    end
    allowed = overshoot > 0 ? 0.1 * overshoot : 0.001;
    if (db(largest) - overshoot > allowed || overshoot - db(largest) > allowed)
      $fatal(1, "check: envelope overshoot %g dB against %g dB", db(largest), overshoot);
  endtask

  initial begin
    if (!$value$plusargs("params=%s", params_path))
      params_path = "tests/cases/model.params";
    foreach (high[p]) begin
      high[p] = -1e30;
      low[p] = 1e30;
    end
    gain = first_code;
    pd = 1;
    inp = vcc - 0.3;
    inn = vcc - 0.3;
    dut.setup(params_path, 0, 1);
    fork
      apply();
      watch();
    join_none

    #(end_ns * 1e3);
    if (pd_samples < 1000 || unknown_samples < 1000 || cm_samples < 1000)
      $fatal(1, "check: too few power-down, unknown-pin or common-mode samples (%0d, %0d, %0d)",
             pd_samples, unknown_samples, cm_samples);
    check_wake();
    check_code_change();
    check_envelope(50, 0.01);
    check_envelope(20, 0);
    check_envelope(100, 0.2);
    check_envelope(5, 0.45);
    $display("PASS");
    $finish;
  end

endmodule
