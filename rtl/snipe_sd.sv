`timescale 1ns / 1ps

// First-order sigma-delta of the fine code on clk_sd (f_dco / 4).
// The 12-bit word (7 integer, 5 fraction bits) arrives from the reference domain with a toggle,
// which is synchronised by two flops; the word is then taken from the half of the ping-pong buffer
// that the toggle names. The fraction accumulates, and each carry adds one to the fine LSB.
module snipe_sd (
  input  logic        clk_sd,
  input  logic        rst_n,
  input  logic [11:0] word_even,
  input  logic [11:0] word_odd,
  input  logic        toggle,
  output logic [6:0]  fine
);

  // reset synchroniser
  logic [1:0] reset_sync;
  always_ff @(posedge clk_sd or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};
  logic sd_rst_n;
  assign sd_rst_n = reset_sync[1];

  // toggle synchroniser
  logic [2:0] toggle_sync;
  always_ff @(posedge clk_sd or negedge sd_rst_n)
    if (!sd_rst_n) toggle_sync <= '0;
    else           toggle_sync <= {toggle_sync[1:0], toggle};

  logic        load;
  logic [11:0] word, word_in;
  assign load    = toggle_sync[2] != toggle_sync[1];
  assign word_in = load ? (toggle_sync[1] ? word_odd : word_even) : word;

  always_ff @(posedge clk_sd or negedge sd_rst_n)
    if (!sd_rst_n) word <= 12'(64) << 5;
    else           word <= word_in;

  // modulator
  logic [4:0] residue;
  logic [5:0] sum;
  assign sum = {1'b0, residue} + {1'b0, word_in[4:0]};

  always_ff @(posedge clk_sd or negedge sd_rst_n)
    if (!sd_rst_n) begin
      residue <= '0;
      fine    <= 7'd64;
    end else begin
      residue <= sum[4:0];
      fine    <= (sum[5] && word_in[11:5] != 7'd127) ? word_in[11:5] + 7'd1 : word_in[11:5];
    end

endmodule
