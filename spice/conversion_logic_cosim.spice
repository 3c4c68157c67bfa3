* Conversion control as compiled SystemVerilog in d_cosim, with kit output buffers
* The deck defines the model conversion_control_model, which names the compiled file.
* The bridges take fixed levels because .model lines do not take parameters here;
* the kit buffers restore the vddd levels.

.subckt conversion_logic clk rst_n start fast_mode bias_ok cmp
+ code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8 code_9 code_10 code_11 done busy
+ run int_rst fast chop vddd vss

* A single threshold keeps the bridge from passing X, which Verilog would
* take as a second clock edge.
ain [clk rst_n start fast_mode bias_ok cmp] [d_clk d_rst_n d_start d_fast_mode d_bias_ok d_cmp] logic_in
.model logic_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p

acore [d_clk d_rst_n d_start d_fast_mode d_bias_ok d_cmp]
+ [d_code_11 d_code_10 d_code_9 d_code_8 d_code_7 d_code_6 d_code_5 d_code_4 d_code_3 d_code_2 d_code_1 d_code_0
+ d_done d_busy d_run d_int_rst d_fast d_chop] conversion_control_model

aout [d_code_0 d_code_1 d_code_2 d_code_3 d_code_4 d_code_5 d_code_6 d_code_7 d_code_8 d_code_9 d_code_10 d_code_11
+ d_done d_busy d_run d_int_rst d_fast d_chop]
+ [q_code_0 q_code_1 q_code_2 q_code_3 q_code_4 q_code_5 q_code_6 q_code_7 q_code_8 q_code_9 q_code_10 q_code_11
+ q_done q_busy q_run q_int_rst q_fast q_chop] logic_out
.model logic_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=100p t_fall=100p

* OUTPUT DRIVERS
xb_run run q_run vddd vss sg13g2_buf_1
xb_int_rst int_rst q_int_rst vddd vss sg13g2_buf_1
xb_fast fast q_fast vddd vss sg13g2_buf_1
xb_chop chop q_chop vddd vss sg13g2_buf_1
xb_done done q_done vddd vss sg13g2_buf_1
xb_busy busy q_busy vddd vss sg13g2_buf_1
xb_code_0 code_0 q_code_0 vddd vss sg13g2_buf_1
xb_code_1 code_1 q_code_1 vddd vss sg13g2_buf_1
xb_code_2 code_2 q_code_2 vddd vss sg13g2_buf_1
xb_code_3 code_3 q_code_3 vddd vss sg13g2_buf_1
xb_code_4 code_4 q_code_4 vddd vss sg13g2_buf_1
xb_code_5 code_5 q_code_5 vddd vss sg13g2_buf_1
xb_code_6 code_6 q_code_6 vddd vss sg13g2_buf_1
xb_code_7 code_7 q_code_7 vddd vss sg13g2_buf_1
xb_code_8 code_8 q_code_8 vddd vss sg13g2_buf_1
xb_code_9 code_9 q_code_9 vddd vss sg13g2_buf_1
xb_code_10 code_10 q_code_10 vddd vss sg13g2_buf_1
xb_code_11 code_11 q_code_11 vddd vss sg13g2_buf_1
.ends conversion_logic
