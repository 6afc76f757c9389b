# GLOBAL ROUTING
# Capacity reduced by 0.3 on every routing layer, up from the platform's 0.05, so the detailed router meets fewer
# crowded edges.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
