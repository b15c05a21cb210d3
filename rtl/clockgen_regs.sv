// Register block on the ref clock
module clockgen_regs #(
  parameter logic [2:0] RESET_BAND = 3'd4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,

  input  logic       locked,
  input  logic       cal_fail,
  input  logic [2:0] state,
  input  logic [2:0] band,
  input  logic       loss,

  output logic       enable,
  output logic [1:0] nsel,
  output logic       eq_allowed,
  output logic       band_override,
  output logic [2:0] band_manual,
  output logic       restart,
  output logic [3:0] icp
);

  localparam logic [3:0] ADDR_CTRL   = 4'h0;
  localparam logic [3:0] ADDR_STATUS = 4'h1;
  localparam logic [3:0] ADDR_BAND   = 4'h2;

  // Pump code of each band after reset, four bits a band with band 0 in the
  // lowest nibble. A flat vector, because Icarus takes no array parameters.
  localparam logic [31:0] ICP_DESIGN = {4'd7, 4'd6, 4'd6, 4'd7, 4'd6, 4'd8, 4'd7, 4'd6};

  logic       lol_sticky;
  logic [3:0] icp_code [8];

  // CTRL, ICP table and STATUS write-1-to-clear
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable        <= 1'b1;
      nsel          <= 2'd2;
      eq_allowed    <= 1'b1;
      band_override <= 1'b0;
      band_manual   <= 3'd0;
      restart       <= 1'b0;
      lol_sticky    <= 1'b0;
      for (int i = 0; i < 8; i++) begin
        icp_code[i] <= ICP_DESIGN[4*i +: 4];
      end
    end else begin
      restart <= we && addr == ADDR_CTRL;

      if (we && addr == ADDR_CTRL) begin
        enable        <= wdata[0];
        nsel          <= wdata[2:1];
        eq_allowed    <= wdata[3];
        band_override <= wdata[4];
        band_manual   <= wdata[7:5];
      end

      if (we && addr[3]) begin
        icp_code[addr[2:0]] <= wdata[3:0];
      end

      if (loss) begin
        lol_sticky <= 1'b1;
      end else if (we && addr == ADDR_STATUS && wdata[1]) begin
        lol_sticky <= 1'b0;
      end
    end
  end

  // read port and pump code
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rdata <= 8'd0;
      icp   <= ICP_DESIGN[4*RESET_BAND +: 4];
    end else begin
      icp <= icp_code[band];

      if (addr[3]) begin
        rdata <= {4'd0, icp_code[addr[2:0]]};
      end else begin
        case (addr)
          ADDR_CTRL:   rdata <= {band_manual, band_override, eq_allowed, nsel, enable};
          ADDR_STATUS: rdata <= {2'd0, state, cal_fail, lol_sticky, locked};
          ADDR_BAND:   rdata <= {5'd0, band};
          default:     rdata <= 8'd0;
        endcase
      end
    end
  end

endmodule
