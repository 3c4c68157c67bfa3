* leakage of the switched-capacitor network into the virtual ground, each switch state

* REFERENCE
* The deck is referenced to vcm, with vss at -1.4 V. Referenced to vss, rounding in the 55 mOhm series
* resistors of the sixteen C_int units read as tens of femtoamperes at vg.
vss_source vss 0 -1.4
vcm_source vcm 0 0

* VIRTUAL GROUND METER
* vg_meter holds vg at vcm and reads the current that the network puts into vg.
vg_meter vg 0 0

* ANALOG NODES
vint_source vint 0 0.15
vhi_source vbe_hi vss 0.5
vlo_source vbe_lo vss 0.44
vgnd_source gnd_bjt vss 0

* SWITCH GATES
vtg_source v_top_gnd vss {vdd}
vth_source v_top_hi vss 0
vbc_source v_bot_cm_b vss 0
vbv_source v_bot_vg_b vss {vdd}
vpth_source p_top_hi vss {vdd}
vptl_source p_top_lo vss 0
vpbc_source p_bot_cm_b vss 0
vpbv_source p_bot_vg_b vss {vdd}
vrst_source rst_b vss {vdd}

xnetwork vss vcm vbe_hi vbe_lo gnd_bjt vg vint
+ v_top_gnd v_top_hi v_bot_cm_b v_bot_vg_b p_top_hi p_top_lo p_bot_cm_b p_bot_vg_b rst_b sc_network

* OP-AMP INPUT CHOPPER
* Stand-in for the op-amp's input chopper until the op-amp carries it: two hv PMOS per input in a
* well at vcm, 1 um as two fingers with the input on the shared middle diffusion. chop is low, so
* vg drives gate_a and vcm drives gate_b.
vchop_on chop_on vss 0
vchop_off chop_off vss {vdd}
xchop_vg_a gate_a chop_on vg vcm sg13_hv_pmos w=1u l=0.45u ng=2 m=1 as=0.17p ad=0.16p ps=2.68u pd=1.6u
xchop_vg_b gate_b chop_off vg vcm sg13_hv_pmos w=1u l=0.45u ng=2 m=1 as=0.17p ad=0.16p ps=2.68u pd=1.6u
xchop_cm_a gate_a chop_off vcm vcm sg13_hv_pmos w=1u l=0.45u ng=2 m=1 as=0.17p ad=0.16p ps=2.68u pd=1.6u
xchop_cm_b gate_b chop_on vcm vcm sg13_hv_pmos w=1u l=0.45u ng=2 m=1 as=0.17p ad=0.16p ps=2.68u pd=1.6u
xwire_gate_a gate_a vss cparasitic C=3f
xwire_gate_b gate_b vss cparasitic C=3f

.control
op
let supply = v(v_top_gnd) - v(vss)
set high = "$&supply"

* PHASE 1 HOLD
let leak_hold_fa = abs(i(vg_meter))*1e15
echo "leak_hold_fa = $&leak_hold_fa"

* VBE PHASE 2
alter vtg_source dc = 0
alter vbc_source dc = $high
alter vth_source dc = $high
alter vbv_source dc = 0
op
let leak_vbe_fa = abs(i(vg_meter))*1e15
echo "leak_vbe_fa = $&leak_vbe_fa"

* PTAT PHASE 2
alter vtg_source dc = $high
alter vbc_source dc = 0
alter vth_source dc = 0
alter vbv_source dc = $high
alter vpth_source dc = 0
alter vpbc_source dc = $high
alter vptl_source dc = $high
alter vpbv_source dc = 0
op
let leak_ptat_fa = abs(i(vg_meter))*1e15
echo "leak_ptat_fa = $&leak_ptat_fa"

* RESET, vint is then held at vg by the op-amp
alter vpth_source dc = $high
alter vpbc_source dc = 0
alter vptl_source dc = 0
alter vpbv_source dc = $high
alter vrst_source dc = 0
alter vint_source dc = 0
op
let leak_reset_fa = abs(i(vg_meter))*1e15
echo "leak_reset_fa = $&leak_reset_fa"

* PHASE 1 HOLD WITH 3 MV OF OP-AMP OFFSET ON VG
alter vrst_source dc = $high
alter vint_source dc = 0.15
alter vg_meter dc = 3m
op
let leak_offset_fa = abs(i(vg_meter))*1e15
echo "leak_offset_fa = $&leak_offset_fa"

* OFFSET OF 4.5 MV EITHER WAY, EACH STATE
* The slope is the odd part of the current into vg, and the even part is what chopping leaves.
* State codes: 0 hold, 1 VBE phase 2, 2 PTAT phase 2.
foreach state 0 1 2
  if $state = 1
    alter vtg_source dc = 0
    alter vbc_source dc = $high
    alter vth_source dc = $high
    alter vbv_source dc = 0
  end
  if $state = 2
    alter vtg_source dc = $high
    alter vbc_source dc = 0
    alter vth_source dc = 0
    alter vbv_source dc = $high
    alter vpth_source dc = 0
    alter vpbc_source dc = $high
    alter vptl_source dc = $high
    alter vpbv_source dc = 0
  end
  alter vg_meter dc = -4.5m
  op
  let current = i(vg_meter)*1e15
  set below = "$&current"
  alter vg_meter dc = 0
  op
  let current = i(vg_meter)*1e15
  set centre = "$&current"
  alter vg_meter dc = 4.5m
  op
  let current = i(vg_meter)*1e15
  let slope = abs(current - $below) / 9
  let even = abs((current + $below) / 2 - $centre)
  echo "leak_slope_$state = $&slope"
  echo "leak_even_$state = $&even"
end
.endc
.end
