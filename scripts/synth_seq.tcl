# Synthesis of navdet_seq to sky130_fd_sc_hd (tt Liberty). Run from the project root:
#   TMPDIR=/tmp yosys -c scripts/synth_seq.tcl
# Writes build/navdet_seq.json (the converter's input) and build/navdet_seq.v (for reading).
yosys -import
# Power-gating (lpflow), probe and clock-gate cells are not for plain logic.
set dont_use {}
foreach c {sky130_fd_sc_hd__lpflow_* sky130_fd_sc_hd__probe* sky130_fd_sc_hd__*lsbuf* sky130_fd_sc_hd__dlclkp*} {
    lappend dont_use -dont_use $c
}
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Cells as blackboxes with pin directions, so that check can trace drivers.
read_liberty -lib $lib
read_slang rtl/navdet_seq.sv
synth -top navdet_seq -flatten
# Flops: async clear only (dfrtp); refuse anything else.
dfflegalize -cell {$_DFF_PN0_} 01
dfflibmap -liberty $lib {*}$dont_use
opt_clean
abc -liberty $lib {*}$dont_use
opt_clean -purge
# Constants go to a tie cell, so that no assign of 1'b0/1'b1 is left.
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets -ports
opt_clean -purge
check -assert
# Only kit cells are left, and the only storage is dfrtp (no set, no latch, no scan flop).
select -assert-none t:$*
select -assert-none t:sky130_fd_sc_hd__df* t:sky130_fd_sc_hd__dl* t:sky130_fd_sc_hd__sdf* t:sky130_fd_sc_hd__edf* %% t:sky130_fd_sc_hd__dfrtp_* %d
tee -o build/navdet_seq.stat.txt stat -liberty $lib
write_json build/navdet_seq.json
write_verilog -noattr build/navdet_seq.v
