# Half of met1 for global routes, because the cells' rails and pins take much
# of the rest: with the platform's 0.2 the detailed router's first pass left
# about 1100 violations, most of them met1 shorts, and 700 with 0.5.
set_global_routing_layer_adjustment met1 0.5
set_global_routing_layer_adjustment met2-$::env(MAX_ROUTING_LAYER) 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
