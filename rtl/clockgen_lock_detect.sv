// Judges lock on a running count of ref edges minus fb edges, which is never
// cleared while the pump runs. Lock is declared after WINDOW ref cycles in
// which the count takes at most two neighbouring values and phase_ok stays
// high, and once locked a count that reaches a third value is a loss. A
// railed loop that slips one cycle in several hundred keeps its count steady
// over a window but not its phase, so it is never declared locked.
module clockgen_lock_detect #(
  parameter int WIDTH  = 10,
  parameter int WINDOW = 128
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             run,
  input  logic [WIDTH-1:0] fb_count,
  input  logic             phase_ok,
  output logic             locked,
  output logic             lost
);

  localparam int TIMER_WIDTH = $clog2(WINDOW);

  logic [WIDTH-1:0]       ref_count, difference, anchor, offset;
  logic [TIMER_WIDTH-1:0] timer;
  logic                   seen_above, seen_below;
  logic                   above, below, steady;

  // running count
  assign difference = ref_count - fb_count;
  assign offset     = difference - anchor;
  assign above      = offset == WIDTH'(1);
  assign below      = offset == {WIDTH{1'b1}};
  assign steady     = (offset == '0) || (above && !seen_below) || (below && !seen_above);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_count <= '0;
    end else begin
      ref_count <= ref_count + 1'b1;
    end
  end

  // lock window and loss
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      anchor     <= '0;
      timer      <= '0;
      seen_above <= 1'b0;
      seen_below <= 1'b0;
      locked     <= 1'b0;
      lost       <= 1'b0;
    end else begin
      lost <= 1'b0;

      if (!run || (!locked && !(steady && phase_ok))) begin
        anchor     <= difference;
        timer      <= '0;
        seen_above <= 1'b0;
        seen_below <= 1'b0;
        locked     <= 1'b0;
      end else if (locked && !steady) begin
        locked <= 1'b0;
        lost   <= 1'b1;
      end else begin
        seen_above <= seen_above || above;
        seen_below <= seen_below || below;
        timer      <= timer + 1'b1;
        if (timer == TIMER_WIDTH'(WINDOW - 1)) begin
          locked <= 1'b1;
        end
      end
    end
  end

endmodule
