// ditmo_sdm -- first-order sigma-delta of a fractional split fine code, on clk_lg: the code is
// floor(F) or floor(F) + 1 with duty frac(F), so the mean frequency is that of F.
module ditmo_sdm #(
  parameter int unsigned SPLIT_W   = 7,
  parameter int unsigned SPLIT_MAX = 126,
  parameter int unsigned FRAC      = 4
) (
  input  logic                    clk_i,
  input  logic                    rst_ni,
  input  logic                    en_i,     // low: the code is floor(F), the error clears
  input  logic [SPLIT_W+FRAC-1:0] f_i,      // F, SPLIT_W.FRAC fixed point
  output logic [SPLIT_W-1:0]      code_o
);

  logic [FRAC-1:0]    err_q;
  logic [FRAC:0]      sum;
  logic [SPLIT_W-1:0] whole;
  logic [SPLIT_W-1:0] code_q;

  assign whole = f_i[SPLIT_W+FRAC-1:FRAC];
  assign sum   = {1'b0, err_q} + {1'b0, f_i[FRAC-1:0]};

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      err_q  <= '0;
      code_q <= '0;
    end else if (!en_i) begin
      err_q  <= '0;
      code_q <= whole;
    end else begin
      err_q  <= sum[FRAC-1:0];
      code_q <= (sum[FRAC] && whole < SPLIT_W'(SPLIT_MAX)) ? whole + 1'b1 : whole;
    end
  end

  assign code_o = code_q;

endmodule
