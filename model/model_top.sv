`timescale 1ns/1fs

module model_top;

  localparam real PERIOD = 15.625;
  // the bench clock crosses half the supply 50 ps after each period starts
  localparam real EDGE = 0.05;

  logic clk = 1'b0;
  logic [6:0] trim;
  logic dout;
  int code, settle, cycles, fd;
  string path;

  mauve_delta_model dut (.clk(clk), .trim(trim), .cal_short(1'b0), .dout(dout));

  initial begin
    if (!$value$plusargs("trim=%d", code)) code = 64;
    if (!$value$plusargs("settle=%d", settle)) settle = 128;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 256;
    if (!$value$plusargs("out=%s", path)) path = "bits.txt";
    if (code < 0 || code > 127)
      $fatal(1, "trim code %0d is outside 0 to 127", code);
    if (settle < 0 || cycles < 1)
      $fatal(1, "settle must be zero or more and cycles one or more");
    trim = code[6:0];
  end

  initial begin
    #(EDGE);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2.0);
      clk = 1'b0;
      #(PERIOD / 2.0);
    end
  end

  // dout of cycle k is read in the middle of that period, as the transistor benches read it
  initial begin
    #0;
    fd = $fopen(path, "w");
    if (fd == 0)
      $fatal(1, "cannot write %s", path);
    #(settle * PERIOD + PERIOD / 2.0);
    repeat (cycles) begin
      if ($isunknown(dout))
        $fatal(1, "dout is unknown at %t", $realtime);
      $fdisplay(fd, "%0d", dout);
      #(PERIOD);
    end
    $fclose(fd);
    $finish;
  end

endmodule
