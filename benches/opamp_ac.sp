opamp_ac: open-loop gain and loop gain of the op-amp in every integrator state and chop state, both modes

* ONE LOOP
* Each loop has its own PTAT core and front end, which bias the op-amp and drive the capacitor network
* as in the macro. The op-amp drives x, with the 2 pF load, and the Tian probe (vi, ii) sits between x
* and the integrator's output y. The gate arguments follow sc_network's ports, 'hi' at vdda and 'lo' at 0.
.subckt loop vdda vddd vss fast_hv chop_in rst_b v_top_gnd v_top_hi v_bot_cm_b v_bot_vg_b
+ p_top_hi p_top_lo p_bot_cm_b p_bot_vg_b
xcore vdda vss pbias iref_op vcm bias_ok_hv ptat_core
xflag_load bias_ok_hv vss cparasitic C=5f
xfront vdda vss pbias vbe_hi vbe_lo gnd_bjt front_end
xkelvin gnd_bjt vss Rparasitic r=0.5
xchop vdda vss chop_in chop_hv chop_hv_b chop_buffer

xdut vdda vss fast_hv chop_hv chop_hv_b iref_op vcm vg x opamp
xload x vss cap_cmim w=36.5e-6 l=36.5e-6 m=1
vi x y dc 0 ac 1
ii vss x dc 0 ac 0
xcaps vss vcm vbe_hi vbe_lo gnd_bjt vg y
+ v_top_gnd v_top_hi v_bot_cm_b v_bot_vg_b p_top_hi p_top_lo p_bot_cm_b p_bot_vg_b rst_b sc_network

* DC SERVO
* With the reset switch open nothing but leakage reaches vg at DC, so the operating point would sit at
* a rail. An rhigh resistor of about 15 MOhm closes the loop at DC only: its pole with C_int lies near
* 7 kHz, far below the unity-gain frequency, and Newton converges where a gigaohm MOS path did not.
xservo vg y vss rhigh w=0.5e-6 l=5000e-6 m=1 b=0
.ends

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

* The fast reset state with chop low needed more than the default 100 Newton iterations at tt on
* the schematic, and came through the transient fallback without them.
.option itl1=1000

* SUPPLIES AND GATE LEVELS
* Each gate level comes from its own source through a kit resistor, so that one loop can be set to
* every state in turn. One loop at a time converges by plain Newton at every corner, where sixteen
* loops in one matrix did not at slow_cold.
vsupply supply 0 dc {vdd} pwl(0 0 5u {vdd})
rsupply supply vdda 2
vlogic logic 0 dc {vddd} pwl(0 0 5u {vddd})
rlogic logic vddd 5
.csparam high={vdd}
vfast_src fast_node 0 dc {vdd}
xfast fast_node fast_hv 0 rppd w=0.5e-6 l=2e-6 m=1 b=0
vchop_src chop_node 0 dc 0
xchop chop_node chop_in 0 rppd w=0.5e-6 l=2e-6 m=1 b=0
vrst_b_src rst_b_node 0 dc 0
xrst_b rst_b_node rst_b 0 rppd w=0.5e-6 l=2e-6 m=1 b=0
vv_top_gnd_src v_top_gnd_node 0 dc {vdd}
xv_top_gnd v_top_gnd_node v_top_gnd 0 rppd w=0.5e-6 l=2e-6 m=1 b=0
vv_top_hi_src v_top_hi_node 0 dc 0
xv_top_hi v_top_hi_node v_top_hi 0 rppd w=0.5e-6 l=2e-6 m=1 b=0
vv_bot_cm_b_src v_bot_cm_b_node 0 dc 0
xv_bot_cm_b v_bot_cm_b_node v_bot_cm_b 0 rppd w=0.5e-6 l=2e-6 m=1 b=0
vv_bot_vg_b_src v_bot_vg_b_node 0 dc {vdd}
xv_bot_vg_b v_bot_vg_b_node v_bot_vg_b 0 rppd w=0.5e-6 l=2e-6 m=1 b=0
vp_top_hi_src p_top_hi_node 0 dc {vdd}
xp_top_hi p_top_hi_node p_top_hi 0 rppd w=0.5e-6 l=2e-6 m=1 b=0
vp_top_lo_src p_top_lo_node 0 dc 0
xp_top_lo p_top_lo_node p_top_lo 0 rppd w=0.5e-6 l=2e-6 m=1 b=0
vp_bot_cm_b_src p_bot_cm_b_node 0 dc 0
xp_bot_cm_b p_bot_cm_b_node p_bot_cm_b 0 rppd w=0.5e-6 l=2e-6 m=1 b=0
vp_bot_vg_b_src p_bot_vg_b_node 0 dc {vdd}
xp_bot_vg_b p_bot_vg_b_node p_bot_vg_b 0 rppd w=0.5e-6 l=2e-6 m=1 b=0

