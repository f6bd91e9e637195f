yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set avoid {-dont_use *probe* -dont_use *lpflow*}

# READ AND ELABORATE
read_liberty -lib $liberty
read_slang rtl/wake_sequencer.sv --top wake_sequencer
hierarchy -check -top wake_sequencer
synth -top wake_sequencer -flatten

# MAP TO SKY130_FD_SC_HD
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert

# NETLIST
file mkdir build/rtl
tee -o build/rtl/wake_sequencer.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec build/rtl/wake_sequencer.v
