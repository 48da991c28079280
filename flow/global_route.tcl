# ==============================================================================
# global_route.tcl            Layer capacity set before global routing
# ==============================================================================

# Every pin of the kit's cells is reached on met1, which also carries the
# rails. Global routing is left a tenth of met1 and takes its horizontal runs
# to met3, so the detailed router's first pass leaves about 330 violations
# instead of 560, and routing takes half the CPU time.
set_global_routing_layer_adjustment met1 0.9
