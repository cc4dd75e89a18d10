`timescale 1ns/1fs

module calibration_top;

  localparam real PERIOD = 15.625;
  localparam real EDGE = 0.05;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic dout, cal_short, done;
  logic [6:0] trim;
  int reset_clocks, limit, clocks, fd;
  string path;

  calibration logic_under_test (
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

  // reset released between clock edges, clocks counted from the first rising edge after it
  initial begin
    if (!$value$plusargs("reset_clocks=%d", reset_clocks)) reset_clocks = 16;
    if (!$value$plusargs("limit=%d", limit)) limit = 40000;
    if (!$value$plusargs("out=%s", path)) path = "calibration.txt";
    if (reset_clocks < 1 || limit < 1)
      $fatal(1, "reset_clocks and limit must be one or more");

    #(EDGE + reset_clocks * PERIOD + PERIOD / 4.0);
    rst_n = 1'b1;
    clocks = 0;
    while (clocks < limit && done !== 1'b1) begin
      @(posedge clk);
      clocks++;
      #(PERIOD / 4.0);
    end

    fd = $fopen(path, "w");
    if (fd == 0)
      $fatal(1, "cannot write %s", path);
    if ($isunknown(trim))
      $fatal(1, "trim is unknown at the end of the run");
    $fdisplay(fd, "code %0d", trim);
    $fdisplay(fd, "clocks %0d", clocks);
    $fdisplay(fd, "done %0d", done === 1'b1);
    $fclose(fd);
    $finish;
  end

endmodule
