opamp_ac: open-loop gain and loop gain of the op-amp in every integrator state, both modes

.param tian=0

* STAND-IN FOR THE PTAT CORE'S IREF_OP
* A PMOS mirror from vdda gives about 1 uA at tt; the real ptat_core replaces it at the top level.
.subckt iref_source vdda vss iref
xdiode pref pref vdda vdda sg13_hv_pmos w=20u l=4u ng=10 m=1 as=4.76p ad=4.76p ps=31.04u pd=31.04u
viref iref_out iref dc 0
xout iref_out pref vdda vdda sg13_hv_pmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xset pref vss vss rppd w=1e-6 l=880e-6 m=1 b=0
xwire pref vss cparasitic C=3f
.ends

* UNIT CAPACITOR ARRAYS
.subckt cap16 a b
xc1 a b cap_cmim w=8.1e-6 l=8.1e-6 m=1
xc2 a b cap_cmim w=8.1e-6 l=8.1e-6 m=1
xc3 a b cap_cmim w=8.1e-6 l=8.1e-6 m=1
xc4 a b cap_cmim w=8.1e-6 l=8.1e-6 m=1
xc5 a b cap_cmim w=8.1e-6 l=8.1e-6 m=1
xc6 a b cap_cmim w=8.1e-6 l=8.1e-6 m=1
xc7 a b cap_cmim w=8.1e-6 l=8.1e-6 m=1
xc8 a b cap_cmim w=8.1e-6 l=8.1e-6 m=1
xc9 a b cap_cmim w=8.1e-6 l=8.1e-6 m=1
xc10 a b cap_cmim w=8.1e-6 l=8.1e-6 m=1
xc11 a b cap_cmim w=8.1e-6 l=8.1e-6 m=1
xc12 a b cap_cmim w=8.1e-6 l=8.1e-6 m=1
xc13 a b cap_cmim w=8.1e-6 l=8.1e-6 m=1
xc14 a b cap_cmim w=8.1e-6 l=8.1e-6 m=1
xc15 a b cap_cmim w=8.1e-6 l=8.1e-6 m=1
xc16 a b cap_cmim w=8.1e-6 l=8.1e-6 m=1
.ends

.subckt cap15 a b
xc1 a b cap_cmim w=8.1e-6 l=8.1e-6 m=1
xc2 a b cap_cmim w=8.1e-6 l=8.1e-6 m=1
xc3 a b cap_cmim w=8.1e-6 l=8.1e-6 m=1
xc4 a b cap_cmim w=8.1e-6 l=8.1e-6 m=1
xc5 a b cap_cmim w=8.1e-6 l=8.1e-6 m=1
xc6 a b cap_cmim w=8.1e-6 l=8.1e-6 m=1
xc7 a b cap_cmim w=8.1e-6 l=8.1e-6 m=1
xc8 a b cap_cmim w=8.1e-6 l=8.1e-6 m=1
xc9 a b cap_cmim w=8.1e-6 l=8.1e-6 m=1
xc10 a b cap_cmim w=8.1e-6 l=8.1e-6 m=1
xc11 a b cap_cmim w=8.1e-6 l=8.1e-6 m=1
xc12 a b cap_cmim w=8.1e-6 l=8.1e-6 m=1
xc13 a b cap_cmim w=8.1e-6 l=8.1e-6 m=1
xc14 a b cap_cmim w=8.1e-6 l=8.1e-6 m=1
xc15 a b cap_cmim w=8.1e-6 l=8.1e-6 m=1
.ends

.subckt cap2 a b
xc1 a b cap_cmim w=8.1e-6 l=8.1e-6 m=1
xc2 a b cap_cmim w=8.1e-6 l=8.1e-6 m=1
.ends

* ONE LOOP
* The op-amp drives x, with the 2 pF load, and the Tian probe (vi, ii) sits between x and the
* integrator's output plate y. rst is the reset switch gate (low = closed) and branch is the gate of
* the selected branch's bottom-plate switch; an open branch leaves its plates on vcm and a DC node.
.subckt loop vdda vss fast_hv chop_hv chop_hv_b vcm rst branch_vbe branch_ptat
xiref vdda vss iref iref_source
xdut vdda vss fast_hv chop_hv chop_hv_b iref vcm vg x opamp
xload x vss cap_cmim w=36.5e-6 l=36.5e-6 m=1
vi x y dc 0 ac {1-tian}
ii vss x dc 0 ac {tian}

