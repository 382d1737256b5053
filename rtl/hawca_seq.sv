// ---------------------------------------------------------------------------
// hawca_seq.sv : conversion sequencer of the HAWCA cyclic ADC
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module hawca_seq #(
  parameter int SUPPRESS = 1
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       fast,
  input  logic       ch,
  input  logic       cl,
  output logic [7:0] dout,
  output logic       eoc,
  output logic       amp_a,
  output logic       track,
  output logic       unity,
  output logic       zthr,
  output logic       fast_bias
);

  // ===========================================================================
  // Reset synchroniser
  // ===========================================================================
  logic rst_meta_n, rst_sync_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_sync_n, rst_meta_n} <= 2'b00;
    else        {rst_sync_n, rst_meta_n} <= {rst_meta_n, 1'b1};

  // ===========================================================================
  // FAST synchroniser and mode change
  // ===========================================================================
  // The FAST stages carry no reset so that they follow the pin through reset
  // and hold its value when reset is released. The armed flag masks the
  // change detector for one clock after release, while the last stage may
  // still be unknown in simulation.
  logic fast_meta, fast_sync, fast_last, armed, mode_change;

  always_ff @(posedge clk) begin
    fast_meta <= fast;
    fast_sync <= fast_meta;
    fast_last <= fast_sync;
  end

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) armed <= 1'b0;
    else             armed <= 1'b1;

  assign mode_change = armed & (fast_sync ^ fast_last);
  assign fast_bias   = rst_sync_n ? fast_sync : fast;

  // ===========================================================================
  // Cycle counter
  // ===========================================================================
  logic [3:0] cycle;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n)      cycle <= 4'd0;
    else if (cycle == 9)  cycle <= 4'd0;
    else                  cycle <= cycle + 4'd1;

  // ===========================================================================
  // Roles of the next cycle
  // ===========================================================================
  // Registered on the falling edge so that they are settled half a clock
  // before the decode latches them after the next rising edge.
  logic [3:0] next_cycle;

  assign next_cycle = (cycle == 9) ? 4'd0 : cycle + 4'd1;

  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      amp_a <= 1'b0;
      track <= 1'b1;
      unity <= 1'b0;
      zthr  <= 1'b0;
    end else begin
      amp_a <= next_cycle[0] && next_cycle <= 7;
      track <= next_cycle == 9 || next_cycle == 0;
      unity <= next_cycle == 1;
      zthr  <= next_cycle == 8;
    end

  // ===========================================================================
  // Decision accumulator
  // ===========================================================================
  // partial holds the sum of D(k) 2^(j-k) after decision j, built by doubling,
  // so that the final code is partial + 127 + B8 with B8 taken as 0 or 1.
  logic signed [7:0] partial, decision;

  assign decision = ch ? 8'sd1 : (cl ? 8'sd0 : -8'sd1);

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n)                   partial <= '0;
    else if (cycle == 1)               partial <= decision;
    else if (cycle >= 2 && cycle <= 7) partial <= (partial <<< 1) + decision;

  // ===========================================================================
  // Output code and end of conversion
  // ===========================================================================
  localparam int HOLD_WIDTH = $clog2(SUPPRESS + 2);

  logic [HOLD_WIDTH-1:0] hold, hold_next;
  logic                  frame_end;

  assign frame_end = cycle == 8;

  always_comb begin
    hold_next = mode_change ? HOLD_WIDTH'(SUPPRESS + 1) : hold;
    if (frame_end && hold_next != 0) hold_next = hold_next - 1'b1;
  end

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      hold <= '0;
      eoc  <= 1'b0;
      dout <= 8'd0;
    end else begin
      hold <= hold_next;
      eoc  <= 1'b0;
      if (frame_end && !mode_change && hold == 0) begin
        eoc  <= 1'b1;
        dout <= partial + 8'd127 + {7'd0, ch};
      end
    end

endmodule
