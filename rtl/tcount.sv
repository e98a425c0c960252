//------------------------------------------------------------------------------
// tcount.sv  20 ms FOUT counter on the tag clock
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module tcount #(
  parameter int SETTLE = 256,       // 133 us at 1.92 MHz, past the loop's start-up
  parameter int WINDOW = 38400      // 20.000 ms at 1.92 MHz
) (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        START,
  input  logic        FOUT,
  output logic        SEN,
  output logic [13:0] COUNT,
  output logic        OVERFLOW,
  output logic        DONE
);

  localparam int WIDTH = $clog2(SETTLE > WINDOW ? SETTLE : WINDOW);

  // FOUT domain
  // FOUT pulses are 115 to 270 ns wide (the one-shot's pulse in the model's
  // parameter files of the three corners), shorter than a CLK period, so
  // each one toggles a flip-flop and CLK counts the toggles.
  logic toggle;

  always_ff @(posedge FOUT or negedge RST_N)
    if (!RST_N) toggle <= 1'b0;
    else        toggle <= ~toggle;

  // two-flop synchroniser and edge detector
  logic [1:0] sync;
  logic       last;
  logic       pulse;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) {last, sync} <= '0;
    else        {last, sync} <= {sync[1], sync[0], toggle};

  assign pulse = sync[1] ^ last;

  // sequence
  typedef enum logic [1:0] {IDLE, SETTLING, COUNTING} state_t;

  state_t             state;
  logic [WIDTH-1:0]   cycles;
  logic [13:0]        tally;
  logic               full;
  logic [13:0]        tally_next;
  logic               full_next;

  always_comb begin
    tally_next = tally;
    full_next  = full;
    if (pulse) begin
      if (&tally) full_next  = 1'b1;
      else        tally_next = tally + 14'd1;
    end
  end

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      state    <= IDLE;
      cycles   <= '0;
      tally    <= '0;
      full     <= 1'b0;
      SEN      <= 1'b0;
      COUNT    <= '0;
      OVERFLOW <= 1'b0;
      DONE     <= 1'b0;
    end else begin
      DONE <= 1'b0;
      case (state)
        IDLE:
          if (START) begin
            state  <= SETTLING;
            SEN    <= 1'b1;
            cycles <= '0;
          end

        SETTLING:
          if (cycles == WIDTH'(SETTLE - 1)) begin
            state  <= COUNTING;
            cycles <= '0;
            tally  <= '0;
            full   <= 1'b0;
          end else begin
            cycles <= cycles + 1'b1;
          end

        // The edge seen in a window's last cycle is that window's, and the
        // next window opens on the following cycle, so back-to-back windows
        // neither lose nor repeat an edge. START still high at the end of a
        // window keeps SEN high for the next one.
        COUNTING:
          if (cycles == WIDTH'(WINDOW - 1)) begin
            COUNT    <= tally_next;
            OVERFLOW <= full_next;
            DONE     <= 1'b1;
            cycles   <= '0;
            tally    <= '0;
            full     <= 1'b0;
            if (!START) begin
              state <= IDLE;
              SEN   <= 1'b0;
            end
          end else begin
            cycles <= cycles + 1'b1;
            tally  <= tally_next;
            full   <= full_next;
          end

        default: state <= IDLE;
      endcase
    end

endmodule
