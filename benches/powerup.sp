Power-up of the macro's analog part through the bias hold, clock running from the start of the supply ramp
.param edge=2n
.include spice/integrator.spice

* As in integrator_charge, whose trapezoidal steps stopped on the PTAT core's Q2.
.option method=gear reltol=1e-4 klu gmin=1e-11 trtol=1

* SUPPLIES
* Both supplies ramp over 5 us. The latched case switches the ramp to a step, so that it can start
* with the supplies up and the integrator railed.
.param ramp=5u railed=0
vdda_source vdda_ideal 0 pwl(0 {railed*vdd} {ramp} {vdd})
rdda vdda_ideal vdda 1
vddd_source vddd_ideal 0 pwl(0 {railed*vddd} {ramp} {vddd})
rddd vddd_ideal vddd 1
.ic v(vdda)={railed*vdd} v(vddd)={railed*vddd} v(vint)={railed*(vdd-0.05)} v(vcm)={railed*(vdd-0.65)}
* The railed case starts with the core and front end near their working point, because from zero
* current at -40 C Q2 stops the first timepoint.
.ic v(pbias)={railed*(vdd-1.4)} v(xbias.n1)={railed*1.5} v(xbias.x)={railed*0.9} v(xbias.e1)={railed*0.7}
.ic v(xbias.e2)={railed*0.65} v(xbias.e2r)={railed*0.7} v(xbias.ve)={railed*0.7} v(xbias.vr)={railed*1.4}
.ic v(xbias.vgr)={railed*2.3} v(vbe_hi)={railed*0.72} v(vbe_lo)={railed*0.67}

* LOGIC OUTPUTS
* The control holds int_rst high and run and chop low through reset and the bias wait. The host
* starts the clock only at 20 us, after the core has settled, so the hold must keep the integrator
* in reset without a clock.
.param fclk=1meg mode=1 clock_start=20u
vclk_source clk_ideal 0 pulse(0 {vddd} {clock_start+0.5/fclk} {edge} {edge} {0.5/fclk-edge} {1/fclk})
rclk clk_ideal clk_in 1k
xclk_buffer clk clk_in vddd 0 sg13g2_buf_2
rreset vddd reset_in 1k
xreset_buffer int_rst reset_in vddd 0 sg13g2_buf_2
rrun 0 run_in 1k
xrun_buffer run run_in vddd 0 sg13g2_buf_2
vfast_source fast_ideal 0 pwl(0 {railed*mode*vddd} {ramp} {mode*vddd})
rfast fast_ideal fast_in 1k
xfast_buffer fast fast_in vddd 0 sg13g2_buf_2
rchop 0 chop_in 1k
xchop_buffer chop chop_in vddd 0 sg13g2_buf_2

* BLOCKS
xbias vdda 0 pbias iref_op vcm bias_ok_hv ptat_core
xfront vdda 0 pbias vbe_hi vbe_lo gnd_bjt front_end
xkelvin gnd_bjt 0 Rparasitic r=0.5
xint vdda 0 fast_hv chop_hv chop_hv_b iref_op vcm vbe_hi vbe_lo gnd_bjt vint
+ v_top_gnd v_top_hi v_bot_cm_b v_bot_vg_b p_top_hi p_top_lo p_bot_cm_b p_bot_vg_b rst_b integrator
xdrive vdda vddd 0 clk run int_rst fast chop sel selb fast_hv chop_hv chop_hv_b cmp_clk
+ v_top_gnd v_top_hi v_bot_cm_b v_bot_vg_b p_top_hi p_top_lo p_bot_cm_b p_bot_vg_b rst_b bias_ok_hv bias_ok switch_driver
xcomp vdda vddd 0 cmp_clk vint vcm sel selb cmp comparator
xload_cmp cmp 0 cparasitic C=5f
xload_bias_ok bias_ok 0 cparasitic C=5f
xchop_wire chop_hv 0 cparasitic c=10f
xchop_wire_b chop_hv_b 0 cparasitic c=10f

.control
save v(vint) v(vcm) v(bias_ok) v(vddd) v(xbias.vr) v(rst_b)
* destroy all drops every vector, so the worst values are kept as variables
set vcm_worst = 0
set vint_worst = 0
set release_worst = 0
set held_worst = 0

* Each mode from a supply ramp, then low-power mode from the railed state that the retiming latches
* could leave without a clock: supplies up, vint near vdda and vcm at vdda - 0.65 V. The release
* comes on the third phase 1, 2.5 cycles after the clock starts.
foreach case 1 2 3
  if $case = 1
    alterparam mode = 1
    alterparam fclk = 1meg
    let stop = 24u
  else
    alterparam mode = 0
    alterparam fclk = 100k
    let stop = 60u
  end
  if $case = 3
    alterparam railed = 1
    alterparam ramp = 10n
    reset
    tran 10n $&stop 0 200n uic
  else
    alterparam railed = 0
    alterparam ramp = 5u
    reset
    tran 10n $&stop 0 200n
  end

  * HELD WITHOUT A CLOCK
  * Over the 2 us before the first clock edge the integrator must sit in reset
  meas tran hold_vint_max max v(vint) from=18u to=20u
  meas tran hold_vint_min min v(vint) from=18u to=20u
  meas tran hold_vcm find v(vcm) at=20u
  let hold_error = max(abs(hold_vint_max - hold_vcm), abs(hold_vint_min - hold_vcm)) * 1e3

  * HOLD RELEASE
  * The logic's bias_ok rises with the hold's release, from which the control counts its wait.
  let half = v(vddd)[length(time) - 1] / 2
  let release = -1
  meas tran release when v(bias_ok)=half rise=1
  if release < 0
    echo "case $case: the hold never released"
    quit 1
  end

  * DISTANCE FROM THE SETTLED STATE
  * vcm is set against the core's replica of the follower, and vint, held by the reset switch,
  * against vcm.
  meas tran vcm_at find v(vcm) at=release
  meas tran replica_at find v(xbias.vr) at=release
  meas tran vint_at find v(vint) at=release
  let vcm_error = abs(vcm_at - replica_at) * 1e3
  let vint_error = abs(vint_at - vcm_at) * 1e3
  let release_us = release * 1e6
  echo "case $case: release_us = $&release_us, vcm_error_mv = $&vcm_error, vint_error_mv = $&vint_error, held_vint_mv = $&hold_error"
  let worst = max($vcm_worst, vcm_error)
  set vcm_worst = "$&worst"
  let worst = max($vint_worst, vint_error)
  set vint_worst = "$&worst"
  let worst = max($held_worst, hold_error)
  set held_worst = "$&worst"
  let worst = max($release_worst, release_us)
  set release_worst = "$&worst"
  destroy all
end

echo "vcm_error_mv = $vcm_worst"
echo "vint_error_mv = $vint_worst"
echo "release_us = $release_worst"
echo "held_vint_mv = $held_worst"
.endc
.end
