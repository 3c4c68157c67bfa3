opamp_ac: open-loop gain and loop gain of the op-amp in every integrator state and chop state, both modes

.param tian=0

* ONE LOOP
* Each loop has its own PTAT core and front end, which bias the op-amp and drive the capacitor network
* as in the macro. The op-amp drives x, with the 2 pF load, and the Tian probe (vi, ii) sits between x
* and the integrator's output y. The gate arguments follow sc_network's ports, 'hi' at vdda and 'lo' at 0.
.subckt loop vdda vddd vss fast_hv chop_in rst_b v_top_gnd v_top_hi v_bot_cm_b v_bot_vg_b
+ p_top_hi p_top_lo p_bot_cm_b p_bot_vg_b
xcore vdda vddd vss pbias iref_op vcm bias_ok ptat_core
xflag_load bias_ok vss cparasitic C=5f
xfront vdda vss pbias vbe_hi vbe_lo gnd_bjt front_end
xkelvin gnd_bjt vss Rparasitic r=0.5
xchop vdda vss chop_in chop_hv chop_hv_b chop_buffer

xdut vdda vss fast_hv chop_hv chop_hv_b iref_op vcm vg x opamp
xload x vss cap_cmim w=36.5e-6 l=36.5e-6 m=1
vi x y dc 0 ac {1-tian}
ii vss x dc 0 ac {tian}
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

* SUPPLIES AND GATE LEVELS
vsupply supply 0 dc {vdd}
rsupply supply vdda 2
vlogic logic 0 dc {vddd}
rlogic logic vddd 5
vfast_src fast_node 0 dc {vdd}
xfast fast_node fast_hv 0 rppd w=0.5e-6 l=2e-6 m=1 b=0
xslow 0 slow_hv 0 rppd w=0.5e-6 l=2e-6 m=1 b=0
xchop_low 0 chop_low 0 rppd w=0.5e-6 l=2e-6 m=1 b=0
xchop_high vdda chop_high 0 rppd w=0.5e-6 l=2e-6 m=1 b=0
xlo 0 lo 0 rppd w=0.5e-6 l=2e-6 m=1 b=0
xhi vdda hi 0 rppd w=0.5e-6 l=2e-6 m=1 b=0

* STATES: reset (beta 1), phase-1 hold, VBE phase 2, PTAT phase 2, each with chop low and high
xfast_reset_low vdda vddd 0 fast_hv chop_low lo hi lo lo hi hi lo lo hi loop
xfast_reset_high vdda vddd 0 fast_hv chop_high lo hi lo lo hi hi lo lo hi loop
xfast_hold_low vdda vddd 0 fast_hv chop_low hi hi lo lo hi hi lo lo hi loop
xfast_hold_high vdda vddd 0 fast_hv chop_high hi hi lo lo hi hi lo lo hi loop
xfast_vbe_low vdda vddd 0 fast_hv chop_low hi lo hi hi lo hi lo lo hi loop
xfast_vbe_high vdda vddd 0 fast_hv chop_high hi lo hi hi lo hi lo lo hi loop
xfast_ptat_low vdda vddd 0 fast_hv chop_low hi hi lo lo hi lo hi hi lo loop
xfast_ptat_high vdda vddd 0 fast_hv chop_high hi hi lo lo hi lo hi hi lo loop
xlowpower_reset_low vdda vddd 0 slow_hv chop_low lo hi lo lo hi hi lo lo hi loop
xlowpower_reset_high vdda vddd 0 slow_hv chop_high lo hi lo lo hi hi lo lo hi loop
xlowpower_hold_low vdda vddd 0 slow_hv chop_low hi hi lo lo hi hi lo lo hi loop
xlowpower_hold_high vdda vddd 0 slow_hv chop_high hi hi lo lo hi hi lo lo hi loop
xlowpower_vbe_low vdda vddd 0 slow_hv chop_low hi lo hi hi lo hi lo lo hi loop
xlowpower_vbe_high vdda vddd 0 slow_hv chop_high hi lo hi hi lo hi lo lo hi loop
xlowpower_ptat_low vdda vddd 0 slow_hv chop_low hi hi lo lo hi lo hi hi lo loop
xlowpower_ptat_high vdda vddd 0 slow_hv chop_high hi hi lo lo hi lo hi hi lo loop

