// Reset test of clockgen_ctrl in Icarus
`timescale 1ns / 1ps

module reset_tb;

  logic       ref_clk = 1'b0;
  logic       fb = 1'b0;
  logic       rst_n = 1'b1;
  logic       phase_ok = 1'b0;
  logic [3:0] addr = 4'h0;
  logic [7:0] wdata = 8'h00;
  logic       we = 1'b0;

  logic [7:0] rdata;
  logic [2:0] band;
  logic [7:1] th;
  logic [3:0] icp;
  logic [1:0] nsel;
  logic       preset, cp_en, eq_en, locked;

  clockgen_ctrl dut (.*);

  // every output bit of the block
  wire [27:0] outputs = {rdata, band, th, icp, nsel, preset, cp_en, eq_en, locked};
  logic [27:0] unknown = '0;

  always #4.0 ref_clk = !ref_clk;
  always #3.3 fb = !fb;

  task automatic sample;
    for (int i = 0; i < $bits(outputs); i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown[i] = 1'b1;
      end
    end
  endtask

  initial begin
    int count;

    // asserted, before any ref edge
    #0.5 rst_n = 1'b0;
    #0.5 sample();

    // asserted over a few ref cycles
    repeat (4) @(posedge ref_clk);
    #1 sample();

    // released
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    #1 sample();
    repeat (32) @(posedge ref_clk);
    #1 sample();

    count = 0;
    for (int i = 0; i < $bits(outputs); i++) begin
      count += unknown[i];
    end
    $display("checked %0d output bits at 4 samples", $bits(outputs));
    $display("reset_unknown_bits = %0d", count);
    $finish;
  end

endmodule
