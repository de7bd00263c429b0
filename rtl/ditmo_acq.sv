// ditmo_acq -- bang-bang PLL acquire of the split fine code, injection off, on clk_lg.
//
// We close a phase loop from the detector's decision to the split fine code in three phases:
// proportional only, code MID +- PA, which holds the phase anywhere in the fine range and whose
// mean code over its last A_AVG cycles seeds the integrator; then proportional plus integral,
// code I +- PB with I stepping 2^-IB_SH a decision; then the same while the code is summed over
// AVG cycles into F*, the mean code with FS_FRAC fraction bits, at which the free-running
// frequency is the target. A late decision lowers the code, which raises the frequency.
module ditmo_acq #(
  parameter int unsigned SPLIT_W   = 7,
  parameter int unsigned SPLIT_MAX = 126,
  parameter int unsigned MID       = 63,
  parameter int unsigned FS_FRAC   = 4,    // fraction bits of F*
  parameter int unsigned I_FRAC    = 6,    // fraction bits of the integrator
  parameter int unsigned T_A       = 128,
  parameter int unsigned A_AVG     = 64,   // power of two, <= T_A
  parameter int unsigned PA        = 63,
  parameter int unsigned T_B       = 192,
  parameter int unsigned PB        = 12,
  parameter int unsigned IB_SH     = 3,    // <= I_FRAC
  parameter int unsigned AVG       = 128   // power of two, >= 2^FS_FRAC
) (
  input  logic                       clk_i,
  input  logic                       rst_ni,
  input  logic                       start_i,   // (re)starts an acquire
  input  logic                       bb_late_i, // synchronised main decision; 1 = late
  output logic [SPLIT_W-1:0]         code_o,    // split fine code while busy
  output logic                       busy_o,
  output logic                       avg_o,     // one cycle as the averaging begins
  output logic                       done_o,    // one cycle; fstar_o valid from then on
  output logic [SPLIT_W+FS_FRAC-1:0] fstar_o
);

  localparam int unsigned T_MAX  = (T_A > T_B) ? ((T_A > AVG) ? T_A : AVG)
                                               : ((T_B > AVG) ? T_B : AVG);
  localparam int unsigned TW     = $clog2(T_MAX + 1);
  localparam int unsigned A_SH   = $clog2(A_AVG);
  localparam int unsigned AVG_SH = $clog2(AVG);
  localparam int unsigned SUM_W  = SPLIT_W + ((A_SH > AVG_SH) ? A_SH : AVG_SH) + 1;
  localparam int unsigned IW     = SPLIT_W + I_FRAC + 1;          // signed-safe headroom
  localparam int unsigned CW     = SPLIT_W + 2;                   // signed code arithmetic

  localparam logic [IW-1:0] IMax  = IW'(SPLIT_MAX) << I_FRAC;
  localparam logic [IW-1:0] IStep = IW'(1) << (I_FRAC - IB_SH);

  if ((1 << A_SH) != A_AVG || (1 << AVG_SH) != AVG || A_AVG > T_A || AVG_SH < FS_FRAC
      || IB_SH > I_FRAC) begin : g_check
    $error("ditmo_acq: A_AVG and AVG powers of two, A_AVG <= T_A, AVG >= 2^FS_FRAC, IB_SH <= I_FRAC");
  end

  typedef enum logic [1:0] {A_IDLE, A_PROP, A_PI, A_AVGING} phase_e;

  phase_e                     phase_q;
  logic [TW-1:0]              t_q;
  logic [IW-1:0]              int_q;
  logic [SPLIT_W-1:0]         code_q;
  logic [SUM_W-1:0]           sum_q;
  logic                       done_q, avg_q;
  logic [SPLIT_W+FS_FRAC-1:0] fstar_q;

  function automatic logic [SPLIT_W-1:0] clamp(input logic signed [CW-1:0] v);
    if (v < 0)                          return '0;
    else if (v > CW'(SPLIT_MAX))        return SPLIT_W'(SPLIT_MAX);
    else                                return SPLIT_W'(v);
  endfunction

  logic signed [CW-1:0] base, gain;
  logic [SPLIT_W-1:0]   code_next;
  logic [IW-1:0]        int_next;
  logic [SUM_W-1:0]     sum_next;

  always_comb begin
    if (phase_q == A_PROP) begin
      base = CW'(MID);
      gain = CW'(PA);
    end else begin
      base = CW'(int_q >> I_FRAC);
      gain = CW'(PB);
    end
    code_next = clamp(bb_late_i ? base - gain : base + gain);
    if (bb_late_i) int_next = (int_q > IStep) ? int_q - IStep : '0;
    else           int_next = (int_q + IStep > IMax) ? IMax : int_q + IStep;
    sum_next = sum_q + SUM_W'(code_q);
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_q <= A_IDLE;
      t_q     <= '0;
      int_q   <= IW'(MID) << I_FRAC;
      code_q  <= SPLIT_W'(MID);
      sum_q   <= '0;
      done_q  <= 1'b0;
      avg_q   <= 1'b0;
      fstar_q <= (SPLIT_W+FS_FRAC)'(MID) << FS_FRAC;
    end else begin
      done_q <= 1'b0;
      avg_q  <= 1'b0;
      if (start_i) begin
        phase_q <= A_PROP;
        t_q     <= '0;
        int_q   <= IW'(MID) << I_FRAC;
        code_q  <= SPLIT_W'(MID);
        sum_q   <= '0;
      end else begin
        case (phase_q)
          A_IDLE: ;
          A_PROP: begin
            code_q <= code_next;
            t_q    <= t_q + 1'b1;
            if (t_q >= TW'(T_A - A_AVG)) sum_q <= sum_next;
            if (t_q == TW'(T_A - 1)) begin
              // mean of the last A_AVG codes (the code of this cycle's decision enters next)
              int_q   <= IW'(sum_next >> A_SH) << I_FRAC;
              sum_q   <= '0;
              t_q     <= '0;
              phase_q <= A_PI;
            end
          end
          A_PI, A_AVGING: begin
            code_q <= code_next;
            int_q  <= int_next;
            t_q    <= t_q + 1'b1;
            if (phase_q == A_AVGING) sum_q <= sum_next;
            if (phase_q == A_PI && t_q == TW'(T_B - 1)) begin
              t_q     <= '0;
              avg_q   <= 1'b1;
              phase_q <= A_AVGING;
            end else if (phase_q == A_AVGING && t_q == TW'(AVG - 1)) begin
              fstar_q <= (SPLIT_W+FS_FRAC)'(sum_next >> (AVG_SH - FS_FRAC));
              done_q  <= 1'b1;
              phase_q <= A_IDLE;
            end
          end
          default: phase_q <= A_IDLE;
        endcase
      end
    end
  end

  assign code_o  = code_q;
  assign busy_o  = (phase_q != A_IDLE);
  assign avg_o   = avg_q;
  assign done_o  = done_q;
  assign fstar_o = fstar_q;

endmodule
