* ==============================================================================
* tapir_core.spice : converter top level, analog core and controller
* ==============================================================================

* ------------------------------------------------------------------------------
* Analog core with the controller's output buffers
* ------------------------------------------------------------------------------

* dp10..dp0 and dn10..dn0 are the controller's dac_p and dac_n (bit 9 first,
* the extra unit last). Kit buffers stand for the controller's output drivers.
.subckt tapir_core vin_p vin_n vrefp vrefn clk clkb comp
+ dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ trk trs cen tr4 tr3 tr2 tr1 tr0 vdd vss

* clock pin
xbclk clkb clk vdd vss sg13g2_buf_2

* control buffers
xbtrk track   trk vdd vss sg13g2_buf_2
xbtrs top_rst trs vdd vss sg13g2_buf_2
xbcen cmp_en  cen vdd vss sg13g2_buf_2
xbtr4 trim4   tr4 vdd vss sg13g2_buf_2
xbtr3 trim3   tr3 vdd vss sg13g2_buf_2
xbtr2 trim2   tr2 vdd vss sg13g2_buf_2
xbtr1 trim1   tr1 vdd vss sg13g2_buf_2
xbtr0 trim0   tr0 vdd vss sg13g2_buf_2

* code buffers, P side
xbdp10 d_p10 dp10 vdd vss sg13g2_buf_2
xbdp9  d_p9  dp9  vdd vss sg13g2_buf_2
xbdp8  d_p8  dp8  vdd vss sg13g2_buf_2
xbdp7  d_p7  dp7  vdd vss sg13g2_buf_2
xbdp6  d_p6  dp6  vdd vss sg13g2_buf_2
xbdp5  d_p5  dp5  vdd vss sg13g2_buf_2
xbdp4  d_p4  dp4  vdd vss sg13g2_buf_2
xbdp3  d_p3  dp3  vdd vss sg13g2_buf_2
xbdp2  d_p2  dp2  vdd vss sg13g2_buf_2
xbdp1  d_p1  dp1  vdd vss sg13g2_buf_2
xbdp0  d_p0  dp0  vdd vss sg13g2_buf_2

* code buffers, N side
xbdn10 d_n10 dn10 vdd vss sg13g2_buf_2
xbdn9  d_n9  dn9  vdd vss sg13g2_buf_2
xbdn8  d_n8  dn8  vdd vss sg13g2_buf_2
xbdn7  d_n7  dn7  vdd vss sg13g2_buf_2
xbdn6  d_n6  dn6  vdd vss sg13g2_buf_2
xbdn5  d_n5  dn5  vdd vss sg13g2_buf_2
xbdn4  d_n4  dn4  vdd vss sg13g2_buf_2
xbdn3  d_n3  dn3  vdd vss sg13g2_buf_2
xbdn2  d_n2  dn2  vdd vss sg13g2_buf_2
xbdn1  d_n1  dn1  vdd vss sg13g2_buf_2
xbdn0  d_n0  dn0  vdd vss sg13g2_buf_2

* sampling switches, top-plate reset and vcm
xsample vin_p vin_n
+ b_p9 b_p8 b_p7 b_p6 b_p5 b_p4 b_p3 b_p2 b_p1 b_p0 be_p
+ b_n9 b_n8 b_n7 b_n6 b_n5 b_n4 b_n3 b_n2 b_n1 b_n0 be_n
+ x_p y_p x_n y_n vcm track top_rst vrefp vrefn vdd vss tapir_sample

* arrays
xcdac_p x_p y_p b_p9 b_p8 b_p7 b_p6 b_p5 b_p4 b_p3 b_p2 b_p1 b_p0 be_p
+ trim4 trim3 trim2 trim1 trim0 top_rst vcm vdd vss tapir_cdac
xcdac_n x_n y_n b_n9 b_n8 b_n7 b_n6 b_n5 b_n4 b_n3 b_n2 b_n1 b_n0 be_n
+ trim4 trim3 trim2 trim1 trim0 top_rst vcm vdd vss tapir_cdac

