* Reduced sc_network with two VBE units and three PTAT units, for the conversion check tests
.subckt sc_network vss vcm vbe_hi vbe_lo gnd_bjt vg vint v_top_gnd v_top_hi v_bot_cm_b v_bot_vg_b p_top_hi p_top_lo p_bot_cm_b p_bot_vg_b rst_b
XM1 gnd_bjt v_top_gnd vtop vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM2 vtop v_top_hi vbe_hi vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM3 ptop p_top_hi vbe_hi vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM4 vbe_lo p_top_lo ptop vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XCV[1] vtop vbot cap_cmim w=8u l=8u m=1
XCV[0] vtop vbot cap_cmim w=8u l=8u m=1
XCP[2] ptop pbot cap_cmim w=8.0e-6 l=8.0e-6 m=1
XCP[1] ptop pbot cap_cmim w=8u l=8u m=1
XCP[0] ptop pbot cap_cmim w=8u l=8u m=1
XCI[0] vg vint cap_cmim w=8u l=8u m=1
.ends
