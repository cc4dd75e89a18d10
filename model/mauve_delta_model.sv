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
  localparam int SIDE_P = 0;
  localparam int SIDE_N = 1;
  localparam int OPEN = 0;
  localparam int SHORTED = 1;

  string names[$];
  real values[$];

  real source_resistance, rin, r2, c1, c2;
  real dac1_cd, dac1_vl, dac1_cp, dac1_sign;
  real dac2_cd, dac2_vl, dac2_cp, dac2_sign;
  real vicm, strobe_time, deadline_time;
  real latch_tau, latch_reference_input, latch_reference_time;
  real trip_code0, trip_code63, trip_code64, trip_code127;
  real cal_residual, comparator_noise, temperature;
  real rin_first_mismatch, rin_second_mismatch, c1_mismatch, r2_mismatch, c2_mismatch;
  real dac1_mismatch, dac2_mismatch;

  real vdc, amplitude, frequency, start;
  int noise, noise_mask, seed;

  // per side: first and second half of Rin, C1, R2, C2 and the two packets' scale
  real rin_first[2], rin_second[2], c1_side[2], r2_side[2], c2_side[2], dac1_cd_side[2], dac2_cd_side[2];
  real short_conductance;
  real m11[2][2], m12[2][2], m21[2][2], m22[2][2], lambda1[2][2], lambda2[2][2];
  real a_p, b_p, a_n, b_n;
  real last_time;
  logic decision, late, frozen;
  int streams[3];
  real step_length[2][2][2], step_e11[2][2][2], step_e12[2][2][2], step_e21[2][2][2], step_e22[2][2][2];

  // replay of recorded decisions from a recorded state, and the trace of the state at each strobe
  int replay_bits[$];
  int replay_index, trace_fd;
  bit replaying, replay_started;
  real replay_ap, replay_an, replay_bp, replay_bn;
  real strobe_ap, strobe_an, strobe_bp, strobe_bn;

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
    return v;
  endfunction

  function real trip_point(input logic [6:0] code);
    if (code < 64)
      return trip_code0 + (trip_code63 - trip_code0) * code / 63.0;
    return trip_code64 + (trip_code127 - trip_code64) * (code - 64) / 63.0;
  endfunction

  // ladder step

  // node matrix of one side, A fed through g1 from its source and B through R2 from A
  task node_matrix(input int side, input int mode, input real g1);
    real g2, half_trace, root;
    g2 = 1.0 / r2_side[side];
    m11[side][mode] = -(g1 + g2) / c1_side[side];
    m12[side][mode] = g2 / c1_side[side];
    m21[side][mode] = g2 / c2_side[side];
    m22[side][mode] = -g2 / c2_side[side];
    half_trace = (m11[side][mode] + m22[side][mode]) / 2.0;
    root = $sqrt(half_trace * half_trace - (m11[side][mode] * m22[side][mode] - m12[side][mode] * m21[side][mode]));
    lambda1[side][mode] = half_trace + root;
    lambda2[side][mode] = half_trace - root;
  endtask

  // exp(M h) from the two real eigenvalues of the node matrix, kept for each side, mode and kind of segment
  task transition(input int side, input int mode, input int kind, input real h);
    real x1, x2, l1, l2;

    if (step_length[side][mode][kind] == h)
      return;
    l1 = lambda1[side][mode];
    l2 = lambda2[side][mode];
    x1 = $exp(l1 * h);
    x2 = $exp(l2 * h);
    step_length[side][mode][kind] = h;
    step_e11[side][mode][kind] = (x1 * (m11[side][mode] - l2) - x2 * (m11[side][mode] - l1)) / (l1 - l2);
    step_e12[side][mode][kind] = (x1 - x2) * m12[side][mode] / (l1 - l2);
    step_e21[side][mode][kind] = (x1 - x2) * m21[side][mode] / (l1 - l2);
    step_e22[side][mode][kind] = (x1 * (m22[side][mode] - l2) - x2 * (m22[side][mode] - l1)) / (l1 - l2);
  endtask

  // one side relaxes toward its drive, with the noise of R2 added between A and B
  task side_step(input int side, input int mode, input int kind, input real drive_a, input real noise_2,
                 inout real a, inout real b);
    real drive_b, da, db;
    drive_b = drive_a + noise_2;
    da = a - drive_a;
    db = b - drive_b;
    a = drive_a + step_e11[side][mode][kind] * da + step_e12[side][mode][kind] * db;
    b = drive_b + step_e21[side][mode][kind] * da + step_e22[side][mode][kind] * db;
  endtask

  // with the short closed the two midpoints are solved from A and B held over the step, and each A
  // relaxes toward its midpoint through the second half of Rin
  task midpoints(input real source_p, input real source_n, output real mid_p, output real mid_n);
    real gp, gn, hp, hn, sp, sn, ip, in_, det;
    gp = 1.0 / (source_resistance + rin_first[SIDE_P]);
    gn = 1.0 / (source_resistance + rin_first[SIDE_N]);
    hp = 1.0 / rin_second[SIDE_P];
    hn = 1.0 / rin_second[SIDE_N];
    sp = gp + hp + short_conductance;
    sn = gn + hn + short_conductance;
    ip = gp * source_p + hp * a_p;
    in_ = gn * source_n + hn * a_n;
    det = sp * sn - short_conductance * short_conductance;
    mid_p = (ip * sn + short_conductance * in_) / det;
    mid_n = (in_ * sp + short_conductance * ip) / det;
  endtask

  // A relaxes toward the source plus the noise of Rin and the source, B toward A plus the noise of R2
  task ladder_step(input int mode, input int kind, input real vin, input real noise_in, input real noise_2);
    real drive_p, drive_n;

    if (mode == SHORTED) begin
      midpoints(vicm + vin / 2.0, vicm - vin / 2.0, drive_p, drive_n);
      drive_p = drive_p + noise_in / 2.0;
      drive_n = drive_n - noise_in / 2.0;
    end
    else begin
      drive_p = vicm + (vin + noise_in) / 2.0;
      drive_n = vicm - (vin + noise_in) / 2.0;
    end
    side_step(SIDE_P, mode, kind, drive_p, noise_2 / 2.0, a_p, b_p);
    side_step(SIDE_N, mode, kind, drive_n, -noise_2 / 2.0, a_n, b_n);
  endtask

  // resistor noise is drawn once for each segment between clock events and held across it, so a
  // one-sided density of 4kTR becomes a variance of 2kTR/h. only the differential part is applied,
  // with twice one side's variance, because the common mode of the noise reaches no decision.
  // with the short closed the source and first halves are shunted, and the second halves remain.
  task advance(input int kind);
    real now, segment, h, noise_in, noise_2, ahead;
    int pieces, mode;

    now = $realtime * 1e-9;
    if (now <= last_time)
      return;
    segment = now - last_time;
    mode = cal_short === 1'b1 ? SHORTED : OPEN;

    noise_in = 0.0;
    noise_2 = 0.0;
    if (enabled(RESISTOR)) begin
      ahead = mode == SHORTED ? rin / 2.0 : source_resistance + rin;
      noise_in = $sqrt(4.0 * BOLTZMANN * temperature * ahead / segment) * gaussian(RESISTOR);
      noise_2 = $sqrt(4.0 * BOLTZMANN * temperature * r2 / segment) * gaussian(RESISTOR);
    end

    pieces = 1;
    if (amplitude != 0.0)
      pieces = $rtoi($ceil(segment / SINE_STEP - 1e-6));
    h = segment / pieces;
    transition(SIDE_P, mode, kind, h);
    transition(SIDE_N, mode, kind, h);
    repeat (pieces) begin
      ladder_step(mode, kind, differential_input(last_time + h / 2.0), noise_in, noise_2);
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
    packet = side_p ? dac1_cd_side[SIDE_P] * (dac1_vl + a_p) : dac1_cd_side[SIDE_N] * (dac1_vl + a_n);
    if (enabled(KTC))
      packet = packet + $sqrt(2.0 * kt * dac1_cd) * gaussian(KTC);
    if (side_p)
      charge_p = charge_p + packet;
    else
      charge_n = charge_n + packet;
    // the dumped plate stays on A while the left plate falls, so the packet shares with C1 and Cd together
    a_p = a_p - charge_p / (side_p ? c1_side[SIDE_P] + dac1_cd_side[SIDE_P] : c1_side[SIDE_P]);
    a_n = a_n - charge_n / (side_p ? c1_side[SIDE_N] : c1_side[SIDE_N] + dac1_cd_side[SIDE_N]);

    side_p = (bit_value == 1'b1) == (dac2_sign > 0.0);
    charge_p = dac2_cp * b_p;
    charge_n = dac2_cp * b_n;
    packet = side_p ? dac2_cd_side[SIDE_P] * (dac2_vl + b_p) : dac2_cd_side[SIDE_N] * (dac2_vl + b_n);
    if (enabled(KTC))
      packet = packet + $sqrt(2.0 * kt * dac2_cd) * gaussian(KTC);
    if (side_p)
      charge_p = charge_p + packet;
    else
      charge_n = charge_n + packet;
    b_p = b_p - charge_p / (side_p ? c2_side[SIDE_P] + dac2_cd_side[SIDE_P] : c2_side[SIDE_P]);
    b_n = b_n - charge_n / (side_p ? c2_side[SIDE_N] : c2_side[SIDE_N] + dac2_cd_side[SIDE_N]);
  endtask

  function bit within_one(input real value);
    return value > -1.0 && value < 1.0;
  endfunction

  // the short's conductance that lets cal_residual of a differential input through, matched sides
  function real short_from_residual(input real residual);
    real ahead, behind, parallel;
    ahead = source_resistance + rin / 2.0;
    behind = rin / 2.0;
    parallel = residual * behind * ahead / (ahead + behind - residual * behind);
    return (behind - parallel) / (2.0 * parallel * behind);
  endfunction

  // replay record, one decision a line

  task read_replay(input string path);
    int fd, value;
    string line;
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "cannot open the replay record %s", path);
    while ($fgets(line, fd) != 0) begin
      if (line == "\n" || line == "")
        continue;
      if (line != "0\n" && line != "1\n" && line != "0" && line != "1")
        $fatal(1, "unparsed line in the replay record %s: %s", path, line);
      value = line.atoi();
      replay_bits.push_back(value);
    end
    $fclose(fd);
    if (replay_bits.size() == 0)
      $fatal(1, "the replay record %s holds no decision", path);
  endtask

  // set-up

  initial begin
    string path;
    real initial_a, initial_b;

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
    rin_first_mismatch = parameter_value("rin_first_mismatch");
    rin_second_mismatch = parameter_value("rin_second_mismatch");
    c1_mismatch = parameter_value("c1_mismatch");
    r2_mismatch = parameter_value("r2_mismatch");
    c2_mismatch = parameter_value("c2_mismatch");
    dac1_mismatch = parameter_value("dac1_mismatch");
    dac2_mismatch = parameter_value("dac2_mismatch");

    if (source_resistance + rin <= 0.0 || r2 <= 0.0 || c1 <= 0.0 || c2 <= 0.0)
      $fatal(1, "the loop filter needs positive resistances and capacitances");
    if (strobe_time <= 0.0 || strobe_time >= deadline_time || latch_tau <= 0.0 || latch_reference_input <= 0.0)
      $fatal(1, "the quantizer timing is not ordered strobe before deadline with a positive latch time constant");
    if (temperature <= 0.0 || comparator_noise < 0.0)
      $fatal(1, "temperature and comparator noise must be positive, in kelvin and volts");
    if (!(cal_residual > 0.0 && cal_residual < 1.0))
      $fatal(1, "cal_residual must lie between 0 and 1");
    if (!(within_one(rin_first_mismatch) && within_one(rin_second_mismatch) && within_one(c1_mismatch)
          && within_one(r2_mismatch) && within_one(c2_mismatch) && within_one(dac1_mismatch)
          && within_one(dac2_mismatch)))
      $fatal(1, "a mismatch of one side against the other must lie within 1");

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

    replaying = 1'b0;
    replay_started = 1'b0;
    replay_index = 0;
    if ($value$plusargs("replay=%s", path)) begin
      read_replay(path);
      replaying = 1'b1;
      if (!$value$plusargs("state_ap=%f", replay_ap) || !$value$plusargs("state_an=%f", replay_an)
          || !$value$plusargs("state_bp=%f", replay_bp) || !$value$plusargs("state_bn=%f", replay_bn))
        $fatal(1, "a replay needs the state at its first strobe, +state_ap, +state_an, +state_bp and +state_bn");
    end
    trace_fd = 0;
    if ($value$plusargs("trace=%s", path)) begin
      trace_fd = $fopen(path, "w");
      if (trace_fd == 0)
        $fatal(1, "cannot write the trace %s", path);
    end

    foreach (streams[i])
      streams[i] = seed * 3 + i;
    foreach (step_length[i, j, k])
      step_length[i][j][k] = -1.0;

    // a mismatch is the p side less the n side over their mean
    rin_first[SIDE_P] = rin / 2.0 * (1.0 + rin_first_mismatch / 2.0);
    rin_first[SIDE_N] = rin / 2.0 * (1.0 - rin_first_mismatch / 2.0);
    rin_second[SIDE_P] = rin / 2.0 * (1.0 + rin_second_mismatch / 2.0);
    rin_second[SIDE_N] = rin / 2.0 * (1.0 - rin_second_mismatch / 2.0);
    c1_side[SIDE_P] = c1 * (1.0 + c1_mismatch / 2.0);
    c1_side[SIDE_N] = c1 * (1.0 - c1_mismatch / 2.0);
    r2_side[SIDE_P] = r2 * (1.0 + r2_mismatch / 2.0);
    r2_side[SIDE_N] = r2 * (1.0 - r2_mismatch / 2.0);
    c2_side[SIDE_P] = c2 * (1.0 + c2_mismatch / 2.0);
    c2_side[SIDE_N] = c2 * (1.0 - c2_mismatch / 2.0);
    dac1_cd_side[SIDE_P] = dac1_cd * (1.0 + dac1_mismatch / 2.0);
    dac1_cd_side[SIDE_N] = dac1_cd * (1.0 - dac1_mismatch / 2.0);
    dac2_cd_side[SIDE_P] = dac2_cd * (1.0 + dac2_mismatch / 2.0);
    dac2_cd_side[SIDE_N] = dac2_cd * (1.0 - dac2_mismatch / 2.0);

    // the whole of Rin is taken as the sum of its halves, written so that a matched pair gives rin exactly
    node_matrix(SIDE_P, OPEN, 1.0 / (source_resistance + rin * (1.0 + (rin_first_mismatch + rin_second_mismatch) / 4.0)));
    node_matrix(SIDE_N, OPEN, 1.0 / (source_resistance + rin * (1.0 - (rin_first_mismatch + rin_second_mismatch) / 4.0)));
    node_matrix(SIDE_P, SHORTED, 1.0 / rin_second[SIDE_P]);
    node_matrix(SIDE_N, SHORTED, 1.0 / rin_second[SIDE_N]);
    short_conductance = short_from_residual(cal_residual);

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
    // a replay takes its state at the first strobe from the record instead of from the ladder
    if (replaying && !replay_started) begin
      a_p = replay_ap;
      a_n = replay_an;
      b_p = replay_bp;
      b_n = replay_bn;
      last_time = $realtime * 1e-9;
      replay_started = 1'b1;
    end
    else
      advance(TO_STROBE);
    strobe_ap = a_p;
    strobe_an = a_n;
    strobe_bp = b_p;
    strobe_bn = b_n;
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
    if (replaying) begin
      if (!replay_started)
        $fatal(1, "the replay reached a deadline before its first strobe");
      if (replay_index >= replay_bits.size())
        $fatal(1, "the replay record ran out after %0d decisions", replay_index);
      frozen = replay_bits[replay_index] != 0;
      replay_index++;
    end
    else if (!late)
      frozen = decision;
    if (trace_fd != 0)
      $fdisplay(trace_fd, "%.17e %.17e %.17e %.17e %0d", strobe_ap, strobe_an, strobe_bp, strobe_bn, frozen);
    dump(frozen);
  end

endmodule
