// ditmo_pkg -- register map and timing defaults of ditmo_ctrl.
//
// The register port is 16 bits wide with a 4-bit word address. Every timing default is in clk_lg
// cycles (62.5 MHz, four reference cycles) unless its name says otherwise; ditmo_ctrl takes them as
// parameters, so a transistor bench can build the same logic with short values.
package ditmo_pkg;

  // ---- register port ----
  localparam int unsigned REG_AW = 4;
  localparam int unsigned REG_DW = 16;

  // ---- addresses ----
  localparam logic [REG_AW-1:0] ADDR_CTRL    = 4'h0;  // rw  settings
  localparam logic [REG_AW-1:0] ADDR_CMD     = 4'h1;  // w   commands (write 1), reads 0
  localparam logic [REG_AW-1:0] ADDR_STATUS  = 4'h2;  // r   step, lock, fault, tries
  localparam logic [REG_AW-1:0] ADDR_FLAGS   = 4'h3;  // r, write 1 to clear: sticky flags
  localparam logic [REG_AW-1:0] ADDR_CODES   = 4'h4;  // r   coarse, split fine code
  localparam logic [REG_AW-1:0] ADDR_DTC     = 4'h5;  // r   DTC codes
  localparam logic [REG_AW-1:0] ADDR_TAIL    = 4'h6;  // r   tail code
  localparam logic [REG_AW-1:0] ADDR_FSTAR   = 4'h7;  // r   acquired fine code F*, 7.4 fixed point
  localparam logic [REG_AW-1:0] ADDR_COUNT   = 4'h8;  // r   last window's count, divided cycles
  localparam logic [REG_AW-1:0] ADDR_MONITOR = 4'h9;  // r   self-test count, divided cycles
  localparam logic [REG_AW-1:0] ADDR_TARGET  = 4'hA;  // r   count of the last search window's code

  // ---- CTRL fields ----
  localparam int unsigned CTRL_MODE_HI    = 0;       // 1: 6.0 GHz (x24), 0: 4.0 GHz (x16)
  localparam int unsigned CTRL_RERUN_LOL  = 1;       // loss of lock reruns from step 1
  localparam int unsigned CTRL_RERUN_RAIL = 2;       // fine at a rail reruns from step 0
  localparam int unsigned CTRL_RERUN_SAT  = 3;       // sat_ok low reruns from step 0
  localparam int unsigned CTRL_BACKOFF_LO = 4;       // [5:4] tail codes backed off (amplitude)
  localparam int unsigned CTRL_MON_K_LO   = 6;       // [7:6] self-test window 2^k x 1024 ref cycles
  localparam logic [REG_DW-1:0] CTRL_RESET = 16'h00A3; // mode hi, rerun on loss of lock, back-off 2,
                                                      // k = 2 (4096 reference cycles)
  localparam logic [REG_DW-1:0] CTRL_MASK  = 16'h00FF;

  // ---- CMD fields ----
  localparam int unsigned CMD_RESTART  = 0;          // run the sequence from step 0
  localparam int unsigned CMD_SELFTEST = 1;          // self-test, taken when locked

  // ---- STATUS fields ----
  localparam int unsigned ST_STEP_LO   = 0;          // [2:0] step: 0..5, 6 self-test, 7 fault
  localparam int unsigned ST_LOCKED    = 3;
  localparam int unsigned ST_FAULT     = 4;          // three tries failed
  localparam int unsigned ST_MON_BUSY  = 5;
  localparam int unsigned ST_MON_VALID = 6;          // MONITOR holds a reading
  localparam int unsigned ST_TRIES_LO  = 7;          // [8:7] failed tries since the last lock
  localparam int unsigned ST_MODE_HI   = 9;          // mode driven to the core
  localparam int unsigned ST_AMP_FAIL  = 10;         // no tail code passed

  // ---- FLAGS fields (sticky, write 1 to clear) ----
  localparam int unsigned FL_LOL  = 0;               // a window sampler out for LOL_CYCLES
  localparam int unsigned FL_RAIL = 1;               // fine at a rail for RAIL_CYCLES
  localparam int unsigned FL_SAT  = 2;               // sat_ok low for SAT_LOW_CYCLES
  localparam int unsigned FL_DEAD = 3;               // the count stopped: dead oscillator
  localparam int unsigned FL_MISS = 4;               // a search ended off target
  localparam int unsigned FL_W    = 5;

  // ---- steps ----
  localparam logic [2:0] STEP_AMP     = 3'd0;
  localparam logic [2:0] STEP_SEARCH  = 3'd1;
  localparam logic [2:0] STEP_ACQ     = 3'd2;
  localparam logic [2:0] STEP_INJ     = 3'd3;
  localparam logic [2:0] STEP_DTC     = 3'd4;
  localparam logic [2:0] STEP_TRACK   = 3'd5;
  localparam logic [2:0] STEP_MONITOR = 3'd6;
  localparam logic [2:0] STEP_FAULT   = 3'd7;

  // ---- codes ----
  localparam int unsigned COARSE_W   = 5;
  localparam int unsigned FINE_W     = 6;
  localparam int unsigned SPLIT_W    = 7;
  localparam int unsigned SPLIT_MAX  = 126;          // both fine banks full
  localparam int unsigned SPLIT_MID  = 63;           // fine 32 + 31
  localparam int unsigned TAIL_W     = 4;
  localparam int unsigned DTC_C_W    = 5;
  localparam int unsigned DTC_F_W    = 6;
  localparam int unsigned DTC_C_PRESET = 16;
  localparam int unsigned DTC_F_PRESET = 32;
  localparam int unsigned FS_FRAC    = 4;            // fraction bits of F*
  localparam int unsigned CNT_W      = 16;           // window counts

  // ---- timing defaults, clk_lg cycles ----
  localparam int unsigned T_AMP_OFF_WAIT   = 2;      // amplitude calibration (its own defaults)
  localparam int unsigned T_AMP_START_WAIT = 32;
  localparam int unsigned T_AMP_STEP_WAIT  = 7;
  localparam int unsigned T_SAT_LOW        = 16;
  localparam int unsigned T_SEARCH_SETTLE  = 8;      // after a coarse code change
  localparam int unsigned T_SEARCH_WIN     = 256;    // 1024 reference cycles
  localparam int unsigned N_SEARCH_TOL     = 8;      // counts a search window: 2 coarse steps
  localparam int unsigned N_TRIES          = 3;
  localparam int unsigned T_DEAD           = 2;      // cycles without a count: dead oscillator
  localparam int unsigned T_ACQ_A          = 128;    // acquire: proportional phase
  localparam int unsigned T_ACQ_A_AVG      = 64;     //   its last cycles, averaged
  localparam int unsigned N_ACQ_PA         = 63;     //   its gain, split codes
  localparam int unsigned T_ACQ_B          = 192;    // acquire: proportional + integral
  localparam int unsigned N_ACQ_PB         = 12;
  localparam int unsigned N_ACQ_IB_SH      = 3;      //   integral step 2^-3 a decision
  localparam int unsigned T_ACQ_AVG        = 128;    // F*: mean code over these cycles
  localparam int unsigned N_ACQ_RAIL       = 4;      // F* this close to a rail moves coarse
  localparam int unsigned N_ACQ_CNT_TOL     = 1;      // counts off target in the averaging: slip
  localparam int unsigned T_INJ_PULL       = 128;    // injection on to the first count: 512 ref
  localparam int unsigned T_INJ_SETTLE     = 16;     // a code step to the next count window
  localparam int unsigned T_INJ_WIN        = 64;     // 256 reference cycles
  localparam int unsigned N_INJ_TOL        = 0;
  localparam int unsigned N_INJ_WINDOWS    = 16;     // windows before step 3 gives up
  localparam int unsigned T_DTC_SETTLE     = 4;
  localparam int unsigned N_DTC_DEC        = 16;     // decisions a DTC bit
  localparam int unsigned N_DTC_F_COARSE   = 16;     // dtc_f while dtc_c is searched
  localparam int unsigned T_SKIP_N         = 8;      // one skip request in 8 cycles
  localparam int unsigned T_SKIP_LAT       = 3;      // skip to its synchronised decision
  localparam int unsigned N_TRK_WIN        = 16;     // after/other pairs a window: 512 ref
  localparam int unsigned N_TRK_TH_D       = 4;      // dead zone of the pairs' difference
  localparam int unsigned N_TRK_TH_O       = 0;      // dead zone of a period's dtc_f votes
  localparam int unsigned N_TRK_CARRY      = 32;     // dtc_f codes a dtc_c carry
  localparam int unsigned N_TRK_REV        = 8;      // dtc codes the edge moves to undo a step
  localparam int unsigned N_TRK_REV_WAIT   = 2;      // windows after a step to its dtc mark
  localparam int unsigned T_LOCK           = 64;     // cycles with both windows in: 256 ref
  localparam int unsigned N_LOCK_TRIES     = 16;     // failed pull-ins before a try fails
  localparam int unsigned T_LOL            = 2;      // out-of-window cycles to loss of lock
  localparam int unsigned T_RAIL           = 16;
  localparam int unsigned T_MON_BASE       = 256;    // self-test window unit: 1024 ref cycles

endpackage
