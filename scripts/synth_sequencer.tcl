# run from the project root: yosys -c scripts/synth_sequencer.tcl
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/sequencer
file mkdir $out

read_liberty -lib $liberty
read_verilog -sv rtl/sequencer.sv
synth -top sequencer -flatten

# the kit has no enable flop with asynchronous reset: enables become multiplexers
dfflegalize -cell {$_DFF_P_} 01 -cell {$_DFF_PN0_} 01 -cell {$_DFF_PN1_} 01
dfflibmap -liberty $liberty
# low-power cells need their own supplies
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge

hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

check -assert
yosys rename -enumerate
tee -o $out/sequencer_stat.txt stat -liberty $liberty

write_verilog -noattr -noexpr -nodec -nohex $out/sequencer.v
write_json $out/sequencer.json