* The op-amp has a second, non-physical DC solution with the first stage far above the supply;
* these nodesets start Newton near the working point, and the PTAT cores away from zero current.
.nodeset v(xfast_reset_low.xdut.d1a)=0.7 v(xfast_reset_low.xdut.d1b)=0.7 v(xfast_reset_low.xdut.mg)=0.7 v(xfast_reset_low.xdut.x1)=0.7 v(xfast_reset_low.xdut.tail)=2.2 v(xfast_reset_low.xdut.pb)=2.3 v(xfast_reset_low.x)=1.4 v(xfast_reset_low.vg)=1.4
.nodeset v(xfast_reset_low.vbe_hi)=0.72 v(xfast_reset_low.vbe_lo)=0.67 v(xfast_reset_low.gnd_bjt)=0 v(xfast_reset_low.y)=1.39 v(xfast_reset_low.xcaps.vbe_bot)=1.39 v(xfast_reset_low.xcaps.ptat_bot)=1.39
.nodeset v(xfast_reset_low.pbias)=1.9 v(xfast_reset_low.xcore.n1)=1.52 v(xfast_reset_low.xcore.e1)=0.67 v(xfast_reset_low.xcore.e2)=0.61 v(xfast_reset_low.xcore.e2r)=0.67 v(xfast_reset_low.xcore.x)=0.89
.nodeset v(xfast_reset_low.xcore.vgr)=2.3 v(xfast_reset_low.xcore.vr)=1.38 v(xfast_reset_low.xcore.ve)=0.67 v(xfast_reset_low.xcore.y)=3.2 v(xfast_reset_low.xcore.z)=3.2 v(xfast_reset_low.iref_op)=0.57
.nodeset v(xfast_reset_low.xcore.okb)=0 v(xfast_reset_low.xcore.a)=0 v(xfast_reset_low.xcore.b)=1.2 v(xfast_reset_low.bias_ok)=1.2
.nodeset v(xfast_reset_high.xdut.d1a)=0.7 v(xfast_reset_high.xdut.d1b)=0.7 v(xfast_reset_high.xdut.mg)=0.7 v(xfast_reset_high.xdut.x1)=0.7 v(xfast_reset_high.xdut.tail)=2.2 v(xfast_reset_high.xdut.pb)=2.3 v(xfast_reset_high.x)=1.4 v(xfast_reset_high.vg)=1.4
.nodeset v(xfast_reset_high.vbe_hi)=0.72 v(xfast_reset_high.vbe_lo)=0.67 v(xfast_reset_high.gnd_bjt)=0 v(xfast_reset_high.y)=1.39 v(xfast_reset_high.xcaps.vbe_bot)=1.39 v(xfast_reset_high.xcaps.ptat_bot)=1.39
.nodeset v(xfast_reset_high.pbias)=1.9 v(xfast_reset_high.xcore.n1)=1.52 v(xfast_reset_high.xcore.e1)=0.67 v(xfast_reset_high.xcore.e2)=0.61 v(xfast_reset_high.xcore.e2r)=0.67 v(xfast_reset_high.xcore.x)=0.89
.nodeset v(xfast_reset_high.xcore.vgr)=2.3 v(xfast_reset_high.xcore.vr)=1.38 v(xfast_reset_high.xcore.ve)=0.67 v(xfast_reset_high.xcore.y)=3.2 v(xfast_reset_high.xcore.z)=3.2 v(xfast_reset_high.iref_op)=0.57
.nodeset v(xfast_reset_high.xcore.okb)=0 v(xfast_reset_high.xcore.a)=0 v(xfast_reset_high.xcore.b)=1.2 v(xfast_reset_high.bias_ok)=1.2
.nodeset v(xfast_hold_low.xdut.d1a)=0.7 v(xfast_hold_low.xdut.d1b)=0.7 v(xfast_hold_low.xdut.mg)=0.7 v(xfast_hold_low.xdut.x1)=0.7 v(xfast_hold_low.xdut.tail)=2.2 v(xfast_hold_low.xdut.pb)=2.3 v(xfast_hold_low.x)=1.4 v(xfast_hold_low.vg)=1.4
.nodeset v(xfast_hold_low.vbe_hi)=0.72 v(xfast_hold_low.vbe_lo)=0.67 v(xfast_hold_low.gnd_bjt)=0 v(xfast_hold_low.y)=1.39 v(xfast_hold_low.xcaps.vbe_bot)=1.39 v(xfast_hold_low.xcaps.ptat_bot)=1.39
.nodeset v(xfast_hold_low.pbias)=1.9 v(xfast_hold_low.xcore.n1)=1.52 v(xfast_hold_low.xcore.e1)=0.67 v(xfast_hold_low.xcore.e2)=0.61 v(xfast_hold_low.xcore.e2r)=0.67 v(xfast_hold_low.xcore.x)=0.89
.nodeset v(xfast_hold_low.xcore.vgr)=2.3 v(xfast_hold_low.xcore.vr)=1.38 v(xfast_hold_low.xcore.ve)=0.67 v(xfast_hold_low.xcore.y)=3.2 v(xfast_hold_low.xcore.z)=3.2 v(xfast_hold_low.iref_op)=0.57
.nodeset v(xfast_hold_low.xcore.okb)=0 v(xfast_hold_low.xcore.a)=0 v(xfast_hold_low.xcore.b)=1.2 v(xfast_hold_low.bias_ok)=1.2
.nodeset v(xfast_hold_high.xdut.d1a)=0.7 v(xfast_hold_high.xdut.d1b)=0.7 v(xfast_hold_high.xdut.mg)=0.7 v(xfast_hold_high.xdut.x1)=0.7 v(xfast_hold_high.xdut.tail)=2.2 v(xfast_hold_high.xdut.pb)=2.3 v(xfast_hold_high.x)=1.4 v(xfast_hold_high.vg)=1.4
.nodeset v(xfast_hold_high.vbe_hi)=0.72 v(xfast_hold_high.vbe_lo)=0.67 v(xfast_hold_high.gnd_bjt)=0 v(xfast_hold_high.y)=1.39 v(xfast_hold_high.xcaps.vbe_bot)=1.39 v(xfast_hold_high.xcaps.ptat_bot)=1.39
.nodeset v(xfast_hold_high.pbias)=1.9 v(xfast_hold_high.xcore.n1)=1.52 v(xfast_hold_high.xcore.e1)=0.67 v(xfast_hold_high.xcore.e2)=0.61 v(xfast_hold_high.xcore.e2r)=0.67 v(xfast_hold_high.xcore.x)=0.89
.nodeset v(xfast_hold_high.xcore.vgr)=2.3 v(xfast_hold_high.xcore.vr)=1.38 v(xfast_hold_high.xcore.ve)=0.67 v(xfast_hold_high.xcore.y)=3.2 v(xfast_hold_high.xcore.z)=3.2 v(xfast_hold_high.iref_op)=0.57
.nodeset v(xfast_hold_high.xcore.okb)=0 v(xfast_hold_high.xcore.a)=0 v(xfast_hold_high.xcore.b)=1.2 v(xfast_hold_high.bias_ok)=1.2
.nodeset v(xfast_vbe_low.xdut.d1a)=0.7 v(xfast_vbe_low.xdut.d1b)=0.7 v(xfast_vbe_low.xdut.mg)=0.7 v(xfast_vbe_low.xdut.x1)=0.7 v(xfast_vbe_low.xdut.tail)=2.2 v(xfast_vbe_low.xdut.pb)=2.3 v(xfast_vbe_low.x)=1.4 v(xfast_vbe_low.vg)=1.4
.nodeset v(xfast_vbe_low.vbe_hi)=0.72 v(xfast_vbe_low.vbe_lo)=0.67 v(xfast_vbe_low.gnd_bjt)=0 v(xfast_vbe_low.y)=1.39 v(xfast_vbe_low.xcaps.vbe_bot)=1.39 v(xfast_vbe_low.xcaps.ptat_bot)=1.39
.nodeset v(xfast_vbe_low.pbias)=1.9 v(xfast_vbe_low.xcore.n1)=1.52 v(xfast_vbe_low.xcore.e1)=0.67 v(xfast_vbe_low.xcore.e2)=0.61 v(xfast_vbe_low.xcore.e2r)=0.67 v(xfast_vbe_low.xcore.x)=0.89
.nodeset v(xfast_vbe_low.xcore.vgr)=2.3 v(xfast_vbe_low.xcore.vr)=1.38 v(xfast_vbe_low.xcore.ve)=0.67 v(xfast_vbe_low.xcore.y)=3.2 v(xfast_vbe_low.xcore.z)=3.2 v(xfast_vbe_low.iref_op)=0.57
.nodeset v(xfast_vbe_low.xcore.okb)=0 v(xfast_vbe_low.xcore.a)=0 v(xfast_vbe_low.xcore.b)=1.2 v(xfast_vbe_low.bias_ok)=1.2
.nodeset v(xfast_vbe_high.xdut.d1a)=0.7 v(xfast_vbe_high.xdut.d1b)=0.7 v(xfast_vbe_high.xdut.mg)=0.7 v(xfast_vbe_high.xdut.x1)=0.7 v(xfast_vbe_high.xdut.tail)=2.2 v(xfast_vbe_high.xdut.pb)=2.3 v(xfast_vbe_high.x)=1.4 v(xfast_vbe_high.vg)=1.4
.nodeset v(xfast_vbe_high.vbe_hi)=0.72 v(xfast_vbe_high.vbe_lo)=0.67 v(xfast_vbe_high.gnd_bjt)=0 v(xfast_vbe_high.y)=1.39 v(xfast_vbe_high.xcaps.vbe_bot)=1.39 v(xfast_vbe_high.xcaps.ptat_bot)=1.39
.nodeset v(xfast_vbe_high.pbias)=1.9 v(xfast_vbe_high.xcore.n1)=1.52 v(xfast_vbe_high.xcore.e1)=0.67 v(xfast_vbe_high.xcore.e2)=0.61 v(xfast_vbe_high.xcore.e2r)=0.67 v(xfast_vbe_high.xcore.x)=0.89
.nodeset v(xfast_vbe_high.xcore.vgr)=2.3 v(xfast_vbe_high.xcore.vr)=1.38 v(xfast_vbe_high.xcore.ve)=0.67 v(xfast_vbe_high.xcore.y)=3.2 v(xfast_vbe_high.xcore.z)=3.2 v(xfast_vbe_high.iref_op)=0.57
.nodeset v(xfast_vbe_high.xcore.okb)=0 v(xfast_vbe_high.xcore.a)=0 v(xfast_vbe_high.xcore.b)=1.2 v(xfast_vbe_high.bias_ok)=1.2
.nodeset v(xfast_ptat_low.xdut.d1a)=0.7 v(xfast_ptat_low.xdut.d1b)=0.7 v(xfast_ptat_low.xdut.mg)=0.7 v(xfast_ptat_low.xdut.x1)=0.7 v(xfast_ptat_low.xdut.tail)=2.2 v(xfast_ptat_low.xdut.pb)=2.3 v(xfast_ptat_low.x)=1.4 v(xfast_ptat_low.vg)=1.4
.nodeset v(xfast_ptat_low.vbe_hi)=0.72 v(xfast_ptat_low.vbe_lo)=0.67 v(xfast_ptat_low.gnd_bjt)=0 v(xfast_ptat_low.y)=1.39 v(xfast_ptat_low.xcaps.vbe_bot)=1.39 v(xfast_ptat_low.xcaps.ptat_bot)=1.39
.nodeset v(xfast_ptat_low.pbias)=1.9 v(xfast_ptat_low.xcore.n1)=1.52 v(xfast_ptat_low.xcore.e1)=0.67 v(xfast_ptat_low.xcore.e2)=0.61 v(xfast_ptat_low.xcore.e2r)=0.67 v(xfast_ptat_low.xcore.x)=0.89
.nodeset v(xfast_ptat_low.xcore.vgr)=2.3 v(xfast_ptat_low.xcore.vr)=1.38 v(xfast_ptat_low.xcore.ve)=0.67 v(xfast_ptat_low.xcore.y)=3.2 v(xfast_ptat_low.xcore.z)=3.2 v(xfast_ptat_low.iref_op)=0.57
.nodeset v(xfast_ptat_low.xcore.okb)=0 v(xfast_ptat_low.xcore.a)=0 v(xfast_ptat_low.xcore.b)=1.2 v(xfast_ptat_low.bias_ok)=1.2
.nodeset v(xfast_ptat_high.xdut.d1a)=0.7 v(xfast_ptat_high.xdut.d1b)=0.7 v(xfast_ptat_high.xdut.mg)=0.7 v(xfast_ptat_high.xdut.x1)=0.7 v(xfast_ptat_high.xdut.tail)=2.2 v(xfast_ptat_high.xdut.pb)=2.3 v(xfast_ptat_high.x)=1.4 v(xfast_ptat_high.vg)=1.4
.nodeset v(xfast_ptat_high.vbe_hi)=0.72 v(xfast_ptat_high.vbe_lo)=0.67 v(xfast_ptat_high.gnd_bjt)=0 v(xfast_ptat_high.y)=1.39 v(xfast_ptat_high.xcaps.vbe_bot)=1.39 v(xfast_ptat_high.xcaps.ptat_bot)=1.39
.nodeset v(xfast_ptat_high.pbias)=1.9 v(xfast_ptat_high.xcore.n1)=1.52 v(xfast_ptat_high.xcore.e1)=0.67 v(xfast_ptat_high.xcore.e2)=0.61 v(xfast_ptat_high.xcore.e2r)=0.67 v(xfast_ptat_high.xcore.x)=0.89
.nodeset v(xfast_ptat_high.xcore.vgr)=2.3 v(xfast_ptat_high.xcore.vr)=1.38 v(xfast_ptat_high.xcore.ve)=0.67 v(xfast_ptat_high.xcore.y)=3.2 v(xfast_ptat_high.xcore.z)=3.2 v(xfast_ptat_high.iref_op)=0.57
.nodeset v(xfast_ptat_high.xcore.okb)=0 v(xfast_ptat_high.xcore.a)=0 v(xfast_ptat_high.xcore.b)=1.2 v(xfast_ptat_high.bias_ok)=1.2
.nodeset v(xlowpower_reset_low.xdut.d1a)=0.7 v(xlowpower_reset_low.xdut.d1b)=0.7 v(xlowpower_reset_low.xdut.mg)=0.7 v(xlowpower_reset_low.xdut.x1)=0.7 v(xlowpower_reset_low.xdut.tail)=2.2 v(xlowpower_reset_low.xdut.pb)=2.3 v(xlowpower_reset_low.x)=1.4 v(xlowpower_reset_low.vg)=1.4
.nodeset v(xlowpower_reset_low.vbe_hi)=0.72 v(xlowpower_reset_low.vbe_lo)=0.67 v(xlowpower_reset_low.gnd_bjt)=0 v(xlowpower_reset_low.y)=1.39 v(xlowpower_reset_low.xcaps.vbe_bot)=1.39 v(xlowpower_reset_low.xcaps.ptat_bot)=1.39
.nodeset v(xlowpower_reset_low.pbias)=1.9 v(xlowpower_reset_low.xcore.n1)=1.52 v(xlowpower_reset_low.xcore.e1)=0.67 v(xlowpower_reset_low.xcore.e2)=0.61 v(xlowpower_reset_low.xcore.e2r)=0.67 v(xlowpower_reset_low.xcore.x)=0.89
.nodeset v(xlowpower_reset_low.xcore.vgr)=2.3 v(xlowpower_reset_low.xcore.vr)=1.38 v(xlowpower_reset_low.xcore.ve)=0.67 v(xlowpower_reset_low.xcore.y)=3.2 v(xlowpower_reset_low.xcore.z)=3.2 v(xlowpower_reset_low.iref_op)=0.57
.nodeset v(xlowpower_reset_low.xcore.okb)=0 v(xlowpower_reset_low.xcore.a)=0 v(xlowpower_reset_low.xcore.b)=1.2 v(xlowpower_reset_low.bias_ok)=1.2
.nodeset v(xlowpower_reset_high.xdut.d1a)=0.7 v(xlowpower_reset_high.xdut.d1b)=0.7 v(xlowpower_reset_high.xdut.mg)=0.7 v(xlowpower_reset_high.xdut.x1)=0.7 v(xlowpower_reset_high.xdut.tail)=2.2 v(xlowpower_reset_high.xdut.pb)=2.3 v(xlowpower_reset_high.x)=1.4 v(xlowpower_reset_high.vg)=1.4
.nodeset v(xlowpower_reset_high.vbe_hi)=0.72 v(xlowpower_reset_high.vbe_lo)=0.67 v(xlowpower_reset_high.gnd_bjt)=0 v(xlowpower_reset_high.y)=1.39 v(xlowpower_reset_high.xcaps.vbe_bot)=1.39 v(xlowpower_reset_high.xcaps.ptat_bot)=1.39
.nodeset v(xlowpower_reset_high.pbias)=1.9 v(xlowpower_reset_high.xcore.n1)=1.52 v(xlowpower_reset_high.xcore.e1)=0.67 v(xlowpower_reset_high.xcore.e2)=0.61 v(xlowpower_reset_high.xcore.e2r)=0.67 v(xlowpower_reset_high.xcore.x)=0.89
.nodeset v(xlowpower_reset_high.xcore.vgr)=2.3 v(xlowpower_reset_high.xcore.vr)=1.38 v(xlowpower_reset_high.xcore.ve)=0.67 v(xlowpower_reset_high.xcore.y)=3.2 v(xlowpower_reset_high.xcore.z)=3.2 v(xlowpower_reset_high.iref_op)=0.57
.nodeset v(xlowpower_reset_high.xcore.okb)=0 v(xlowpower_reset_high.xcore.a)=0 v(xlowpower_reset_high.xcore.b)=1.2 v(xlowpower_reset_high.bias_ok)=1.2
.nodeset v(xlowpower_hold_low.xdut.d1a)=0.7 v(xlowpower_hold_low.xdut.d1b)=0.7 v(xlowpower_hold_low.xdut.mg)=0.7 v(xlowpower_hold_low.xdut.x1)=0.7 v(xlowpower_hold_low.xdut.tail)=2.2 v(xlowpower_hold_low.xdut.pb)=2.3 v(xlowpower_hold_low.x)=1.4 v(xlowpower_hold_low.vg)=1.4
.nodeset v(xlowpower_hold_low.vbe_hi)=0.72 v(xlowpower_hold_low.vbe_lo)=0.67 v(xlowpower_hold_low.gnd_bjt)=0 v(xlowpower_hold_low.y)=1.39 v(xlowpower_hold_low.xcaps.vbe_bot)=1.39 v(xlowpower_hold_low.xcaps.ptat_bot)=1.39
.nodeset v(xlowpower_hold_low.pbias)=1.9 v(xlowpower_hold_low.xcore.n1)=1.52 v(xlowpower_hold_low.xcore.e1)=0.67 v(xlowpower_hold_low.xcore.e2)=0.61 v(xlowpower_hold_low.xcore.e2r)=0.67 v(xlowpower_hold_low.xcore.x)=0.89
.nodeset v(xlowpower_hold_low.xcore.vgr)=2.3 v(xlowpower_hold_low.xcore.vr)=1.38 v(xlowpower_hold_low.xcore.ve)=0.67 v(xlowpower_hold_low.xcore.y)=3.2 v(xlowpower_hold_low.xcore.z)=3.2 v(xlowpower_hold_low.iref_op)=0.57
.nodeset v(xlowpower_hold_low.xcore.okb)=0 v(xlowpower_hold_low.xcore.a)=0 v(xlowpower_hold_low.xcore.b)=1.2 v(xlowpower_hold_low.bias_ok)=1.2
.nodeset v(xlowpower_hold_high.xdut.d1a)=0.7 v(xlowpower_hold_high.xdut.d1b)=0.7 v(xlowpower_hold_high.xdut.mg)=0.7 v(xlowpower_hold_high.xdut.x1)=0.7 v(xlowpower_hold_high.xdut.tail)=2.2 v(xlowpower_hold_high.xdut.pb)=2.3 v(xlowpower_hold_high.x)=1.4 v(xlowpower_hold_high.vg)=1.4
.nodeset v(xlowpower_hold_high.vbe_hi)=0.72 v(xlowpower_hold_high.vbe_lo)=0.67 v(xlowpower_hold_high.gnd_bjt)=0 v(xlowpower_hold_high.y)=1.39 v(xlowpower_hold_high.xcaps.vbe_bot)=1.39 v(xlowpower_hold_high.xcaps.ptat_bot)=1.39
.nodeset v(xlowpower_hold_high.pbias)=1.9 v(xlowpower_hold_high.xcore.n1)=1.52 v(xlowpower_hold_high.xcore.e1)=0.67 v(xlowpower_hold_high.xcore.e2)=0.61 v(xlowpower_hold_high.xcore.e2r)=0.67 v(xlowpower_hold_high.xcore.x)=0.89
.nodeset v(xlowpower_hold_high.xcore.vgr)=2.3 v(xlowpower_hold_high.xcore.vr)=1.38 v(xlowpower_hold_high.xcore.ve)=0.67 v(xlowpower_hold_high.xcore.y)=3.2 v(xlowpower_hold_high.xcore.z)=3.2 v(xlowpower_hold_high.iref_op)=0.57
.nodeset v(xlowpower_hold_high.xcore.okb)=0 v(xlowpower_hold_high.xcore.a)=0 v(xlowpower_hold_high.xcore.b)=1.2 v(xlowpower_hold_high.bias_ok)=1.2
.nodeset v(xlowpower_vbe_low.xdut.d1a)=0.7 v(xlowpower_vbe_low.xdut.d1b)=0.7 v(xlowpower_vbe_low.xdut.mg)=0.7 v(xlowpower_vbe_low.xdut.x1)=0.7 v(xlowpower_vbe_low.xdut.tail)=2.2 v(xlowpower_vbe_low.xdut.pb)=2.3 v(xlowpower_vbe_low.x)=1.4 v(xlowpower_vbe_low.vg)=1.4
.nodeset v(xlowpower_vbe_low.vbe_hi)=0.72 v(xlowpower_vbe_low.vbe_lo)=0.67 v(xlowpower_vbe_low.gnd_bjt)=0 v(xlowpower_vbe_low.y)=1.39 v(xlowpower_vbe_low.xcaps.vbe_bot)=1.39 v(xlowpower_vbe_low.xcaps.ptat_bot)=1.39
.nodeset v(xlowpower_vbe_low.pbias)=1.9 v(xlowpower_vbe_low.xcore.n1)=1.52 v(xlowpower_vbe_low.xcore.e1)=0.67 v(xlowpower_vbe_low.xcore.e2)=0.61 v(xlowpower_vbe_low.xcore.e2r)=0.67 v(xlowpower_vbe_low.xcore.x)=0.89
.nodeset v(xlowpower_vbe_low.xcore.vgr)=2.3 v(xlowpower_vbe_low.xcore.vr)=1.38 v(xlowpower_vbe_low.xcore.ve)=0.67 v(xlowpower_vbe_low.xcore.y)=3.2 v(xlowpower_vbe_low.xcore.z)=3.2 v(xlowpower_vbe_low.iref_op)=0.57
.nodeset v(xlowpower_vbe_low.xcore.okb)=0 v(xlowpower_vbe_low.xcore.a)=0 v(xlowpower_vbe_low.xcore.b)=1.2 v(xlowpower_vbe_low.bias_ok)=1.2
.nodeset v(xlowpower_vbe_high.xdut.d1a)=0.7 v(xlowpower_vbe_high.xdut.d1b)=0.7 v(xlowpower_vbe_high.xdut.mg)=0.7 v(xlowpower_vbe_high.xdut.x1)=0.7 v(xlowpower_vbe_high.xdut.tail)=2.2 v(xlowpower_vbe_high.xdut.pb)=2.3 v(xlowpower_vbe_high.x)=1.4 v(xlowpower_vbe_high.vg)=1.4
.nodeset v(xlowpower_vbe_high.vbe_hi)=0.72 v(xlowpower_vbe_high.vbe_lo)=0.67 v(xlowpower_vbe_high.gnd_bjt)=0 v(xlowpower_vbe_high.y)=1.39 v(xlowpower_vbe_high.xcaps.vbe_bot)=1.39 v(xlowpower_vbe_high.xcaps.ptat_bot)=1.39
.nodeset v(xlowpower_vbe_high.pbias)=1.9 v(xlowpower_vbe_high.xcore.n1)=1.52 v(xlowpower_vbe_high.xcore.e1)=0.67 v(xlowpower_vbe_high.xcore.e2)=0.61 v(xlowpower_vbe_high.xcore.e2r)=0.67 v(xlowpower_vbe_high.xcore.x)=0.89
.nodeset v(xlowpower_vbe_high.xcore.vgr)=2.3 v(xlowpower_vbe_high.xcore.vr)=1.38 v(xlowpower_vbe_high.xcore.ve)=0.67 v(xlowpower_vbe_high.xcore.y)=3.2 v(xlowpower_vbe_high.xcore.z)=3.2 v(xlowpower_vbe_high.iref_op)=0.57
.nodeset v(xlowpower_vbe_high.xcore.okb)=0 v(xlowpower_vbe_high.xcore.a)=0 v(xlowpower_vbe_high.xcore.b)=1.2 v(xlowpower_vbe_high.bias_ok)=1.2
.nodeset v(xlowpower_ptat_low.xdut.d1a)=0.7 v(xlowpower_ptat_low.xdut.d1b)=0.7 v(xlowpower_ptat_low.xdut.mg)=0.7 v(xlowpower_ptat_low.xdut.x1)=0.7 v(xlowpower_ptat_low.xdut.tail)=2.2 v(xlowpower_ptat_low.xdut.pb)=2.3 v(xlowpower_ptat_low.x)=1.4 v(xlowpower_ptat_low.vg)=1.4
.nodeset v(xlowpower_ptat_low.vbe_hi)=0.72 v(xlowpower_ptat_low.vbe_lo)=0.67 v(xlowpower_ptat_low.gnd_bjt)=0 v(xlowpower_ptat_low.y)=1.39 v(xlowpower_ptat_low.xcaps.vbe_bot)=1.39 v(xlowpower_ptat_low.xcaps.ptat_bot)=1.39
.nodeset v(xlowpower_ptat_low.pbias)=1.9 v(xlowpower_ptat_low.xcore.n1)=1.52 v(xlowpower_ptat_low.xcore.e1)=0.67 v(xlowpower_ptat_low.xcore.e2)=0.61 v(xlowpower_ptat_low.xcore.e2r)=0.67 v(xlowpower_ptat_low.xcore.x)=0.89
.nodeset v(xlowpower_ptat_low.xcore.vgr)=2.3 v(xlowpower_ptat_low.xcore.vr)=1.38 v(xlowpower_ptat_low.xcore.ve)=0.67 v(xlowpower_ptat_low.xcore.y)=3.2 v(xlowpower_ptat_low.xcore.z)=3.2 v(xlowpower_ptat_low.iref_op)=0.57
.nodeset v(xlowpower_ptat_low.xcore.okb)=0 v(xlowpower_ptat_low.xcore.a)=0 v(xlowpower_ptat_low.xcore.b)=1.2 v(xlowpower_ptat_low.bias_ok)=1.2
.nodeset v(xlowpower_ptat_high.xdut.d1a)=0.7 v(xlowpower_ptat_high.xdut.d1b)=0.7 v(xlowpower_ptat_high.xdut.mg)=0.7 v(xlowpower_ptat_high.xdut.x1)=0.7 v(xlowpower_ptat_high.xdut.tail)=2.2 v(xlowpower_ptat_high.xdut.pb)=2.3 v(xlowpower_ptat_high.x)=1.4 v(xlowpower_ptat_high.vg)=1.4
.nodeset v(xlowpower_ptat_high.vbe_hi)=0.72 v(xlowpower_ptat_high.vbe_lo)=0.67 v(xlowpower_ptat_high.gnd_bjt)=0 v(xlowpower_ptat_high.y)=1.39 v(xlowpower_ptat_high.xcaps.vbe_bot)=1.39 v(xlowpower_ptat_high.xcaps.ptat_bot)=1.39
.nodeset v(xlowpower_ptat_high.pbias)=1.9 v(xlowpower_ptat_high.xcore.n1)=1.52 v(xlowpower_ptat_high.xcore.e1)=0.67 v(xlowpower_ptat_high.xcore.e2)=0.61 v(xlowpower_ptat_high.xcore.e2r)=0.67 v(xlowpower_ptat_high.xcore.x)=0.89
.nodeset v(xlowpower_ptat_high.xcore.vgr)=2.3 v(xlowpower_ptat_high.xcore.vr)=1.38 v(xlowpower_ptat_high.xcore.ve)=0.67 v(xlowpower_ptat_high.xcore.y)=3.2 v(xlowpower_ptat_high.xcore.z)=3.2 v(xlowpower_ptat_high.iref_op)=0.57
.nodeset v(xlowpower_ptat_high.xcore.okb)=0 v(xlowpower_ptat_high.xcore.a)=0 v(xlowpower_ptat_high.xcore.b)=1.2 v(xlowpower_ptat_high.bias_ok)=1.2

