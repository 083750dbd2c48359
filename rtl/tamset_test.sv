module tamset_test (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic [1:0] test_sel,
    output logic       clk_gated,
    output logic       sel_norm,
    output logic       sel_short,
    output logic       sel_force,
    output logic       sense
);

  localparam int SettlePeriods = 4;

  logic       enable;
  logic       active;
  logic [1:0] count;
  logic       hold;
  logic       short_q;
  logic       force_q;
  logic       sense_q;

  // test_sel = 1x selects no test: the stage keeps running as in normal operation
  logic start;
  assign start = enable && !test_sel[1];

  // test_en comes from the tester with no relation to clk, so only this flop samples it
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) enable <= 1'b0;
    else enable <= test_en;
  end

  // every flop takes the falling edge, so the selection, the hold flag and the sense
  // gates change only while clk is low and phase 2 is on
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      active  <= 1'b0;
      count   <= '0;
      hold    <= 1'b0;
      short_q <= 1'b0;
      force_q <= 1'b0;
      sense_q <= 1'b0;
    end else if (!enable) begin
      active  <= 1'b0;
      count   <= '0;
      hold    <= 1'b0;
      short_q <= 1'b0;
      force_q <= 1'b0;
      sense_q <= 1'b0;
    end else if (!active) begin
      if (start) begin
        active  <= 1'b1;
        short_q <= !test_sel[0];
        force_q <= test_sel[0];
      end
    end else if (!hold) begin
      if (count == 2'(SettlePeriods - 1)) hold <= 1'b1;
      else count <= count + 2'd1;
    end else if (force_q) begin
      // the force selection opens one period after the hold: opened at the hold edge, its
      // channel charge reached the sampling capacitors before p1e fell and was sampled.
      // vcm takes the input in its place, so the input is never left floating
      short_q <= 1'b1;
      force_q <= 1'b0;
    end else begin
      sense_q <= 1'b1;
    end
  end

  // hold changes only while clk is low, so the gated clock cannot glitch
  assign clk_gated = clk & ~hold;

  assign sel_norm  = ~active;
  assign sel_short = short_q;
  assign sel_force = force_q;
  assign sense     = sense_q;

endmodule
