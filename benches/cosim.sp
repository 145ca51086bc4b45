snipe_ctrl cosim harness, known answer with a fixed TDC reading
* built by make rtl: N 13, band 37, fine 64.25, Kp 1 * 2^-3, Ki 1 * 2^-7 (times 12/16 at N = 13), start

vsup vdd 0 {vdd}
vgnd vss 0 0

* clocks and reset through kit buffers, 15 ps edges
vref ref_src 0 pwl(0 0 1n 0 1.015n {vdd} 2.6n {vdd} 2.615n 0 4.2n 0) r=1n
rref ref_src ref_in {50*rscale}
xbref vss vdd ref_in ref BUFx4_ASAP7_75t_R
vsd sd_src 0 pwl(0 0 0.3n 0 0.315n {vdd} 0.7923n {vdd} 0.8073n 0 1.2846n 0) r=0.3n
rsd sd_src sd_in {50*rscale}
xbsd vss vdd sd_in clk_sd BUFx4_ASAP7_75t_R
vrst rst_src 0 pwl(0 0 2.5n 0 2.515n {vdd})
rrst rst_src rst_in {50*rscale}
xbrst vss vdd rst_in rst_n BUFx4_ASAP7_75t_R
cw_ref ref 0 {1f*cscale*wscale}
cw_clk_sd clk_sd 0 {1f*cscale*wscale}
cw_rst_n rst_n 0 {1f*cscale*wscale}

* TDC held at 3 taps with fb late (d = +7), detector idle
vtdc0 tdc0 0 {vdd}
vtdc1 tdc1 0 {vdd}
vtdc2 tdc2 0 {vdd}
vtdc3 tdc3 0 0
vtdc4 tdc4 0 0
vtdc5 tdc5 0 0
vtdc6 tdc6 0 0
vtdc7 tdc7 0 0
vtdc8 tdc8 0 0
vtdc9 tdc9 0 0
vtdc10 tdc10 0 0
vtdc11 tdc11 0 0
vtdc12 tdc12 0 0
vtdc13 tdc13 0 0
vtdc14 tdc14 0 0
vtdc15 tdc15 0 0
vsign sign 0 {vdd}
vfast fast 0 0
vwin in_window 0 0
vvalid valid 0 0

actrl_in [ref clk_sd rst_n tdc15 tdc14 tdc13 tdc12 tdc11 tdc10 tdc9 tdc8 tdc7 tdc6 tdc5 tdc4 tdc3 tdc2 tdc1 tdc0 sign fast in_window valid] [ctrl_d_clk ctrl_d_clk_sd ctrl_d_rst_n ctrl_d_tdc15 ctrl_d_tdc14 ctrl_d_tdc13 ctrl_d_tdc12 ctrl_d_tdc11 ctrl_d_tdc10 ctrl_d_tdc9 ctrl_d_tdc8 ctrl_d_tdc7 ctrl_d_tdc6 ctrl_d_tdc5 ctrl_d_tdc4 ctrl_d_tdc3 ctrl_d_tdc2 ctrl_d_tdc1 ctrl_d_tdc0 ctrl_d_sign ctrl_d_fast ctrl_d_in_window ctrl_d_valid] ctrl_adc
.model ctrl_adc adc_bridge in_low={(vdd)/2} in_high={(vdd)/2} rise_delay=1p fall_delay=1p
actrl [ctrl_d_clk ctrl_d_clk_sd ctrl_d_rst_n ctrl_d_tdc15 ctrl_d_tdc14 ctrl_d_tdc13 ctrl_d_tdc12 ctrl_d_tdc11 ctrl_d_tdc10 ctrl_d_tdc9 ctrl_d_tdc8 ctrl_d_tdc7 ctrl_d_tdc6 ctrl_d_tdc5 ctrl_d_tdc4 ctrl_d_tdc3 ctrl_d_tdc2 ctrl_d_tdc1 ctrl_d_tdc0 ctrl_d_sign ctrl_d_fast ctrl_d_in_window ctrl_d_valid] [ctrl_q_band6 ctrl_q_band5 ctrl_q_band4 ctrl_q_band3 ctrl_q_band2 ctrl_q_band1 ctrl_q_band0 ctrl_q_fine6 ctrl_q_fine5 ctrl_q_fine4 ctrl_q_fine3 ctrl_q_fine2 ctrl_q_fine1 ctrl_q_fine0 ctrl_q_n3 ctrl_q_n2 ctrl_q_n1 ctrl_q_n0 ctrl_q_arm ctrl_q_mode ctrl_q_enable ctrl_q_locked ctrl_q_slot1 ctrl_q_slot0 ctrl_q_dbg7 ctrl_q_dbg6 ctrl_q_dbg5 ctrl_q_dbg4 ctrl_q_dbg3 ctrl_q_dbg2 ctrl_q_dbg1 ctrl_q_dbg0] ctrl_cosim
.model ctrl_cosim d_cosim simulation="$ROOT/build/rtl/known_answer/snipe_cosim.so" delay=10p
actrl_out [ctrl_q_band6 ctrl_q_band5 ctrl_q_band4 ctrl_q_band3 ctrl_q_band2 ctrl_q_band1 ctrl_q_band0 ctrl_q_fine6 ctrl_q_fine5 ctrl_q_fine4 ctrl_q_fine3 ctrl_q_fine2 ctrl_q_fine1 ctrl_q_fine0 ctrl_q_n3 ctrl_q_n2 ctrl_q_n1 ctrl_q_n0 ctrl_q_arm ctrl_q_mode ctrl_q_enable ctrl_q_locked ctrl_q_slot1 ctrl_q_slot0 ctrl_q_dbg7 ctrl_q_dbg6 ctrl_q_dbg5 ctrl_q_dbg4 ctrl_q_dbg3 ctrl_q_dbg2 ctrl_q_dbg1 ctrl_q_dbg0] [band6 band5 band4 band3 band2 band1 band0 fine6 fine5 fine4 fine3 fine2 fine1 fine0 n3 n2 n1 n0 arm mode enable locked slot1 slot0 dbg7 dbg6 dbg5 dbg4 dbg3 dbg2 dbg1 dbg0] ctrl_dac
.model ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=12p t_fall=12p

