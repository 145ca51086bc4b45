`timescale 1ns / 1ps

// TDC decode and PI loop filter of the fine code, on the falling reference edge.
// The thermometer is read mid-rise, d = sign * (2 * taps + 1) in half-step units, and the
// integrator and the code word are kept with FRAC fraction bits (5 that go on, the rest guard).
// A late feedback (d > 0) lowers the code, so the DCO speeds up. Every falling edge hands the
// 12-bit fine word (7 integer, 5 fraction) to the sigma-delta through a ping-pong buffer and a toggle.
// Both gains are scaled by scale/16 (10/N from the controller); the scaled terms are exact for
// shifts up to 11 and cut toward zero beyond, so the two signs stay symmetric.
module snipe_pi #(
  parameter int FRAC = 15
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic [15:0]         tdc,
  input  logic                tdc_sign,
  input  logic                run,
  input  logic [6+FRAC:0]     preset,
  input  logic [3:0]          kp_mant,
  input  logic [3:0]          kp_shift,
  input  logic [3:0]          ki_mant,
  input  logic [3:0]          ki_shift,
  input  logic [4:0]          scale,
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

  // thermometer decode
  logic [4:0] ones;
  always_comb begin
    ones = '0;
    for (int i = 0; i < 16; i++) ones = ones + 5'(tdc[i]);
  end

  logic [5:0]        magnitude;
  logic signed [6:0] d_now;
  assign magnitude = {ones, 1'b1};
  assign d_now     = tdc_sign ? $signed({1'b0, magnitude}) : -$signed({1'b0, magnitude});

  // gain terms in word units, magnitude first, then the sign of d
  localparam int P = S + 5;
  logic [S-1:0]        kp_mag, ki_mag;
  logic signed [S-1:0] kp_term, ki_term;
  assign kp_mag  = S'(((P'(magnitude) * P'(kp_mant) * P'(scale)) << (FRAC - int'(kp_shift))) >> 4);
  assign ki_mag  = S'(((P'(magnitude) * P'(ki_mant) * P'(scale)) << (FRAC - int'(ki_shift))) >> 4);
  assign kp_term = tdc_sign ? $signed(kp_mag) : -$signed(kp_mag);
  assign ki_term = tdc_sign ? $signed(ki_mag) : -$signed(ki_mag);

  function automatic logic [W-1:0] clamp(input logic signed [S-1:0] x);
    if (x < 0) return '0;
    if (x > CODE_MAX) return W'(CODE_MAX);
    return W'(x);
  endfunction

  logic [W-1:0] integ_next;
  assign integ_next = clamp($signed({6'b0, integ}) - ki_term);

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
      code  <= clamp($signed({6'b0, integ_next}) - kp_term);
      d     <= d_now;
      taps  <= ones;
    end

  // hand-off to the sigma-delta domain
  /* verilator lint_off UNUSEDSIGNAL */
  logic [W-1:0] code_next;
  /* verilator lint_on UNUSEDSIGNAL */
  assign code_next = run ? clamp($signed({6'b0, integ_next}) - kp_term) : preset;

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