.control
op

* DC OUTPUT
* The worst distance of the output from vcm over every loop shows a wrong or railed operating point.
let worst_out = 0
foreach mode fast lowpower
  foreach state reset hold vbe ptat
    foreach chop low high
      let distance = abs(v(x{$mode}_{$state}_{$chop}.x) - v(x{$mode}_{$state}_{$chop}.vcm))
      if distance > worst_out
        let worst_out = distance
      end
    end
  end
end
let out_error_mv = 1e3*worst_out
echo "out_error_mv = $&out_error_mv"
echo "vcm_v = $&v(xfast_reset_low.vcm)"

ac dec 40 1 1e9
alterparam tian=1
reset
ac dec 40 1 1e9

* LOOP GAIN
* Tian's loop gain from the voltage-injection run (ac1) and the current-injection run (ac2)
foreach mode fast lowpower
  foreach state reset hold vbe ptat
    foreach chop low high
      let vx1 = ac1.v(x{$mode}_{$state}_{$chop}.x)
      let ix1 = ac1.v.x{$mode}_{$state}_{$chop}.vi#branch
      let vx2 = ac2.v(x{$mode}_{$state}_{$chop}.x)
      let ix2 = ac2.v.x{$mode}_{$state}_{$chop}.vi#branch
      let loop_{$mode}_{$state}_{$chop} = -1/(1 - 1/(2*(ix1*vx2 - vx1*ix2) + vx1 + ix2))
    end
  end
