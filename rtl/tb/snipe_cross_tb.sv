`timescale 1ns / 1fs

// Crossing of the fine word from the reference domain into clk_sd, at N = 8 and 15 (second design review, case C1).
// clk_sd runs 0.1% off N/4 of the reference, so its phase sweeps every offset twice. The words are
// drawn so that every bit flips often (63 + 31/32 against 64, 31 + 31/32 against 32). For each load
// the bench checks the word against the one launched with that toggle, the time that the half read
// had been stable, the time until that half is written again, and the latency from the launching
// falling edge to the new fine code, in clk_sd periods.
module snipe_cross_tb;

  localparam real T_REF = 3.2;
  localparam int  FRAC = 15;
  localparam int  W = 7 + FRAC;
  localparam int  WORDS = 1000;
  localparam real MARGIN = 0.5;

  logic clk = 1'b0, clk_sd = 1'b0, rst_n = 1'b0;
  logic [W-1:0] preset;
  logic [11:0]  word_even, word_odd;
  logic         toggle;
  logic [6:0]   fine;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [W-1:0] integ, code;
  logic signed [6:0] d;
  logic [4:0]   taps;
  /* verilator lint_on UNUSEDSIGNAL */

  snipe_pi #(.FRAC(FRAC)) u_pi (
    .clk, .rst_n, .tdc(16'h0), .tdc_sign(1'b0), .run(1'b0), .preset,
    .kp_low('0), .kp_high('0), .kp_triple('0), .ki_low('0), .ki_high('0), .ki_triple('0),
    .pair_high('0), .pair_triple('0),
    .integ, .code, .d, .taps, .word_even, .word_odd, .toggle
  );

  snipe_sd u_sd (.clk_sd, .rst_n, .word_even, .word_odd, .toggle, .fine);

  real sd_period;
  always #(T_REF / 2) clk = ~clk;
  initial forever begin
    #(sd_period / 2) clk_sd = ~clk_sd;
  end

  // launched words, by toggle count
  logic [11:0] launched [0:4*WORDS];
  real         launch_time [0:4*WORDS];
  logic        launched_toggle [0:4*WORDS];
  int          launches = 0;
  real         t_even = 0.0, t_odd = 0.0;

  always @(word_even) t_even = $realtime;
  always @(word_odd)  t_odd  = $realtime;

  always @(toggle) if (rst_n) begin
    launched[launches]    = toggle ? word_odd : word_even;
    launch_time[launches] = $realtime;
    launched_toggle[launches] = toggle;
    launches++;
  end

  // words with many flipping bits
  function automatic logic [11:0] draw();
    case ($urandom % 5)
      0: return 12'h7ff;
      1: return 12'h800;
      2: return 12'h3ff;
      3: return 12'h400;
      default: return 12'($urandom);
    endcase
  endfunction

  always @(posedge clk) preset <= W'(draw()) << (FRAC - 5);

  // checks at each load
  int  loads, wrong, unstable, overwritten;
  real lat_min, lat_max, lat_sum, stable_min, next_write_min;
  int  passed = 0, failed = 0;

  int  k;
  real t_half, lat;
  real read_even = -1e9, read_odd = -1e9;
  // launches before the modulator left reset are not counted
  real t_sd_up;
  always @(posedge u_sd.sd_rst_n) t_sd_up = $realtime;

  // a half written soon after it was read
  always @(word_even) if (rst_n) begin
    if ($realtime - read_even < MARGIN) overwritten++;
    if ($realtime - read_even < next_write_min) next_write_min = $realtime - read_even;
  end
  always @(word_odd) if (rst_n) begin
    if ($realtime - read_odd < MARGIN) overwritten++;
    if ($realtime - read_odd < next_write_min) next_write_min = $realtime - read_odd;
  end

  always @(posedge clk_sd) if (rst_n && u_sd.sd_rst_n && u_sd.load && launches > 0) begin
    // the launch that the first synchroniser flop caught, two clk_sd edges ago
    k = launches - 1;
    while (k > 0 && launch_time[k] > $realtime - 2 * sd_period + 1e-6) k--;
    t_half = u_sd.toggle_sync[1] ? t_odd : t_even;
    if (u_sd.toggle_sync[1]) read_odd = $realtime;
    else                     read_even = $realtime;
    if (launch_time[k] > t_sd_up) begin
      if (launched_toggle[k] != u_sd.toggle_sync[1]) wrong++;
      if (u_sd.word_in != launched[k]) wrong++;
      if ($realtime - t_half < MARGIN) unstable++;
      if ($realtime - t_half < stable_min) stable_min = $realtime - t_half;
      // fine follows on this edge
      lat = ($realtime - launch_time[k]) / sd_period;
      lat_min = lat < lat_min ? lat : lat_min;
      lat_max = lat > lat_max ? lat : lat_max;
      lat_sum += lat;
      loads++;
    end
  end

  task automatic check(input string what, input bit ok);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  task automatic run(input int n);
    sd_period = 4.0 * T_REF / n * 1.001;
    rst_n = 1'b0;
    loads = 0; wrong = 0; unstable = 0; overwritten = 0; launches = 0;
    lat_min = 1e9; lat_max = 0.0; lat_sum = 0.0; stable_min = 1e9; next_write_min = 1e9;
    read_even = -1e9; read_odd = -1e9;
    repeat (4) @(posedge clk);
    rst_n = 1'b1;
    repeat (WORDS) @(posedge clk);
    $display("N = %0d: %0d loads, %0d wrong, %0d unstable, %0d overwritten", n, loads, wrong,
             unstable, overwritten);
    $display("N = %0d: latency %.3f to %.3f clk_sd periods, mean %.3f", n, lat_min, lat_max,
             lat_sum / loads);
    $display("N = %0d: read half stable %.3f ns before, rewritten %.3f ns after", n, stable_min,
             next_write_min);
    check($sformatf("N = %0d every launch loaded", n), loads >= launches - 3 && loads <= launches);
    check($sformatf("N = %0d no wrong word", n), wrong == 0);
    check($sformatf("N = %0d read half stable", n), unstable == 0);
    check($sformatf("N = %0d read half not rewritten", n), overwritten == 0);
    check($sformatf("N = %0d latency 2 to 3 periods", n), lat_min > 2.0 && lat_max <= 3.0 + 1e-6);
    check($sformatf("N = %0d mean latency 2.5 periods", n),
          lat_sum / loads > 2.45 && lat_sum / loads < 2.55);
  endtask

  int seed;
  initial begin
    seed = 7;
    void'($urandom(seed));
    sd_period = 4.0 * T_REF / 8;
    preset = W'(64) << FRAC;
    run(8);
    run(15);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
