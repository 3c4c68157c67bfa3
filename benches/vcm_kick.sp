Recovery of vcm from the charge kicks of a switched bottom plate

* SUPPLIES
vramp ramp 0 pwl(0 0 1u 0 6u {vdd})
rramp ramp vdda 5
vlogic logic 0 {vddd}
rlogic logic vddd 5

* BLOCKS
xcore vdda 0 pbias iref_op vcm bias_ok_hv ptat_core
xfront vdda 0 pbias vbe_hi vbe_lo 0 front_end
xdiode iref_op iref_op 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* SWITCHED CAPACITOR
* The bottom switch closes during start-up, then the top plate steps by 53.3 mV (80 fC into 1.5 pF)
* up and down, and later by 100 mV (150 fC) down and up.
vgate gate_src 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
rgate gate_src gate 1k
xswitch bottom gate vcm vcm sg13_hv_pmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsample top bottom cap_cmim w=31.6e-6 l=31.6e-6 m=1
vtop top_src 0 pwl(0 0.7 60u 0.7 60.002u 0.7533 70u 0.7533 70.002u 0.7 80u 0.7 80.002u 0.6 90u 0.6 90.002u 0.7)
rtop top_src top 1k
xwire_bottom bottom 0 cparasitic C=5f
xwire_top top 0 cparasitic C=5f

.control
save v(vcm)
tran 5n 100u

* BEFORE, 400 NS AND 4 US AFTER EACH STEP
meas tran base_up80 find v(vcm) at=59.995u
meas tran fast_up80 find v(vcm) at=60.4u
meas tran slow_up80 find v(vcm) at=64u
meas tran base_down80 find v(vcm) at=69.995u
meas tran fast_down80 find v(vcm) at=70.4u
meas tran slow_down80 find v(vcm) at=74u
meas tran base_down150 find v(vcm) at=79.995u
meas tran fast_down150 find v(vcm) at=80.4u
meas tran slow_down150 find v(vcm) at=84u
meas tran base_up150 find v(vcm) at=89.995u
meas tran fast_up150 find v(vcm) at=90.4u
meas tran slow_up150 find v(vcm) at=94u
meas tran quiet_start find v(vcm) at=55u
meas tran quiet_end find v(vcm) at=59u
meas tran peak_high max v(vcm) from=60u to=61u
meas tran peak_low min v(vcm) from=80u to=81u

let vcm_err_uv_400ns = max(abs(fast_up80 - base_up80), abs(fast_down80 - base_down80)) * 1e6
let vcm_err_uv_4us = max(abs(slow_up80 - base_up80), abs(slow_down80 - base_down80)) * 1e6
let vcm_err150_uv_400ns = max(abs(fast_up150 - base_up150), abs(fast_down150 - base_down150)) * 1e6
let vcm_err150_uv_4us = max(abs(slow_up150 - base_up150), abs(slow_down150 - base_down150)) * 1e6
let vcm_drift_uv_4us = abs(quiet_end - quiet_start) * 1e6
let vcm_kick80_mv = (peak_high - base_up80) * 1e3
let vcm_kick150_mv = (base_down150 - peak_low) * 1e3
echo "vcm_err_uv_400ns = $&vcm_err_uv_400ns"
echo "vcm_err_uv_4us = $&vcm_err_uv_4us"
echo "vcm_err150_uv_400ns = $&vcm_err150_uv_400ns"
echo "vcm_err150_uv_4us = $&vcm_err150_uv_4us"
echo "vcm_drift_uv_4us = $&vcm_drift_uv_4us"
echo "vcm_kick80_mv = $&vcm_kick80_mv"
echo "vcm_kick150_mv = $&vcm_kick150_mv"
.endc
.end
