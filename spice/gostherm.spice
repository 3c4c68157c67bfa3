* Gostherm temperature sensor macro

.subckt gostherm vdda vddd vss clk rst_n start fast_mode
+ code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8 code_9 code_10 code_11 done busy

* BIAS AND FRONT END
xbias vdda vss pbias iref_op vcm bias_ok_hv ptat_core
xfront vdda vss pbias vbe_hi vbe_lo gnd_bjt front_end

* The BJT emitters return to vss along their own line, joined at one point
xkelvin gnd_bjt vss Rparasitic r=0.5

* MODULATOR LOOP
xint vdda vss fast_hv chop_hv chop_hv_b iref_op vcm vbe_hi vbe_lo gnd_bjt vint
+ v_top_gnd v_top_hi v_bot_cm_b v_bot_vg_b p_top_hi p_top_lo p_bot_cm_b p_bot_vg_b rst_b integrator
xdrive vdda vddd vss clk run int_rst fast chop sel selb fast_hv chop_hv chop_hv_b cmp_clk
+ v_top_gnd v_top_hi v_bot_cm_b v_bot_vg_b p_top_hi p_top_lo p_bot_cm_b p_bot_vg_b rst_b bias_ok_hv bias_ok switch_driver
xcomp vdda vddd vss cmp_clk vint vcm sel selb cmp comparator

* Chop lines from the switch driver to the op-amp, about 80 um each
xchop_wire chop_hv vss cparasitic c=10f
xchop_wire_b chop_hv_b vss cparasitic c=10f

* CONTROL
xcontrol clk rst_n start fast_mode bias_ok cmp
+ code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8 code_9 code_10 code_11 done busy
+ run int_rst fast chop vddd vss conversion_logic
.ends gostherm
