// ditmo_ctrl -- all of Ditmo's logic, on clk_lg (62.5 MHz, the reference / 4).
//
// The sequencer (ditmo_seq) runs the calibration from reset: amplitude calibration of the tail
// code, coarse search on the divided-clock count, PLL acquire of the split fine code, injection
// at the code nearer F* with a count check, DTC search, and tracking on skipped pulses (one
// reference pulse a skip request), then watches lock, the fine rails and sat_ok. The register port sets the mode and the reruns, starts a self-test and reads
// codes, counts and flags. Decisions and windows enter through synchronisers, the divided clock's
// /4 Johnson phase through the counter's own, and every output comes straight from a flop.
module ditmo_ctrl
  import ditmo_pkg::*;
#(
  parameter int unsigned AMP_OFF_WAIT   = T_AMP_OFF_WAIT,
  parameter int unsigned AMP_START_WAIT = T_AMP_START_WAIT,
  parameter int unsigned AMP_STEP_WAIT  = T_AMP_STEP_WAIT,
  parameter int unsigned SAT_LOW_CYCLES = T_SAT_LOW,
  parameter int unsigned SEARCH_SETTLE  = T_SEARCH_SETTLE,
  parameter int unsigned SEARCH_WIN     = T_SEARCH_WIN,
  parameter int unsigned SEARCH_TOL     = N_SEARCH_TOL,
  parameter int unsigned TRIES          = N_TRIES,
  parameter int unsigned DEAD_CYCLES    = T_DEAD,
  parameter int unsigned ACQ_A          = T_ACQ_A,
  parameter int unsigned ACQ_A_AVG      = T_ACQ_A_AVG,
  parameter int unsigned ACQ_PA         = N_ACQ_PA,
  parameter int unsigned ACQ_B          = T_ACQ_B,
  parameter int unsigned ACQ_PB         = N_ACQ_PB,
  parameter int unsigned ACQ_IB_SH      = N_ACQ_IB_SH,
  parameter int unsigned ACQ_AVG        = T_ACQ_AVG,
  parameter int unsigned ACQ_RAIL       = N_ACQ_RAIL,
  parameter int unsigned ACQ_CNT_TOL    = N_ACQ_CNT_TOL,
  parameter int unsigned INJ_PULL       = T_INJ_PULL,
  parameter int unsigned INJ_SETTLE     = T_INJ_SETTLE,
  parameter int unsigned INJ_WIN        = T_INJ_WIN,
  parameter int unsigned INJ_TOL        = N_INJ_TOL,
  parameter int unsigned INJ_WINDOWS    = N_INJ_WINDOWS,
  parameter int unsigned DTC_SETTLE     = T_DTC_SETTLE,
  parameter int unsigned DTC_DEC        = N_DTC_DEC,
  parameter int unsigned DTC_F_COARSE   = N_DTC_F_COARSE,
  parameter int unsigned SKIP_N         = T_SKIP_N,
  parameter int unsigned SKIP_LAT       = T_SKIP_LAT,
  parameter int unsigned TRK_WIN        = N_TRK_WIN,
  parameter int unsigned TRK_TH_D       = N_TRK_TH_D,
  parameter int unsigned TRK_TH_O       = N_TRK_TH_O,
  parameter int unsigned TRK_CARRY      = N_TRK_CARRY,
  parameter int unsigned TRK_REV        = N_TRK_REV,
  parameter int unsigned TRK_REV_WAIT   = N_TRK_REV_WAIT,
  parameter int unsigned LOCK_CYCLES    = T_LOCK,
  parameter int unsigned LOCK_TRIES     = N_LOCK_TRIES,
  parameter int unsigned LOL_CYCLES     = T_LOL,
  parameter int unsigned RAIL_CYCLES    = T_RAIL,
  parameter int unsigned MON_BASE       = T_MON_BASE
) (
  input  logic                clk_i,       // clk_lg
  input  logic                rst_ni,      // asynchronous, active low
  input  logic                bb_late_i,   // main decision, 1 = divided edge late
  input  logic                win_early_i, // divided edge beyond the early window
  input  logic                win_late_i,  // divided edge beyond the late window
  input  logic [1:0]          dq_i,        // {q1, q0} of the divided clock's /4; asynchronous
  input  logic                sat_ok_i,    // cores keep their margin; asynchronous
  input  logic                reg_we_i,
  input  logic [REG_AW-1:0]   reg_addr_i,
  input  logic [REG_DW-1:0]   reg_wdata_i,
  output logic [REG_DW-1:0]   reg_rdata_o, // the addressed register, one cycle after the address
  output logic [COARSE_W-1:0] coarse_o,
  output logic [FINE_W-1:0]   fine_a_o,
  output logic [FINE_W-1:0]   fine_b_o,
  output logic [TAIL_W-1:0]   tail_o,
  output logic                mode_hi_o,
  output logic                inj_en_o,
  output logic                skip_o,      // drop one reference pulse (rises once a request)
  output logic [DTC_C_W-1:0]  dtc_c_o,
  output logic [DTC_F_W-1:0]  dtc_f_o,
  output logic                vco_en_o,
  output logic                bias_en_o,
  output logic                locked_o,
  output logic                fault_o,
  output logic [FL_W-1:0]     flags_o
);

  if (AMP_OFF_WAIT < 2) begin : g_check
    $error("ditmo_ctrl: AMP_OFF_WAIT >= 2, so that the mode moves with vco_en low on both sides");
  end

  // ---- synchronisers ----
  logic bb_late_s, win_early_s, win_late_s;
  ditmo_sync #(.W(3)) u_sync_det (
    .clk_i, .rst_ni, .d_i({bb_late_i, win_early_i, win_late_i}),
    .q_o({bb_late_s, win_early_s, win_late_s})
  );

  // ---- registers ----
  logic [REG_DW-1:0] ctrl_q;
  logic [FL_W-1:0]   flags_q;
  logic              restart_q, selftest_q;
  logic [FL_W-1:0]   flag_set;
  logic              mode_write;

  assign mode_write = reg_we_i && reg_addr_i == ADDR_CTRL
                      && reg_wdata_i[CTRL_MODE_HI] != ctrl_q[CTRL_MODE_HI];

  always_ff @(posedge clk_i or negedge rst_ni) begin : regs
    if (!rst_ni) begin
      ctrl_q     <= CTRL_RESET;
      flags_q    <= '0;
      restart_q  <= 1'b0;
      selftest_q <= 1'b0;
    end else begin
      restart_q  <= mode_write
                    || (reg_we_i && reg_addr_i == ADDR_CMD && reg_wdata_i[CMD_RESTART]);
      selftest_q <= reg_we_i && reg_addr_i == ADDR_CMD && reg_wdata_i[CMD_SELFTEST];
      if (reg_we_i && reg_addr_i == ADDR_CTRL) ctrl_q <= reg_wdata_i & CTRL_MASK;
      if (reg_we_i && reg_addr_i == ADDR_FLAGS) flags_q <= (flags_q & ~reg_wdata_i[FL_W-1:0]) | flag_set;
      else                                      flags_q <= flags_q | flag_set;
    end
  end

  // ---- amplitude calibration ----
  logic amp_start, amp_done, amp_fail, sat_event;
  logic [TAIL_W-1:0] tail;
  logic vco_en;

  ditmo_ampcal #(
    .TAIL_W(TAIL_W), .BACKOFF_W(2), .OFF_WAIT(AMP_OFF_WAIT), .START_WAIT(AMP_START_WAIT),
    .STEP_WAIT(AMP_STEP_WAIT), .SAT_LOW_CYCLES(SAT_LOW_CYCLES)
  ) u_ampcal (
    .clk_i, .rst_ni, .start_i(amp_start), .sat_ok_i,
    .backoff_i(ctrl_q[CTRL_BACKOFF_LO +: 2]), .hold_rerun_i(1'b0), .sat_flag_clr_i(1'b1),
    .tail_o(tail), .vco_en_o(vco_en), .done_o(amp_done), .fail_o(amp_fail), .sat_flag_o(sat_event)
  );

  // ---- counter ----
  logic             cnt_start, cnt_done, dead, dead_en, cnt_busy;
  logic [15:0]      cnt_len;
  logic [CNT_W-1:0] count;

  ditmo_count #(.G_W(4), .CNT_W(CNT_W), .LEN_W(16), .DEAD_CYCLES(DEAD_CYCLES)) u_count (
    .clk_i, .rst_ni, .dq_i, .win_start_i(cnt_start), .win_len_i(cnt_len), .dead_en_i(dead_en),
    .win_busy_o(cnt_busy), .win_done_o(cnt_done), .count_o(count), .dead_o(dead)
  );

  // ---- acquire ----
  logic                       acq_start, acq_avg, acq_done, acq_busy;
  logic [SPLIT_W-1:0]         acq_code;
  logic [SPLIT_W+FS_FRAC-1:0] fstar;

  ditmo_acq #(
    .SPLIT_W(SPLIT_W), .SPLIT_MAX(SPLIT_MAX), .MID(SPLIT_MID), .FS_FRAC(FS_FRAC),
    .T_A(ACQ_A), .A_AVG(ACQ_A_AVG), .PA(ACQ_PA), .T_B(ACQ_B), .PB(ACQ_PB), .IB_SH(ACQ_IB_SH),
    .AVG(ACQ_AVG)
  ) u_acq (
    .clk_i, .rst_ni, .start_i(acq_start), .bb_late_i(bb_late_s), .code_o(acq_code),
    .busy_o(acq_busy), .avg_o(acq_avg), .done_o(acq_done), .fstar_o(fstar)
  );

  // ---- DTC search ----
  logic               dtc_preset, dtc_start, dtc_done, dtc_busy;
  logic [DTC_C_W-1:0] srch_dtc_c;
  logic [DTC_F_W-1:0] srch_dtc_f;

  ditmo_dtc_search #(
    .C_W(DTC_C_W), .F_W(DTC_F_W), .C_PRESET(DTC_C_PRESET), .F_PRESET(DTC_F_PRESET),
    .F_COARSE(DTC_F_COARSE), .SETTLE(DTC_SETTLE), .DEC(DTC_DEC)
  ) u_dtc (
    .clk_i, .rst_ni, .preset_i(dtc_preset), .start_i(dtc_start), .bb_late_i(bb_late_s),
    .dtc_c_o(srch_dtc_c), .dtc_f_o(srch_dtc_f), .busy_o(dtc_busy), .done_o(dtc_done)
  );

  // ---- tracking ----
  logic               trk_en, trk_load, skip, tag_skip, tag_other, trk_nudge_up, trk_nudge_dn;
  logic [SPLIT_W-1:0] trk_code_init, trk_code;
  logic [DTC_C_W-1:0] trk_dtc_c;
  logic [DTC_F_W-1:0] trk_dtc_f;

  ditmo_track_skip #(
    .SPLIT_W(SPLIT_W), .SPLIT_MAX(SPLIT_MAX), .DTC_C_W(DTC_C_W), .DTC_F_W(DTC_F_W),
    .SKIP_N(SKIP_N), .SKIP_LAT(SKIP_LAT), .WIN(TRK_WIN), .TH_D(TRK_TH_D), .TH_O(TRK_TH_O),
    .CARRY(TRK_CARRY), .REV(TRK_REV), .REV_WAIT(TRK_REV_WAIT)
  ) u_track (
    .clk_i, .rst_ni, .en_i(trk_en), .load_i(trk_load), .code_init_i(trk_code_init),
    .dtc_c_init_i(srch_dtc_c), .dtc_f_init_i(srch_dtc_f), .bb_late_i(bb_late_s),
    .nudge_up_i(trk_nudge_up), .nudge_dn_i(trk_nudge_dn),
    .skip_o(skip), .code_o(trk_code), .dtc_c_o(trk_dtc_c), .dtc_f_o(trk_dtc_f),
    .tag_skip_o(tag_skip), .tag_other_o(tag_other)
  );

  // ---- sequencer ----
  logic [2:0]          step;
  logic [COARSE_W-1:0] coarse;
  logic                inj_on, locked, fault, amp_fail_st, mon_busy, mon_valid;
  logic [1:0]          tries;
  logic [CNT_W-1:0]    monitor, search_count;
  logic [SPLIT_W-1:0]  inj_code;

  ditmo_seq #(
    .SEARCH_SETTLE(SEARCH_SETTLE), .SEARCH_WIN(SEARCH_WIN), .SEARCH_TOL(SEARCH_TOL),
    .TRIES(TRIES), .ACQ_RAIL(ACQ_RAIL), .ACQ_AVG(ACQ_AVG), .ACQ_CNT_TOL(ACQ_CNT_TOL),
    .INJ_PULL(INJ_PULL), .INJ_SETTLE(INJ_SETTLE), .INJ_WIN(INJ_WIN),
    .INJ_TOL(INJ_TOL), .INJ_WINDOWS(INJ_WINDOWS), .LOCK_CYCLES(LOCK_CYCLES),
    .LOCK_TRIES(LOCK_TRIES),
    .LOL_CYCLES(LOL_CYCLES), .RAIL_CYCLES(RAIL_CYCLES), .MON_BASE(MON_BASE)
  ) u_seq (
    .clk_i, .rst_ni,
    .restart_i(restart_q), .selftest_i(selftest_q), .mon_k_i(ctrl_q[CTRL_MON_K_LO +: 2]),
    .rerun_lol_i(ctrl_q[CTRL_RERUN_LOL]), .rerun_rail_i(ctrl_q[CTRL_RERUN_RAIL]),
    .rerun_sat_i(ctrl_q[CTRL_RERUN_SAT]),
    .amp_start_o(amp_start), .amp_done_i(amp_done), .amp_fail_i(amp_fail), .sat_event_i(sat_event),
    .cnt_start_o(cnt_start), .cnt_len_o(cnt_len), .dead_en_o(dead_en), .cnt_done_i(cnt_done),
    .count_i(count), .dead_i(dead),
    .acq_start_o(acq_start), .acq_avg_i(acq_avg), .acq_done_i(acq_done), .fstar_i(fstar),
    .dtc_preset_o(dtc_preset), .dtc_start_o(dtc_start), .dtc_done_i(dtc_done),
    .trk_en_o(trk_en), .trk_load_o(trk_load), .trk_code_init_o(trk_code_init),
    .trk_code_i(trk_code), .trk_nudge_up_o(trk_nudge_up), .trk_nudge_dn_o(trk_nudge_dn),
    .win_early_i(win_early_s), .win_late_i(win_late_s),
    .step_o(step), .coarse_o(coarse), .code_o(inj_code), .inj_on_o(inj_on), .locked_o(locked),
    .fault_o(fault), .amp_fail_o(amp_fail_st), .tries_o(tries), .mon_busy_o(mon_busy),
    .mon_valid_o(mon_valid), .monitor_o(monitor), .search_count_o(search_count),
    .flag_set_o(flag_set)
  );

  // ---- outputs, each from a flop ----
  logic [SPLIT_W-1:0]  split_d;
  logic [SPLIT_W-1:0]  split_q;
  logic [COARSE_W-1:0] coarse_q;
  logic [FINE_W-1:0]   fine_a_q, fine_b_q;
  logic [TAIL_W-1:0]   tail_q;
  logic                mode_hi_q, inj_en_q, skip_q, vco_en_q, bias_en_q;
  logic [DTC_C_W-1:0]  dtc_c_q;
  logic [DTC_F_W-1:0]  dtc_f_q;
  logic [REG_DW-1:0]   rdata_q, rdata_d;

  always_comb begin
    case (step)
      STEP_ACQ:                  split_d = acq_code;
      STEP_INJ, STEP_DTC:        split_d = inj_code;
      STEP_TRACK, STEP_MONITOR:  split_d = trk_code;
      default:                   split_d = SPLIT_W'(SPLIT_MID);
    endcase
  end

  always_comb begin
    rdata_d = '0;
    case (reg_addr_i)
      ADDR_CTRL:    rdata_d = ctrl_q;
      ADDR_STATUS: begin
        rdata_d[ST_STEP_LO +: 3]  = step;
        rdata_d[ST_LOCKED]        = locked;
        rdata_d[ST_FAULT]         = fault;
        rdata_d[ST_MON_BUSY]      = mon_busy;
        rdata_d[ST_MON_VALID]     = mon_valid;
        rdata_d[ST_TRIES_LO +: 2] = tries;
        rdata_d[ST_MODE_HI]       = mode_hi_q;
        rdata_d[ST_AMP_FAIL]      = amp_fail_st;
      end
      ADDR_FLAGS:   rdata_d[FL_W-1:0] = flags_q;
      ADDR_CODES:   rdata_d = {1'b0, split_q, 3'b000, coarse_q};
      ADDR_DTC:     rdata_d = {2'b00, dtc_f_q, 3'b000, dtc_c_q};
      ADDR_TAIL:    rdata_d[TAIL_W-1:0] = tail_q;
      ADDR_FSTAR:   rdata_d[SPLIT_W+FS_FRAC-1:0] = fstar;
      ADDR_COUNT:   rdata_d = count;
      ADDR_MONITOR: rdata_d = monitor;
      ADDR_TARGET:  rdata_d = search_count;
      default:      rdata_d = '0;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin : outs
    if (!rst_ni) begin
      split_q   <= SPLIT_W'(SPLIT_MID);
      coarse_q  <= COARSE_W'(1) << (COARSE_W - 1);
      fine_a_q  <= FINE_W'((SPLIT_MID + 1) / 2);
      fine_b_q  <= FINE_W'(SPLIT_MID / 2);
      tail_q    <= '1;
      mode_hi_q <= CTRL_RESET[CTRL_MODE_HI];
      inj_en_q  <= 1'b0;
      skip_q    <= 1'b0;
      vco_en_q  <= 1'b0;
      bias_en_q <= 1'b0;
      dtc_c_q   <= DTC_C_W'(DTC_C_PRESET);
      dtc_f_q   <= DTC_F_W'(DTC_F_PRESET);
      rdata_q   <= '0;
    end else begin
      split_q   <= split_d;
      coarse_q  <= coarse;
      fine_a_q  <= FINE_W'((split_d + 1'b1) >> 1);
      fine_b_q  <= FINE_W'(split_d >> 1);
      tail_q    <= tail;
      if (!vco_en && !vco_en_q) mode_hi_q <= ctrl_q[CTRL_MODE_HI];  // only with the core off
      inj_en_q  <= inj_on;
      skip_q    <= (step == STEP_TRACK) && skip;
      vco_en_q  <= vco_en;
      bias_en_q <= 1'b1;
      dtc_c_q   <= (step == STEP_TRACK || step == STEP_MONITOR) ? trk_dtc_c : srch_dtc_c;
      dtc_f_q   <= (step == STEP_TRACK || step == STEP_MONITOR) ? trk_dtc_f : srch_dtc_f;
      rdata_q   <= rdata_d;
    end
  end

  assign coarse_o    = coarse_q;
  assign fine_a_o    = fine_a_q;
  assign fine_b_o    = fine_b_q;
  assign tail_o      = tail_q;
  assign mode_hi_o   = mode_hi_q;
  assign inj_en_o    = inj_en_q;
  assign skip_o      = skip_q;
  assign dtc_c_o     = dtc_c_q;
  assign dtc_f_o     = dtc_f_q;
  assign vco_en_o    = vco_en_q;
  assign bias_en_o   = bias_en_q;
  assign reg_rdata_o = rdata_q;
  assign locked_o    = locked;
  assign fault_o     = fault;
  assign flags_o     = flags_q;

endmodule
