`timescale 1ps/1fs

module drive;

  localparam real step_ps = 0.5;
  localparam real pi = 3.14159265358979;

  real vcc = 3.3;
  real gnd = 0;
  real iref = 100e-6;
  real inp, inn, outp, outn;
  logic [4:0] gain;
  logic pd;
  logic ocen = 1;

  string params_path, out_path;
  int code, noise_on, seed, out_fd;
  real ns, sample_ps, from_ns, tone_v, tone_ghz, pd_until_ns;
  bit tone, from_file, wake;
  real input_time [$];
  real input_volts [$];
  int input_index = 0;
  string required [0:3] = '{"params", "out", "code", "ns"};

  faiga #(.step_ps(step_ps)) dut (
    .vcc, .gnd, .inp, .inn, .iref, .outp, .outn,
    .gain4(gain[4]), .gain3(gain[3]), .gain2(gain[2]), .gain1(gain[1]), .gain0(gain[0]), .pd, .ocen
  );

  function automatic bit given(input string name);
    return $test$plusargs({name, "="});
  endfunction

  function automatic string text_arg(input string name);
    string value;
    if (!$value$plusargs({name, "=%s"}, value))
      $fatal(1, "drive: +%s is required", name);
    return value;
  endfunction

  function automatic real real_arg(input string name, input real fallback);
    string text, extra;
    real value;
    if (!given(name)) return fallback;
    text = text_arg(name);
    if ($sscanf(text, "%f%s", value, extra) != 1 || value != value)
      $fatal(1, "drive: +%s=%s is not a number", name, text);
    return value;
  endfunction

  function automatic int int_arg(input string name, input int fallback);
    real value;
    value = real_arg(name, fallback);
    if (value != $rtoi(value))
      $fatal(1, "drive: +%s must be a whole number", name);
    return $rtoi(value);
  endfunction

  function automatic bit finite(input real value);
    return value - value == 0;
  endfunction

  function automatic bit on_grid(input real time_ps);
    real count;
    count = time_ps / step_ps;
    return count - $floor(count + 0.5) < 1e-6 && $floor(count + 0.5) - count < 1e-6;
  endfunction

  task automatic read_input(input string path);
    int fd, count, line_number;
    string line, extra;
    real time_s, volts;
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "drive: cannot open the input file %s", path);
    line_number = 0;
    while ($fgets(line, fd)) begin
      line_number++;
      count = $sscanf(line, "%f %f %s", time_s, volts, extra);
      if (count != 2 || time_s != time_s || volts != volts)
        $fatal(1, "drive: %s:%0d: not a time and a voltage", path, line_number);
      if (input_time.size() > 0 && time_s <= input_time[$])
        $fatal(1, "drive: %s:%0d: time does not rise", path, line_number);
      input_time.push_back(time_s);
      input_volts.push_back(volts);
    end
    $fclose(fd);
    if (input_time.size() < 2)
      $fatal(1, "drive: %s holds fewer than two points", path);
  endtask

  // piecewise-linear input, held at its ends
  function automatic real file_input(input real time_s);
    while (input_index < input_time.size() - 1 && input_time[input_index + 1] <= time_s)
      input_index++;
    if (time_s <= input_time[0]) return input_volts[0];
    if (input_index == input_time.size() - 1) return input_volts[$];
    return input_volts[input_index] + (input_volts[input_index + 1] - input_volts[input_index])
      * (time_s - input_time[input_index]) / (input_time[input_index + 1] - input_time[input_index]);
  endfunction

  function automatic real stimulus(input real time_ps);
    if (tone) return tone_v * $sin(2 * pi * tone_ghz * 1e-3 * time_ps);
    if (from_file) return file_input(time_ps * 1e-12);
    return 0;
  endfunction

  initial begin
    foreach (required[i])
      if (!given(required[i])) $fatal(1, "drive: +%s is required", required[i]);
    params_path = text_arg("params");
    out_path = text_arg("out");
    ns = real_arg("ns", 0);
    code = int_arg("code", -1);
    noise_on = int_arg("noise", 0);
    seed = int_arg("seed", 1);
    sample_ps = real_arg("sample_ps", 1);
    from_ns = real_arg("from_ns", 0);
    if (code < 0 || code > 31) $fatal(1, "drive: +code=%0d is not a gain code", code);
    if (noise_on != 0 && noise_on != 1) $fatal(1, "drive: +noise must be 0 or 1");
    if (sample_ps <= 0 || !on_grid(sample_ps) || !on_grid(from_ns * 1e3) || from_ns < 0 || ns <= from_ns)
      $fatal(1, "drive: +sample_ps and +from_ns must lie on the %g ps model step and +from_ns before +ns", step_ps);

    // stimulus
    tone = given("tone_v");
    if (tone != given("tone_ghz"))
      $fatal(1, "drive: +tone_v and +tone_ghz go together");
    tone_v = real_arg("tone_v", 0);
    tone_ghz = real_arg("tone_ghz", 0);
    from_file = given("input");
    if (tone && from_file)
      $fatal(1, "drive: give a tone or an input file, not both");
    if (from_file) read_input(text_arg("input"));
    wake = given("pd_until_ns");
    pd_until_ns = real_arg("pd_until_ns", 0);

    gain = code;
    pd = wake;
    inp = vcc - 0.3;
    inn = vcc - 0.3;
    dut.setup(params_path, noise_on, seed);
    out_fd = $fopen(out_path, "w");
    if (out_fd == 0) $fatal(1, "drive: cannot write %s", out_path);
    fork
      apply();
      record();
    join_none
  end

  // pins are written half a step ahead of each model step and read half a step after it
  task automatic apply();
    real vd;
    #(step_ps / 2);
    forever begin
      vd = stimulus($realtime + step_ps / 2);
      inp = vcc - 0.3 + vd / 2;
      inn = vcc - 0.3 - vd / 2;
      if (wake && $realtime + step_ps / 2 >= pd_until_ns * 1e3) pd = 0;
      #(step_ps);
    end
  endtask

  task automatic record();
    real vd;
    #(from_ns * 1e3 + step_ps / 2);
    forever begin
      vd = outp - outn;
      if (!finite(outp) || !finite(outn))
        $fatal(1, "drive: the output is not a finite number at %g ps", $realtime - step_ps / 2);
      $fwrite(out_fd, "%.12e %.12e\n", ($realtime - step_ps / 2) * 1e-12, vd);
      if ($realtime - step_ps / 2 + sample_ps > ns * 1e3) begin
        $fclose(out_fd);
        $finish;
      end
      #(sample_ps);
    end
  endtask

endmodule
