// Gain trim rule: the M and TRIM whose product with the trim's count difference lies nearest the target at N.
module dryss_trim (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic [4:0]         n,
  input  logic signed [12:0] delta,  // count at preset b less count at preset a
  output logic               done,   // one cycle, with m, trim and fail valid from then on
  output logic               fail,
  output logic [2:0]         m,
  output logic [4:0]         trim
);

  `include "trim_table.svh"

  localparam int LANES = 4;  // TRIM codes tried per cycle
  localparam int DELTA_MAX = 1023;

  logic        running;
  logic [9:0]  delta_held;
  logic [15:0] target;
  logic [2:0]  cap;
  logic [2:0]  m_index;
  logic [4:0]  trim_base;
  logic [19:0] m_delta;    // m_index x delta
  logic [19:0] base_product;  // trim_base x m_index x delta
  logic [19:0] best_error;
  logic [2:0]  best_m;
  logic [4:0]  best_trim;

  // RANGE CHECK
  logic [15:0] start_target;
  logic [2:0]  start_cap;
  logic [9:0]  start_delta;
  logic        start_fail;

  assign start_target = trim_target(n);
  assign start_cap    = trim_m_cap(n);
  assign start_delta  = delta[9:0];

  always_comb begin
    start_fail = 1'b0;
    if (delta <= 0 || delta > DELTA_MAX || start_cap == 3'd0)
      start_fail = 1'b1;
    else if ({start_target, 1'b0} < 20'(23 * start_delta))
      start_fail = 1'b1;
    else if ({4'd0, start_target, 1'b0} > 21'(63 * start_cap * start_delta))
      start_fail = 1'b1;
  end

  // LANES OF ONE CYCLE
  logic [19:0] lane_error [LANES];
  logic [19:0] step_error;
  logic [4:0]  step_trim;
  logic        step_better;

  always_comb begin
    step_error  = best_error;
    step_trim   = best_trim;
    step_better = 1'b0;
    for (int lane = 0; lane < LANES; lane++) begin
      logic [19:0] product;
      product = base_product + 20'(lane) * m_delta;
      lane_error[lane] = (product > {4'd0, target}) ? product - {4'd0, target} : {4'd0, target} - product;
      // Strictly less keeps the first code found on a tie.
      if (lane_error[lane] < step_error) begin
        step_error  = lane_error[lane];
        step_trim   = trim_base + 5'(lane);
        step_better = 1'b1;
      end
    end
  end

  // SEARCH
  logic last_step;

  assign last_step = (trim_base == 5'(TRIM_CODE_MAX - LANES + 1)) && (m_index == cap);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running      <= 1'b0;
      done         <= 1'b0;
      fail         <= 1'b0;
      m            <= TRIM_DEFAULT_M;
      trim         <= TRIM_DEFAULT_TRIM;
      delta_held   <= '0;
      target       <= '0;
      cap          <= '0;
      m_index      <= '0;
      trim_base    <= '0;
      m_delta      <= '0;
      base_product <= '0;
      best_error   <= '1;
      best_m       <= '0;
      best_trim    <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        if (start_fail) begin
          done    <= 1'b1;
          fail    <= 1'b1;
          m       <= TRIM_DEFAULT_M;
          trim    <= TRIM_DEFAULT_TRIM;
          running <= 1'b0;
        end else begin
          running      <= 1'b1;
          fail         <= 1'b0;
          delta_held   <= start_delta;
          target       <= start_target;
          cap          <= start_cap;
          m_index      <= 3'd1;
          trim_base    <= TRIM_CODE_MIN;
          m_delta      <= {10'd0, start_delta};
          base_product <= 20'(TRIM_CODE_MIN) * {10'd0, start_delta};
          best_error   <= '1;
        end
      end else if (running) begin
        if (step_better) begin
          best_error <= step_error;
          best_m     <= m_index;
          best_trim  <= step_trim;
        end
        if (last_step) begin
          running <= 1'b0;
          done    <= 1'b1;
          m       <= step_better ? m_index : best_m;
          trim    <= step_better ? step_trim : best_trim;
        end else if (trim_base == 5'(TRIM_CODE_MAX - LANES + 1)) begin
          m_index      <= m_index + 3'd1;
          trim_base    <= TRIM_CODE_MIN;
          m_delta      <= m_delta + {10'd0, delta_held};
          base_product <= 20'(TRIM_CODE_MIN) * (m_delta + {10'd0, delta_held});
        end else begin
          trim_base    <= trim_base + 5'(LANES);
          base_product <= base_product + 20'(LANES) * m_delta;
        end
      end
    end
  end

endmodule
