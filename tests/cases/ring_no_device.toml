# p+ ring with the poly of its nfet removed, so no device is left
expect = { result = "fail", says = "no MOS gate or pnp emitter", edit = "drop_layer 66/20" }

[ring_case]
name = "ring_no_device"
device = "nfet"
ring = "p"
gap = false
outside = false
