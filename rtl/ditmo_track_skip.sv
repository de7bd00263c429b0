// ditmo_track_skip -- tracking on skipped injection pulses with a dead zone, on clk_lg.
//
// While enabled we request a skip for one cycle in SKIP_N (the injector drops one reference
// pulse); the decision that follows it, SKIP_LAT cycles after skip_o, is the "after", and the
// one of the cycle before is its "other". Every decision that is not an after votes on dtc_f,
// which moves one code a skip period toward the majority (late: more delay), with a carry of
// CARRY fine codes into dtc_c at its rails, so the detector stays on the locked edge as it moves.
// After a skip the edge is displaced by the free-running error alone, whatever the detector's
// offset, so the split fine code follows the difference of the pairs over a window (later after
// a skip: the oscillator runs slow, the code steps down). The detector's position (dtc_c and
// dtc_f in fine codes) is kept REV_WAIT windows after each move, when the DTC has followed the
// edge's jump; a window that would undo the move is taken only once the position has left that
// mark by REV codes the way a real reversal moves the locked edge (a slower oscillator locks
// later), so two codes whose dead zones miss each other never toggle. A nudge from the sequencer
// steps the code once, counted as a move.
module ditmo_track_skip #(
  parameter int unsigned SPLIT_W   = 7,
  parameter int unsigned SPLIT_MAX = 126,
  parameter int unsigned DTC_C_W   = 5,
  parameter int unsigned DTC_F_W   = 6,
  parameter int unsigned SKIP_N    = 8,    // >= 2
  parameter int unsigned SKIP_LAT  = 3,    // skip to its synchronised decision, >= 1
  parameter int unsigned WIN       = 16,   // pairs a window of the difference
  parameter int unsigned TH_D      = 4,    // dead zone of the difference
  parameter int unsigned TH_O      = 0,    // dead zone of a period's votes
  parameter int unsigned CARRY     = 32,   // fine codes a coarse carry, < 2^DTC_F_W
  parameter int unsigned REV       = 8,    // position codes before a move is undone
  parameter int unsigned REV_WAIT  = 2     // windows after a move to its position mark, >= 1
) (
  input  logic               clk_i,
  input  logic               rst_ni,
  input  logic               en_i,          // tracking; low: codes held, windows clear, no skips
  input  logic               load_i,        // load the codes, clear the windows
  input  logic [SPLIT_W-1:0] code_init_i,
  input  logic [DTC_C_W-1:0] dtc_c_init_i,
  input  logic [DTC_F_W-1:0] dtc_f_init_i,
  input  logic               bb_late_i,     // synchronised main decision
  input  logic               nudge_up_i,    // one step up now
  input  logic               nudge_dn_i,    // one step down now
  output logic               skip_o,        // one cycle in SKIP_N: one pulse dropped
  output logic [SPLIT_W-1:0] code_o,
  output logic [DTC_C_W-1:0] dtc_c_o,
  output logic [DTC_F_W-1:0] dtc_f_o,
  output logic               tag_skip_o,    // this cycle's decision follows a skip
  output logic               tag_other_o    // this cycle's decision is the other of a pair
);

  localparam int unsigned PW  = (SKIP_N > 2) ? $clog2(SKIP_N) : 1;
  localparam int unsigned NW  = $clog2(WIN + 1);
  localparam int unsigned DW  = $clog2(WIN + 1) + 2;          // signed pair difference
  localparam int unsigned OW  = $clog2(SKIP_N + 1) + 2;       // signed votes of a period
  localparam int unsigned QW  = DTC_C_W + $clog2(CARRY + 1) + 2;  // signed position
  localparam int unsigned RW  = $clog2(REV_WAIT + 1);

  localparam logic signed [DW-1:0] ThD   = DW'(TH_D);
  localparam logic signed [OW-1:0] ThO   = OW'(TH_O);
  localparam logic signed [QW-1:0] Rev   = QW'(REV);
  localparam logic [DTC_F_W-1:0]   FMax  = '1;
  localparam logic [DTC_C_W-1:0]   CMax  = '1;

  if (SKIP_N < 2 || SKIP_LAT < 1 || WIN < 1 || CARRY < 1 || CARRY >= (1 << DTC_F_W)
      || REV_WAIT < 1) begin : g_check
    $error("ditmo_track_skip: SKIP_N >= 2, SKIP_LAT >= 1, WIN >= 1, 1 <= CARRY < 2^DTC_F_W, REV_WAIT >= 1");
  end

  typedef enum logic [1:0] {M_NONE, M_UP, M_DOWN} move_e;   // last move of the split code

  logic [PW-1:0]           ph_q, ph_d;
  logic                    skip_q, skip_d;
  logic [SKIP_LAT-1:0]     pipe_q, pipe_d;  // skip_q delayed: pipe_q[i] = skip_q i + 1 cycles ago
  logic                    other_late_q, other_late_d;
  logic [NW-1:0]           n_q, n_d;
  logic signed [DW-1:0]    acc_d_q, acc_d_d;
  logic signed [OW-1:0]    acc_o_q, acc_o_d;
  logic [SPLIT_W-1:0]      code_q, code_d;
  logic [DTC_C_W-1:0]      dtc_c_q, dtc_c_d;
  logic [DTC_F_W-1:0]      dtc_f_q, dtc_f_d;
  move_e                   last_q, last_d;
  logic [RW-1:0]           since_q, since_d;  // windows since the last move, up to REV_WAIT
  logic signed [QW-1:0]    mark_q, mark_d;    // position REV_WAIT windows after the last move

  logic                    tag_skip, tag_other;
  logic [SKIP_LAT:0]       dl;          // dl[i]: skip_q i cycles ago
  logic signed [DW-1:0]    acc_d_next;
  logic signed [OW-1:0]    acc_o_next;
  logic signed [QW-1:0]    pos, moved;
  logic                    want_up, want_down, undo, rev_ok, step_up, step_down;

  always_comb begin
    dl         = {pipe_q, skip_q};
    tag_skip   = dl[SKIP_LAT];
    tag_other  = dl[SKIP_LAT-1];
    acc_o_next = acc_o_q + (bb_late_i ? OW'(1) : -OW'(1));
    acc_d_next = acc_d_q + DW'(bb_late_i) - DW'(other_late_q);
    // window's wish: later after a skip means slow, so fewer capacitors
    want_down  = acc_d_next > ThD;
    want_up    = acc_d_next < -ThD;
    undo       = (want_up && last_q == M_DOWN) || (want_down && last_q == M_UP);
    pos        = QW'(dtc_c_q) * QW'(CARRY) + QW'(dtc_f_q);
    moved      = pos - mark_q;
    // a slower oscillator locks its edge later: undoing an up move needs the position up
    rev_ok     = (since_q == RW'(REV_WAIT)) && (want_down ? (moved >= Rev) : (-moved >= Rev));
    step_down  = want_down && (!undo || rev_ok) && code_q != '0;
    step_up    = want_up && (!undo || rev_ok) && code_q < SPLIT_W'(SPLIT_MAX);
  end

  always_comb begin
    ph_d         = ph_q;
    skip_d       = skip_q;
    pipe_d       = pipe_q;
    other_late_d = other_late_q;
    n_d          = n_q;
    acc_d_d      = acc_d_q;
    acc_o_d      = acc_o_q;
    code_d       = code_q;
    dtc_c_d      = dtc_c_q;
    dtc_f_d      = dtc_f_q;
    last_d       = last_q;
    since_d      = since_q;
    mark_d       = mark_q;

    if (load_i || !en_i) begin
      ph_d         = '0;
      skip_d       = 1'b0;
      pipe_d       = '0;
      other_late_d = 1'b0;
      n_d          = '0;
      acc_d_d      = '0;
      acc_o_d      = '0;
      last_d       = M_NONE;
      since_d      = '0;
      if (load_i) begin
        code_d  = (code_init_i > SPLIT_W'(SPLIT_MAX)) ? SPLIT_W'(SPLIT_MAX) : code_init_i;
        dtc_c_d = dtc_c_init_i;
        dtc_f_d = dtc_f_init_i;
      end
    end else begin
      ph_d   = (ph_q == PW'(SKIP_N - 1)) ? '0 : ph_q + 1'b1;
      skip_d = (ph_q == PW'(SKIP_N - 1));
      pipe_d = dl[SKIP_LAT-1:0];

      // votes of dtc_f: every decision but the after; one move a period, at the other
      if (!tag_skip && !tag_other) begin
        acc_o_d = acc_o_next;
      end else if (tag_other && !tag_skip) begin
        other_late_d = bb_late_i;
        acc_o_d      = '0;
        if (acc_o_next > ThO) begin
          if (dtc_f_q != FMax) begin
            dtc_f_d = dtc_f_q + 1'b1;
          end else if (dtc_c_q != CMax) begin
            dtc_c_d = dtc_c_q + 1'b1;
            dtc_f_d = FMax - DTC_F_W'(CARRY);
          end
        end else if (acc_o_next < -ThO) begin
          if (dtc_f_q != '0) begin
            dtc_f_d = dtc_f_q - 1'b1;
          end else if (dtc_c_q != '0) begin
            dtc_c_d = dtc_c_q - 1'b1;
            dtc_f_d = DTC_F_W'(CARRY);
          end
        end
      end

      // pair difference: the split code, one step a window at most
      if (nudge_up_i || nudge_dn_i) begin
        if (nudge_up_i && code_q < SPLIT_W'(SPLIT_MAX)) begin
          code_d = code_q + 1'b1;
          last_d = M_UP;
        end else if (nudge_dn_i && code_q != '0) begin
          code_d = code_q - 1'b1;
          last_d = M_DOWN;
        end
        since_d = '0;
      end else if (tag_skip) begin
        if (n_q == NW'(WIN - 1)) begin
          n_d     = '0;
          acc_d_d = '0;
          if (step_down) begin
            code_d  = code_q - 1'b1;
            last_d  = M_DOWN;
            since_d = '0;
          end else if (step_up) begin
            code_d  = code_q + 1'b1;
            last_d  = M_UP;
            since_d = '0;
          end else if (since_q != RW'(REV_WAIT)) begin
            since_d = since_q + 1'b1;
            if (since_q == RW'(REV_WAIT - 1)) mark_d = pos;
          end
        end else begin
          n_d     = n_q + 1'b1;
          acc_d_d = acc_d_next;
        end
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ph_q         <= '0;
      skip_q       <= 1'b0;
      pipe_q       <= '0;
      other_late_q <= 1'b0;
      n_q          <= '0;
      acc_d_q      <= '0;
      acc_o_q      <= '0;
      code_q       <= SPLIT_W'(63);
      dtc_c_q      <= DTC_C_W'(16);
      dtc_f_q      <= DTC_F_W'(32);
      last_q       <= M_NONE;
      since_q      <= '0;
      mark_q       <= '0;
    end else begin
      ph_q         <= ph_d;
      skip_q       <= skip_d;
      pipe_q       <= pipe_d;
      other_late_q <= other_late_d;
      n_q          <= n_d;
      acc_d_q      <= acc_d_d;
      acc_o_q      <= acc_o_d;
      code_q       <= code_d;
      dtc_c_q      <= dtc_c_d;
      dtc_f_q      <= dtc_f_d;
      last_q       <= last_d;
      since_q      <= since_d;
      mark_q       <= mark_d;
    end
  end

  assign skip_o      = skip_q;
  assign code_o      = code_q;
  assign dtc_c_o     = dtc_c_q;
  assign dtc_f_o     = dtc_f_q;
  assign tag_skip_o  = tag_skip;
  assign tag_other_o = tag_other;

endmodule
