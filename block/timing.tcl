# hiward register bank, worst slack at each corner

set results $::env(BLOCK_RESULTS)
define_corners {*}$::env(BLOCK_CORNERS)

# Read each corner's Liberty
foreach corner $::env(BLOCK_CORNERS) {
  foreach lib $::env(BLOCK_LIBS_$corner) {
    read_liberty -corner $corner $lib
  }
}

# Read the routed netlist and its parasitics
read_verilog $results/6_final.v
link_design hiward_bank
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Report setup and hold at each corner
foreach corner $::env(BLOCK_CORNERS) {
  foreach {check limit} {setup max hold min} {
    puts "hiward: $corner $check"
    report_checks -scenes $corner -path_delay $limit -format slack_only -digits 4
  }
}
