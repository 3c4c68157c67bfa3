* Supplies, host drivers and pin loads around the Gostherm macro
* The including deck sets fclk, duty, mode (1 fast, 0 low power) and tstart, and may
* delay the analog supply by tvdda, or dip it to vdip from tdip on, after its own parameter line.

.include spice/integrator.spice
.include spice/gostherm.spice
.include spice/conversion_logic_cosim.spice

.param tclk={1/fclk} edge=2n ramp=5u trst={3/fclk} rhost=200 rsupply=1 tvdda=0 tdip=1 vdip=0 dip_width=2u

* SUPPLIES
vdda_source vdda_in 0 pwl(0 0 {tvdda+1n} 0 {tvdda+ramp} {vdd} {tdip} {vdd} {tdip+1u} {vdip}
+ {tdip+1u+dip_width} {vdip} {tdip+2u+dip_width} {vdd})
rdda vdda_in vdda {rsupply}
vddd_source vddd_in 0 pwl(0 0 {ramp} {vddd})
rddd vddd_in vddd {rsupply}

* HOST DRIVERS
* rst_n is held low over three clock edges, because the compiled logic sees no
* edge on an input that starts low and so resets only on a clock edge.
* The clock comes from a kit buffer on the host's own supply, fed through
* bridges. Straight from a pulse source, through a resistor, the clock node
* stopped ngspice with 'timestep too small' at fast_hot.
vhost_source host 0 pwl(0 0 {ramp} {vddd})
vclk clk_wave 0 pulse(0 {vddd} {tclk/2} {edge} {edge} {duty*tclk-edge} {tclk})
aclk_in [clk_wave] [clk_digital] host_in
.model host_in adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
aclk_out [clk_digital] [clk_host] host_out
.model host_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=100p t_fall=100p
xclk_buffer clk clk_host host 0 sg13g2_buf_4
vrst rst_in 0 pwl(0 0 {trst} 0 {trst+edge} {vddd})
rrst rst_in rst_n {rhost}
vstart start_in 0 pwl(0 0 {tstart} 0 {tstart+edge} {vddd})
rstart start_in start {rhost}
vmode mode_in 0 {mode*vddd}
rmode mode_in fast_mode {rhost}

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
