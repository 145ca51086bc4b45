`timescale 1ns / 1fs

// Self-checking bench of snipe_ctrl closed around event models of the DCO, divider, freqdet and
// TDC. It covers the searches and end codes, code sets, lock and loss of lock (also with LOCKCFG
// lowered during a count and with window misses that do not come in a row), calibration failure,
// the write checks (every checked field at its bounds, past its width and out of range alone,
// with every register read back), and the gain pairs: GAIN until the first lock, LOCKGAIN from it
// until lol or a new start, each scaled by 10/N, integrator and code checked update by update.
// The DCO period grows by a fixed ratio per band and per fine LSB, in the shape of the dco bench's
// table, and its clk_sd stops while the ring is held. Some cases start the ring as late after a
// release as the transistor loop does. The TDC's bits that change at a reading are unknown from
// the later edge until the reading settles, and the bus reaches the controller as late as the
// flow's constraint allows, so an update that takes a reading settled later than the input
// delay after the rising edge takes unknown bits.
module snipe_logic_tb;

  localparam real T_REF      = 3.2;
  localparam real COARSE     = 0.025;   // period ratio per band, less one
  localparam real FINE_RANGE = 0.06;    // period ratio from fine 0 to 127, less one
  localparam real FIRST      = 0.010;   // ring's first edge after release
  localparam real RESOLVE    = 0.020;   // race flop resolution
  localparam real WINDOW     = 0.040;
  // TDC outputs settled 300 ps after the later of the ref and fb edges (SNIPE pfd_tdc page)
  localparam real TDC_SETTLE = 0.3;
  // the flow's input delay of tdc and tdc_sign: the TDC's range at ss, 115.6 ps, and its
  // settling, with margin
  localparam real TDC_VALID  = 0.45;
  // Forced slip in lock: fb late by this at the next edge, so that the reading that changes
  // still settles inside the input delay. A 300 ps slip gives an update an unsettled reading
  // (failure note on the first reading after a restart).
  localparam real SLIP       = TDC_VALID - TDC_SETTLE - 0.02;
  localparam int  FRAC       = 15;
  // first compared fb edge after a restart, with the DCO on target: 347.4 ps late at tt and
  // N = 10 (SNIPE closed loop, transistor restart fit of the clean-clone run of commit 544e465)
  localparam real RESTART_OFFSET = 0.3474;

  logic        clk = 1'b0, rst_n = 1'bx, dco = 1'b0, fb = 1'b0, clk_sd = 1'b0;
  logic [15:0] tdc = '0, tdc_pins = '0;
  logic        tdc_sign = 1'b0, sign_pin = 1'b0, race_fast = 1'b0, race_valid = 1'b0, in_window = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [6:0]  band, fine;
  logic [3:0]  n;
  logic        fd_arm, fd_mode, pfd_enable, locked, lol, cal_fail;
  logic [15:0] reg_rdata;

  // LOCKCFG at reset: loss-of-lock count 4, lock count LOCK_COUNT
  localparam int          LOCK_COUNT    = 40;
  localparam logic [15:0] LOCKCFG_RESET = 16'h0400 | 16'(LOCK_COUNT);

  snipe_ctrl dut (
    .clk (clk), .clk_sd (clk_sd), .rst_n (rst_n), .tdc (tdc), .tdc_sign (tdc_sign),
    .fd_fast (race_fast), .fd_in_window (in_window), .fd_valid (fd_mode || race_valid),
    .band (band), .fine (fine), .n (n), .fd_arm (fd_arm), .fd_mode (fd_mode),
    .pfd_enable (pfd_enable), .locked (locked), .lol (lol), .cal_fail (cal_fail),
    .reg_addr (reg_addr), .reg_wdata (reg_wdata), .reg_we (reg_we), .reg_rdata (reg_rdata)
  );

  always #(T_REF / 2) clk = ~clk;

  // case settings
  real t_top       = 0.1;    // period at band 0, fine 0
  int  wide_band   = -1;     // band whose step to the next is wide_step
  real wide_step   = COARSE;
  real skew        = 0.0;    // relative period shift
  real race_offset = 0.0;    // fb side of the race late by this
  real tdc_step    = 0.0058;
  real jitter      = 0.0;    // peak reference jitter at the PFD
  real slip        = 0.0;    // one-off phase step of the ring
  real restart_late = 0.0;   // ring's start after FIRST, matched on the race's reference side
  bit  force_miss   = 1'b0;  // window read as a miss

  function automatic real table_period(input real band_code, input real fine_code);
    real t;
    t = t_top * $pow(1.0 + COARSE, band_code) * $pow(1.0 + FINE_RANGE, fine_code / 127.0);
    if (wide_band >= 0 && band_code > wide_band) t = t * (1.0 + wide_step) / (1.0 + COARSE);
    return t;
  endfunction

  function automatic real period(input logic [6:0] band_code, input logic [6:0] fine_code);
    if ((^{band_code, fine_code}) === 1'bx) return table_period(64.0, 64.0) * (1.0 + skew);
    return table_period(real'(band_code), real'(fine_code)) * (1.0 + skew);
  endfunction

  // t_top for which the target of ratio lies at a band and fraction of fine codes
  function automatic real top_for(input int ratio, input real band_code, input real fine_code);
    return T_REF / ratio / table_period(band_code, fine_code) * t_top;
  endfunction

  // DCO, stopped by hold and started by the release
  event stop_ring, start_ring;
  real  slip_now;

  initial forever begin
    fork : ring
      forever begin
        #(period(band, fine) / 2);
        if (slip != 0.0) begin
          slip_now = slip;
          slip = 0.0;
          #(slip_now);
        end
        dco = ~dco;
      end
      @(stop_ring);
    join_any
    disable ring;
    dco = 1'b0;
    @(start_ring);
    #(FIRST + restart_late);
    dco = 1'b1;
  end

  // divider and clk_sd; the first edge after a release is not counted
  int count = 0, quarter = 0;
  bit divider_reset = 1'b0, skip = 1'b0;
  always @(posedge dco) begin
    quarter = (quarter + 1) % 2;
    if (quarter == 0) clk_sd = ~clk_sd;
    if (divider_reset) count = 0;
    else if (skip) skip = 1'b0;
    else begin
      count = count + 1;
      if (count == n) begin
        count = 0;
        fb = 1'b1;
      end else if (count == n / 2) fb = 1'b0;
    end
  end

  // freqdet: restart at edge k (arm seen), hold at k + 1, release at k + 2, race to k + 3
  int  release_stage = 0;
  real t_release, fb_first, t_fb;
  bit  racing = 1'b0;
  int  races = 0, unsettled = 0, moves = 0;

  always @(posedge fb) begin
    t_fb = $realtime;
    if (racing && fb_first < 0) fb_first = $realtime;
  end

  task automatic race;
    real reference_side;
    reference_side = t_release + T_REF + FIRST + restart_late;
    #(T_REF + FIRST + restart_late + (race_offset < 0 ? -race_offset : race_offset) + RESOLVE);
    race_fast  = fb_first >= 0 && fb_first + race_offset < reference_side;
    race_valid = 1'b1;
    racing     = 1'b0;
    // the closing restart also races, with the PFD already enabled
    if (!pfd_enable) begin
      races++;
      unsettled += moves;
    end
  endtask

  always @(posedge clk)
    if (fd_arm) begin
      divider_reset = 1'b1;
      fb = 1'b0;
      race_valid = 1'b0;
      race_fast = 1'b0;
      release_stage = 1;
    end else if (release_stage == 1) begin
      -> stop_ring;
      racing = !fd_mode;
      fb_first = -1.0;
      moves = 0;
      release_stage = 2;
    end else if (release_stage == 2) begin
      divider_reset = 1'b0;
      skip = 1'b1;
      t_release = $realtime;
      -> start_ring;
      release_stage = 0;
      if (racing) fork race(); join_none
    end

  // trial codes must not move from hold to the race's end
  always @(band, fine)
    if (racing) moves++;

  // window pair, read W after each reference edge
  bit window_read = 1'b0;
  always @(posedge clk) begin
    #(WINDOW);
    in_window = fd_mode && !force_miss && t_fb >= $realtime - 2 * WINDOW;
    window_read = fd_mode;
  end

  // PFD and TDC
  real  t_ref, error_ns, first_error_ns = 0.0;
  bit   first_compare = 1'b0;
  always @(posedge pfd_enable) first_compare = 1'b1;
  logic have_ref = 1'b0, have_fb = 1'b0;
  int   taps, seed = 1;

  task automatic measure;
    real         noise;
    logic [15:0] reading;
    logic        late;
    seed = (seed * 1103515245 + 12345) & 32'h7fff_ffff;
    noise = jitter * (2.0 * ((seed >> 12) % 1000) / 999.0 - 1.0);
    error_ns = t_fb - t_ref + noise;
    if (first_compare) begin
      first_error_ns = error_ns;
      first_compare = 1'b0;
      fork first_capture(); join_none
    end
    taps = int'($floor((error_ns < 0 ? -error_ns : error_ns) / tdc_step));
    if (taps > 16) taps = 16;
    reading = 16'((32'h1 << taps) - 1);
    late = error_ns > 0;
    // from the later edge, which is now
    foreach (reading[i]) if (tdc_pins[i] !== reading[i]) tdc_pins[i] = 1'bx;
    if (sign_pin !== late) sign_pin = 1'bx;
    tdc_pins <= #(TDC_SETTLE) reading;
    sign_pin <= #(TDC_SETTLE) late;
    have_ref = 1'b0;
    have_fb  = 1'b0;
  endtask

  always @(posedge clk)
    if (!pfd_enable) begin
      have_ref = 1'b0;
      have_fb  = 1'b0;
    end else begin
      t_ref = $realtime;
      have_ref = 1'b1;
      if (have_fb) measure();
    end

  always @(posedge fb)
    if (pfd_enable) begin
      have_fb = 1'b1;
      if (have_ref) measure();
    end

  // TDC to controller: input delay TDC_VALID after the rising edge, update at the falling one
  always @(tdc_pins) tdc <= #(T_REF / 2 - TDC_VALID) tdc_pins;
  always @(sign_pin) tdc_sign <= #(T_REF / 2 - TDC_VALID) sign_pin;

  // the first compared reading after a restart at its update's edge, and unknown readings taken
  bit first_unsettled = 1'b0;
  int tdc_settle_failures = 0, settle_kept = 0, slip_settle_failures = 0;
  task automatic first_capture;
    @(negedge clk);
    first_unsettled = (^{tdc, tdc_sign}) === 1'bx;
  endtask

  // unknown output bits at each rising edge once reset is asserted, worst kept
  int          unknowns = 0, unknowns_kept = 0, unknown_bits;
  logic [39:0] outputs;
  assign outputs = {band, fine, n, fd_arm, fd_mode, pfd_enable, locked, lol, cal_fail, reg_rdata};
  always @(posedge clk)
    if (rst_n !== 1'bx) begin
      unknown_bits = 0;
      foreach (outputs[i]) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_bits++;
      if (unknown_bits > unknowns) unknowns = unknown_bits;
    end

  // runs that the lock rules must count, from the model's own readings
  int good_run = 0, miss_run = 0, good_at_lock = -1, miss_at_lol = -1, ones;
  int window_misses = 0, longest_miss_run = 0;
  always @(negedge clk) begin
    #0.05;
    ones = 0;
    foreach (tdc[i]) ones += tdc[i];
    good_run = !dut.run ? 0 : ones <= 2 ? good_run + 1 : 0;
    miss_run = window_read && !in_window ? miss_run + 1 : 0;
    if (miss_run > 0) window_misses++;
    if (miss_run > longest_miss_run) longest_miss_run = miss_run;
  end
  always @(posedge locked) good_at_lock = good_run;

  // cycles slipped since the PFD was enabled
  int ref_count = 0, fb_count = 0;
  always @(posedge clk) ref_count = pfd_enable ? ref_count + 1 : 0;
  always @(posedge fb) fb_count = pfd_enable ? fb_count + 1 : 0;
  always @(posedge lol) miss_at_lol = miss_run;

  // PI check: every update, integrator and code, against the pair that fd_mode names, scaled by
  // 10/N in sixteenths
  // snipe_ctrl's reset words
  localparam logic [15:0] GAIN_AT_RESET = 16'h1216, LOCKGAIN_AT_RESET = 16'h141a;
  logic [15:0] gain_word = GAIN_AT_RESET, lock_word = LOCKGAIN_AT_RESET;
  int          acq_updates = 0, lock_updates = 0, pi_mismatches = 0, code_mismatches = 0;

  function automatic int scale_of(input logic [3:0] ratio);
    case (ratio)
      4'd8:  return 20;
      4'd9:  return 18;
      4'd10: return 16;
      4'd11: return 15;
      4'd12: return 13;
      4'd13: return 12;
      default: return 11;
    endcase
  endfunction

  // a term's magnitude is cut toward zero, so both signs of d give the same size
  function automatic longint term_of(input int magnitude, input logic [3:0] mantissa,
                                     input logic [3:0] shift, input int scale);
    return ((longint'(magnitude) * mantissa * scale) << (FRAC - shift)) >>> 4;
  endfunction

  function automatic longint clamp_code(input longint word);
    if (word < 0) return 0;
    if (word > (127 << FRAC)) return 127 << FRAC;
    return word;
  endfunction

  always @(negedge clk)
    if (rst_n === 1'b1 && dut.run) begin : pi_check
      longint      integ_old, integ_want, code_want, ki_term, kp_term;
      int          magnitude;
      logic [15:0] pair;
      bit          late;
      if ((^{tdc, tdc_sign}) === 1'bx) begin
        tdc_settle_failures++;
        if (tdc_settle_failures <= 5)
          $display("PI update at %.1f ns takes an unsettled TDC reading", $realtime);
      end
      integ_old = dut.integ;
      magnitude = 1;
      foreach (tdc[i]) magnitude += 2 * tdc[i];
      late = tdc_sign;
      pair = fd_mode ? lock_word : gain_word;
      ki_term = term_of(magnitude, pair[7:4], pair[3:0], scale_of(n));
      kp_term = term_of(magnitude, pair[15:12], pair[11:8], scale_of(n));
      integ_want = clamp_code(late ? integ_old - ki_term : integ_old + ki_term);
      code_want = clamp_code(late ? integ_want - kp_term : integ_want + kp_term);
      #0.01;
      if (fd_mode) lock_updates++;
      else         acq_updates++;
      if (dut.integ != integ_want) begin
        pi_mismatches++;
        if (pi_mismatches <= 5)
          $display("PI update at %.1f ns: integrator %0d, expected %0d (N %0d, pair %h, d %s%0d)",
                   $realtime, dut.integ, integ_want, n, pair, late ? "+" : "-", magnitude);
      end
      if (dut.code !== code_want) begin
        code_mismatches++;
        if (code_mismatches <= 5)
          $display("PI update at %.1f ns: code %0d, expected %0d (N %0d, pair %h, d %s%0d)",
                   $realtime, dut.code, code_want, n, pair, late ? "+" : "-", magnitude);
      end
    end

  // checks
  int    failures = 0, checks = 0;
  string case_name;
  string misses[$];

  task automatic expect_true(input string what, input bit good);
    checks++;
    if (!good) begin
      failures++;
      $display("FAIL %s: %s", case_name, what);
      if (misses.size() == 0 || misses[misses.size() - 1] != case_name) misses.push_back(case_name);
    end
  endtask

  task automatic expect_int(input string what, input longint got, input longint want);
    expect_true($sformatf("%s %0d, expected %0d", what, got, want), got == want);
  endtask

  // bus
  task automatic write_reg(input logic [3:0] addr, input logic [15:0] data);
    @(posedge clk) #0.1;
    reg_addr = addr;
    reg_wdata = data;
    reg_we = 1'b1;
    @(posedge clk) #0.1;
    reg_we = 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] addr, output logic [15:0] data);
    reg_addr = addr;
    #0.1 data = reg_rdata;
  endtask

  localparam logic [3:0] CTRL = 4'd0, RATIO = 4'd1, GAIN = 4'd2, STATUS = 4'd3, CODES = 4'd4,
                         MANUAL = 4'd5, LOCKCFG = 4'd6, MANFRAC = 4'd7, SET_INDEX = 4'd8,
                         SET_CODES = 4'd9, SET_GAIN = 4'd10, SET_RATIO = 4'd11,
                         LOCKGAIN = 4'd12, SET_LOCKGAIN = 4'd13;
  localparam logic [15:0] GO_SEARCH = 16'h0003, GO_MANUAL = 16'h000b;

  function automatic logic [15:0] go_reload(input int set);
    return 16'h0007 | 16'(set << 4);
  endfunction

  // DR23: fields of the checked registers, as in the register map. top is the highest bit that
  // the check compares, the whole word where the map says so.
  typedef struct packed {
    logic [3:0]  addr;
    logic [3:0]  lsb;
    logic [3:0]  width;
    logic [3:0]  top;
    logic [15:0] low;
    logic [15:0] high;
  } field_t;

  localparam int FIELDS = 8;
  field_t checked_fields[FIELDS] = '{
    '{CTRL,      4'd0, 4'd1, 4'd0,  16'd0, 16'd1},     // enable
    '{CTRL,      4'd2, 4'd2, 4'd3,  16'd0, 16'd2},     // mode, 3 refused
    '{CTRL,      4'd4, 4'd3, 4'd6,  16'd0, 16'd7},     // set
    '{RATIO,     4'd0, 4'd4, 4'd15, 16'd8, 16'd15},    // N, whole word
    '{LOCKCFG,   4'd0, 4'd8, 4'd7,  16'd1, 16'd255},   // lock count
    '{LOCKCFG,   4'd8, 4'd4, 4'd11, 16'd1, 16'd15},    // loss-of-lock count
    '{SET_INDEX, 4'd0, 4'd3, 4'd15, 16'd0, 16'd7},     // index, whole word
    '{SET_RATIO, 4'd0, 4'd4, 4'd15, 16'd8, 16'd15}     // N of the selected set, whole word
  };
  string field_names[FIELDS] = '{"CTRL enable", "CTRL mode", "CTRL set", "RATIO",
                                 "LOCKCFG lock count", "LOCKCFG loss-of-lock count",
                                 "SET_INDEX", "SET_RATIO"};

  // bits that a write ignores
  function automatic logic [15:0] ignored_bits(input logic [3:0] addr);
    case (addr)
      CTRL:    return 16'hff00;
      LOCKCFG: return 16'hf000;
      default: return 16'h0000;
    endcase
  endfunction

  // CTRL's start and store act rather than hold, so they are only set in words that must be
  // refused, where they must neither start nor store
  function automatic logic [15:0] action_bits(input logic [3:0] addr);
    return addr == CTRL ? 16'h0082 : 16'h0000;
  endfunction

  // what a taken write leaves in its register
  function automatic logic [15:0] held_bits(input logic [3:0] addr);
    case (addr)
      CTRL:    return 16'h007d;
      LOCKCFG: return 16'h0fff;
      default: return 16'h000f;
    endcase
  endfunction

  // field f at value, the register's other fields at their lowest or highest legal values
  function automatic logic [15:0] field_word(input int f, input int value, input bit others_high);
    field_t      field, other;
    logic [15:0] word;
    int          part;
    field = checked_fields[f];
    word = others_high ? ignored_bits(field.addr) : 16'h0000;
    for (int g = 0; g < FIELDS; g++) begin
      other = checked_fields[g];
      if (other.addr == field.addr) begin
        part = g == f ? value : others_high ? other.high : other.low;
        word = word | 16'(part << other.lsb);
      end
    end
    return word;
  endfunction

  function automatic bit has_others(input int f);
    field_t field, other;
    field = checked_fields[f];
    if (ignored_bits(field.addr) != 0) return 1'b1;
    for (int g = 0; g < FIELDS; g++) begin
      other = checked_fields[g];
      if (g != f && other.addr == field.addr) return 1'b1;
    end
    return 1'b0;
  endfunction

  // bounds, the first illegal value on each side within the compared bits, each bit alone, and
  // values past the field's width whose low bits are legal
  int field_values[$];

  task automatic values_of(input int f);
    field_t field;
    int     low, high, width, span;
    field = checked_fields[f];
    low = field.low;
    high = field.high;
    width = field.width;
    span = field.top - field.lsb + 1;
    field_values = {};
    add_value(low);
    add_value(high);
    if (low > 0) add_value(low - 1);
    if (high + 1 < (1 << span)) add_value(high + 1);
    for (int b = 0; b < width; b++) add_value(1 << b);
    for (int b = width; b < span; b++) begin
      add_value(low | (1 << b));
      add_value(high | (1 << b));
    end
  endtask

  task automatic add_value(input int value);
    foreach (field_values[i]) if (field_values[i] == value) return;
    field_values.push_back(value);
  endtask

  // every register, and each set's four words through SET_INDEX, which is then put back
  localparam int IMAGE = 14 + 4 * 8;
  logic [15:0] image_now[IMAGE], image_before[IMAGE], image_want[IMAGE];
  logic [3:0]  set_words[4] = '{SET_CODES, SET_GAIN, SET_RATIO, SET_LOCKGAIN};
  int          home_index = 5;

  task automatic read_image;
    logic [15:0] index, word;
    for (int addr = 0; addr < 14; addr++) begin
      read_reg(4'(addr), word);
      image_now[addr] = word;
    end
    index = image_now[SET_INDEX];
    for (int set = 0; set < 8; set++) begin
      write_reg(SET_INDEX, 16'(set));
      for (int k = 0; k < 4; k++) begin
        read_reg(set_words[k], word);
        image_now[14 + 4 * set + k] = word;
      end
    end
    write_reg(SET_INDEX, {13'b0, index[2:0]});
  endtask

  // the same start for every write, so that a value kept to its low bits reads as a change
  task automatic write_home;
    write_reg(CTRL, 16'h0008);
    write_reg(RATIO, 16'd10);
    write_reg(LOCKCFG, LOCKCFG_RESET);
    write_reg(SET_INDEX, 16'(home_index));
    write_reg(SET_RATIO, 16'd12);
    write_reg(STATUS, 16'h0100);
  endtask

  // one write: refused or taken, and every register as it was or as written
  task automatic check_write(input logic [3:0] addr, input logic [15:0] word, input bit legal);
    logic [15:0] status, index, got, want;
    int          off, first;
    string       place;
    write_home();
    read_image();
    foreach (image_now[i]) begin
      image_before[i] = image_now[i];
      image_want[i] = image_now[i];
    end
    index = image_before[SET_INDEX];
    if (legal)
      case (addr)
        SET_INDEX: begin
          image_want[SET_INDEX] = {index[15:8], 5'b0, word[2:0]};
          foreach (set_words[k]) image_want[set_words[k]] = image_before[14 + 4 * word[2:0] + k];
        end
        SET_RATIO: begin
          image_want[SET_RATIO] = word & 16'h000f;
          image_want[14 + 4 * index[2:0] + 2] = word & 16'h000f;
        end
        default: image_want[addr] = word & held_bits(addr);
      endcase
    write_reg(addr, word);
    read_reg(STATUS, status);
    expect_int($sformatf("word %h refused", word), status[8], !legal);
    read_image();
    off = 0;
    first = -1;
    foreach (image_now[i]) begin
      got = i == STATUS ? image_now[i] & 16'hfeff : image_now[i];
      want = i == STATUS ? image_want[i] & 16'hfeff : image_want[i];
      if (got !== want) begin
        off++;
        if (first < 0) first = i;
      end
    end
    if (first >= 0) begin
      if (first < 14) place = $sformatf("register %0d", first);
      else place = $sformatf("set %0d word %0d", (first - 14) / 4, (first - 14) % 4);
      $display("%s, word %h: %s reads %h, expected %h", case_name, word, place, image_now[first],
               image_want[first]);
    end
    expect_int($sformatf("word %h words off", word), off, 0);
  endtask

  // one start, watched until lock, cal_fail or a limit; times in ns from the start edge
  real t_start, lock_ns, fail_ns;
  int  searched_band, searched_fine, arms;
  bit  watching = 1'b0;

  always @(posedge clk) if (watching && fd_arm) arms++;
  always @(posedge pfd_enable) if (watching) begin
    searched_band = band;
    searched_fine = dut.fine_q;
  end

  task automatic start_and_watch(input logic [15:0] ctrl, input real limit_ns);
    // a restart left in flight by the last case ends first
    repeat (6) @(posedge clk);
    races = 0;
    unsettled = 0;
    arms = 0;
    searched_band = -1;
    searched_fine = -1;
    watching = 1'b1;
    write_reg(CTRL, ctrl);
    watch(limit_ns);
  endtask

  // from the edge that took the last write
  task automatic watch(input real limit_ns);
    lock_ns = -1.0;
    fail_ns = -1.0;
    watching = 1'b1;
    t_start = $realtime - 0.1;
    while ($realtime - t_start < limit_ns && lock_ns < 0 && fail_ns < 0) begin
      @(posedge clk) #0.2;
      if (locked && lock_ns < 0) lock_ns = $realtime - 0.2 - t_start;
      if (cal_fail && fail_ns < 0) fail_ns = $realtime - 0.2 - t_start;
    end
    watching = 1'b0;
  endtask

  // the settled PFD error over some cycles
  task automatic settled_error(input int cycles, output real worst_ps);
    worst_ps = 0.0;
    repeat (cycles) begin
      @(negedge clk) #0.1;
      if ((error_ns < 0 ? -error_ns : error_ns) * 1000 > worst_ps)
        worst_ps = (error_ns < 0 ? -error_ns : error_ns) * 1000;
    end
  endtask

  // the loop is stopped before the model changes, and the sticky flags are cleared
  task automatic reset_model;
    write_reg(CTRL, 16'h0008);
    write_reg(STATUS, 16'h0102);
    wide_band = -1;
    skew = 0.0;
    race_offset = 0.0;
    jitter = 0.0;
    slip = 0.0;
    restart_late = 0.0;
    force_miss = 1'b0;
    tdc_step = 0.0058;
  endtask

  // a search that must lock within 2 us with cal_fail low
  task automatic search_locks(input int ratio, input real limit_ns);
    real worst_ps;
    write_reg(RATIO, 16'(ratio));
    start_and_watch(GO_SEARCH, limit_ns);
    settled_error(50, worst_ps);
    $display("%s: band %0d fine %0d, %0d races, lock %.0f ns, settled error %.1f ps", case_name,
             searched_band, searched_fine, races, lock_ns, worst_ps);
    expect_true("locks within 2 us", lock_ns > 0 && lock_ns <= 2000.0);
    expect_true("cal_fail low", !cal_fail);
    expect_true("lol low", !lol);
    expect_true("settled error within 10 ps", worst_ps < 10.0);
    expect_int("trials moved inside a race", unsettled, 0);
    expect_int("good updates at lock", good_at_lock, LOCK_COUNT);
  endtask

  logic [15:0] data;
  logic [15:0] previous[12];
  real         worst_ps;
  real         offsets[4] = '{0.008, -0.008, 0.032, -0.032};
  real         tops[7] = '{0.0, 0.001, -0.001, 0.002, -0.002, 0.0025, -0.0025};
  int          fine_codes[8] = '{23, 70, 101, 12, 88, 45, 117, 64};
  logic [15:0] gains[8] = '{16'h347a, 16'h246a, 16'h357a, 16'h247a,
                            16'h346a, 16'h447a, 16'h345a, 16'h3479};
  logic [15:0] lock_gains[8] = '{16'hb719, 16'h9719, 16'hb619, 16'hb729,
                                 16'h5619, 16'hc81a, 16'hb71d, 16'h7718};
  int          ratios[3] = '{8, 10, 15};
  int          pinned;
  logic [15:0] snapshot[14];
  int          bad_indices[2] = '{8, 15};
  int          index_bands[2] = '{77, 25};
  int          index_fines[2] = '{33, 90};
  int          run_at_write, edges, lol_edge;
  bit          early_lol, window_kept, lol_seen, lock_lost, window_lost;
  real         late_ps;

  initial begin
    // reset
    #0.5 rst_n = 1'b0;
    #(5 * T_REF);
    case_name = "reset";
    expect_int("unknown output bits in reset", unknowns, 0);
    expect_int("band in reset", band, 64);
    expect_int("lol in reset", lol, 0);
    expect_int("cal_fail in reset", cal_fail, 0);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    t_top = top_for(10, 40, 64);
    write_reg(CTRL, 16'h0009);

    // gains at reset, then a search at every N with no gain written
    case_name = "gains at reset";
    read_reg(GAIN, data);
    expect_int("GAIN at reset", data, GAIN_AT_RESET);
    read_reg(LOCKGAIN, data);
    expect_int("LOCKGAIN at reset", data, LOCKGAIN_AT_RESET);
    for (int set = 0; set < 8; set++) begin
      write_reg(SET_INDEX, 16'(set));
      read_reg(SET_LOCKGAIN, data);
      expect_int($sformatf("SET_LOCKGAIN %0d at reset", set), data, LOCKGAIN_AT_RESET);
    end
    write_reg(SET_INDEX, 16'd0);
    for (int ratio = 8; ratio <= 15; ratio++) begin
      int acq, inlock;
      reset_model();
      case_name = $sformatf("reset gains, scaled at N = %0d", ratio);
      t_top = top_for(ratio, 45, 70.4);
      acq = acq_updates;
      inlock = lock_updates;
      search_locks(ratio, 2000.0);
      expect_true("updates with GAIN before lock", acq_updates > acq);
      expect_true("updates with LOCKGAIN in lock", lock_updates > inlock);
      expect_int("PI updates off their pair and scale", pi_mismatches, 0);
      expect_int("PI codes off their pair and scale", code_mismatches, 0);
    end

    // the pair in lock: from the first lock, back to GAIN at lol and at a new start
    begin
      int acq, inlock;
      reset_model();
      case_name = "LOCKGAIN switch";
      write_reg(LOCKGAIN, 16'h6729);
      lock_word = 16'h6729;
      read_reg(LOCKGAIN, data);
      expect_int("LOCKGAIN read back", data, 16'h6729);
      t_top = top_for(13, 45, 70.4);
      write_reg(RATIO, 16'd13);
      acq = acq_updates;
      inlock = lock_updates;
      start_and_watch(GO_SEARCH, 2000.0);
      expect_true("locks", locked);
      expect_true("GAIN until the first lock", acq_updates > acq && lock_updates == inlock);
      // window mode, and so LOCKGAIN, turns on at the lock's edge; the next update uses it
      expect_int("fd_mode at lock", fd_mode, 1);
      acq = acq_updates;
      settled_error(64, worst_ps);
      expect_true("LOCKGAIN in lock", lock_updates >= inlock + 64 && acq_updates == acq);
      slip = SLIP;
      repeat (12) @(posedge clk);
      #0.2 expect_int("lol after a slip", lol, 1);
      expect_int("fd_mode after lol", fd_mode, 0);
      acq = acq_updates;
      repeat (8) @(posedge clk);
      expect_true("GAIN after lol", acq_updates >= acq + 7);
      watch(2000.0);
      expect_true("relocks", locked);
      inlock = lock_updates;
      repeat (8) @(posedge clk);
      expect_true("LOCKGAIN after the relock", lock_updates >= inlock + 7);
      // a new start while in lock
      acq = acq_updates;
      inlock = lock_updates;
      start_and_watch(GO_SEARCH, 2000.0);
      expect_true("relocks after a new start", locked);
      expect_true("GAIN from the new start", acq_updates > acq);
      expect_int("PI updates off their pair and scale", pi_mismatches, 0);
      expect_int("PI codes off their pair and scale", code_mismatches, 0);
      write_reg(STATUS, 16'h0002);
      // a manual start: GAIN until its first lock, then LOCKGAIN
      reset_model();
      case_name = "LOCKGAIN switch, manual start";
      t_top = top_for(9, 45, 70.4);
      write_reg(RATIO, 16'd9);
      write_reg(MANUAL, {2'b0, 7'd70, 7'd45});
      write_reg(MANFRAC, 16'h2000);
      acq = acq_updates;
      inlock = lock_updates;
      start_and_watch(GO_MANUAL, 2000.0);
      expect_true("locks", locked);
      expect_true("GAIN until lock", acq_updates > acq && lock_updates == inlock);
      settled_error(30, worst_ps);
      expect_true("LOCKGAIN in lock", lock_updates >= inlock + 30);
      expect_true("settled error within 10 ps", worst_ps < 10.0);
      expect_int("PI updates off their pair and scale", pi_mismatches, 0);
      expect_int("PI codes off their pair and scale", code_mismatches, 0);
      write_reg(LOCKGAIN, LOCKGAIN_AT_RESET);
      lock_word = LOCKGAIN_AT_RESET;
    end

    // DR3: band tops near the target, detector start offsets
    foreach (tops[p])
      foreach (offsets[o]) begin
        case_name = $sformatf("DR3 top %+.2f%% offset %+.0f ps", tops[p] * 100, offsets[o] * 1000);
        reset_model();
        t_top = top_for(10, 40, 0) / (1.0 + tops[p]);
        race_offset = offsets[o];
        search_locks(10, 2000.0);
      end

    // DR7: end bands 1% either side of the N = 15 and N = 8 targets
    reset_model();
    case_name = "DR7 band 0 top 1% above N = 15";
    t_top = T_REF / 15 / 1.01;
    search_locks(15, 2000.0);
    expect_int("band", searched_band, 0);
    expect_int("races", races, 15);

    reset_model();
    case_name = "DR7 band 0 top 1% below N = 15";
    t_top = T_REF / 15 / 0.99;
    write_reg(RATIO, 16'd15);
    start_and_watch(GO_SEARCH, 1000.0);
    $display("%s: cal_fail %.0f ns after the start", case_name, fail_ns);
    expect_true("cal_fail within 110 ns", fail_ns > 0 && fail_ns <= 110.0);
    expect_int("locked", locked, 0);
    expect_int("pfd_enable", pfd_enable, 0);

    reset_model();
    case_name = "DR7 band 127 bottom 1% below N = 8";
    t_top = top_for(8, 127, 127) / 0.99;
    search_locks(8, 2000.0);
    expect_int("band", searched_band, 127);
    expect_int("races", races, 15);

    reset_model();
    case_name = "DR7 band 127 bottom 1% above N = 8";
    t_top = top_for(8, 127, 127) / 1.01;
    write_reg(RATIO, 16'd8);
    start_and_watch(GO_SEARCH, 1000.0);
    $display("%s: cal_fail %.0f ns after the start", case_name, fail_ns);
    expect_true("cal_fail within 110 ns", fail_ns > 0 && fail_ns <= 110.0);
    expect_int("locked", locked, 0);

    // DR10: targets at fine 85.3 and, after a band step over a wide coarse step, at 42.4
    foreach (ratios[r]) begin
      int ratio;
      ratio = ratios[r];
      reset_model();
      case_name = $sformatf("DR10 N = %0d target fine 85.3", ratio);
      t_top = top_for(ratio, 30, 85.3);
      search_locks(ratio, 2000.0);
      expect_int("band", searched_band, 30);
      expect_int("fine", searched_fine, 85);
      expect_int("races", races, 14);

      reset_model();
      case_name = $sformatf("DR10 N = %0d target fine 42.4 after a band step", ratio);
      wide_band = 29;
      wide_step = 0.0425;
      t_top = top_for(ratio, 30, 42.4);
      search_locks(ratio, 2000.0);
      expect_int("band", searched_band, 30);
      expect_int("fine", searched_fine, 42);
      expect_int("races", races, 21);
    end

    // DR12: slow drift with the fine code pinned, then a relock
    reset_model();
    case_name = "DR12 drift";
    t_top = top_for(10, 30, 116.0);
    search_locks(10, 2000.0);
    // ramp the table so that the code pins at 127 and the phase then drifts 1 ps a cycle
    pinned = -1;
    early_lol = 1'b0;
    window_kept = 1'b0;
    begin
      real final_skew;
      final_skew = T_REF / 10 * (1.0 - 1.0 / 3200.0) / table_period(30, 127) - 1.0;
      for (int cycle = 0; cycle < 2400 && !lol; cycle++) begin
        @(posedge clk) #0.2;
        if (cycle < 1600) skew = final_skew * (cycle + 1) / 1600.0;
        if (pinned < 0 && dut.code == (127 << FRAC)) pinned = cycle;
        if (pinned < 0 && lol) early_lol = 1'b1;
        if (!locked && fd_mode && !lol) window_kept = 1'b1;
      end
    end
    $display("%s: code pinned at cycle %0d, lol %0d", case_name, pinned, lol);
    expect_true("code pins", pinned >= 0);
    expect_true("lol low until the code pins", !early_lol);
    expect_true("window kept after the tap rule clears locked", window_kept);
    expect_true("lol sets", lol);
    expect_int("misses at lol", miss_at_lol, 4);
    expect_int("locked at lol", locked, 0);
    expect_int("fd_mode at lol", fd_mode, 0);
    skew = 0.0;
    watch(3000.0);
    expect_true("relocks", locked);
    expect_int("lol stays set", lol, 1);
    write_reg(STATUS, 16'h0002);
    expect_int("lol after write 1", lol, 0);
    expect_int("locked after clearing lol", locked, 1);

    // DR12: forced slip in lock, with the counts of LOCKCFG changed
    case_name = "DR12 slip";
    write_reg(LOCKCFG, 16'h0620);
    settled_error(64, worst_ps);
    expect_int("fd_mode in lock", fd_mode, 1);
    slip = SLIP;
    repeat (40) @(posedge clk);
    #0.2 expect_int("lol after the slip", lol, 1);
    expect_int("misses at lol", miss_at_lol, 6);
    watch(2000.0);
    expect_true("relocks", locked);
    expect_int("good updates at relock", good_at_lock, 32);
    expect_int("lol stays set", lol, 1);
    write_reg(STATUS, 16'h0002);
    expect_int("lol cleared", lol, 0);
    write_reg(LOCKCFG, LOCKCFG_RESET);

    // DR13: every set written and read back, then reloaded against its own table
    case_name = "DR13 sets";
    for (int set = 0; set < 8; set++) begin
      write_reg(SET_INDEX, 16'(set));
      write_reg(SET_CODES, {2'b0, 7'(fine_codes[set]), 7'(20 + 11 * set)});
      write_reg(SET_GAIN, gains[set]);
      write_reg(SET_RATIO, 16'(8 + set));
      write_reg(SET_LOCKGAIN, lock_gains[set]);
    end
    for (int set = 7; set >= 0; set--) begin
      write_reg(SET_INDEX, 16'(set));
      read_reg(SET_INDEX, data);
      expect_int($sformatf("set %0d index", set), data[2:0], set);
      expect_int("filled", data[15:8], 8'hff);
      read_reg(SET_CODES, data);
      expect_int($sformatf("set %0d codes", set), data,
                 {2'b0, 7'(fine_codes[set]), 7'(20 + 11 * set)});
      read_reg(SET_GAIN, data);
      expect_int($sformatf("set %0d gain", set), data, gains[set]);
      read_reg(SET_RATIO, data);
      expect_int($sformatf("set %0d ratio", set), data, 8 + set);
      read_reg(SET_LOCKGAIN, data);
      expect_int($sformatf("set %0d lock gain", set), data, lock_gains[set]);
    end
    for (int set = 0; set < 8; set++) begin
      reset_model();
      case_name = $sformatf("DR13 reload set %0d", set);
      t_top = top_for(8 + set, 20 + 11 * set, fine_codes[set] + 0.3);
      gain_word = gains[set];
      lock_word = lock_gains[set];
      start_and_watch(go_reload(set), 1000.0);
      settled_error(30, worst_ps);
      $display("%s: lock %.0f ns, %0d arms, settled error %.1f ps", case_name, lock_ns, arms,
               worst_ps);
      expect_true("locks within 1 us", lock_ns > 0 && lock_ns <= 1000.0);
      expect_int("band", band, 20 + 11 * set);
      expect_int("n", n, 8 + set);
      read_reg(GAIN, data);
      expect_int("gain", data, gains[set]);
      read_reg(LOCKGAIN, data);
      expect_int("lock gain", data, lock_gains[set]);
      expect_int("PI updates off their pair and scale", pi_mismatches, 0);
      expect_int("PI codes off their pair and scale", code_mismatches, 0);
      expect_int("arms (no search)", arms, 1);
      expect_int("races", races, 0);
      expect_true("settled error within 10 ps", worst_ps < 10.0);
    end

    // DR4: a reload 3% off the target at N = 15 with the reset words slips cycles before it
    // locks (none from 42 codes off or fewer with the restart offset)
    reset_model();
    case_name = "DR4 slipping start at N = 15";
    t_top = top_for(15, 50, 85.0);
    write_reg(SET_INDEX, 16'd4);
    write_reg(SET_CODES, {2'b0, 7'd20, 7'd50});
    write_reg(SET_GAIN, GAIN_AT_RESET);
    write_reg(SET_RATIO, 16'd15);
    write_reg(SET_LOCKGAIN, LOCKGAIN_AT_RESET);
    gain_word = GAIN_AT_RESET;
    lock_word = LOCKGAIN_AT_RESET;
    start_and_watch(go_reload(4), 4000.0);
    $display("%s: %0d cycles slipped, lock %.0f ns", case_name, fb_count - ref_count, lock_ns);
    expect_true("slips", fb_count - ref_count >= 1);
    expect_true("locks with cal_fail low", lock_ns > 0 && !cal_fail);
    settled_error(100, worst_ps);
    expect_int("lol", lol, 0);
    expect_int("fd_mode", fd_mode, 1);

    // store after a search, and its reload
    reset_model();
    case_name = "DR13 store and reload";
    t_top = top_for(12, 55, 90.5);
    search_locks(12, 2000.0);
    write_reg(LOCKGAIN, 16'h8829);
    lock_word = 16'h8829;
    write_reg(CTRL, 16'h00b1);   // enable, search mode, set 3, store
    write_reg(SET_INDEX, 16'd3);
    read_reg(SET_LOCKGAIN, data);
    expect_int("stored lock gain", data, 16'h8829);
    read_reg(SET_GAIN, data);
    expect_int("stored gain", data, gain_word);
    read_reg(SET_CODES, data);
    expect_int("stored band", data[6:0], 55);
    expect_true("stored fine", data[13:7] == 90 || data[13:7] == 91);
    read_reg(SET_RATIO, data);
    expect_int("stored ratio", data, 12);
    write_reg(RATIO, 16'd10);
    start_and_watch(go_reload(3), 1000.0);
    expect_true("locks within 1 us", lock_ns > 0 && lock_ns <= 1000.0);
    expect_int("n", n, 12);
    expect_int("races", races, 0);

    // calibration failure: targets out of range, and saturation at an end code
    reset_model();
    case_name = "out of range";
    t_top = T_REF / 15 / 0.9;
    write_reg(RATIO, 16'd15);
    foreach (previous[addr]) read_reg(4'(addr), previous[addr]);
    start_and_watch(GO_SEARCH, 1000.0);
    $display("%s: cal_fail %.0f ns after the start", case_name, fail_ns);
    expect_true("cal_fail within 1 us", fail_ns > 0 && fail_ns <= 1000.0);
    expect_int("locked", locked, 0);
    expect_int("lol", lol, 0);
    expect_int("pfd_enable", pfd_enable, 0);
    read_reg(STATUS, data);
    expect_int("busy", data[3], 0);
    foreach (previous[addr])
      if (addr != CTRL && addr != STATUS && addr != CODES) begin
        read_reg(4'(addr), data);
        expect_int($sformatf("register %0d", addr), data, previous[addr]);
      end
    reset_model();
    case_name = "out of range, next search";
    t_top = top_for(15, 40, 80.0);
    search_locks(15, 2000.0);

    reset_model();
    case_name = "saturated at an end code";
    t_top = top_for(9, 69, 134.0);
    write_reg(SET_INDEX, 16'd5);
    write_reg(SET_CODES, {2'b0, 7'd120, 7'd69});
    write_reg(SET_RATIO, 16'd9);
    gain_word = gains[5];
    lock_word = lock_gains[5];
    start_and_watch(go_reload(5), 1000.0);
    $display("%s: cal_fail %.0f ns after the start", case_name, fail_ns);
    expect_true("cal_fail", fail_ns > 0);
    expect_true("cal_fail after 64 saturated cycles", fail_ns >= 64 * T_REF);
    expect_true("cal_fail before the time-out", fail_ns < 3990.0);
    expect_int("locked", locked, 0);

    reset_model();
    case_name = "no lock within 4 us";
    t_top = top_for(10, 30, 80.0);
    jitter = 0.03;
    write_reg(RATIO, 16'd10);
    start_and_watch(GO_SEARCH, 5000.0);
    $display("%s: cal_fail %.0f ns after the start", case_name, fail_ns);
    expect_true("cal_fail at 4 us", fail_ns > 3990.0 && fail_ns < 4010.0);
    expect_int("locked", locked, 0);

    // refused writes
    reset_model();
    case_name = "refused writes";
    write_reg(STATUS, 16'h0100);
    write_reg(RATIO, 16'd11);
    write_reg(RATIO, 16'd7);
    read_reg(RATIO, data);
    expect_int("ratio after 7", data, 11);
    read_reg(STATUS, data);
    expect_int("refused after 7", data[8], 1);
    write_reg(STATUS, 16'h0100);
    read_reg(STATUS, data);
    expect_int("refused cleared", data[8], 0);
    write_reg(RATIO, 16'd16);
    read_reg(RATIO, data);
    expect_int("ratio after 16", data, 11);
    write_reg(RATIO, 16'd9);
    read_reg(RATIO, data);
    expect_int("ratio after 9", data, 9);
    write_reg(SET_INDEX, 16'd2);
    write_reg(SET_RATIO, 16'd0);
    read_reg(SET_RATIO, data);
    expect_int("set ratio after 0", data, 10);
    write_reg(LOCKCFG, 16'h0000);
    read_reg(LOCKCFG, data);
    expect_int("lockcfg after 0", data, LOCKCFG_RESET);
    write_reg(CTRL, 16'h0009);
    write_reg(CTRL, 16'h000d);
    read_reg(CTRL, data);
    expect_int("ctrl after mode 3", data, 16'h0009);
    write_reg(STATUS, 16'h0100);
    // an empty set: the bench rebuilt sets 0 to 7, so reset empties them again
    rst_n = 1'b0;
    gain_word = GAIN_AT_RESET;
    lock_word = LOCKGAIN_AT_RESET;
    #(2 * T_REF) rst_n = 1'b1;
    repeat (4) @(posedge clk);
    write_reg(CTRL, 16'h0009);
    start_and_watch(go_reload(6), 100.0);
    read_reg(STATUS, data);
    expect_int("refused after an empty reload", data[8], 1);
    expect_int("state after an empty reload", data[7:4], 0);
    read_reg(CTRL, data);
    expect_int("ctrl after an empty reload", data, 16'h0009);
    expect_int("arms after an empty reload", arms, 0);
    read_reg(SET_INDEX, data);
    expect_int("filled after reset", data[15:8], 0);
    read_reg(LOCKGAIN, data);
    expect_int("LOCKGAIN after reset", data, LOCKGAIN_AT_RESET);
    read_reg(SET_LOCKGAIN, data);
    expect_int("SET_LOCKGAIN after reset", data, LOCKGAIN_AT_RESET);
    expect_int("PI updates off their pair and scale", pi_mismatches, 0);
    expect_int("PI codes off their pair and scale", code_mismatches, 0);

    // DR19: a set index of 8 or 15 is refused, and SET_CODES stays on the set selected before
    foreach (bad_indices[b]) begin
      case_name = $sformatf("DR19 set index %0d", bad_indices[b]);
      write_reg(SET_INDEX, 16'd2);
      write_reg(STATUS, 16'h0100);
      foreach (snapshot[addr]) read_reg(4'(addr), snapshot[addr]);
      write_reg(SET_INDEX, 16'(bad_indices[b]));
      read_reg(STATUS, data);
      expect_int("refused", data[8], 1);
      expect_int("rest of STATUS", data & 16'hfeff, snapshot[STATUS] & 16'hfeff);
      foreach (snapshot[addr])
        if (addr != STATUS) begin
          read_reg(4'(addr), data);
          expect_int($sformatf("register %0d", addr), data, snapshot[addr]);
        end
      write_reg(SET_CODES, {2'b0, 7'(index_fines[b]), 7'(index_bands[b])});
      read_reg(SET_INDEX, data);
      expect_int("index after SET_CODES", data[2:0], 2);
      expect_int("filled", data[15:8], 8'h04);
      for (int set = 0; set < 8; set++) begin
        write_reg(SET_INDEX, 16'(set));
        read_reg(SET_CODES, data);
        if (set == 2)
          expect_int("set 2 codes", data, {2'b0, 7'(index_fines[b]), 7'(index_bands[b])});
        else
          expect_int($sformatf("set %0d codes", set), data, {2'b0, 7'd64, 7'd64});
      end
    end

    // DR19: the lock count lowered below a running count of good updates
    reset_model();
    case_name = "DR19 lock count lowered";
    t_top = top_for(10, 40, 70.3);
    write_reg(SET_INDEX, 16'd2);
    write_reg(SET_CODES, {2'b0, 7'd70, 7'd40});
    write_reg(LOCKCFG, 16'h0f40);
    repeat (6) @(posedge clk);
    good_at_lock = -1;
    write_reg(CTRL, go_reload(2));
    for (int cycle = 0; cycle < 200 && good_run < 40 && !locked; cycle++) @(posedge clk);
    expect_true("40 good updates before lock", good_run >= 40 && !locked);
    write_reg(LOCKCFG, 16'h0f14);
    run_at_write = good_run;
    watch(2000.0);
    $display("%s: %0d good updates at the write, lock %.1f ns later at %0d", case_name,
             run_at_write, lock_ns, good_at_lock);
    expect_true("lock at the edge after the write", lock_ns > 0 && lock_ns < 1.5 * T_REF);
    expect_int("good updates at lock", good_at_lock, run_at_write + 1);

    // DR19: the loss-of-lock count lowered below a running count of window misses
    case_name = "DR19 lol count lowered";
    settled_error(30, worst_ps);
    expect_int("fd_mode in lock", fd_mode, 1);
    miss_at_lol = -1;
    slip = SLIP;
    for (int cycle = 0; cycle < 100 && miss_run < 8 && !lol; cycle++) @(posedge clk);
    expect_true("8 misses before lol", miss_run >= 8 && !lol);
    write_reg(LOCKCFG, 16'h0414);
    run_at_write = miss_run;
    edges = 0;
    while (edges < 40 && !lol) begin
      @(posedge clk) #0.2;
      edges++;
    end
    $display("%s: %0d misses at the write, lol %0d edges later at %0d", case_name, run_at_write,
             edges, miss_at_lol);
    expect_true("lol at the edge after the write", lol && edges == 1);
    expect_int("misses at lol", miss_at_lol, run_at_write + 1);
    expect_int("locked at lol", locked, 0);
    expect_int("fd_mode at lol", fd_mode, 0);
    watch(2000.0);
    expect_true("relocks", locked);
    expect_int("good updates at relock", good_at_lock, 20);
    expect_int("lol stays set", lol, 1);
    write_reg(STATUS, 16'h0002);
    write_reg(LOCKCFG, LOCKCFG_RESET);
    expect_int("PI updates off their pair and scale", pi_mismatches, 0);
    expect_int("PI codes off their pair and scale", code_mismatches, 0);

    // DR19: window misses one cycle in three, then three in a row, never set lol; four in a row
    // (the loss-of-lock count of LOCKCFG at its reset value) set it at the edge after the fourth
    reset_model();
    case_name = "DR19 window misses";
    t_top = top_for(10, 45, 70.4);
    search_locks(10, 2000.0);
    read_reg(LOCKCFG, data);
    expect_int("LOCKCFG at its reset value", data, LOCKCFG_RESET);
    settled_error(16, worst_ps);
    for (int pattern = 0; pattern < 2; pattern++) begin
      string what;
      int    period_cycles, repeats;
      what = pattern == 0 ? "one in three" : "three in four";
      period_cycles = pattern == 0 ? 3 : 4;
      repeats = pattern == 0 ? 40 : 10;
      window_misses = 0;
      longest_miss_run = 0;
      lol_seen = 1'b0;
      lock_lost = 1'b0;
      window_lost = 1'b0;
      for (int cycle = 0; cycle < period_cycles * repeats + 2; cycle++) begin
        @(posedge clk) #0.01;
        if (lol) lol_seen = 1'b1;
        if (!locked) lock_lost = 1'b1;
        if (!fd_mode) window_lost = 1'b1;
        if (cycle < period_cycles * repeats)
          force_miss = pattern == 0 ? cycle % 3 == 2 : cycle % 4 != 3;
        else
          force_miss = 1'b0;
      end
      $display("%s: misses %s, %0d misses, longest run %0d, lol %0d", case_name, what,
               window_misses, longest_miss_run, lol_seen);
      expect_int({"misses ", what}, window_misses, pattern == 0 ? repeats : 3 * repeats);
      expect_int({"longest run of misses ", what}, longest_miss_run, pattern == 0 ? 1 : 3);
      expect_int({"lol with misses ", what}, lol_seen, 0);
      expect_int({"locked lost with misses ", what}, lock_lost, 0);
      expect_int({"window mode lost with misses ", what}, window_lost, 0);
    end
    miss_at_lol = -1;
    lol_edge = -1;
    for (int cycle = 0; cycle < 8; cycle++) begin
      @(posedge clk) #0.01;
      if (lol && lol_edge < 0) lol_edge = cycle;
      force_miss = cycle < 4;
    end
    force_miss = 1'b0;
    $display("%s: four in a row, lol at edge %0d after the first, at %0d misses", case_name,
             lol_edge, miss_at_lol);
    expect_int("edge of lol after the first of four misses", lol_edge, 4);
    expect_int("misses at lol", miss_at_lol, 4);
    expect_int("locked after four misses", locked, 0);
    expect_int("fd_mode after four misses", fd_mode, 0);
    watch(2000.0);
    expect_true("relocks", locked);
    expect_int("lol stays set", lol, 1);
    write_reg(STATUS, 16'h0002);
    expect_int("PI updates off their pair and scale", pi_mismatches, 0);
    expect_int("PI codes off their pair and scale", code_mismatches, 0);

    // DR19: the closing restart lands as late as on transistors, for a search and a reload
    reset_model();
    case_name = "DR19 restart offset, search";
    restart_late = RESTART_OFFSET - FIRST;
    t_top = top_for(10, 45, 70.4);
    search_locks(10, 2000.0);
    $display("%s: first compared error %.1f ps", case_name, first_error_ns * 1000);
    expect_true("first compared error beyond the TDC", first_error_ns > 16 * tdc_step);
    // DR36: that reading settles after the update's edge, which must not take it
    expect_true("first compared reading unsettled at its update's edge", first_unsettled);
    expect_int("updates that took an unsettled TDC reading", tdc_settle_failures, 0);

    reset_model();
    case_name = "DR19 restart offset, reload";
    restart_late = RESTART_OFFSET - FIRST;
    t_top = top_for(10, 40, 70.5);
    write_reg(SET_INDEX, 16'd1);
    write_reg(SET_CODES, {2'b0, 7'd70, 7'd40});
    write_reg(SET_GAIN, GAIN_AT_RESET);
    write_reg(SET_RATIO, 16'd10);
    write_reg(SET_LOCKGAIN, LOCKGAIN_AT_RESET);
    gain_word = GAIN_AT_RESET;
    lock_word = LOCKGAIN_AT_RESET;
    start_and_watch(go_reload(1), 1000.0);
    settled_error(30, worst_ps);
    late_ps = first_error_ns * 1000;
    $display("%s: first compared error %.1f ps, lock %.0f ns, settled error %.1f ps", case_name,
             late_ps, lock_ns, worst_ps);
    expect_true("first compared error beyond the TDC", first_error_ns > 16 * tdc_step);
    expect_true("first compared error within 2 ps of the offset",
                late_ps > RESTART_OFFSET * 1000 - 2.0 && late_ps < RESTART_OFFSET * 1000 + 2.0);
    expect_true("first compared reading unsettled at its update's edge", first_unsettled);
    expect_int("updates that took an unsettled TDC reading", tdc_settle_failures, 0);
    expect_true("locks within 1 us", lock_ns > 0 && lock_ns <= 1000.0);
    expect_true("cal_fail low", !cal_fail);
    expect_true("lol low", !lol);
    expect_true("settled error within 10 ps", worst_ps < 10.0);
    expect_int("good updates at lock", good_at_lock, LOCK_COUNT);
    expect_int("PI updates off their pair and scale", pi_mismatches, 0);
    expect_int("PI codes off their pair and scale", code_mismatches, 0);

    // DR4 with the restart offset
    reset_model();
    case_name = "DR4 slipping start at N = 15, restart offset";
    restart_late = RESTART_OFFSET - FIRST;
    t_top = top_for(15, 50, 85.0);
    write_reg(SET_INDEX, 16'd4);
    write_reg(SET_CODES, {2'b0, 7'd20, 7'd50});
    write_reg(SET_GAIN, GAIN_AT_RESET);
    write_reg(SET_RATIO, 16'd15);
    write_reg(SET_LOCKGAIN, LOCKGAIN_AT_RESET);
    gain_word = GAIN_AT_RESET;
    lock_word = LOCKGAIN_AT_RESET;
    start_and_watch(go_reload(4), 4000.0);
    $display("%s: %0d cycles slipped, lock %.0f ns", case_name, fb_count - ref_count, lock_ns);
    expect_true("slips", fb_count - ref_count >= 1);
    expect_true("locks with cal_fail low", lock_ns > 0 && !cal_fail);
    settled_error(100, worst_ps);
    expect_int("lol", lol, 0);
    expect_int("fd_mode", fd_mode, 1);
    expect_int("PI updates off their pair and scale", pi_mismatches, 0);
    expect_int("PI codes off their pair and scale", code_mismatches, 0);

    // DR4's margin to the time-out: the same reload from every third stored fine code from 10 to
    // 52 (33 to 75 codes, 1.5 to 3.5% from the target), with the restart offset
    begin
      real slowest_ns, fastest_ns;
      int  slowest_code;
      slowest_ns = 0.0;
      fastest_ns = 1.0e9;
      slowest_code = -1;
      for (int code = 10; code <= 52; code += 3) begin
        reset_model();
        case_name = $sformatf("DR4 margin, fine %0d", code);
        restart_late = RESTART_OFFSET - FIRST;
        write_reg(SET_CODES, {2'b0, 7'(code), 7'd50});
        start_and_watch(go_reload(4), 4000.0);
        $display("%s: %0d cycles slipped, lock %.0f ns", case_name, fb_count - ref_count, lock_ns);
        expect_true("locks with cal_fail and lol low", lock_ns > 0 && !cal_fail && !lol);
        if (lock_ns > slowest_ns) begin
          slowest_ns = lock_ns;
          slowest_code = code;
        end
        if (lock_ns > 0 && lock_ns < fastest_ns) fastest_ns = lock_ns;
      end
      $display("DR4 margin: lock %.0f to %.0f ns, slowest from fine %0d, %.0f%% of the time-out",
               fastest_ns, slowest_ns, slowest_code, slowest_ns / 40.0);
      expect_int("PI updates off their pair and scale", pi_mismatches, 0);
      expect_int("PI codes off their pair and scale", code_mismatches, 0);
    end

    // DR23: every checked field at its bounds, past its width and out of range alone, with the
    // other fields at their lowest and at their highest legal values. The loop stays stopped,
    // so a slow ring (a few ns) keeps the model's events few.
    reset_model();
    t_top = 1.0;
    for (int set = 0; set < 8; set++) begin
      write_reg(SET_INDEX, 16'(set));
      write_reg(SET_CODES, {2'b0, 7'(9 + 13 * set), 7'(100 - 9 * set)});
      write_reg(SET_GAIN, gains[set] ^ 16'h0100);
      write_reg(SET_RATIO, 16'(8 + set));
      write_reg(SET_LOCKGAIN, lock_gains[set] ^ 16'h0100);
    end
    for (int f = 0; f < FIELDS; f++) begin
      field_t      field;
      logic [15:0] word;
      bit          legal;
      field = checked_fields[f];
      case_name = $sformatf("DR23 %s", field_names[f]);
      values_of(f);
      foreach (field_values[v])
        for (int high = 0; high <= int'(has_others(f)); high++) begin
          legal = field_values[v] >= field.low && field_values[v] <= field.high;
          word = field_word(f, field_values[v], high);
          check_write(field.addr, word, legal);
          if (!legal && action_bits(field.addr) != 0)
            check_write(field.addr, word | action_bits(field.addr), 1'b0);
        end
    end

    // DR23: a reload of each set while that set alone is empty and the selected set is full
    for (int empty = 0; empty < 8; empty++) begin
      int full;
      full = (empty + 4) % 8;
      case_name = $sformatf("DR23 reload, set %0d empty", empty);
      rst_n = 1'b0;
      #(2 * T_REF) rst_n = 1'b1;
      repeat (4) @(posedge clk);
      for (int set = 0; set < 8; set++)
        if (set != empty) begin
          write_reg(SET_INDEX, 16'(set));
          write_reg(SET_CODES, {2'b0, 7'(9 + 13 * set), 7'(100 - 9 * set)});
        end
      home_index = (empty + 1) % 8;
      check_write(CTRL, go_reload(empty), 1'b0);
      check_write(CTRL, go_reload(empty) | 16'hff80, 1'b0);
      // start without enable is no start
      check_write(CTRL, 16'h0006 | 16'(empty << 4), 1'b1);
      write_home();
      write_reg(CTRL, go_reload(full));
      read_reg(STATUS, data);
      expect_int($sformatf("reload of set %0d refused", full), data[8], 0);
      expect_int($sformatf("state after a reload of set %0d", full), data[7:4], 10);
      write_reg(CTRL, 16'h0008);
    end
    home_index = 5;

    // DR19: a reload of an empty set at a non-zero index, with set 0 full and named both by
    // SET_INDEX and by CTRL's set field, first with the loop stopped and then in lock
    reset_model();
    rst_n = 1'b0;
    gain_word = GAIN_AT_RESET;
    lock_word = LOCKGAIN_AT_RESET;
    #(2 * T_REF) rst_n = 1'b1;
    repeat (4) @(posedge clk);
    write_reg(SET_INDEX, 16'd0);
    write_reg(SET_CODES, {2'b0, 7'd20, 7'd90});
    write_reg(SET_GAIN, 16'h246a);
    write_reg(SET_RATIO, 16'd12);
    write_reg(SET_LOCKGAIN, 16'h9719);
    write_reg(CTRL, 16'h0009);
    for (int set = 1; set < 8; set++) begin
      case_name = $sformatf("DR19 reload of empty set %0d, set 0 full", set);
      write_reg(STATUS, 16'h0100);
      foreach (snapshot[addr]) read_reg(4'(addr), snapshot[addr]);
      arms = 0;
      watching = 1'b1;
      write_reg(CTRL, go_reload(set));
      repeat (8) @(posedge clk);
      #0.2 watching = 1'b0;
      read_reg(STATUS, data);
      expect_int("refused", data[8], 1);
      expect_int("rest of STATUS", data & 16'hfeff, snapshot[STATUS] & 16'hfeff);
      foreach (snapshot[addr])
        if (addr != STATUS) begin
          read_reg(4'(addr), data);
          expect_int($sformatf("register %0d", addr), data, snapshot[addr]);
        end
      expect_int("arms", arms, 0);
      expect_int("band, not set 0's", band, 64);
      expect_int("n, not set 0's", n, 10);
    end

    case_name = "DR19 reload of an empty set in lock, set 0 full";
    t_top = top_for(10, 45, 70.4);
    search_locks(10, 2000.0);
    write_reg(STATUS, 16'h0100);
    foreach (snapshot[addr]) read_reg(4'(addr), snapshot[addr]);
    arms = 0;
    lock_lost = 1'b0;
    watching = 1'b1;
    write_reg(CTRL, go_reload(5));
    repeat (100) begin
      @(posedge clk) #0.2;
      if (!locked || !fd_mode || !pfd_enable || band != 45) lock_lost = 1'b1;
    end
    watching = 1'b0;
    read_reg(STATUS, data);
    expect_int("refused", data[8], 1);
    expect_int("rest of STATUS", data & 16'hfeff, snapshot[STATUS] & 16'hfeff);
    foreach (snapshot[addr])
      if (addr != STATUS && addr != CODES) begin
        read_reg(4'(addr), data);
        expect_int($sformatf("register %0d", addr), data, snapshot[addr]);
      end
    read_reg(CODES, data);
    expect_int("band in CODES", data[6:0], 45);
    expect_int("arms", arms, 0);
    expect_int("lock, window, PFD or band lost", lock_lost, 0);
    expect_int("n", n, 10);
    expect_int("PI updates off their pair and scale", pi_mismatches, 0);
    expect_int("PI codes off their pair and scale", code_mismatches, 0);

    $display("PI updates checked: %0d with GAIN, %0d with LOCKGAIN", acq_updates, lock_updates);
    expect_int("unknowns", unknowns, 0);
    expect_int("updates that took an unsettled TDC reading", tdc_settle_failures, 0);
    unknowns_kept = unknowns;
    settle_kept   = tdc_settle_failures;

    // Known miss, last since its unknown code stays in the sigma-delta: a 300 ps slip in lock
    // puts fb beyond the TDC's range, and the reading that changes settles after the input
    // delay (failure note on the first reading after a restart). Its own figure and row.
    reset_model();
    case_name = "slip beyond the TDC's range in lock";
    t_top = top_for(10, 45, 70.4);
    search_locks(10, 2000.0);
    settled_error(64, worst_ps);
    slip = 0.3;
    repeat (12) @(posedge clk);
    slip_settle_failures = tdc_settle_failures - settle_kept;
    if (slip_settle_failures != 0)
      $display("known miss: %s, %0d updates took an unsettled reading", case_name,
               slip_settle_failures);

    foreach (misses[i]) $display("miss: %s", misses[i]);
    $display("reset_unknowns = %0d", unknowns_kept);
    $display("tdc_settle_failures = %0d", settle_kept);
    $display("slip_settle_failures = %0d", slip_settle_failures);
    $display("failures = %0d", failures);
    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

endmodule
