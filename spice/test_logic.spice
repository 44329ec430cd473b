* VVP PATH
* ngspice lowercases this string and opens it relative to its working
* directory, with no variable expansion. A bench run from elsewhere gives
* its own .param test_logic_vvp after including this file (the last one wins).
.param test_logic_vvp="build/rtl/test_counter.vvp"

.subckt test_logic tclk test rst_n div_clk div_en boost_en count0 count1 count2 count3
+ count4 count5 count6 count7 done vdd vss

* INPUT BUFFERS
xbuf_tclk    tclk    tclk_a    vdd vss test_logic_buffer
xbuf_test    test    test_a    vdd vss test_logic_buffer
xbuf_rst_n   rst_n   rst_n_a   vdd vss test_logic_buffer
xbuf_div_clk div_clk div_clk_a vdd vss test_logic_buffer

* INPUT BRIDGES
ain [%vd(tclk_a vss) %vd(test_a vss) %vd(rst_n_a vss) %vd(div_clk_a vss)]
+ [tclk_d test_d rst_n_d div_clk_d] test_logic_adc
.model test_logic_adc adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p

* COUNTER
* Icarus hands over count MSB first.
acounter [tclk_d test_d rst_n_d div_clk_d]
+ [div_en_d boost_en_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d
+ count0_d done_d] test_logic_cosim
.model test_logic_cosim d_cosim simulation="ivlng" delay=50p sim_args=[{test_logic_vvp}]

* OUTPUT BRIDGES
* The bridges swing 0 to 1.2 V against ground whatever vdd is, and the
* buffers behind them restore the levels to vdd and vss.
aout [div_en_d boost_en_d count0_d count1_d count2_d count3_d count4_d count5_d count6_d
+ count7_d done_d]
+ [div_en_a boost_en_a count0_a count1_a count2_a count3_a count4_a count5_a count6_a
+ count7_a done_a] test_logic_dac
.model test_logic_dac dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=50p t_fall=50p

* OUTPUT BUFFERS
xbuf_div_en   div_en_a   div_en   vdd vss test_logic_buffer
xbuf_boost_en boost_en_a boost_en vdd vss test_logic_buffer
xbuf_count0   count0_a   count0   vdd vss test_logic_buffer
xbuf_count1   count1_a   count1   vdd vss test_logic_buffer
xbuf_count2   count2_a   count2   vdd vss test_logic_buffer
xbuf_count3   count3_a   count3   vdd vss test_logic_buffer
xbuf_count4   count4_a   count4   vdd vss test_logic_buffer
xbuf_count5   count5_a   count5   vdd vss test_logic_buffer
xbuf_count6   count6_a   count6   vdd vss test_logic_buffer
xbuf_count7   count7_a   count7   vdd vss test_logic_buffer
xbuf_done     done_a     done     vdd vss test_logic_buffer
.ends

.subckt test_logic_buffer in out vdd vss
* FIRST INVERTER
xmn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* SECOND INVERTER
xmn2 out mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp2 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends
