yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set sources [lsort [glob rtl/*.sv]]
set sources [lsearch -all -inline -not $sources *_cosim.sv]
file mkdir build/synth

read_slang {*}$sources --top venfracsynth_logic
hierarchy -check -top venfracsynth_logic
synth -top venfracsynth_logic -flatten
check -assert

# no latch may survive
select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$_DLATCH_* t:\$_DLATCHSR_*

# kit cells, without the low-power and probe cells that the flow leaves out
read_liberty -lib $liberty
dfflibmap -liberty $liberty -dont_use *lpflow* -dont_use *probe*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean
check -assert
select -assert-none t:\$_*

tee -q -o build/synth/stat.txt stat -liberty $liberty
write_verilog -noattr build/synth/venfracsynth_logic.v

set report [read [open build/synth/stat.txt]]
if {![regexp {(\d+)\s+\S+\s+cells\n} $report -> cells]} {
    error "no cell count in the stat report"
}
puts "synth_cells = $cells"
