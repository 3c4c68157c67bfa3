* comparator decision time for a 1 mV input of either sign

* SUPPLIES
* The supplies ramp up from zero so that the operating point has no latch to resolve.
vdda_source vdda_ideal 0 pwl(0 0 0.1u {vdd})
rdda vdda_ideal vdda 2
vddd_source vddd_ideal 0 pwl(0 0 0.1u {vddd})
rddd vddd_ideal vddd 2
vdrv_source vdrv_ideal 0 pwl(0 0 0.1u {vdd})
rdrv vdrv_ideal vdrv 2

* INPUTS
* inp steps between vcm + 1 mV and vcm - 1 mV while the latch is in reset
* Both inputs see the same source impedance, so kickback does not add an offset.
vcm_source vcm_ideal 0 1.4
rcm vcm_ideal vcm 1k
xccm vcm 0 cap_cmim w=25e-6 l=25e-6
vin_source inp_ideal 0 pwl(0 1.401 1.2u 1.401 1.21u 1.399 2.2u 1.399 2.21u 1.401)
rin inp_ideal inp 1k
xcin inp 0 cap_cmim w=25e-6 l=25e-6

* CLOCK DRIVER
vclk_source clk_ideal 0 pulse(0 {vdd} 0.6u 2n 2n 0.45u 1u)
rclk clk_ideal clk_src 1k
xdrv_p1 clk_mid clk_src vdrv vdrv sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrv_n1 clk_mid clk_src 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdrv_p2 cmp_clk clk_mid vdrv vdrv sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xdrv_n2 cmp_clk clk_mid 0 0 sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcclk cmp_clk 0 cparasitic C=5f

* DEVICE UNDER TEST
xdut vdda vddd 0 cmp_clk inp vcm sel selb cmp comparator

* LOADS
xsel_load_p sel_load sel vdda vdda sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsel_load_n sel_load sel 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xselb_load_p selb_load selb vdda vdda sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xselb_load_n selb_load selb 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcmp_load_p cmp_load cmp vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u
xcmp_load_n cmp_load cmp 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u

.tran 0.05n 3.3u
.save v(cmp_clk) v(sel) v(cmp) v(vdda_ideal) v(vddd_ideal) i(vdda_source) i(vddd_source)

.control
run
let supply = vecmax(v(vdda_ideal))
let half = supply/2
let high = supply*0.9
let low = supply*0.1
meas tran t_clk_neg when v(cmp_clk)=half rise=2
meas tran t_sel_neg when v(sel)=low fall=1 td=1.3u
meas tran t_clk_pos when v(cmp_clk)=half rise=3
meas tran t_sel_pos when v(sel)=high rise=1 td=2.3u
meas tran sel_neg find v(sel) at=2.0u
meas tran sel_pos find v(sel) at=3.0u
meas tran cmp_neg find v(cmp) at=2.0u
meas tran cmp_pos find v(cmp) at=3.0u
meas tran charge_dda integ i(vdda_source) from=1.1u to=3.1u
meas tran charge_ddd integ i(vddd_source) from=1.1u to=3.1u
let decision_neg_ns = (t_sel_neg - t_clk_neg)*1e9
let decision_pos_ns = (t_sel_pos - t_clk_pos)*1e9
let sel_neg_v = sel_neg
let sel_pos_v = sel_pos
let cmp_neg_v = cmp_neg
let cmp_pos_v = cmp_pos
let idd_fast_ua = -(charge_dda + charge_ddd)/2u*1e6
echo "decision_neg_ns = $&decision_neg_ns"
echo "decision_pos_ns = $&decision_pos_ns"
echo "sel_neg_v = $&sel_neg_v"
echo "sel_pos_v = $&sel_pos_v"
echo "cmp_neg_v = $&cmp_neg_v"
echo "cmp_pos_v = $&cmp_pos_v"
echo "idd_fast_ua = $&idd_fast_ua"
.endc
.end
