`timescale 1ns / 1ps

// Loop controller of the SNIPE PLL, clocked by the reference except for the sigma-delta on clk_sd.
// A start in manual mode loads band and fine code from MANUAL, pulses fd_arm so that freqdet restarts
// and releases the ring on a reference edge, enables the PFD right after the release and then runs
// the PI loop on the TDC reading. Lock is declared after 64 cycles within two taps and fd_mode then
// switches freqdet to its window. Searches, code sets and loss of lock are not in this revision.
module snipe_ctrl (
  input  logic        clk,
  input  logic        clk_sd,
  input  logic        rst_n,
  input  logic [15:0] tdc,
  input  logic        tdc_sign,
  input  logic        fd_fast,
  input  logic        fd_in_window,
  input  logic        fd_valid,
  output logic [6:0]  band,
  output logic [6:0]  fine,
  output logic [3:0]  n,
  output logic        fd_arm,
  output logic        fd_mode,
  output logic        pfd_enable,
  output logic        locked,
  output logic        lol,
  output logic        cal_fail,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata
);

  localparam int FRAC = 15;
  localparam int W = 7 + FRAC;

  localparam logic [3:0] ADDR_CTRL    = 4'd0;
  localparam logic [3:0] ADDR_RATIO   = 4'd1;
  localparam logic [3:0] ADDR_GAIN    = 4'd2;
  localparam logic [3:0] ADDR_STATUS  = 4'd3;
  localparam logic [3:0] ADDR_CODES   = 4'd4;
  localparam logic [3:0] ADDR_MANUAL  = 4'd5;
  localparam logic [3:0] ADDR_MANFRAC = 4'd7;

  localparam logic [1:0] MODE_MANUAL = 2'd2;

  typedef enum logic [3:0] {
    IDLE    = 4'd0,
    ARM     = 4'd1,
    RESTART = 4'd2,
    PARK    = 4'd3,
    ENABLE  = 4'd4,
    TRACK   = 4'd5
  } state_t;

  // reset synchroniser
  logic [1:0] reset_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};
  logic ref_rst_n;
  assign ref_rst_n = reset_sync[1];

  // register block
  logic             ctrl_enable;
  logic [1:0]       ctrl_mode;
  logic [2:0]       ctrl_set;
  logic [3:0]       ratio;
  logic [15:0]      gain;
  logic [6:0]       manual_band, manual_fine;
  logic [FRAC-1:0]  manual_frac;
  logic             start;

  assign start = reg_we && reg_addr == ADDR_CTRL && reg_wdata[1] && reg_wdata[0];

  always_ff @(posedge clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      ctrl_enable <= 1'b0;
      ctrl_mode   <= MODE_MANUAL;
      ctrl_set    <= '0;
      ratio       <= 4'd10;
      gain        <= 16'h3_4_7_a;
      manual_band <= 7'd64;
      manual_fine <= 7'd64;
      manual_frac <= '0;
    end else if (reg_we)
      case (reg_addr)
        ADDR_CTRL: begin
          ctrl_enable <= reg_wdata[0];
          ctrl_mode   <= reg_wdata[3:2];
          ctrl_set    <= reg_wdata[6:4];
        end
        ADDR_RATIO:   ratio <= reg_wdata[3:0];
        ADDR_GAIN:    gain <= reg_wdata;
        ADDR_MANUAL: begin
          manual_band <= reg_wdata[6:0];
          manual_fine <= reg_wdata[13:7];
        end
        ADDR_MANFRAC: manual_frac <= reg_wdata[FRAC-1:0];
        default: ;
      endcase

  // sequencer
  state_t         state;
  logic [W-1:0]   preset;
  logic [6:0]     band_q;
  logic           run;

  always_ff @(posedge clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state      <= IDLE;
      band_q     <= 7'd64;
      preset     <= W'(64) << FRAC;
      fd_arm     <= 1'b0;
      pfd_enable <= 1'b0;
    end else if (!ctrl_enable && !start) begin
      state      <= IDLE;
      fd_arm     <= 1'b0;
      pfd_enable <= 1'b0;
    end else if (start && reg_wdata[3:2] == MODE_MANUAL) begin
      state      <= ARM;
      band_q     <= manual_band;
      preset     <= {manual_fine, manual_frac};
      fd_arm     <= 1'b1;
      pfd_enable <= 1'b0;
    end else
      case (state)
        // freqdet sees arm at this edge (k)
        ARM: begin
          fd_arm <= 1'b0;
          state  <= RESTART;
        end
        RESTART: state <= PARK;
        // release follows this edge (k + 2)
        PARK: begin
          pfd_enable <= 1'b1;
          state      <= ENABLE;
        end
        ENABLE: state <= TRACK;
        default: ;
      endcase

  assign run = state == TRACK;

  // PI filter
  // integ and d are observed by the cosim harness only
  /* verilator lint_off UNUSEDSIGNAL */
  logic [W-1:0]      integ, code;
  logic signed [6:0] d;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [4:0]        taps;
  logic [11:0]       word_even, word_odd;
  logic              toggle;

  snipe_pi #(.FRAC(FRAC)) u_pi (
    .clk       (clk),
    .rst_n     (ref_rst_n),
    .tdc       (tdc),
    .tdc_sign  (tdc_sign),
    .run       (run),
    .preset    (preset),
    .kp_mant   (gain[15:12]),
    .kp_shift  (gain[11:8]),
    .ki_mant   (gain[7:4]),
    .ki_shift  (gain[3:0]),
    .integ     (integ),
    .code      (code),
    .d         (d),
    .taps      (taps),
    .word_even (word_even),
    .word_odd  (word_odd),
    .toggle    (toggle)
  );

  snipe_sd u_sd (
    .clk_sd    (clk_sd),
    .rst_n     (rst_n),
    .word_even (word_even),
    .word_odd  (word_odd),
    .toggle    (toggle),
    .fine      (fine)
  );

  // lock detector
  logic [5:0] good_count;
  logic [1:0] bad_count;

  always_ff @(posedge clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      locked     <= 1'b0;
      good_count <= '0;
      bad_count  <= '0;
    end else if (!run) begin
      locked     <= 1'b0;
      good_count <= '0;
      bad_count  <= '0;
    end else if (taps <= 5'd2) begin
      bad_count <= '0;
      if (!locked) begin
        if (good_count == 6'd63) locked <= 1'b1;
        good_count <= good_count + 6'd1;
      end
    end else begin
      good_count <= '0;
      if (locked) begin
        if (bad_count == 2'd3) locked <= 1'b0;
        bad_count <= bad_count + 2'd1;
      end
    end

  assign band     = band_q;
  assign n        = ratio;
  assign fd_mode  = locked;
  assign lol      = 1'b0;
  assign cal_fail = 1'b0;

  // read back
  logic [6:0] fine_code;
  assign fine_code = code[W-1 -: 7];

  always_comb
    case (reg_addr)
      ADDR_CTRL:    reg_rdata = {9'b0, ctrl_set, ctrl_mode, 1'b0, ctrl_enable};
      ADDR_RATIO:   reg_rdata = {12'b0, ratio};
      ADDR_GAIN:    reg_rdata = gain;
      ADDR_STATUS:  reg_rdata = {8'b0, state, state != IDLE, cal_fail, lol, locked};
      ADDR_CODES:   reg_rdata = {2'b0, fine_code, band_q};
      ADDR_MANUAL:  reg_rdata = {2'b0, manual_fine, manual_band};
      ADDR_MANFRAC: reg_rdata = {{(16 - FRAC){1'b0}}, manual_frac};
      default:      reg_rdata = '0;
    endcase

  // unused until searches and loss of lock
  logic unused;
  assign unused = ^{fd_fast, fd_in_window, fd_valid};

endmodule
