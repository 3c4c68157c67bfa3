Gostherm conversion abandoned by a change to fast mode and restarted, with the host clock following the mode
.param step_read=20n fclk=1meg duty=0.5 tslow=17.25u tstart=17.3u tfast=83.25u
.csparam half={vddd/2} half_hv={vdd/2} tclk={1/fclk} duty={duty} step_read={step_read}

.include spice/integrator.spice
.include spice/gostherm.spice
.include spice/conversion_logic_cosim.spice

.param tclk={1/fclk} edge=2n ramp=5u trst={3/fclk} rhost=200 rsupply=1

* Options as in the fast conversion deck. The deck carries its own host, because the macro
* fixture's clock and mode are fixed.
.option method=gear reltol=1e-4 klu gmin=1e-11
.model conversion_control_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/conversion_control_128.vvp"]

* SUPPLIES
vdda_source vdda_in 0 pwl(0 0 1n 0 {ramp} {vdd})
rdda vdda_in vdda {rsupply}
vddd_source vddd_in 0 pwl(0 0 {ramp} {vddd})
rddd vddd_in vddd {rsupply}

* HOST MODE
* The host settles the bias in fast mode, drops to low power before start, and goes back to fast
* mode while the low-power conversion runs.
vmode mode_in 0 pwl(0 {vddd} {tslow} {vddd} {tslow+edge} 0 {tfast} 0 {tfast+edge} {vddd})
rmode mode_in fast_mode {rhost}

* HOST CLOCK
* The host picks its 1 MHz or 100 kHz clock with the mode. Both change at tslow and tfast, where
* both clocks are low, so the macro sees no short pulse.
vhost_source host 0 pwl(0 0 {ramp} {vddd})
vclk_fast fast_wave 0 pulse(0 {vddd} {tclk/2} {edge} {edge} {duty*tclk-edge} {tclk})
vclk_slow slow_wave 0 pulse(0 {vddd} {tslow+0.25u} {edge} {edge} {5u-edge} {10u})
aclk_in [fast_wave slow_wave mode_in] [fast_digital slow_digital select_digital] host_in
.model host_in adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
afast_gate [fast_digital select_digital] fast_gated host_and
aslow_gate [slow_digital ~select_digital] slow_gated host_and
aclk_select [fast_gated slow_gated] clk_digital host_or
.model host_and d_and rise_delay=1p fall_delay=1p input_load=0
.model host_or d_or rise_delay=1p fall_delay=1p input_load=0
aclk_out [clk_digital] [clk_host] host_out
.model host_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=100p t_fall=100p
xclk_buffer clk clk_host host 0 sg13g2_buf_4

* HOST DRIVERS
* rst_n is held low over three clock edges, because the compiled logic resets only on a clock edge.
vrst rst_in 0 pwl(0 0 {trst} 0 {trst+edge} {vddd})
rrst rst_in rst_n {rhost}
vstart start_in 0 pwl(0 0 {tstart} 0 {tstart+edge} {vddd})
rstart start_in start {rhost}

* MACRO
xmacro vdda vddd 0 clk rst_n start fast_mode
+ code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8 code_9 code_10 code_11 done busy gostherm

* HOST INPUT LOADS
xload_done done 0 cparasitic c=20f
xload_busy busy 0 cparasitic c=20f
xload_code_0 code_0 0 cparasitic c=20f
xload_code_1 code_1 0 cparasitic c=20f
xload_code_2 code_2 0 cparasitic c=20f
xload_code_3 code_3 0 cparasitic c=20f
xload_code_4 code_4 0 cparasitic c=20f
xload_code_5 code_5 0 cparasitic c=20f
xload_code_6 code_6 0 cparasitic c=20f
xload_code_7 code_7 0 cparasitic c=20f
xload_code_8 code_8 0 cparasitic c=20f
xload_code_9 code_9 0 cparasitic c=20f
xload_code_10 code_10 0 cparasitic c=20f
xload_code_11 code_11 0 cparasitic c=20f

