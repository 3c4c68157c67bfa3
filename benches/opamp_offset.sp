opamp_offset: unity-gain input offset at a vcm-like input, one mismatch sample

* STAND-IN FOR THE PTAT CORE'S IREF_OP
* A PMOS mirror from vdda gives about 1 uA at tt; the real ptat_core replaces it at the top level.
xdiode pref pref vdda vdda sg13_hv_pmos w=20u l=4u ng=10 m=1 as=4.76p ad=4.76p ps=31.04u pd=31.04u
xout iref pref vdda vdda sg13_hv_pmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xset pref 0 0 rppd w=1e-6 l=880e-6 m=1 b=0

* SUPPLY AND INPUT
vsupply supply 0 dc {vdd}
rsupply supply vdda 2
vfast_src fast_node 0 dc {vdd}
xfast fast_node fast_hv 0 rppd w=0.5e-6 l=2e-6 m=1 b=0

* input at 1.4 V from an rppd divider across vdda, decoupled
xtop vdda inp 0 rppd w=0.5e-6 l=144e-6 m=1 b=0
xbottom inp 0 0 rppd w=0.5e-6 l=106e-6 m=1 b=0
xdecouple inp 0 cap_cmim w=20e-6 l=20e-6 m=1

* UNITY GAIN THROUGH THE CLOSED RESET SWITCH, 2 pF LOAD
xdut vdda 0 fast_hv iref inp vg out opamp
xrst vg 0 out inp sg13_hv_pmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload out 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
xwire vg 0 cparasitic C=20f

* The op-amp has a second, non-physical DC solution with the first stage far above the supply;
* these nodesets start Newton near the working point.
.nodeset v(xdut.x1)=0.7 v(xdut.n1a)=0.7 v(xdut.tail)=2.2 v(xdut.pb)=2.3 v(out)=1.4 v(vg)=1.4

.control
op
let offset = 1e3*(v(out) - v(inp))
echo "offset_mv = $&offset"
echo "input_v = $&v(inp)"
.endc
.end
