# ==============================================================================
# route.tcl        Tie padding and layer capacities before global routing
# ==============================================================================

source [file join [file dirname [info script]] ties.tcl]

# Layer capacities
set_global_routing_layer_adjustment met1-met5 0.2

# Met1 also carries the rails and every pin's access, and the detailed
# router's shorts sat there, so global routing sends more of its horizontal
# wiring up to met3.
set_global_routing_layer_adjustment met1 0.5
