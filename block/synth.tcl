yosys -import

set liberty lib/javot__tt_025C_1v80.lib
set out build/block

# READ
read_liberty -lib $liberty
foreach source [lsort [glob block/*.v]] {
  read_verilog -sv $source
}

# SYNTHESIS
synth -top jv_shuttle -flatten

# ABC refuses a library with only two cell classes (inverter and nand2), so the present block is
# mapped by hand and this step finds nothing to map until a third logic function is drawn.
abc -liberty $liberty
opt_clean -purge

# CHECKS
check -assert
tee -o $out/synth_stat.txt stat -liberty $liberty

# NETLIST
write_verilog -noattr -noexpr $out/synth.v
