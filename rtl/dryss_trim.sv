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

  localparam int LANES = 4;      // TRIM codes tried per cycle, a divisor of the 20 codes
  localparam int DELTA_MAX = 1023;
  localparam int WIDTH = 18;     // products and errors, 31 x 7 x 1023 fits

  typedef enum logic [1:0] {
    P_IDLE   = 2'd0,
    P_LIMITS = 2'd1,
    P_CHECK  = 2'd2,
    P_ISSUE  = 2'd3
  } phase_t;

  phase_t phase;

  // INPUTS HELD AT START
  logic signed [12:0] delta_held;
  logic [15:0]        target;
  logic [2:0]         cap;
  logic [9:0]         delta_value;
  logic [15:0]        start_target;
  logic [2:0]         start_cap;

  assign delta_value  = delta_held[9:0];
  assign start_target = trim_target(n);
  assign start_cap    = trim_m_cap(n);

  // RANGE CHECK
  logic        delta_bad;
  logic [14:0] low_limit;   // 23 x delta
  logic [18:0] high_limit;  // 63 x cap x delta
  logic        range_fail;

  assign range_fail = delta_bad
                   || {1'b0, target, 1'b0} < 18'(low_limit)
                   || {2'b0, target, 1'b0} > high_limit;

  // CODE ISSUE
  // Codes go out in the Python order, M outer and TRIM inner, LANES adjacent TRIM codes a cycle.
  logic [2:0]       m_index;
  logic [4:0]       trim_base;
  logic [12:0]      m_delta;       // m_index x delta
  logic [13:0]      row_step;      // TRIM_CODE_MIN x delta
  logic [WIDTH-1:0] row_product;   // TRIM_CODE_MIN x m_index x delta
  logic [WIDTH-1:0] base_product;  // trim_base x m_index x delta
  logic             row_end;
  logic             issue_last;

  assign row_end    = trim_base == 5'(TRIM_CODE_MAX - LANES + 1);
  assign issue_last = row_end && m_index == cap;

  // PIPELINE
  // Products, errors and the compare take a cycle each, so no carry chain feeds another within a cycle.
  logic [WIDTH-1:0] product [LANES];
  logic [2:0]       product_m;
  logic [4:0]       product_trim;
  logic             product_valid;
  logic             product_last;

  logic [WIDTH-1:0] error [LANES];
  logic [2:0]       error_m;
  logic [4:0]       error_trim;
  logic             error_valid;
  logic             error_last;

  logic [WIDTH-1:0] best_error;
  logic [2:0]       best_m;
  logic [4:0]       best_trim;

  // COMPARE
  // Each lane is compared at once with every other lane and with the best so far. A lane beats an earlier lane only
  // when strictly less and a later lane when no greater, so at most one lane wins and the first code found keeps a
  // tie, as in Python.
  logic [LANES-1:0] wins;
  logic [WIDTH-1:0] pick_error;
  logic [4:0]       pick_trim;
  logic             pick_better;

  for (genvar lane = 0; lane < LANES; lane++) begin : pick
    logic [LANES-1:0] beats;
    for (genvar other = 0; other < LANES; other++) begin : against
      if (other < lane)
        assign beats[other] = error[lane] < error[other];
      else if (other > lane)
        assign beats[other] = error[lane] <= error[other];
      else
        assign beats[other] = error[lane] < best_error;
    end
    assign wins[lane] = &beats;
  end

  always_comb begin
    pick_better = error_valid && |wins;
    pick_error  = best_error;
    pick_trim   = best_trim;
    for (int lane = 0; lane < LANES; lane++) begin
      if (wins[lane]) begin
        pick_error = error[lane];
        pick_trim  = error_trim + 5'(lane);
      end
    end
  end

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase         <= P_IDLE;
      done          <= 1'b0;
      fail          <= 1'b0;
      m             <= TRIM_DEFAULT_M;
      trim          <= TRIM_DEFAULT_TRIM;
      delta_held    <= '0;
      target        <= '0;
      cap           <= '0;
      delta_bad     <= 1'b0;
      low_limit     <= '0;
      high_limit    <= '0;
      m_index       <= '0;
      trim_base     <= '0;
      m_delta       <= '0;
      row_step      <= '0;
      row_product   <= '0;
      base_product  <= '0;
      product_m     <= '0;
      product_trim  <= '0;
      product_valid <= 1'b0;
      product_last  <= 1'b0;
      error_m       <= '0;
      error_trim    <= '0;
      error_valid   <= 1'b0;
      error_last    <= 1'b0;
      best_error    <= '1;
      best_m        <= '0;
      best_trim     <= '0;
      for (int lane = 0; lane < LANES; lane++) begin
        product[lane] <= '0;
        error[lane]   <= '0;
      end
    end else begin
      done          <= 1'b0;
      product_valid <= 1'b0;
      product_last  <= 1'b0;

      // Range check and code issue
      case (phase)
        P_LIMITS: begin
          delta_bad  <= (delta_held <= 0) || (delta_held > DELTA_MAX) || (cap == 3'd0);
          low_limit  <= 15'(23 * delta_value);
          high_limit <= 19'(63 * cap * delta_value);
          row_step   <= 14'(TRIM_CODE_MIN * delta_value);
          phase      <= P_CHECK;
        end

        P_CHECK: begin
          if (range_fail) begin
            done  <= 1'b1;
            fail  <= 1'b1;
            m     <= TRIM_DEFAULT_M;
            trim  <= TRIM_DEFAULT_TRIM;
            phase <= P_IDLE;
          end else begin
            fail         <= 1'b0;
            m_index      <= 3'd1;
            trim_base    <= TRIM_CODE_MIN;
            m_delta      <= 13'(delta_value);
            row_product  <= WIDTH'(row_step);
            base_product <= WIDTH'(row_step);
            best_error   <= '1;
            phase        <= P_ISSUE;
          end
        end

        P_ISSUE: begin
          product_valid <= 1'b1;
          product_last  <= issue_last;
          product_m     <= m_index;
          product_trim  <= trim_base;
          for (int lane = 0; lane < LANES; lane++)
            product[lane] <= base_product + WIDTH'(lane) * WIDTH'(m_delta);
          if (issue_last) begin
            phase <= P_IDLE;
          end else if (row_end) begin
            m_index      <= m_index + 3'd1;
            trim_base    <= TRIM_CODE_MIN;
            m_delta      <= m_delta + 13'(delta_value);
            row_product  <= row_product + WIDTH'(row_step);
            base_product <= row_product + WIDTH'(row_step);
          end else begin
            trim_base    <= trim_base + 5'(LANES);
            base_product <= base_product + WIDTH'(LANES) * WIDTH'(m_delta);
          end
        end

        default: ;
      endcase

      // Errors
      error_valid <= product_valid;
      error_last  <= product_last;
      error_m     <= product_m;
      error_trim  <= product_trim;
      for (int lane = 0; lane < LANES; lane++)
        error[lane] <= (product[lane] > WIDTH'(target)) ? product[lane] - WIDTH'(target)
                                                        : WIDTH'(target) - product[lane];

      // Best so far
      if (pick_better) begin
        best_error <= pick_error;
        best_m     <= error_m;
        best_trim  <= pick_trim;
      end
      if (error_valid && error_last) begin
        done <= 1'b1;
        m    <= pick_better ? error_m : best_m;
        trim <= pick_trim;
      end

      // A start during a search abandons it and begins again.
      if (start) begin
        delta_held    <= delta;
        target        <= start_target;
        cap           <= start_cap;
        phase         <= P_LIMITS;
        product_valid <= 1'b0;
        error_valid   <= 1'b0;
        done          <= 1'b0;
      end
    end
  end

endmodule
