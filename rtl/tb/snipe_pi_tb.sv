`timescale 1ns / 1ps

// PI case of the logic bench: snipe_ctrl driven through its registers and TDC inputs, and every
// falling edge compared with a plain model of the update's equations (snipe_ctrl datasheet,
// PI filter and sigma-delta): integrator, code, d, taps, the word just written and the toggle.
// Manual starts over every ratio and every GAIN word's mantissa and shift, with presets above
// the top code, at the bottom and in range; then, per ratio, a lock and every
// LOCKGAIN mantissa and shift written while the loop runs. Thermometers of every count, clean and
// with bubbles, both signs of d. Fixed seed.
module snipe_pi_tb;

  localparam real T_REF = 3.2;
  localparam real T_SD  = 1.23;
  localparam int  FRAC  = 15;
  localparam longint CODE_MAX = longint'(127) << FRAC;
  // updates on each GAIN word after its start, and on each LOCKGAIN word after its write
  localparam int  GAIN_UPDATES = 4;
  localparam int  LOCK_UPDATES = 3;

  localparam logic [3:0] ADDR_CTRL = 4'd0, ADDR_RATIO = 4'd1, ADDR_GAIN = 4'd2,
                         ADDR_MANUAL = 4'd5, ADDR_MANFRAC = 4'd7, ADDR_LOCKGAIN = 4'd12;
  // enable, start, manual mode
  localparam logic [15:0] MANUAL_START = 16'b1011;

  logic        clk = 1'b0, clk_sd = 1'b0, rst_n = 1'bx;
  logic [15:0] tdc = '0;
  logic        tdc_sign = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [6:0]  band, fine;
  logic [3:0]  n;
  logic        fd_arm, fd_mode, pfd_enable, locked, lol, cal_fail;
  logic [15:0] reg_rdata;

  snipe_ctrl dut (
    .clk (clk), .clk_sd (clk_sd), .rst_n (rst_n), .tdc (tdc), .tdc_sign (tdc_sign),
    .fd_fast (1'b0), .fd_in_window (1'b1), .fd_valid (1'b1),
    .band (band), .fine (fine), .n (n), .fd_arm (fd_arm), .fd_mode (fd_mode),
    .pfd_enable (pfd_enable), .locked (locked), .lol (lol), .cal_fail (cal_fail),
    .reg_addr (reg_addr), .reg_wdata (reg_wdata), .reg_we (reg_we), .reg_rdata (reg_rdata)
  );

  always #(T_REF / 2) clk = ~clk;
  always #(T_SD / 2) clk_sd = ~clk_sd;

  // fixed seed
  int seed = 38;

  function automatic int pick(input int range);
    return int'($unsigned($random(seed)) % range);
  endfunction

  // registers as written, taken at the rising edge that sees the write
  logic [15:0] gain_word = 16'h1216, lock_word = 16'h141a, manual_word = 16'h2040;
  logic [15:0] manfrac_word = '0;
  logic [3:0]  ratio_word = 4'd10;
  longint      preset_word = longint'(64) << FRAC;

  always @(posedge clk)
    if (rst_n === 1'b1 && reg_we)
      case (reg_addr)
        ADDR_RATIO:    if (reg_wdata >= 8 && reg_wdata <= 15) ratio_word = reg_wdata[3:0];
        ADDR_GAIN:     gain_word = reg_wdata;
        ADDR_LOCKGAIN: lock_word = reg_wdata;
        ADDR_MANUAL:   manual_word = reg_wdata;
        ADDR_MANFRAC:  manfrac_word = reg_wdata;
        ADDR_CTRL:
          if (reg_wdata[1:0] == 2'b11 && reg_wdata[3:2] == 2'd2)
            preset_word = (longint'(manual_word[13:7]) << FRAC) + manfrac_word[14:0];
        default: ;
      endcase

  // the model: s(N) = 10/N in sixteenths
  function automatic int scale_of(input logic [3:0] ratio);
    case (ratio)
      4'd8:    return 20;
      4'd9:    return 18;
      4'd10:   return 16;
      4'd11:   return 15;
      4'd12:   return 13;
      4'd13:   return 12;
      default: return 11;
    endcase
  endfunction

  // |d| * mantissa * 2^-shift * s(N) / 16 in 15 fraction bits, cut toward zero
  function automatic longint term_of(input int magnitude, input logic [3:0] mantissa,
                                     input logic [3:0] shift, input int scale);
    return longint'(magnitude) * mantissa * scale * (longint'(1) << FRAC) / (longint'(16) << shift);
  endfunction

  function automatic longint clamp(input longint x);
    return x < 0 ? 0 : x > CODE_MAX ? CODE_MAX : x;
  endfunction

  // coverage: pair, term (0 Kp, 1 Ki), ratio, mantissa, shift; pair, sign, taps, bubbles
  bit seen_gain[2 * 2 * 8 * 16 * 16];
  bit seen_tdc[2 * 2 * 17 * 2];

  function automatic int gain_bin(input int p, input int t, input int r, input int m, input int s);
    return (((p * 2 + t) * 8 + r) * 16 + m) * 16 + s;
  endfunction

  function automatic int tdc_bin(input int p, input int l, input int k, input int b);
    return ((p * 2 + l) * 17 + k) * 2 + b;
  endfunction

  // paths: from above the top code, from within one update of the bottom, at the clamps
  int edges = 0, updates = 0, pair_updates[2] = '{0, 0}, mismatches = 0;
  int above_lower = 0, above_lower_stays = 0, above_raise = 0, bottom_lower = 0, bottom_raise = 0;
  int integ_low = 0, integ_high = 0, code_low = 0, code_high = 0;

  longint integ_model = longint'(64) << FRAC, code_model = longint'(64) << FRAC;

  always @(negedge clk)
    if (dut.ref_rst_n === 1'b1) begin : update
      logic [15:0] pair;
      logic [11:0] word_want, word_got, word_other, other_before;
      logic        toggle_before;
      int          taps, magnitude, scale;
      bit          late, clean, running, bad;
      longint      integ_old, ki_term, kp_term;
      running = dut.run;
      taps = $countones(tdc);
      magnitude = 2 * taps + 1;
      late = tdc_sign;
      clean = tdc == 16'((32'h1 << taps) - 1);
      pair = fd_mode ? lock_word : gain_word;
      scale = scale_of(ratio_word);
      toggle_before = dut.toggle;
      other_before = toggle_before ? dut.word_odd : dut.word_even;
      integ_old = integ_model;
      if (running) begin
        // I[m] = clamp(I[m-1] - Ki d[m]), c[m] = clamp(I[m] - Kp d[m]), d = s (2 taps + 1)
        ki_term = term_of(magnitude, pair[7:4], pair[3:0], scale);
        kp_term = term_of(magnitude, pair[15:12], pair[11:8], scale);
        integ_model = clamp(late ? integ_old - ki_term : integ_old + ki_term);
        code_model = clamp(late ? integ_model - kp_term : integ_model + kp_term);
      end else begin
        integ_model = preset_word;
        code_model = preset_word;
      end
      // the top 12 bits of the code (7 integer, 5 fraction)
      word_want = 12'(code_model >> (FRAC - 5));
      #0.01;
      word_got = dut.toggle ? dut.word_odd : dut.word_even;
      word_other = dut.toggle ? dut.word_even : dut.word_odd;
      bad = dut.integ != integ_model || dut.code != code_model || word_got != word_want
            || word_other != other_before || dut.toggle == toggle_before;
      if (running)
        bad |= dut.d != (late ? magnitude : -magnitude) || dut.taps != taps;
      edges++;
      if (bad) begin
        mismatches++;
        if (mismatches <= 10)
          $display("FAIL PI update at %.1f ns: integrator %0d code %0d word %0d d %0d, expected %0d %0d %0d %s%0d (run %0d, N %0d, pair %h, tdc %h, from %0d)",
                   $realtime, dut.integ, dut.code, word_got, dut.d, integ_model, code_model,
                   word_want, late ? "+" : "-", magnitude, running, ratio_word, pair, tdc,
                   integ_old);
        // resynchronised, so that one slip counts once
        integ_model = dut.integ;
        code_model = dut.code;
      end
      if (running) begin
        updates++;
        pair_updates[fd_mode]++;
        seen_gain[gain_bin(fd_mode, 0, ratio_word - 8, pair[15:12], pair[11:8])] = 1'b1;
        seen_gain[gain_bin(fd_mode, 1, ratio_word - 8, pair[7:4], pair[3:0])] = 1'b1;
        seen_tdc[tdc_bin(fd_mode, late, taps, !clean)] = 1'b1;
        if (integ_old > CODE_MAX) begin
          if (late) above_lower++;
          else      above_raise++;
          if (late && integ_old - ki_term > CODE_MAX) above_lower_stays++;
        end
        if (integ_old < kp_term + ki_term) begin
          if (late) bottom_lower++;
          else      bottom_raise++;
        end
        if (integ_model == 0) integ_low++;
        if (integ_model == CODE_MAX) integ_high++;
        if (code_model == 0) code_low++;
        if (code_model == CODE_MAX) code_high++;
      end
    end

  // one register write or none, and the TDC reading, just after each rising edge;
  // writes queued as address and data
  logic [19:0] writes[$];

  task automatic write_reg(input logic [3:0] addr, input logic [15:0] data);
    writes.push_back({addr, data});
  endtask

  // a thermometer of taps ones, or with bubbles where 1 to 15 ones allow them
  function automatic logic [15:0] reading(input int taps, input bit bubbles);
    logic [15:0] bits;
    if (!bubbles || taps == 0 || taps == 16) return 16'((32'h1 << taps) - 1);
    do begin
      bits = '0;
      while ($countones(bits) < taps) bits[pick(16)] = 1'b1;
    end while (bits == 16'((32'h1 << taps) - 1));
    return bits;
  endfunction

  // from just after a rising edge to just after the next
  task automatic cycle(input int taps, input bit bubbles, input bit late);
    logic [19:0] w;
    tdc = reading(taps, bubbles);
    tdc_sign = late;
    if (writes.size() > 0) begin
      w = writes.pop_front();
      reg_addr = w[19:16];
      reg_wdata = w[15:0];
      reg_we = 1'b1;
    end else reg_we = 1'b0;
    @(posedge clk) #0.1;
  endtask

  task automatic random_cycle;
    cycle(pick(17), pick(2), pick(2));
  endtask

  // until the loop runs: the writes, then the manual start's arm, release and first compared edge
  task automatic start_at(input logic [6:0] fine_code, input logic [14:0] frac);
    write_reg(ADDR_MANUAL, {2'b0, fine_code, 7'd64});
    write_reg(ADDR_MANFRAC, {1'b0, frac});
    write_reg(ADDR_CTRL, MANUAL_START);
    while (writes.size() > 0) random_cycle();
    while (!dut.run) random_cycle();
  endtask

  int uncovered = 0;

  initial begin
    #0.5 rst_n = 1'b0;
    #(5 * T_REF);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #0.1;

    for (int r = 8; r <= 15; r++) begin
      write_reg(ADDR_RATIO, 16'(r));
      // every Kp and Ki mantissa and shift of GAIN, each from a start
      for (int i = 0; i < 256; i++) begin
        int kind;
        logic [7:0] ki_field;
        ki_field = 8'(i * 167 + r * 37);
        write_reg(ADDR_GAIN, {8'(i), ki_field});
        kind = pick(8);
        case (kind)
          // above the top code, the first update lowering or raising
          0, 1, 2, 3: start_at(7'd127, 15'(1 + pick(32767)));
          // at the bottom, within 1/32 LSB of code 0 or within its first LSB
          4, 5:       start_at(7'd0, 15'(pick(kind == 4 ? 1024 : 32768)));
          default:    start_at(7'(pick(128)), 15'(pick(32768)));
        endcase
        // the first update: lowering from above the top code in three starts of four there
        cycle(pick(17), pick(2), kind < 3 || kind == 4 ? 1'b1 : kind == 3 ? 1'b0 : pick(2));
        for (int j = 1; j < GAIN_UPDATES; j++) random_cycle();
      end
      // lock on small readings, then every LOCKGAIN mantissa and shift in window mode
      start_at(7'(pick(128)), 15'(pick(32768)));
      repeat (200) if (!fd_mode) cycle(pick(3), pick(2), pick(2));
      for (int i = 0; i < 256; i++) begin
        write_reg(ADDR_LOCKGAIN, {8'(i * 109 + r * 53), 8'(i)});
        for (int j = 0; j < LOCK_UPDATES; j++) random_cycle();
      end
    end
    repeat (2) random_cycle();

    foreach (seen_gain[i])
      if (!seen_gain[i]) begin
        uncovered++;
        if (uncovered <= 10)
          $display("FAIL gain not covered: pair %0d, %s, N %0d, mantissa %0d, shift %0d",
                   i / 2048, i / 1024 % 2 ? "Ki" : "Kp", 8 + i / 256 % 8, i / 16 % 16, i % 16);
      end
    for (int p = 0; p < 2; p++)
      for (int l = 0; l < 2; l++)
        for (int k = 0; k <= 16; k++)
          for (int b = 0; b < 2; b++)
            if (!seen_tdc[tdc_bin(p, l, k, b)] && (b == 0 || (k > 0 && k < 16))) begin
              uncovered++;
              $display("FAIL thermometer not covered: pair %0d, late %0d, taps %0d, bubbles %0d",
                       p, l, k, b);
            end
    if (above_lower_stays == 0 || above_lower == above_lower_stays || above_raise == 0
        || bottom_lower == 0 || bottom_raise == 0 || integ_low == 0 || integ_high == 0
        || code_low == 0 || code_high == 0) begin
      uncovered++;
      $display("FAIL a path not covered");
    end

    $display("falling edges %0d, PI updates %0d, %0d on GAIN and %0d on LOCKGAIN", edges,
             updates, pair_updates[0], pair_updates[1]);
    $display("from above the top code: %0d lowering (%0d staying above), %0d raising",
             above_lower, above_lower_stays, above_raise);
    $display("within one update of the bottom: %0d lowering, %0d raising", bottom_lower,
             bottom_raise);
    $display("clamped: integrator %0d at 0 and %0d at 127, code %0d and %0d", integ_low,
             integ_high, code_low, code_high);
    $display("pi_mismatches = %0d", mismatches);
    $display("pi_uncovered = %0d", uncovered);
    $display("%0d passed, %0d failed", int'(mismatches == 0) + int'(uncovered == 0),
             int'(mismatches != 0) + int'(uncovered != 0));
    $finish;
  end

endmodule
