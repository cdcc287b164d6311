* Wire-load factor of the ring, its bank and the prescaler at 1x (0.15 fF a net): the first run
* of the wire-load study only (`signoff run signoff/kavlin.toml -D wire=1x`). The design's
* default is spice/wire_2x.sp.
.param wire_x=1
