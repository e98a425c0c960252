//------------------------------------------------------------------------------
// quant_tb.sv  model and counter over 20 ms conversions
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

// Each line of the case file (plusarg +cases=FILE) holds a trim code, a
// temperature in degC, VDD and VREF. A case is one conversion started by a
// one-cycle START, and one result line is printed per case. The model reads
// model.par from the working folder, because Icarus cannot pass a string
// parameter down from a parameter of the testbench.
module quant_tb;

  localparam real CLOCK_HZ   = 1.92e6;
  localparam real HALF_NS    = 0.5e9 / CLOCK_HZ;
  localparam int  SETTLE     = 256;
  localparam int  WINDOW     = 38400;
  localparam int  TIMEOUT_CYCLES = SETTLE + WINDOW + 64;

  logic        clk;
  logic        rst_n;
  logic        start;
  real         temp;
  real         vdd;
  real         vref;
  logic [6:0]  trim;
  logic        fout;
  logic        sen;
  logic [13:0] count;
  logic        overflow;
  logic        done;

  tsens_model sensor (
    .TEMP(temp), .VDD(vdd), .VREF(vref), .EN(sen), .TRIM(trim), .FOUT(fout)
  );

  tcount #(.SETTLE(SETTLE), .WINDOW(WINDOW)) counter (
    .CLK(clk), .RST_N(rst_n), .START(start), .FOUT(fout), .SEN(sen),
    .COUNT(count), .OVERFLOW(overflow), .DONE(done)
  );

  // tag clock
  initial clk = 1'b0;
  always #(HALF_NS) clk = ~clk;

  // FOUT edges while the converter is enabled
  int  edges;
  real first_ns;
  real last_ns;

  always @(posedge fout) begin
    if (edges == 0) first_ns = $realtime;
    last_ns = $realtime;
    edges++;
  end

  // cases
  initial begin : cases
    string file_name;
    int    file;
    int    fields;
    int    code;
    int    cycles;

    if (!$value$plusargs("cases=%s", file_name))
      $fatal(1, "quant_tb: no +cases=FILE");
    file = $fopen(file_name, "r");
    if (file == 0)
      $fatal(1, "quant_tb: case file %s missing", file_name);

    rst_n = 1'b0;
    start = 1'b0;
    temp  = 27.0;
    vdd   = 1.2;
    vref  = 0.4;
    trim  = '0;
    repeat (4) @(posedge clk);
    rst_n <= 1'b1;

    while (!$feof(file)) begin
      fields = $fscanf(file, "%d %g %g %g\n", code, temp, vdd, vref);
      if (fields == -1) break;
      if (fields != 4 || code < 0 || code > 127)
        $fatal(1, "quant_tb: case file %s garbled", file_name);
      trim  = code[6:0];
      edges = 0;

      // one conversion, DONE sampled mid-cycle
      @(posedge clk) start <= 1'b1;
      @(posedge clk) start <= 1'b0;
      cycles = 0;
      do begin
        @(negedge clk);
        cycles++;
        if (cycles > TIMEOUT_CYCLES)
          $fatal(1, "quant_tb: no DONE within %0d cycles", TIMEOUT_CYCLES);
      end while (!done);
      repeat (2) @(negedge clk);

      $display("case code=%0d temp=%.3f vdd=%.4f vref=%.4f count=%0d overflow=%0d edges=%0d period_ns=%.6f",
               code, temp, vdd, vref, count, overflow, edges,
               edges > 1 ? (last_ns - first_ns) / (edges - 1) : 0.0);
    end
    $fclose(file);
    $display("cases done");
    $finish;
  end

endmodule
