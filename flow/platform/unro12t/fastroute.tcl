# Global-route layers. As sky130hd: 20 % capacity derate on every routing layer, clocks from
# MIN_CLK_ROUTING_LAYER up. Signal routing starts at met1: the cells' pins are li1 and the router
# reaches them through mcon, as it does on the kit's cells.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
