`timescale 1ns / 1ps

// snipe_ctrl for d_cosim: one input and one output vector, with the register writes of one run
// made after reset from the parameters. With GAINS = 1 it runs one gain pair: the word written
// into GAIN also goes into LOCKGAIN, right after the start, so the pair does not change at lock.
// With GAINS = 0 it writes neither, and the logic runs its reset words. The debug field carries
// a snapshot of the integrator, the last d and the sequencer state, one byte per reference cycle
// over four cycles.
module snipe_cosim #(
  parameter int N         = 10,
  parameter int BAND      = 64,
  parameter int FINE_WORD = 64 << 15,
  parameter int KP_MANT   = 3,
  parameter int KP_SHIFT  = 4,
  parameter int KI_MANT   = 7,
  parameter int KI_SHIFT  = 10,
  parameter int START     = 1,
  parameter int GAINS     = 1
) (
  input  logic [22:0] in,
  output logic [31:0] out
);

  logic        clk, clk_sd, rst_n, tdc_sign, fd_fast, fd_in_window, fd_valid;
  logic [15:0] tdc;
  assign {clk, clk_sd, rst_n, tdc, tdc_sign, fd_fast, fd_in_window, fd_valid} = in;

  logic [6:0]  band, fine;
  logic [3:0]  n;
  logic        fd_arm, fd_mode, pfd_enable, locked, lol, cal_fail;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata, reg_rdata;
  logic        reg_we;

  snipe_ctrl u_ctrl (.*);

  // register writes, one a cycle from the fourth edge after reset
  logic [3:0] step;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)             step <= '0;
    else if (step != 4'd15) step <= step + 4'd1;

  localparam logic [21:0] WORD = 22'(FINE_WORD);

  always_comb begin
    reg_we    = 1'b1;
    reg_addr  = 4'd0;
    reg_wdata = '0;
    case (step)
      4'd3: begin reg_addr = 4'd1; reg_wdata = 16'(N); end
      4'd4: begin reg_addr = 4'd2; reg_wdata = {4'(KP_MANT), 4'(KP_SHIFT), 4'(KI_MANT), 4'(KI_SHIFT)};
                  reg_we = GAINS != 0; end
      4'd5: begin reg_addr = 4'd5; reg_wdata = {2'b0, WORD[21:15], 7'(BAND)}; end
      4'd6: begin reg_addr = 4'd7; reg_wdata = {1'b0, WORD[14:0]}; end
      4'd7: begin reg_addr = 4'd0; reg_wdata = {12'b0, 2'd2, START != 0, 1'b1}; end
      4'd8: begin reg_addr = 4'd12; reg_wdata = {4'(KP_MANT), 4'(KP_SHIFT), 4'(KI_MANT), 4'(KI_SHIFT)};
                  reg_we = GAINS != 0; end
      default: reg_we = 1'b0;
    endcase
  end

  // debug snapshot
  logic [1:0]  slot;
  logic [31:0] frame;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      slot  <= '0;
      frame <= '0;
    end else begin
      slot <= slot + 2'd1;
      if (slot == 2'd3) frame <= {u_ctrl.integ, u_ctrl.d, u_ctrl.state[2:0]};
    end

  logic [7:0] frame_byte;
  assign frame_byte = frame[{~slot, 3'b000} +: 8];

  assign out = {band, fine, n, fd_arm, fd_mode, pfd_enable, locked, slot, frame_byte};

  logic unused;
  assign unused = ^{reg_rdata, lol, cal_fail};

endmodule
