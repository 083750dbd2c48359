`timescale 1ns / 1ps

module tamset_reset_tb;

  localparam real Half = 100.0;
  localparam real CheckFrom = 2.0;
  localparam real Step = 0.5;
  localparam real Stop = 8000.0;
  localparam int MaxMessages = 30;

  logic       clk;
  logic       rst_n;
  logic       test_en;
  logic [1:0] test_sel;
  wire        clk_gated;
  wire        sel_norm;
  wire        sel_short;
  wire        sel_force;
  wire        sense;

  tamset_test dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .test_en   (test_en),
    .test_sel  (test_sel),
    .clk_gated (clk_gated),
    .sel_norm  (sel_norm),
    .sel_short (sel_short),
    .sel_force (sel_force),
    .sense     (sense)
  );

  int unknown_outputs = 0;
  int checks = 0;

  // clk starts high, so the reset edge arrives with clk already high
  initial begin
    clk = 1'b1;
    forever begin
      #(Half);
      clk = ~clk;
    end
  end

  // rst_n starts unknown and falls at 1 ns
  initial begin
    test_en = 1'b0;
    test_sel = 2'b00;
    #1;
    rst_n = 1'b0;

    // released with clk high, then an offset test up to the closed bus
    #(449.0);
    rst_n = 1'b1;
    #(480.0);
    test_en = 1'b1;
    #(1520.0);

    // reset while the hold is set and clk is high, released with clk low
    rst_n = 1'b0;
    #(400.0);
    test_en = 1'b0;
    #(320.0);
    rst_n = 1'b1;

    // force mode up to the hold, then reset with clk low
    #(400.0);
    test_sel = 2'b01;
    test_en = 1'b1;
    #(1380.0);
    rst_n = 1'b0;
    #(100.0);
    test_en = 1'b0;
    #(300.0);
    rst_n = 1'b1;
  end

  function automatic int unknown_count();
    return (clk_gated !== 1'b0 && clk_gated !== 1'b1) + (sel_norm !== 1'b0 && sel_norm !== 1'b1)
         + (sel_short !== 1'b0 && sel_short !== 1'b1) + (sel_force !== 1'b0 && sel_force !== 1'b1)
         + (sense !== 1'b0 && sense !== 1'b1);
  endfunction

  function automatic void check(input string when, input logic settled);
    int found;
    checks++;
    found = unknown_count();
    if (settled && rst_n === 1'b0 && clk_gated !== clk) found++;
    if (found > 0 && unknown_outputs < MaxMessages)
      $display("unknown at %0.3f ns (%s): clk %b rst_n %b, outputs %b%b%b%b%b", $realtime, when, clk,
               rst_n, clk_gated, sel_norm, sel_short, sel_force, sense);
    unknown_outputs += found;
  endfunction

  // every output change in every delta, each input edge once settled, and a regular sample
  always @(clk_gated or sel_norm or sel_short or sel_force or sense)
    if ($realtime >= CheckFrom) check("output change", 1'b0);

  always @(clk or rst_n) begin
    #0.001;
    if ($realtime >= CheckFrom) check("after an input edge", 1'b1);
  end

  // samples fall between the clock edges, which the settled check covers
  initial begin
    #(CheckFrom + Step / 2);
    while ($realtime <= Stop) begin
      check("sample", 1'b1);
      #(Step);
    end
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