xloop vdda vddd 0 fast_hv chop_in rst_b v_top_gnd v_top_hi v_bot_cm_b v_bot_vg_b
+ p_top_hi p_top_lo p_bot_cm_b p_bot_vg_b loop

* The op-amp has a second, non-physical DC solution with the first stage far above the supply, so
* every case starts Newton from nodesets. Their values here are placeholders for tt. Each is replaced
* by the state at the end of a supply ramp before any case runs, because from fixed values Newton,
* gmin and source stepping and the transient fallback all failed at slow_cold on some extracted
* netlists.
.param ns_d1a=0.7 ns_d1b=0.7 ns_mg=0.7 ns_x1=0.7 ns_tail={vdd-1.1} ns_pb={vdd-1.0}
.param ns_x=1.4 ns_vg=1.4 ns_vbe_hi=0.72 ns_vbe_lo=0.67 ns_gnd_bjt=0 ns_y=1.39
.param ns_caps_vbe_bot=1.39 ns_caps_ptat_bot=1.39 ns_pbias={vdd-1.4} ns_core_n1=1.52 ns_core_e1=0.67 ns_core_e2=0.61
.param ns_core_e2r=0.67 ns_core_x=0.89 ns_core_vgr=2.3 ns_core_vr=1.38 ns_core_ve=0.67 ns_core_y={vdd-0.1}
.param ns_core_z={vdd-0.1} ns_iref_op=0.57 ns_core_okb=0 ns_core_yb=0 ns_core_zh=0.1 ns_bias_ok_hv={vdd}
.param ns_g2s=0 ns_fast_b=0
.nodeset v(xloop.xdut.d1a)={ns_d1a} v(xloop.xdut.d1b)={ns_d1b} v(xloop.xdut.mg)={ns_mg} v(xloop.xdut.x1)={ns_x1}
.nodeset v(xloop.xdut.tail)={ns_tail} v(xloop.xdut.pb)={ns_pb} v(xloop.x)={ns_x} v(xloop.vg)={ns_vg}
.nodeset v(xloop.vbe_hi)={ns_vbe_hi} v(xloop.vbe_lo)={ns_vbe_lo} v(xloop.gnd_bjt)={ns_gnd_bjt} v(xloop.y)={ns_y}
.nodeset v(xloop.xcaps.vbe_bot)={ns_caps_vbe_bot} v(xloop.xcaps.ptat_bot)={ns_caps_ptat_bot} v(xloop.pbias)={ns_pbias} v(xloop.xcore.n1)={ns_core_n1}
.nodeset v(xloop.xcore.e1)={ns_core_e1} v(xloop.xcore.e2)={ns_core_e2} v(xloop.xcore.e2r)={ns_core_e2r} v(xloop.xcore.x)={ns_core_x}
.nodeset v(xloop.xcore.vgr)={ns_core_vgr} v(xloop.xcore.vr)={ns_core_vr} v(xloop.xcore.ve)={ns_core_ve} v(xloop.xcore.y)={ns_core_y}
.nodeset v(xloop.xcore.z)={ns_core_z} v(xloop.iref_op)={ns_iref_op} v(xloop.xcore.okb)={ns_core_okb} v(xloop.xcore.yb)={ns_core_yb}
.nodeset v(xloop.xcore.zh)={ns_core_zh} v(xloop.bias_ok_hv)={ns_bias_ok_hv}
.nodeset v(xloop.xdut.g2s)={ns_g2s} v(xloop.xdut.fast_b)={ns_fast_b}

