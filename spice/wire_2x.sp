* Wire-load factor of the ring, its bank and the first divider stage (the prescaler): each of
* their nets carries 0.15 fF times wire_x (specification, "Conditions"). 2 is the design's
* default from the wire-load study on: the layout's stand-in on a kit where nothing analog is drawn.
.param wire_x=2
