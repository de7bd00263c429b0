// ditmo_track_skip -- tracking on skipped injection pulses with a dead zone, on clk_lg.
//
// While enabled we skip the injection for one cycle in SKIP_N; the decision that follows a skip,
// SKIP_LAT cycles after skip_o, is paired with the one of the cycle before it (the "other").
// After a skip the divided edge is displaced by the free-running error alone, whatever the
// detector's offset, so the split fine code follows the difference of the pair (later after a
// skip: the oscillator runs slow, the code steps down) and dtc_f follows the others (late: more
// delay), keeping the detector on the locked edge. Each moves one step only when its window (WIN
// pairs, WIN_O others, the shorter so that the others straddle the zero) is one-sided beyond
// TH_D or TH_O, so balanced decisions leave both still.
module ditmo_track_skip #(
  parameter int unsigned SPLIT_W   = 7,
  parameter int unsigned SPLIT_MAX = 126,
  parameter int unsigned DTC_F_W   = 6,
  parameter int unsigned SKIP_N    = 8,    // >= 3
  parameter int unsigned SKIP_LAT  = 3,    // >= 1
  parameter int unsigned WIN       = 64,   // pairs a window of the difference
  parameter int unsigned TH_D      = 24,   // 4 sigma of 64 balanced pairs (sigma 5.7)
  parameter int unsigned WIN_O     = 16,   // others a window of dtc_f
  parameter int unsigned TH_O      = 8
) (
  input  logic               clk_i,
  input  logic               rst_ni,
  input  logic               en_i,          // tracking; low: codes held, windows clear, no skips
  input  logic               load_i,        // load both codes, clear the windows
  input  logic [SPLIT_W-1:0] code_init_i,
  input  logic [DTC_F_W-1:0] dtc_f_init_i,
  input  logic               bb_late_i,     // synchronised main decision
  output logic               skip_o,        // one cycle in SKIP_N: injection off
  output logic [SPLIT_W-1:0] code_o,
  output logic [DTC_F_W-1:0] dtc_f_o,
  output logic               tag_skip_o,    // this cycle's decision follows a skip
  output logic               tag_other_o    // this cycle's decision is the other of a pair
);

  localparam int unsigned PW  = $clog2(SKIP_N);
  localparam int unsigned NW  = $clog2(WIN + 1);
  localparam int unsigned NOW = $clog2(WIN_O + 1);
  localparam int unsigned AW  = $clog2((WIN > WIN_O ? WIN : WIN_O) + 1) + 2;

  localparam logic signed [AW-1:0] ThD = AW'(TH_D);
  localparam logic signed [AW-1:0] ThO = AW'(TH_O);

  if (SKIP_N < 3 || SKIP_LAT < 1) begin : g_check
    $error("ditmo_track_skip: SKIP_N >= 3 and SKIP_LAT >= 1");
  end

  logic [PW-1:0]           ph_q;
  logic                    skip_q;
  logic [SKIP_LAT-1:0]     pipe_q;      // skip_q delayed: pipe_q[i] = skip_q i + 1 cycles ago
  logic                    other_late_q;
  logic [NW-1:0]           n_q;
  logic [NOW-1:0]          n_o_q;
  logic signed [AW-1:0]    acc_d_q, acc_o_q;
  logic [SPLIT_W-1:0]      code_q;
  logic [DTC_F_W-1:0]      dtc_f_q;

  logic                    tag_skip, tag_other;
  logic [SKIP_LAT:0]       dl;          // dl[i]: skip_q i cycles ago
  logic signed [AW-1:0]    acc_d_next, acc_o_next;

  always_comb begin
    dl         = {pipe_q, skip_q};
    tag_skip   = dl[SKIP_LAT];
    tag_other  = dl[SKIP_LAT-1];
    // the other (one cycle earlier) enters acc_o as it comes; the pair's difference at the skip
    acc_o_next = acc_o_q + (bb_late_i ? AW'(1) : -AW'(1));
    acc_d_next = acc_d_q + AW'(bb_late_i) - AW'(other_late_q);
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ph_q         <= '0;
      skip_q       <= 1'b0;
      pipe_q       <= '0;
      other_late_q <= 1'b0;
      n_q          <= '0;
      n_o_q        <= '0;
      acc_d_q      <= '0;
      acc_o_q      <= '0;
      code_q       <= SPLIT_W'(63);
      dtc_f_q      <= DTC_F_W'(32);
    end else if (load_i || !en_i) begin
      ph_q         <= '0;
      skip_q       <= 1'b0;
      pipe_q       <= '0;
      other_late_q <= 1'b0;
      n_q          <= '0;
      n_o_q        <= '0;
      acc_d_q      <= '0;
      acc_o_q      <= '0;
      if (load_i) begin
        code_q  <= (code_init_i > SPLIT_W'(SPLIT_MAX)) ? SPLIT_W'(SPLIT_MAX) : code_init_i;
        dtc_f_q <= dtc_f_init_i;
      end
    end else begin
      ph_q   <= (ph_q == PW'(SKIP_N - 1)) ? '0 : ph_q + 1'b1;
      skip_q <= (ph_q == PW'(SKIP_N - 1));
      pipe_q <= dl[SKIP_LAT-1:0];
      if (tag_other) begin
        other_late_q <= bb_late_i;
        if (n_o_q == NOW'(WIN_O - 1)) begin
          n_o_q   <= '0;
          acc_o_q <= '0;
          if (acc_o_next > ThO && dtc_f_q != '1)        dtc_f_q <= dtc_f_q + 1'b1;
          else if (acc_o_next < -ThO && dtc_f_q != '0)  dtc_f_q <= dtc_f_q - 1'b1;
        end else begin
          n_o_q   <= n_o_q + 1'b1;
          acc_o_q <= acc_o_next;
        end
      end
      if (tag_skip) begin
        if (n_q == NW'(WIN - 1)) begin
          n_q     <= '0;
          acc_d_q <= '0;
          if (acc_d_next > ThD && code_q != '0)                    code_q <= code_q - 1'b1;
          else if (acc_d_next < -ThD && code_q < SPLIT_W'(SPLIT_MAX)) code_q <= code_q + 1'b1;
        end else begin
          n_q     <= n_q + 1'b1;
          acc_d_q <= acc_d_next;
        end
      end
    end
  end

  assign skip_o      = skip_q;
  assign code_o      = code_q;
  assign dtc_f_o     = dtc_f_q;
  assign tag_skip_o  = tag_skip;
  assign tag_other_o = tag_other;

endmodule
