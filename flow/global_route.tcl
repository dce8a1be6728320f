# ======================================================================
# global_route.tcl : layer adjustments before global routing
# ======================================================================

# The kit's 0.25 on every layer left most wiring on M2, where the first
# router pass left about 3,500 violations. Keeping 90% of M2's tracks
# free moves that wiring up to M3 and M4.
set_global_routing_layer_adjustment M2-M7 0.25
set_global_routing_layer_adjustment M2 0.9
