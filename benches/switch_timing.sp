* switch driver gate timing and supply current in fast mode

* SUPPLIES
* The supplies ramp up from zero so that the operating point has no latch to resolve.
vdda_source vdda_ideal 0 pwl(0 0 0.1u {vdd})
rdda vdda_ideal vdda 2
vddd_source vddd_ideal 0 pwl(0 0 0.1u {vddd})
rddd vddd_ideal vddd 2
vdda_driver_source vdda_driver_ideal 0 pwl(0 0 0.1u {vdd})
rdda_driver vdda_driver_ideal vdda_driver 2
vddd_driver_source vddd_driver_ideal 0 pwl(0 0 0.1u {vddd})
rddd_driver vddd_driver_ideal vddd_driver 2

* LOGIC OUTPUTS
* clk rises at 0.5 us and every 1 us after, run, int_rst and chop follow 1 ns after a rising edge
vclk_source clk_ideal 0 pulse(0 {vddd} 0.499u 2n 2n 0.498u 1u)
rclk clk_ideal clk_in 1k
xclk_buffer clk clk_in vddd 0 sg13g2_buf_2
vrun_source run_ideal 0 pwl(0 0 2.501u 0 2.503u {vddd} 7.501u {vddd} 7.503u 0)
rrun run_ideal run_in 1k
xrun_buffer run run_in vddd 0 sg13g2_buf_2
vreset_source reset_ideal 0 pwl(0 0 0.1u {vddd} 1.501u {vddd} 1.503u 0 8.501u 0 8.503u {vddd})
rreset reset_ideal reset_in 1k
xreset_buffer int_rst reset_in vddd 0 sg13g2_buf_2
vfast_source fast_ideal 0 pwl(0 0 0.1u {vddd})
rfast fast_ideal fast_in 1k
xfast_buffer fast fast_in vddd 0 sg13g2_buf_2
vchop_source chop_ideal 0 pwl(0 0 4.501u 0 4.503u {vddd} 7.501u {vddd} 7.503u 0)
rchop chop_ideal chop_in 1k
xchop_buffer chop chop_in vddd 0 sg13g2_buf_2

* BIAS FLAG
* ptat_core's flag inverter, high with the supply, so the hold releases on the third phase 1
vflag_source flag_ideal 0 pwl(0 0 0.1u {vdd})
rflag flag_ideal bias_ok_hv 10k
xflag_load bias_ok 0 cparasitic C=5f

* ANALOG NODES
vcm_source vcm_ideal 0 1.4
rcm vcm_ideal vcm 1k
xccm vcm 0 cap_cmim w=58e-6 l=58e-6
vhi_source vbe_hi_ideal 0 0.65
rhi vbe_hi_ideal vbe_hi 3.3k
vlo_source vbe_lo_ideal 0 0.596
rlo vbe_lo_ideal vbe_lo 26k
rgnd gnd_bjt 0 10
vint_source vint_ideal 0 1.4
rint vint_ideal vint 1k
rvg vcm_ideal vg 20k
* the comparator input alternates so that sel takes both values and holds for two cycles
vcmp_source cmp_in_ideal 0 pulse(1.39 1.41 0.2u 2n 2n 1.998u 4u)
rcmp cmp_in_ideal cmp_in 1k

* DEVICES UNDER TEST
xdriver vdda_driver vddd_driver 0 clk run int_rst fast chop sel selb fast_hv chop_hv chop_hv_b cmp_clk
+ v_top_gnd v_top_hi v_bot_cm_b v_bot_vg_b p_top_hi p_top_lo p_bot_cm_b p_bot_vg_b rst_b bias_ok_hv bias_ok switch_driver
xnetwork 0 vcm vbe_hi vbe_lo gnd_bjt vg vint
+ v_top_gnd v_top_hi v_bot_cm_b v_bot_vg_b p_top_hi p_top_lo p_bot_cm_b p_bot_vg_b rst_b sc_network
xcomparator vdda vddd 0 cmp_clk cmp_in vcm sel selb cmp comparator
xcmp_load cmp_load cmp vddd 0 sg13g2_inv_1
xfast_load_p fast_load fast_hv vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfast_load_n fast_load fast_hv 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xchop_load chop_hv 0 cparasitic c=20f
xchop_load_b chop_hv_b 0 cparasitic c=20f

.tran 0.1n 9.2u 0 0.1n
.save v(vdda_ideal) v(v_top_gnd) v(v_top_hi) v(v_bot_cm_b) v(v_bot_vg_b) v(p_top_hi) v(p_top_lo)
+ v(p_bot_cm_b) v(p_bot_vg_b) v(sel) v(xdriver.run_hv) v(xdriver.int_rst_hv) v(chop_hv) v(rst_b)
+ i(vdda_driver_source) i(vddd_driver_source)

.control
run
let half = vecmax(v(vdda_ideal))/2
let begin = 2.75u
let finish = 8.75u

