# CTRL global routing

# Every Metal2 track over a row also carries the cells' pin vias, so the global router keeps 90% of
# Metal2 free for pin access and sends the vertical runs to Metal4.
set_global_routing_layer_adjustment Metal2 0.9
set_global_routing_layer_adjustment Metal3-$::env(MAX_ROUTING_LAYER) 0.2
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
