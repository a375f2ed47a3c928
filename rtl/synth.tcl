yosys -import
set lib $::env(LIBERTY)
read_liberty -lib $lib
read_slang rtl/sequencer.sv --top sequencer
synth -top sequencer -flatten
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
opt_clean -purge
stat -liberty $lib
write_verilog -noattr build/sequencer/sequencer.v
write_json build/sequencer/sequencer.json
