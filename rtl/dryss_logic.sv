// Dryss control logic: start-up, band search, gain trim, helper handover, lock watch and registers, clocked by REF.
module dryss_logic (
  input  logic        REF,
  input  logic        RST_N,
  input  logic        DIV,
  input  logic        INWIN,
  output logic [3:0]  BAND,
  output logic [4:0]  N,
  output logic [2:0]  M,
  output logic [4:0]  TRIM,
  output logic        EN_BIAS,
  output logic        EN_SSCP,
  output logic        EN_HELPER,
  output logic        EN_DCC,
  output logic        BYPASS,     // ring bias filter bypass
  output logic        RST,        // divider reset
  output logic        PRESET,
  output logic [1:0]  PSEL,
  input  logic [2:0]  REG_ADDR,
  input  logic [15:0] REG_WDATA,
  input  logic        REG_WE,
  output logic [15:0] REG_RDATA
);

  `include "trim_table.svh"

  // TIMING
  localparam int BIAS_CYCLES      = 64;
  localparam int SEARCH_SETTLE    = 8;
  localparam int SEARCH_COUNT     = 64;
  localparam int TRIM_SETTLE      = 16;
  localparam int TRIM_COUNT       = 256;
  localparam int MID_SETTLE       = 16;
  localparam int ACQUIRE_TIMEOUT  = 400;
  localparam int HANDOVER_CYCLES  = 32;
  localparam int WATCH_COUNT      = 64;
  localparam int LOSS_LIMIT       = 2;   // counts off the watch target
  localparam int FIT_LIMIT        = 9;   // counts off 64 at mid, 14%, half the least band span
  localparam int FAR_LOW          = 32;  // mid counts beyond these, a factor of two, lie outside any band's window
  localparam int FAR_HIGH         = 128;
  localparam int COUNT_WIDTH      = 12;
  localparam int COUNT_DELAY      = 1;   // decoded count's register

  // REGISTER ADDRESSES
  localparam logic [2:0] ADDR_CTRL   = 3'd0;
  localparam logic [2:0] ADDR_DIVN   = 3'd1;
  localparam logic [2:0] ADDR_PULSE  = 3'd2;
  localparam logic [2:0] ADDR_BAND   = 3'd3;
  localparam logic [2:0] ADDR_TRIM   = 3'd4;
  localparam logic [2:0] ADDR_STATUS = 3'd5;
  localparam logic [2:0] ADDR_COUNT  = 3'd6;
  localparam logic [2:0] ADDR_LOSSES = 3'd7;

  // PRESET SELECTS
  localparam logic [1:0] PRESET_MID = 2'b00;
  localparam logic [1:0] PRESET_A   = 2'b01;
  localparam logic [1:0] PRESET_B   = 2'b10;

  typedef enum logic [3:0] {
    S_IDLE       = 4'd0,
    S_BIAS       = 4'd1,
    S_SEARCH     = 4'd2,
    S_TRIM_A     = 4'd3,
    S_TRIM_B     = 4'd4,
    S_TRIM_RULE  = 4'd5,
    S_RETRY      = 4'd6,
    S_MID        = 4'd7,
    S_ACQUIRE    = 4'd8,
    S_HANDOVER   = 4'd9,
    S_LOCKED     = 4'd10,
    S_NO_BAND    = 4'd11
  } state_t;

  state_t state;

  // DIVIDED COUNT INTO THE REFERENCE DOMAIN
  logic [COUNT_WIDTH-1:0] div_gray;
  logic [COUNT_WIDTH-1:0] div_gray_sync;
  logic [COUNT_WIDTH-1:0] div_decoded;
  logic [COUNT_WIDTH-1:0] div_count;
  logic                   inwin_sync;

  dryss_div_counter #(.WIDTH(COUNT_WIDTH)) div_counter (
    .div   (DIV),
    .rst_n (RST_N),
    .gray  (div_gray)
  );

  dryss_sync #(.WIDTH(COUNT_WIDTH)) div_sync (
    .clk   (REF),
    .rst_n (RST_N),
    .d     (div_gray),
    .q     (div_gray_sync)
  );

  dryss_sync #(.WIDTH(1)) inwin_sync_flops (
    .clk   (REF),
    .rst_n (RST_N),
    .d     (INWIN),
    .q     (inwin_sync)
  );

  for (genvar bit_index = 0; bit_index < COUNT_WIDTH; bit_index++) begin : gray_to_binary
    assign div_decoded[bit_index] = ^(div_gray_sync >> bit_index);
  end

  // The decoded count has a register of its own, so no path runs from the synchroniser through the decode into a
  // count's decision within one cycle.
  always_ff @(posedge REF or negedge RST_N) begin
    if (!RST_N)
      div_count <= '0;
    else
      div_count <= div_decoded;
  end

  // REGISTERS
  logic       enable;
  logic       manual;
  logic [4:0] n_value;
  logic [2:0] m_manual;
  logic [3:0] band_manual;
  logic [4:0] trim_manual;
  logic       bad_n;
  logic [7:0] losses;
  logic       loss_event;

  logic write_ctrl, write_divn, write_pulse, n_valid;
  logic restart, to_manual;

  assign write_ctrl  = REG_WE && REG_ADDR == ADDR_CTRL;
  assign write_divn  = REG_WE && REG_ADDR == ADDR_DIVN;
  assign write_pulse = REG_WE && REG_ADDR == ADDR_PULSE;
  assign n_valid     = REG_WDATA >= 16'd12 && REG_WDATA <= 16'd24;

  // A write of N or M, a restart bit, enable rising or manual falling starts the sequence again.
  assign restart = (write_divn && n_valid) || write_pulse
                || (write_ctrl && REG_WDATA[2])
                || (write_ctrl && REG_WDATA[0] && !enable)
                || (write_ctrl && !REG_WDATA[1] && manual);
  assign to_manual = write_ctrl && REG_WDATA[1] && !manual && REG_WDATA[0];

  always_ff @(posedge REF or negedge RST_N) begin
    if (!RST_N) begin
      enable      <= 1'b1;
      manual      <= 1'b0;
      n_value     <= 5'd24;
      m_manual    <= 3'd4;
      band_manual <= 4'd0;
      trim_manual <= 5'd16;
      bad_n       <= 1'b0;
      losses      <= '0;
    end else begin
      if (write_ctrl) begin
        enable <= REG_WDATA[0];
        manual <= REG_WDATA[1];
      end
      if (write_divn) begin
        bad_n <= !n_valid;
        if (n_valid)
          n_value <= REG_WDATA[4:0];
      end
      if (write_pulse)
        m_manual <= REG_WDATA[2:0];
      if (REG_WE && REG_ADDR == ADDR_BAND)
        band_manual <= REG_WDATA[3:0];
      if (REG_WE && REG_ADDR == ADDR_TRIM)
        trim_manual <= REG_WDATA[4:0];
      if (REG_WE && REG_ADDR == ADDR_LOSSES)
        losses <= '0;
      else if (loss_event && losses != 8'hff)
        losses <= losses + 8'd1;
    end
  end

  // GAIN TRIM RULE
  logic [COUNT_WIDTH-1:0] count_a;
  logic [COUNT_WIDTH-1:0] count_b;
  logic                   rule_start;
  logic                   rule_done;
  logic                   rule_fail;
  logic [2:0]             rule_m;
  logic [4:0]             rule_trim;
  logic signed [12:0]     trim_delta;

  assign trim_delta = $signed({1'b0, count_b}) - $signed({1'b0, count_a});

  dryss_trim trim_rule (
    .clk   (REF),
    .rst_n (RST_N),
    .start (rule_start),
    .n     (n_value),
    .delta (trim_delta),
    .done  (rule_done),
    .fail  (rule_fail),
    .m     (rule_m),
    .trim  (rule_trim)
  );

  // SEQUENCER
  logic [8:0]             timer;
  logic [8:0]             acquire_timer;
  logic [5:0]             inwin_run;
  logic [COUNT_WIDTH-1:0] snapshot;
  logic [COUNT_WIDTH-1:0] count_now;
  logic [COUNT_WIDTH-1:0] last_count;

  logic [3:0]             band_found;   // search result so far
  logic [3:0]             search_bit;   // one-hot trial bit, zero on the neighbour's count
  logic [3:0]             search_code;  // band under count
  logic                   kept;         // last trial kept its bit
  logic [COUNT_WIDTH-1:0] kept_count;   // count of the last trial
  logic [3:0]             band_auto;
  logic [2:0]             m_auto;
  logic [4:0]             trim_auto;
  logic                   retried;
  logic                   no_band;
  logic                   far_band;     // search result more than FIT_LIMIT off, the trim's window edges decide
  logic                   trim_fail;
  logic                   timed_out;
  logic                   clock_run;    // the loop has acquired since the last start, EN_DCC stays high

  // A count's window opens and closes COUNT_DELAY cycles after the settling, so it covers the same DIV edges as a count
  // taken straight from the decode would.
  assign count_now = div_count - snapshot;

  function automatic logic [COUNT_WIDTH-1:0] distance(input logic [COUNT_WIDTH-1:0] count,
                                                      input logic [COUNT_WIDTH-1:0] target);
    return (count > target) ? count - target : target - count;
  endfunction

  // BAND RETRY TEST
  // The window's edges are extrapolated from the counts at presets a, mid and b (0.15, 0.5 and 0.85 across the window)
  // both on the straight line through a and b and on the parabola through all three, and the wider of the two is
  // taken at each edge. A band flattens towards the window's top, so the line alone sets its bottom too high, while
  // the 64-cycle mid count makes the parabola's edges four times coarser than the line's. The band is stepped or given
  // up only when neither fit reaches the target, and a fit that reaches falsely costs an acquire time-out. At 98
  // times scale the line gives 98 a - 21 delta and 98 b + 21 delta, and the parabola adds 51 (a + b - 8 m) to both,
  // where m is the mid count. A band whose mid count the search did not take is judged on the line alone.
  logic [3:0]             pair_band;    // the search's last two counts are of this band and the next slower one
  logic [COUNT_WIDTH-1:0] pair_fast_count;
  logic [COUNT_WIDTH-1:0] pair_slow_count;
  logic [COUNT_WIDTH-1:0] mid_count;
  logic                   mid_known;
  logic signed [23:0]     wide_a;
  logic signed [23:0]     wide_b;
  logic signed [23:0]     wide_delta;
  logic signed [23:0]     sag;          // twice the chord's height over the mid count, a + b - 8 m
  logic signed [23:0]     line_low;     // edges on the line and the parabola's departure from it, at 98 times scale
  logic signed [23:0]     line_high;
  logic signed [23:0]     bend;
  logic signed [23:0]     edge_low;
  logic signed [23:0]     edge_high;
  logic                   too_fast;     // the window's bottom lies above the target
  logic                   too_slow;     // the window's top lies below the target
  localparam logic signed [23:0] TARGET_X98 = 24'sd98 * 24'sd256;

  always_comb begin
    mid_known = 1'b1;
    mid_count = pair_fast_count;
    if (band_auto == pair_band + 4'd1)
      mid_count = pair_slow_count;
    else if (band_auto != pair_band)
      mid_known = 1'b0;
  end

  // The sums are registered to keep their adders off the sequencer's paths. Their inputs hold through the four or
  // more cycles of TRIM_RULE, so RETRY reads settled edges. The constant products are written as shifts.
  assign wide_a     = $signed({12'd0, count_a});
  assign wide_b     = $signed({12'd0, count_b});
  assign wide_delta = 24'(trim_delta);
  assign sag        = wide_a + wide_b - $signed({9'd0, mid_count, 3'd0});

  always_ff @(posedge REF or negedge RST_N) begin
    if (!RST_N) begin
      line_low  <= '0;
      line_high <= '0;
      bend      <= '0;
    end else begin
      line_low  <= (wide_a <<< 6) + (wide_a <<< 5) + (wide_a <<< 1)
                 - ((wide_delta <<< 4) + (wide_delta <<< 2) + wide_delta);
      line_high <= (wide_b <<< 6) + (wide_b <<< 5) + (wide_b <<< 1)
                 + ((wide_delta <<< 4) + (wide_delta <<< 2) + wide_delta);
      bend      <= mid_known ? (sag <<< 5) + (sag <<< 4) + (sag <<< 1) + sag : '0;
    end
  end

  assign edge_low  = bend < 0 ? line_low + bend : line_low;
  assign edge_high = bend > 0 ? line_high + bend : line_high;
  assign too_fast  = edge_low > TARGET_X98;
  assign too_slow  = edge_high < TARGET_X98;

  // Search decisions on the count that ends this cycle.
  logic                   search_done;
  logic                   trial_kept;
  logic [3:0]             found_next;
  logic [3:0]             chosen;
  logic [COUNT_WIDTH-1:0] chosen_count;

  always_comb begin
    trial_kept   = count_now >= COUNT_WIDTH'(SEARCH_COUNT);
    found_next   = trial_kept ? (band_found | search_bit) : band_found;
    chosen       = band_found;
    chosen_count = kept_count;
    search_done  = 1'b0;
    if (search_bit == 4'b0001 && trial_kept && found_next == 4'd15) begin
      chosen       = 4'd15;
      chosen_count = count_now;
      search_done  = 1'b1;
    end else if (search_bit == 4'b0000) begin
      search_done = 1'b1;
      // The neighbour one band slower wins only when strictly closer.
      if (kept) begin
        chosen       = band_found;
        chosen_count = kept_count;
        if (distance(count_now, COUNT_WIDTH'(SEARCH_COUNT)) < distance(kept_count, COUNT_WIDTH'(SEARCH_COUNT))) begin
          chosen       = band_found + 4'd1;
          chosen_count = count_now;
        end
      end else begin
        chosen       = band_found;
        chosen_count = count_now;
        if (distance(kept_count, COUNT_WIDTH'(SEARCH_COUNT)) < distance(count_now, COUNT_WIDTH'(SEARCH_COUNT))) begin
          chosen       = band_found + 4'd1;
          chosen_count = kept_count;
        end
      end
    end
  end

  always_ff @(posedge REF or negedge RST_N) begin
    if (!RST_N) begin
      state         <= S_BIAS;
      timer         <= '0;
      acquire_timer <= '0;
      inwin_run     <= '0;
      snapshot      <= '0;
      last_count    <= '0;
      band_found    <= '0;
      search_bit    <= 4'b1000;
      search_code   <= 4'd8;
      kept          <= 1'b0;
      kept_count    <= '0;
      pair_band       <= '0;
      pair_fast_count <= '0;
      pair_slow_count <= '0;
      band_auto     <= 4'd8;
      m_auto        <= TRIM_DEFAULT_M;
      trim_auto     <= TRIM_DEFAULT_TRIM;
      count_a       <= '0;
      count_b       <= '0;
      rule_start    <= 1'b0;
      retried       <= 1'b0;
      no_band       <= 1'b0;
      far_band      <= 1'b0;
      trim_fail     <= 1'b0;
      timed_out     <= 1'b0;
      clock_run     <= 1'b0;
      loss_event    <= 1'b0;
    end else begin
      timer      <= timer + 9'd1;
      rule_start <= 1'b0;
      loss_event <= 1'b0;

      // A start by register stops the dcc as reset does. The acquire time-out's own search keeps it running.
      if (write_ctrl && !REG_WDATA[0]) begin
        state     <= S_IDLE;
        clock_run <= 1'b0;
      end else if (to_manual) begin
        // Manual mode passes the bias state too, so the ring bias's filter is precharged before the watch counts.
        state     <= S_BIAS;
        timer     <= '0;
        clock_run <= 1'b0;
      end else if (restart && (enable || write_ctrl)) begin
        state     <= S_BIAS;
        timer     <= '0;
        timed_out <= 1'b0;
        clock_run <= 1'b0;
      end else begin
        case (state)
          S_IDLE: begin
            timer <= '0;
          end

          S_BIAS: begin
            if (timer == 9'(BIAS_CYCLES - 1)) begin
              timer <= '0;
              if (manual) begin
                state     <= S_LOCKED;
                snapshot  <= div_count;
                clock_run <= 1'b1;
              end else begin
                state       <= S_SEARCH;
                band_found  <= '0;
                search_bit  <= 4'b1000;
                search_code <= 4'd8;
                retried     <= 1'b0;
                no_band     <= 1'b0;
                far_band    <= 1'b0;
                trim_fail   <= 1'b0;
              end
            end
          end

          S_SEARCH: begin
            if (timer == 9'(SEARCH_SETTLE + COUNT_DELAY))
              snapshot <= div_count;
            if (timer == 9'(SEARCH_SETTLE + COUNT_DELAY + SEARCH_COUNT)) begin
              timer      <= '0;
              last_count <= count_now;
              if (search_done) begin
                band_auto       <= chosen;
                pair_band       <= band_found;
                pair_fast_count <= kept ? kept_count : count_now;
                pair_slow_count <= kept ? count_now : kept_count;
                // A band wider than the least span may still reach a target beyond FIT_LIMIT, so only a gross miss
                // stops here and the trim's window edges judge the rest.
                if (chosen_count <= COUNT_WIDTH'(FAR_LOW) || chosen_count >= COUNT_WIDTH'(FAR_HIGH)) begin
                  no_band <= 1'b1;
                  state   <= S_NO_BAND;
                end else begin
                  far_band <= distance(chosen_count, COUNT_WIDTH'(SEARCH_COUNT)) > COUNT_WIDTH'(FIT_LIMIT);
                  state    <= S_TRIM_A;
                end
              end else begin
                band_found <= found_next;
                kept       <= trial_kept;
                kept_count <= count_now;
                search_bit <= search_bit >> 1;
                if (search_bit == 4'b0001)
                  search_code <= trial_kept ? found_next + 4'd1 : found_next;
                else
                  search_code <= found_next | (search_bit >> 1);
              end
            end
          end

          S_TRIM_A: begin
            if (timer == 9'(TRIM_SETTLE + COUNT_DELAY))
              snapshot <= div_count;
            if (timer == 9'(TRIM_SETTLE + COUNT_DELAY + TRIM_COUNT)) begin
              timer      <= '0;
              count_a    <= count_now;
              last_count <= count_now;
              state      <= S_TRIM_B;
            end
          end

          S_TRIM_B: begin
            if (timer == 9'(TRIM_SETTLE + COUNT_DELAY))
              snapshot <= div_count;
            if (timer == 9'(TRIM_SETTLE + COUNT_DELAY + TRIM_COUNT)) begin
              timer      <= '0;
              count_b    <= count_now;
              last_count <= count_now;
              rule_start <= 1'b1;
              state      <= S_TRIM_RULE;
            end
          end

          S_TRIM_RULE: begin
            if (rule_done) begin
              m_auto    <= rule_m;
              trim_auto <= rule_trim;
              trim_fail <= rule_fail;
              state     <= S_RETRY;
            end
          end

          S_RETRY: begin
            timer <= '0;
            if (!retried && too_fast && band_auto != 4'd15) begin
              retried   <= 1'b1;
              band_auto <= band_auto + 4'd1;
              state     <= S_TRIM_A;
            end else if (!retried && too_slow && band_auto != 4'd0) begin
              retried   <= 1'b1;
              band_auto <= band_auto - 4'd1;
              state     <= S_TRIM_A;
            end else if (far_band && (too_fast || too_slow)) begin
              no_band <= 1'b1;
              state   <= S_NO_BAND;
            end else begin
              state <= S_MID;
            end
          end

          S_MID: begin
            if (timer == 9'(MID_SETTLE - 1)) begin
              timer         <= '0;
              acquire_timer <= '0;
              inwin_run     <= '0;
              state         <= S_ACQUIRE;
              clock_run     <= 1'b1;
            end
          end

          S_ACQUIRE, S_HANDOVER: begin
            acquire_timer <= acquire_timer + 9'd1;
            if (inwin_sync) begin
              inwin_run <= inwin_run + 6'd1;
              state     <= S_HANDOVER;
            end else begin
              inwin_run <= '0;
              state     <= S_ACQUIRE;
            end
            if (inwin_sync && inwin_run == 6'(HANDOVER_CYCLES - 1)) begin
              state    <= S_LOCKED;
              timer    <= '0;
              snapshot <= div_count;
            end else if (!manual && acquire_timer == 9'(ACQUIRE_TIMEOUT - 1)) begin
              // Drift can leave the band unable to reach the target, so the search starts again.
              timed_out <= 1'b1;
              state     <= S_BIAS;
              timer     <= '0;
            end
          end

          S_LOCKED: begin
            if (timer == 9'(WATCH_COUNT - 1)) begin
              timer      <= '0;
              snapshot   <= div_count;
              last_count <= count_now;
              if (distance(count_now, COUNT_WIDTH'(WATCH_COUNT)) >= COUNT_WIDTH'(LOSS_LIMIT)) begin
                loss_event    <= 1'b1;
                acquire_timer <= '0;
                inwin_run     <= '0;
                state         <= S_ACQUIRE;
              end
            end
          end

          S_NO_BAND: begin
            timer <= '0;
          end

          default: begin
            state     <= S_IDLE;
            clock_run <= 1'b0;
          end
        endcase
      end
    end
  end

  // OUTPUTS
  // Every output is registered from the state, so none glitches while the state changes.
  logic [3:0] band_next;
  logic [2:0] m_next;
  logic [4:0] trim_next;
  logic [2:0] m_cap_now;
  logic       acquiring;

  assign acquiring = state == S_ACQUIRE || state == S_HANDOVER;

  assign m_cap_now = trim_m_cap(n_value);
  assign band_next = manual ? band_manual : (state == S_SEARCH ? search_code : band_auto);
  assign m_next    = manual ? ((m_manual > m_cap_now) ? m_cap_now : m_manual) : m_auto;
  assign trim_next = manual ? trim_manual : trim_auto;

  always_ff @(posedge REF or negedge RST_N) begin
    if (!RST_N) begin
      BAND      <= 4'd8;
      N         <= 5'd24;
      M         <= TRIM_DEFAULT_M;
      TRIM      <= TRIM_DEFAULT_TRIM;
      EN_BIAS   <= 1'b0;
      EN_SSCP   <= 1'b0;
      EN_HELPER <= 1'b0;
      EN_DCC    <= 1'b0;
      BYPASS    <= 1'b1;
      RST       <= 1'b1;
      PRESET    <= 1'b0;
      PSEL      <= PRESET_MID;
    end else begin
      BAND      <= band_next;
      N         <= n_value;
      M         <= m_next;
      TRIM      <= trim_next;
      EN_BIAS   <= state != S_IDLE;
      EN_SSCP   <= acquiring || state == S_LOCKED;
      EN_HELPER <= acquiring;
      EN_DCC    <= clock_run;
      BYPASS    <= state == S_IDLE || state == S_BIAS;
      RST       <= state == S_IDLE || state == S_BIAS;
      PRESET    <= !manual && !acquiring && state != S_LOCKED && state != S_IDLE;
      case (state)
        S_TRIM_A:                       PSEL <= PRESET_A;
        S_TRIM_B, S_TRIM_RULE, S_RETRY: PSEL <= PRESET_B;
        default:                        PSEL <= PRESET_MID;
      endcase
    end
  end

  // READ PORT
  logic [15:0] status;

  assign status = {6'd0, timed_out, retried, bad_n, trim_fail, no_band, state == S_LOCKED, state};

  always_comb begin
    case (REG_ADDR)
      ADDR_CTRL:   REG_RDATA = {13'd0, 1'b0, manual, enable};
      ADDR_DIVN:   REG_RDATA = {11'd0, n_value};
      ADDR_PULSE:  REG_RDATA = {13'd0, M};
      ADDR_BAND:   REG_RDATA = {12'd0, BAND};
      ADDR_TRIM:   REG_RDATA = {11'd0, TRIM};
      ADDR_STATUS: REG_RDATA = status;
      ADDR_COUNT:  REG_RDATA = {4'd0, last_count};
      ADDR_LOSSES: REG_RDATA = {8'd0, losses};
      default:     REG_RDATA = '0;
    endcase
  end

endmodule
