// Start-up sequencer of the loop. With the loop open (preset high, pump and
// equalizer off) it lets vctrl settle at vmid and runs the band search, then
// enables the equalizer, releases preset, starts the pump and waits for lock.
// A loss of lock, or no lock within LOCK_TIMEOUT, restarts the sequence once,
// and a second one before lock has held for HOLD_CYCLES ends in CAL_FAIL,
// which only a write of CTRL leaves.
module clockgen_sequencer #(
  parameter int PRESET_CYCLES   = 256,
  parameter int START_CYCLES    = 16,
  parameter int EQUALIZE_CYCLES = 64,
  parameter int LOCK_TIMEOUT    = 2048,
  parameter int HOLD_CYCLES     = 1024
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       restart,
  input  logic       band_override,
  input  logic       eq_allowed,
  input  logic       search_done,
  input  logic       search_fail,
  input  logic       lock_detected,
  input  logic       lock_lost,
  output logic [2:0] state,
  output logic       searching,
  output logic       preset,
  output logic       cp_en,
  output logic       eq_en,
  output logic       locked,
  output logic       cal_fail,
  output logic       loss
);

  localparam logic [2:0] IDLE     = 3'd0;
  localparam logic [2:0] PRESET   = 3'd1;
  localparam logic [2:0] SEARCH   = 3'd2;
  localparam logic [2:0] EQUALIZE = 3'd3;
  localparam logic [2:0] LOCKING  = 3'd4;
  localparam logic [2:0] LOCKED   = 3'd5;
  localparam logic [2:0] CAL_FAIL = 3'd6;

  localparam int TIMER_WIDTH = $clog2(LOCK_TIMEOUT);

  logic [2:0]             state_next;
  logic [TIMER_WIDTH-1:0] timer;
  logic                   timer_clear, failure, lost_once, vctrl_released;
  logic                   preset_done;

  assign failure = (state == LOCKING && timer == TIMER_WIDTH'(LOCK_TIMEOUT - 1))
                 || (state == LOCKED && lock_lost);

  // Once the pump may have run, the preset wait must bring vctrl and vcoarse
  // back from a rail to within a third of one count of vmid before the first
  // window. C1 and Ccoarse discharge into vmid's 3 kOhm through switches that
  // run weak near the top rail, and the tail of that settling is about 500 ns
  // at ss, so the wait is 256 cycles. A reset can come at any time, so it
  // counts as a release of vctrl. Only a restart before the pump has run
  // since the last full wait takes the short one, which lets the
  // synchronisers and the ring settle.
  assign preset_done = timer == TIMER_WIDTH'((vctrl_released ? PRESET_CYCLES : START_CYCLES) - 1);

  // next state
  always_comb begin
    state_next  = state;
    timer_clear = 1'b0;

    case (state)
      PRESET:
        if (preset_done) begin
          state_next  = band_override ? EQUALIZE : SEARCH;
          timer_clear = 1'b1;
        end

      SEARCH:
        if (search_done) begin
          state_next  = search_fail ? CAL_FAIL : EQUALIZE;
          timer_clear = 1'b1;
        end

      EQUALIZE:
        if (timer == TIMER_WIDTH'(EQUALIZE_CYCLES - 1)) begin
          state_next  = LOCKING;
          timer_clear = 1'b1;
        end

      LOCKING:
        if (lock_detected) begin
          state_next  = LOCKED;
          timer_clear = 1'b1;
        end

      default: ;
    endcase

    if (failure) begin
      state_next  = lost_once ? CAL_FAIL : PRESET;
      timer_clear = 1'b1;
    end

    if (restart) begin
      state_next  = enable ? PRESET : IDLE;
      timer_clear = 1'b1;
    end
  end

  // state, timer and count of losses
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= PRESET;
      timer          <= '0;
      lost_once      <= 1'b0;
      vctrl_released <= 1'b1;
      searching      <= 1'b0;
      loss           <= 1'b0;
    end else begin
      state     <= state_next;
      searching <= state_next == SEARCH;
      loss      <= failure;

      if (state == LOCKING) begin
        vctrl_released <= 1'b1;
      end else if (state == PRESET && preset_done) begin
        vctrl_released <= 1'b0;
      end

      if (timer_clear) begin
        timer <= '0;
      end else if (timer != '1) begin
        timer <= timer + 1'b1;
      end

      // Losses are forgotten only after lock has held for HOLD_CYCLES, so a
      // loop that keeps losing lock soon after it locks ends in CAL_FAIL.
      if (restart) begin
        lost_once <= 1'b0;
      end else if (failure) begin
        lost_once <= 1'b1;
      end else if (state == LOCKED && timer == TIMER_WIDTH'(HOLD_CYCLES - 1)) begin
        lost_once <= 1'b0;
      end
    end
  end

  // registered outputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      preset   <= 1'b1;
      cp_en    <= 1'b0;
      eq_en    <= 1'b0;
      locked   <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      preset   <= !(state_next == LOCKING || state_next == LOCKED);
      cp_en    <= state_next == LOCKING || state_next == LOCKED;
      eq_en    <= eq_allowed && (state_next == EQUALIZE || state_next == LOCKING
                                 || state_next == LOCKED);
      locked   <= state_next == LOCKED;
      cal_fail <= state_next == CAL_FAIL;
    end
  end

endmodule
