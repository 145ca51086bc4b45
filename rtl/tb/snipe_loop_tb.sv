`timescale 1ns / 1fs

// Self-checking closed loop of snipe_ctrl around event models of the DCO, divider, freqdet and TDC.
// The DCO period follows the dithered fine code with a fixed gain, freqdet restarts the ring on the
// second edge after it sees fd_arm, the TDC quantises fb - ref in 5.8 ps taps, and the window pair
// reads fb within 40 ps of the reference edge. Each case starts from a preset code and a phase
// offset and must lock onto the model's code within the time allowed.
module snipe_loop_tb;

  localparam real T_REF     = 3.2;
  localparam real GAIN      = 0.0008;     // relative period per fine LSB
  localparam real LOCK_CODE = 63.40625;
  localparam real TDC_STEP  = 0.0058;
  localparam real TDC_DELAY = 0.3;
  localparam real WINDOW    = 0.040;
  localparam int  FRAC      = 15;
  localparam int  CYCLES    = 400;

  logic        clk = 1'b0, rst_n = 1'bx, dco = 1'b0, fb = 1'b0, clk_sd = 1'b0;
  logic        in_window = 1'b0;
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
    .fd_fast (1'b0), .fd_in_window (in_window), .fd_valid (fd_mode),
    .band (band), .fine (fine), .n (n), .fd_arm (fd_arm), .fd_mode (fd_mode),
    .pfd_enable (pfd_enable), .locked (locked), .lol (lol), .cal_fail (cal_fail),
    .reg_addr (reg_addr), .reg_wdata (reg_wdata), .reg_we (reg_we), .reg_rdata (reg_rdata)
  );

  always #(T_REF / 2) clk = ~clk;

  // DCO, restarted by freqdet
  real  phase_offset = 0.0;
  event restart;

  // before reset the ring runs at N = 10 and code 64
  function automatic real period(input logic [6:0] code, input logic [3:0] ratio);
    int  divide;
    real setting;
    divide  = ($isunknown(ratio) || ratio < 4'd8) ? 10 : int'(ratio);
    setting = $isunknown(code) ? 64.0 : real'(code);
    return T_REF / divide * (1.0 + GAIN * (setting - LOCK_CODE));
  endfunction

  initial forever begin
    fork : ring
      forever #(period(fine, n) / 2) dco = ~dco;
      @(restart);
    join_any
    disable ring;
    dco = 1'b0;
    #(period(fine, n) / 2 + phase_offset);
  end

  // divider and clk_sd
  int count = 0, quarter = 0;
  always @(posedge dco) begin
    count = count + 1;
    if (count == n) begin
      count = 0;
      fb = 1'b1;
    end else if (count == n / 2) fb = 1'b0;
    quarter = (quarter + 1) % 2;
    if (quarter == 0) clk_sd = ~clk_sd;
  end

  // freqdet: arm seen at edge k, release after edge k + 2
  int release_count = 0;
  always @(posedge clk)
    if (fd_arm) release_count = 2;
    else if (release_count > 0) begin
      release_count = release_count - 1;
      if (release_count == 0) begin
        count = 0;
        fb = 1'b0;
        -> restart;
      end
    end

  // freqdet window pair, read W after each reference edge; valid is held high in window mode
  real  fb_rise = -1.0;
  always @(posedge fb) fb_rise = $realtime;
  always @(posedge clk) begin
    #(WINDOW);
    in_window = fd_mode && fb_rise >= $realtime - 2 * WINDOW;
  end

  // PFD and TDC
  real  t_ref, t_fb, error_ns;
  logic have_ref = 1'b0, have_fb = 1'b0;
  int   taps;

  task automatic measure;
    error_ns = t_fb - t_ref;
    taps = int'($floor((error_ns < 0 ? -error_ns : error_ns) / TDC_STEP));
    if (taps > 16) taps = 16;
    tdc      <= #(TDC_DELAY) 16'((32'h1 << taps) - 1);
    tdc_sign <= #(TDC_DELAY) error_ns > 0;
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
      t_fb = $realtime;
      have_fb = 1'b1;
      if (have_ref) measure();
    end

  // bus
  task automatic write_reg(input logic [3:0] addr, input logic [15:0] data);
    @(posedge clk) #0.1;
    reg_addr = addr;
    reg_wdata = data;
    reg_we = 1'b1;
    @(posedge clk) #0.1;
    reg_we = 1'b0;
  endtask

  int failures = 0;
  int checks = 0;

  task automatic expect_true(input string what, input bit good);
    checks++;
    if (!good) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // +vcd=FILE: the last 100 cycles of the case marked for dump, for the flow's power at tt
  string vcd_file;
  bit    dump_case = 1'b0;
  int    dump_locked = 0;

  // one closing from a preset fine code with an extra start phase, in ns
  task automatic run_case(input int ratio, input real preset, input real offset_ns);
    longint word;
    int     lock_cycle, slips;
    real    code_sum, error_peak;
    word = longint'(preset * (1 << FRAC));
    phase_offset = offset_ns;
    write_reg(4'd1, 16'(ratio));
    write_reg(4'd2, 16'h3_4_7_a);
    write_reg(4'd5, {2'b0, 7'(word >> FRAC), 7'd64});
    write_reg(4'd7, {1'b0, 15'(word)});
    write_reg(4'd0, 16'b1011);
    wait (pfd_enable);
    lock_cycle = -1;
    slips = 0;
    code_sum = 0.0;
    error_peak = 0.0;
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      if (dump_case && cycle == CYCLES - 100 && $value$plusargs("vcd=%s", vcd_file)) begin
        $dumpfile(vcd_file);
        $dumpvars(0, dut);
      end
      @(negedge clk) #0.1;
      if (dump_case && cycle >= CYCLES - 100 && locked) dump_locked++;
      if (locked && lock_cycle < 0) lock_cycle = cycle;
      if (lock_cycle >= 0 && !locked) slips++;
      if (cycle >= CYCLES - 100) begin
        code_sum += real'(dut.code) / (1 << FRAC);
        if ((error_ns < 0 ? -error_ns : error_ns) > error_peak)
          error_peak = error_ns < 0 ? -error_ns : error_ns;
      end
    end
    $display("N %0d preset %.3f offset %.0f ps: locked %0d cycles after release, mean code %.4f, peak error %.1f ps",
             ratio, preset, offset_ns * 1000, lock_cycle, code_sum / 100, error_peak * 1000);
    if (dump_case && vcd_file != "") begin
      $dumpoff;
      $dumpflush;
      $display("vcd: N %0d preset %.3f, reference cycles %0d to %0d after release, %0d of 100 locked",
               ratio, preset, CYCLES - 100, CYCLES, dump_locked);
    end
    expect_true($sformatf("N %0d preset %.3f locks within 200 cycles", ratio, preset),
                lock_cycle >= 0 && lock_cycle < 200);
    expect_true($sformatf("N %0d preset %.3f stays locked", ratio, preset), slips == 0);
    expect_true($sformatf("N %0d preset %.3f window mode", ratio, preset), fd_mode == 1'b1);
    expect_true($sformatf("N %0d preset %.3f mean code", ratio, preset),
                code_sum / 100 > LOCK_CODE - 0.15 && code_sum / 100 < LOCK_CODE + 0.15);
    expect_true($sformatf("N %0d preset %.3f settled error", ratio, preset),
                error_peak < 2 * TDC_STEP);
  endtask

  initial begin
    #0.5 rst_n = 1'b0;
    #(3 * T_REF) rst_n = 1'b1;
    repeat (4) @(posedge clk);

    run_case(10, 60.0, 0.040);
    run_case(10, 67.0, -0.040);
    run_case(8, 63.0, 0.020);
    dump_case = 1'b1;
    run_case(15, 64.5, -0.020);

    $display("loop_failures = %0d", failures);
    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

endmodule
