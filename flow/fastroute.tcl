# Global routing of piafrac_ctrl: signals on Metal2 to Metal5, each layer's
# capacity reduced by 30% so that the detailed router finds room.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
# Metal2 by 80%: every Metal1 pin lands on it by a Via1, and the detailed
# router makes its short hops between pins on it, which a uniform 30% leaves no
# room for. With 30% the vertical through-routes stayed on Metal2 and crossed
# other nets' pin vias and hops in every row; now most go to Metal4.
set_global_routing_layer_adjustment Metal2 0.8
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
