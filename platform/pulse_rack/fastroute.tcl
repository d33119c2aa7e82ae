# pulse-rack global-routing set-up for ORFS: signal layers met1..met5, clocks from met3,
# and a modest capacity reduction on the lower layers (li1 is reserved for cell pins).
set_global_routing_layer_adjustment met1 0.1
set_global_routing_layer_adjustment met2-met5 0.05
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) \
    -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
