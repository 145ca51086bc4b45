`timescale 1ns / 1ps

// Self-checking unit bench of snipe_ctrl: reset, decode, PI, sigma-delta mean, sequence and lock.
module snipe_ctrl_tb;

  localparam real T_REF = 3.2;
  localparam real T_SD  = 1.23;
  localparam int  FRAC  = 15;
  // lock count of LOCKCFG at reset
  localparam int  LOCK_COUNT = 40;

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

  int failures = 0;
  int checks = 0;

  task automatic expect_int(input string what, input longint got, input longint want);
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL %s: %0d, expected %0d", what, got, want);
    end
  endtask

  task automatic write_reg(input logic [3:0] addr, input logic [15:0] data);
    @(posedge clk) #0.1;
    reg_addr = addr;
    reg_wdata = data;
    reg_we = 1'b1;
    @(posedge clk) #0.1;
    reg_we = 1'b0;
  endtask

  // tdc reading of taps ones, changed just after a rising edge
  task automatic set_tdc(input int taps, input logic late);
    tdc = 16'((32'h1 << taps) - 1);
    tdc_sign = late;
  endtask

  function automatic longint word(input real code);
    return longint'(code * (1 << FRAC));
  endfunction

  // manual start with Kp = kp_m * 2^-kp_s and Ki likewise, preset band and fine word
  task automatic start_loop(input int band_code, input longint fine_word,
                            input int kp_m, input int kp_s, input int ki_m, input int ki_s);
    write_reg(4'd2, {4'(kp_m), 4'(kp_s), 4'(ki_m), 4'(ki_s)});
    write_reg(4'd5, {2'b0, 7'(fine_word >> FRAC), 7'(band_code)});
    write_reg(4'd7, {1'b0, 15'(fine_word)});
    write_reg(4'd0, 16'b1011);
  endtask

  // rising edges until the loop runs, counted from the edge that sees the start
  task automatic wait_running;
    wait (dut.run);
    @(negedge clk) #0.1;
  endtask

  // unknown output bits at each rising edge once reset is asserted, worst kept
  int unknowns = 0;
  int unknown_bits;
  logic [39:0] outputs;
  assign outputs = {band, fine, n, fd_arm, fd_mode, pfd_enable, locked, lol, cal_fail, reg_rdata};
  always @(posedge clk)
    if (rst_n !== 1'bx) begin
      unknown_bits = 0;
      foreach (outputs[i]) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_bits++;
      if (unknown_bits > unknowns) unknowns = unknown_bits;
    end

  int     fractions[3] = '{1, 16, 27};
  longint code_want;
  int     ones, samples, edge_arm, edge_enable, edge_count;

  initial begin
    // reset
    #0.5 rst_n = 1'b0;
    #(5 * T_REF);
    expect_int("reset unknowns", unknowns, 0);
    expect_int("band at reset", band, 64);
    expect_int("fine at reset", fine, 64);
    expect_int("n at reset", n, 10);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);

    // decode: Kp = 1, Ki = 0, so code = 64 - d for d = sign * (2 * taps + 1)
    for (int late = 0; late < 2; late++)
      for (int taps = 0; taps <= 16; taps++) begin
        start_loop(64, word(64.0), 1, 0, 0, 0);
        @(posedge clk) #0.1;
        set_tdc(taps, late[0]);
        wait_running;
        code_want = 64 - (late ? 1 : -1) * (2 * taps + 1);
        expect_int($sformatf("code for taps %0d late %0d", taps, late), dut.code,
                   word(real'(code_want)));
        expect_int("d", dut.d, (late ? 1 : -1) * (2 * taps + 1));
      end

    // PI: ten updates of d = +3, then ten of d = -5; Kp = 3 * 2^-4, Ki = 5 * 2^-9
    set_tdc(1, 1'b1);
    start_loop(64, word(64.0), 3, 4, 5, 9);
    wait_running;
    repeat (9) @(negedge clk) #0.1;
    expect_int("integ after 10 late", dut.integ, word(64.0 - 10.0 * 3 * 5 / 512));
    expect_int("code after 10 late", dut.code, word(64.0 - 10.0 * 3 * 5 / 512 - 3.0 * 3 / 16));
    @(posedge clk) #0.1;
    set_tdc(2, 1'b0);
    repeat (10) @(negedge clk) #0.1;
    expect_int("integ after 10 early", dut.integ, word(64.0 - 150.0 / 512 + 250.0 / 512));
    expect_int("code after 10 early", dut.code, word(64.0 + 100.0 / 512 + 15.0 / 16));

    // saturation at both ends
    set_tdc(16, 1'b1);
    start_loop(64, word(1.0), 1, 0, 1, 0);
    wait_running;
    @(negedge clk) #0.1;
    expect_int("integ held at 0", dut.integ, 0);
    expect_int("code held at 0", dut.code, 0);
    set_tdc(16, 1'b0);
    start_loop(64, word(126.5), 1, 0, 1, 0);
    wait_running;
    @(negedge clk) #0.1;
    expect_int("integ held at 127", dut.integ, word(127.0));
    expect_int("code held at 127", dut.code, word(127.0));

    // sigma-delta mean: 64 clk_sd cycles give the fraction to one count
    foreach (fractions[i]) begin
      start_loop(64, word(63.0) + (longint'(fractions[i]) << 10), 0, 0, 0, 0);
      wait_running;
      repeat (8) @(posedge clk_sd);
      ones = 0;
      for (int cycle = 0; cycle < 64; cycle++) begin
        @(posedge clk_sd) #0.1;
        ones += fine - 63;
        if (fine != 63 && fine != 64) expect_int("dithered code", fine, 63);
      end
      checks++;
      if (ones < 2 * fractions[i] - 1 || ones > 2 * fractions[i] + 1) begin
        failures++;
        $display("FAIL fraction %0d/32: %0d of 64 cycles high", fractions[i], ones);
      end
    end

    // sequence: arm for one edge, enable two edges after arm falls, the loop on the next
    set_tdc(1, 1'b0);
    fork
      start_loop(37, word(64.0), 3, 4, 5, 9);
      begin
        edge_count = 0;
        edge_arm = -1;
        edge_enable = -1;
        wait (reg_we && reg_addr == 4'd0);
        repeat (8) begin
          @(posedge clk) #0.1;
          edge_count++;
          if (fd_arm && edge_arm < 0) edge_arm = edge_count;
          if (pfd_enable && edge_enable < 0) edge_enable = edge_count;
        end
      end
    join
    expect_int("arm after the start edge", edge_arm, 1);
    expect_int("enable three edges after arm", edge_enable - edge_arm, 3);
    expect_int("band from MANUAL", band, 37);

    // lock: LOCK_COUNT good updates set it, three bad ones keep it, the fourth clears it
    start_loop(64, word(64.0), 0, 0, 0, 0);
    wait_running;
    samples = 0;
    while (!locked && samples < LOCK_COUNT + 16) begin
      @(posedge clk) #0.1;
      samples++;
    end
    expect_int("updates to lock", samples, LOCK_COUNT);
    expect_int("mode in lock", fd_mode, 1);
    set_tdc(3, 1'b1);
    repeat (3) @(posedge clk);
    #0.1 expect_int("locked after 3 bad", locked, 1);
    @(posedge clk) #0.1;
    expect_int("locked after 4 bad", locked, 0);
    expect_int("mode stays in window after the tap rule", fd_mode, 1);

    expect_int("unknowns", unknowns, 0);
    $display("reset_unknowns = %0d", unknowns);
    $display("unit_failures = %0d", failures);
    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end


endmodule