* drivers, each fed with the complement code of its side
xdrv_p d_n10 d_n9 d_n8 d_n7 d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0 track
+ b_p9 b_p8 b_p7 b_p6 b_p5 b_p4 b_p3 b_p2 b_p1 b_p0 be_p vrefp vrefn vdd vss tapir_driver
xdrv_n d_p10 d_p9 d_p8 d_p7 d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 track
+ b_n9 b_n8 b_n7 b_n6 b_n5 b_n4 b_n3 b_n2 b_n1 b_n0 be_n vrefp vrefn vdd vss tapir_driver

* comparator, comp is 1 when x_p is above x_n
xcmp x_p x_n clkb cmp_en comp vdd vss tapir_comparator

* control wires across the column
xwtrk track   vss cparasitic c=25f
xwtrs top_rst vss cparasitic c=25f
xwclk clkb    vss cparasitic c=15f
xwtr4 trim4   vss cparasitic c=15f
xwtr3 trim3   vss cparasitic c=15f
xwtr2 trim2   vss cparasitic c=15f
xwtr1 trim1   vss cparasitic c=15f
xwtr0 trim0   vss cparasitic c=15f
.ends tapir_core

* ------------------------------------------------------------------------------
* Converter with its controller
* ------------------------------------------------------------------------------

* The controller runs in d_cosim from the Verilator library that `make cosim`
* builds. Its bridges have 100 ps edges, because XSPICE's 1 ns default would
* eat into the comparator's half period.
.subckt tapir_adc vin_p vin_n vrefp vrefn clk rst_n trim_load ti4 ti3 ti2 ti1 ti0
+ test_en test_top td10 td9 td8 td7 td6 td5 td4 td3 td2 td1 td0
+ q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 valid cal_done vdd vss

xcore vin_p vin_n vrefp vrefn clk clkb comp
+ dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ trk trs cen tr4 tr3 tr2 tr1 tr0 vdd vss tapir_core

* inputs of the controller
ain [clkb rst_n comp trim_load ti4 ti3 ti2 ti1 ti0 test_en test_top
+ td10 td9 td8 td7 td6 td5 td4 td3 td2 td1 td0]
+ [g_clk g_rstn g_comp g_tl g_ti4 g_ti3 g_ti2 g_ti1 g_ti0 g_ten g_ttop
+ g_td10 g_td9 g_td8 g_td7 g_td6 g_td5 g_td4 g_td3 g_td2 g_td1 g_td0] tapir_to_logic

* controller, one input and one output vector
actrl [g_clk g_rstn g_comp g_tl g_ti4 g_ti3 g_ti2 g_ti1 g_ti0 g_ten g_ttop
+ g_td10 g_td9 g_td8 g_td7 g_td6 g_td5 g_td4 g_td3 g_td2 g_td1 g_td0]
+ [o_dp10 o_dp9 o_dp8 o_dp7 o_dp6 o_dp5 o_dp4 o_dp3 o_dp2 o_dp1 o_dp0
+ o_dn10 o_dn9 o_dn8 o_dn7 o_dn6 o_dn5 o_dn4 o_dn3 o_dn2 o_dn1 o_dn0
+ o_trk o_trs o_cen o_tr4 o_tr3 o_tr2 o_tr1 o_tr0
+ o_q9 o_q8 o_q7 o_q6 o_q5 o_q4 o_q3 o_q2 o_q1 o_q0 o_valid o_cal] tapir_ctrl_model

* outputs of the controller
aout [o_dp10 o_dp9 o_dp8 o_dp7 o_dp6 o_dp5 o_dp4 o_dp3 o_dp2 o_dp1 o_dp0
+ o_dn10 o_dn9 o_dn8 o_dn7 o_dn6 o_dn5 o_dn4 o_dn3 o_dn2 o_dn1 o_dn0
+ o_trk o_trs o_cen o_tr4 o_tr3 o_tr2 o_tr1 o_tr0
+ o_q9 o_q8 o_q7 o_q6 o_q5 o_q4 o_q3 o_q2 o_q1 o_q0 o_valid o_cal]
+ [dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ trk trs cen tr4 tr3 tr2 tr1 tr0
+ q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 valid cal_done] tapir_to_analog

.model tapir_ctrl_model d_cosim simulation="$ROOT/build/rtl/tapir_ctrl_cosim.so"
.model tapir_to_logic  adc_bridge in_low=0.6 in_high=0.6 rise_delay=100p fall_delay=100p
.model tapir_to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.ends tapir_adc
