`timescale 1ns/1fs

module model_ladder_top;

  logic dout;
  int steps;
  real interval;

  // clk held low, so no strobe or dump happens and the ladder runs alone
  mauve_delta_model dut (.clk(1'b0), .trim(7'd64), .cal_short(1'b0), .dout(dout));

  initial begin
    if (!$value$plusargs("steps=%d", steps)) steps = 8;
    if (!$value$plusargs("interval=%f", interval)) interval = 250.0;
    #0;
    repeat (steps) begin
      #(interval);
      dut.advance(1);
      $display("node %.9e %.15e %.15e %.15e %.15e", $realtime * 1e-9, dut.a_p, dut.b_p, dut.a_n, dut.b_n);
    end
    $finish;
  end

endmodule
