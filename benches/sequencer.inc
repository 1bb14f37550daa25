* analog to logic at half supply
* in_low equals in_high, so a slow edge never reads as unknown and never clocks the register twice.
asequencer_input [clk rst_n we] [sequencer_clk sequencer_rst_n sequencer_we] sequencer_input
.model sequencer_input adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* comparator decision with register setup
* The delay is cmp_setup_ns plus the clock bridge's 10 ps, so a CMP edge that crosses later than cmp_setup_ns
* before the CLK crossing reaches the register after the clock and is missed. The routed sequencer's CMP path
* (the CMP port and its seven gate loads, one multiplexer to the register and its setup, less the clock
* tree's latency) needs 0.26 ns at the slow corner and none at the fast in the flow bench, 0.38 times the
* register's clock-to-Q at most. The figure scales with the clock-to-Q as sequencer_output_ns does, 0.56 ns at
* the slow corner and 0.26 ns at tt.
.param cmp_setup_ns={0.8*logic_clock_to_q_ns}
asequencer_compare [cmp_l] [sequencer_cmp] sequencer_setup
.model sequencer_setup adc_bridge (in_low={vdd/2} in_high={vdd/2}
+ rise_delay={cmp_setup_ns*1e-9+10e-12} fall_delay={cmp_setup_ns*1e-9+10e-12})

* clock to output of the trial path
* sequencer_output_ns is the limit that the routed sequencer must meet from CLK to DAC, EN, HALF and
* STROBE_EN, clock tree and register together. The bench applies it in full: the d_cosim delay and a d_buffer
* carry it, less the 10 ps of the input bridge and the 50 ps that the 100 ps bridge ramp takes to reach half
* supply, because dac_bridge has no delay of its own.
* One factor holds at every corner. Two levels of clkbuf_16 and a plain register take 2.20 times the
* clock-to-Q at the fast corner with the flow's 5 % derate (0.484 ns against 0.22 ns) and 2.02 times at the
* slow corner (1.414 ns), so the factor is the larger ratio rounded up. The trial path is slowest at ss_cold,
* where the hard counts stay exact at 176 MHz with it.
.param sequencer_output_ns={2.25*logic_clock_to_q_ns}

* clock to output of STORE and WIN
* STORE and WIN are off the trial path and reset asynchronously. STORE must fall before the first trial's
* controls move, a period and sequencer_output_ns after its own edge, and WIN falls at the limit of STORE, so
* that four full storage cycles still follow it. Half the period of the fastest clock at the corner, 160 MHz
* at the slow corner and 320 MHz at typical, keeps that order: 4.4 times the clock-to-Q is 3.08 ns at the
* slow corner and 1.45 ns at typical.
.param storage_output_ns={4.4*logic_clock_to_q_ns}

* sequencer logic in Icarus
* The d_cosim delay must exceed the deck's maximum step. With a shorter one, an output that Icarus
* made inside a step truncated that step behind Icarus's own time, and the shim, which cannot step back,
* reported "time reversal in Icarus Shim VPI". The d_cosim delay therefore takes all of the clock to output
* but 80 ps, so that the maximum step can follow the corner (1.17 ns at ss_cold, 0.28 ns at ff_hot).
.param cosim_delay_ns={sequencer_output_ns-0.08}
.param max_step_ns={cosim_delay_ns-0.05}
.csparam max_step={max_step_ns*1e-9}
* input bits from the highest are CLK RST_N CMP WE
* output bits from the highest are STORE EN HALF STROBE_EN WIN DAC6 to DAC0 CODE6 to CODE0 VALID
asequencer [sequencer_clk sequencer_rst_n sequencer_cmp sequencer_we]
+ [sequencer_store sequencer_en sequencer_half sequencer_strobe_en sequencer_win
+ sequencer_dac6 sequencer_dac5 sequencer_dac4 sequencer_dac3 sequencer_dac2 sequencer_dac1 sequencer_dac0
+ sequencer_code6 sequencer_code5 sequencer_code4 sequencer_code3 sequencer_code2 sequencer_code1 sequencer_code0
+ sequencer_valid] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
+ delay={cosim_delay_ns*1e-9}

* controls with the rest of the clock to output
adelay_en sequencer_en delayed_en sequencer_register
adelay_half sequencer_half delayed_half sequencer_register
adelay_strobe_en sequencer_strobe_en delayed_strobe_en sequencer_register
adelay_dac6 sequencer_dac6 delayed_dac6 sequencer_register
adelay_dac5 sequencer_dac5 delayed_dac5 sequencer_register
adelay_dac4 sequencer_dac4 delayed_dac4 sequencer_register
adelay_dac3 sequencer_dac3 delayed_dac3 sequencer_register
adelay_dac2 sequencer_dac2 delayed_dac2 sequencer_register
adelay_dac1 sequencer_dac1 delayed_dac1 sequencer_register
adelay_dac0 sequencer_dac0 delayed_dac0 sequencer_register
.model sequencer_register d_buffer (rise_delay={(sequencer_output_ns-cosim_delay_ns)*1e-9-60e-12}
+ fall_delay={(sequencer_output_ns-cosim_delay_ns)*1e-9-60e-12})
adelay_store sequencer_store delayed_store sequencer_storage_register
adelay_win sequencer_win delayed_win sequencer_storage_register
.model sequencer_storage_register d_buffer (rise_delay={(storage_output_ns-cosim_delay_ns)*1e-9-60e-12}
+ fall_delay={(storage_output_ns-cosim_delay_ns)*1e-9-60e-12})
asequencer_control [delayed_store delayed_en delayed_half delayed_strobe_en delayed_win
+ delayed_dac6 delayed_dac5 delayed_dac4 delayed_dac3 delayed_dac2 delayed_dac1 delayed_dac0]
+ [store_l en_l half_l strobe_en_l win_l dac6_l dac5_l dac4_l dac3_l dac2_l dac1_l dac0_l] sequencer_control
.model sequencer_control dac_bridge (out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* result for the measures
asequencer_result [sequencer_code6 sequencer_code5 sequencer_code4 sequencer_code3 sequencer_code2 sequencer_code1
+ sequencer_code0 sequencer_valid] [code6 code5 code4 code3 code2 code1 code0 valid] sequencer_output
.model sequencer_output dac_bridge (out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
