PTAT core start-up from a supply ramp, loaded by the front end and the op-amp bias

* SUPPLIES
* The supply dips to 0.8 V after the core has settled, so that the flag falls and rises again
vramp ramp 0 pwl(0 0 1u 0 6u {vdd} 40u {vdd} 55u 0.8 70u {vdd})
rramp ramp vdda 5
vcore vdda vdda_core 0
vfront vdda vdda_front 0

* BLOCKS
xcore vdda_core 0 pbias iref_op vcm bias_ok_hv ptat_core
xfront vdda_front 0 pbias vbe_hi vbe_lo gnd_bjt front_end
vkelvin gnd_bjt 0 0

* LOADS
* The op-amp in fast mode, its heavier bias, follows vcm as during the integrator reset
viref iref_op iref_amp 0
vmode mode 0 pwl(0 0 1u 0 6u {vdd})
rmode mode fast_hv 1k
rchop 0 chop_hv 1k
rchop_b mode chop_hv_b 1k
xamp vdda 0 fast_hv chop_hv chop_hv_b iref_amp vcm amp_out amp_out opamp
xamp_load amp_out 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
xsample_hi vbe_hi vcm cap_cmim w=31.6e-6 l=31.6e-6 m=1
xsample_lo vbe_lo vcm cap_cmim w=31.6e-6 l=31.6e-6 m=1
xflag_load bias_ok_hv 0 cparasitic C=5f

.control
save v(vbe_lo) v(vbe_hi) v(vcm) v(bias_ok_hv) v(vdda) i(viref) i(vkelvin) i(vcore) i(vfront)
tran 10n 90u

* SETTLED VALUES
* Start-up is judged up to the dip at 40 us
let index = vector(length(time))
let before_dip = time le 40u
let last = vecmax(index * before_dip)
let ramp_end = 6u
let low = v(vbe_lo)
let high = v(vbe_hi)
let common = v(vcm)
let iref = i(viref)
let ibjt = i(vkelvin)
let flag = v(bias_ok_hv)
let threshold = v(vdda)[last] / 2

* LAST EXCURSION OUTSIDE EACH BAND
let t_low = vecmax(before_dip * time * (abs(low - low[last]) gt 1m))
let t_high = vecmax(before_dip * time * (abs(high - high[last]) gt 1m))
let t_common = vecmax(before_dip * time * (abs(common - common[last]) gt 0.01 * abs(common[last])))
let t_iref = vecmax(before_dip * time * (abs(iref - iref[last]) gt 0.01 * abs(iref[last])))
let t_ibjt = vecmax(before_dip * time * (abs(ibjt - ibjt[last]) gt 0.01 * abs(ibjt[last])))
let settle = max(max(max(t_low, t_high), max(t_common, t_iref)), t_ibjt) - ramp_end
let settle = max(settle, 0)

* FLAG AT ZERO CURRENT AND ITS HYSTERESIS
* The flag must read low while the front end carries under 2% of its settled current, and
* the dip must take it low and back.
let front = abs(i(vfront))
let front_end = front[last]
let idle = before_dip * (front lt 0.02 * front_end) * (v(vdda) gt 1)
let bias_ok_idle_v = vecmax(idle * flag)
let after_dip = time gt 40u
let t_fall = vecmin(time + 1 - after_dip * (flag lt threshold))
let t_back = vecmin(time + 1 - after_dip * (time gt t_fall) * (flag gt threshold))
if t_back gt 1
  let settle = 1m
  let t_fall = 90u
  let t_back = 90u
end
meas tran front_fall find i(vfront) at=$&t_fall
meas tran front_back find i(vfront) at=$&t_back
let bias_ok_fall_fraction = abs(front_fall) / front_end
let bias_ok_return_fraction = abs(front_back) / front_end
if bias_ok_idle_v gt threshold
  let settle = 1m
end

* A core that never started, or a flag that stayed low, must not pass.
let iu = abs(ibjt[last]) / 9
let dvbe = high[last] - low[last]
if iu lt 0.3u
  let settle = 1m
end
if dvbe lt 20m
  let settle = 1m
end
if flag[last] lt threshold
  let settle = 1m
end

let settle_us = settle * 1e6
let vcm_v = common[last]
let vbe_lo_v = low[last]
let vbe_hi_v = high[last]
let dvbe_mv = dvbe * 1e3
let iu_ua = iu * 1e6
let iref_ua = abs(iref[last]) * 1e6
let core_ua = abs(i(vcore)[last]) * 1e6 - iref_ua
let front_ua = abs(i(vfront)[last]) * 1e6

let t_flag = vecmax(before_dip * time * (flag lt threshold))
let bias_ok_us = t_flag * 1e6
meas tran ifront_flag find i(vfront) at=$&t_flag
let bias_ok_fraction = abs(ifront_flag) / abs(i(vfront)[last])
echo "settle_us = $&settle_us"
echo "vcm_v = $&vcm_v"
echo "vbe_lo_v = $&vbe_lo_v"
echo "vbe_hi_v = $&vbe_hi_v"
echo "dvbe_mv = $&dvbe_mv"
echo "iu_ua = $&iu_ua"
echo "iref_ua = $&iref_ua"
echo "core_ua = $&core_ua"
echo "front_ua = $&front_ua"
echo "bias_ok_us = $&bias_ok_us"
echo "bias_ok_fraction = $&bias_ok_fraction"
echo "bias_ok_idle_v = $&bias_ok_idle_v"
echo "bias_ok_fall_fraction = $&bias_ok_fall_fraction"
echo "bias_ok_return_fraction = $&bias_ok_return_fraction"
.endc
.end