* integrating capacitor and reset switch
xint vg y cap16
xrst vg rst y vcm sg13_hv_pmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* VBE branch: bottom plate to vg, top plate on vbe_hi (8 uA node, about 3 kOhm)
xvbe vbe_bottom vbe_top cap2
xvbe_sw vg branch_vbe vbe_bottom vcm sg13_hv_pmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xvbe_src vbe_top vbe_node vss rppd w=0.5e-6 l=6e-6 m=1 b=0
vvbe vbe_node vss dc 0.7

* PTAT branch: bottom plate to vg, top plate on vbe_lo (1 uA node, about 26 kOhm)
xptat ptat_bottom ptat_top cap15
xptat_sw vg branch_ptat ptat_bottom vcm sg13_hv_pmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xptat_src ptat_top ptat_node vss rppd w=0.5e-6 l=50e-6 m=1 b=0
vptat ptat_node vss dc 0.65

* plate and wire parasitics, about 5% of each array on its bottom plate
xpar_vg vg vss cparasitic C=20f
xpar_vbe vbe_bottom vss cparasitic C=10f
xpar_ptat ptat_bottom vss cparasitic C=75f
xpar_x x vss cparasitic C=10f
.ends

* SUPPLIES AND REFERENCES
vsupply supply 0 dc {vdd}
rsupply supply vdda 2
vcm_src vcm_node 0 dc 1.4
xvcm vcm_node vcm 0 rppd w=0.5e-6 l=2e-6 m=1 b=0
vfast_src fast_node 0 dc {vdd}
xfast fast_node fast_hv 0 rppd w=0.5e-6 l=2e-6 m=1 b=0
xslow 0 slow_hv 0 rppd w=0.5e-6 l=2e-6 m=1 b=0

* gate levels of the switches: on = 0, off = vdda
von on_node 0 dc 0
xon on_node on 0 rppd w=0.5e-6 l=2e-6 m=1 b=0
xoff vdda off 0 rppd w=0.5e-6 l=2e-6 m=1 b=0

* STATES: reset (beta 1), phase-1 hold, VBE phase 2, PTAT phase 2; fast then low power
* Outside reset the reset switch gate sits at vcm, not vdda. The switch is then a high resistance that
* holds the DC output at vcm (its pole is below 10 kHz), where a gate at vdda lets GIDL at 125 C pull
* the output 0.6 V away through the open channel.
xfast_reset vdda 0 fast_hv on off vcm on off off loop
xfast_hold vdda 0 fast_hv on off vcm vcm off off loop
xfast_vbe vdda 0 fast_hv on off vcm vcm on off loop
xfast_ptat vdda 0 fast_hv on off vcm vcm off on loop
xlowpower_reset vdda 0 slow_hv on off vcm on off off loop
xlowpower_hold vdda 0 slow_hv on off vcm vcm off off loop
xlowpower_vbe vdda 0 slow_hv on off vcm vcm on off loop
xlowpower_ptat vdda 0 slow_hv on off vcm vcm off on loop