.control
save v(done) v(fast_mode) v(xmacro.run) v(xmacro.fast) v(xmacro.xdrive.run_hv) v(xmacro.vint)
+ v(xmacro.vbe_hi) v(xmacro.vbe_lo) v(xmacro.gnd_bjt)
+ v(code_0) v(code_1) v(code_2) v(code_3) v(code_4) v(code_5) v(code_6) v(code_7)
* The supply ramp and the bias start-up run at the XSPICE trtol of 1, as in the fast conversion.
stop when time > 6u
tran 20n 219u 0 100n
delete all
set xtrtol=7
resume

* SEQUENCE
* A failed measure keeps its old value, so each starts from -1.
foreach name run_start run_end restart_at restart_end done_at drop_at toggle_at steer_start steer_end
  let $name = -1
end
meas tran drop_at when v(fast_mode)=half fall=1
meas tran toggle_at when v(fast_mode)=half rise=1
meas tran run_start when v(xmacro.run)=half rise=1
meas tran run_end when v(xmacro.run)=half fall=1
meas tran restart_at when v(xmacro.run)=half rise=2
meas tran restart_end when v(xmacro.run)=half fall=2
meas tran done_at when v(done)=half rise=1
if drop_at < 0 or run_start < drop_at or toggle_at < run_start or run_end < toggle_at
  echo "no low-power conversion under way at the mode change"
  quit 1
end
if restart_at < run_end or restart_end < restart_at
  echo "no restarted conversion"
  quit 1
end

* The abandoned conversion must end without done, so the first done follows the restarted run.
let done_abandoned = done_at lt restart_end
let abandoned_cycles = (run_end - run_start) / 10u
let run_cycles = (restart_end - restart_at) / tclk
meas tran fast_level find v(xmacro.fast) at=$&restart_at
let restart_fast = fast_level gt half
echo "done_abandoned = $&done_abandoned"
echo "abandoned_cycles = $&abandoned_cycles"
echo "run_cycles = $&run_cycles"
echo "restart_fast = $&restart_fast"
if done_at < restart_end
  echo "done came before the restarted conversion ended"
  quit 1
end

* CODE AT DONE
let sample = done_at + 100n
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7
  meas tran level find v(code_$bit) at=sample
  if level > half
    let code = code + weight
  end
  let weight = 2 * weight
end
echo "code = $&code"
echo "cycles = 128"

* INTEGRATOR RESIDUE
* As in the fast conversion deck, over the steered phases 2 of the restarted run.
meas tran steer_start when v(xmacro.xdrive.run_hv)=half_hv rise=2
meas tran steer_end when v(xmacro.xdrive.run_hv)=half_hv fall=2
if steer_start < restart_at or steer_end < steer_start
  echo "steered window not found"
  quit 1
end
let fall_first = tclk/2 + duty*tclk
let start_cycle = ceil((steer_start - fall_first) / tclk)
let end_cycle = ceil((steer_end - fall_first) / tclk)
let steered_cycles = end_cycle - start_cycle
let read_start = fall_first + start_cycle * tclk - step_read
let read_end = (end_cycle + 0.5) * tclk - step_read
meas tran vint_start_v find v(xmacro.vint) at=read_start
meas tran vint_end_v find v(xmacro.vint) at=read_end
echo "steered_cycles = $&steered_cycles"
echo "vint_start_v = $&vint_start_v"
echo "vint_end_v = $&vint_end_v"

* FRONT END AT THE PHASE ENDS
let first = floor(restart_at / tclk - 0.5)
set first_cycle = "$&first"
linearize v(xmacro.vbe_hi) v(xmacro.vbe_lo) v(xmacro.gnd_bjt)
let step = 20n
let cycle = 0
let ptat_sum = 0
let vbe_sum = 0
while cycle < 128
  let end1 = floor(($first_cycle + cycle + 1) * tclk / step) - 1
  let end2 = floor(($first_cycle + cycle + 1.5) * tclk / step) - 1
  let ptat_sum = ptat_sum + v(xmacro.vbe_hi)[end1] - v(xmacro.vbe_lo)[end2]
  let vbe_sum = vbe_sum + v(xmacro.vbe_hi)[end2] - v(xmacro.gnd_bjt)[end1]
  let cycle = cycle + 1
end
let vbe_v = vbe_sum / 128
let dvbe_v = ptat_sum / 128
echo "vbe_v = $&vbe_v"
echo "dvbe_v = $&dvbe_v"

* RUN TIME
rusage all
.endc
.end
