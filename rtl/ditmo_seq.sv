// ditmo_seq -- calibration sequencer of Ditmo, on clk_lg.
//
// We run the steps from reset or a restart: 0 amplitude calibration; 1 binary search of coarse on
// the count at split mid-code, keeping of the two codes around the rate the one whose count is
// nearer; 2 PLL acquire of F*, counted, with coarse moved by one when the count slips, F* rails or
// the detector's window opens during the averaging (a slip) on F*'s side of mid-code;
// 3 injection at the code nearer F*, a wait for the pull-in and a count that must equal the
// target, the code stepping toward it one step a window; 4 DTC search; 5 tracking on skipped
// pulses, locked after LOCK_CYCLES cycles with both windows in. A window out before that means
// the pull-in failed and the edge slipped: an offset to F*'s code steps once against the drift
// (the frequency under injection is not the free-running one) and steps 2 to 5 run again. The
// drift's side is the first window out in step 3, where the edge starts on the detector's preset
// (the acquire put it there), or else the window out in step 5. When lock follows a failed
// pull-in, the lock range's edge lies within a step of the code, so the tracker takes one more
// step the same way. A
// search off target, a dead count, a failed count check or LOCK_TRIES failed pull-ins is a try,
// and after TRIES tries we stop in a fault state. Locked, a window out for LOL_CYCLES, the fine
// code at a rail for RAIL_CYCLES and sat_ok low set sticky flags and rerun when their bits say;
// a self-test counts with the fine code frozen, injection off and the flags masked, then reruns
// steps 2 to 5.
module ditmo_seq
  import ditmo_pkg::*;
