* Sequencer as a d_cosim model

.subckt sequencer CLKB CLKS PD DECP STATE6 STATE5 STATE4 STATE3 STATE2 STATE1 STATE0
+ EN6 EN5 EN4 EN3 EN2 EN1 EN0 RST CMPEN TRK
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID

* Input bridges
* The input bridges act after 10 ps. With 1 ps in the bridges and the model,
* dc_levels at tt stalled in a near-balanced comparison (timestep too small at
* 1372.9 ns), while 10 ps in both, a 0.1 ns step limit or looser abstol and vntol
* each ran through with the same codes. The model's own delay is below.
Ainputs [STATE6 STATE5 STATE4 STATE3 STATE2 STATE1 STATE0 DECP PD CLKS CLKB]
+ [state6_d state5_d state4_d state3_d state2_d state1_d state0_d decp_d pd_d clks_d clkb_d] input_bridge
.model input_bridge adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* Logic
* Each vector's first node is its top bit, so the inputs run from state[6] down to
* clkb and the outputs from valid down to en[0].
Alogic [state6_d state5_d state4_d state3_d state2_d state1_d state0_d decp_d pd_d clks_d clkb_d]
+ [valid_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d trk_d cmpen_d
+ rst_n_d en6_d en5_d en4_d en3_d en2_d en1_d en0_d] logic_model
* The model's outputs come 300 ps after its input, longer than any step that a
* converter deck allows (0.2 ns at most), so d_cosim posts each output ahead of
* the simulation instead of cutting back a step that has passed it. With 10 ps,
* 2 of 20 seeds of dc_levels with xtrtol=14 stopped with 'timestep too small' (a
* step of 2.5e-22 s, which fits such a cut landing just after the last accepted
* point, not shown directly); with 300 ps both ran through.
.model logic_model d_cosim (simulation="$ROOT/build/sar_cosim.so" delay=300p)

* Restore rst, which leaves the model inverted so that it reads 1 at the operating point
Arestore_rst rst_n_d rst_d restore_rst

* Clock-to-output delay
* 0.847 ns is the routed sequencer's slowest clock-to-output (en[1] at the slow
* corner), printed as clk_to_out_ns by the logic_flow bench (make -s -C logic flow).
* The model's own 300 ps is part of it, so the buffers add 0.557 ns: from the input
* bridge's crossing an output starts 10 + 300 + 557 = 867 ps later, as it did with
* 10 ps in the model and 0.847 ns here.
Adelay_valid valid_d valid_q output_delay
Adelay_code7 code7_d code7_q output_delay
Adelay_code6 code6_d code6_q output_delay
Adelay_code5 code5_d code5_q output_delay
Adelay_code4 code4_d code4_q output_delay
Adelay_code3 code3_d code3_q output_delay
Adelay_code2 code2_d code2_q output_delay
Adelay_code1 code1_d code1_q output_delay
Adelay_code0 code0_d code0_q output_delay
Adelay_trk trk_d trk_q output_delay
Adelay_cmpen cmpen_d cmpen_q output_delay
Adelay_rst rst_d rst_q output_delay
Adelay_en6 en6_d en6_q output_delay
Adelay_en5 en5_d en5_q output_delay
Adelay_en4 en4_d en4_q output_delay
Adelay_en3 en3_d en3_q output_delay
Adelay_en2 en2_d en2_q output_delay
Adelay_en1 en1_d en1_q output_delay
Adelay_en0 en0_d en0_q output_delay
.model output_delay d_buffer (rise_delay=0.557n fall_delay=0.557n)
.model restore_rst d_inverter (rise_delay=10p fall_delay=10p)

* Output bridges
Aoutputs [valid_q code7_q code6_q code5_q code4_q code3_q code2_q code1_q code0_q trk_q cmpen_q
+ rst_q en6_q en5_q en4_q en3_q en2_q en1_q en0_q]
+ [VALID CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 TRK CMPEN
+ RST EN6 EN5 EN4 EN3 EN2 EN1 EN0] output_bridge
.model output_bridge dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=80p t_fall=80p)

.ends sequencer
