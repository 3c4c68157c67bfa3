Gostherm fast conversion with a dip of the analog supply halfway through run
.param step_read=20n fclk=1meg duty=0.5 mode=1 tstart=10n
.include benches/macro_fixture.spice
.param tdip=88u vdip=0.5
.csparam half={vddd/2} tdip={tdip} fclk={fclk}

* start is high throughout, so the control starts again once bias is back. The dip to 0.5 V takes
* the core's current away for 2 us, and the conversion under way must end without done.
.option method=gear reltol=1e-4 klu gmin=1e-11
.model conversion_control_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/conversion_control_128.vvp"]

.control
save v(done) v(busy) v(xmacro.run) v(xmacro.bias_ok) v(xmacro.bias_ok_hv) v(xmacro.rst_b)
+ v(code_0) v(code_1) v(code_2) v(code_3) v(code_4) v(code_5) v(code_6) v(code_7)
stop when time > 20u
tran 20n 160u 0 100n
delete all
set xtrtol=7
resume

* SEQUENCE
let run_start = -1
let run_end = -1
let bias_fall = -1
meas tran run_start when v(xmacro.run)=half rise=1
meas tran run_end when v(xmacro.run)=half fall=1
meas tran bias_fall when v(xmacro.bias_ok)=half fall=1
if run_start < 0 or run_start > tdip or run_end < run_start
  echo "sequence not found"
  quit 1
end
let bias_fell = bias_fall gt tdip
let run_cycles = (run_end - run_start) * fclk

* The conversion that the dip cut would have ended 128 cycles after its start
let planned_end = run_start + 128 / fclk
let done_count = 0
let done_first = -1
meas tran done_first when v(done)=half rise=1
if done_first > 0 and done_first < planned_end + 4 / fclk
  let done_count = 1
end

* CODE AT DONE
let code = -1
if done_count > 0
  let sample = done_first + 100n
  let code = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7
    meas tran level find v(code_$bit) at=sample
    if level > half
      let code = code + weight
    end
    let weight = 2 * weight
  end
end
echo "run_cycles = $&run_cycles"
echo "bias_fell = $&bias_fell"
echo "done_in_cut_conversion = $&done_count"
echo "code = $&code"
.endc
.end
