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

# abc's default Liberty mapper stops on a library with no buffer, so the classic mapper runs.
abc -liberty $liberty -script "+strash;ifraig;scorr;dc2;strash;dch,-f;map;topo"

# Every constant bit gets a jv_tie_1 of its own, so no constant net runs across the block.
hilomap -hicell jv_tie_1 HI -locell jv_tie_1 LO
opt_clean -purge

# CHECKS
check -assert
tee -o $out/synth_stat.txt stat -liberty $liberty

# NETLIST
write_verilog -noattr -noexpr $out/synth.v
