set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

# Every pin's via lands on Metal2, so vertical wires are sent up to Metal4. At 0.3 Metal2 held
# 98 % of them, and detailed routing began with 866 violations instead of 493.
set_global_routing_layer_adjustment Metal2 0.75

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
