// Counts fb edges in a Gray code and carries the count into the ref domain.
// Each fb edge changes one bit of the Gray register, so a ref sample taken
// while the count moves reads either the old or the new value, however
// many fb edges fall between two ref edges. The ref side turns the
// synchronised code back into binary.
module clockgen_fb_counter #(
  parameter int WIDTH = 10
) (
  input  logic             fb,
  input  logic             ref_clk,
  input  logic             rst_n,
  input  logic             ref_rst_n,
  output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] binary, binary_next, gray, gray_sync;

  // fb domain
  assign binary_next = binary + 1'b1;

  // The fb side comes out of reset asynchronously, since fb may not run at
  // all. A first edge that lands on the release can leave one odd sample on
  // the ref side, which only the preset wait before the first count sees.
  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

  // ref domain
  clockgen_sync #(.WIDTH(WIDTH)) gray_synchroniser (
    .clk   (ref_clk),
    .rst_n (ref_rst_n),
    .in    (gray),
    .out   (gray_sync)
  );

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      count <= '0;
    end else begin
      for (int i = 0; i < WIDTH; i++) begin
        count[i] <= ^(gray_sync >> i);
      end
    end
  end

endmodule
