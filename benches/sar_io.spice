* Kotrel SAR logic in d_cosim (Icarus) with kit cells standing for its input and output cells
* Needs sar_cosim.vvp in ngspice's working folder, {vdd} defined, and the sky130_fd_sc_hd cells.

.subckt sar_io clk rst_n cmp_in sample cmp_clk
+ dac_p[9] dac_p[8] dac_p[7] dac_p[6] dac_p[5] dac_p[4] dac_p[3] dac_p[2] dac_p[1] dac_p[0]
+ dac_n[9] dac_n[8] dac_n[7] dac_n[6] dac_n[5] dac_n[4] dac_n[3] dac_n[2] dac_n[1] dac_n[0]
+ data[9] data[8] data[7] data[6] data[5] data[4] data[3] data[2] data[1] data[0]
+ valid vlogic vss

* decision through the logic's input cell, so the latch drives a real gate
xcmp_in cmp_in vss vss vlogic vlogic cmp_buffered sky130_fd_sc_hd__buf_1

* Bridges are referred to vss. ngspice refuses bracketed node names inside an
* XSPICE vector, so every bridge works on plain internal nodes.
abridge_in [%vd(clk vss) %vd(rst_n vss) %vd(cmp_buffered vss)] [clk_d rst_n_d cmp_d] sar_io_input
.model sar_io_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n

* sim_args is lowercased by ngspice, so the compiled RTL is named relative to the run folder
alogic [clk_d rst_n_d cmp_d] [sample_d cmp_clk_d
+ dac_p_d9 dac_p_d8 dac_p_d7 dac_p_d6 dac_p_d5 dac_p_d4 dac_p_d3 dac_p_d2 dac_p_d1 dac_p_d0
+ dac_n_d9 dac_n_d8 dac_n_d7 dac_n_d6 dac_n_d5 dac_n_d4 dac_n_d3 dac_n_d2 dac_n_d1 dac_n_d0
+ data_d9 data_d8 data_d7 data_d6 data_d5 data_d4 data_d3 data_d2 data_d1 data_d0
+ valid_d] sar_io_logic
.model sar_io_logic d_cosim simulation="ivlng" sim_args=["sar_cosim.vvp"] delay=0.1n

* output bridges at the logic supply level
.model sar_io_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n
abridge_control [sample_d cmp_clk_d] [%vd(sample_a vss) %vd(cmp_clk_a vss)] sar_io_output
abridge_dac_p [dac_p_d9 dac_p_d8 dac_p_d7 dac_p_d6 dac_p_d5 dac_p_d4 dac_p_d3 dac_p_d2 dac_p_d1 dac_p_d0]
+ [%vd(dac_p_a9 vss) %vd(dac_p_a8 vss) %vd(dac_p_a7 vss) %vd(dac_p_a6 vss) %vd(dac_p_a5 vss) %vd(dac_p_a4 vss) %vd(dac_p_a3 vss) %vd(dac_p_a2 vss) %vd(dac_p_a1 vss) %vd(dac_p_a0 vss)] sar_io_output
abridge_dac_n [dac_n_d9 dac_n_d8 dac_n_d7 dac_n_d6 dac_n_d5 dac_n_d4 dac_n_d3 dac_n_d2 dac_n_d1 dac_n_d0]
+ [%vd(dac_n_a9 vss) %vd(dac_n_a8 vss) %vd(dac_n_a7 vss) %vd(dac_n_a6 vss) %vd(dac_n_a5 vss) %vd(dac_n_a4 vss) %vd(dac_n_a3 vss) %vd(dac_n_a2 vss) %vd(dac_n_a1 vss) %vd(dac_n_a0 vss)] sar_io_output
abridge_data [data_d9 data_d8 data_d7 data_d6 data_d5 data_d4 data_d3 data_d2 data_d1 data_d0 valid_d]
+ [%vd(data_a9 vss) %vd(data_a8 vss) %vd(data_a7 vss) %vd(data_a6 vss) %vd(data_a5 vss) %vd(data_a4 vss) %vd(data_a3 vss) %vd(data_a2 vss) %vd(data_a1 vss) %vd(data_a0 vss) %vd(valid_a vss)] sar_io_output

