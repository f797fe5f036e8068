set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.2
# met1 at half its tracks
# The detailed router's first pass left most of its violations as met1 shorts beside the cells' pins while
# met3 and met4 carried under a fifth of their capacity, so the global router keeps met1 for short hops.
set_global_routing_layer_adjustment met1 0.5

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
