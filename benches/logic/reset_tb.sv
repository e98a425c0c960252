//------------------------------------------------------------------------------
// reset_tb.sv  counter outputs known from reset onwards
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;

  localparam real CLOCK_NS = 1.0e9 / 1.92e6;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic        fout  = 1'b0;
  logic        sen;
  logic [13:0] count;
  logic        overflow;
  logic        done;

  // short settling and window, so that a whole conversion fits the test
  tcount #(.SETTLE(16), .WINDOW(64)) dut (
    .CLK(clk), .RST_N(rst_n), .START(start), .FOUT(fout),
    .SEN(sen), .COUNT(count), .OVERFLOW(overflow), .DONE(done));

  always #(CLOCK_NS / 2.0) clk = ~clk;

  // FOUT at 200 kHz, 20 ns pulses, running from power-up
  always begin
    #4980.0;
    fout = 1'b1;
    #20.0;
    fout = 1'b0;
  end

  // X or Z on any output bit, 1 ns after every CLK edge from the first edge
  // of reset to the end
  int unknown = 0;
  int checks  = 0;
  logic checking = 1'b0;

  wire [16:0] outputs = {sen, count, overflow, done};

  always @(posedge clk) begin
    #1;
    if (checking) begin
      checks = checks + 1;
      for (int i = 0; i < 17; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
          unknown = unknown + 1;
    end
  end

  initial begin
    // power-up: RST_N low before the first CLK edge
    #2;
    rst_n = 1'b0;
    checking = 1'b1;
    repeat (8) @(posedge clk);
    #3;
    rst_n = 1'b1;

    // one conversion and a reset inside the next one
    repeat (4) @(posedge clk);
    #3 start = 1'b1;
    @(posedge clk);
    #3 start = 1'b0;
    repeat (100) @(posedge clk);
    #3 start = 1'b1;
    @(posedge clk);
    #3 start = 1'b0;
    repeat (30) @(posedge clk);
    #3 rst_n = 1'b0;
    repeat (4) @(posedge clk);
    #3 rst_n = 1'b1;
    repeat (100) @(posedge clk);

    $display("reset_checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
