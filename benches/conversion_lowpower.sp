Gostherm 128-cycle low-power conversion started from idle
.param step_read=200n fclk=100k duty=0.5 mode=0 tstart=250u
.csparam half={vddd/2} half_hv={vdd/2} tclk={1/fclk} duty={duty} step_read={step_read}
.include benches/macro_fixture.spice

* The bridges of the compiled logic make ngspice cut trtol from 7 to 1 for the
* whole circuit, which doubles the timepoints on the switching edges, so xtrtol
* puts back the analog default once the bias is up. KLU factors the matrix at
* slow_cold in a tenth of the time of the default solver. reltol 3e-4 takes a
* quarter off the timepoints against 1e-4 and moves the code by nothing, and
* 1e-3 stopped the run, as the note on the run time of the 128-cycle conversion
* shows. This deck runs at tt alone and keeps the kit's gmin. With
* gmin raised to 1e-11, as the fast deck needs at fast_hot, ngspice stopped here
* with 'timestep too small' in the supply ramp or on a clock edge after run.
.option method=gear reltol=3e-4 klu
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
save v(done) v(xmacro.run) v(xmacro.xdrive.run_hv) v(xmacro.vint) v(xmacro.vbe_hi) v(xmacro.vbe_lo) v(xmacro.gnd_bjt)
+ v(code_0) v(code_1) v(code_2) v(code_3) v(code_4) v(code_5) v(code_6) v(code_7)
* The supply ramp and the bias start-up run at the XSPICE trtol of 1, because
* with 7 a PTAT core transistor stopped the run at 2.3 us at fast_hot. The step
* stays at its 200 ns default, because steps of up to 1 us stopped the run
* at 0.5 us in the supply ramp.
stop when time > 6u
tran 200n 1.6m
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
let step = 200n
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
