`timescale 1ns / 1ps

// Integral path with a gain below the sigma-delta's 1/32 LSB (second design review, case C2).
// With Ki = 3/2^10 a run of d = +1 must move the integrator by 3/1024 LSB a cycle exactly, and the
// 12-bit word to the sigma-delta must follow the integrator rounded down to 1/32 LSB.
module snipe_frac_tb;

  localparam int FRAC = 15;
  localparam int W = 7 + FRAC;
  localparam int H = 5 + FRAC;
  localparam int CYCLES = 200;

  logic clk = 1'b0, rst_n = 1'b0, run = 1'b0, sign;
  logic [W-1:0] integ, code;
  logic [11:0]  word_even, word_odd;
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [6:0] d;
  logic [4:0]   taps;
  logic         toggle;
  /* verilator lint_on UNUSEDSIGNAL */

  snipe_pi #(.FRAC(FRAC)) u_pi (
    .clk, .rst_n, .tdc(16'h0), .tdc_sign(sign), .run, .preset(W'(64) << FRAC),
    // Ki unit 3 * 16 << (FRAC - 10): high part 3 << (FRAC - 10), low bits 0
    .kp_low('0), .kp_high('0), .kp_triple('0), .ki_low('0), .ki_high(H'(3) << (FRAC - 10)),
    .ki_triple((H + 2)'(9) << (FRAC - 10)), .pair_high((H + 1)'(3) << (FRAC - 10)),
    .pair_triple((H + 3)'(9) << (FRAC - 10)),
    .integ, .code, .d, .taps, .word_even, .word_odd, .toggle
  );

  always #1.6 clk = ~clk;

  int passed = 0, failed = 0;
  task automatic check(input string what, input bit ok);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  longint start, expect_units;
  initial begin
    repeat (2) @(posedge clk);
    rst_n = 1'b1;
    for (int pass = 0; pass < 2; pass++) begin
      // pass 0: fb late (d = +1, code falls); pass 1: fb early (d = -1, code rises)
      sign = pass == 0;
      run = 1'b0;
      repeat (2) @(negedge clk);
      run = 1'b1;
      @(posedge clk);
      start = integ;
      repeat (CYCLES) @(negedge clk);
      #0.1;
      expect_units = longint'(CYCLES) * 3 * (1 << (FRAC - 10));
      $display("d = %0d: integrator moved %0d of %0d units (1/%0d LSB)", pass == 0 ? 1 : -1,
               pass == 0 ? start - integ : integ - start, expect_units, 1 << FRAC);
      check($sformatf("integral step pass %0d", pass),
            (pass == 0 ? start - longint'(integ) : longint'(integ) - start) == expect_units);
      check($sformatf("word to the sigma-delta pass %0d", pass),
            (toggle ? word_odd : word_even) == integ[W-1 -: 12]);
    end
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