* The op-amp has a second, non-physical DC solution with the first stage far above the supply;
* these nodesets start Newton near the working point.
.nodeset v(xfast_reset.xdut.x1)=0.7 v(xfast_reset.xdut.d1a)=0.7 v(xfast_reset.xdut.tail)=2.2 v(xfast_reset.xdut.pb)=2.3 v(xfast_reset.x)=1.4 v(xfast_reset.vg)=1.4
.nodeset v(xfast_hold.xdut.x1)=0.7 v(xfast_hold.xdut.d1a)=0.7 v(xfast_hold.xdut.tail)=2.2 v(xfast_hold.xdut.pb)=2.3 v(xfast_hold.x)=1.4 v(xfast_hold.vg)=1.4
.nodeset v(xfast_vbe.xdut.x1)=0.7 v(xfast_vbe.xdut.d1a)=0.7 v(xfast_vbe.xdut.tail)=2.2 v(xfast_vbe.xdut.pb)=2.3 v(xfast_vbe.x)=1.4 v(xfast_vbe.vg)=1.4
.nodeset v(xfast_ptat.xdut.x1)=0.7 v(xfast_ptat.xdut.d1a)=0.7 v(xfast_ptat.xdut.tail)=2.2 v(xfast_ptat.xdut.pb)=2.3 v(xfast_ptat.x)=1.4 v(xfast_ptat.vg)=1.4
.nodeset v(xlowpower_reset.xdut.x1)=0.7 v(xlowpower_reset.xdut.d1a)=0.7 v(xlowpower_reset.xdut.tail)=2.2 v(xlowpower_reset.xdut.pb)=2.3 v(xlowpower_reset.x)=1.4 v(xlowpower_reset.vg)=1.4
.nodeset v(xlowpower_hold.xdut.x1)=0.7 v(xlowpower_hold.xdut.d1a)=0.7 v(xlowpower_hold.xdut.tail)=2.2 v(xlowpower_hold.xdut.pb)=2.3 v(xlowpower_hold.x)=1.4 v(xlowpower_hold.vg)=1.4
.nodeset v(xlowpower_vbe.xdut.x1)=0.7 v(xlowpower_vbe.xdut.d1a)=0.7 v(xlowpower_vbe.xdut.tail)=2.2 v(xlowpower_vbe.xdut.pb)=2.3 v(xlowpower_vbe.x)=1.4 v(xlowpower_vbe.vg)=1.4
.nodeset v(xlowpower_ptat.xdut.x1)=0.7 v(xlowpower_ptat.xdut.d1a)=0.7 v(xlowpower_ptat.xdut.tail)=2.2 v(xlowpower_ptat.xdut.pb)=2.3 v(xlowpower_ptat.x)=1.4 v(xlowpower_ptat.vg)=1.4

.control
op
let iref_ua = 1e6 * v.xfast_reset.xiref.viref#branch
echo "iref_ua = $&iref_ua"
echo "out_reset_fast_v = $&v(xfast_reset.x)"
echo "out_hold_fast_v = $&v(xfast_hold.x)"
echo "out_reset_lowpower_v = $&v(xlowpower_reset.x)"

ac dec 40 1 1e9
alterparam tian=1
reset
ac dec 40 1 1e9

* Tian's loop gain from the voltage-injection run (ac1) and the current-injection run (ac2)
foreach mode fast lowpower
  foreach state reset hold vbe ptat
    let vx1 = ac1.v(x{$mode}_{$state}.x)
    let ix1 = ac1.v.x{$mode}_{$state}.vi#branch
    let vx2 = ac2.v(x{$mode}_{$state}.x)
    let ix2 = ac2.v.x{$mode}_{$state}.vi#branch
    let loop_{$mode}_{$state} = -1/(1 - 1/(2*(ix1*vx2 - vx1*ix2) + vx1 + ix2))
  end
end

* phase margin of each state; a state without a crossing counts as -999
foreach mode fast lowpower
  let worst = 1000
  foreach state reset hold vbe ptat
    let gain_db = db(loop_{$mode}_{$state})
    let phase_deg = 180/pi*cph(loop_{$mode}_{$state})
    let ugf = -1
    meas ac ugf when gain_db=0 fall=1
    let margin = -999
    if ugf > 0
      let phase_at_ugf = 0
      meas ac phase_at_ugf find phase_deg at=ugf
      let margin = 180 + phase_at_ugf
      let crossing = ugf/1e6
      echo "ugf_{$mode}_{$state}_mhz = $&crossing"
    else
      echo "no crossing in state {$mode} {$state}"
    end
    echo "pm_{$mode}_{$state}_deg = $&margin"
    if margin < worst
      let worst = margin
    end
  end
  echo "pm_{$mode}_deg = $&worst"
end

* open-loop figures from the reset state, where beta is 1
foreach mode fast lowpower
  let gain_db = db(loop_{$mode}_reset)
  let dc_gain = gain_db[0]
  echo "dc_gain_{$mode}_db = $&dc_gain"
  let f40 = -1
  meas ac f40 when gain_db=40 fall=1
  if f40 > 0
    let gbw = 100*f40/1e6
    echo "gbw_{$mode}_mhz = $&gbw"
  end
end
.endc
.end
