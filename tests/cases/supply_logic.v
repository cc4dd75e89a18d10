module counter (q,
    clk,
    en,
    rst_n);
 output [1:0] q;
 input clk;
 input en;
 input rst_n;

 wire gclk;
 wire high;
 wire \count[0] ;
 wire \count[1] ;
 wire next0;
 wire sum1;

 // two-bit counter behind a clock gate
 sky130_fd_sc_hd__dlclkp_1 clock_gate (.GATE(en),
    .GCLK(gclk),
    .CLK(clk));
 sky130_fd_sc_hd__conb_1 tie (.HI(high));
 sky130_fd_sc_hd__inv_1 _1_ (.A(\count[0] ),
    .Y(next0));
 sky130_fd_sc_hd__ha_1 _2_ (.A(\count[0] ),
    .B(\count[1] ),
    .SUM(sum1));
 sky130_fd_sc_hd__dfrtp_1 \count[0]$_DFF_PN0_  (.D(next0),
    .Q(\count[0] ),
    .RESET_B(rst_n),
    .CLK(gclk));
 sky130_fd_sc_hd__dfrtp_1 \count[1]$_DFF_PN0_  (.D(sum1),
    .Q(\count[1] ),
    .RESET_B(rst_n),
    .CLK(gclk));
 sky130_fd_sc_hd__buf_4 output1 (.A(\count[1] ),
    .X(q[1]));
 sky130_fd_sc_hd__buf_4 output0 (.A(\count[0] ),
    .X(q[0]));
 sky130_fd_sc_hd__nand2_1 spare (.A(high),
    .B(high));
endmodule
