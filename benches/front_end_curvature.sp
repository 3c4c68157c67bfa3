Front-end voltages from -40 to 125 C for the choice of the capacitor ratio

* SUPPLIES
vramp ramp 0 pwl(0 0 1u 0 6u {vdd})
rramp ramp vdda 5
vlogic logic 0 {vddd}
rlogic logic vddd 5

* BLOCKS
xcore vdda 0 pbias iref_op vcm bias_ok_hv ptat_core
xfront vdda 0 pbias vbe_hi vbe_lo gnd_bjt front_end
xkelvin gnd_bjt 0 Rparasitic r=0.5

* LOADS
* The op-amp in fast mode and the sampling capacitors as the integrator hangs them on each node
viref iref_op iref_amp 0
xamp vdda 0 vdda iref_amp vcm amp_out amp_out opamp
xamp_load amp_out 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
xsample_hi vbe_hi vcm cap_cmim w=31.6e-6 l=31.6e-6 m=1
xsample_lo vbe_lo vcm cap_cmim w=31.6e-6 l=31.6e-6 m=1
xflag_load bias_ok_hv 0 cparasitic C=5f

.control
save v(vbe_lo) v(vbe_hi) v(gnd_bjt)

* TEMPERATURE SWEEP
* Each point starts from its own supply ramp, because the npn13G2 thermal node stalls from a
* cold operating point.
foreach celsius -40 -20 0 25 45 65 85 105 125
  option temp=$celsius
  tran 20n 40u
  meas tran hi find v(vbe_hi) at=39u
  meas tran lo find v(vbe_lo) at=39u
  meas tran common find v(gnd_bjt) at=39u
  let vbe = hi - common
  let dvbe = hi - lo
  let kelvin = $celsius + 273
  set point = "$&kelvin"
  echo "vbe_$point = $&vbe"
  echo "dvbe_$point = $&dvbe"
  destroy all
end
.endc
.end