.control

* CORNER NODESETS
* The loop in the hold state with chop low is powered up by a 5 us supply ramp, every nodeset is
* moved to its state 40 us later, and the circuit is parsed again, so that each case starts Newton
* at its own corner.
set nodes = ( xloop.xdut.d1a xloop.xdut.d1b xloop.xdut.mg xloop.xdut.x1 xloop.xdut.tail xloop.xdut.pb xloop.x xloop.vg xloop.vbe_hi xloop.vbe_lo xloop.gnd_bjt xloop.y xloop.xcaps.vbe_bot xloop.xcaps.ptat_bot xloop.pbias xloop.xcore.n1 xloop.xcore.e1 xloop.xcore.e2 xloop.xcore.e2r xloop.xcore.x xloop.xcore.vgr xloop.xcore.vr xloop.xcore.ve xloop.xcore.y xloop.xcore.z xloop.iref_op xloop.xcore.okb xloop.xcore.yb xloop.xcore.zh xloop.bias_ok_hv xloop.xdut.g2s xloop.xdut.fast_b )
set params = ( ns_d1a ns_d1b ns_mg ns_x1 ns_tail ns_pb ns_x ns_vg ns_vbe_hi ns_vbe_lo ns_gnd_bjt ns_y ns_caps_vbe_bot ns_caps_ptat_bot ns_pbias ns_core_n1 ns_core_e1 ns_core_e2 ns_core_e2r ns_core_x ns_core_vgr ns_core_vr ns_core_ve ns_core_y ns_core_z ns_iref_op ns_core_okb ns_core_yb ns_core_zh ns_bias_ok_hv ns_g2s ns_fast_b )
set levels = ( 1 1 0 0 1 1 0 0 1 )
let index = 0
foreach gate rst_b v_top_gnd v_top_hi v_bot_cm_b v_bot_vg_b p_top_hi p_top_lo p_bot_cm_b p_bot_vg_b
  let index = index + 1
  let level = $levels[$&index] * high
  alter v{$gate}_src dc = $&level
end
tran 20n 40u uic
let last = length(time) - 1
let index = 0
foreach node $nodes
  let index = index + 1
  let value = v($node)[last]
  alterparam $params[$&index] = $&value
end
* destroy all drops every vector, so the first x1 is kept as a variable
let x1_level = v(xloop.xdut.x1)[last]
set x1_first = "$&x1_level"
destroy all
reset

* LOOP GAIN FILES
* The loop gain of the state with the lowest margin in each mode is written to the run folder, and
* a later, lower state overwrites it.
set wr_singlescale
set wr_vecnames
set worst_out = 0
set pm_fast = 1000
set pm_lowpower = 1000
set gbw_fast = 1e6
set gbw_lowpower = 1e6
set gain_fast = 1e6
set gain_lowpower = 1e6

