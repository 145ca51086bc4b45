`timescale 1ns / 1ps

// Loop controller of the SNIPE PLL, clocked by the reference except for the sigma-delta on clk_sd.
// A start runs one of three sequences: a band and then a fine search raced by freqdet, a reload of
// a stored code set, or codes given in manual mode. Each ends with one more restart of the ring and
// divider, after which the PI loop tracks the TDC. Lock follows the TDC taps, and loss of lock
// follows freqdet's window, which stays on from the first lock until lol or a new start. The loop
// runs the GAIN pair until the first lock and the LOCKGAIN pair while the window is on, each scaled
// by 10/N in sixteenths.
module snipe_ctrl (
  input  logic        clk,
  input  logic        clk_sd,
  input  logic        rst_n,
  input  logic [15:0] tdc,
  input  logic        tdc_sign,
  input  logic        fd_fast,
  input  logic        fd_in_window,
  input  logic        fd_valid,
  output logic [6:0]  band,
  output logic [6:0]  fine,
  output logic [3:0]  n,
  output logic        fd_arm,
  output logic        fd_mode,
  output logic        pfd_enable,
  output logic        locked,
  output logic        lol,
  output logic        cal_fail,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata
);

  localparam int FRAC = 15;
  localparam int W = 7 + FRAC;
  localparam int U = 9 + FRAC;

  // 4 us at 312.5 MHz
  localparam int TIMEOUT = 1250;
  localparam int SATURATED = 64;

  localparam logic [3:0] ADDR_CTRL      = 4'd0;
  localparam logic [3:0] ADDR_RATIO     = 4'd1;
  localparam logic [3:0] ADDR_GAIN      = 4'd2;
  localparam logic [3:0] ADDR_STATUS    = 4'd3;
  localparam logic [3:0] ADDR_CODES     = 4'd4;
  localparam logic [3:0] ADDR_MANUAL    = 4'd5;
  localparam logic [3:0] ADDR_LOCKCFG   = 4'd6;
  localparam logic [3:0] ADDR_MANFRAC   = 4'd7;
  localparam logic [3:0] ADDR_SET_INDEX = 4'd8;
  localparam logic [3:0] ADDR_SET_CODES = 4'd9;
  localparam logic [3:0] ADDR_SET_GAIN  = 4'd10;
  localparam logic [3:0] ADDR_SET_RATIO = 4'd11;
  localparam logic [3:0] ADDR_LOCKGAIN  = 4'd12;
  localparam logic [3:0] ADDR_SET_LOCKGAIN = 4'd13;

  // acquisition pair Kp 1/2^2, Ki 1/2^6, with the lock count (DR42); in lock Kp 1/2^4, Ki 1/2^10
  localparam logic [15:0] GAIN_RESET     = 16'h1_2_1_6;
  localparam logic [15:0] LOCKGAIN_RESET = 16'h1_4_1_a;

  localparam logic [1:0] MODE_SEARCH = 2'd0;
  localparam logic [1:0] MODE_RELOAD = 2'd1;
  localparam logic [1:0] MODE_MANUAL = 2'd2;

  typedef enum logic [3:0] {
    IDLE     = 4'd0,
    ARM      = 4'd1,
    RESTART  = 4'd2,
    PARK     = 4'd3,
    ENABLE   = 4'd4,
    TRACK    = 4'd5,
    BAND     = 4'd6,
    BAND_END = 4'd7,
    FINE     = 4'd8,
    FINE_END = 4'd9,
    PRESET   = 4'd10,
    FAIL     = 4'd11
  } state_t;

  // A searched or stored code lies between code and code + 1, so the integrator starts halfway.
  function automatic logic [W-1:0] preset_of(input logic [6:0] code);
    if (code == 7'd127) return W'(127) << FRAC;
    return {code, 1'b1, {(FRAC - 1){1'b0}}};
  endfunction

  // reset synchroniser
  logic [1:0] reset_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};
  logic ref_rst_n;
  assign ref_rst_n = reset_sync[1];

  // register block
  logic             ctrl_enable;
  logic [1:0]       ctrl_mode;
  logic [2:0]       ctrl_set;
  logic [3:0]       ratio;
  logic [15:0]      gain, lock_gain;
  logic [6:0]       manual_band, manual_fine;
  logic [FRAC-1:0]  manual_frac;
  logic [7:0]       lock_count;
  logic [3:0]       lol_count;
  logic [2:0]       set_index;
  logic [7:0][6:0]  set_band, set_fine;
  logic [7:0][15:0] set_gain, set_lock_gain;
  logic [7:0][3:0]  set_ratio;
  logic [7:0]       set_filled;
  logic             refused;

  state_t           state;
  logic [6:0]       band_q, fine_q;
  logic             direct;
  // the fractions are observed by the cosim harness only
  /* verilator lint_off UNUSEDSIGNAL */
  logic [W-1:0]     integ, code;
  /* verilator lint_on UNUSEDSIGNAL */

  // write checks
  logic       ratio_ok, ctrl_ok, lockcfg_ok, index_ok, write_ok, write, start, reload, store;
  logic [2:0] write_set;

  assign write_set  = reg_wdata[6:4];
  assign ratio_ok   = reg_wdata >= 16'd8 && reg_wdata <= 16'd15;
  assign ctrl_ok    = reg_wdata[3:2] != 2'd3
                      && !(reg_wdata[1] && reg_wdata[0] && reg_wdata[3:2] == MODE_RELOAD
                           && !set_filled[write_set]);
  assign lockcfg_ok = reg_wdata[7:0] != 8'd0 && reg_wdata[11:8] != 4'd0;
  assign index_ok   = reg_wdata <= 16'd7;

  always_comb
    case (reg_addr)
      ADDR_CTRL:                  write_ok = ctrl_ok;
      ADDR_RATIO, ADDR_SET_RATIO: write_ok = ratio_ok;
      ADDR_LOCKCFG:               write_ok = lockcfg_ok;
      ADDR_SET_INDEX:             write_ok = index_ok;
      default:                    write_ok = 1'b1;
    endcase

  assign write  = reg_we && write_ok;
  assign start  = write && reg_addr == ADDR_CTRL && reg_wdata[1] && reg_wdata[0];
  assign reload = start && reg_wdata[3:2] == MODE_RELOAD;
  assign store  = write && reg_addr == ADDR_CTRL && reg_wdata[7];

  always_ff @(posedge clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      ctrl_enable <= 1'b0;
      ctrl_mode   <= MODE_MANUAL;
      ctrl_set    <= '0;
      manual_band <= 7'd64;
      manual_fine <= 7'd64;
      manual_frac <= '0;
      lock_count  <= 8'd40;
      lol_count   <= 4'd4;
      set_index   <= '0;
      set_band    <= {8{7'd64}};
      set_fine    <= {8{7'd64}};
      set_gain    <= {8{GAIN_RESET}};
      set_lock_gain <= {8{LOCKGAIN_RESET}};
      set_ratio   <= {8{4'd10}};
      set_filled  <= '0;
      refused     <= 1'b0;
    end else begin
      if (reg_we && !write_ok) refused <= 1'b1;

      if (write)
        case (reg_addr)
          ADDR_CTRL: begin
            ctrl_enable <= reg_wdata[0];
            ctrl_mode   <= reg_wdata[3:2];
            ctrl_set    <= write_set;
          end
          ADDR_STATUS:  if (reg_wdata[8]) refused <= 1'b0;
          ADDR_MANUAL: begin
            manual_band <= reg_wdata[6:0];
            manual_fine <= reg_wdata[13:7];
          end
          ADDR_LOCKCFG: begin
            lock_count <= reg_wdata[7:0];
            lol_count  <= reg_wdata[11:8];
          end
          ADDR_MANFRAC:   manual_frac <= reg_wdata[FRAC-1:0];
          ADDR_SET_INDEX: set_index <= reg_wdata[2:0];
          ADDR_SET_CODES: begin
            set_band[set_index]   <= reg_wdata[6:0];
            set_fine[set_index]   <= reg_wdata[13:7];
            set_filled[set_index] <= 1'b1;
          end
          ADDR_SET_GAIN:  set_gain[set_index] <= reg_wdata;
          ADDR_SET_RATIO: set_ratio[set_index] <= reg_wdata[3:0];
          ADDR_SET_LOCKGAIN: set_lock_gain[set_index] <= reg_wdata;
          default: ;
        endcase

      // a store takes the codes before a start in the same write
      if (store) begin
        set_band[write_set]   <= band_q;
        set_fine[write_set]   <= direct ? fine_q : integ[W-1 -: 7];
        set_gain[write_set]   <= gain;
        set_lock_gain[write_set] <= lock_gain;
        set_ratio[write_set]  <= ratio;
        set_filled[write_set] <= 1'b1;
      end
    end

  // 10/N in sixteenths
  function automatic logic [4:0] scale_of(input logic [3:0] r);
    case (r)
      4'd8:    return 5'd20;
      4'd9:    return 5'd18;
      4'd11:   return 5'd15;
      4'd12:   return 5'd13;
      4'd13:   return 5'd12;
      4'd14:   return 5'd11;
      4'd15:   return 5'd11;
      default: return 5'd16;
    endcase
  endfunction

  // gain unit, mantissa * scale << (FRAC - shift)
  function automatic logic [U-1:0] unit_of(input logic [3:0] mant, input logic [3:0] shift,
                                           input logic [4:0] scale);
    return (U'(mant) * U'(scale)) << (FRAC - int'(shift));
  endfunction

  // a gain word as the PI takes it: low four bits and high part of each unit, three times each
  // high part, the sum of the high parts and three times it
  typedef struct packed {
    logic [3:0]   kp_low, ki_low;
    logic [U-5:0] kp_high, ki_high;
    logic [U-3:0] kp_triple, ki_triple;
    logic [U-4:0] pair_high;
    logic [U-2:0] pair_triple;
  } pi_gain_t;

  function automatic pi_gain_t pi_gain_of(input logic [15:0] word, input logic [3:0] r);
    logic [U-1:0] kp, ki;
    kp = unit_of(word[15:12], word[11:8], scale_of(r));
    ki = unit_of(word[7:4], word[3:0], scale_of(r));
    pi_gain_of.kp_low      = kp[3:0];
    pi_gain_of.ki_low      = ki[3:0];
    pi_gain_of.kp_high     = kp[U-1:4];
    pi_gain_of.ki_high     = ki[U-1:4];
    pi_gain_of.kp_triple   = (U - 2)'(kp[U-1:4]) * (U - 2)'(3);
    pi_gain_of.ki_triple   = (U - 2)'(ki[U-1:4]) * (U - 2)'(3);
    pi_gain_of.pair_high   = (U - 3)'(kp[U-1:4]) + (U - 3)'(ki[U-1:4]);
    pi_gain_of.pair_triple = (U - 1)'(pi_gain_of.pair_high) * (U - 1)'(3);
  endfunction

  // Gain words and their units, next state. The units of the pair in use (GAIN until the first
  // lock, LOCKGAIN while the window is on) are registered beside the words, so that a unit
  // changes at the same edge as its word or the window.
  logic [3:0]       ratio_next;
  logic [15:0]      gain_next, lock_gain_next;
  pi_gain_t         pi_gain;
  logic             window_next;

  always_comb begin
    ratio_next     = ratio;
    gain_next      = gain;
    lock_gain_next = lock_gain;
    if (write && reg_addr == ADDR_RATIO)    ratio_next     = reg_wdata[3:0];
    if (write && reg_addr == ADDR_GAIN)     gain_next      = reg_wdata;
    if (write && reg_addr == ADDR_LOCKGAIN) lock_gain_next = reg_wdata;
    if (reload) begin
      gain_next      = set_gain[write_set];
      lock_gain_next = set_lock_gain[write_set];
      ratio_next     = set_ratio[write_set];
    end
  end

  always_ff @(posedge clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      ratio      <= 4'd10;
      gain       <= GAIN_RESET;
      lock_gain  <= LOCKGAIN_RESET;
      pi_gain    <= pi_gain_of(GAIN_RESET, 4'd10);
    end else begin
      ratio      <= ratio_next;
      gain       <= gain_next;
      lock_gain  <= lock_gain_next;
      pi_gain    <= window_next ? pi_gain_of(lock_gain_next, ratio_next)
                                : pi_gain_of(gain_next, ratio_next);
    end

  // race result and window sample, on the falling edge
  logic race_fast, window_miss;
  always_ff @(negedge clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      race_fast   <= 1'b0;
      window_miss <= 1'b0;
    end else begin
      race_fast   <= fd_valid && fd_fast;
      window_miss <= !(fd_valid && fd_in_window);
    end

  // search bookkeeping
  logic [1:0]  beat;
  logic [2:0]  bit_index;
  logic        first, all_fast, all_slow, stepped;
  logic [6:0]  bit_mask, band_kept, fine_kept;
  logic        all_fast_now, all_slow_now;

  assign bit_mask     = 7'd1 << bit_index;
  assign band_kept    = race_fast ? band_q : band_q & ~bit_mask;
  assign fine_kept    = race_fast ? fine_q : fine_q & ~bit_mask;
  assign all_fast_now = all_fast && race_fast;
  assign all_slow_now = all_slow && !race_fast;

  // whether a race can follow the one in flight
  logic another;
  always_comb
    case (state)
      FINE:     another = bit_index != 3'd0 || all_fast || all_slow;
      FINE_END: another = !stepped && band_q != 7'd0;
      default:  another = 1'b1;
    endcase

  // failure watch
  logic        calibrating, saturated;
  logic [10:0] lock_timer;
  logic [5:0]  saturated_count;
  logic [4:0]  taps;
  logic [6:0]  code_int;
  logic        run;

  assign code_int  = code[W-1 -: 7];
  assign saturated = run && taps == 5'd16 && (code_int == 7'd0 || code_int == 7'd127);

  // sequencer
  logic [W-1:0] preset;

  always_ff @(posedge clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state           <= IDLE;
      band_q          <= 7'd64;
      fine_q          <= 7'd64;
      preset          <= W'(64) << FRAC;
      fd_arm          <= 1'b0;
      pfd_enable      <= 1'b0;
      direct          <= 1'b0;
      beat            <= '0;
      bit_index       <= '0;
      first           <= 1'b0;
      all_fast        <= 1'b0;
      all_slow        <= 1'b0;
      stepped         <= 1'b0;
      calibrating     <= 1'b0;
      lock_timer      <= '0;
      saturated_count <= '0;
      cal_fail        <= 1'b0;
    end else if (!ctrl_enable && !start) begin
      state       <= IDLE;
      fd_arm      <= 1'b0;
      pfd_enable  <= 1'b0;
      direct      <= 1'b0;
      calibrating <= 1'b0;
    end else if (start) begin
      pfd_enable      <= 1'b0;
      cal_fail        <= 1'b0;
      lock_timer      <= '0;
      saturated_count <= '0;
      case (reg_wdata[3:2])
        MODE_SEARCH: begin
          state       <= BAND;
          band_q      <= 7'd64;
          fine_q      <= 7'd64;
          bit_index   <= 3'd6;
          first       <= 1'b1;
          all_fast    <= 1'b1;
          all_slow    <= 1'b1;
          stepped     <= 1'b0;
          beat        <= 2'd0;
          fd_arm      <= 1'b1;
          direct      <= 1'b1;
          calibrating <= 1'b1;
        end
        MODE_RELOAD: begin
          state       <= PRESET;
          band_q      <= set_band[write_set];
          preset      <= preset_of(set_fine[write_set]);
          beat        <= 2'd1;
          fd_arm      <= 1'b0;
          direct      <= 1'b0;
          calibrating <= 1'b1;
        end
        default: begin
          state       <= ARM;
          band_q      <= manual_band;
          preset      <= {manual_fine, manual_frac};
          fd_arm      <= 1'b1;
          direct      <= 1'b0;
          calibrating <= 1'b0;
        end
      endcase
    end else begin
      beat <= beat + 2'd1;

      case (state)
        // freqdet sees arm at this edge (k)
        ARM: begin
          fd_arm <= 1'b0;
          direct <= 1'b0;
          state  <= RESTART;
        end
        RESTART: state <= PARK;
        // release follows this edge (k + 2)
        PARK: begin
          pfd_enable <= 1'b1;
          state      <= ENABLE;
        end
        ENABLE: state <= TRACK;

        // One decision every four edges: arm at a, code at a + 1, release after a + 3, race
        // sampled on the fall after a + 4. The next arm leaves at a + 4, before the result is
        // known, and the next trial code follows at a + 5, one edge before its hold. An arm
        // that turns out not to be needed gives one restart whose race is ignored.
        BAND, BAND_END, FINE, FINE_END: begin
          if (beat == 2'd3) fd_arm <= another;
          if (beat == 2'd0) begin
            fd_arm <= 1'b0;
            first  <= 1'b0;
            if (!first) begin
              all_fast <= all_fast_now;
              all_slow <= all_slow_now;
              case (state)
                BAND:
                  if (bit_index != 3'd0) begin
                    band_q    <= band_kept | (bit_mask >> 1);
                    bit_index <= bit_index - 3'd1;
                  end else if (all_fast_now) begin
                    band_q <= 7'd127;
                    fine_q <= 7'd127;
                    state  <= BAND_END;
                  end else if (all_slow_now) begin
                    band_q <= 7'd0;
                    fine_q <= 7'd0;
                    state  <= BAND_END;
                  end else begin
                    band_q    <= band_kept;
                    fine_q    <= 7'd64;
                    bit_index <= 3'd6;
                    all_fast  <= 1'b1;
                    all_slow  <= 1'b1;
                    state     <= FINE;
                  end

                // band 127 still fast at fine 127, or band 0 still slow at fine 0
                BAND_END:
                  if (band_q == 7'd127 ? race_fast : !race_fast) begin
                    cal_fail    <= 1'b1;
                    calibrating <= 1'b0;
                    state       <= FAIL;
                  end else begin
                    fine_q    <= 7'd64;
                    bit_index <= 3'd6;
                    all_fast  <= 1'b1;
                    all_slow  <= 1'b1;
                    state     <= FINE;
                  end

                FINE:
                  if (bit_index != 3'd0) begin
                    fine_q    <= fine_kept | (bit_mask >> 1);
                    bit_index <= bit_index - 3'd1;
                  end else if (all_fast_now) begin
                    if (band_q == 7'd127) begin
                      cal_fail    <= 1'b1;
                      calibrating <= 1'b0;
                      state       <= FAIL;
                    end else if (!stepped) begin
                      band_q    <= band_q + 7'd1;
                      stepped   <= 1'b1;
                      fine_q    <= 7'd64;
                      bit_index <= 3'd6;
                      all_fast  <= 1'b1;
                      all_slow  <= 1'b1;
                    end else begin
                      fine_q <= 7'd127;
                      preset <= preset_of(7'd127);
                      state  <= PRESET;
                    end
                  end else if (all_slow_now) begin
                    fine_q <= 7'd0;
                    state  <= FINE_END;
                  end else begin
                    fine_q <= fine_kept;
                    preset <= preset_of(fine_kept);
                    state  <= PRESET;
                  end

                // fine 0 is only raced when every fine decision was slow
                default:
                  if (race_fast || (stepped && band_q != 7'd0)) begin
                    preset <= preset_of(7'd0);
                    state  <= PRESET;
                  end else if (band_q == 7'd0) begin
                    cal_fail    <= 1'b1;
                    calibrating <= 1'b0;
                    state       <= FAIL;
                  end else begin
                    band_q    <= band_q - 7'd1;
                    stepped   <= 1'b1;
                    fine_q    <= 7'd64;
                    bit_index <= 3'd6;
                    all_fast  <= 1'b1;
                    all_slow  <= 1'b1;
                    state     <= FINE;
                  end
              endcase
            end
          end
        end

        // The preset reaches the sigma-delta before the closing arm, which also keeps four
        // edges between arms when a search leaves a restart in flight.
        PRESET:
          if (beat == 2'd3) begin
            fd_arm <= 1'b1;
            state  <= ARM;
          end

        default: ;
      endcase

      // calibration failure until the first lock
      if (calibrating) begin
        lock_timer      <= lock_timer + 11'd1;
        saturated_count <= saturated ? saturated_count + 6'd1 : '0;
        if (locked) calibrating <= 1'b0;
        else if (lock_timer == 11'(TIMEOUT - 1)
                 || (saturated && saturated_count == 6'(SATURATED - 1))) begin
          cal_fail    <= 1'b1;
          calibrating <= 1'b0;
          fd_arm      <= 1'b0;
          pfd_enable  <= 1'b0;
          state       <= FAIL;
        end
      end
    end

  // The first compared reading after a restart comes with fb beyond the TDC's range and settles
  // after the update's capture (SNIPE design review, DR36), so the loop runs from the next edge.
  logic tracking;
  always_ff @(posedge clk or negedge ref_rst_n)
    if (!ref_rst_n) tracking <= 1'b0;
    else            tracking <= state == TRACK;

  assign run = state == TRACK && tracking;

  // PI filter
  // d is observed by the cosim harness only
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [6:0] d;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [11:0]       word_even, word_odd;
  logic              toggle;
  logic [6:0]        fine_sd;

  logic window, window_armed;

  snipe_pi #(.FRAC(FRAC)) u_pi (
    .clk         (clk),
    .rst_n       (ref_rst_n),
    .tdc         (tdc),
    .tdc_sign    (tdc_sign),
    .run         (run),
    .preset      (preset),
    .kp_low      (pi_gain.kp_low),
    .kp_high     (pi_gain.kp_high),
    .kp_triple   (pi_gain.kp_triple),
    .ki_low      (pi_gain.ki_low),
    .ki_high     (pi_gain.ki_high),
    .ki_triple   (pi_gain.ki_triple),
    .pair_high   (pi_gain.pair_high),
    .pair_triple (pi_gain.pair_triple),
    .integ       (integ),
    .code        (code),
    .d           (d),
    .taps        (taps),
    .word_even   (word_even),
    .word_odd    (word_odd),
    .toggle      (toggle)
  );

  snipe_sd u_sd (
    .clk_sd    (clk_sd),
    .rst_n     (rst_n),
    .word_even (word_even),
    .word_odd  (word_odd),
    .toggle    (toggle),
    .fine      (fine_sd)
  );

  // clk_sd stops while the ring is held, so search trials bypass the sigma-delta
  assign fine = direct ? fine_q : fine_sd;

  // lock and loss of lock
  logic [7:0] good_count;
  logic [3:0] bad_count, miss_count;

  // window mode: on at the first lock, off at lol or with the loop stopped
  always_comb begin
    window_next = window;
    if (!run) window_next = 1'b0;
    else begin
      if (taps <= 5'd2 && !locked && good_count >= lock_count - 8'd1) window_next = 1'b1;
      if (window && window_armed && window_miss && miss_count >= lol_count - 4'd1)
        window_next = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      locked       <= 1'b0;
      lol          <= 1'b0;
      window       <= 1'b0;
      window_armed <= 1'b0;
      good_count   <= '0;
      bad_count    <= '0;
      miss_count   <= '0;
    end else begin
      if (write && reg_addr == ADDR_STATUS && reg_wdata[1]) lol <= 1'b0;

      window <= window_next;

      if (!run) begin
        locked       <= 1'b0;
        window_armed <= 1'b0;
        good_count   <= '0;
        bad_count    <= '0;
        miss_count   <= '0;
      end else begin
        window_armed <= window;

        // tap rule
        if (taps <= 5'd2) begin
          bad_count <= '0;
          if (!locked) begin
            // >=, so that a count lowered below a running one ends it at once
            if (good_count >= lock_count - 8'd1) locked <= 1'b1;
            good_count <= good_count + 8'd1;
          end
        end else begin
          good_count <= '0;
          if (locked) begin
            if (bad_count >= lol_count - 4'd1) locked <= 1'b0;
            bad_count <= bad_count + 4'd1;
          end
        end

        // window rule, from the second edge in window mode
        if (window && window_armed) begin
          if (!window_miss) miss_count <= '0;
          else if (miss_count >= lol_count - 4'd1) begin
            lol          <= 1'b1;
            locked       <= 1'b0;
            window_armed <= 1'b0;
            good_count   <= '0;
            bad_count    <= '0;
            miss_count   <= '0;
          end else miss_count <= miss_count + 4'd1;
        end
      end
    end

  assign band    = band_q;
  assign n       = ratio;
  assign fd_mode = window;

  // read back
  logic busy;
  assign busy = state != IDLE && state != FAIL;

  always_comb
    case (reg_addr)
      ADDR_CTRL:      reg_rdata = {9'b0, ctrl_set, ctrl_mode, 1'b0, ctrl_enable};
      ADDR_RATIO:     reg_rdata = {12'b0, ratio};
      ADDR_GAIN:      reg_rdata = gain;
      ADDR_STATUS:    reg_rdata = {7'b0, refused, state, busy, cal_fail, lol, locked};
      ADDR_CODES:     reg_rdata = {2'b0, direct ? fine_q : code_int, band_q};
      ADDR_MANUAL:    reg_rdata = {2'b0, manual_fine, manual_band};
      ADDR_LOCKCFG:   reg_rdata = {4'b0, lol_count, lock_count};
      ADDR_MANFRAC:   reg_rdata = {{(16 - FRAC){1'b0}}, manual_frac};
      ADDR_SET_INDEX: reg_rdata = {set_filled, 5'b0, set_index};
      ADDR_SET_CODES: reg_rdata = {2'b0, set_fine[set_index], set_band[set_index]};
      ADDR_SET_GAIN:  reg_rdata = set_gain[set_index];
      ADDR_SET_RATIO: reg_rdata = {12'b0, set_ratio[set_index]};
      ADDR_LOCKGAIN:  reg_rdata = lock_gain;
      ADDR_SET_LOCKGAIN: reg_rdata = set_lock_gain[set_index];
      default:        reg_rdata = '0;
    endcase

endmodule
