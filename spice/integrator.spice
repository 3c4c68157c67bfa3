* Switched-capacitor integrator: the Miller op-amp around the capacitor network

.subckt integrator vdda vss fast_hv chop_hv chop_hv_b iref_op vcm vbe_hi vbe_lo gnd_bjt vint
+ v_top_gnd v_top_hi v_bot_cm_b v_bot_vg_b p_top_hi p_top_lo p_bot_cm_b p_bot_vg_b rst_b
xamp vdda vss fast_hv chop_hv chop_hv_b iref_op vcm vg vint opamp
xcaps vss vcm vbe_hi vbe_lo gnd_bjt vg vint
+ v_top_gnd v_top_hi v_bot_cm_b v_bot_vg_b p_top_hi p_top_lo p_bot_cm_b p_bot_vg_b rst_b sc_network
.ends integrator
