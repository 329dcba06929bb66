.subckt pa_seq_analog clk rst_n en level bias_en gate_en drive_en seg_en ready vss
aseq_adc [%vd(clk vss) %vd(rst_n vss) %vd(en vss) %vd(level vss)] [clk_d rst_n_d en_d level_d] seq_adc
aseq_core [clk_d rst_n_d en_d level_d] [bias_d gate_d drive_d seg_d ready_d] seq_core
aseq_dac [bias_d gate_d drive_d seg_d ready_d] [bias_en gate_en drive_en seg_en ready] seq_dac
.model seq_adc adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
.model seq_core d_cosim simulation="$ROOT/build/cosim/pa_seq_cosim.so" delay=300p
.model seq_dac dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.ends pa_seq_analog