* STATES
* Gate levels in port order rst_b, v_top_gnd, v_top_hi, v_bot_cm_b, v_bot_vg_b, p_top_hi, p_top_lo,
* p_bot_cm_b, p_bot_vg_b: reset (beta 1), phase-1 hold, VBE phase 2 and PTAT phase 2.
foreach fast 1 0
  if $fast = 1
    set mode = fast
  else
    set mode = lowpower
    * In low-power mode the M2 segment's gate follows x1 and the mode inverter's output is high.
    alterparam ns_g2s = $x1_first
    let fast_b_level = high
    alterparam ns_fast_b = $&fast_b_level
  end
  foreach state hold reset vbe ptat
    * Nutmeg's if compares numbers only, so the state names go through strcmp.
    set levels = ( 1 1 0 0 1 1 0 0 1 )
    strcmp is_reset $state "reset"
    strcmp is_vbe $state "vbe"
    strcmp is_ptat $state "ptat"
    if $is_reset = 0
      set levels = ( 0 1 0 0 1 1 0 0 1 )
    end
    if $is_vbe = 0
      set levels = ( 1 0 1 1 0 1 0 0 1 )
    end
    if $is_ptat = 0
      set levels = ( 1 1 0 0 1 0 1 1 0 )
    end
    foreach chop 0 1
      * Each case is parsed afresh, so that Newton starts from the nodesets and not from the case
      * before it. After a fallback in one case at tt, the next ones converged with the output up to
      * 0.8 mV from vcm.
      reset
      let level = $fast * high
      alter vfast_src dc = $&level
      let level = $chop * high
      alter vchop_src dc = $&level
      let index = 0
      foreach gate rst_b v_top_gnd v_top_hi v_bot_cm_b v_bot_vg_b p_top_hi p_top_lo p_bot_cm_b p_bot_vg_b
        let index = index + 1
        let level = $levels[$&index] * high
        alter v{$gate}_src dc = $&level
      end
      set name = {$mode}_{$state}_{$chop}

      * DC OUTPUT
      * A wrong or railed operating point shows as the output far from vcm.
      op
      let distance = 1e3 * abs(v(xloop.x) - v(xloop.vcm))
      echo "out_error_{$name}_mv = $&distance"
      if distance > $worst_out
        set worst_out = "$&distance"
      end

      * LOOP GAIN
      * Tian's loop gain from a voltage-injection and a current-injection run
      alter @v.xloop.vi[acmag] = 1
      alter @i.xloop.ii[acmag] = 0
      ac dec 40 1 1e9
      set voltage_plot = $curplot
      alter @v.xloop.vi[acmag] = 0
      alter @i.xloop.ii[acmag] = 1
      ac dec 40 1 1e9
      let vx1 = {$voltage_plot}.v(xloop.x)
      let ix1 = {$voltage_plot}.v.xloop.vi#branch
      let vx2 = v(xloop.x)
      let ix2 = v.xloop.vi#branch
      let loop = -1/(1 - 1/(2*(ix1*vx2 - vx1*ix2) + vx1 + ix2))

      * PHASE MARGIN
      * A state without a crossing counts as -999.
      let gain_db = db(loop)
      let phase_deg = 180/pi*cph(loop)
      let ugf = -1
      meas ac ugf when gain_db=0 fall=1
      let margin = -999
      if ugf > 0
        let phase_at_ugf = 0
        meas ac phase_at_ugf find phase_deg at=ugf
        let margin = 180 + phase_at_ugf
      else
        echo "no crossing in state $name"
      end
      echo "pm_{$name}_deg = $&margin"
      if $fast = 1 and margin < $pm_fast
        set pm_fast = "$&margin"
        wrdata loop_gain_fast.dat gain_db phase_deg
        echo "loop gain of state $name written to loop_gain_fast.dat"
      end
      if $fast = 0 and margin < $pm_lowpower
        set pm_lowpower = "$&margin"
        wrdata loop_gain_lowpower.dat gain_db phase_deg
        echo "loop gain of state $name written to loop_gain_lowpower.dat"
      end

      * OPEN-LOOP FIGURES
      * From the reset state, where beta is 1; the lower chop state counts.
      if $is_reset = 0
        let dc_gain = gain_db[0]
        let f40 = -1
        meas ac f40 when gain_db=40 fall=1
        let gbw = 100*f40/1e6
        if $fast = 1
          if dc_gain < $gain_fast
            set gain_fast = "$&dc_gain"
          end
          if gbw < $gbw_fast
            set gbw_fast = "$&gbw"
          end
        else
          if dc_gain < $gain_lowpower
            set gain_lowpower = "$&dc_gain"
          end
          if gbw < $gbw_lowpower
            set gbw_lowpower = "$&gbw"
          end
        end
      end
      destroy all
    end
  end
end

echo "out_error_mv = $worst_out"
echo "pm_fast_deg = $pm_fast"
echo "pm_lowpower_deg = $pm_lowpower"
echo "dc_gain_fast_db = $gain_fast"
echo "dc_gain_lowpower_db = $gain_lowpower"
echo "gbw_fast_mhz = $gbw_fast"
echo "gbw_lowpower_mhz = $gbw_lowpower"
.endc
.end
