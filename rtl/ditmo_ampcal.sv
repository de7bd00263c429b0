// ditmo_ampcal -- amplitude calibration of the VCO's tail code, on clk_lg (62.5 MHz).
//
// We start the VCO at the full tail code, where its start-up gain is highest, and then find by a
// successive approximation, most significant bit first, the largest code at which the cores'
// saturation detector still reports margin (sat_ok high); a larger code gives more current and a
// larger swing. We hold that code less a back-off set by a register, floored at 0, so that the
// injection pulse's kick to the swing at lock stays inside the bound; if no code passes, code 0
// included, fail_o is set and the code stays 0. In hold the code does not move, and a fall of sat_ok that lasts
// SAT_LOW_CYCLES cycles sets a sticky flag and, if hold_rerun_i is set, reruns the calibration.
module ditmo_ampcal #(
  parameter int unsigned TAIL_W         = 4,   // tail code bits
  parameter int unsigned BACKOFF_W      = 2,   // back-off register bits: 0 .. 3 codes
  parameter int unsigned OFF_WAIT       = 2,   // cycles with vco_en low before the start: the
                                               // tanks' ring (2Q / w < 1 ns) and the tail die
  parameter int unsigned START_WAIT     = 32,  // cycles at full code before the first step: 512 ns
  parameter int unsigned STEP_WAIT      = 7,   // cycles from a code change to sat_ok's sample: 112 ns
  parameter int unsigned SAT_LOW_CYCLES = 16   // consecutive low cycles of sat_ok that set the flag
) (
  input  logic                 clk_i,          // clk_lg
  input  logic                 rst_ni,         // asynchronous, active low
  input  logic                 start_i,        // a rising edge starts or restarts a calibration
  input  logic                 sat_ok_i,       // both cores keep their margin; asynchronous
  input  logic [BACKOFF_W-1:0] backoff_i,      // codes to step down from the largest passing one
  input  logic                 hold_rerun_i,   // 1: a flagged fall of sat_ok in hold reruns it all
  input  logic                 sat_flag_clr_i, // clears sat_flag_o (a set in the same cycle wins)
  output logic [TAIL_W-1:0]    tail_o,         // tail code to the VCO core
  output logic                 vco_en_o,       // VCO enable
  output logic                 done_o,         // calibration over, code held
  output logic                 fail_o,         // no code passed, code 0 included (with done_o)
  output logic                 sat_flag_o      // sticky: sat_ok fell for SAT_LOW_CYCLES after done
);

  localparam int unsigned SYNC_STAGES = 2;
  localparam int unsigned STEP_LEN    = STEP_WAIT + SYNC_STAGES;
  localparam int unsigned WAIT_MAX    = (START_WAIT > STEP_LEN)
                                        ? ((START_WAIT > OFF_WAIT) ? START_WAIT : OFF_WAIT)
                                        : ((STEP_LEN > OFF_WAIT) ? STEP_LEN : OFF_WAIT);
  localparam int unsigned WAIT_W      = (WAIT_MAX > 1) ? $clog2(WAIT_MAX) : 1;
  localparam int unsigned BIT_W       = (TAIL_W > 1) ? $clog2(TAIL_W) : 1;
  localparam int unsigned LOW_W       = (SAT_LOW_CYCLES > 1) ? $clog2(SAT_LOW_CYCLES) : 1;

  localparam logic [WAIT_W-1:0] OffLast   = WAIT_W'(OFF_WAIT - 1);
  localparam logic [WAIT_W-1:0] StartLast = WAIT_W'(START_WAIT - 1);
  localparam logic [WAIT_W-1:0] StepLast  = WAIT_W'(STEP_LEN - 1);
  localparam logic [LOW_W-1:0]  LowLast   = LOW_W'(SAT_LOW_CYCLES - 1);
  localparam logic [BIT_W-1:0]  BitMsb    = BIT_W'(TAIL_W - 1);
  localparam logic [TAIL_W-1:0] TailFull  = '1;

  if (OFF_WAIT < 1 || START_WAIT < 1 || STEP_WAIT < 1 || SAT_LOW_CYCLES < 1) begin : g_check
    $error("ditmo_ampcal: OFF_WAIT, START_WAIT, STEP_WAIT and SAT_LOW_CYCLES must be >= 1");
  end

  // Sequence: start_i is registered before any logic reads it, so a rise that moves with a clock
  // edge is still taken whole; from the next edge on, vco_en is low and the tail all ones for
  // OFF_WAIT cycles, then vco_en is high for START_WAIT cycles, then come TAIL_W steps. In a step
  // the trial code (the bits kept so far and the bit under test) goes out on tail_o, sat_ok is
  // taken at the pin STEP_WAIT cycles later, and the decision follows two cycles after that
  // through the synchroniser: a step lasts STEP_WAIT + 2 cycles. If no trial passes, code 0 gets a
  // step of its own. The final code then settles for one step's time before done_o rises and the
  // watch on sat_ok begins. Every output comes straight from a flop.
  //
  // Timing at the defaults and 62.5 MHz: 16 ns to take start, 32 ns off, 512 ns at full code,
  // 4 steps of 144 ns (112 ns for the swing and the detector to settle), 144 ns of settling: done
  // 1.28 us after start, 1.42 us when only code 0 passes; a fail is known at 1.28 us. start_i,
  // backoff_i, hold_rerun_i and sat_flag_clr_i are synchronous to clk_i; sat_ok_i is not.
  typedef enum logic [2:0] {
    S_IDLE,    // after reset: VCO off, full code
    S_OFF,     // VCO off, full code, OFF_WAIT cycles
    S_START,   // VCO on at full code, START_WAIT cycles
    S_STEP,    // a trial code out; decide after STEP_LEN cycles
    S_ZERO,    // code 0 out when no trial passed; decide after STEP_LEN cycles
    S_SETTLE,  // final code out, STEP_LEN cycles before done
    S_DONE,    // code held, sat_ok watched
    S_FAIL     // no code passed: code 0 held
  } state_e;

  state_e              state_q, state_d;
  logic [WAIT_W-1:0]   wait_q, wait_d;
  logic [BIT_W-1:0]    bit_q, bit_d;       // bit under test
  logic [TAIL_W-1:0]   kept_q, kept_d;     // bits kept so far
  logic [TAIL_W-1:0]   tail_q, tail_d;
  logic [LOW_W-1:0]    low_q, low_d;       // consecutive low cycles of sat_ok, in S_DONE
  logic                vco_en_q, vco_en_d;
  logic                done_q, done_d;
  logic                fail_q, fail_d;
  logic                flag_q, flag_d;
  logic                start_q;      // start_i, registered: no logic reads the input itself
  logic                start_prev_q; // start_q a cycle before

  // sat_ok synchroniser: two flops, reset to "no margin"
  logic sat_ok_meta_q, sat_ok_sync_q;
  always_ff @(posedge clk_i or negedge rst_ni) begin : sat_ok_sync
    if (!rst_ni) begin
      sat_ok_meta_q <= 1'b0;
      sat_ok_sync_q <= 1'b0;
    end else begin
      sat_ok_meta_q <= sat_ok_i;
      sat_ok_sync_q <= sat_ok_meta_q;
    end
  end

  logic                start_rise;
  logic                wait_over;
  logic [TAIL_W-1:0]   kept_next;    // bits kept after this step's decision
  logic [TAIL_W-1:0]   backed_off;   // kept_next less the back-off, floored at 0

  always_comb begin
    start_rise = start_q && !start_prev_q;
    wait_over  = (state_q == S_OFF   && wait_q == OffLast)
              || (state_q == S_START && wait_q == StartLast)
              || ((state_q == S_STEP || state_q == S_ZERO || state_q == S_SETTLE)
                  && wait_q == StepLast);
    kept_next  = sat_ok_sync_q ? tail_q : kept_q;
    backed_off = (kept_next > TAIL_W'(backoff_i)) ? kept_next - TAIL_W'(backoff_i) : '0;

    state_d = state_q;
    wait_d  = wait_over ? '0 : wait_q + 1'b1;
    bit_d   = bit_q;
    kept_d  = kept_q;
    tail_d  = tail_q;
    low_d   = '0;
    done_d  = done_q;
    fail_d  = fail_q;
    flag_d  = flag_q && !sat_flag_clr_i;

    case (state_q)
      S_IDLE: begin
        wait_d = '0;
      end
      S_OFF: begin
        if (wait_over) state_d = S_START;
      end
      S_START: begin
        if (wait_over) begin
          state_d = S_STEP;
          bit_d   = BitMsb;
          kept_d  = '0;
          tail_d  = TAIL_W'(1) << BitMsb;
        end
      end
      S_STEP: begin
        if (wait_over) begin
          kept_d = kept_next;
          if (bit_q != '0) begin
            bit_d  = bit_q - 1'b1;
            tail_d = kept_next | (TAIL_W'(1) << (bit_q - 1'b1));
          end else if (kept_next == '0) begin
            state_d = S_ZERO;
            tail_d  = '0;
          end else begin
            state_d = S_SETTLE;
            tail_d  = backed_off;
          end
        end
      end
      S_ZERO: begin
        if (wait_over) begin
          if (sat_ok_sync_q) begin
            state_d = S_SETTLE;
          end else begin
            state_d = S_FAIL;
            done_d  = 1'b1;
            fail_d  = 1'b1;
          end
        end
      end
      S_SETTLE: begin
        if (wait_over) begin
          state_d = S_DONE;
          done_d  = 1'b1;
        end
      end
      S_DONE: begin
        wait_d = '0;
        if (!sat_ok_sync_q) begin
          low_d = (low_q == LowLast) ? low_q : low_q + 1'b1;
          if (low_q == LowLast) begin
            flag_d = 1'b1;
            if (hold_rerun_i) begin
              state_d = S_OFF;
              tail_d  = TailFull;
              done_d  = 1'b0;
              low_d   = '0;
            end
          end
        end
      end
      S_FAIL: begin
        wait_d = '0;
      end
      default: begin
        state_d = S_IDLE;
        tail_d  = TailFull;
        done_d  = 1'b0;
        fail_d  = 1'b0;
      end
    endcase

    if (start_rise) begin
      state_d = S_OFF;
      wait_d  = '0;
      tail_d  = TailFull;
      done_d  = 1'b0;
      fail_d  = 1'b0;
      low_d   = '0;
    end

    vco_en_d = !(state_d == S_IDLE || state_d == S_OFF);
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q      <= S_IDLE;
      wait_q       <= '0;
      bit_q        <= '0;
      kept_q       <= '0;
      tail_q       <= TailFull;
      low_q        <= '0;
      vco_en_q     <= 1'b0;
      done_q       <= 1'b0;
      fail_q       <= 1'b0;
      flag_q       <= 1'b0;
      start_q      <= 1'b0;
      start_prev_q <= 1'b0;
    end else begin
      state_q      <= state_d;
      wait_q       <= wait_d;
      bit_q        <= bit_d;
      kept_q       <= kept_d;
      tail_q       <= tail_d;
      low_q        <= low_d;
      vco_en_q     <= vco_en_d;
      done_q       <= done_d;
      fail_q       <= fail_d;
      flag_q       <= flag_d;
      start_q      <= start_i;
      start_prev_q <= start_q;
    end
  end

  assign tail_o     = tail_q;
  assign vco_en_o   = vco_en_q;
  assign done_o     = done_q;
  assign fail_o     = fail_q;
  assign sat_flag_o = flag_q;

endmodule
