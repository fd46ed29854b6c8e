// Dithered MASH 1-1-1 modulator that sets the divider's ratio in the fractional mode.
module saiga_sdm #(
  parameter logic [15:0] SEED        = 16'hACE1,  // dither LFSR state after reset and while held
  parameter logic [5:0]  RESET_RATIO = 6'd16
) (
  input  logic        clk,     // div_clk
  input  logic        rst_n,
  input  logic        enable,
  input  logic [4:0]  n_int,
  input  logic [15:0] frac,
  output logic [5:0]  ndiv
);

  // DITHER
  // Fibonacci LFSR x^16 + x^14 + x^13 + x^11 + 1. The first stage takes the
  // bit less the previous one, so the dither sums to at most one LSB over any
  // window and adds no mean. It is off at frac = 0 because the step would go
  // negative there.
  logic [15:0] lfsr;
  logic        dither_last;
  logic [16:0] step;  // frac + dither - dither_last, 0 to 2^16
  logic        dither_on;

  assign dither_on = |frac;

  // STAGES
  // Each stage adds the register of the one before, so no carry chain is
  // longer than 17 bits.
  logic [15:0] acc1, acc2, acc3;
  logic        c1, c2, c3;
  logic [16:0] sum1, sum2, sum3;

  assign sum1 = {1'b0, acc1} + step;
  assign sum2 = {1'b0, acc2} + {1'b0, acc1};
  assign sum3 = {1'b0, acc3} + {1'b0, acc2};

  // ERROR CANCELLATION
  // The pipelined stages put each carry one edge behind the next stage's,
  // so c1 is taken two edges late and c2 one.
  logic              c1_d1, c1_d2, c2_d1, c2_d2, c3_d1, c3_d2;
  logic signed [3:0] offset_next;
  logic signed [3:0] offset;  // -3 to +4

  assign offset_next = $signed({3'b000, c1_d2}) + $signed({3'b000, c2_d1}) - $signed({3'b000, c2_d2})
                     + $signed({3'b000, c3}) - $signed({2'b00, c3_d1, 1'b0}) + $signed({3'b000, c3_d2});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lfsr        <= SEED;
      dither_last <= 1'b0;
      step        <= '0;
      {c1, acc1}  <= '0;
      {c2, acc2}  <= '0;
      {c3, acc3}  <= '0;
      {c1_d1, c1_d2, c2_d1, c2_d2, c3_d1, c3_d2} <= '0;
      offset      <= '0;
      ndiv        <= RESET_RATIO;
    end else if (!enable) begin
      lfsr        <= SEED;
      dither_last <= 1'b0;
      step        <= '0;
      {c1, acc1}  <= '0;
      {c2, acc2}  <= '0;
      {c3, acc3}  <= '0;
      {c1_d1, c1_d2, c2_d1, c2_d2, c3_d1, c3_d2} <= '0;
      offset      <= '0;
      ndiv        <= {1'b0, n_int};
    end else begin
      lfsr        <= {lfsr[0] ^ lfsr[2] ^ lfsr[3] ^ lfsr[5], lfsr[15:1]};
      dither_last <= lfsr[0];
      step        <= dither_on ? {1'b0, frac} + {16'd0, lfsr[0]} - {16'd0, dither_last} : '0;
      {c1, acc1}  <= sum1;
      {c2, acc2}  <= sum2;
      {c3, acc3}  <= sum3;
      {c1_d2, c1_d1} <= {c1_d1, c1};
      {c2_d2, c2_d1} <= {c2_d1, c2};
      {c3_d2, c3_d1} <= {c3_d1, c3};
      offset      <= offset_next;
      ndiv        <= 6'({1'b0, n_int} + {{2{offset[3]}}, offset});
    end
  end

endmodule
