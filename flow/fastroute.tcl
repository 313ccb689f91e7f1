# ============================================================================
#  fastroute.tcl  global routing layers and adjustment
# ============================================================================

# An adjustment of 0.3 in place of the platform's 0.05 shortens detailed
# routing, which then starts from less congested guides.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
