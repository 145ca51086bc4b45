`timescale 1ns / 1ps

// snipe_ctrl for the lock-time model through d_cosim, with freqdet's restart, park and race as an
// event model. After reset it writes RATIO and GAIN and starts a search, stores the code set at
// STORE_CYCLE reference cycles after that start, and starts a reload of it at RELOAD_CYCLE.
module snipe_lock_cosim #(
  parameter int N            = 10,
  parameter int KP_MANT      = 3,
  parameter int KP_SHIFT     = 4,
  parameter int KI_MANT      = 7,
  parameter int KI_SHIFT     = 10,
  parameter int STORE_CYCLE  = 700,
  parameter int RELOAD_CYCLE = 720
) (
  input  logic [22:0] in,
  output logic [28:0] out
);

  logic        clk, clk_sd, rst_n, tdc_sign, fd_in_window, fb_div, ref_race;
  logic [15:0] tdc;
  assign {clk, clk_sd, rst_n, tdc, tdc_sign, fd_in_window, fb_div, ref_race} = in;

  logic [6:0]  band, fine;
  logic [3:0]  n;
  logic        fd_arm, fd_mode, pfd_enable, locked, lol, cal_fail;
  logic        fd_fast, fd_valid;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata, reg_rdata;
  logic        reg_we;

  snipe_ctrl u_ctrl (.*);

  // register writes: RATIO, GAIN, search start, then store and reload by cycle count
  logic [3:0]  step;
  logic [11:0] since;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step  <= '0;
      since <= '0;
    end else begin
      if (step != 4'd15) step <= step + 4'd1;
      if (step >= 4'd5 && since != 12'hFFF) since <= since + 12'd1;
    end

  always_comb begin
    reg_we    = 1'b1;
    reg_addr  = 4'd0;
    reg_wdata = '0;
    if (step == 4'd3) begin
      reg_addr  = 4'd1;
      reg_wdata = 16'(N);
    end else if (step == 4'd4) begin
      reg_addr  = 4'd2;
      reg_wdata = {4'(KP_MANT), 4'(KP_SHIFT), 4'(KI_MANT), 4'(KI_SHIFT)};
    end else if (step == 4'd5 && since == 12'd0) begin
      reg_wdata = 16'h0003;
    end else if (since == 12'(STORE_CYCLE)) begin
      reg_wdata = 16'h0081;
    end else if (since == 12'(RELOAD_CYCLE)) begin
      reg_wdata = 16'h0007;
    end else begin
      reg_we = 1'b0;
    end
  end

  // freqdet: restart at edge k (arm seen), park at k + 1, release at k + 2, race to k + 3
  logic       restart, hold;
  logic [1:0] stage;
  logic       racing, fb_seen, race_due, race_fast, race_valid;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      restart  <= 1'b0;
      hold     <= 1'b0;
      stage    <= 2'd0;
      racing   <= 1'b0;
      race_due <= 1'b0;
    end else if (fd_arm) begin
      restart  <= 1'b1;
      stage    <= 2'd1;
      racing   <= 1'b0;
      race_due <= 1'b0;
    end else if (stage == 2'd1) begin
      hold  <= 1'b1;
      stage <= 2'd2;
    end else if (stage == 2'd2) begin
      restart <= 1'b0;
      hold    <= 1'b0;
      racing  <= !fd_mode;
      stage   <= 2'd3;
    end else if (stage == 2'd3) begin
      race_due <= racing;
      stage    <= 2'd0;
    end

  // The race's reference side is ref delayed by the replica delay, from the deck.
  always_ff @(posedge fb_div or posedge restart)
    if (restart) fb_seen <= 1'b0;
    else         fb_seen <= 1'b1;

  always_ff @(posedge ref_race or posedge restart)
    if (restart) begin
      race_fast  <= 1'b0;
      race_valid <= 1'b0;
    end else if (race_due && !race_valid) begin
      race_fast  <= fb_seen;
      race_valid <= 1'b1;
    end

  assign fd_fast  = race_fast;
  assign fd_valid = fd_mode || race_valid;

  assign out = {band, fine, n, restart, hold, fd_mode, pfd_enable, locked, lol, cal_fail,
                u_ctrl.state};

  logic unused;
  assign unused = ^{reg_rdata};

endmodule
