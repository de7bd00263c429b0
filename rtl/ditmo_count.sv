// ditmo_count -- divided-clock counter with windows and a dead-oscillator watch, on clk_lg.
//
// We count the divided clock in its own domain: a Gray counter clocked by q1 (the divided clock
// / 4) and its copy taken on q1's fall cross into clk_lg through two-flop synchronisers with the
// Johnson phase dq = {q1, q0}, which tells which of the two was still, so position x = 4 count +
// phase, in divided cycles, is consistent at every sample. x is differenced every cycle (no
// aliasing below 2^(G_W+2) divided cycles a cycle) and summed over a window, so a window's count
// holds the phase at both ends and one count is one divided cycle. While dead_en_i is high, x
// standing still for DEAD_CYCLES cycles raises dead_o.
module ditmo_count #(
  parameter int unsigned G_W         = 4,    // Gray counter bits (>= 4)
  parameter int unsigned CNT_W       = 16,   // window count bits
  parameter int unsigned LEN_W       = 16,   // window length bits, clk_lg cycles
  parameter int unsigned DEAD_CYCLES = 2
) (
  input  logic             clk_i,       // clk_lg
  input  logic             rst_ni,      // asynchronous, active low
  input  logic [1:0]       dq_i,        // {q1, q0} of the divided clock's Johnson /4; asynchronous
  input  logic             win_start_i, // starts a window of win_len_i cycles
  input  logic [LEN_W-1:0] win_len_i,   // >= 1
  input  logic             dead_en_i,   // watch for a dead oscillator
  output logic             win_busy_o,
  output logic             win_done_o,  // one cycle at a window's end; count_o holds its count
  output logic [CNT_W-1:0] count_o,     // divided cycles in the last window (saturating)
  output logic             dead_o       // x stood still for DEAD_CYCLES cycles (while enabled)
);

  localparam int unsigned X_W   = G_W + 2;
  localparam int unsigned DW    = (DEAD_CYCLES > 1) ? $clog2(DEAD_CYCLES + 1) : 1;

  if (G_W < 4 || DEAD_CYCLES < 1) begin : g_check
    $error("ditmo_count: G_W >= 4 and DEAD_CYCLES >= 1");
  end

  // ---- q1 domain: Gray counter on the rise, its copy on the fall ----
  logic            q1;
  logic [G_W-1:0]  bin_q, gray_q, gray_fall_q;
  logic [G_W-1:0]  bin_next;

  assign q1       = dq_i[1];
  assign bin_next = bin_q + 1'b1;

  always_ff @(posedge q1 or negedge rst_ni) begin : gray_rise
    if (!rst_ni) begin
      bin_q  <= '0;
      gray_q <= '0;
    end else begin
      bin_q  <= bin_next;
      gray_q <= bin_next ^ (bin_next >> 1);
    end
  end

  always_ff @(negedge q1 or negedge rst_ni) begin : gray_fall
    if (!rst_ni) gray_fall_q <= '0;
    else         gray_fall_q <= gray_q;
  end

  // ---- into clk_lg ----
  logic [G_W-1:0] gray_s, gray_fall_s;
  logic [1:0]     dq_s;

  ditmo_sync #(.W(G_W)) u_sync_rise (.clk_i, .rst_ni, .d_i(gray_q),      .q_o(gray_s));
  ditmo_sync #(.W(G_W)) u_sync_fall (.clk_i, .rst_ni, .d_i(gray_fall_q), .q_o(gray_fall_s));
  ditmo_sync #(.W(2))   u_sync_dq   (.clk_i, .rst_ni, .d_i(dq_i),        .q_o(dq_s));

  function automatic logic [G_W-1:0] gray2bin(input logic [G_W-1:0] g);
    logic [G_W-1:0] b;
    b[G_W-1] = g[G_W-1];
    for (int i = G_W - 2; i >= 0; i--) b[i] = b[i+1] ^ g[i];
    return b;
  endfunction

  // Johnson phase p: {q1,q0} 00, 01, 11, 10 = 0, 1, 2, 3; q1 rises at 1 -> 2, falls at 3 -> 0.
  // At p = 1, 2 the falling copy is still: x = 4 copy + p + 2. At p = 3, 0 the counter is still:
  // x = 4 count + (p + 2) mod 4.
  logic [1:0]     p, p_a;           // p_a = (p + 2) mod 4
  logic [X_W-1:0] x, x_q;
  logic [X_W-1:0] delta;

  always_comb begin
    case (dq_s)
      2'b00:   p = 2'd0;
      2'b01:   p = 2'd1;
      2'b11:   p = 2'd2;
      default: p = 2'd3;
    endcase
    p_a = p + 2'd2;
    if (p == 2'd1 || p == 2'd2) x = {gray2bin(gray_fall_s), 2'b00} + X_W'(p) + X_W'(2);
    else                        x = {gray2bin(gray_s), 2'b00} + X_W'(p_a);
    delta = x - x_q;
  end

  // ---- windows and the dead watch ----
  logic [LEN_W-1:0] left_q;
  logic [CNT_W-1:0] acc_q, count_q;
  logic             busy_q, done_q;
  logic [DW-1:0]    still_q;
  logic             dead_q;
  logic [CNT_W:0]   acc_sum;

  assign acc_sum = {1'b0, acc_q} + (CNT_W+1)'(delta);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      x_q     <= '0;
      left_q  <= '0;
      acc_q   <= '0;
      count_q <= '0;
      busy_q  <= 1'b0;
      done_q  <= 1'b0;
      still_q <= '0;
      dead_q  <= 1'b0;
    end else begin
      x_q    <= x;
      done_q <= 1'b0;
      if (win_start_i) begin
        busy_q <= 1'b1;
        left_q <= win_len_i;
        acc_q  <= '0;
      end else if (busy_q) begin
        acc_q  <= acc_sum[CNT_W] ? '1 : acc_sum[CNT_W-1:0];
        left_q <= left_q - 1'b1;
        if (left_q == LEN_W'(1)) begin
          busy_q  <= 1'b0;
          done_q  <= 1'b1;
          count_q <= acc_sum[CNT_W] ? '1 : acc_sum[CNT_W-1:0];
        end
      end
      if (!dead_en_i || delta != '0) begin
        still_q <= '0;
        dead_q  <= 1'b0;
      end else if (still_q != DW'(DEAD_CYCLES)) begin
        still_q <= still_q + 1'b1;
        dead_q  <= (still_q == DW'(DEAD_CYCLES - 1));
      end
    end
  end

  assign win_busy_o = busy_q;
  assign win_done_o = done_q;
  assign count_o    = count_q;
  assign dead_o     = dead_q;

endmodule
