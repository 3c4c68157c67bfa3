* sg13_hv device characterisation at tt, 25 C
.lib @MODELS@/cornerMOShv.lib mos_tt
.temp 25
.option method=gear reltol=1e-6 abstol=1e-16 gmin=1e-18

.param lch=1u wch=10u vgs=0 vds=1.0
.param as_ch={wch*0.34u} ps_ch={2*(wch+0.34u)}

* NMOS, source and bulk at ground
vgn gn 0 dc {vgs} ac 0
vdn dn 0 dc {vds} ac 0
xn dn gn 0 0 sg13_hv_nmos w={wch} l={lch} ng=1 m=1 as={as_ch} ad={as_ch} ps={ps_ch} pd={ps_ch}

* PMOS, source and bulk at 3.3 V
vsup sp 0 dc 3.3
vgp gp sp dc {-vgs} ac 0
vdp dp sp dc {-vds} ac 0
xp dp gp sp sp sg13_hv_pmos w={wch} l={lch} ng=1 m=1 as={as_ch} ad={as_ch} ps={ps_ch} pd={ps_ch}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@CONTROL@
.endc
.end
