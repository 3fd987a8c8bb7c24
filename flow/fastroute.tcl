# Global routing layers and capacity
# We raise the platform's adjustment of 0.05 to 0.3, with which detailed routing on
# this kit took a third of the time.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
