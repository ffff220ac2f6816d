* Controller in d_cosim with its bridges

* The wrapper sends cal inverted, because d_cosim holds every output low
* through the operating point; the inverter restores it.
.subckt swaldo_controller clk en bias_ok cmp cal eq strobe t5 t4 t3 t2 t1 t0 ready
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=300p t_fall=300p
.model invert d_inverter rise_delay=10p fall_delay=10p
.model controller d_cosim simulation="$ROOT/build/logic/swaldo_ctrl_cosim.so" delay=500p
ain [clk en bias_ok cmp] [clk_d en_d bias_ok_d cmp_d] to_logic
actrl [clk_d en_d bias_ok_d cmp_d] [cal_n_d eq_d strobe_d t5_d t4_d t3_d t2_d t1_d t0_d ready_d] controller
acal cal_n_d cal_d invert
aout [cal_d eq_d strobe_d t5_d t4_d t3_d t2_d t1_d t0_d ready_d] [cal eq strobe t5 t4 t3 t2 t1 t0 ready] from_logic
.ends swaldo_controller