* switch states, 1 = closed
let vbe_one = (v(v_top_gnd) gt half) or (v(v_bot_cm_b) lt half)
let vbe_two = (v(v_top_hi) gt half) or (v(v_bot_vg_b) lt half)
let ptat_one = (v(p_top_hi) gt half) or (v(p_bot_cm_b) lt half)
let ptat_two = (v(p_top_lo) gt half) or (v(p_bot_vg_b) lt half)
let phase_two = vbe_two or ptat_two

* NON-OVERLAP AND EARLY BOTTOM PLATES
let gap_min = 1
let early_min = 1
let events = 0
let branch = 1
while branch le 2
  if branch eq 1
    let one = vbe_one
    let two = vbe_two
    let top_one = v(v_top_gnd)
    let bottom_one = v(v_bot_cm_b)
    let top_two = v(v_top_hi)
    let bottom_two = v(v_bot_vg_b)
  else
    let one = ptat_one
    let two = ptat_two
    let top_one = v(p_top_hi)
    let bottom_one = v(p_bot_cm_b)
    let top_two = v(p_top_lo)
    let bottom_two = v(p_bot_vg_b)
  end
  let k = 1
  while k le 2
    let one_open = 0
    let two_close = 0
    let two_open = 0
    let one_close = 0
    meas tran one_open when one=0.5 fall=$&k from=$&begin to=$&finish
    meas tran two_close when two=0.5 rise=$&k from=$&begin to=$&finish
    meas tran two_open when two=0.5 fall=$&k from=$&begin to=$&finish
    meas tran one_close when one=0.5 rise=$&k from=$&begin to=$&finish
    meas tran top_one_open when top_one=half fall=$&k from=$&begin to=$&finish
    meas tran bottom_one_open when bottom_one=half rise=$&k from=$&begin to=$&finish
    meas tran top_two_open when top_two=half fall=$&k from=$&begin to=$&finish
    meas tran bottom_two_open when bottom_two=half rise=$&k from=$&begin to=$&finish
    if ( one_open gt 0 ) and ( one_open lt two_close ) and ( two_close lt two_open ) and ( two_open lt one_close )
      let events = events + 1
      let gap = two_close - one_open
      let gap_min = gap_min + (gap - gap_min)*(gap lt gap_min)
      let gap = one_close - two_open
      let gap_min = gap_min + (gap - gap_min)*(gap lt gap_min)
      let early = top_one_open - bottom_one_open
      let early_min = early_min + (early - early_min)*(early lt early_min)
      let early = top_two_open - bottom_two_open
      let early_min = early_min + (early - early_min)*(early lt early_min)
    else
      echo "switch_timing: branch $&branch phase 2 number $&k is missing or out of order"
      let gap_min = -1
    end
    let k = k + 1
  end
  let branch = branch + 1
end

* CHANGES OF SEL, RUN_HV, INT_RST_HV AND CHOP_HV AGAINST PHASE 2
meas tran first_open when phase_two=0.5 fall=1
meas tran final_close when phase_two=0.5 rise=last
let margin_min = 1
let changes = 0
foreach signal v(sel) v(xdriver.run_hv) v(xdriver.int_rst_hv) v(chop_hv)
  let level = $signal
  meas tran final_change when level=half cross=last from=1.25u to=9u
  let change = 0
  let k = 1
  while change lt final_change
    meas tran change when level=half cross=$&k from=1.25u to=9u
    let changes = changes + 1
    meas tran closed find phase_two at=$&change
    if closed gt 0.5
      let margin_min = -1
    else
      if change lt final_close
        meas tran next_close when phase_two=0.5 rise=1 td=$&change
        let margin = next_close - change
        let margin_min = margin_min + (margin - margin_min)*(margin lt margin_min)
      end
      if change gt first_open
        meas tran last_open when phase_two=0.5 fall=last from=0 to=$&change
        let margin = change - last_open
        let margin_min = margin_min + (margin - margin_min)*(margin lt margin_min)
      end
    end
    let k = k + 1
  end
end

* DRIVER SUPPLY CURRENT
meas tran charge_dda integ i(vdda_driver_source) from=3.5u to=7.5u
meas tran charge_ddd integ i(vddd_driver_source) from=3.5u to=7.5u

let gap_min_ns = gap_min*1e9
let bottom_early_ns = early_min*1e9
let dr2_margin_ns = margin_min*1e9
let idd_fast_ua = -(charge_dda + charge_ddd)/4u*1e6
let idd_fast_vddd_ua = -charge_ddd/4u*1e6
echo "phase_two_events = $&events"
echo "sel_and_retimed_changes = $&changes"
echo "gap_min_ns = $&gap_min_ns"
echo "bottom_early_ns = $&bottom_early_ns"
echo "dr2_margin_ns = $&dr2_margin_ns"
echo "idd_fast_ua = $&idd_fast_ua"
echo "idd_fast_vddd_ua = $&idd_fast_vddd_ua"
.endc
.end
