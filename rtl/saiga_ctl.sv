// Start-up, band search, pump trim, lock detection and registers of the saiga-ring PLL.
module saiga_ctl #(
  parameter bit         PRESET_CLOSED = 1'b0,  // leave reset in acquire with the loop closed
  parameter logic [3:0] PRESET_BAND   = 4'd8,
  parameter logic [4:0] PRESET_ICODE  = 5'd12,
  parameter logic [2:0] PRESET_PSEL   = 3'd4,
  parameter bit         PRESET_MODE   = 1'b0,  // reset value of the mode register, 1 for the 100 MHz reference
  parameter logic [5:0] PRESET_NDIV   = 6'd16  // reset value of the ndiv register, a ratio of PRESET_MODE
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       div_clk,
  input  logic       lead,
  input  logic       lag,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic [3:0] band,
  output logic [4:0] icode,
  output logic       irange,    // pump unit doubled, in the 100 MHz mode
  output logic [5:0] ndiv,
  output logic       div_rst,
  output logic [2:0] psel,
  output logic       pre_vc,
  output logic       pre_fil,
  output logic       loop_en,
  output logic       bias_byp,  // ring bias low-pass bypassed
  output logic       lock
);

  // CONSTANTS
  typedef enum logic [2:0] {
    START   = 3'd0,
    SEARCH  = 3'd1,
    TRIM    = 3'd2,
    PRESET  = 3'd3,
    CLOSE   = 3'd4,
    ACQUIRE = 3'd5,
    LOCKED  = 3'd6,
    FAIL    = 3'd7
  } state_t;

  // integer mode at 250 MHz
  localparam int START_CYCLES   = 10;
  localparam int SEARCH_WAIT    = 4;
  localparam int SEARCH_CYCLES  = 32;
  localparam int TRIM_WAIT      = 8;
  localparam int TRIM_CYCLES    = 64;
  localparam int PRESET_CYCLES  = 8;

  // 100 MHz reference, the same waits in time
  localparam int REF100_START_CYCLES  = 4;
  localparam int REF100_SEARCH_WAIT   = 2;
  localparam int REF100_SEARCH_CYCLES = 16;
  localparam int REF100_TRIM_WAIT     = 3;
  localparam int REF100_TRIM_CYCLES   = 32;
  localparam int REF100_PRESET_CYCLES = 4;
  localparam int REF100_RULE          = 677;  // 64 times C in units = C·N/delta

  localparam int CLEAN_CYCLES   = 16;
  localparam int ACQUIRE_CYCLES = 256;
  localparam int FLAG_LIMIT     = 4;    // flags in the last 32 cycles that drop lock
  localparam int RULE_CONSTANT  = 294;  // pump units times delta at the design point
  localparam int BASE_UNITS     = 8;
  localparam int WATCHDOG_CYCLES = 64;  // div_clk cycles without a reference toggle

  localparam logic [3:0] MIDDLE_BAND   = 4'd8;
  localparam logic [4:0] DEFAULT_ICODE = 5'd12;
  localparam logic [2:0] MIDDLE_TAP    = 3'd4;
  localparam logic [5:0] DEFAULT_NDIV  = 6'd16;
  localparam logic [5:0] REF100_NDIV   = 6'd40;
  localparam logic [5:0] COUNT_NDIV    = 6'd16;  // divider ratio of the 100 MHz mode's counts
  localparam logic [7:0] VERSION       = 8'h04;

  // icode = clamp((2·294 + delta) / (2·delta) - 8, 0, 31) without a divider. The
  // quotient reaches u exactly when delta <= 2·294 / (2u - 1), so the code is the
  // largest u - 8 whose constant threshold delta does not exceed.
  function automatic logic [4:0] trim_code(input logic [9:0] delta);
    logic [4:0] code;
    code = '0;
    for (int units = BASE_UNITS + 1; units <= BASE_UNITS + 31; units++)
      if (32'(delta) <= 2 * RULE_CONSTANT / (2 * units - 1))
        code = 5'(units - BASE_UNITS);
    return code;
  endfunction

  // icode = clamp((2·677·N + 64·delta) / (128·delta) - 8, 0, 31). With M = 677·N / 32
  // the quotient equals (M + delta) / (2·delta), which a fixed six-step restoring
  // divide finds. Every N gives code 0 from delta = 57 up, so delta enters
  // saturated at 63. The table holds M for N = 35 to 45 and 0 for any other N.
  function automatic logic [4:0] trim_code_ref100(input logic [5:0] ratio, input logic [9:0] delta);
    logic [5:0]  divisor;
    logic [9:0]  m;
    logic [11:0] rest;
    logic [5:0]  units;
    divisor = (delta > 10'd63) ? 6'd63 : delta[5:0];
    m = '0;
    for (int n = 35; n <= 45; n++)
      if (ratio == 6'(n)) m = 10'(REF100_RULE * n / 32);
    rest  = 12'(m) + 12'(divisor);
    units = '0;
    for (int k = 5; k >= 0; k--)
      if (rest >= (12'(divisor) << (k + 1))) begin
        rest     = rest - (12'(divisor) << (k + 1));
        units[k] = 1'b1;
      end
    if (units < 6'(BASE_UNITS))           return 5'd0;
    else if (units > 6'(BASE_UNITS + 31)) return 5'd31;
    else                                  return 5'(units - 6'(BASE_UNITS));
  endfunction

  // psel = round(7·above / delta), halves up, as the largest k with 14·above >= (2k - 1)·delta
  function automatic logic [2:0] preset_tap(input logic [9:0] above, input logic [9:0] delta);
    logic [2:0] tap;
    tap = '0;
    for (int k = 1; k <= 7; k++)
      if (14 * 32'(above) >= (2 * k - 1) * 32'(delta))
        tap = 3'(k);
    return tap;
  endfunction

  function automatic logic [9:0] gray_to_binary(input logic [9:0] gray);
    logic [9:0] binary;
    binary[9] = gray[9];
    for (int i = 8; i >= 0; i--)
      binary[i] = binary[i + 1] ^ gray[i];
    return binary;
  endfunction

  function automatic logic [7:0] saturate(input logic [9:0] value);
    return (value > 10'd255) ? 8'hff : value[7:0];
  endfunction

  // RESET
  // Asserted at once, released on the second ref_clk edge. The watchdog clears
  // the sequencer through the same synchroniser as rst_n. The registers, the
  // sticky status bits and the divider hold see rst_n alone, so a lost
  // reference keeps ndiv and leaves div_clk running for the watchdog.
  logic [1:0] register_pipe;
  logic       register_reset_n;
  logic [1:0] reset_pipe;
  logic       reset_n;
  logic       clear_n;
  logic       ref_lost;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) register_pipe <= '0;
    else        register_pipe <= {register_pipe[0], 1'b1};

  assign register_reset_n = register_pipe[1];
  assign clear_n          = rst_n && !ref_lost;

  always_ff @(posedge ref_clk or negedge clear_n)
    if (!clear_n) reset_pipe <= '0;
    else          reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  logic [1:0] div_hold;

  always_ff @(posedge ref_clk or negedge register_reset_n)
    if (!register_reset_n) div_hold <= 2'b11;
    else                   div_hold <= {div_hold[0], 1'b0};

  assign div_rst = div_hold[1];

  // DIVIDER COUNTER
  // Reset straight from rst_n. div_rst holds the divider until after the
  // release, so no div_clk edge comes near it.
  logic [9:0] div_count;
  logic [9:0] div_gray;

  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) begin
      div_count <= '0;
      div_gray  <= '0;
    end else begin
      div_count <= div_count + 10'd1;
      div_gray  <= (div_count + 10'd1) ^ ((div_count + 10'd1) >> 1);
    end

  // REFERENCE WATCHDOG
  // ref_toggle changes on every ref_clk edge. The ring free-runs on its band
  // when the reference stops, so div_clk counts its own cycles since the last
  // change it saw, and ref_lost holds the sequencer cleared until the next one.
  logic       ref_toggle;
  logic [1:0] toggle_pipe;
  logic       toggle_seen;
  logic [5:0] quiet_cycles;

  always_ff @(posedge ref_clk or negedge register_reset_n)
    if (!register_reset_n) ref_toggle <= 1'b0;
    else                   ref_toggle <= !ref_toggle;

  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) begin
      toggle_pipe  <= '0;
      toggle_seen  <= 1'b0;
      quiet_cycles <= '0;
      ref_lost     <= 1'b0;
    end else begin
      toggle_pipe <= {toggle_pipe[0], ref_toggle};
      toggle_seen <= toggle_pipe[1];
      if (toggle_pipe[1] != toggle_seen) begin
        quiet_cycles <= '0;
        ref_lost     <= 1'b0;
      end else if (quiet_cycles == 6'(WATCHDOG_CYCLES - 1)) begin
        ref_lost <= 1'b1;
      end else begin
        quiet_cycles <= quiet_cycles + 6'd1;
      end
    end

  // SYNCHRONISERS
  logic [9:0] gray_meta, gray_sync;
  logic [1:0] lead_pipe, lag_pipe;
  logic [9:0] div_reading;
  logic       flag;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
      lead_pipe <= '0;
      lag_pipe  <= '0;
    end else begin
      gray_meta <= div_gray;
      gray_sync <= gray_meta;
      lead_pipe <= {lead_pipe[0], lead};
      lag_pipe  <= {lag_pipe[0], lag};
    end

  assign div_reading = gray_to_binary(gray_sync);
  assign flag        = lead_pipe[1] | lag_pipe[1];

  // REGISTER WRITES
  logic       auto_relock;
  logic       manual_band_enable;
  logic [3:0] manual_band;
  logic       bad_write;
  logic       ref100;               // mode bit 0, 100 MHz reference
  logic [5:0] ratio;                // programmed N
  logic       ndiv_valid;
  logic       mode_valid;
  logic       restart;
  logic       relock;

  // The whole byte is compared. Mode bit 1 (fractional) is not built.
  assign ndiv_valid = ref100 ? (reg_wdata >= 8'd35 && reg_wdata <= 8'd45)
                             : (reg_wdata >= 8'd14 && reg_wdata <= 8'd18);
  assign mode_valid = !reg_wdata[1];
  assign restart    = reg_we && ((reg_addr == 4'd0 && reg_wdata[0]) || (reg_addr == 4'd1 && ndiv_valid) ||
                                 (reg_addr == 4'd8 && mode_valid));
  assign relock     = reg_we && reg_addr == 4'd0 && reg_wdata[1];

  always_ff @(posedge ref_clk or negedge register_reset_n)
    if (!register_reset_n) begin
      auto_relock        <= 1'b0;
      manual_band_enable <= 1'b0;
      manual_band        <= MIDDLE_BAND;
      ratio              <= PRESET_NDIV;
      ref100             <= PRESET_MODE;
      bad_write          <= 1'b0;
    end else if (reg_we) begin
      case (reg_addr)
        4'd0: begin
          auto_relock        <= reg_wdata[2];
          manual_band_enable <= reg_wdata[3];
        end
        4'd1:
          if (ndiv_valid) ratio <= reg_wdata[5:0];
          else            bad_write <= 1'b1;
        4'd2: manual_band <= reg_wdata[3:0];
        4'd4: if (reg_wdata[3]) bad_write <= 1'b0;
        4'd8:
          if (mode_valid) begin
            ref100 <= reg_wdata[0];
            ratio  <= reg_wdata[0] ? REF100_NDIV : DEFAULT_NDIV;
          end else begin
            bad_write <= 1'b1;
          end
        default: ;
      endcase
    end

  assign irange = ref100;

  // MODE TIMING
  // The mode changes only together with a restart, so these are steady
  // wherever the sequencer loads them.
  logic [7:0] start_last;
  logic [7:0] search_wait;
  logic [7:0] search_cycles;
  logic [7:0] trim_wait;
  logic [7:0] trim_cycles;
  logic [7:0] preset_cycles;
  logic [9:0] search_target;        // count of a band that runs at the target
  logic [9:0] trim_target;

  assign start_last    = ref100 ? 8'(REF100_START_CYCLES - 1) : 8'(START_CYCLES - 1);
  assign search_wait   = ref100 ? 8'(REF100_SEARCH_WAIT)      : 8'(SEARCH_WAIT);
  assign search_cycles = ref100 ? 8'(REF100_SEARCH_CYCLES)    : 8'(SEARCH_CYCLES);
  assign trim_wait     = ref100 ? 8'(REF100_TRIM_WAIT)        : 8'(TRIM_WAIT);
  assign trim_cycles   = ref100 ? 8'(REF100_TRIM_CYCLES)      : 8'(TRIM_CYCLES);
  assign preset_cycles = ref100 ? 8'(REF100_PRESET_CYCLES)    : 8'(PRESET_CYCLES);
  assign search_target = ref100 ? 10'(ratio)                  : 10'(SEARCH_CYCLES);
  assign trim_target   = ref100 ? {3'd0, ratio, 1'b0}         : 10'(TRIM_CYCLES);

  // SEQUENCER STATE
  state_t     state;
  logic [7:0] timer;
  logic       counting;               // window open, else waiting
  logic [9:0] window_start;
  logic [3:0] search_bit;             // bit on trial, zero for the extra count of band 0
  logic [3:0] kept_band;
  logic [9:0] kept_count;
  logic [9:0] missed_count;           // count of the last band found slow
  logic       missed_valid;
  logic       high_tap;
  logic       stepped;
  logic [9:0] tap0_count;
  logic       cal_fail;
  logic [7:0] kv_count;
  logic [7:0] search_count;
  logic [4:0] clean_run;
  logic [31:0] flag_history;
  logic [5:0] flag_total;
  logic       divide16;               // the 100 MHz mode's counting ratio in use

  // SEARCH DECISION
  logic [9:0] window_count;
  logic       trial_fast;
  logic [3:0] kept_band_now;
  logic [9:0] kept_count_now;
  logic [9:0] missed_count_now;
  logic       missed_now;
  logic       kept_fast_now;
  logic       take_neighbour;

  assign window_count     = div_reading - window_start;
  assign trial_fast       = window_count >= search_target;
  assign kept_band_now    = trial_fast ? band : kept_band;
  assign kept_count_now   = trial_fast ? window_count : kept_count;
  assign missed_count_now = trial_fast ? missed_count : window_count;
  assign missed_now       = missed_valid || !trial_fast;
  assign kept_fast_now    = trial_fast || kept_band != 4'd0;
  assign take_neighbour   = kept_fast_now && missed_now &&
                            (search_target - missed_count_now) < (kept_count_now - search_target);

  // TRIM DECISION
  logic       tap0_slow;
  logic       tap7_fast;
  logic       delta_positive;
  logic [9:0] delta;

  assign tap0_slow      = tap0_count < trim_target;
  assign tap7_fast      = window_count > trim_target;
  assign delta_positive = tap0_count > window_count;
  assign delta          = tap0_count - window_count;

  // LOCK DETECTION
  logic [5:0] flag_total_next;
  logic       flags_lost;
  logic       lock_lost;

  assign flag_total_next = flag_total + 6'(flag) - 6'(flag_history[31]);
  assign flags_lost      = flag_total_next >= 6'(FLAG_LIMIT);
  assign lock_lost       = !restart && !relock && flags_lost && (state == LOCKED || (state == FAIL && lock));

  // STICKY STATUS
  // ref_lost stays high until after the first ref_clk edge of a returning
  // reference, which sets both bits. Until then the status read adds ref_lost
  // itself, since ref_clk may never come back to clock them.
  logic loss_of_lock;
  logic reference_lost;

  always_ff @(posedge ref_clk or negedge register_reset_n)
    if (!register_reset_n) begin
      loss_of_lock   <= 1'b0;
      reference_lost <= 1'b0;
    end else if (ref_lost) begin
      loss_of_lock   <= 1'b1;
      reference_lost <= 1'b1;
    end else begin
      if (lock_lost)
        loss_of_lock <= 1'b1;
      else if (reg_we && reg_addr == 4'd4 && reg_wdata[1])
        loss_of_lock <= 1'b0;
      if (reg_we && reg_addr == 4'd4 && reg_wdata[7])
        reference_lost <= 1'b0;
    end

  // SEQUENCER
  task automatic open_loop();
    psel    <= MIDDLE_TAP;
    pre_vc  <= 1'b1;
    pre_fil <= 1'b1;
    loop_en <= 1'b0;
    lock    <= 1'b0;
  endtask

  // START counts up, so that a clear by the watchdog, which cannot load the
  // mode's length, starts it at zero too
  task automatic begin_sequence();
    state    <= START;
    timer    <= 8'd0;
    divide16 <= 1'b1;
    band     <= MIDDLE_BAND;
    icode    <= DEFAULT_ICODE;
    cal_fail <= 1'b0;
    bias_byp <= 1'b1;
    open_loop();
  endtask

  task automatic count_band(input logic [3:0] trial);
    state    <= SEARCH;
    band     <= trial;
    timer    <= search_wait - 8'd1;
    counting <= 1'b0;
  endtask

  task automatic begin_trim(input logic [3:0] trial);
    state    <= TRIM;
    band     <= trial;
    psel     <= 3'd0;
    pre_vc   <= 1'b1;
    pre_fil  <= 1'b0;
    loop_en  <= 1'b0;
    high_tap <= 1'b0;
    timer    <= trim_wait - 8'd1;
    counting <= 1'b0;
  endtask

  // START is left only through here, so the bypass opens as the search begins
  task automatic begin_search();
    divide16     <= 1'b1;
    cal_fail     <= 1'b0;
    bias_byp     <= 1'b0;
    stepped      <= 1'b0;
    kept_band    <= 4'd0;
    kept_count   <= '0;
    missed_count <= '0;
    missed_valid <= 1'b0;
    open_loop();
    if (manual_band_enable) begin
      begin_trim(manual_band);
    end else begin
      search_bit <= 4'b1000;
      count_band(4'b1000);
    end
  endtask

  task automatic begin_acquire();
    state     <= ACQUIRE;
    timer     <= 8'(ACQUIRE_CYCLES - 1);
    clean_run <= '0;
  endtask

  task automatic fail_calibration();
    state     <= FAIL;
    divide16  <= 1'b0;
    cal_fail  <= 1'b1;
    lock      <= 1'b0;
    pre_vc    <= 1'b0;
    pre_fil   <= 1'b0;
    loop_en   <= 1'b1;
    clean_run <= '0;
  endtask

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      state        <= PRESET_CLOSED ? ACQUIRE : START;
      timer        <= PRESET_CLOSED ? 8'(ACQUIRE_CYCLES - 1) : 8'd0;
      divide16     <= !PRESET_CLOSED;
      counting     <= 1'b0;
      window_start <= '0;
      search_bit   <= 4'b1000;
      kept_band    <= 4'd0;
      kept_count   <= '0;
      missed_count <= '0;
      missed_valid <= 1'b0;
      high_tap     <= 1'b0;
      stepped      <= 1'b0;
      tap0_count   <= '0;
      cal_fail     <= 1'b0;
      kv_count     <= '0;
      search_count <= '0;
      clean_run    <= '0;
      flag_history <= '0;
      flag_total   <= '0;
      band         <= PRESET_CLOSED ? PRESET_BAND : MIDDLE_BAND;
      icode        <= PRESET_CLOSED ? PRESET_ICODE : DEFAULT_ICODE;
      psel         <= PRESET_CLOSED ? PRESET_PSEL : MIDDLE_TAP;
      pre_vc       <= !PRESET_CLOSED;
      pre_fil      <= !PRESET_CLOSED;
      loop_en      <= PRESET_CLOSED;
      bias_byp     <= !PRESET_CLOSED;
      lock         <= 1'b0;
    end else begin
      flag_history <= {flag_history[30:0], flag};
      flag_total   <= flag_total_next;

      if (restart) begin
        begin_sequence();
      end else if (relock) begin
        begin_search();
      end else begin
        case (state)
          START:
            if (timer == start_last) begin_search();
            else                     timer <= timer + 8'd1;

          SEARCH:
            if (timer != 8'd0) begin
              timer <= timer - 8'd1;
            end else if (!counting) begin
              window_start <= div_reading;
              counting     <= 1'b1;
              timer        <= search_cycles - 8'd1;
            end else begin
              search_count <= saturate(window_count);
              kept_band    <= kept_band_now;
              kept_count   <= kept_count_now;
              missed_count <= missed_count_now;
              missed_valid <= missed_now;
              if (search_bit > 4'd1) begin
                search_bit <= search_bit >> 1;
                count_band(kept_band_now | (search_bit >> 1));
              end else if (search_bit == 4'd1 && kept_band_now == 4'd0) begin
                // Every trial was slow, so band 0 has not been counted yet
                search_bit <= 4'd0;
                count_band(4'd0);
              end else begin
                begin_trim(take_neighbour ? kept_band_now + 4'd1 : kept_band_now);
              end
            end

          TRIM:
            if (timer != 8'd0) begin
              timer <= timer - 8'd1;
            end else if (!counting) begin
              window_start <= div_reading;
              counting     <= 1'b1;
              timer        <= trim_cycles - 8'd1;
            end else if (!high_tap) begin
              tap0_count <= window_count;
              high_tap   <= 1'b1;
              psel       <= 3'd7;
              counting   <= 1'b0;
              timer      <= trim_wait - 8'd1;
            end else begin
              kv_count <= delta_positive ? saturate(delta) : 8'd0;
              if (tap0_slow) begin
                if (band == 4'd0 || stepped || manual_band_enable) fail_calibration();
                else begin
                  stepped <= 1'b1;
                  begin_trim(band - 4'd1);
                end
              end else if (tap7_fast) begin
                if (band == 4'd15 || stepped || manual_band_enable) fail_calibration();
                else begin
                  stepped <= 1'b1;
                  begin_trim(band + 4'd1);
                end
              end else if (!delta_positive) begin
                fail_calibration();
              end else begin
                state    <= PRESET;
                timer    <= preset_cycles - 8'd1;
                divide16 <= 1'b0;
                if (!ref100) icode <= trim_code(delta);
                psel     <= preset_tap(tap0_count - trim_target, delta);
                pre_vc   <= 1'b1;
                pre_fil  <= 1'b1;
              end
            end

          // The 100 MHz rule divides, which does not fit in one cycle behind the
          // count's subtractions, so it starts from kv_count a cycle into the preset
          PRESET:
            if (timer != 8'd0) begin
              timer <= timer - 8'd1;
              if (ref100 && timer == preset_cycles - 8'd1) icode <= trim_code_ref100(ratio, 10'(kv_count));
            end else begin
              state   <= CLOSE;
              pre_vc  <= 1'b0;
              pre_fil <= 1'b0;
              loop_en <= 1'b1;
            end

          CLOSE:
            begin_acquire();

          ACQUIRE:
            if (!flag && clean_run == 5'(CLEAN_CYCLES - 1)) begin
              state        <= LOCKED;
              lock         <= 1'b1;
              flag_history <= '0;
              flag_total   <= '0;
            end else if (timer == 8'd0) begin
              fail_calibration();
            end else begin
              timer     <= timer - 8'd1;
              clean_run <= flag ? 5'd0 : clean_run + 5'd1;
            end

          LOCKED:
            if (flags_lost) begin
              lock <= 1'b0;
              if (auto_relock) begin_search();
              else             begin_acquire();
            end

          FAIL:
            if (!lock) begin
              if (!flag && clean_run == 5'(CLEAN_CYCLES - 1)) begin
                lock         <= 1'b1;
                flag_history <= '0;
                flag_total   <= '0;
              end else begin
                clean_run <= flag ? 5'd0 : clean_run + 5'd1;
              end
            end else if (flags_lost) begin
              lock      <= 1'b0;
              clean_run <= '0;
            end

          default:
            begin_sequence();
        endcase
      end
    end
  end

  // DIVIDER RATIO
  // The 100 MHz mode counts at 16 and runs at N from the preset on. The
  // select is a flop of the sequencer, so ndiv moves only on a ref_clk edge
  // or a watchdog clear, and it keeps N through an outage in the integer mode.
  assign ndiv = (ref100 && divide16) ? COUNT_NDIV : ratio;

  // READ MUX
  always_comb
    case (reg_addr)
      4'd0:    reg_rdata = {4'd0, manual_band_enable, auto_relock, 2'd0};
      4'd1:    reg_rdata = {2'd0, ratio};
      4'd2:    reg_rdata = {4'd0, band};
      4'd3:    reg_rdata = {3'd0, icode};
      4'd4:    reg_rdata = {reference_lost || ref_lost, state, bad_write, cal_fail, loss_of_lock || ref_lost, lock};
      4'd5:    reg_rdata = kv_count;
      4'd6:    reg_rdata = search_count;
      4'd7:    reg_rdata = VERSION;
      4'd8:    reg_rdata = {7'd0, ref100};
      default: reg_rdata = 8'd0;
    endcase

endmodule
