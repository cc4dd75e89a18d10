`timescale 1ns / 1ps

module calibration_tb;

  localparam real PERIOD = 15.625;
  localparam real EDGE = 0.05;
  localparam int SETTLE_CLOCKS = 64;
  localparam int COUNT_CLOCKS = 4096;
  localparam int LIMIT_CLOCKS = 30000;
  // the logic leaves reset on the second edge after the release of rst_n
  localparam int SYNC_CLOCKS = 2;

  logic clk = 1'b0;
  logic rst_n;
  logic dout, cal_short, done;
  logic [6:0] trim;

  int reset_test, hold_clocks, reset_clocks;
  int unknown_outputs, search_clocks, search_failures, gated_edges;
  int clocks_since_release, clocks_since_done, code_clocks, ones;
  bit in_reset, searching, finished;
  logic [6:0] counted_code, held_trim;
  logic held_cal_short, held_done;
  int held_changes, after_done_failures, reset_gated_edges;

  calibration dut (
    .clk(clk), .rst_n(rst_n), .dout(dout), .trim(trim), .cal_short(cal_short), .done(done)
  );

  mauve_delta_model modulator (.clk(clk), .trim(trim), .cal_short(cal_short), .dout(dout));

  initial begin
    #(EDGE);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2.0);
      clk = 1'b0;
      #(PERIOD / 2.0);
    end
  end

  function automatic bit outputs_known();
    return (^{trim, cal_short, done}) !== 1'bx;
  endfunction

  task automatic check(input string name, input bit passed, input string detail);
    $display("tb: check %s %s %s", name, passed ? "pass" : "fail", detail);
  endtask

  // reset asserted between edges, outputs judged 1 ns later
  task automatic assert_reset(input string name);
    @(posedge clk);
    #(PERIOD / 4.0);
    rst_n = 1'b0;
    in_reset = 1'b1;
    searching = 1'b0;
    #1.0;
    if (!outputs_known()) unknown_outputs++;
    check({name, "_outputs"}, cal_short === 1'b1 && done === 1'b0 && trim === 7'd64,
          $sformatf("trim=%b cal_short=%b done=%b", trim, cal_short, done));
  endtask

  task automatic release_reset();
    repeat (reset_clocks) @(posedge clk);
    #(PERIOD / 4.0);
    rst_n = 1'b1;
    in_reset = 1'b0;
    searching = 1'b1;
    finished = 1'b0;
    clocks_since_release = 0;
    code_clocks = -SYNC_CLOCKS;
    ones = 0;
    counted_code = trim;
    search_failures = 0;
    $display("tb: search start");
  endtask

  // sampled before the logic and the model update on this edge
  always @(posedge clk) begin
    if ((in_reset || searching || finished) && !outputs_known()) begin
      unknown_outputs++;
      $display("tb: unknown at %0t trim=%b cal_short=%b done=%b", $realtime, trim, cal_short, done);
    end

    if (searching) begin
      clocks_since_release++;

      if (done === 1'b1) begin
        // the last window closes when done rises, which may also move trim
        $display("tb: step code=%0d count=%0d", counted_code, ones);
        $display("tb: done clocks=%0d code=%0d", clocks_since_release, trim);
        searching = 1'b0;
        finished = 1'b1;
        clocks_since_done = 0;
        held_trim = trim;
        held_cal_short = cal_short;
        held_done = done;
        held_changes = 0;
        after_done_failures = 0;
        gated_edges = 0;
      end else begin
        if (cal_short !== 1'b1) search_failures++;

        // the logic's count window for the code on trim
        if (trim !== counted_code) begin
          $display("tb: step code=%0d count=%0d", counted_code, ones);
          counted_code = trim;
          code_clocks = 0;
          ones = 0;
        end
        if (code_clocks >= SETTLE_CLOCKS - 1 && code_clocks < SETTLE_CLOCKS + COUNT_CLOCKS - 1)
          ones += dout === 1'b1;
        code_clocks++;

        if (clocks_since_release > LIMIT_CLOCKS + 1000) searching = 1'b0;
      end
    end else if (finished) begin
      clocks_since_done++;
      if (trim !== held_trim || cal_short !== held_cal_short || done !== held_done) held_changes++;
      if (cal_short !== 1'b0 || done !== 1'b1) after_done_failures++;
    end
  end

  // the gate latches while clk is low, so one gated edge may follow done
  always @(posedge dut.gated_clk) begin
    if (finished && clocks_since_done >= 1) gated_edges++;
    if (in_reset) reset_gated_edges++;
  end

  task automatic judge_search(input string name);
    wait (!searching);
    check({name, "_cal_short_search"}, search_failures == 0,
          $sformatf("clocks_with_cal_short_low=%0d", search_failures));
    check({name, "_done_in_time"}, finished && clocks_since_release <= LIMIT_CLOCKS,
          $sformatf("clocks=%0d", clocks_since_release));
  endtask

  task automatic judge_hold(input string name);
    if (finished) repeat (hold_clocks) @(posedge clk);
    #1.0;
    check({name, "_cal_short_after_done"}, finished && after_done_failures == 0,
          $sformatf("clocks_wrong=%0d", after_done_failures));
    check({name, "_outputs_hold"}, finished && held_changes == 0,
          $sformatf("changes=%0d", held_changes));
    check({name, "_clock_stopped"}, finished && gated_edges == 0,
          $sformatf("gated_edges=%0d", gated_edges));
    finished = 1'b0;
  endtask

  initial begin
    if (!$value$plusargs("reset_test=%d", reset_test)) reset_test = 0;
    if (!$value$plusargs("hold_clocks=%d", hold_clocks)) hold_clocks = 1024;
    if (!$value$plusargs("reset_clocks=%d", reset_clocks)) reset_clocks = 8;
    unknown_outputs = 0;
    in_reset = 1'b1;
    searching = 1'b0;
    finished = 1'b0;

    // power-up reset
    rst_n = 1'b0;
    #1.0;
    if (!outputs_known()) unknown_outputs++;
    check("power_up_outputs", cal_short === 1'b1 && done === 1'b0 && trim === 7'd64,
          $sformatf("trim=%b cal_short=%b done=%b", trim, cal_short, done));
    release_reset();

    // reset in the middle of the search
    if (reset_test != 0) begin
      repeat (10000) @(posedge clk);
      assert_reset("search_reset");
      release_reset();
    end

    judge_search("search");
    judge_hold("search");

    // reset after done restarts the clock and the search
    if (reset_test != 0) begin
      assert_reset("done_reset");
      reset_gated_edges = 0;
      repeat (8) @(posedge clk);
      #1.0;
      check("done_reset_clock_runs", reset_gated_edges >= 7, $sformatf("gated_edges=%0d", reset_gated_edges));
      release_reset();
      repeat (SYNC_CLOCKS + 64) @(posedge clk);
      check("done_reset_restart", cal_short === 1'b1 && done === 1'b0,
            $sformatf("cal_short=%b done=%b", cal_short, done));
      searching = 1'b0;
    end

    $display("tb: unknown_outputs %0d", unknown_outputs);
    $display("tb: end");
    $finish;
  end

endmodule
