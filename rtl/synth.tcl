# Synthesis of the logic to sky130_fd_sc_hd at tt, for the cell count and the latch check
yosys -import

set root [file dirname [file dirname [file normalize [info script]]]]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set sources [lsort [glob $root/rtl/*.sv]]

read_slang {*}$sources --top orgalow_top
synth -top orgalow_top
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean
tee -o [pwd]/synth_stat.txt stat -liberty $liberty

# no latch, generic or mapped
select -assert-none t:\$dlatch t:\$adlatch t:\$_DLATCH_* t:\$_DLATCHSR_* t:sky130_fd_sc_hd__dl*
select -assert-none t:\$_DFF_* t:\$_DFFE_* t:\$_SDFF* t:\$_DFFSR_*
