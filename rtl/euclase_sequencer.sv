`timescale 1ns/1ps

module euclase_sequencer #(
  parameter int BIAS_WAIT    = 200,
  parameter int STEP_WAIT    = 30,
  parameter int SEARCH_COUNT = 128,
  parameter int TRIM_COUNT   = 256,
  parameter int LOCK_COUNT   = 64,
  parameter int ACQ_TIMEOUT  = 1600,
  parameter int WAKE_WAIT    = 20,
  parameter int WIDTH        = 11
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             enable,
  input  logic             standby,
  input  logic             auto_recal,
  input  logic             band_override,
  input  logic             trim_override,
  input  logic             skip_cal,
  input  logic [3:0]       m_value,
  input  logic             m_change,
  input  logic [4:0]       band_written,
  input  logic [3:0]       trim_written,
  input  logic             late,
  input  logic [WIDTH-1:0] count,
  output logic [4:0]       band,
  output logic [3:0]       trim,
  output logic [2:0]       msel,
  output logic [1:0]       mode,
  output logic [1:0]       preset_sel,
  output logic             div_hold,
  output logic             pfd_rst,
  output logic             sb,
  output logic             lock,
  output logic             cal_done,
  output logic             cal_fail,
  output logic             lol_set
);

  localparam logic [1:0] PRESET       = 2'b00;
  localparam logic [1:0] TRANSPARENT  = 2'b01;
  localparam logic [1:0] PING_PONG    = 2'b10;
  localparam logic [1:0] STANDBY_MODE = 2'b11;

  localparam logic [1:0] VLO  = 2'b00;
  localparam logic [1:0] VMID = 2'b01;
  localparam logic [1:0] VHI  = 2'b10;

  function automatic int larger(int a, int b);
    return a > b ? a : b;
  endfunction

  localparam int TIMER_WIDTH  = $clog2(larger(larger(BIAS_WAIT, STEP_WAIT), larger(ACQ_TIMEOUT, WAKE_WAIT)) + 1);
  localparam int WINDOW_WIDTH = $clog2(larger(larger(SEARCH_COUNT, TRIM_COUNT), LOCK_COUNT) + 1);

  function automatic logic [TIMER_WIDTH-1:0] cycles(int wait_cycles);
    return TIMER_WIDTH'(wait_cycles > 1 ? wait_cycles - 1 : 0);
  endfunction

  localparam logic [TIMER_WIDTH-1:0]  BIAS_LOAD   = cycles(BIAS_WAIT);
  localparam logic [TIMER_WIDTH-1:0]  STEP_LOAD   = cycles(STEP_WAIT);
  localparam logic [TIMER_WIDTH-1:0]  ACQ_LOAD    = cycles(ACQ_TIMEOUT);
  localparam logic [TIMER_WIDTH-1:0]  WAKE_LOAD   = cycles(WAKE_WAIT);
  localparam logic [WINDOW_WIDTH-1:0] SEARCH_LAST = WINDOW_WIDTH'(SEARCH_COUNT - 1);
  localparam logic [WINDOW_WIDTH-1:0] TRIM_LAST   = WINDOW_WIDTH'(TRIM_COUNT - 1);
  localparam logic [WINDOW_WIDTH-1:0] LOCK_LAST   = WINDOW_WIDTH'(LOCK_COUNT - 1);
  localparam logic [WIDTH-1:0]        SEARCH_TARGET = WIDTH'(SEARCH_COUNT);
  localparam logic [WIDTH-1:0]        TRIM_TARGET   = WIDTH'(TRIM_COUNT);
  localparam logic [WIDTH-1:0]        LOCK_TARGET   = WIDTH'(LOCK_COUNT);

  typedef enum logic [3:0] {
    IDLE, BIAS, CALIBRATE, SETTLE, COUNT, NEAREST, TRIM_START, PICK,
    PREPARE, RELEASE, ACQUIRE, LOCKED, HUNT, FAILED, STANDBY, WAKE
  } state_t;

  typedef enum logic [1:0] {SEARCH, NEAR, TRIM_LOW, TRIM_HIGH} step_t;
  typedef enum logic [1:0] {STAY, UP, DOWN} move_t;

  // pump trim
  // code c is picked while the slope is at most TRIM_COUNT x q(c) / 4096 counts, with
  // q(c) = 4096 x 2 x 13.3 MHz/V x 10 ns x 0.8 V / 1.097^(c - 0.5): the ratio midpoint
  // between codes c - 1 and c for a pump of 24 uA x 1.097^code aimed at 48 uA x 13.3 MHz/V.
  function automatic int trim_q(int code);
    case (code)
      1:       return 832;
      2:       return 759;
      3:       return 692;
      4:       return 630;
      5:       return 575;
      6:       return 524;
      7:       return 478;
      8:       return 435;
      9:       return 397;
      10:      return 362;
      11:      return 330;
      12:      return 301;
      13:      return 274;
      14:      return 250;
      15:      return 228;
      default: return 0;
    endcase
  endfunction

  function automatic logic [WIDTH-1:0] trim_limit(logic [3:0] code);
    logic [WIDTH-1:0] limit;
    limit = '0;
    for (int c = 1; c < 16; c++)
      if (code == 4'(c))
        limit = WIDTH'(TRIM_COUNT * trim_q(c) / 4096);
    return limit;
  endfunction

  state_t                  state;
  step_t                   step;
  move_t                   move;
  logic [2:0]              bit_index;
  logic [TIMER_WIDTH-1:0]  timer;
  logic [4:0]              band_base;
  logic [WIDTH-1:0]        distance_low;
  logic [WIDTH-1:0]        distance_high;
  logic                    low_valid;
  logic                    high_valid;
  logic [WIDTH-1:0]        trim_count;
  logic [3:0]              m_active;
  logic                    retry_used;
  logic                    late_q;
  logic                    late_seen;
  logic                    codes_held;
  logic                    m_pending;
  logic                    run;
  logic                    window_lock;
  logic [WINDOW_WIDTH-1:0] window_last;
  logic                    window_done;
  logic [WIDTH-1:0]        window_count;
  logic                    hold_request;
  logic                    hold_late;
  logic                    pfd_request;
  logic                    sb_request;
  logic [1:0]              mode_request;
  logic [1:0]              preset_request;

  logic                    keep;
  logic [WIDTH-1:0]        distance;
  logic [4:0]              band_kept;
  logic                    window_clean;
  logic                    timeout;
  logic                    recal_on_m;

  euclase_window #(
    .WIDTH        (WIDTH),
    .LENGTH_WIDTH (WINDOW_WIDTH)
  ) window (
    .clk    (clk),
    .rst_n  (rst_n),
    .run    (run),
    .last   (window_last),
    .count  (count),
    .done   (window_done),
    .result (window_count)
  );

  assign window_lock  = state == ACQUIRE || state == LOCKED || state == HUNT;
  assign window_last  = window_lock ? LOCK_LAST : step == TRIM_LOW || step == TRIM_HIGH ? TRIM_LAST : SEARCH_LAST;
  assign keep         = window_count <= SEARCH_TARGET;
  assign distance     = keep ? SEARCH_TARGET - window_count : window_count - SEARCH_TARGET;
  assign band_kept    = keep ? band : band & ~(5'b1 << bit_index);
  assign window_clean = window_count == LOCK_TARGET && !late_seen && !late_q;
  assign timeout      = timer == '0;
  assign recal_on_m   = state != IDLE && state != BIAS && state != STANDBY && state != WAKE;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= IDLE;
      step           <= SEARCH;
      move           <= STAY;
      bit_index      <= 3'd4;
      timer          <= '0;
      band_base      <= 5'd16;
      distance_low   <= '0;
      distance_high  <= '0;
      low_valid      <= 1'b0;
      high_valid     <= 1'b0;
      trim_count     <= '0;
      m_active       <= 4'd8;
      retry_used     <= 1'b0;
      late_q         <= 1'b0;
      late_seen      <= 1'b0;
      codes_held     <= 1'b0;
      m_pending      <= 1'b0;
      run            <= 1'b0;
      hold_request   <= 1'b1;
      pfd_request    <= 1'b1;
      sb_request     <= 1'b0;
      band           <= 5'd16;
      trim           <= 4'd7;
      mode_request   <= PRESET;
      preset_request <= VMID;
      lock           <= 1'b0;
      cal_done       <= 1'b0;
      cal_fail       <= 1'b0;
      lol_set        <= 1'b0;
    end else begin
      lol_set <= 1'b0;
      late_q  <= late;
      if (m_change)
        m_pending <= 1'b1;

      if (standby && state != STANDBY) begin
        state        <= STANDBY;
        mode_request <= STANDBY_MODE;
        sb_request   <= 1'b1;
        hold_request <= 1'b1;
        pfd_request  <= 1'b1;
        run          <= 1'b0;
        lock         <= 1'b0;
      end else if (!enable && state != IDLE && state != STANDBY) begin
        state <= IDLE;
        run   <= 1'b0;
        lock  <= 1'b0;
      end else if (m_change && recal_on_m) begin
        state <= CALIBRATE;
        run   <= 1'b0;
        lock  <= 1'b0;
      end else begin
        case (state)
          IDLE: begin
            mode_request   <= PRESET;
            preset_request <= VMID;
            hold_request   <= 1'b1;
            pfd_request    <= 1'b1;
            sb_request     <= 1'b0;
            run            <= 1'b0;
            if (enable) begin
              state      <= BIAS;
              timer      <= BIAS_LOAD;
              cal_done   <= 1'b0;
              cal_fail   <= 1'b0;
              codes_held <= 1'b0;
            end
          end

          BIAS:
            if (timeout) state <= CALIBRATE;
            else         timer <= timer - 1'b1;

          // calibration entry
          CALIBRATE: begin
            m_active       <= m_value;
            m_pending      <= 1'b0;
            cal_done       <= 1'b0;
            cal_fail       <= 1'b0;
            codes_held     <= 1'b0;
            lock           <= 1'b0;
            mode_request   <= PRESET;
            preset_request <= VMID;
            pfd_request    <= 1'b1;
            hold_request   <= 1'b0;
            sb_request     <= 1'b0;
            run            <= 1'b0;
            move           <= STAY;
            retry_used     <= 1'b0;
            timer          <= STEP_LOAD;
            if (skip_cal) begin
              band         <= band_written;
              trim         <= trim_written;
              cal_done     <= 1'b1;
              codes_held   <= 1'b1;
              hold_request <= 1'b1;
              state        <= PREPARE;
            end else if (band_override) begin
              band  <= band_written;
              state <= TRIM_START;
            end else begin
              band       <= 5'b10000;
              bit_index  <= 3'd4;
              low_valid  <= 1'b0;
              high_valid <= 1'b0;
              step       <= SEARCH;
              state      <= SETTLE;
            end
          end

          SETTLE:
            if (timeout) begin
              run   <= 1'b1;
              state <= COUNT;
            end else begin
              timer <= timer - 1'b1;
            end

          COUNT:
            if (window_done) begin
              run   <= 1'b0;
              timer <= STEP_LOAD;
              case (step)
                // binary search from the top bit, keeping a bit while the count is low
                SEARCH: begin
                  if (keep) begin
                    distance_low <= distance;
                    low_valid    <= 1'b1;
                    high_valid   <= 1'b0;
                  end else begin
                    distance_high <= distance;
                    high_valid    <= bit_index == 3'd0;
                  end
                  if (bit_index == 3'd0) begin
                    band      <= band_kept;
                    band_base <= band_kept;
                    state     <= NEAREST;
                  end else begin
                    band      <= band_kept | (5'b1 << (bit_index - 3'd1));
                    bit_index <= bit_index - 3'd1;
                    state     <= SETTLE;
                  end
                end

                NEAR: begin
                  if (band == band_base) begin
                    distance_low <= distance;
                    low_valid    <= 1'b1;
                  end else begin
                    distance_high <= distance;
                    high_valid    <= 1'b1;
                  end
                  state <= NEAREST;
                end

                TRIM_LOW: begin
                  trim_count     <= window_count;
                  preset_request <= VHI;
                  step           <= TRIM_HIGH;
                  state          <= SETTLE;
                end

                // the target must lie between the counts at vlo and vhi, else move one band
                TRIM_HIGH:
                  if (!band_override && trim_count > TRIM_TARGET) begin
                    if (band == 5'd0 || move == UP) begin
                      cal_fail <= 1'b1;
                      state    <= FAILED;
                    end else begin
                      band  <= band - 5'd1;
                      move  <= DOWN;
                      state <= TRIM_START;
                    end
                  end else if (!band_override && window_count < TRIM_TARGET) begin
                    if (band == 5'd31 || move == DOWN) begin
                      cal_fail <= 1'b1;
                      state    <= FAILED;
                    end else begin
                      band  <= band + 5'd1;
                      move  <= UP;
                      state <= TRIM_START;
                    end
                  end else begin
                    trim_count <= window_count > trim_count ? window_count - trim_count : '0;
                    trim       <= 4'd15;
                    state      <= PICK;
                  end
              endcase
            end

          // keep b + 1 instead of b when its count is nearer
          NEAREST: begin
            timer <= STEP_LOAD;
            step  <= NEAR;
            if (!low_valid) begin
              band  <= band_base;
              state <= SETTLE;
            end else if (!high_valid && band_base != 5'd31) begin
              band  <= band_base + 5'd1;
              state <= SETTLE;
            end else begin
              band  <= high_valid && distance_high < distance_low ? band_base + 5'd1 : band_base;
              state <= TRIM_START;
            end
          end

          TRIM_START: begin
            timer <= STEP_LOAD;
            if (trim_override) begin
              trim       <= trim_written;
              cal_done   <= 1'b1;
              codes_held <= 1'b1;
              state      <= PREPARE;
            end else begin
              preset_request <= VLO;
              step           <= TRIM_LOW;
              state          <= SETTLE;
            end
          end

          // codes from 15 down, the first whose limit holds the slope wins
          PICK:
            if (trim == 4'd0 || trim_count <= trim_limit(trim)) begin
              cal_done   <= 1'b1;
              codes_held <= 1'b1;
              state      <= PREPARE;
            end else begin
              trim <= trim - 4'd1;
            end

          // acquisition starts from vmid with the divider realigned
          PREPARE: begin
            mode_request   <= PRESET;
            preset_request <= VMID;
            hold_request   <= 1'b1;
            pfd_request    <= 1'b1;
            run            <= 1'b0;
            if (timeout) state <= RELEASE;
            else         timer <= timer - 1'b1;
          end

          // div_hold drops on this rising edge and pfd_rst on the falling edge after it
          RELEASE: begin
            mode_request <= TRANSPARENT;
            hold_request <= 1'b0;
            pfd_request  <= 1'b0;
            run          <= 1'b1;
            timer        <= ACQ_LOAD;
            late_seen    <= 1'b0;
            state        <= ACQUIRE;
          end

          ACQUIRE:
            if (window_done && window_clean) begin
              lock         <= 1'b1;
              mode_request <= PING_PONG;
              late_seen    <= 1'b0;
              state        <= LOCKED;
            end else if (timeout) begin
              run   <= 1'b0;
              timer <= STEP_LOAD;
              if (retry_used) begin
                cal_fail <= 1'b1;
                state    <= FAILED;
              end else begin
                retry_used <= 1'b1;
                state      <= PREPARE;
              end
            end else begin
              timer     <= timer - 1'b1;
              late_seen <= !window_done && (late_seen || late_q);
            end

          // a late flag or a wrong count of either sign loses lock
          LOCKED:
            if (late_q || (window_done && window_count != LOCK_TARGET)) begin
              lock      <= 1'b0;
              lol_set   <= 1'b1;
              late_seen <= 1'b0;
              if (auto_recal) state <= CALIBRATE;
              else            state <= HUNT;
            end

          HUNT:
            if (window_done && window_clean) begin
              lock      <= 1'b1;
              late_seen <= 1'b0;
              state     <= LOCKED;
            end else begin
              late_seen <= !window_done && (late_seen || late_q);
            end

          FAILED: begin
            mode_request   <= PRESET;
            preset_request <= VMID;
            hold_request   <= 1'b1;
            pfd_request    <= 1'b1;
            run            <= 1'b0;
            lock           <= 1'b0;
          end

          STANDBY:
            if (!standby) begin
              sb_request <= 1'b0;
              timer      <= WAKE_LOAD;
              state      <= WAKE;
            end

          // nothing re-calibrates on wake unless M changed or the codes were never settled
          WAKE:
            if (timeout) begin
              timer <= STEP_LOAD;
              if (cal_fail)                     state <= FAILED;
              else if (m_pending || !codes_held) state <= CALIBRATE;
              else begin
                retry_used <= 1'b0;
                state      <= RELEASE;
              end
            end else begin
              timer <= timer - 1'b1;
            end

          default: state <= IDLE;
        endcase
      end
    end

  // outputs taken at the falling edge, away from the pump's pulses. nonoverlap passes mode
  // and preset_sel to the sampler's switches without retiming them.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      pfd_rst    <= 1'b1;
      sb         <= 1'b0;
      hold_late  <= 1'b1;
      mode       <= PRESET;
      preset_sel <= VMID;
    end else begin
      pfd_rst    <= pfd_request;
      sb         <= sb_request;
      hold_late  <= hold_request;
      mode       <= mode_request;
      preset_sel <= preset_request;
    end

  // div_hold rises on a falling edge, away from the pump's pulses, and falls on a rising
  // edge, so the divider restarts aligned to the reference
  assign div_hold = hold_request & hold_late;
  assign msel     = 3'(m_active - 4'd4);

endmodule
