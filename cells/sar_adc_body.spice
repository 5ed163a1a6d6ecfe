* wimsar top level contents, placed inside .subckt sar_adc

* sampling switches
xswitchp VINP TOPP sample boost VDD VSS sample_switch
xswitchn VINN TOPN sample boost VDD VSS sample_switch

* capacitor arrays and their drivers
xdacp TOPP dp6 dp5 dp4 dp3 dp2 dp1 dp0 VREF VSS dac_side
xdacn TOPN dn6 dn5 dn4 dn3 dn2 dn1 dn0 VREF VSS dac_side

* comparator
xcomparator clkc TOPP TOPN dec VDD VSS comparator

* VREF decoupling
xdecap VREF VSS vref_decap

* clock, reset and decision into the logic
* smallest cells that do the job
* The logic's clkbuf_16 root and the clock gate take CLK straight from the pin. At tt a clkbuf_1 in front of
* the gate drew 2.8 uW, and an and2b_1 gate 5.8 uW, because its inverted input toggled at 120 MHz while the
* comparator was idle.
xresetbuffer RST_N VSS VSS VDD VDD reset_n sky130_fd_sc_hd__buf_1
xdecisionbuffer dec VSS VSS VDD VDD decision sky130_fd_sc_hd__buf_1
* CLKC = CMP_EN and not CLK, inverting only the slow CMP_EN
xclockgate CLK cmp_en VSS VSS VDD VDD clkc sky130_fd_sc_hd__nor2b_1

* SAR logic
* The bridge levels follow the corner's vdd parameter, which every bench defines. d_cosim delays its
* outputs by logic_delay, the routed logic's slowest clock to output at the slow corner, which we keep
* at every corner.
* $ROOT is expanded where a deck includes this file, which lets every run folder find the library.
ainputs [CLK reset_n decision] [clock_d reset_n_d decision_d] to_logic
alogic [clock_d reset_n_d decision_d]
+ [sample_d boost_d cmp_en_d
+  dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+  dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d
+  data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d done_d] sar_control
aoutputs [sample_d boost_d cmp_en_d
+  dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+  dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d
+  data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d done_d]
+ [sample_l boost_l cmp_en
+  dp6_l dp5_l dp4_l dp3_l dp2_l dp1_l dp0_l
+  dn6_l dn5_l dn4_l dn3_l dn2_l dn1_l dn0_l
+  data7_l data6_l data5_l data4_l data3_l data2_l data1_l data0_l done_l] to_analog
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model sar_control d_cosim(simulation="$ROOT/build/cosim/sar_cosim.so" delay={logic_delay})

* switch and driver inputs
* Each unit driver adds about 3.5 fF of gate, so the group of 64 takes a buf_8 and the smaller groups scale down.
xsamplebuffer sample_l VSS VSS VDD VDD sample sky130_fd_sc_hd__buf_2
xboostbuffer boost_l VSS VSS VDD VDD boost sky130_fd_sc_hd__buf_2
xbufferp6 dp6_l VSS VSS VDD VDD dp6 sky130_fd_sc_hd__buf_8
xbufferp5 dp5_l VSS VSS VDD VDD dp5 sky130_fd_sc_hd__buf_4
xbufferp4 dp4_l VSS VSS VDD VDD dp4 sky130_fd_sc_hd__buf_2
xbufferp3 dp3_l VSS VSS VDD VDD dp3 sky130_fd_sc_hd__buf_1
xbufferp2 dp2_l VSS VSS VDD VDD dp2 sky130_fd_sc_hd__buf_1
xbufferp1 dp1_l VSS VSS VDD VDD dp1 sky130_fd_sc_hd__buf_1
xbufferp0 dp0_l VSS VSS VDD VDD dp0 sky130_fd_sc_hd__buf_1
xbuffern6 dn6_l VSS VSS VDD VDD dn6 sky130_fd_sc_hd__buf_8
xbuffern5 dn5_l VSS VSS VDD VDD dn5 sky130_fd_sc_hd__buf_4
xbuffern4 dn4_l VSS VSS VDD VDD dn4 sky130_fd_sc_hd__buf_2
xbuffern3 dn3_l VSS VSS VDD VDD dn3 sky130_fd_sc_hd__buf_1
xbuffern2 dn2_l VSS VSS VDD VDD dn2 sky130_fd_sc_hd__buf_1
xbuffern1 dn1_l VSS VSS VDD VDD dn1 sky130_fd_sc_hd__buf_1
xbuffern0 dn0_l VSS VSS VDD VDD dn0 sky130_fd_sc_hd__buf_1

* output drivers
xbufferdata7 data7_l VSS VSS VDD VDD DATA7 sky130_fd_sc_hd__buf_1
xbufferdata6 data6_l VSS VSS VDD VDD DATA6 sky130_fd_sc_hd__buf_1
xbufferdata5 data5_l VSS VSS VDD VDD DATA5 sky130_fd_sc_hd__buf_1
xbufferdata4 data4_l VSS VSS VDD VDD DATA4 sky130_fd_sc_hd__buf_1
xbufferdata3 data3_l VSS VSS VDD VDD DATA3 sky130_fd_sc_hd__buf_1
xbufferdata2 data2_l VSS VSS VDD VDD DATA2 sky130_fd_sc_hd__buf_1
xbufferdata1 data1_l VSS VSS VDD VDD DATA1 sky130_fd_sc_hd__buf_1
xbufferdata0 data0_l VSS VSS VDD VDD DATA0 sky130_fd_sc_hd__buf_1
xbufferdone done_l VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_1

* wire estimates
cwiresample sample VSS 30f
cwireboost boost VSS 30f
cwireclkc clkc VSS 10f
* the logic's CLK pin, its clock root's input and routed wire
cwireclock CLK VSS 7.5f
cwiredp6 dp6 VSS 15f
cwiredp5 dp5 VSS 15f
cwiredp4 dp4 VSS 15f
cwiredp3 dp3 VSS 15f
cwiredp2 dp2 VSS 15f
cwiredp1 dp1 VSS 15f
cwiredp0 dp0 VSS 15f
cwiredn6 dn6 VSS 15f
cwiredn5 dn5 VSS 15f
cwiredn4 dn4 VSS 15f
cwiredn3 dn3 VSS 15f
cwiredn2 dn2 VSS 15f
cwiredn1 dn1 VSS 15f
cwiredn0 dn0 VSS 15f
