`timescale 1ns / 1ps

// Gain and ratio writes in a running loop: each new word's term applies from the falling edge
// right after the rising edge that takes the write, with a shift above 11 so that the term is cut.
module snipe_gain_tb;

  localparam real T_REF = 3.2;
  localparam int  FRAC  = 15;

  logic        clk = 1'b0, clk_sd = 1'b0, rst_n = 1'b0;
  logic [15:0] tdc;
  logic        tdc_sign;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [6:0]  band, fine;
  logic [3:0]  n;
  logic        fd_arm, fd_mode, pfd_enable, locked, lol, cal_fail;
  logic [15:0] reg_rdata;
  /* verilator lint_on UNUSEDSIGNAL */

  snipe_ctrl dut (
    .clk, .clk_sd, .rst_n, .tdc, .tdc_sign, .fd_fast (1'b0), .fd_in_window (1'b1),
    .fd_valid (1'b1), .band, .fine, .n, .fd_arm, .fd_mode, .pfd_enable, .locked, .lol, .cal_fail,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata
  );

  always #(T_REF / 2) clk = ~clk;
  always #0.61 clk_sd = ~clk_sd;

  int passed = 0, failed = 0;
  task automatic expect_int(input string what, input longint got, input longint want);
    if (got === want) passed++;
    else begin
      failed++;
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

  // |d| * mantissa * s(N) * 2^(FRAC - shift) / 16, cut toward zero
  function automatic longint term(input int magnitude, input logic [3:0] mant, input logic [3:0] shift,
                                  input int scale);
    return (longint'(magnitude) * mant * scale * (longint'(1) << (FRAC - shift))) >> 4;
  endfunction

  // the update at the falling edge after the rising edge that takes a write of data to addr
  // (new pair), and the one before that edge (old pair)
  task automatic step_after(input string what, input logic [3:0] addr, input logic [15:0] data,
                            input logic [15:0] old_pair, input int old_scale,
                            input logic [15:0] pair, input int scale);
    longint prior;
    @(posedge clk) #0.1;
    reg_addr = addr;
    reg_wdata = data;
    reg_we = 1'b1;
    prior = dut.integ;
    @(negedge clk) #0.1;
    expect_int({what, ", step before the write"}, prior - dut.integ,
               term(5, old_pair[7:4], old_pair[3:0], old_scale));
    @(posedge clk) #0.1;
    reg_we = 1'b0;
    prior = dut.integ;
    @(negedge clk) #0.1;
    expect_int({what, ", integrator step"}, prior - dut.integ, term(5, pair[7:4], pair[3:0], scale));
    expect_int({what, ", code"}, dut.code,
               dut.integ - term(5, pair[15:12], pair[11:8], scale));
  endtask

  initial begin
    tdc = 16'h0003;
    tdc_sign = 1'b1;
    repeat (3) @(posedge clk);
    #0.1 rst_n = 1'b1;
    repeat (3) @(posedge clk);
    write_reg(4'd12, 16'h0000);
    write_reg(4'd6, 16'h0fff);
    write_reg(4'd5, {2'b0, 7'd100, 7'd64});
    write_reg(4'd0, 16'h000b);
    wait (dut.run);
    repeat (3) @(negedge clk);

    // reset GAIN at N = 10 (Kp 1/2^2, Ki 1/2^6), then words with shifts of 13 and 15
    step_after("GAIN 0x3d7e", 4'd2, 16'h3d7e, 16'h1216, 16, 16'h3d7e, 16);
    step_after("GAIN 0xbf9d", 4'd2, 16'hbf9d, 16'h3d7e, 16, 16'hbf9d, 16);
    // N = 13: the scale of the same word changes at the same edge
    step_after("RATIO 13", 4'd1, 16'd13, 16'hbf9d, 16, 16'hbf9d, 12);
    step_after("GAIN 0x347a at N = 13", 4'd2, 16'h347a, 16'hbf9d, 12, 16'h347a, 12);
    // LOCKGAIN is not in use before the first lock
    step_after("LOCKGAIN 0xffff", 4'd12, 16'hffff, 16'h347a, 12, 16'h347a, 12);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
