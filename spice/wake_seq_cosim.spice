* wake_seq RTL in d_cosim, with kit buffers on its outputs

.subckt wake_seq_cosim clk rst_n en gain_low en_b en_s1 en_s2 step ready vddd vss

* Inputs at the kit's mid-supply threshold
ainputs [clk rst_n en gain_low] [clk_d rst_n_d en_d gain_low_d] wake_seq_in
.model wake_seq_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p

* RTL in Icarus
* The output delay stands in for the flops' clock-to-output, about 0.2 ns at typical.
asequencer [clk_d rst_n_d en_d gain_low_d] [en_b_d en_s1_d en_s2_d step_d ready_d] wake_seq_rtl
.model wake_seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/wake_seq.vvp"] delay=200p

* Outputs
* The bridge drives 1.2 V at every corner. The buffers restore the levels to the corner's vddd.
aoutputs [en_b_d en_s1_d en_s2_d step_d ready_d] [en_b_a en_s1_a en_s2_a step_a ready_a] wake_seq_out
.model wake_seq_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=100p t_fall=100p

xbuf_b en_b en_b_a vddd vss sg13g2_buf_2
xbuf_s1 en_s1 en_s1_a vddd vss sg13g2_buf_2
xbuf_s2 en_s2 en_s2_a vddd vss sg13g2_buf_2
xbuf_step step step_a vddd vss sg13g2_buf_2
xbuf_ready ready ready_a vddd vss sg13g2_buf_2

.ends wake_seq_cosim
