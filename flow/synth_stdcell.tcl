yosys -import
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_slang rtl/conversion_control.sv --top conversion_control
hierarchy -check -top conversion_control
synth -top conversion_control -flatten

# MAPPING
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
opt_clean -purge
stat -liberty $liberty

write_verilog -noattr -noexpr build/logic/conversion_control_gates.v
write_json build/logic/conversion_control_gates.json
