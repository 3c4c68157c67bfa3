Gostherm fast conversion with the analog supply rising 100 us after reset
.param step_read=20n fclk=1meg duty=0.5 mode=1 tstart=10n
.include benches/macro_fixture.spice
.param tvdda={trst+100u}
.csparam half={vddd/2} tvdda={tvdda} fclk={fclk}

* start is high from the beginning and vdda is still off when rst_n is
* released, so bias_ok alone must hold the conversion back.
.option method=gear reltol=1e-4 klu gmin=1e-11
.model conversion_control_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/conversion_control_128.vvp"]

.control
save v(done) v(busy) v(xmacro.run) v(xmacro.bias_ok)
+ v(code_0) v(code_1) v(code_2) v(code_3) v(code_4) v(code_5) v(code_6) v(code_7)
stop when time > 112u
tran 20n 260u 0 100n
delete all
set xtrtol=7
resume

* SEQUENCE
meas tran bias_at when v(xmacro.bias_ok)=half rise=1
meas tran run_start when v(xmacro.run)=half rise=1
meas tran run_end when v(xmacro.run)=half fall=1
meas tran done_at when v(done)=half rise=1
if bias_at < tvdda or run_start < bias_at or run_end < run_start or done_at < run_end
  echo "sequence not found"
  quit 1
end
let run_cycles = (run_end - run_start) * fclk
let run_after_supply_us = 1e6 * (run_start - tvdda)
echo "run_after_supply_us = $&run_after_supply_us"
echo "run_cycles = $&run_cycles"

* FIRST CODE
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
.endc
.end
