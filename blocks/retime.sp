* SNIPE retime flop: fb_div resampled on a DCO phase
.subckt retime d clk fb vdd vss
xck clk ck vdd vss snp_div_buf
xin d db vdd vss snp_div_inv
xff db ck fbp vdd vss snp_div_tspc
xob fbp fb vdd vss snp_div_fbbuf

* wires between cells
cw_ck ck vss {0.3f*cscale*wscale}
cw_db db vss {0.3f*cscale*wscale}
cw_fbp fbp vss {0.3f*cscale*wscale}
.ends retime
