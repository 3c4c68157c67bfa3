Charge moved by each integration cycle against the ideal packets, fast mode, fixed branch pattern
.param fclk=1meg mode=1 cycles=24 edge=2n
.csparam tclk={1/fclk} cycles={cycles} half_hv={vdd/2}
.include spice/integrator.spice

* The PTAT core's Q2 stopped the run with 'timestep too small' in the supply ramp or on a clock
* edge, with trapezoidal steps at tt and either passive extreme, and with gear at the default
* trtol at tt with low passives and at ss with -40 C. The conversion decks run their start-up
* at trtol 1, and so does this deck, over the whole run.
.option method=gear reltol=1e-4 klu gmin=1e-11 trtol=1

* SUPPLIES
vdda_source vdda_ideal 0 pwl(0 0 5u {vdd})
rdda vdda_ideal vdda 1
vddd_source vddd_ideal 0 pwl(0 0 5u {vddd})
rddd vddd_ideal vddd 1

* LOGIC OUTPUTS
* clk rises at 0.5 us and every period after. int_rst is high over cycles 10 to 13 and run over the
* next {cycles}, both changing 200 ns into a phase 2 as the control block's outputs would settle.
vclk_source clk_ideal 0 pulse(0 {vddd} {0.5/fclk} {edge} {edge} {0.5/fclk-edge} {1/fclk})
rclk clk_ideal clk_in 1k
xclk_buffer clk clk_in vddd 0 sg13g2_buf_2
vreset_source reset_ideal 0 pwl(0 0 {10/fclk+200n} 0 {10/fclk+200n+edge} {vddd}
+ {14/fclk+200n} {vddd} {14/fclk+200n+edge} 0)
rreset reset_ideal reset_in 1k
xreset_buffer int_rst reset_in vddd 0 sg13g2_buf_2
vrun_source run_ideal 0 pwl(0 0 {14/fclk+200n} 0 {14/fclk+200n+edge} {vddd}
+ {(14+cycles)/fclk+200n} {vddd} {(14+cycles)/fclk+200n+edge} 0)
rrun run_ideal run_in 1k
xrun_buffer run run_in vddd 0 sg13g2_buf_2
vfast_source fast_ideal 0 {mode*vddd}
rfast fast_ideal fast_in 1k
xfast_buffer fast fast_in vddd 0 sg13g2_buf_2
* chop held low, as in the first half of a conversion
vchop_source chop_ideal 0 0
rchop chop_ideal chop_in 1k
xchop_buffer chop chop_in vddd 0 sg13g2_buf_2

* BRANCH PATTERN
* In place of the comparator's latch, sel steers one VBE cycle in three from cycle 14 on, changing
* 100 ns into each phase 1 as the latch would.
vsel_source sel_ideal 0 pulse(0 {vdd} {14.6/fclk} {edge} {edge} {1/fclk-edge} {3/fclk})
rsel sel_ideal sel 2k
vselb_source selb_ideal 0 pulse({vdd} 0 {14.6/fclk} {edge} {edge} {1/fclk-edge} {3/fclk})
rselb selb_ideal selb 2k

* BLOCKS
xbias vdda 0 pbias iref_op vcm bias_ok_hv ptat_core
xfront vdda 0 pbias vbe_hi vbe_lo gnd_bjt front_end
xkelvin gnd_bjt 0 Rparasitic r=0.5
xint vdda 0 fast_hv chop_hv chop_hv_b iref_op vcm vbe_hi vbe_lo gnd_bjt vint
+ v_top_gnd v_top_hi v_bot_cm_b v_bot_vg_b p_top_hi p_top_lo p_bot_cm_b p_bot_vg_b rst_b integrator
xdrive vdda vddd 0 clk run int_rst fast chop sel selb fast_hv chop_hv chop_hv_b cmp_clk
+ v_top_gnd v_top_hi v_bot_cm_b v_bot_vg_b p_top_hi p_top_lo p_bot_cm_b p_bot_vg_b rst_b bias_ok_hv bias_ok switch_driver
xcomp vdda vddd 0 cmp_clk vint vcm sel_comparator selb_comparator cmp comparator
xload_cmp cmp 0 cparasitic C=5f
xchop_wire chop_hv 0 cparasitic c=10f
xchop_wire_b chop_hv_b 0 cparasitic c=10f

.control
save v(vint) v(vbe_hi) v(vbe_lo) v(gnd_bjt) v(xdrive.run_hv)
let stop = (16 + cycles) * tclk
tran 10n $&stop

* STEERED WINDOW
meas tran steer_start when v(xdrive.run_hv)=half_hv rise=1
meas tran steer_end when v(xdrive.run_hv)=half_hv fall=1
let first = floor(steer_start / tclk - 0.5)
let last = floor(steer_end / tclk - 0.5)
let steered = last - first
if steered <> cycles
  echo "steered $&steered phases 2 against $&cycles"
  quit 1
end

* PACKETS
* Each cycle's change of vint is read at the ends of the phases 1 around its phase 2 and set
* against the packet that its branch would move from the settled front-end voltages.
let units_vbe = 2
let units_ptat = 14
let units_int = 16
let read = 20n
let cycle = 0
let vbe_error = 0
let ptat_error = 0
let vbe_count = 0
let ptat_count = 0
let vbe_packet = 0
let ptat_packet = 0
while cycle < cycles
  let end1 = (first + cycle + 1) * tclk - read
  let end2 = (first + cycle + 1.5) * tclk - read
  let next1 = (first + cycle + 2) * tclk - read
  meas tran hi1 find v(vbe_hi) at=end1
  meas tran ground1 find v(gnd_bjt) at=end1
  meas tran hi2 find v(vbe_hi) at=end2
  meas tran lo2 find v(vbe_lo) at=end2
  meas tran vint1 find v(vint) at=end1
  meas tran vint2 find v(vint) at=next1
  let step = vint2 - vint1
  if (cycle % 3) = 0
    let ideal = -(hi2 - ground1) * units_vbe / units_int
    let vbe_error = vbe_error + step - ideal
    let vbe_packet = vbe_packet - ideal
    let vbe_count = vbe_count + 1
  else
    let ideal = (hi1 - lo2) * units_ptat / units_int
    let ptat_error = ptat_error + step - ideal
    let ptat_packet = ptat_packet + ideal
    let ptat_count = ptat_count + 1
  end
  let cycle = cycle + 1
end

* Errors are positive where vint ends higher than the ideal packet would leave it. For a
* conversion, count_error = 128 ((1 - mu) ptat_error + mu vbe_error) / (vbe_packet + ptat_packet),
* which adds to the code as the analog error does.
let vbe_error_mv = vbe_error / vbe_count * 1e3
let ptat_error_mv = ptat_error / ptat_count * 1e3
let vbe_packet_mv = vbe_packet / vbe_count * 1e3
let ptat_packet_mv = ptat_packet / ptat_count * 1e3
let mu = ptat_packet_mv / (vbe_packet_mv + ptat_packet_mv)
let count_error = 128 * ((1 - mu) * ptat_error_mv + mu * vbe_error_mv) / (vbe_packet_mv + ptat_packet_mv)
echo "vbe_packet_mv = $&vbe_packet_mv"
echo "ptat_packet_mv = $&ptat_packet_mv"
echo "vbe_error_mv = $&vbe_error_mv"
echo "ptat_error_mv = $&ptat_error_mv"
echo "count_error_128 = $&count_error"
.endc
.end
