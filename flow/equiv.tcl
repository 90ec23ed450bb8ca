# The routed navdet_seq and build/navdet_seq.v as AIGER files for yosys-abc's dsec.
# flow/navflow.py sets the environment and runs the proof.
yosys -import

# Cell functions from Liberty, flops included
read_liberty -ignore_miss_func $::env(NAVDET_LIBERTY)
read_verilog $::env(NAVDET_GOLD)
yosys rename navdet_seq gold
read_verilog $::env(NAVDET_ROUTED)
yosys rename navdet_seq routed
hierarchy -check
flatten gold routed
delete sky130_fd_sc_hd__*
delete {t:$scopeinfo}
opt_clean
check -assert

# clk and ok become data, so that the clock tree, each flop's edge and its asynchronous clear are
# part of the proof. Every flop starts at zero, which is the state that ok low leaves.
clk2fflogic
techmap
opt -fast
setundef -init -zero
opt_clean
aigmap
select -assert-none {t:* t:$_AND_ t:$_NOT_ t:$_FF_ %d %d %d}

design -save both
delete routed
write_aiger -zinit -map $::env(NAVDET_EQUIV_DIR)/gold.map $::env(NAVDET_EQUIV_DIR)/gold.aig
design -load both
delete gold
write_aiger -zinit -map $::env(NAVDET_EQUIV_DIR)/routed.map $::env(NAVDET_EQUIV_DIR)/routed.aig
