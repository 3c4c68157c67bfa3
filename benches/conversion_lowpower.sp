Gostherm 128-cycle low-power conversion started from idle
.param fclk=100k duty=0.5 mode=0 tstart=600u
.csparam half={vddd/2}
.include benches/macro_fixture.spice

* Trapezoidal integration takes a quarter fewer timepoints than gear on the
* switching edges. At reltol 1e-3 the npn13G2 thermal node stops the run.
.option method=trap reltol=1e-4
.model conversion_control_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/conversion_control_128.vvp"]

.control
save v(done) v(xmacro.run) v(xmacro.vbe_hi) v(xmacro.vbe_lo) v(xmacro.gnd_bjt)
+ v(code_0) v(code_1) v(code_2) v(code_3) v(code_4) v(code_5) v(code_6) v(code_7)
tran 200n 2.1m


* CONVERSION WINDOW
meas tran run_start when v(xmacro.run)=half rise=1
meas tran run_end when v(xmacro.run)=half fall=1
meas tran done_at when v(done)=half rise=1
if run_start < 0 or run_end < run_start or done_at < run_end
  echo "conversion window not found"
  quit 1
end

* FRONT END OVER THE WINDOW
let vbe_wave = v(xmacro.vbe_hi) - v(xmacro.gnd_bjt)
let dvbe_wave = v(xmacro.vbe_hi) - v(xmacro.vbe_lo)
meas tran vbe_v avg vbe_wave from=run_start to=run_end
meas tran dvbe_v avg dvbe_wave from=run_start to=run_end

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
echo "vbe_v = $&vbe_v"
echo "dvbe_v = $&dvbe_v"
echo "cycles = 128"
.endc
.end
