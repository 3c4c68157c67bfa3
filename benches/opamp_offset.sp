opamp_offset: unity-gain input offset in both chop states, one mismatch sample

.param chop=0

* SUPPLIES
vsupply supply 0 dc {vdd}
rsupply supply vdda 2
vlogic logic 0 dc {vddd}
rlogic logic vddd 5

* BIAS
* The op-amp takes iref_op from the PTAT core and its input from the core's vcm.
xcore vdda 0 pbias iref_op vcm bias_ok_hv ptat_core
xflag_load bias_ok_hv 0 cparasitic C=5f

* GATE LEVELS
vfast_src fast_node 0 dc {vdd}
xfast fast_node fast_hv 0 rppd w=0.5e-6 l=2e-6 m=1 b=0
vchop_src chop_node 0 dc {chop*vdd}
xchop_src chop_node chop_in 0 rppd w=0.5e-6 l=2e-6 m=1 b=0
xchop_gates vdda 0 chop_in chop_hv chop_hv_b chop_buffer

* UNITY GAIN THROUGH THE CLOSED RESET SWITCH, 2 pF LOAD
xdut vdda 0 fast_hv chop_hv chop_hv_b iref_op vcm vg out opamp
xrst vg 0 out vcm sg13_hv_pmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload out 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
xwire vg 0 cparasitic C=20f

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

* The op-amp has a second, non-physical DC solution with the first stage far above the supply;
* these nodesets start Newton near the working point.
.nodeset v(xdut.d1a)=0.7 v(xdut.d1b)=0.7 v(xdut.mg)=0.7 v(xdut.x1)=0.7 v(xdut.tail)=2.2 v(xdut.pb)=2.3
.nodeset v(out)=1.4 v(vg)=1.4 v(vcm)=1.4

* The PTAT core's own working point, so that Newton does not start from its zero-current state
.nodeset v(pbias)=1.9 v(xcore.n1)=1.52 v(xcore.e1)=0.67 v(xcore.e2)=0.61 v(xcore.e2r)=0.67 v(xcore.x)=0.89
.nodeset v(xcore.vgr)=2.3 v(xcore.vr)=1.38 v(xcore.ve)=0.67 v(xcore.y)=3.2 v(xcore.z)=3.2 v(iref_op)=0.57
.nodeset v(xcore.okb)=0 v(xcore.yb)=0 v(xcore.zh)=0.1 v(bias_ok_hv)={vdd}

.control
op
let offset = 1e3*(v(out) - v(vcm))
let chop_low = v(chop_hv)

echo "offset_mv = $&offset"
set first = "$&offset"
set first_chop = "$&chop_low"
echo "input_v = $&v(vcm)"

alterparam chop=1
reset
op
let swapped = 1e3*(v(out) - v(vcm))
let chop_high = v(chop_hv)
echo "offset_swapped_mv = $&swapped"

* half the sum is what chopping leaves, half the difference what it removes
let unchopped = 500*($first + swapped)
let chopped = 0.5*($first - swapped)
let chop_low = $first_chop
echo "offset_unchopped_uv = $&unchopped"
echo "offset_chopped_mv = $&chopped"

* LOW-POWER MODE
echo "chop_hv_low_v = $&chop_low"
echo "chop_hv_high_v = $&chop_high"
alter vfast_src dc=0
op
let lowpower_swapped = 1e3*(v(out) - v(vcm))
set third = "$&lowpower_swapped"
alterparam chop=0
reset
alter vfast_src dc=0
op
let lowpower = 1e3*(v(out) - v(vcm))
let lowpower_unchopped = 500*(lowpower + $third)
echo "offset_lowpower_mv = $&lowpower"
echo "offset_lowpower_swapped_mv = $third"
echo "offset_lowpower_unchopped_uv = $&lowpower_unchopped"
.endc
.end