* output cells on vlogic, the routed logic's own supply
xsample sample_a vss vss vlogic vlogic sample sky130_fd_sc_hd__buf_2
* cmp_clk drives the comparator's clocked tail and precharge devices
xcmp_clk cmp_clk_a vss vss vlogic vlogic cmp_clk sky130_fd_sc_hd__buf_4
xdac_p9 dac_p_a9 vss vss vlogic vlogic dac_p[9] sky130_fd_sc_hd__buf_2
xdac_p8 dac_p_a8 vss vss vlogic vlogic dac_p[8] sky130_fd_sc_hd__buf_2
xdac_p7 dac_p_a7 vss vss vlogic vlogic dac_p[7] sky130_fd_sc_hd__buf_2
xdac_p6 dac_p_a6 vss vss vlogic vlogic dac_p[6] sky130_fd_sc_hd__buf_2
xdac_p5 dac_p_a5 vss vss vlogic vlogic dac_p[5] sky130_fd_sc_hd__buf_2
xdac_p4 dac_p_a4 vss vss vlogic vlogic dac_p[4] sky130_fd_sc_hd__buf_2
xdac_p3 dac_p_a3 vss vss vlogic vlogic dac_p[3] sky130_fd_sc_hd__buf_2
xdac_p2 dac_p_a2 vss vss vlogic vlogic dac_p[2] sky130_fd_sc_hd__buf_2
xdac_p1 dac_p_a1 vss vss vlogic vlogic dac_p[1] sky130_fd_sc_hd__buf_2
xdac_p0 dac_p_a0 vss vss vlogic vlogic dac_p[0] sky130_fd_sc_hd__buf_2
xdac_n9 dac_n_a9 vss vss vlogic vlogic dac_n[9] sky130_fd_sc_hd__buf_2
xdac_n8 dac_n_a8 vss vss vlogic vlogic dac_n[8] sky130_fd_sc_hd__buf_2
xdac_n7 dac_n_a7 vss vss vlogic vlogic dac_n[7] sky130_fd_sc_hd__buf_2
xdac_n6 dac_n_a6 vss vss vlogic vlogic dac_n[6] sky130_fd_sc_hd__buf_2
xdac_n5 dac_n_a5 vss vss vlogic vlogic dac_n[5] sky130_fd_sc_hd__buf_2
xdac_n4 dac_n_a4 vss vss vlogic vlogic dac_n[4] sky130_fd_sc_hd__buf_2
xdac_n3 dac_n_a3 vss vss vlogic vlogic dac_n[3] sky130_fd_sc_hd__buf_2
xdac_n2 dac_n_a2 vss vss vlogic vlogic dac_n[2] sky130_fd_sc_hd__buf_2
xdac_n1 dac_n_a1 vss vss vlogic vlogic dac_n[1] sky130_fd_sc_hd__buf_2
xdac_n0 dac_n_a0 vss vss vlogic vlogic dac_n[0] sky130_fd_sc_hd__buf_2

* data and valid are only read and need no cell. A bridge cannot drive a bracketed
* node, so each reaches its port through 1 Ohm.
rdata9 data_a9 data[9] 1
rdata8 data_a8 data[8] 1
rdata7 data_a7 data[7] 1
rdata6 data_a6 data[6] 1
rdata5 data_a5 data[5] 1
rdata4 data_a4 data[4] 1
rdata3 data_a3 data[3] 1
rdata2 data_a2 data[2] 1
rdata1 data_a1 data[1] 1
rdata0 data_a0 data[0] 1
rvalid valid_a valid 1
.ends sar_io
