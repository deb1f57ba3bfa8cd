// ----------------------------------------------------------------------------
// sar_logic.sv  Sequencer and successive-approximation register
// ----------------------------------------------------------------------------

module sar_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       cmp,
  output logic       clk_cmp,
  output logic       track,
  output logic       park,
  output logic [7:1] up,
  output logic [7:1] dn,
  output logic [7:0] code,
  output logic       done
);

  // --------------------------------------------------------------------------
  // Reset synchroniser
  // --------------------------------------------------------------------------

  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // --------------------------------------------------------------------------
  // Comparator input
  // --------------------------------------------------------------------------

  // One kit buffer takes the comparator output, so the latch sees a single
  // cell input. The converter hangs the same buffer and load on the other
  // latch output to keep the two sides equal.
  logic decision;

  (* keep *)
  sky130_fd_sc_hd__buf_1 cmp_buffer (.A(cmp), .X(decision));

  // --------------------------------------------------------------------------
  // Sequencer
  // --------------------------------------------------------------------------

  // The bit cycles are told apart by the SAR register itself. Bit k is
  // decided once up[k] or dn[k] is set, so the next bit is selected where
  // a decided bit meets an undecided one, and the conversion ends with bit 1.
  logic       closing;
  logic       idle;
  logic       last;
  logic       launch;
  logic [7:1] decided;
  logic [7:1] select;

  assign decided = up | dn;
  assign idle    = park && !track;
  assign last    = decided[1];
  assign launch  = start && (idle || last);
  assign select  = {!park && !decided[7], decided[7:2] & ~decided[6:1]};

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      track   <= 1'b0;
      park    <= 1'b1;
      closing <= 1'b0;
      done    <= 1'b0;
    end else begin
      track   <= launch || (track && !closing);
      park    <= last || (park && !closing);
      closing <= track && !closing;
      done    <= last;
    end

  // Strobes on the falling edges of cycles 2 to 9. park changes only at
  // rising edges, while clk is high, so the gate cannot glitch.
  assign clk_cmp = !clk && !park;

  // --------------------------------------------------------------------------
  // SAR register
  // --------------------------------------------------------------------------

  // A selected bit is still zero on both lines, so each line only ever sets
  // once and clears at the end of the conversion.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      up <= 7'd0;
      dn <= 7'd0;
    end else if (last) begin
      up <= 7'd0;
      dn <= 7'd0;
    end else begin
      up <= up | (select & {7{decision}});
      dn <= dn | (select & {7{!decision}});
    end

  // --------------------------------------------------------------------------
  // Output register
  // --------------------------------------------------------------------------

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)  code <= 8'd0;
    else if (last) code <= {up, decision};

endmodule
