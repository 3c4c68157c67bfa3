Gostherm 128-cycle fast conversion
.param step_read=20n fclk=1meg duty=0.5 mode=1 tstart=3u
.csparam half={vddd/2} half_hv={vdd/2} tclk={1/fclk} duty={duty} step_read={step_read}
.include benches/macro_fixture.spice

* The bridges of the compiled logic make ngspice cut trtol from 7 to 1 for the
* whole circuit, which doubles the timepoints on the switching edges, so xtrtol
* puts back the analog default once the bias is up. KLU factors the matrix at
* slow_cold in a tenth of the time of the default solver. reltol 3e-4 takes a
* third off the timepoints against 1e-4 and moves the code by nothing, and 1e-3
* stopped the run at fast_hot, as the note on the run time of the 128-cycle
* conversion shows. With KLU the PTAT core start-up at fast_hot also needs gmin
* raised to 1e-11, which adds a few fA at the millivolts that the switch
* junctions see.
.option method=gear reltol=3e-4 klu gmin=1e-11
.model conversion_control_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/conversion_control_128.vvp"]

* STEP BREAKPOINTS
* At reltol 1e-3 the step grew to several nanoseconds over the slow ramp of the
* non-overlap delay, and a step that landed in the switching after it left NaN in
* the solution at every smaller step, which ngspice reports as 'timestep too
* small' on the first npn13G2 it tests. Breakpoints every 4 ns from 6 ns to 34 ns
* after each clock edge keep the step short across that window. Each source
* drives only its own resistor.
vmark_rise_early mark_rise_early 0 pulse(0 1 {tclk/2+6n} 4n 4n 4n {tclk})
rmark_rise_early mark_rise_early 0 1k
vmark_rise_late mark_rise_late 0 pulse(0 1 {tclk/2+22n} 4n 4n 4n {tclk})
rmark_rise_late mark_rise_late 0 1k
vmark_fall_early mark_fall_early 0 pulse(0 1 {tclk/2+duty*tclk+6n} 4n 4n 4n {tclk})
rmark_fall_early mark_fall_early 0 1k
vmark_fall_late mark_fall_late 0 pulse(0 1 {tclk/2+duty*tclk+22n} 4n 4n 4n {tclk})
rmark_fall_late mark_fall_late 0 1k

.control
save v(done) v(xmacro.run) v(xmacro.vint) v(xmacro.vbe_hi) v(xmacro.vbe_lo) v(xmacro.gnd_bjt)
+ v(code_0) v(code_1) v(code_2) v(code_3) v(code_4) v(code_5) v(code_6) v(code_7)
+ v(xmacro.v_top_hi) v(xmacro.v_bot_vg_b) v(xmacro.p_top_lo) v(xmacro.p_bot_vg_b)
+ v(xmacro.sel) v(xmacro.xdrive.run_hv) v(xmacro.xdrive.int_rst_hv) v(xmacro.chop_hv)
* The supply ramp and the bias start-up run at the XSPICE trtol of 1, because
* with 7 a PTAT core transistor stopped the run at 2.3 us at fast_hot. Steps of
* up to 100 ns are allowed between the clock edges, because the front end is
* read on a 20 ns grid at the phase ends, where it has settled. run starts near
* 25 us at tt and later at slow_cold, after the bias hold's release and the
* 8-cycle wait.
stop when time > 6u
tran 20n 170u 0 100n
delete all
set xtrtol=7
* The run stops three cycles after done rises, which leaves the phase-2 window
* (to two cycles after run falls) and the code read after done inside it; a
* conversion that gives no done runs to the end and fails below.
set half_value = "$&half"
stop when v(done) > $half_value
resume
delete all
let t_stop = time[length(time) - 1] + 3 * tclk
stop when time > $&t_stop
resume


* CONVERSION WINDOW
meas tran run_start when v(xmacro.run)=half rise=1
meas tran run_end when v(xmacro.run)=half fall=1
meas tran done_at when v(done)=half rise=1
if run_start < 0 or run_end < run_start or done_at < run_end
  echo "conversion window not found"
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

* PHASE 2 AGAINST SEL AND THE RETIMED SIGNALS
* Every change of sel, run_hv, int_rst_hv and chop_hv from two cycles before
* run to two cycles after it must fall while all phase-2 switches are open.
let phase_two = (v(xmacro.v_top_hi) gt half_hv) or (v(xmacro.v_bot_vg_b) lt half_hv)
let phase_two = phase_two or (v(xmacro.p_top_lo) gt half_hv) or (v(xmacro.p_bot_vg_b) lt half_hv)
let window_from = run_start - 2 * tclk
let window_to = run_end + 2 * tclk
let first_open = 0
let final_close = 0
meas tran first_open when phase_two=0.5 fall=1 from=$&window_from to=$&window_to
meas tran final_close when phase_two=0.5 rise=last from=$&window_from to=$&window_to
let margin_min = 1
let changes = 0
foreach signal v(xmacro.sel) v(xmacro.xdrive.run_hv) v(xmacro.xdrive.int_rst_hv) v(xmacro.chop_hv)
  let level = 0
  let level = $signal
  if length(level) lt 2
    echo "phase-2 margin: $signal is missing"
    let margin_min = -1
  end
  let final_change = 0
  meas tran final_change when level=half_hv cross=last from=$&window_from to=$&window_to
  let change = 0
  let k = 1
  while change lt final_change
    let previous = change
    meas tran change when level=half_hv cross=$&k from=$&window_from to=$&window_to
    if change le previous
      echo "phase-2 margin: crossing $&k of $signal not found"
      let margin_min = -1
      break
    end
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
        meas tran last_open when phase_two=0.5 fall=last from=$&window_from to=$&change
        let margin = change - last_open
        let margin_min = margin_min + (margin - margin_min)*(margin lt margin_min)
      end
    end
    let k = k + 1
  end
end
if first_open le 0 or final_close le first_open
  echo "phase-2 margin: no phase 2 found in the conversion"
  let margin_min = -1
end
let dr2_margin_ns = margin_min * 1e9
echo "phase_two_changes = $&changes"
echo "dr2_margin_ns = $&dr2_margin_ns"

* INTEGRATOR RESIDUE
* The steered phases 2 are those that follow a phase 1 with run_hv high. vint is read one step
* before the end of the phase 1 ahead of the first of them, and one step before the end of the
* last of them, because the phase 1 after it already belongs to the next conversion's reset
* when start is held high.
meas tran steer_start when v(xmacro.xdrive.run_hv)=half_hv rise=1
meas tran steer_end when v(xmacro.xdrive.run_hv)=half_hv fall=1
if steer_start < run_start or steer_end < steer_start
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
* Taken one step before each clock edge, settled and before the switches open.
* linearize makes a new current plot, so the first cycle passes as a variable.
let first = floor(run_start / tclk - 0.5)
set first_cycle = "$&first"
linearize v(xmacro.vbe_hi) v(xmacro.vbe_lo) v(xmacro.gnd_bjt)
let step = 20n
let cycle = 0
let ptat_sum = 0
let vbe_sum = 0
while cycle < 128
  let end1 = floor(($first_cycle + cycle + 0.5 + duty) * tclk / step) - 1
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
