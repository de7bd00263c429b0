// ditmo_dtc_search -- binary search of the detector's DTC on the main decision, on clk_lg.
//
// preset_i loads the mid codes. A search then finds dtc_c most significant bit first with dtc_f at
// F_COARSE, then dtc_f with dtc_c held: each trial code is out for SETTLE cycles, then DEC decisions
// are counted, and the bit stays when more than half are late (the divided edge after the
// detector's zero: the zero needs more delay). The codes end where the decisions balance.
module ditmo_dtc_search #(
  parameter int unsigned C_W      = 5,
  parameter int unsigned F_W      = 6,
  parameter int unsigned C_PRESET = 16,
  parameter int unsigned F_PRESET = 32,
  parameter int unsigned F_COARSE = 16,
  parameter int unsigned SETTLE   = 4,
  parameter int unsigned DEC      = 16
) (
  input  logic           clk_i,
  input  logic           rst_ni,
  input  logic           preset_i,  // load C_PRESET / F_PRESET, stop a search
  input  logic           start_i,   // start a search
  input  logic           bb_late_i, // synchronised main decision
  output logic [C_W-1:0] dtc_c_o,
  output logic [F_W-1:0] dtc_f_o,
  output logic           busy_o,
  output logic           done_o     // one cycle at the end
);

  localparam int unsigned BW  = $clog2(F_W > C_W ? F_W : C_W);
  localparam int unsigned TW  = $clog2(SETTLE + DEC + 1);
  localparam int unsigned NW  = $clog2(DEC + 1);

  typedef enum logic [1:0] {D_IDLE, D_COARSE, D_FINE} state_e;

  state_e         state_q;
  logic [BW-1:0]  bit_q;
  logic [TW-1:0]  t_q;
  logic [NW-1:0]  late_q;
  logic [C_W-1:0] c_q;
  logic [F_W-1:0] f_q;
  logic           done_q;

  logic [NW-1:0]  late_next;
  logic           keep;
  logic           last;

  always_comb begin
    late_next = late_q + NW'(bb_late_i);
    keep      = (2 * int'(late_next)) > int'(DEC);
    last      = (t_q == TW'(SETTLE + DEC - 1));
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= D_IDLE;
      bit_q   <= '0;
      t_q     <= '0;
      late_q  <= '0;
      c_q     <= C_W'(C_PRESET);
      f_q     <= F_W'(F_PRESET);
      done_q  <= 1'b0;
    end else begin
      done_q <= 1'b0;
      if (preset_i) begin
        state_q <= D_IDLE;
        c_q     <= C_W'(C_PRESET);
        f_q     <= F_W'(F_PRESET);
      end else if (start_i) begin
        state_q <= D_COARSE;
        bit_q   <= BW'(C_W - 1);
        t_q     <= '0;
        late_q  <= '0;
        c_q     <= C_W'(1) << (C_W - 1);
        f_q     <= F_W'(F_COARSE);
      end else if (state_q != D_IDLE) begin
        t_q <= last ? '0 : t_q + 1'b1;
        if (t_q >= TW'(SETTLE)) late_q <= late_next;
        if (last) begin
          late_q <= '0;
          if (state_q == D_COARSE) begin
            if (!keep) c_q[bit_q] <= 1'b0;
            if (bit_q != '0) begin
              bit_q            <= bit_q - 1'b1;
              c_q[bit_q - 1'b1] <= 1'b1;
            end else begin
              state_q <= D_FINE;
              bit_q   <= BW'(F_W - 1);
              f_q     <= F_W'(1) << (F_W - 1);
            end
          end else begin
            if (!keep) f_q[bit_q] <= 1'b0;
            if (bit_q != '0) begin
              bit_q            <= bit_q - 1'b1;
              f_q[bit_q - 1'b1] <= 1'b1;
            end else begin
              state_q <= D_IDLE;
              done_q  <= 1'b1;
            end
          end
        end
      end
    end
  end

  assign dtc_c_o = c_q;
  assign dtc_f_o = f_q;
  assign busy_o  = (state_q != D_IDLE);
  assign done_o  = done_q;

endmodule
