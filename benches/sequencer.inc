* sequencer through d_cosim and Icarus

* The comparator bridge delay stands for the register's setup time. It is cmp_setup_ns plus the clock bridge's
* 10 ps, so a CMP edge later than cmp_setup_ns before the CLK crossing reaches the register after the clock.
.param cmp_setup_ns = 0.15

* analog to logic, threshold at half supply
* in_low equals in_high, so a slow edge never reads as unknown and never clocks the register twice.
asequencer_clock [clk rst_n we] [sequencer_clk sequencer_rst_n sequencer_we] sequencer_input
.model sequencer_input adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
asequencer_compare [cmp_l] [sequencer_cmp] sequencer_setup
.model sequencer_setup adc_bridge (in_low={vdd/2} in_high={vdd/2}
+ rise_delay={cmp_setup_ns*1e-9+10e-12} fall_delay={cmp_setup_ns*1e-9+10e-12})

* logic, input bits CLK RST_N CMP WE from the highest
* output bits from the highest are STORE EN HALF STROBE_EN WIN DAC6 to DAC0 CODE6 to CODE0 VALID
asequencer [sequencer_clk sequencer_rst_n sequencer_cmp sequencer_we]
+ [sequencer_store sequencer_en sequencer_half sequencer_strobe_en sequencer_win
+ sequencer_dac6 sequencer_dac5 sequencer_dac4 sequencer_dac3 sequencer_dac2 sequencer_dac1 sequencer_dac0
+ sequencer_code6 sequencer_code5 sequencer_code4 sequencer_code3 sequencer_code2 sequencer_code1 sequencer_code0
+ sequencer_valid] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=10p

* logic to analog, controls with the register's clock to output
* The bridge ramps linearly over t_rise, so its output crosses half supply after half of that time.
asequencer_control [sequencer_store sequencer_en sequencer_half sequencer_strobe_en sequencer_win
+ sequencer_dac6 sequencer_dac5 sequencer_dac4 sequencer_dac3 sequencer_dac2 sequencer_dac1 sequencer_dac0]
+ [store_l en_l half_l strobe_en_l win_l dac6_l dac5_l dac4_l dac3_l dac2_l dac1_l dac0_l] sequencer_control
.model sequencer_control dac_bridge (out_low=0 out_high={vdd}
+ t_rise={logic_clock_to_q_ns*1e-9} t_fall={logic_clock_to_q_ns*1e-9})

* result for the measures
asequencer_result [sequencer_code6 sequencer_code5 sequencer_code4 sequencer_code3 sequencer_code2 sequencer_code1
+ sequencer_code0 sequencer_valid] [code6 code5 code4 code3 code2 code1 code0 valid] sequencer_output
.model sequencer_output dac_bridge (out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
