// Finds the ring band whose count of fb edges over WINDOW ref cycles comes
// nearest to WINDOW. A binary search on band[2:0] runs first and never
// counts band 0, so the bands next to its result are counted as well, and
// the nearest count of every band measured wins. The search fails when that
// count is more than THRESHOLD away, which means no band covers the target.
// It starts when run rises and stops wherever it is when run falls.
module clockgen_band_search #(
  parameter int WIDTH     = 10,
  parameter int WINDOW    = 64,
  parameter int SETTLE    = 8,
  parameter int THRESHOLD = 7
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             run,
  input  logic [WIDTH-1:0] fb_count,
  output logic [2:0]       band,
  output logic             done,
  output logic             fail
);

  typedef enum logic [1:0] {
    IDLE,
    SETTLING,
    COUNTING
  } phase_t;

  localparam int TIMER_WIDTH = $clog2(WINDOW);

  // The binary search starts on the top bit, at the middle band, which is
  // also where the band output resets.
  localparam logic [2:0] FIRST_BAND = 3'd4;

  phase_t                 phase;
  logic                   was_running, binary_stage;
  logic [1:0]             bit_index;
  logic [2:0]             result, best_band;
  logic [7:0]             measured;
  logic [WIDTH-1:0]       snapshot, best_error;
  logic [TIMER_WIDTH-1:0] timer;

  logic [WIDTH-1:0] count, error;
  logic             fast;
  logic [2:0]       result_next, best_band_next;
  logic [WIDTH-1:0] best_error_next;
  logic [7:0]       measured_next;
  logic [2:0]       pending;

  // window count and its distance from the target
  assign count = fb_count - snapshot;
  assign fast  = count >= WIDTH'(WINDOW);
  assign error = fast ? count - WIDTH'(WINDOW) : WIDTH'(WINDOW) - count;

  // what this window adds
  always_comb begin
    measured_next   = measured | (8'b1 << band);
    result_next     = (binary_stage && fast) ? band : result;
    best_band_next  = best_band;
    best_error_next = best_error;
    if (error < best_error) begin
      best_band_next  = band;
      best_error_next = error;
    end

    // neighbours still to count, below, at and above the result
    pending[0] = (result_next != 3'd0) && !measured_next[result_next - 3'd1];
    pending[1] = !measured_next[result_next];
    pending[2] = (result_next != 3'd7) && !measured_next[result_next + 3'd1];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= IDLE;
      was_running  <= 1'b0;
      binary_stage <= 1'b0;
      bit_index    <= 2'd0;
      result       <= 3'd0;
      best_band    <= 3'd0;
      best_error   <= '1;
      measured     <= 8'd0;
      snapshot     <= '0;
      timer        <= '0;
      band         <= FIRST_BAND;
      done         <= 1'b0;
      fail         <= 1'b0;
    end else begin
      done        <= 1'b0;
      was_running <= run;

      // A restart during a search must not leave the old one counting
      // through the next preset wait, so a falling run stops it at once.
      if (!run) begin
        phase <= IDLE;
      end else case (phase)
        IDLE: begin
          if (!was_running) begin
            phase        <= SETTLING;
            binary_stage <= 1'b1;
            bit_index    <= 2'd2;
            result       <= 3'd0;
            best_error   <= '1;
            measured     <= 8'd0;
            timer        <= '0;
            band         <= FIRST_BAND;
            fail         <= 1'b0;
          end
        end

        // ring and synchroniser settle on the new band
        SETTLING: begin
          timer <= timer + 1'b1;
          if (timer == TIMER_WIDTH'(SETTLE - 1)) begin
            snapshot <= fb_count;
            timer    <= '0;
            phase    <= COUNTING;
          end
        end

        COUNTING: begin
          timer <= timer + 1'b1;
          if (timer == TIMER_WIDTH'(WINDOW - 1)) begin
            timer      <= '0;
            measured   <= measured_next;
            result     <= result_next;
            best_band  <= best_band_next;
            best_error <= best_error_next;
            phase      <= SETTLING;

            if (binary_stage && bit_index != 2'd0) begin
              bit_index <= bit_index - 1'b1;
              band      <= result_next | (3'b1 << (bit_index - 1'b1));
            end else begin
              binary_stage <= 1'b0;
              if (pending[0]) begin
                band <= result_next - 3'd1;
              end else if (pending[1]) begin
                band <= result_next;
              end else if (pending[2]) begin
                band <= result_next + 3'd1;
              end else begin
                band  <= best_band_next;
                fail  <= best_error_next > WIDTH'(THRESHOLD);
                done  <= 1'b1;
                phase <= IDLE;
              end
            end
          end
        end

        default: phase <= IDLE;
      endcase
    end
  end

endmodule
