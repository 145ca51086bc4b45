* SNIPE phase buffer: one tapered chain from a DCO phase to its lane load

.subckt phbuf in out vdd vss
xchain in out vdd vss snp_buf_chain
.ends phbuf
