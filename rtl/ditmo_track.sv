// ditmo_track -- tracking of the split fine code with a dead zone, on clk_lg (62.5 MHz).
//
// We count each window of WINDOW bang-bang decisions and move the split code S by one half-LSB
// step (about 0.43 MHz at 6.0 GHz) only when the window is clearly one-sided,
// |late - early| > THRESH, so balanced decisions leave S still and steady state has no toggles.
// S drives the two fine banks as fine_a = ceil(S/2) and fine_b = floor(S/2); a higher code adds
// capacitance and lowers the frequency, so with LATE_LOWERS = 1 a late-heavy window lowers S.
// One step a window (4.1 us at the defaults) bounds the loop below 122 kHz, and the largest slew
// is one half-LSB per window; S saturates at 0 and CODE_MAX, and every output is a flop.
module ditmo_track #(
  parameter int unsigned FINE_W      = 6,     // bits of each fine bank
  parameter int unsigned WINDOW      = 256,   // decisions a window; >= 32 for < 1 MHz
  parameter int unsigned THRESH      = 64,    // |late - early| > 64 of 256: "clearly one-sided",
                                              // 4 sigma of a fair coin's sum (sqrt(256) = 16)
  parameter int unsigned CODE_RST    = 32,    // S at reset: fine 16 + 16 (calibration step 1)
  parameter bit          LATE_LOWERS = 1'b1   // 1: a late-heavy window lowers S (see above)
) (
  input  logic              clk_i,        // clk_lg, 62.5 MHz
  input  logic              rst_ni,       // asynchronous, active low
  input  logic              en_i,         // tracking enabled; low freezes S, clears the window
  input  logic              bb_late_i,    // retimed main decision, one a cycle; 1 = late
  input  logic              load_i,       // load code_init_i into S
  input  logic [FINE_W:0]   code_init_i,  // split code to load, 0 .. CODE_MAX
  output logic [FINE_W-1:0] fine_a_o,     // ceil(S/2), tank 1 fine bank
  output logic [FINE_W-1:0] fine_b_o,     // floor(S/2), tank 2 fine bank
  output logic [FINE_W:0]   code_o        // S
);

  localparam int unsigned CODE_W = FINE_W + 1;
  localparam int unsigned CODE_MAX = 2 * ((1 << FINE_W) - 1);  // 126: both banks full
  localparam int unsigned CNT_W = $clog2(WINDOW);               // decision index in the window
  localparam int unsigned ACC_W = $clog2(WINDOW) + 2;           // signed late - early, +-WINDOW

  localparam logic [CODE_W-1:0]       CodeMax  = CODE_W'(CODE_MAX);
  localparam logic [CODE_W-1:0]       CodeRst  = CODE_W'(CODE_RST);
  localparam logic [CNT_W-1:0]        CntLast  = CNT_W'(WINDOW - 1);
  localparam logic signed [ACC_W-1:0] AccHi    = ACC_W'(THRESH);
  localparam logic signed [ACC_W-1:0] AccLo    = -ACC_W'(THRESH);
  localparam logic signed [ACC_W-1:0] AccPlus  = ACC_W'(1);
  localparam logic signed [ACC_W-1:0] AccMinus = -ACC_W'(1);

  logic [CODE_W-1:0]       code_q, code_d;
  logic [FINE_W-1:0]       fine_a_q, fine_a_d;
  logic [FINE_W-1:0]       fine_b_q, fine_b_d;
  logic [CNT_W-1:0]        cnt_q, cnt_d;
  logic signed [ACC_W-1:0] acc_q, acc_d;

  logic signed [ACC_W-1:0] acc_sum;     // window sum including this cycle's decision
  logic                    late_heavy;  // window done and clearly late
  logic                    early_heavy; // window done and clearly early
  logic                    step_up;
  logic                    step_down;

  always_comb begin
    acc_sum     = acc_q + (bb_late_i ? AccPlus : AccMinus);
    late_heavy  = (cnt_q == CntLast) && (acc_sum > AccHi);
    early_heavy = (cnt_q == CntLast) && (acc_sum < AccLo);
    step_down   = LATE_LOWERS ? late_heavy : early_heavy;
    step_up     = LATE_LOWERS ? early_heavy : late_heavy;

    code_d = code_q;
    cnt_d  = cnt_q;
    acc_d  = acc_q;
    if (load_i) begin
      code_d = (code_init_i > CodeMax) ? CodeMax : code_init_i;
      cnt_d  = '0;
      acc_d  = '0;
    end else if (!en_i) begin
      cnt_d = '0;
      acc_d = '0;
    end else if (cnt_q == CntLast) begin
      cnt_d = '0;
      acc_d = '0;
      if (step_down && code_q != '0) begin
        code_d = code_q - 1'b1;
      end else if (step_up && code_q < CodeMax) begin
        code_d = code_q + 1'b1;
      end
    end else begin
      cnt_d = cnt_q + 1'b1;
      acc_d = acc_sum;
    end

    // floor(S/2) and ceil(S/2) = (S + 1) >> 1; S <= CODE_MAX = 126, so S + 1 fits CODE_W bits
    fine_b_d = FINE_W'(code_d >> 1);
    fine_a_d = FINE_W'((code_d + 1'b1) >> 1);
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      code_q   <= CodeRst;
      fine_a_q <= FINE_W'((CODE_RST + 1) / 2);
      fine_b_q <= FINE_W'(CODE_RST / 2);
      cnt_q    <= '0;
      acc_q    <= '0;
    end else begin
      code_q   <= code_d;
      fine_a_q <= fine_a_d;
      fine_b_q <= fine_b_d;
      cnt_q    <= cnt_d;
      acc_q    <= acc_d;
    end
  end

  assign code_o   = code_q;
  assign fine_a_o = fine_a_q;
  assign fine_b_o = fine_b_q;

endmodule
