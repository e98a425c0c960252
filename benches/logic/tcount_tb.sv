//------------------------------------------------------------------------------
// tcount_tb.sv  self-checking counter testbench around the model
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module tcount_tb;

  localparam int  SETTLE   = 256;
  localparam int  WINDOW   = 38400;
  localparam int  FULL     = 16383;
  localparam real CLOCK_NS = 1.0e9 / 1.92e6;
  localparam int  EDGES    = 1 << 16;

  // macro conditions
  real        temp   = 27.0;
  real        vdd    = 1.2;
  real        vref   = 0.4;
  logic [6:0] trim   = 7'd58;
  int         corner = 0;

  // tag side
  logic        clk   = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic        sen;
  logic [13:0] count;
  logic        overflow;
  logic        done;

  // the macro at three corners, only the selected one enabled
  logic [2:0] fout_model;
  tsens_model #(.PARAMETERS("model/params/typical.par")) typical (
    .TEMP(temp), .VDD(vdd), .VREF(vref), .EN(sen && corner == 0), .TRIM(trim),
    .FOUT(fout_model[0]));
  tsens_model #(.PARAMETERS("model/params/slow_cold.par")) slow_cold (
    .TEMP(temp), .VDD(vdd), .VREF(vref), .EN(sen && corner == 1), .TRIM(trim),
    .FOUT(fout_model[1]));
  tsens_model #(.PARAMETERS("model/params/fast_hot.par")) fast_hot (
    .TEMP(temp), .VDD(vdd), .VREF(vref), .EN(sen && corner == 2), .TRIM(trim),
    .FOUT(fout_model[2]));

  // 900 kHz pulses for the overflow case, 20 ns wide
  logic fast_on = 1'b0;
  logic fast    = 1'b0;
  always begin
    #1091.111;
    if (fast_on) begin
      fast = 1'b1;
      #20.0;
      fast = 1'b0;
    end else begin
      #20.0;
    end
  end

  wire fout = fast_on ? fast : fout_model[corner];

  tcount dut (
    .CLK(clk), .RST_N(rst_n), .START(start), .FOUT(fout),
    .SEN(sen), .COUNT(count), .OVERFLOW(overflow), .DONE(done));

  // 1.92 MHz tag clock
  always #(CLOCK_NS / 2.0) clk = ~clk;

  //----------------------------------------------------------------------------
  // reference
  //----------------------------------------------------------------------------
  // Every FOUT edge is kept with the CLK edge that first samples it. The
  // counter adds it two edges later, through the synchroniser, so a window
  // whose counting edges are a..b holds the edges sampled at a-2..b-2.
  int  clock_edges = 0;
  int  edges       = 0;
  int  sampled_at [EDGES];
  real edge_time  [EDGES];

  always @(posedge clk) clock_edges = clock_edges + 1;

  always @(posedge fout)
    if (edges < EDGES) begin
      sampled_at[edges] = clock_edges + 1;
      edge_time[edges]  = $realtime;
      edges             = edges + 1;
    end

  int failures = 0;
  int windows  = 0;

  task automatic fail(input string what);
    failures = failures + 1;
    $display("FAIL %s", what);
  endtask

  function automatic int expected_edges(input int first, input int last);
    int n = 0;
    for (int i = 0; i < edges; i++)
      if (sampled_at[i] >= first - 2 && sampled_at[i] <= last - 2) n++;
    return n;
  endfunction

  // f from the edges inside the window, times the window
  function automatic real counted_by_frequency(input int first, input int last);
    int  n = 0;
    real t0 = 0.0, t1 = 0.0;
    for (int i = 0; i < edges; i++)
      if (sampled_at[i] >= first - 2 && sampled_at[i] <= last - 2) begin
        if (n == 0) t0 = edge_time[i];
        t1 = edge_time[i];
        n++;
      end
    if (n < 2) return n;
    return (n - 1) / (t1 - t0) * (last - first + 1) * CLOCK_NS;
  endfunction

  //----------------------------------------------------------------------------
  // one conversion of one or more back-to-back windows
  //----------------------------------------------------------------------------
  // START rises 1 ns after a CLK edge, so the next edge takes it. SEN, DONE,
  // COUNT and OVERFLOW are checked 1 ns after every edge up to 40 cycles past
  // the last window. A START pulse may be repeated at an edge inside the
  // first window to show that it leaves the conversion alone.
  int last_count [4];

  task automatic conversion(input string label, input int windows_asked,
                            input int pulse_again_at);
    int   taken, stop_edge, edge_number, window_index, n, want_count;
    logic want_sen, want_done, want_overflow;
    real  by_frequency;
    @(posedge clk);
    #1;
    edges = 0;
    start = 1'b1;
    taken = clock_edges + 1;
    stop_edge = taken + SETTLE + windows_asked * WINDOW;
    window_index = 0;
    for (edge_number = taken; edge_number <= stop_edge + 40; edge_number++) begin
      @(posedge clk);
      #1;
      if (windows_asked == 1 && edge_number == taken)
        start = 1'b0;
      if (windows_asked > 1 && edge_number == stop_edge - WINDOW / 2)
        start = 1'b0;
      if (pulse_again_at > 0 && edge_number == taken + pulse_again_at)
        start = 1'b1;
      if (pulse_again_at > 0 && edge_number == taken + pulse_again_at + 1)
        start = 1'b0;

      want_sen  = edge_number < stop_edge;
      want_done = edge_number > taken + SETTLE && edge_number <= stop_edge
                  && (edge_number - taken - SETTLE) % WINDOW == 0;
      if (sen !== want_sen) begin
        fail($sformatf("%s: SEN %b at edge %0d after START", label, sen, edge_number - taken));
        break;
      end
      if (done !== want_done) begin
        fail($sformatf("%s: DONE %b at edge %0d after START", label, done, edge_number - taken));
        break;
      end
      if (want_done) begin
        n = expected_edges(edge_number - WINDOW + 1, edge_number);
        want_count    = n > FULL ? FULL : n;
        want_overflow = n > FULL;
        by_frequency  = counted_by_frequency(edge_number - WINDOW + 1, edge_number);
        windows = windows + 1;
        if (count !== want_count[13:0] || overflow !== want_overflow)
          fail($sformatf("%s window %0d: COUNT %0d OVERFLOW %b, expected %0d %b",
                         label, window_index, count, overflow, want_count, want_overflow));
        if (!want_overflow && (count - by_frequency > 1.0 || by_frequency - count > 1.0))
          fail($sformatf("%s window %0d: COUNT %0d against f x window %.2f",
                         label, window_index, count, by_frequency));
        $display("%s window %0d: COUNT %0d OVERFLOW %b, f x window %.2f",
                 label, window_index, count, overflow, by_frequency);
        if (window_index < 4) last_count[window_index] = count;
        window_index = window_index + 1;
      end
    end
    if (window_index != windows_asked)
      fail($sformatf("%s: %0d windows of %0d", label, window_index, windows_asked));
  endtask

  // RST_N asserted inside the window: every output clears at once, no DONE
  // follows, and SEN stays low until the next START.
  task automatic reset_during_count;
    int taken;
    @(posedge clk);
    #1;
    start = 1'b1;
    taken = clock_edges + 1;
    @(posedge clk);
    #1;
    start = 1'b0;
    repeat (SETTLE + 1000) @(posedge clk);
    #1;
    rst_n = 1'b0;
    #1;
    if (sen !== 1'b0 || done !== 1'b0 || count !== 14'd0 || overflow !== 1'b0)
      fail($sformatf("reset during count: SEN %b DONE %b COUNT %0d OVERFLOW %b",
                     sen, done, count, overflow));
    repeat (3) @(posedge clk);
    #1;
    rst_n = 1'b1;
    repeat (WINDOW) begin
      @(posedge clk);
      #1;
      if (sen !== 1'b0 || done !== 1'b0) begin
        fail($sformatf("reset during count: SEN %b DONE %b after release", sen, done));
        break;
      end
    end
    windows = windows + 1;
  endtask

  //----------------------------------------------------------------------------
  // sequence
  //----------------------------------------------------------------------------
  string names [3] = '{"typical", "slow_cold", "fast_hot"};
  real   temps [3] = '{-40.0, 27.0, 100.0};
  int    counts_27 [3];

  initial begin
    #3;
    rst_n = 1'b0;
    repeat (4) @(posedge clk);
    #1;
    rst_n = 1'b1;

    // temperature and code at each corner's parameters
    for (int c = 0; c < 3; c++) begin
      corner = c;
      trim   = 7'd58;
      for (int t = 0; t < 3; t++) begin
        temp = temps[t];
        conversion($sformatf("%s %0.0f C code 58", names[c], temp), 1, 0);
        if (t == 1) counts_27[c] = last_count[0];
      end
      temp = 27.0;
      trim = 7'd0;
      conversion($sformatf("%s 27 C code 0", names[c]), 1, 0);
      trim = 7'd127;
      conversion($sformatf("%s 27 C code 127", names[c]), 1, 0);
    end

    // four back-to-back windows, START held high
    corner = 0;
    trim   = 7'd58;
    temp   = 27.0;
    conversion("continuous typical 27 C", 4, 0);

    // START again inside a count
    conversion("START during count", 1, SETTLE + 5000);

    // RST_N inside a count, then a clean conversion
    reset_during_count;
    conversion("after reset", 1, 0);

    // reference missing: the macro gives no FOUT
    vref = 0.0;
    conversion("VREF missing", 1, 0);
    if (last_count[0] != 0) fail("VREF missing: a count without FOUT");

    // reference sagging to 0.2 V, under the detector's threshold at every
    // corner: the macro gives no FOUT either
    vref = 0.2;
    conversion("VREF at 0.2 V", 1, 0);
    if (last_count[0] != 0) fail("VREF at 0.2 V: a count without a valid reference");
    vref = 0.4;

    // faster than 14 bits hold
    fast_on = 1'b1;
    conversion("overflow", 1, 0);
    fast_on = 1'b0;

    $display("windows = %0d", windows);
    $display("count_typical_27 = %0d", counts_27[0]);
    $display("count_slow_cold_27 = %0d", counts_27[1]);
    $display("count_fast_hot_27 = %0d", counts_27[2]);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
