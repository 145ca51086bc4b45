`timescale 1ns / 1ps

// TDC decode and PI loop filter of the fine code, on the falling reference edge.
// The thermometer is read mid-rise, d = sign * (2 * taps + 1) in half-step units, and the
// integrator and the code word are kept with FRAC fraction bits (5 that go on, the rest guard).
// A late feedback (d > 0) lowers the code, so the DCO speeds up. Every falling edge hands the
// 12-bit fine word (7 integer, 5 fraction) to the sigma-delta through a ping-pong buffer and a toggle.
// The controller registers each gain on the rising edge beside its word, as the high part and the
// low four bits of its unit, mantissa * scale << (FRAC - shift), with three times the high part
// and the sum of both high parts. A term is |d| * unit / 16 cut toward zero, that is
// |d| * high + (|d| * low) >> 4, given the sign of d, so the two signs stay symmetric; the cut is
// exact for shifts up to 11. The half cycle holds the group counts of the thermometer, the
// multiples of the high parts, three carry-save sums and the clamps.
module snipe_pi #(
  parameter int FRAC = 15
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic [15:0]         tdc,
  input  logic                tdc_sign,
  input  logic                run,
  input  logic [6+FRAC:0]     preset,
  input  logic [3:0]          kp_low,
  input  logic [4+FRAC:0]     kp_high,
  input  logic [6+FRAC:0]     kp_triple,
  input  logic [3:0]          ki_low,
  input  logic [4+FRAC:0]     ki_high,
  input  logic [6+FRAC:0]     ki_triple,
  input  logic [5+FRAC:0]     pair_high,
  input  logic [7+FRAC:0]     pair_triple,
  output logic [6+FRAC:0]     integ,
  output logic [6+FRAC:0]     code,
  output logic signed [6:0]   d,
  output logic [4:0]          taps,
  output logic [11:0]         word_even,
  output logic [11:0]         word_odd,
  output logic                toggle
);

  localparam int W = 7 + FRAC;
  localparam int S = W + 6;
  localparam logic signed [S-1:0] CODE_MAX = S'(127) <<< FRAC;

  // 3:2 carry-save adder
  function automatic logic [1:0][S-1:0] csa(input logic [S-1:0] x, input logic [S-1:0] y,
                                            input logic [S-1:0] z);
    return {((x & y) | (x & z) | (y & z)) << 1, x ^ y ^ z};
  endfunction

  // seven operands to two in four levels; the last, the latest, joins at the fourth
  function automatic logic [1:0][S-1:0] reduce7(input logic [6:0][S-1:0] o);
    logic [1:0][S-1:0] a, b, c, e;
    a = csa(o[0], o[1], o[2]);
    b = csa(o[3], o[4], o[5]);
    c = csa(a[0], a[1], b[0]);
    e = csa(c[0], c[1], b[1]);
    return csa(e[0], e[1], o[6]);
  endfunction

  // eight operands to two in four levels; the last two join at the second
  function automatic logic [1:0][S-1:0] reduce8(input logic [7:0][S-1:0] o);
    logic [1:0][S-1:0] a, b, c, e, f;
    a = csa(o[0], o[1], o[2]);
    b = csa(o[3], o[4], o[5]);
    c = csa(a[0], a[1], b[0]);
    e = csa(b[1], o[6], o[7]);
    f = csa(c[0], c[1], e[0]);
    return csa(f[0], f[1], e[1]);
  endfunction

  // thermometer decode, in groups of four
  function automatic logic [2:0] count4(input logic [3:0] b);
    return 3'(b[0]) + 3'(b[1]) + 3'(b[2]) + 3'(b[3]);
  endfunction

  logic [3:0][2:0] groups;
  logic [4:0]      ones;
  always_comb
    for (int j = 0; j < 4; j++) groups[j] = count4(tdc[4*j +: 4]);
  assign ones = 5'(groups[0]) + 5'(groups[1]) + 5'(groups[2]) + 5'(groups[3]);

  logic [5:0]        magnitude;
  logic signed [6:0] d_now;
  assign magnitude = {ones, 1'b1};
  assign d_now     = tdc_sign ? $signed({1'b0, magnitude}) : -$signed({1'b0, magnitude});

  // terms subtracted for d > 0: complements and ones (-x = ~x + 1)
  logic one;
  assign one = tdc_sign;

  // magnitude * high as high + 2 * high * group counts: multiples 0, 2, 4, 6, 8
  function automatic logic [4:0][S-1:0] multiples(input logic [3:0][2:0] counts,
                                                  input logic [S-1:0] high,
                                                  input logic [S-1:0] triple, input logic flip);
    multiples[0] = high ^ {S{flip}};
    for (int j = 0; j < 4; j++)
      case (counts[j])
        3'd1:    multiples[j + 1] = (high << 1) ^ {S{flip}};
        3'd2:    multiples[j + 1] = (high << 2) ^ {S{flip}};
        3'd3:    multiples[j + 1] = (triple << 1) ^ {S{flip}};
        3'd4:    multiples[j + 1] = (high << 3) ^ {S{flip}};
        default: multiples[j + 1] = {S{flip}};
      endcase
  endfunction

  // cut low parts, (magnitude * low) >> 4, from a table by the count of ones
  function automatic logic [4:0] cut_of(input logic [3:0] low, input logic [4:0] count);
    logic [16:0][4:0] table_of;
    for (int j = 0; j <= 16; j++) table_of[j] = 5'((10'(2 * j + 1) * 10'(low)) >> 4);
    return table_of[count];
  endfunction

  logic [S-1:0] kp_cut, ki_cut;
  assign kp_cut = S'(cut_of(kp_low, ones)) ^ {S{one}};
  assign ki_cut = S'(cut_of(ki_low, ones)) ^ {S{one}};

  // ones of the complemented operands, on the earliest operand
  logic [S-1:0] integ_ki, integ_both, high_base;
  assign integ_ki   = S'(integ) + (one ? S'(6) : '0);
  assign integ_both = S'(integ) + (one ? S'(7) : '0);
  assign high_base  = one ? CODE_MAX + S'(6) : CODE_MAX;

  // code = clamp(clamp(integ - ki) - kp). Both terms take the sign of d, so where a lowering
  // update leaves the range below, or a raising one above, the code's sum clamps to the same code.
  // A lowering update stays above the range only from a preset above it; the code is then
  // clamp(CODE_MAX - kp). No clamp waits for another sum.
  logic [6:0][S-1:0] ops_integ, ops_high;
  logic [7:0][S-1:0] ops_code;
  always_comb begin
    ops_integ[4:0] = multiples(groups, S'(ki_high), S'(ki_triple), one);
    ops_integ[5]   = integ_ki;
    ops_integ[6]   = ki_cut;
    ops_code[4:0]  = multiples(groups, S'(pair_high), S'(pair_triple), one);
    ops_code[5]    = integ_both;
    ops_code[6]    = ki_cut;
    ops_code[7]    = kp_cut;
    ops_high[4:0]  = multiples(groups, S'(kp_high), S'(kp_triple), one);
    ops_high[5]    = high_base;
    ops_high[6]    = kp_cut;
  end

  logic [1:0][S-1:0]   cs_integ, cs_code, cs_high;
  logic signed [S-1:0] sum_integ, sum_code, sum_high;
  assign cs_integ  = reduce7(ops_integ);
  assign cs_code   = reduce8(ops_code);
  assign cs_high   = reduce7(ops_high);
  assign sum_integ = $signed(cs_integ[0] + cs_integ[1]);
  assign sum_code  = $signed(cs_code[0] + cs_code[1]);
  assign sum_high  = $signed(cs_high[0] + cs_high[1]);

  // sum > CODE_MAX from the carry-save pair, as the sign of CODE_MAX - sum
  function automatic logic exceeds(input logic [1:0][S-1:0] cs);
    logic [1:0][S-1:0] m;
    logic [S-1:0]      t;
    m = csa(~cs[0], ~cs[1], CODE_MAX + S'(2));
    t = m[0] + m[1];
    return t[S-1];
  endfunction

  logic integ_over, code_over;
  assign integ_over = exceeds(cs_integ);
  assign code_over  = exceeds(cs_code);

  logic [W-1:0] integ_next, code_run;
  always_comb
    if (one) begin
      integ_next = integ_over ? W'(CODE_MAX) : sum_integ < 0 ? '0 : W'(sum_integ);
      code_run   = integ_over ? (sum_high < 0 ? '0 : W'(sum_high))
                 : sum_code < 0 ? '0 : W'(sum_code);
    end else begin
      integ_next = integ_over ? W'(CODE_MAX) : W'(sum_integ);
      code_run   = code_over ? W'(CODE_MAX) : W'(sum_code);
    end

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      integ <= W'(64) << FRAC;
      code  <= W'(64) << FRAC;
      d     <= '0;
      taps  <= '0;
    end else if (!run) begin
      integ <= preset;
      code  <= preset;
      d     <= '0;
      taps  <= '0;
    end else begin
      integ <= integ_next;
      code  <= code_run;
      d     <= d_now;
      taps  <= ones;
    end

  // hand-off to the sigma-delta domain
  /* verilator lint_off UNUSEDSIGNAL */
  logic [W-1:0] code_next;
  /* verilator lint_on UNUSEDSIGNAL */
  assign code_next = run ? code_run : preset;

  // The clk_sd side takes up to three of its cycles (1.5 reference cycles at N = 8) to see the
  // toggle, so each word is held for two reference cycles in its own half of the buffer.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      word_even <= 12'(64) << 5;
      word_odd  <= 12'(64) << 5;
      toggle    <= 1'b0;
    end else begin
      if (toggle) word_even <= code_next[W-1 -: 12];
      else        word_odd  <= code_next[W-1 -: 12];
      toggle <= ~toggle;
    end

endmodule
