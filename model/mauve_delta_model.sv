`timescale 1ns/1fs

module mauve_delta_model (
  input  logic       clk,
  input  logic [6:0] trim,
  input  logic       cal_short,
  output logic       dout
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI = 3.141592653589793;
  // an eighth of the 64 MHz period, the longest step over which a sine input is held
  localparam real SINE_STEP = 1.953125e-9;
  localparam int COMPARATOR = 0;
  localparam int RESISTOR = 1;
  localparam int KTC = 2;
  localparam int TO_STROBE = 0;
  localparam int TO_DEADLINE = 1;

  string names[$];
  real values[$];

  real source_resistance, rin, r2, c1, c2;
  real dac1_cd, dac1_vl, dac1_cp, dac1_sign;
  real dac2_cd, dac2_vl, dac2_cp, dac2_sign;
  real vicm, strobe_time, deadline_time;
  real latch_tau, latch_reference_input, latch_reference_time;
  real trip_code0, trip_code63, trip_code64, trip_code127;
  real cal_residual, comparator_noise, temperature;

  real vdc, amplitude, frequency, start;
  int noise, noise_mask, seed;

  real m11, m12, m21, m22, lambda1, lambda2;
  real a_p, b_p, a_n, b_n;
  real last_time;
  logic decision, late, frozen;
  int streams[3];
  real step_length[2], step_e11[2], step_e12[2], step_e21[2], step_e22[2];

  // parameter file

  task read_parameters(input string path);
    int fd, fields;
    string line, name, extra;
    real value;

    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "cannot open the parameter file %s", path);
    while ($fgets(line, fd) != 0) begin
      fields = $sscanf(line, "%s %f %s", name, value, extra);
      if (fields <= 0)
        continue;
      if (fields != 2)
        $fatal(1, "unparsed line in %s: %s", path, line);
      foreach (names[i])
        if (names[i] == name)
          $fatal(1, "%s is given twice in %s", name, path);
      names.push_back(name);
      values.push_back(value);
    end
    $fclose(fd);
  endtask

  function real parameter_value(input string name);
    foreach (names[i])
      if (names[i] == name)
        return values[i];
    $fatal(1, "the parameter file gives no %s", name);
    return 0.0;
  endfunction

  // noise streams

  // $dist_normal returns an integer, so each stream draws at a deviation of one million and scales back
  function real gaussian(input int stream);
    int seed_value, drawn;
    seed_value = streams[stream];
    drawn = $dist_normal(seed_value, 0, 1000000);
    streams[stream] = seed_value;
    return drawn * 1e-6;
  endfunction

  function bit enabled(input int part);
    return noise != 0 && noise_mask[part];
  endfunction

  // input and trip point

  function real differential_input(input real t);
    real v;
    v = vdc;
    if (amplitude != 0.0 && t >= start)
      v = v + amplitude * $sin(2.0 * PI * frequency * (t - start));
    // the short also halves the differential resistance ahead of A. the model leaves that out, which
    // changes the slope of the ones count against the offset but not the code where it crosses half
    if (cal_short === 1'b1)
      v = v * cal_residual;
    return v;
  endfunction

  function real trip_point(input logic [6:0] code);
    if (code < 64)
      return trip_code0 + (trip_code63 - trip_code0) * code / 63.0;
    return trip_code64 + (trip_code127 - trip_code64) * (code - 64) / 63.0;
  endfunction

  // ladder step

  // exp(M h) from the two real eigenvalues of the node matrix, kept for each kind of segment
  task transition(input int kind, input real h);
    real x1, x2;

    if (step_length[kind] == h)
      return;
    x1 = $exp(lambda1 * h);
    x2 = $exp(lambda2 * h);
    step_length[kind] = h;
    step_e11[kind] = (x1 * (m11 - lambda2) - x2 * (m11 - lambda1)) / (lambda1 - lambda2);
    step_e12[kind] = (x1 - x2) * m12 / (lambda1 - lambda2);
    step_e21[kind] = (x1 - x2) * m21 / (lambda1 - lambda2);
    step_e22[kind] = (x1 * (m22 - lambda2) - x2 * (m22 - lambda1)) / (lambda1 - lambda2);
  endtask

  // A relaxes toward the source plus the noise of Rin and the source, B toward A plus the noise of R2
  task ladder_step(input int kind, input real vin, input real noise_in, input real noise_2);
    real e11, e12, e21, e22, drive_a, drive_b, da, db;

    e11 = step_e11[kind];
    e12 = step_e12[kind];
    e21 = step_e21[kind];
    e22 = step_e22[kind];

    drive_a = vicm + (vin + noise_in) / 2.0;
    drive_b = drive_a + noise_2 / 2.0;
    da = a_p - drive_a;
    db = b_p - drive_b;
    a_p = drive_a + e11 * da + e12 * db;
    b_p = drive_b + e21 * da + e22 * db;

    drive_a = vicm - (vin + noise_in) / 2.0;
    drive_b = drive_a - noise_2 / 2.0;
    da = a_n - drive_a;
    db = b_n - drive_b;
    a_n = drive_a + e11 * da + e12 * db;
    b_n = drive_b + e21 * da + e22 * db;
  endtask

  // resistor noise is drawn once for each segment between clock events and held across it, so a
  // one-sided density of 4kTR becomes a variance of 2kTR/h. only the differential part is applied,
  // with twice one side's variance, because the common mode of the noise reaches no decision.
  task advance(input int kind);
    real now, segment, h, noise_in, noise_2;
    int pieces;

    now = $realtime * 1e-9;
    if (now <= last_time)
      return;
    segment = now - last_time;

    noise_in = 0.0;
    noise_2 = 0.0;
    if (enabled(RESISTOR)) begin
      noise_in = $sqrt(4.0 * BOLTZMANN * temperature * (source_resistance + rin) / segment) * gaussian(RESISTOR);
      noise_2 = $sqrt(4.0 * BOLTZMANN * temperature * r2 / segment) * gaussian(RESISTOR);
    end

    pieces = 1;
    if (amplitude != 0.0)
      pieces = $rtoi($ceil(segment / SINE_STEP - 1e-6));
    h = segment / pieces;
    transition(kind, h);
    repeat (pieces) begin
      ladder_step(kind, differential_input(last_time + h / 2.0), noise_in, noise_2);
      last_time = last_time + h;
    end
    last_time = now;
  endtask

  // packets

  task dump(input logic bit_value);
    real kt, charge_p, charge_n, packet;
    bit side_p;

    kt = BOLTZMANN * temperature;

    side_p = (bit_value == 1'b1) == (dac1_sign > 0.0);
    charge_p = dac1_cp * a_p;
    charge_n = dac1_cp * a_n;
    // two samplings a cycle, at the end of the charge and at the end of the dump
    packet = side_p ? dac1_cd * (dac1_vl + a_p) : dac1_cd * (dac1_vl + a_n);
    if (enabled(KTC))
      packet = packet + $sqrt(2.0 * kt * dac1_cd) * gaussian(KTC);
    if (side_p)
      charge_p = charge_p + packet;
    else
      charge_n = charge_n + packet;
    a_p = a_p - charge_p / c1;
    a_n = a_n - charge_n / c1;

    side_p = (bit_value == 1'b1) == (dac2_sign > 0.0);
    charge_p = dac2_cp * b_p;
    charge_n = dac2_cp * b_n;
    packet = side_p ? dac2_cd * (dac2_vl + b_p) : dac2_cd * (dac2_vl + b_n);
    if (enabled(KTC))
      packet = packet + $sqrt(2.0 * kt * dac2_cd) * gaussian(KTC);
    if (side_p)
      charge_p = charge_p + packet;
    else
      charge_n = charge_n + packet;
    b_p = b_p - charge_p / c2;
    b_n = b_n - charge_n / c2;
  endtask

  // set-up

  initial begin
    string path;
    real g1, g2, half_trace, root, initial_a, initial_b;

    if (!$value$plusargs("parameters=%s", path))
      $fatal(1, "no +parameters=PATH given");
    read_parameters(path);

    source_resistance = parameter_value("source_resistance");
    rin = parameter_value("rin");
    r2 = parameter_value("r2");
    c1 = parameter_value("c1");
    c2 = parameter_value("c2");
    dac1_cd = parameter_value("dac1_cd");
    dac1_vl = parameter_value("dac1_vl");
    dac1_cp = parameter_value("dac1_cp");
    dac1_sign = parameter_value("dac1_sign");
    dac2_cd = parameter_value("dac2_cd");
    dac2_vl = parameter_value("dac2_vl");
    dac2_cp = parameter_value("dac2_cp");
    dac2_sign = parameter_value("dac2_sign");
    vicm = parameter_value("vicm");
    strobe_time = parameter_value("strobe_time");
    deadline_time = parameter_value("deadline_time");
    latch_tau = parameter_value("latch_tau");
    latch_reference_input = parameter_value("latch_reference_input");
    latch_reference_time = parameter_value("latch_reference_time");
    trip_code0 = parameter_value("trip_code0");
    trip_code63 = parameter_value("trip_code63");
    trip_code64 = parameter_value("trip_code64");
    trip_code127 = parameter_value("trip_code127");
    cal_residual = parameter_value("cal_residual");
    comparator_noise = parameter_value("comparator_noise");
    temperature = parameter_value("temperature");

    if (source_resistance + rin <= 0.0 || r2 <= 0.0 || c1 <= 0.0 || c2 <= 0.0)
      $fatal(1, "the loop filter needs positive resistances and capacitances");
    if (strobe_time <= 0.0 || strobe_time >= deadline_time || latch_tau <= 0.0 || latch_reference_input <= 0.0)
      $fatal(1, "the quantizer timing is not ordered strobe before deadline with a positive latch time constant");
    if (temperature <= 0.0 || comparator_noise < 0.0)
      $fatal(1, "temperature and comparator noise must be positive, in kelvin and volts");

    if (!$value$plusargs("vdc=%f", vdc)) vdc = 0.0;
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
    if (!$value$plusargs("frequency=%f", frequency)) frequency = 0.0;
    if (!$value$plusargs("start=%f", start)) start = 0.0;
    if (!$value$plusargs("noise=%d", noise)) noise = 0;
    if (!$value$plusargs("noise_mask=%d", noise_mask)) noise_mask = 7;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("initial_a=%f", initial_a)) initial_a = 0.25;
    if (!$value$plusargs("initial_b=%f", initial_b)) initial_b = 0.247;
    if (amplitude != 0.0 && frequency <= 0.0)
      $fatal(1, "a sine input needs +frequency");

    foreach (streams[i])
      streams[i] = seed * 3 + i;
    foreach (step_length[i])
      step_length[i] = -1.0;

    g1 = 1.0 / (source_resistance + rin);
    g2 = 1.0 / r2;
    m11 = -(g1 + g2) / c1;
    m12 = g2 / c1;
    m21 = g2 / c2;
    m22 = -g2 / c2;
    half_trace = (m11 + m22) / 2.0;
    root = $sqrt(half_trace * half_trace - (m11 * m22 - m12 * m21));
    lambda1 = half_trace + root;
    lambda2 = half_trace - root;

    a_p = initial_a;
    a_n = initial_a;
    b_p = initial_b;
    b_n = initial_b;
    last_time = 0.0;
    late = 1'b1;
    decision = 1'b0;
    frozen = 1'b0;
    dout = 1'b0;
  end

  // strobe

  always @(posedge clk) begin
    real v, decision_time;

    dout <= frozen;
    #(strobe_time * 1e9);
    advance(TO_STROBE);
    if ($isunknown(trim))
      $fatal(1, "trim is unknown at the strobe");
    v = b_p - b_n - trip_point(trim);
    if (enabled(COMPARATOR))
      v = v + comparator_noise * gaussian(COMPARATOR);
    decision = v > 0.0;
    if (v == 0.0)
      late = 1'b1;
    else begin
      decision_time = latch_reference_time + latch_tau * $ln(latch_reference_input / (v < 0.0 ? -v : v));
      late = strobe_time + decision_time > deadline_time;
    end
  end

  // deadline and dump

  always @(negedge clk) begin
    advance(TO_DEADLINE);
    if (!late)
      frozen = decision;
    dump(frozen);
  end

endmodule