end

* PHASE MARGIN
* The lowest over every state and chop state; a state without a crossing counts as -999.
foreach mode fast lowpower
  let worst = 1000
  foreach state reset hold vbe ptat
    foreach chop low high
      let gain_db = db(loop_{$mode}_{$state}_{$chop})
      let phase_deg = 180/pi*cph(loop_{$mode}_{$state}_{$chop})
      let ugf = -1
      meas ac ugf when gain_db=0 fall=1
      let margin = -999
      if ugf > 0
        let phase_at_ugf = 0
        meas ac phase_at_ugf find phase_deg at=ugf
        let margin = 180 + phase_at_ugf
      else
        echo "no crossing in state {$mode} {$state} chop {$chop}"
      end
      echo "pm_{$mode}_{$state}_{$chop}_deg = $&margin"
      if margin < worst
        let worst = margin
      end
    end
  end
  echo "pm_{$mode}_deg = $&worst"
end

* OPEN-LOOP FIGURES
* From the reset state, where beta is 1; the lower chop state counts.
foreach mode fast lowpower
  let gbw_low = 1e6
  let gain_low = 1e6
  foreach chop low high
    let gain_db = db(loop_{$mode}_reset_{$chop})
    let dc_gain = gain_db[0]
    if dc_gain < gain_low
      let gain_low = dc_gain
    end
    let f40 = -1
    meas ac f40 when gain_db=40 fall=1
    let gbw = 100*f40/1e6
    if gbw < gbw_low
      let gbw_low = gbw
    end
  end
  echo "dc_gain_{$mode}_db = $&gain_low"
  echo "gbw_{$mode}_mhz = $&gbw_low"
end
.endc
.end
