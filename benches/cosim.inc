* SAR control through d_cosim

* logic inputs
ALOGICIN [clk rst_n cmp] [d_clk d_rst_n d_cmp] logic_in
.model logic_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=0.1n fall_delay=0.1n

* SAR control
* Positions follow the wrapper: SAMPLE TE STROBE DONE DATA0-9 PH0-8 PL0-8
* NH0-8 NL0-8. The outputs are two ports of 25 bits because ngspice's
* Verilator shim reads no output bit above 31 of a port.
ALOGIC [d_clk d_rst_n d_cmp]
+ [ d_sample d_te d_strobe d_done d_data0 d_data1 d_data2 d_data3 d_data4
+ d_data5 d_data6 d_data7 d_data8 d_data9 d_ph0 d_ph1 d_ph2 d_ph3 d_ph4 d_ph5
+ d_ph6 d_ph7 d_ph8 d_pl0 d_pl1 d_pl2 d_pl3 d_pl4 d_pl5 d_pl6 d_pl7 d_pl8
+ d_nh0 d_nh1 d_nh2 d_nh3 d_nh4 d_nh5 d_nh6 d_nh7 d_nh8 d_nl0 d_nl1 d_nl2
+ d_nl3 d_nl4 d_nl5 d_nl6 d_nl7 d_nl8 ] sar_logic
.model sar_logic d_cosim simulation="$ROOT/build/cosim/sar_cosim.so"

* logic outputs with real edges
ALOGICOUT
+ [ d_sample d_te d_strobe d_done d_data0 d_data1 d_data2 d_data3 d_data4
+ d_data5 d_data6 d_data7 d_data8 d_data9 d_ph0 d_ph1 d_ph2 d_ph3 d_ph4 d_ph5
+ d_ph6 d_ph7 d_ph8 d_pl0 d_pl1 d_pl2 d_pl3 d_pl4 d_pl5 d_pl6 d_pl7 d_pl8
+ d_nh0 d_nh1 d_nh2 d_nh3 d_nh4 d_nh5 d_nh6 d_nh7 d_nh8 d_nl0 d_nl1 d_nl2
+ d_nl3 d_nl4 d_nl5 d_nl6 d_nl7 d_nl8 ]
+ [ a_sample a_te a_strobe done data0 data1 data2 data3 data4 data5 data6
+ data7 data8 data9 a_ph0 a_ph1 a_ph2 a_ph3 a_ph4 a_ph5 a_ph6 a_ph7 a_ph8
+ a_pl0 a_pl1 a_pl2 a_pl3 a_pl4 a_pl5 a_pl6 a_pl7 a_pl8 a_nh0 a_nh1 a_nh2
+ a_nh3 a_nh4 a_nh5 a_nh6 a_nh7 a_nh8 a_nl0 a_nl1 a_nl2 a_nl3 a_nl4 a_nl5
+ a_nl6 a_nl7 a_nl8 ] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n
