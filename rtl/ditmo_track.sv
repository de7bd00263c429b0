// ditmo_track -- tracking of the split fine code with a dead zone, on clk_lg (62.5 MHz).
//
// Ditmo architecture, "Detector, lock range, trim and tracking", item 4, and design review R1:
// the fine code moves by one half-LSB step (one unit of the split code S) only when a whole
// window of WINDOW bang-bang decisions is clearly one-sided, |late - early| > THRESH; balanced
// decisions leave the code still, so steady state has no code toggles.
//
// Split code (Ditmo architecture, Frequency plan, "split fine code"): S = 0 .. 2 (2^FINE_W - 1)
// drives the two tanks' fine banks as fine_a = ceil(S/2), fine_b = floor(S/2); they differ by
// at most 1, and one step of S is half a fine LSB (~0.43 MHz at 6.0 GHz).
//
// Direction: a higher fine code adds capacitance and lowers the VCO frequency. bb_late_i = 1
// says the divided edge came late, so the VCO must speed up: with LATE_LOWERS = 1 (default) a
// late-heavy window lowers S, an early-heavy window raises it. LATE_LOWERS = 0 swaps the two.
//
// Bandwidth: S can change at most once a window, WINDOW / f_clk_lg = 256 / 62.5 MHz = 4.1 us,
// so updates come at <= 244 kHz and the loop cannot follow anything above 122 kHz (half the
// update rate), well below the 1 MHz the Ditmo specification allows. The largest slew is one
// half-LSB (0.43 MHz) per 4.1 us. WINDOW >= 32 keeps the bound below 1 MHz; the architecture
// asks for WINDOW >= 256.
//
// en_i low freezes S and clears the window; load_i (over en_i) loads code_init_i, clamped to
// CODE_MAX, and clears the window. S saturates at 0 and CODE_MAX; it never wraps.
// All outputs come straight from flops, so the bank lines do not glitch.
module ditmo_track #(
  parameter int unsigned FINE_W      = 6,     // bits of each fine bank (architecture, banks)
  parameter int unsigned WINDOW      = 256,   // decisions a window: >= 256 (architecture item 4)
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
