# ==============================================================================
# timing.tcl                  Routed logic timed at one corner
# ==============================================================================

read_liberty $::env(TIMING_LIBERTY)
read_verilog $::env(TIMING_NETLIST)
link_design control

# The SDC's loads are set after the parasitics are read, and OpenSTA times a
# later load wrongly until the SPEF is read again, so it is read twice. The
# SPEF's antenna diodes are not in the netlist, which holds no physical cells,
# so OpenSTA warns about their pins each time.
read_spef $::env(TIMING_SPEF)
set ::clock_tree_built 1
source $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

# The tree's dummy loads and the tie cells' spare outputs drive no net, so
# only unannotated drivers that sit on a net (or ports) are counted.
puts "==== annotation"
with_output_to_variable listing { report_parasitic_annotation -report_unannotated }
set unannotated 0
foreach line [split $listing "\n"] {
    set name [string trim $line]
    if {$name eq "" || [string match "Found *" $name]} continue
    set pin [get_pins -quiet $name]
    if {$pin eq "" || [$pin net] ne "NULL"} { incr unannotated }
}
puts "unannotated drivers on nets: $unannotated"

puts "==== setup paths"
report_checks -path_delay max -fields {slew cap fanout} -digits 4

puts "==== hold paths"
report_checks -path_delay min -fields {slew cap fanout} -digits 4

puts "==== worst slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
