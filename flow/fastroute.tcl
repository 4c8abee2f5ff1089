# Global routing: signals on Metal2 to Metal5 (the platform's range) with 30 % of
# each layer's capacity held back (the platform's file holds 5 %), so that the
# global router leaves the detailed router room and no overflow lands on it.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
# Metal2 more so (80 % held back): every pin of the cells is reached by a Via1 onto
# Metal2, so long vertical runs there cross the pins of the cells below them. With
# 30 % (trial 1 of docs/failures/flow-cost.md) the first detailed-routing pass laid
# 115 mm on Metal2 and 11 mm on Metal4 and left 2,256 violations, 1,884 of them on
# Metal2 (732 shorts, 619 spacing), in 635 CPU s; with 80 % (trial 2, the rest
# alike) it laid 60 mm on Metal2 and 61 mm on Metal4 and left 1,125 (644 on
# Metal2) in 270 CPU s, and the whole detailed routing took 997 CPU s instead of
# 2,243. On one thread, first pass only: 60 % gave 1,341 violations in 316 CPU s,
# 80 % 1,125 in 222 CPU s, 90 % 1,199 in 248 CPU s.
set_global_routing_layer_adjustment Metal2 0.8
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
