leakage_drift: drift of the held integrator from leakage into vg, chopped and with chop held low

.include spice/integrator.spice

* Half of the run with the reset switch open, and the chop change between the halves
.param chopped=1 trst=200u thalf=1m edge=10n chop_edge=1u ramp=30u

* Each node must balance to a femtoampere, far below the default abstol of 1 pA.
.option abstol=1e-12
.param tflip={trst+thalf}

* SUPPLIES
* The run starts from a supply ramp, because Newton from the op-amp's and the core's nodesets lost
* some mismatch samples in the npn13G2 self-heating; the core has settled well before trst.
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdda 2
vlogic logic 0 pwl(0 0 {ramp} {vddd})
rlogic logic vddd 5

* BIAS AND FRONT END
xcore vdda 0 pbias iref_op vcm bias_ok_hv ptat_core
xflag_load bias_ok_hv 0 cparasitic C=5f
xfront vdda 0 pbias vbe_hi vbe_lo gnd_bjt front_end
xkelvin gnd_bjt 0 Rparasitic r=0.5

* GATE LEVELS
* Low-power mode, every branch held in its phase-1 state, and the reset switch opened once after trst
xslow 0 slow_hv 0 rppd w=0.5e-6 l=2e-6 m=1 b=0
xlo 0 lo 0 rppd w=0.5e-6 l=2e-6 m=1 b=0
xhi vdda hi 0 rppd w=0.5e-6 l=2e-6 m=1 b=0
vrst_src rst_node 0 pwl(0 0 {trst} 0 {trst+edge} {vdd})
xrst_src rst_node rst_b 0 rppd w=0.5e-6 l=2e-6 m=1 b=0
* A 10 ns edge here stops ngspice in the npn13G2 of the bias; the chop buffer sharpens this one.
vchop_src chop_node 0 pwl(0 0 {tflip} 0 {tflip+chop_edge} {chopped*vdd})
xchop_src chop_node chop_in 0 rppd w=0.5e-6 l=2e-6 m=1 b=0
xchop vdda 0 chop_in chop_hv chop_hv_b chop_buffer

* INTEGRATOR
* loaded by the 2 pF that the comparator input and wiring stand for
xint vdda 0 slow_hv chop_hv chop_hv_b iref_op vcm vbe_hi vbe_lo gnd_bjt vint
+ hi lo lo hi hi lo lo hi rst_b integrator
xload vint 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1

* CHOP DRIVER
* Two hv inverters, as at the end of the switch driver's level shifter
.subckt chop_buffer vdda vss in chop_hv chop_hv_b
xp1 chop_hv_b in vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1 chop_hv_b in vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2 chop_hv chop_hv_b vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2 chop_hv chop_hv_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwire_b chop_hv_b vss cparasitic C=20f
xwire chop_hv vss cparasitic C=20f
.ends

.control
save v(vint) v(xint.vg) v(vcm) v(vbe_hi) v(vbe_lo)
tran 10n 2.2m 0 2u uic

* OFFSET AND FRONT END
* The offset is read in the held state, where vg sits at vcm plus the op-amp's offset.
meas tran vg_first find v(xint.vg) at=0.7m
meas tran vcm_first find v(vcm) at=0.7m
meas tran vbe find v(vbe_hi) at=0.7m
meas tran vbe_lo find v(vbe_lo) at=0.7m
let offset_mv = 1e3*(vg_first - vcm_first)
let dvbe = vbe - vbe_lo
echo "offset_mv = $&offset_mv"

* KELVIN
* Each low-power cycle of 10 us moves C_vbe VBE against C_ptat dVBE; the leakage charge of one cycle
* over that sum is the error in mu, and the slope of mu turns it into kelvin. The slope takes dVBE as
* PTAT and VBE as falling towards 1.2 V at 0 K. C_int is sixteen 8.1 um cap_cmim units.
let kelvin = 273.15 + 125
let alpha_dvbe = 7.5*dvbe
let slope = alpha_dvbe*1.2/(kelvin*(vbe + alpha_dvbe)^2)
let unit = 8.1*8.1*1.5e-15 + 4*8.1*0.04e-15
let packet_fc = 1e15*unit*(2*vbe + 15*dvbe)
echo "packet_fc = $&packet_fc"
echo "slope_per_k = $&slope"
set packet = "$&packet_fc"
set slope = "$&slope"
set unit = "$&unit"

* The charge on C_int is read across it, so that a slow drift of vcm, which vg and vint follow
* together, is not taken for leakage.
let vcint = v(vint) - v(xint.vg)

* CHOP STEP
* The chop change moves a charge once per conversion, set apart from the drift.
meas tran step_before find vcint at=1.1995m
meas tran step_after find vcint at=1.2100m
let chop_step_fc = -1e15*16*unit*(step_after - step_before)
echo "chop_step_fc = $&chop_step_fc"

* DRIFT
* Slopes are taken over the last 800 us of each half, clear of the reset release and the chop step,
* first with chop high for the second half, then with chop held low.
foreach level 1 0
  set run = chopped
  if $level = 0
    set run = held
    alterparam chopped=0
    reset
    tran 10n 2.2m 0 2u uic
  end
  let vcint = v(vint) - v(xint.vg)
  let cint = 16*$unit
  let window = 0.8m
  meas tran v1a find vcint at=0.4m
  meas tran v1b find vcint at=1.2m
  meas tran v2a find vcint at=1.4m
  meas tran v2b find vcint at=2.2m
  let leak_first = -1e15*cint*(v1b - v1a)/window
  let leak_second = -1e15*cint*(v2b - v2a)/window
  let leak = 0.5*(leak_first + leak_second)
  let error = abs(leak*10e-6/$packet)/$slope
  echo "leak_{$run}_first_fa = $&leak_first"
  echo "leak_{$run}_second_fa = $&leak_second"
  echo "leak_{$run}_fa = $&leak"
  echo "error_{$run}_k = $&error"
end
.endc
.end
