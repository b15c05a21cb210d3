// Control logic of clockgen, clocked by the reference. It searches the ring
// band with the loop open, sequences the start-up of the equalizer and the
// pump, judges lock on the running count of ref minus fb edges together
// with the phase comparator, and holds the registers. fb only drives the
// edge counter, whose Gray-coded count crosses into the ref domain.
module clockgen_ctrl (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       fb,
  input  logic       phase_ok,

  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,

  output logic [2:0] band,
  output logic [7:1] th,
  output logic [3:0] icp,
  output logic [1:0] nsel,
  output logic       preset,
  output logic       cp_en,
  output logic       eq_en,
  output logic       locked
);

  localparam int COUNT_WIDTH = 10;

  // The band register resets to the band that the search counts first, and
  // never to band 0: the fastest band can run the ring well above the
  // divider's range at ff.
  localparam logic [2:0] FIRST_BAND = 3'd4;

  logic                   ref_rst_n, phase_ok_sync;
  logic [COUNT_WIDTH-1:0] fb_count;
  logic                   enable, eq_allowed, band_override, restart;
  logic [2:0]             band_manual, search_band, band_next, state;
  logic                   searching, search_done, search_fail;
  logic                   lock_detected, lock_lost, loss, cal_fail;

  // reset, asserted at once and released on ref
  clockgen_sync reset_synchroniser (
    .clk   (ref_clk),
    .rst_n (rst_n),
    .in    (1'b1),
    .out   (ref_rst_n)
  );

  // inputs into the ref domain
  clockgen_fb_counter #(.WIDTH(COUNT_WIDTH)) fb_counter (
    .fb        (fb),
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .ref_rst_n (ref_rst_n),
    .count     (fb_count)
  );

  clockgen_sync phase_synchroniser (
    .clk   (ref_clk),
    .rst_n (ref_rst_n),
    .in    (phase_ok),
    .out   (phase_ok_sync)
  );

  // band search, lock detection and sequence
  clockgen_band_search #(.WIDTH(COUNT_WIDTH)) band_search (
    .clk      (ref_clk),
    .rst_n    (ref_rst_n),
    .run      (searching),
    .fb_count (fb_count),
    .band     (search_band),
    .done     (search_done),
    .fail     (search_fail)
  );

  clockgen_lock_detect #(.WIDTH(COUNT_WIDTH)) lock_detect (
    .clk      (ref_clk),
    .rst_n    (ref_rst_n),
    .run      (cp_en),
    .fb_count (fb_count),
    .phase_ok (phase_ok_sync),
    .locked   (lock_detected),
    .lost     (lock_lost)
  );

  clockgen_sequencer sequencer (
    .clk           (ref_clk),
    .rst_n         (ref_rst_n),
    .enable        (enable),
    .restart       (restart),
    .band_override (band_override),
    .eq_allowed    (eq_allowed),
    .search_done   (search_done),
    .search_fail   (search_fail),
    .lock_detected (lock_detected),
    .lock_lost     (lock_lost),
    .state         (state),
    .searching     (searching),
    .preset        (preset),
    .cp_en         (cp_en),
    .eq_en         (eq_en),
    .locked        (locked),
    .cal_fail      (cal_fail),
    .loss          (loss)
  );

  // registers
  clockgen_regs #(.RESET_BAND(FIRST_BAND)) regs (
    .clk           (ref_clk),
    .rst_n         (ref_rst_n),
    .addr          (addr),
    .wdata         (wdata),
    .we            (we),
    .rdata         (rdata),
    .locked        (locked),
    .cal_fail      (cal_fail),
    .state         (state),
    .band          (band),
    .loss          (loss),
    .enable        (enable),
    .nsel          (nsel),
    .eq_allowed    (eq_allowed),
    .band_override (band_override),
    .band_manual   (band_manual),
    .restart       (restart),
    .icp           (icp)
  );

  // band and its thermometer code
  assign band_next = band_override ? band_manual : search_band;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      band <= FIRST_BAND;
      for (int k = 1; k <= 7; k++) begin
        th[k] <= FIRST_BAND >= 3'(k);
      end
    end else begin
      band <= band_next;
      for (int k = 1; k <= 7; k++) begin
        th[k] <= band_next >= 3'(k);
      end
    end
  end

endmodule
