* SAR logic in d_cosim through sar_io, with cmp_in held at one level
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/sar_io.spice

.param vdd=1.8
.param period=192.3n
.param cmp_level=1.8
.temp 27

Vlogic vlogic 0 {vdd}

* clock high in the first half of each period, reset released in a low half
Vclk clk_source 0 PULSE(0 {vdd} 0 1n 1n {period/2-1n} {period})
Rclk clk_source clk 50
Vrst rst_source 0 PWL(0 0 {4.75*period} 0 {4.75*period+1n} {vdd})
Rrst rst_source rst_n 50

* fixed decision from a source through 1 kOhm
Vcmp cmp_source 0 {cmp_level}
Rcmp cmp_source cmp 1k

* estimated loads of the analog blocks
Csample sample 0 20f
Ccmp_clk cmp_clk 0 50f
Cdac_p9 dac_p[9] 0 5f
Cdac_p0 dac_p[0] 0 5f
Cdac_n9 dac_n[9] 0 5f
Cdac_n0 dac_n[0] 0 5f

Xlogic clk rst_n cmp sample cmp_clk
+ dac_p[9] dac_p[8] dac_p[7] dac_p[6] dac_p[5] dac_p[4] dac_p[3] dac_p[2] dac_p[1] dac_p[0]
+ dac_n[9] dac_n[8] dac_n[7] dac_n[6] dac_n[5] dac_n[4] dac_n[3] dac_n[2] dac_n[1] dac_n[0]
+ data[9] data[8] data[7] data[6] data[5] data[4] data[3] data[2] data[1] data[0]
+ valid vlogic 0 sar_io

* five reset cycles, then three conversions and the start of a fourth
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk rst_n sample cmp_clk valid dac_n[9] dac_p[9] dac_n[0] dac_p[0]
tran 0.5n 8.6u
wrdata levels.txt clk rst_n sample cmp_clk valid "dac_n[9]" "dac_p[9]" "dac_n[0]" "dac_p[0]"
eprvcd xlogic.valid_d xlogic.data_d9 xlogic.data_d8 xlogic.data_d7 xlogic.data_d6 xlogic.data_d5 xlogic.data_d4 xlogic.data_d3 xlogic.data_d2 xlogic.data_d1 xlogic.data_d0 > codes.vcd
.endc
.end
