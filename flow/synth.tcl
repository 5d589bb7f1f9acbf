yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_slang rtl/sar_logic.sv
synth -top sar_logic -flatten

# TECHNOLOGY MAPPING
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

tee -o build/sar_logic.stat stat -liberty $liberty
write_json build/sar_logic.json
write_verilog -noattr build/sar_logic.v
