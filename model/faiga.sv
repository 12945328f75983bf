`timescale 1ps/1fs

module faiga #(
  parameter string params = "",
  parameter real step_ps = 0.5,
  parameter int noise = 1,
  parameter int seed = 1
) (
  input real vcc,
  input real gnd,
  input real inp,
  input real inn,
  input real iref,
  output real outp,
  output real outn,
  input logic gain4,
  input logic gain3,
  input logic gain2,
  input logic gain1,
  input logic gain0,
  input logic pd,
  input logic ocen
);

  localparam int codes = 32;
  localparam int scalars = 4;
  localparam int fields = 7;
  localparam real pi = 3.14159265358979;
  localparam real settle_db = 0.5;
  localparam real shortfall = 1 - 10.0 ** (-settle_db / 20);

  string scalar_names [0:scalars - 1] = '{"cm_drop_v", "cm_pd_drop_v", "wake_ns", "overshoot_db"};
  string field_names [0:fields - 1] = '{"gain", "f0_ghz", "q", "delay_ps", "thermal_db", "thermal_ns", "noise_nv"};

  // parameter file
  real cm_drop_v, cm_pd_drop_v, wake_ns, overshoot_db;
  real gain [0:codes - 1];
  real f0_ghz [0:codes - 1];
  real q [0:codes - 1];
  real delay_ps [0:codes - 1];
  real thermal_db [0:codes - 1];
  real thermal_ns [0:codes - 1];
  real noise_nv [0:codes - 1];
  bit seen [0:scalars + fields * codes - 1];

  // step coefficients per code
  real phi_yy [0:codes - 1], phi_yv [0:codes - 1], phi_vy [0:codes - 1], phi_vv [0:codes - 1];
  real old_y [0:codes - 1], old_v [0:codes - 1], new_y [0:codes - 1], new_v [0:codes - 1];
  real decay [0:codes - 1], thermal_old [0:codes - 1], thermal_new [0:codes - 1], excess [0:codes - 1];
  real sigma [0:codes - 1];
  real bump;

  // state, with y the section output and v its slope over w0
  bit loaded = 0;
  bit noise_on;
  integer noise_state;
  bit iref_warned = 0;
  bit asleep = 0;
  bit released = 0;
  longint steps = 0;
  real release_ps;
  int code = 0;
  real history [];
  real delayed_old = 0, section_old = 0, heat = 0, y = 0, v = 0;
  real envelope, vd_out;

  function automatic string slot_name(input int slot);
    if (slot < scalars)
      return scalar_names[slot];
    return $sformatf("%s.%0d", field_names[(slot - scalars) / codes], (slot - scalars) % codes);
  endfunction

  function automatic int slot_of(input string key);
    int dot, index;
    string base, digits;
    dot = -1;
    for (int i = 0; i < key.len(); i++)
      if (key[i] == ".") dot = i;
    if (dot < 0) begin
      for (int i = 0; i < scalars; i++)
        if (key == scalar_names[i]) return i;
      return -1;
    end
    base = key.substr(0, dot - 1);
    digits = key.substr(dot + 1, key.len() - 1);
    if (digits.len() < 1 || digits.len() > 2) return -1;
    index = 0;
    for (int i = 0; i < digits.len(); i++) begin
      if (digits[i] < "0" || digits[i] > "9") return -1;
      index = 10 * index + (digits[i] - "0");
    end
    if (index >= codes) return -1;
    for (int i = 0; i < fields; i++)
      if (base == field_names[i]) return scalars + i * codes + index;
    return -1;
  endfunction

  task automatic store(input int slot, input real value);
    int field, index;
    case (slot)
      0: cm_drop_v = value;
      1: cm_pd_drop_v = value;
      2: wake_ns = value;
      3: overshoot_db = value;
      default: begin
        field = (slot - scalars) / codes;
        index = (slot - scalars) % codes;
        case (field)
          0: gain[index] = value;
          1: f0_ghz[index] = value;
          2: q[index] = value;
          3: delay_ps[index] = value;
          4: thermal_db[index] = value;
          5: thermal_ns[index] = value;
          6: noise_nv[index] = value;
        endcase
      end
    endcase
  endtask

  task automatic read_params(input string path);
    int fd, line_number, count, slot;
    string line, key, extra;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "faiga: cannot open the parameter file %s", path);
    foreach (seen[i]) seen[i] = 0;
    line_number = 0;
    while ($fgets(line, fd)) begin
      line_number++;
      if (line[0] == "#") continue;
      if ($sscanf(line, "%s", key) < 1) continue;
      count = $sscanf(line, "%s %f %s", key, value, extra);
      if (count != 2 || value != value || value > 1e30 || value < -1e30)
        $fatal(1, "faiga: %s:%0d: not a name and a number", path, line_number);
      slot = slot_of(key);
      if (slot < 0)
        $fatal(1, "faiga: %s:%0d: unknown key %s", path, line_number, key);
      if (seen[slot])
        $fatal(1, "faiga: %s:%0d: %s given twice", path, line_number, key);
      seen[slot] = 1;
      store(slot, value);
    end
    $fclose(fd);
    foreach (seen[i])
      if (!seen[i]) $fatal(1, "faiga: %s has no %s", path, slot_name(i));
  endtask

  task automatic check_ranges(input string path);
    if (wake_ns <= 0)
      $fatal(1, "faiga: %s: wake_ns must be positive", path);
    if (overshoot_db < 0 || overshoot_db >= settle_db)
      $fatal(1, "faiga: %s: overshoot_db must lie in [0, %g) dB", path, settle_db);
    for (int c = 0; c < codes; c++)
      if (gain[c] <= 0 || f0_ghz[c] <= 0 || q[c] <= 0 || delay_ps[c] < 0 || thermal_ns[c] <= 0 || noise_nv[c] < 0)
        $fatal(1, "faiga: %s: code %0d has a value out of range", path, c);
  endtask

  // exact step of w0^2/(s^2 + s*w0/q + w0^2) for an input that is linear between samples
  task automatic discretise_section(input int c);
    real h, dt, p_yy, p_yv, p_vy, p_vv, a_yy, a_yv, a_vy, a_vv;
    real s0_yy, s0_yv, s0_vy, s0_vv, s1_yv, s1_vv, s2_yv, s2_vv;
    real f0, f1, f2, t_yy, t_yv, t_vy, t_vv;
    dt = step_ps * 1e-12;
    h = 2 * pi * f0_ghz[c] * 1e9 * dt;
    a_yy = 0;
    a_yv = h;
    a_vy = -h;
    a_vv = -h / q[c];

    // sums of (A dt)^n / (n + m)! for m = 0, 1, 2
    p_yy = 1; p_yv = 0; p_vy = 0; p_vv = 1;
    f0 = 1; f1 = 1; f2 = 0.5;
    s0_yy = 0; s0_yv = 0; s0_vy = 0; s0_vv = 0;
    s1_yv = 0; s1_vv = 0; s2_yv = 0; s2_vv = 0;
    for (int n = 0; n < 30; n++) begin
      s0_yy += f0 * p_yy; s0_yv += f0 * p_yv; s0_vy += f0 * p_vy; s0_vv += f0 * p_vv;
      s1_yv += f1 * p_yv; s1_vv += f1 * p_vv;
      s2_yv += f2 * p_yv; s2_vv += f2 * p_vv;
      t_yy = p_yy * a_yy + p_yv * a_vy;
      t_yv = p_yy * a_yv + p_yv * a_vv;
      t_vy = p_vy * a_yy + p_vv * a_vy;
      t_vv = p_vy * a_yv + p_vv * a_vv;
      p_yy = t_yy; p_yv = t_yv; p_vy = t_vy; p_vv = t_vv;
      f0 /= n + 1; f1 /= n + 2; f2 /= n + 3;
    end

    // input enters v only, with weight w0
    phi_yy[c] = s0_yy; phi_yv[c] = s0_yv; phi_vy[c] = s0_vy; phi_vv[c] = s0_vv;
    old_y[c] = h * (s1_yv - s2_yv);
    old_v[c] = h * (s1_vv - s2_vv);
    new_y[c] = h * s2_yv;
    new_v[c] = h * s2_vv;
  endtask

  // exact step of (k + s*tau)/(1 + s*tau) = 1 + (k - 1)/(1 + s*tau), input linear between samples
  task automatic discretise_thermal(input int c);
    real x;
    x = step_ps * 1e-3 / thermal_ns[c];
    decay[c] = $exp(-x);
    thermal_new[c] = 1 - (1 - decay[c]) / x;
    thermal_old[c] = 1 - decay[c] - thermal_new[c];
    excess[c] = 10 ** (thermal_db[c] / 20) - 1;
  endtask

  // largest excursion of the wake-up bump above 1 for a weight
  function automatic real bump_peak(input real weight);
    if (weight <= 0) return 0;
    return weight * $exp(-1 - shortfall / weight);
  endfunction

  function automatic real bump_weight(input real overshoot);
    real target, low, high, middle;
    target = 10 ** (overshoot / 20) - 1;
    low = 0;
    high = 10;
    repeat (200) begin
      middle = (low + high) / 2;
      if (bump_peak(middle) < target) low = middle;
      else high = middle;
    end
    return (low + high) / 2;
  endfunction

  // rises as 1 - exp(-t/tau) to 0.5 dB below 1 at exactly wake, then adds weight*x*exp(-x)
  function automatic real wake_envelope(input real since_ns, input real wake, input real weight);
    real tau, x;
    if (since_ns <= 0) return 0;
    tau = wake / $ln(1 / shortfall);
    if (since_ns < wake) return 1 - $exp(-since_ns / tau);
    x = (since_ns - wake) / tau;
    return 1 - shortfall * $exp(-x) + weight * x * $exp(-x);
  endfunction

  task automatic setup(input string path, input int noise_enable, input int noise_seed);
    real longest;
    read_params(path);
    check_ranges(path);
    longest = 0;
    for (int c = 0; c < codes; c++) begin
      discretise_section(c);
      discretise_thermal(c);
      sigma[c] = noise_nv[c] * 1e-9 / $sqrt(2 * step_ps * 1e-12);
      if (delay_ps[c] > longest) longest = delay_ps[c];
    end
    bump = bump_weight(overshoot_db);
    history = new[$rtoi(longest / step_ps) + 3];
    foreach (history[i]) history[i] = 0;
    noise_on = noise_enable != 0;
    noise_state = noise_seed;
    loaded = 1;
  endtask

  // input delayed by d steps, linear between samples
  function automatic real tap(input real d);
    longint whole;
    real fraction;
    int size, newer, older;
    size = history.size();
    whole = $rtoi($floor(d));
    fraction = d - whole;
    newer = ((steps - whole) % size + size) % size;
    older = ((steps - whole - 1) % size + size) % size;
    return (1 - fraction) * history[newer] + fraction * history[older];
  endfunction

  task automatic advance();
    bit unknown;
    real delayed, warm, section_in, y_next, v_next, now_ps, drop;
    if (!loaded)
      $fatal(1, "faiga: no parameter file was given");
    steps++;
    now_ps = steps * step_ps;

    if (!iref_warned && (iref < 80e-6 || iref > 120e-6)) begin
      iref_warned = 1;
      $warning("faiga: iref is %g uA, outside 80 to 120 uA", iref * 1e6);
    end

    // control pins, unknown ones hold the last code
    // the parity test stands in for $isunknown, which Icarus 13 gets wrong on concatenations of known bits
    unknown = (^{gain4, gain3, gain2, gain1, gain0, pd, ocen}) === 1'bx;
    if (!unknown) begin
      code = {gain4, gain3, gain2, gain1, gain0};
      if (pd) asleep = 1;
      else if (asleep) begin
        asleep = 0;
        released = 1;
        release_ps = now_ps;
      end
    end

    // gain and pure delay
    history[steps % history.size()] = gain[code] * (inp - inn);
    delayed = tap(delay_ps[code] / step_ps);

    // thermal pole-zero pair
    heat = decay[code] * heat + thermal_old[code] * delayed_old + thermal_new[code] * delayed;
    warm = delayed + excess[code] * heat;

    // noise at the section input
    section_in = warm;
    if (noise_on)
      section_in += sigma[code] * $dist_normal(noise_state, 0, 1000000) * 1e-6;

    // two-pole section
    y_next = phi_yy[code] * y + phi_yv[code] * v + old_y[code] * section_old + new_y[code] * section_in;
    v_next = phi_vy[code] * y + phi_vv[code] * v + old_v[code] * section_old + new_v[code] * section_in;
    y = y_next;
    v = v_next;
    delayed_old = delayed;
    section_old = section_in;

    // power-down and wake-up
    if (asleep) envelope = 0;
    else if (!released) envelope = 1;
    else envelope = wake_envelope((now_ps - release_ps) * 1e-3, wake_ns, bump);
    vd_out = envelope * y;
    drop = cm_pd_drop_v + (cm_drop_v - cm_pd_drop_v) * envelope;

    if (unknown) begin
      outp = 0.0 / 0.0;
      outn = 0.0 / 0.0;
    end else begin
      outp = vcc - drop + vd_out / 2;
      outn = vcc - drop - vd_out / 2;
    end
  endtask

  initial
    if (params != "") setup(params, noise, seed);

  always #(step_ps) advance();

endmodule
