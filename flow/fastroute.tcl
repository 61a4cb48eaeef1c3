# Pins are reached through Via1 onto Metal2, whose pads and minimum-area stubs fill the
# middle of every row, so global routing gives Metal2 a small share and takes the long
# vertical runs up to Metal4.
set_global_routing_layer_adjustment Metal2 0.85
set_global_routing_layer_adjustment Metal3 0.5
set_global_routing_layer_adjustment Metal4 0.15
set_global_routing_layer_adjustment Metal5 0.15

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
