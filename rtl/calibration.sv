`timescale 1ns / 1ps

module calibration (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       dout,
  output logic [6:0] trim,
  output logic       cal_short,
  output logic       done
);

  localparam int SETTLE_CLOCKS = 64;
  localparam int COUNT_CLOCKS = 4096;
  localparam logic [12:0] TIMER_SEED = 13'd1;

  // 13-bit maximal-length LFSR, x^13 + x^4 + x^3 + x + 1
  function automatic logic [12:0] timer_next(input logic [12:0] state);
    return {state[11:0], state[12] ^ state[3] ^ state[2] ^ state[0]};
  endfunction

  function automatic logic [12:0] timer_at(input int clocks);
    logic [12:0] state;
    state = TIMER_SEED;
    for (int i = 0; i < clocks; i++) state = timer_next(state);
    return state;
  endfunction

  localparam logic [12:0] SETTLE_END = timer_at(SETTLE_CLOCKS - 1);
  localparam logic [12:0] COUNT_END = timer_at(SETTLE_CLOCKS + COUNT_CLOCKS - 1);

  logic        gated_clk;
  logic        decision_clk;
  logic [1:0]  reset_sync;
  logic        search_rst_n;
  logic        dout_sample;
  logic [12:0] timer;
  logic        counting;
  logic [5:0]  post;
  logic [12:0] ones;
  logic [12:0] zeros;
  logic [1:0]  ones_carry;
  logic [1:0]  zeros_carry;
  logic        above;
  logic [11:0] distance;
  logic [2:0]  nibble_less;
  logic [2:0]  nibble_equal;
  logic        closer;
  logic [6:0]  bit_mask;
  logic [6:0]  best_code;
  logic [11:0] best_distance;

  // Reset synchroniser on the gated clock, so that only the gate toggles once done.
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign search_rst_n = reset_sync[1];

  // The cell latches its enable while clk is low, so done may rise on a gated
  // edge without a glitch on gated_clk.
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK  (clk),
    .GATE (~done),
    .GCLK (gated_clk)
  );

  // The registers of the distance, the comparison and the decision change only
  // in the last four clocks of a step, so their clock is gated off while the
  // step settles and counts.
  sky130_fd_sc_hd__dlclkp_1 decision_gate (
    .CLK  (gated_clk),
    .GATE (|post[5:2]),
    .GCLK (decision_clk)
  );

  // Every path must close at ss_n40C_1v28, where a flip-flop and three gates
  // take most of the 15.625 ns period. The counters therefore carry through
  // registers, and each step ends with six clocks (post) that flush the
  // carries, form the distance from half, compare it in two stages and decide.
  always_ff @(posedge gated_clk or negedge search_rst_n) begin
    if (!search_rst_n) begin
      dout_sample <= 1'b0;
      timer <= TIMER_SEED;
      counting <= 1'b0;
      post <= '0;
      ones <= '0;
      zeros <= '0;
      ones_carry <= '0;
      zeros_carry <= '0;
    end else if (!done) begin
      dout_sample <= dout;
      timer <= timer_next(timer);
      post <= {post[4:0], 1'b0};

      // count window
      if (timer == SETTLE_END) counting <= 1'b1;
      if (timer == COUNT_END) begin
        counting <= 1'b0;
        post[0] <= 1'b1;
      end

      // ones and zeros with registered carries
      ones_carry[0] <= counting && dout_sample && ones[3:0] == 4'hf;
      ones_carry[1] <= ones_carry[0] && ones[7:4] == 4'hf;
      if (counting && dout_sample) ones[3:0] <= ones[3:0] + 4'd1;
      if (ones_carry[0]) ones[7:4] <= ones[7:4] + 4'd1;
      if (ones_carry[1]) ones[12:8] <= ones[12:8] + 5'd1;

      zeros_carry[0] <= counting && !dout_sample && zeros[3:0] == 4'hf;
      zeros_carry[1] <= zeros_carry[0] && zeros[7:4] == 4'hf;
      if (counting && !dout_sample) zeros[3:0] <= zeros[3:0] + 4'd1;
      if (zeros_carry[0]) zeros[7:4] <= zeros[7:4] + 4'd1;
      if (zeros_carry[1]) zeros[12:8] <= zeros[12:8] + 5'd1;

      // next step
      if (post[5]) begin
        timer <= TIMER_SEED;
        ones <= '0;
        zeros <= '0;
      end
    end
  end

  always_ff @(posedge decision_clk or negedge search_rst_n) begin
    if (!search_rst_n) begin
      above <= 1'b0;
      distance <= '0;
      nibble_less <= '0;
      nibble_equal <= '0;
      closer <= 1'b0;
      bit_mask <= 7'b1000000;
      best_code <= 7'b1000000;
      best_distance <= '1;
      trim <= 7'b1000000;
      cal_short <= 1'b1;
      done <= 1'b0;
    end else if (!done) begin
      // distance from half, taken from the zeros below half
      if (post[2]) begin
        above <= ones[12] || (ones[11] && ones[10:0] != '0);
        if (ones[12] || zeros[12]) distance <= 12'h800;
        else if (ones[11]) distance <= {1'b0, ones[10:0]};
        else distance <= {1'b0, zeros[10:0]};
      end

      // comparison with the best so far
      if (post[3]) begin
        for (int i = 0; i < 3; i++) begin
          nibble_less[i] <= distance[4*i +: 4] < best_distance[4*i +: 4];
          nibble_equal[i] <= distance[4*i +: 4] == best_distance[4*i +: 4];
        end
      end

      if (post[4])
        closer <= nibble_less[2]
                  || (nibble_equal[2] && nibble_less[1])
                  || (nibble_equal[2] && nibble_equal[1] && nibble_less[0]);

      // decision and next trial
      if (post[5]) begin
        if (closer) begin
          best_distance <= distance;
          best_code <= trim;
        end

        if (!bit_mask[0]) begin
          bit_mask <= bit_mask >> 1;
          trim <= (above ? trim & ~bit_mask : trim) | (bit_mask >> 1);
        end else begin
          if (!closer) trim <= best_code;
          cal_short <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

endmodule