#(
  parameter int unsigned SEARCH_SETTLE = T_SEARCH_SETTLE,
  parameter int unsigned SEARCH_WIN    = T_SEARCH_WIN,
  parameter int unsigned SEARCH_TOL    = N_SEARCH_TOL,
  parameter int unsigned TRIES         = N_TRIES,
  parameter int unsigned ACQ_RAIL      = N_ACQ_RAIL,
  parameter int unsigned ACQ_AVG       = T_ACQ_AVG,     // the acquire's averaging, counted
  parameter int unsigned ACQ_CNT_TOL   = N_ACQ_CNT_TOL,
  parameter int unsigned INJ_PULL      = T_INJ_PULL,    // injection on to the first count
  parameter int unsigned INJ_SETTLE    = T_INJ_SETTLE,  // a code step to the next count
  parameter int unsigned INJ_WIN       = T_INJ_WIN,
  parameter int unsigned INJ_TOL       = N_INJ_TOL,
  parameter int unsigned INJ_WINDOWS   = N_INJ_WINDOWS,
  parameter int unsigned LOCK_CYCLES   = T_LOCK,
  parameter int unsigned LOCK_TRIES    = N_LOCK_TRIES,
  parameter int unsigned LOL_CYCLES    = T_LOL,
  parameter int unsigned RAIL_CYCLES   = T_RAIL,
  parameter int unsigned MON_BASE      = T_MON_BASE
) (
  input  logic                       clk_i,
  input  logic                       rst_ni,
  // register side
  input  logic                       restart_i,     // restart or mode change: step 0
  input  logic                       selftest_i,    // self-test request
  input  logic [1:0]                 mon_k_i,
  input  logic                       rerun_lol_i,
  input  logic                       rerun_rail_i,
  input  logic                       rerun_sat_i,
  // amplitude calibration
  output logic                       amp_start_o,
  input  logic                       amp_done_i,
  input  logic                       amp_fail_i,
  input  logic                       sat_event_i,   // sat_ok low for its count (after done)
  // counter
  output logic                       cnt_start_o,
  output logic [15:0]                cnt_len_o,
  output logic                       dead_en_o,
  input  logic                       cnt_done_i,
  input  logic [CNT_W-1:0]           count_i,
  input  logic                       dead_i,
  // acquire
  output logic                       acq_start_o,
  input  logic                       acq_avg_i,     // the acquire's averaging begins
  input  logic                       acq_done_i,
  input  logic [SPLIT_W+FS_FRAC-1:0] fstar_i,
  // DTC
  output logic                       dtc_preset_o,
  output logic                       dtc_start_o,
  input  logic                       dtc_done_i,
  // tracking
  output logic                       trk_en_o,
  output logic                       trk_load_o,
  output logic [SPLIT_W-1:0]         trk_code_init_o,
  output logic                       trk_nudge_up_o,  // one step more, at a lock after a
  output logic                       trk_nudge_dn_o,  //   failed pull-in
  input  logic [SPLIT_W-1:0]         trk_code_i,
  // detector windows, synchronised
  input  logic                       win_early_i,   // divided edge beyond the early window
  input  logic                       win_late_i,    // divided edge beyond the late window
  // codes and state
  output logic [2:0]                 step_o,
  output logic [COARSE_W-1:0]        coarse_o,
  output logic [SPLIT_W-1:0]         code_o,        // split code of steps 3 and 4
  output logic                       inj_on_o,
  output logic                       locked_o,
  output logic                       fault_o,
  output logic                       amp_fail_o,
  output logic [1:0]                 tries_o,
  output logic                       mon_busy_o,
  output logic                       mon_valid_o,
  output logic [CNT_W-1:0]           monitor_o,
  output logic [CNT_W-1:0]           search_count_o, // count at the kept coarse code
  output logic [FL_W-1:0]            flag_set_o      // one-cycle sets of the sticky flags
);

  localparam int unsigned WW = 16;
  localparam int unsigned FW = SPLIT_W + FS_FRAC;
  localparam int unsigned LW = $clog2(LOCK_CYCLES + 1);
  localparam int unsigned OW = $clog2(LOL_CYCLES + 1);
  localparam int unsigned RW = $clog2(RAIL_CYCLES + 1);
  localparam int unsigned NW = $clog2(INJ_WINDOWS + 1);
  localparam int unsigned TW = $clog2(LOCK_TRIES + 1);

  localparam logic [CNT_W-1:0] Target1 = CNT_W'(4 * SEARCH_WIN);  // one divided cycle a ref cycle
  localparam logic [CNT_W-1:0] Target3 = CNT_W'(4 * INJ_WIN);
  localparam logic [CNT_W-1:0] Target2 = CNT_W'(4 * ACQ_AVG);
  localparam logic [SPLIT_W-1:0] CodeMax = SPLIT_W'(SPLIT_MAX);

  if (TRIES < 1 || TRIES > 3 || SEARCH_SETTLE < 1 || INJ_PULL < 1 || INJ_SETTLE < 1
      || INJ_WINDOWS < 1 || LOCK_CYCLES < 1 || LOCK_TRIES < 1 || LOL_CYCLES < 1
      || RAIL_CYCLES < 1) begin : g_check
    $error("ditmo_seq: TRIES 1..3; waits, windows, tries and cycle counts >= 1");
  end

  typedef enum logic [1:0] {D_NONE, D_EARLY, D_LATE} drift_e;

  typedef enum logic [3:0] {
    S_AMP_GO, S_AMP_WAIT, S_SRCH_SET, S_SRCH_WIN, S_SRCH_CHECK, S_ACQ_GO, S_ACQ_WAIT,
    S_INJ_SET, S_INJ_WIN, S_DTC_GO, S_DTC_WAIT, S_TRACK, S_MON_WIN, S_FAULT
  } state_e;

  state_e               state_q, state_d;
  logic [WW-1:0]        wait_q, wait_d;
  logic [2:0]           bit_q, bit_d;
  logic [COARSE_W-1:0]  coarse_q, coarse_d;
  logic [COARSE_W-1:0]  kept_q, kept_d;
  logic                 any_kept_q, any_kept_d, any_fail_q, any_fail_d, zero_q, zero_d;
  logic                 start_srch;
  logic [CNT_W-1:0]     cnt_lo_q, cnt_lo_d, cnt_hi_q, cnt_hi_d;
  logic [CNT_W-1:0]     srch_cnt_q, srch_cnt_d;
  logic [1:0]           adj_q, adj_d;
  logic [1:0]           tries_q, tries_d;
  logic                 fault_q, fault_d;
  logic                 amp_fail_q, amp_fail_d;
  logic [SPLIT_W-1:0]   code_q, code_d;       // split code of steps 3 and 4
  logic                 pull_q, pull_d;       // the next count waits for the pull-in
  logic [NW-1:0]        nwin_q, nwin_d;
  logic [TW-1:0]        ntry_q, ntry_d;       // failed pull-ins seen in step 5
  logic signed [SPLIT_W:0] ofs_q, ofs_d;      // split codes added to F*'s under injection
  logic                 was_locked_q, was_locked_d;  // locked since step 5 began
  drift_e               drift_q, drift_d;     // first window out in step 3
  logic                 ofs_up_q, ofs_up_d;   // the offset's last step was up
  logic                 nudge_up_q, nudge_up_d, nudge_dn_q, nudge_dn_d;
  logic [LW-1:0]        inwin_q, inwin_d;
  logic [OW-1:0]        out_q, out_d;
  logic [RW-1:0]        rail_q, rail_d;
  logic                 locked_q, locked_d;
  logic                 mon_req_q, mon_req_d;
  logic                 mon_valid_q, mon_valid_d;
  logic [CNT_W-1:0]     monitor_q, monitor_d;
  logic                 cnt_start_q, cnt_start_d;
  logic [15:0]          cnt_len_q, cnt_len_d;
  logic [FL_W-1:0]      flag_set_d, flag_set_q;

  // derived terms
  logic [CNT_W:0]       diff_abs;         // |count_i - Target3|
  logic                 acq_fast, acq_slow; // the acquire's count above / below its target
  logic                 acq_done_q, acq_done_d;
  logic                 avg_on_q, avg_on_d;   // the acquire's averaging runs
  logic                 slip_q, slip_d;       // a window out during the averaging
  logic                 acq_up, acq_down;     // the acquire's coarse moves
  logic                 pass;             // count at the trial >= target
  logic [COARSE_W-1:0]  kept_next;
  logic                 use_up;           // keep the code above the search's result
  logic [CNT_W-1:0]     cnt_ch;
  logic [CNT_W:0]       ch_abs;
  logic [SPLIT_W-1:0]   fint;
  logic [FW:0]          fs_round;         // F* to the nearer code
  logic signed [FW+1:0] fs_code;          // and the offset
  logic                 rail_now;
  logic                 win_out;

  function automatic logic [CNT_W:0] absdiff(input logic [CNT_W-1:0] a, input logic [CNT_W-1:0] b);
    return (a >= b) ? {1'b0, a - b} : {1'b0, b - a};
  endfunction

  always_comb begin
    diff_abs  = absdiff(count_i, Target3);
    acq_fast  = (count_i > Target2) && (count_i - Target2 > CNT_W'(ACQ_CNT_TOL));
    acq_slow  = (count_i < Target2) && (Target2 - count_i > CNT_W'(ACQ_CNT_TOL));
    pass      = (count_i >= Target1);
    kept_next = pass ? coarse_q : kept_q;
    use_up    = any_fail_q && (cnt_lo_q >= Target1) && (coarse_q != '1)
                && ((cnt_lo_q - Target1) > (Target1 - cnt_hi_q));
    cnt_ch    = use_up ? cnt_hi_q : cnt_lo_q;
    ch_abs    = absdiff(cnt_ch, Target1);
    fint      = fstar_i[FW-1:FS_FRAC];
    acq_up    = acq_fast || fint >= SPLIT_W'(SPLIT_MAX - ACQ_RAIL)
                || (slip_q && fint >= SPLIT_W'(SPLIT_MID));
    acq_down  = acq_slow || fint <= SPLIT_W'(ACQ_RAIL)
                || (slip_q && fint < SPLIT_W'(SPLIT_MID));
    fs_round  = ({1'b0, fstar_i} + (FW+1)'(1 << (FS_FRAC - 1))) >> FS_FRAC;
    rail_now  = (trk_code_i == '0) || (trk_code_i == SPLIT_W'(SPLIT_MAX));
    win_out   = win_early_i || win_late_i;
    fs_code   = $signed({1'b0, fs_round}) + (FW+2)'(ofs_q);
  end

  always_comb begin
    state_d     = state_q;
    wait_d      = (wait_q == '1) ? wait_q : wait_q + 1'b1;
    bit_d       = bit_q;
    coarse_d    = coarse_q;
    kept_d      = kept_q;
    any_kept_d  = any_kept_q;
    any_fail_d  = any_fail_q;
    zero_d      = zero_q;
    cnt_lo_d    = cnt_lo_q;
    cnt_hi_d    = cnt_hi_q;
    srch_cnt_d  = srch_cnt_q;
    adj_d       = adj_q;
    tries_d     = tries_q;
    fault_d     = fault_q;
    amp_fail_d  = amp_fail_q;
    code_d      = code_q;
    pull_d      = pull_q;
    nwin_d      = nwin_q;
    ntry_d      = ntry_q;
    ofs_d       = ofs_q;
    was_locked_d = was_locked_q;
    drift_d      = drift_q;
    ofs_up_d     = ofs_up_q;
    nudge_up_d   = 1'b0;
    nudge_dn_d   = 1'b0;
    acq_done_d  = acq_done_q;
    avg_on_d    = avg_on_q;
    slip_d      = slip_q;
    inwin_d     = '0;
    out_d       = '0;
    rail_d      = '0;
    locked_d    = 1'b0;
    mon_req_d   = mon_req_q || selftest_i;
    mon_valid_d = mon_valid_q;
    monitor_d   = monitor_q;
    cnt_start_d = 1'b0;
    cnt_len_d   = cnt_len_q;
    flag_set_d  = '0;
    start_srch  = 1'b0;

    case (state_q)
      S_AMP_GO: begin
        state_d = S_AMP_WAIT;
        wait_d  = '0;
      end
      S_AMP_WAIT: begin
        // the calibration's done of its last run stays up for two cycles after a start
        if (wait_q >= WW'(3) && amp_done_i) begin
          if (amp_fail_i) begin
            amp_fail_d = 1'b1;
            state_d    = S_FAULT;   // replaced by a try below
          end else begin
            amp_fail_d = 1'b0;
            start_srch = 1'b1;
          end
        end
      end
      S_SRCH_SET: begin
        if (wait_q == WW'(SEARCH_SETTLE - 1)) begin
          cnt_start_d = 1'b1;
          cnt_len_d   = 16'(SEARCH_WIN);
          state_d     = S_SRCH_WIN;
        end
      end
      S_SRCH_WIN: begin
        if (cnt_done_i) begin
          wait_d = '0;
          if (zero_q) begin
            cnt_lo_d = count_i;
            state_d  = S_SRCH_CHECK;
          end else begin
            if (pass) begin
              cnt_lo_d   = count_i;
              any_kept_d = 1'b1;
            end else begin
              cnt_hi_d   = count_i;
              any_fail_d = 1'b1;
            end
            kept_d = kept_next;
            if (bit_q != '0) begin
              bit_d    = bit_q - 1'b1;
              coarse_d = kept_next | (COARSE_W'(1) << (bit_q - 1'b1));
              state_d  = S_SRCH_SET;
            end else if (!(any_kept_q || pass)) begin
              coarse_d = '0;            // no trial reached the target: count code 0 itself
              zero_d   = 1'b1;
              state_d  = S_SRCH_SET;
            end else begin
              coarse_d = kept_next;
              state_d  = S_SRCH_CHECK;
            end
          end
        end
      end
      S_SRCH_CHECK: begin
        if (ch_abs <= (CNT_W+1)'(SEARCH_TOL)) begin
          coarse_d   = use_up ? coarse_q + 1'b1 : coarse_q;
          srch_cnt_d = cnt_ch;
          state_d    = S_ACQ_GO;
        end else begin
          srch_cnt_d = cnt_ch;
          flag_set_d[FL_MISS] = 1'b1;
          state_d    = S_FAULT;         // replaced by a try below
        end
      end
      S_ACQ_GO: begin
        state_d    = S_ACQ_WAIT;
        acq_done_d = 1'b0;
        avg_on_d   = 1'b0;
        slip_d     = 1'b0;
      end
      S_ACQ_WAIT: begin
        if (acq_avg_i) begin
          cnt_start_d = 1'b1;
          cnt_len_d   = 16'(ACQ_AVG);
          avg_on_d    = 1'b1;
        end
        if (avg_on_q && win_out) slip_d = 1'b1;
        if (acq_done_i) begin
          acq_done_d = 1'b1;
          avg_on_d   = 1'b0;
        end
        if (cnt_done_i && (acq_done_q || acq_done_i)) begin
          if (acq_up && coarse_q != '1 && adj_q != 2'd2) begin
            coarse_d = coarse_q + 1'b1;   // too fast for the fine bank: more capacitance
            adj_d    = adj_q + 1'b1;
            state_d  = S_ACQ_GO;
          end else if (acq_down && coarse_q != '0 && adj_q != 2'd2) begin
            coarse_d = coarse_q - 1'b1;
            adj_d    = adj_q + 1'b1;
            state_d  = S_ACQ_GO;
          end else begin
            if (fs_code < 0)                               code_d = '0;
            else if (fs_code > (FW+2)'(SPLIT_MAX))        code_d = CodeMax;
            else                                           code_d = SPLIT_W'(fs_code);
            pull_d  = 1'b1;
            nwin_d  = '0;
            wait_d  = '0;
            drift_d = D_NONE;
            state_d = S_INJ_SET;
          end
        end
      end
      S_INJ_SET: begin
        if (drift_q == D_NONE && win_early_i)     drift_d = D_EARLY;
        else if (drift_q == D_NONE && win_late_i) drift_d = D_LATE;
        if (wait_q == WW'(pull_q ? INJ_PULL - 1 : INJ_SETTLE - 1)) begin
          pull_d      = 1'b0;
          cnt_start_d = 1'b1;
          cnt_len_d   = 16'(INJ_WIN);
          state_d     = S_INJ_WIN;
        end
      end
      S_INJ_WIN: begin
        if (drift_q == D_NONE && win_early_i)     drift_d = D_EARLY;
        else if (drift_q == D_NONE && win_late_i) drift_d = D_LATE;
        if (cnt_done_i) begin
          wait_d = '0;
          if (diff_abs <= (CNT_W+1)'(INJ_TOL)) begin
            state_d = S_DTC_GO;
          end else begin
            // fast: more capacitance
            if (count_i > Target3) code_d = (code_q == CodeMax) ? CodeMax : code_q + 1'b1;
            else                   code_d = (code_q == '0) ? '0 : code_q - 1'b1;
            nwin_d  = nwin_q + 1'b1;
            if (nwin_q == NW'(INJ_WINDOWS - 1)) state_d = S_FAULT;  // replaced by a try below
            else                                 state_d = S_INJ_SET;
          end
        end
      end
      S_DTC_GO: begin
        state_d = S_DTC_WAIT;
      end
      S_DTC_WAIT: begin
        if (dtc_done_i) begin
          state_d      = S_TRACK;
          was_locked_d = 1'b0;
        end
      end
      S_TRACK: begin
        inwin_d  = win_out ? '0 : ((inwin_q == LW'(LOCK_CYCLES)) ? inwin_q : inwin_q + 1'b1);
        out_d    = (win_out && locked_q) ? ((out_q == OW'(LOL_CYCLES)) ? out_q : out_q + 1'b1)
                                         : '0;
        rail_d   = rail_now ? ((rail_q == RW'(RAIL_CYCLES)) ? rail_q : rail_q + 1'b1) : '0;
        locked_d = locked_q || (inwin_d == LW'(LOCK_CYCLES));
        if (locked_d) begin
          tries_d      = '0;
          ntry_d       = '0;
          was_locked_d = 1'b1;
          if (!locked_q && ntry_q != '0) begin
            nudge_up_d = ofs_up_q;
            nudge_dn_d = !ofs_up_q;
          end
        end
        if (!was_locked_q && win_out) begin
          // the pull-in failed: one step against the drift (late: slow, fewer capacitors),
          // and the acquire again to bring the slipped edge back to the detector
          if (drift_q == D_LATE || (drift_q == D_NONE && win_late_i)) begin
            ofs_d    = (ofs_q == -(SPLIT_W+1)'(SPLIT_MAX)) ? ofs_q : ofs_q - 1'b1;
            ofs_up_d = 1'b0;
          end else begin
            ofs_d    = (ofs_q == (SPLIT_W+1)'(SPLIT_MAX)) ? ofs_q : ofs_q + 1'b1;
            ofs_up_d = 1'b1;
          end
          ntry_d  = ntry_q + 1'b1;
          if (ntry_q == TW'(LOCK_TRIES - 1)) state_d = S_FAULT;    // replaced by a try below
          else                               state_d = S_ACQ_GO;
        end else if (out_d == OW'(LOL_CYCLES)) begin
          flag_set_d[FL_LOL] = 1'b1;
          locked_d = 1'b0;
          inwin_d  = '0;
          out_d    = '0;
          if (rerun_lol_i) begin
            start_srch = 1'b1;
          end
        end else if (rail_d == RW'(RAIL_CYCLES)) begin
          flag_set_d[FL_RAIL] = 1'b1;
          rail_d = '0;
          if (rerun_rail_i) state_d = S_AMP_GO;
        end else if (mon_req_q && locked_q) begin
          mon_req_d   = 1'b0;
          mon_valid_d = 1'b0;
          locked_d    = 1'b0;
          cnt_start_d = 1'b1;
          cnt_len_d   = 16'(MON_BASE) << mon_k_i;
          state_d     = S_MON_WIN;
        end
        if (state_d != S_TRACK) locked_d = 1'b0;
      end
      S_MON_WIN: begin
        if (cnt_done_i) begin
          monitor_d   = count_i;
          mon_valid_d = 1'b1;
          state_d     = S_ACQ_GO;
        end
      end
      S_FAULT: ;
      default: state_d = S_FAULT;
    endcase

    // the coarse search from its first bit
    if (start_srch) begin
      ofs_d      = '0;
      ntry_d     = '0;
      state_d    = S_SRCH_SET;
      wait_d     = '0;
      bit_d      = 3'(COARSE_W - 1);
      coarse_d   = COARSE_W'(1) << (COARSE_W - 1);
      kept_d     = '0;
      any_kept_d = 1'b0;
      any_fail_d = 1'b0;
      zero_d     = 1'b0;
      adj_d      = '0;
    end

    // a failed try: back to step 0, or the fault state after TRIES
    if (state_d == S_FAULT && state_q != S_FAULT) begin
      tries_d = tries_q + 1'b1;
      if (tries_q + 1'b1 >= 2'(TRIES)) begin
        fault_d = 1'b1;
      end else begin
        state_d = S_AMP_GO;
      end
    end

    // a dead count: back to step 0 as a try
    if (dead_i && dead_en_o) begin
      flag_set_d[FL_DEAD] = 1'b1;
      locked_d = 1'b0;
      tries_d  = tries_q + 1'b1;
      if (tries_q + 1'b1 >= 2'(TRIES)) begin
        fault_d = 1'b1;
        state_d = S_FAULT;
      end else begin
        state_d = S_AMP_GO;
      end
    end else if (sat_event_i && state_q != S_AMP_GO && state_q != S_AMP_WAIT
                 && state_q != S_MON_WIN && state_q != S_FAULT) begin
      flag_set_d[FL_SAT] = 1'b1;
      if (rerun_sat_i) begin
        locked_d = 1'b0;
        state_d  = S_AMP_GO;
      end
    end

    if (restart_i) begin
      state_d     = S_AMP_GO;
      tries_d     = '0;
      fault_d     = 1'b0;
      locked_d    = 1'b0;
      mon_req_d   = 1'b0;
      cnt_start_d = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q     <= S_AMP_GO;
      wait_q      <= '0;
      bit_q       <= '0;
      coarse_q    <= COARSE_W'(1) << (COARSE_W - 1);
      kept_q      <= '0;
      any_kept_q  <= 1'b0;
      any_fail_q  <= 1'b0;
      zero_q      <= 1'b0;
      cnt_lo_q    <= '0;
      cnt_hi_q    <= '0;
      srch_cnt_q  <= '0;
      adj_q       <= '0;
      tries_q     <= '0;
      fault_q     <= 1'b0;
      amp_fail_q  <= 1'b0;
      code_q      <= SPLIT_W'(SPLIT_MID);
      pull_q      <= 1'b1;
      nwin_q      <= '0;
      ntry_q      <= '0;
      ofs_q       <= '0;
      was_locked_q <= 1'b0;
      drift_q     <= D_NONE;
      ofs_up_q    <= 1'b0;
      nudge_up_q  <= 1'b0;
      nudge_dn_q  <= 1'b0;
      acq_done_q  <= 1'b0;
      avg_on_q    <= 1'b0;
      slip_q      <= 1'b0;
      inwin_q     <= '0;
      out_q       <= '0;
      rail_q      <= '0;
      locked_q    <= 1'b0;
      mon_req_q   <= 1'b0;
      mon_valid_q <= 1'b0;
      monitor_q   <= '0;
      cnt_start_q <= 1'b0;
      cnt_len_q   <= '0;
      flag_set_q  <= '0;
    end else begin
      state_q     <= state_d;
      wait_q      <= wait_d;
      bit_q       <= bit_d;
      coarse_q    <= coarse_d;
      kept_q      <= kept_d;
      any_kept_q  <= any_kept_d;
      any_fail_q  <= any_fail_d;
      zero_q      <= zero_d;
      cnt_lo_q    <= cnt_lo_d;
      cnt_hi_q    <= cnt_hi_d;
      srch_cnt_q  <= srch_cnt_d;
      adj_q       <= adj_d;
      tries_q     <= tries_d;
      fault_q     <= fault_d;
      amp_fail_q  <= amp_fail_d;
      code_q      <= code_d;
      pull_q      <= pull_d;
      nwin_q      <= nwin_d;
      ntry_q      <= ntry_d;
      ofs_q       <= ofs_d;
      was_locked_q <= was_locked_d;
      drift_q     <= drift_d;
      ofs_up_q    <= ofs_up_d;
      nudge_up_q  <= nudge_up_d;
      nudge_dn_q  <= nudge_dn_d;
      acq_done_q  <= acq_done_d;
      avg_on_q    <= avg_on_d;
      slip_q      <= slip_d;
      inwin_q     <= inwin_d;
      out_q       <= out_d;
      rail_q      <= rail_d;
      locked_q    <= locked_d;
      mon_req_q   <= mon_req_d;
      mon_valid_q <= mon_valid_d;
      monitor_q   <= monitor_d;
      cnt_start_q <= cnt_start_d;
      cnt_len_q   <= cnt_len_d;
      flag_set_q  <= flag_set_d;
    end
  end

  always_comb begin
    case (state_q)
      S_AMP_GO, S_AMP_WAIT:                  step_o = STEP_AMP;
      S_SRCH_SET, S_SRCH_WIN, S_SRCH_CHECK:  step_o = STEP_SEARCH;
      S_ACQ_GO, S_ACQ_WAIT:                  step_o = STEP_ACQ;
      S_INJ_SET, S_INJ_WIN:                  step_o = STEP_INJ;
      S_DTC_GO, S_DTC_WAIT:                  step_o = STEP_DTC;
      S_TRACK:                               step_o = STEP_TRACK;
      S_MON_WIN:                             step_o = STEP_MONITOR;
      default:                               step_o = STEP_FAULT;
    endcase
  end

  assign amp_start_o     = (state_q == S_AMP_GO);
  assign cnt_start_o     = cnt_start_q;
  assign cnt_len_o       = cnt_len_q;
  assign dead_en_o       = (step_o != STEP_AMP) && (step_o != STEP_FAULT);
  assign acq_start_o     = (state_q == S_ACQ_GO);
  assign dtc_preset_o    = (state_q == S_ACQ_GO) || (state_q == S_INJ_SET);
  assign dtc_start_o     = (state_q == S_DTC_GO);
  assign trk_load_o      = (state_q == S_DTC_WAIT) && dtc_done_i;
  assign trk_en_o        = (state_q == S_TRACK);
  assign trk_code_init_o = code_q;
  assign trk_nudge_up_o  = nudge_up_q;
  assign trk_nudge_dn_o  = nudge_dn_q;
  assign coarse_o        = coarse_q;
  assign code_o          = code_q;
  assign inj_on_o        = (step_o == STEP_INJ) || (step_o == STEP_DTC) || (step_o == STEP_TRACK);
  assign locked_o        = locked_q;
  assign fault_o         = fault_q;
  assign amp_fail_o      = amp_fail_q;
  assign tries_o         = tries_q;
  assign mon_busy_o      = (state_q == S_MON_WIN);
  assign mon_valid_o     = mon_valid_q;
  assign monitor_o       = monitor_q;
  assign search_count_o  = srch_cnt_q;
  assign flag_set_o      = flag_set_q;

endmodule