* wire loads on the outputs
cw_band6 band6 0 {1f*cscale*wscale}
cw_band5 band5 0 {1f*cscale*wscale}
cw_band4 band4 0 {1f*cscale*wscale}
cw_band3 band3 0 {1f*cscale*wscale}
cw_band2 band2 0 {1f*cscale*wscale}
cw_band1 band1 0 {1f*cscale*wscale}
cw_band0 band0 0 {1f*cscale*wscale}
cw_fine6 fine6 0 {1f*cscale*wscale}
cw_fine5 fine5 0 {1f*cscale*wscale}
cw_fine4 fine4 0 {1f*cscale*wscale}
cw_fine3 fine3 0 {1f*cscale*wscale}
cw_fine2 fine2 0 {1f*cscale*wscale}
cw_fine1 fine1 0 {1f*cscale*wscale}
cw_fine0 fine0 0 {1f*cscale*wscale}
cw_n3 n3 0 {1f*cscale*wscale}
cw_n2 n2 0 {1f*cscale*wscale}
cw_n1 n1 0 {1f*cscale*wscale}
cw_n0 n0 0 {1f*cscale*wscale}
cw_arm arm 0 {1f*cscale*wscale}
cw_mode mode 0 {1f*cscale*wscale}
cw_enable enable 0 {1f*cscale*wscale}
cw_locked locked 0 {1f*cscale*wscale}
cw_slot1 slot1 0 {1f*cscale*wscale}
cw_slot0 slot0 0 {1f*cscale*wscale}
cw_dbg7 dbg7 0 {1f*cscale*wscale}
cw_dbg6 dbg6 0 {1f*cscale*wscale}
cw_dbg5 dbg5 0 {1f*cscale*wscale}
cw_dbg4 dbg4 0 {1f*cscale*wscale}
cw_dbg3 dbg3 0 {1f*cscale*wscale}
cw_dbg2 dbg2 0 {1f*cscale*wscale}
cw_dbg1 dbg1 0 {1f*cscale*wscale}
cw_dbg0 dbg0 0 {1f*cscale*wscale}

* the kit buffers' extracted RC holds trap near 1 ps steps at the default abstol
.options method=trap abstol=1e-10
.control
set num_threads=1
tran 5p 200n
wrdata known_answer.txt v(ref) v(rst_n) v(band6) v(band5) v(band4) v(band3) v(band2) v(band1) v(band0) v(fine6) v(fine5) v(fine4) v(fine3) v(fine2) v(fine1) v(fine0) v(n3) v(n2) v(n1) v(n0) v(arm) v(mode) v(enable) v(locked) v(slot1) v(slot0) v(dbg7) v(dbg6) v(dbg5) v(dbg4) v(dbg3) v(dbg2) v(dbg1) v(dbg0)
shell python3 $ROOT/lib/snipe_bench.py cpu cpu.txt
.endc
.end
