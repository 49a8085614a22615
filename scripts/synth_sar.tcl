# ============================================================================
# synth_sar.tcl  -  SAR to sg13g2 standard cells
# ============================================================================

yosys -import

read_liberty -lib $::env(LIBERTY)
read_slang rtl/mulref_sar.sv --top mulref_sar
hierarchy -check -top mulref_sar

# Generic synthesis
synth -top mulref_sar -flatten

# Cell mapping
dfflibmap -liberty $::env(LIBERTY)
abc -liberty $::env(LIBERTY)
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# Netlist clean-up
splitnets
opt_clean -purge
insbuf -buf sg13g2_buf_1 A X
check -assert
stat -liberty $::env(LIBERTY)
write_verilog -noattr -noexpr build/sar/mulref_sar.v
