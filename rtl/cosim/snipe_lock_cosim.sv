`timescale 1ns / 1ps

// snipe_ctrl for the lock-time model through d_cosim, with freqdet's restart, park and race as an
// event model. The harness drives the logic as a user would: it writes RATIO and starts a search,
// leaving the gains at their reset words, and moves on once `locked` has been high for HOLD
// cycles, or after WATCH_SEARCH or WATCH_RELOAD cycles without that. After the search it stores the
// code set and reloads it three times, into the DCO table as stored, moved slow and moved fast;
// with SECOND it then starts one more search, raced on the second race input.
module snipe_lock_cosim #(
  parameter int N            = 10,
  parameter int HOLD         = 134,
  parameter int WATCH_SEARCH = 719,
  parameter int WATCH_RELOAD = 407,
  parameter int SECOND       = 0
) (
  input  logic [23:0] in,
  output logic [30:0] out
);

  logic        clk, clk_sd, rst_n, tdc_sign, fd_in_window, fb_div, ref_race_first, ref_race_second;
  logic [15:0] tdc;
  assign {clk, clk_sd, rst_n, tdc, tdc_sign, fd_in_window, fb_div, ref_race_first,
          ref_race_second} = in;

  logic [6:0]  band, fine;
  logic [3:0]  n;
  logic        fd_arm, fd_mode, pfd_enable, locked, lol, cal_fail;
  logic        fd_fast, fd_valid;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata, reg_rdata;
  logic        reg_we;

  snipe_ctrl u_ctrl (.*);

  // phases: 1 search, 2 reload, 3 reload moved slow, 4 reload moved fast, 5 second search. The
  // async reset never fires, since rst_n starts low, so idle must be the zero state.
  localparam logic [2:0] IDLE = 3'd0, DONE = 3'd7;
  logic [3:0]  step;
  logic [2:0]  phase;
  logic [11:0] since, held;
  logic        storing, phase_end, active, done;
  logic [1:0]  store_wait;

  assign active    = phase != IDLE && phase != DONE;
  assign phase_end = active && !storing
                     && (held == 12'(HOLD)
                         || since == 12'(phase == 3'd1 || phase == 3'd5 ? WATCH_SEARCH : WATCH_RELOAD));
  // the deck stops on done, a few cycles after the last phase
  assign done      = phase == DONE && since >= 12'd3;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step       <= '0;
      phase      <= IDLE;
      since      <= '0;
      held       <= '0;
      storing    <= 1'b0;
      store_wait <= '0;
    end else begin
      if (step != 4'd15) step <= step + 4'd1;
      if (step == 4'd4) begin
        phase <= 3'd1;
        since <= '0;
        held  <= '0;
      end else if (storing) begin
        // store, then the reload four cycles later
        store_wait <= store_wait + 2'd1;
        if (store_wait == 2'd3) begin
          storing <= 1'b0;
          phase   <= 3'd2;
          since   <= '0;
          held    <= '0;
        end
      end else if (phase_end) begin
        since <= '0;
        held  <= '0;
        if (phase == 3'd1) storing <= 1'b1;
        else if (phase == 3'd4) phase <= SECOND != 0 ? 3'd5 : DONE;
        else if (phase == 3'd5) phase <= DONE;
        else phase <= phase + 3'd1;
      end else if (phase != IDLE) begin
        if (since != 12'hFFF) since <= since + 12'd1;
        // locked counts from the second cycle, once the request has cleared it
        if (active && (held != '0 || (locked && since >= 12'd2))) held <= held + 12'd1;
      end
    end

  always_comb begin
    reg_we    = 1'b1;
    reg_addr  = 4'd0;
    reg_wdata = '0;
    if (step == 4'd3) begin
      reg_addr  = 4'd1;
      reg_wdata = 16'(N);
    end else if (step == 4'd4) begin
      reg_wdata = 16'h0003;
    end else if (storing && store_wait == 2'd0) begin
      reg_wdata = 16'h0081;
    end else if (storing && store_wait == 2'd3) begin
      reg_wdata = 16'h0007;
    end else if (phase_end && (phase == 3'd2 || phase == 3'd3)) begin
      reg_wdata = 16'h0007;
    end else if (phase_end && phase == 3'd4 && SECOND != 0) begin
      reg_wdata = 16'h0003;
    end else begin
      reg_we = 1'b0;
    end
  end

  // the table moves with its reload request
  logic table_slow, table_fast, second;
  assign table_slow = phase == 3'd3;
  assign table_fast = phase == 3'd4;
  assign second     = phase == 3'd5;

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

  // The race's reference side is ref delayed by the replica delay less the start offset, from
  // the deck; the second search races the second input.
  logic ref_race;
  assign ref_race = second ? ref_race_second : ref_race_first;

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

  assign out = {band, fine, n, restart, hold, table_slow, table_fast, fd_mode, pfd_enable, locked,
                lol, cal_fail, phase, done};

  logic unused;
  assign unused = ^{reg_rdata};

endmodule
