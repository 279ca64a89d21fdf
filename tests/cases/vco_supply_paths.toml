# Supply paths of the drawn block vco (layout/vco.tcl), from each pin or mirror terminal
# towards the devices, judged by ragwort.supply against the kit's technology LEF limits.
# Coordinates in um in the top cell; ring at (30, 142.5), mirror at (60, 109).
# Currents at band 7 with vctl at the DAC's code-31 level, ff_cold, on the drawn block's merged
# extraction with the D2S as load (`make currents CORNER=ff_cold`, benches/vco/currents.sp, run
# outside CI): the block's vdd draws 5.31 mA and its vss returns 5.40 mA, 0.095 mA of it the pump
# branch fed through ipump. The mirror gives the ring five sixths of its vdd current:
# I_ring = 4.4 mA, and the converter returns 1.0 mA. share is the part of a path's current on a hop.
# Each of the ring's four half stages takes a quarter of I_ring, and an inner source column of
# its six-finger devices two sixths of that (share 0.09); the mirror's fingers and the mcon
# cuts under the ring's via1 columns are not listed.

# vring: mirror's drain pin, met4 over to the ring, up its strap to the top rail
[[path]]
net = "vring"
current_ma = 4.4
hops = [
  {via = "via3", at = [61.0, 147.5]},
  {layer = "met4", from = [61.0, 147.5], to = [49.9, 147.5]},
  {via = "via3", at = [49.9, 148.0]},
  {via = "via2", at = [49.9, 148.0]},
  {layer = "met2", from = [49.9, 148.0], to = [49.9, 174.0]},
  {layer = "met2", from = [49.9, 174.0], to = [31.5, 174.0]},
  {via = "via", at = [32.73, 173.35], share = 0.09},
]

# vring: the mirror's two drain straps into its pin, half the current each
[[path]]
net = "vring"
current_ma = 4.4
hops = [
  {via = "via3", at = [61.0, 147.5]},
  {via = "via2", at = [60.75, 140.4], share = 0.5},
  {layer = "met2", from = [60.75, 140.4], to = [98.0, 140.4], share = 0.5},
]

[[path]]
net = "vring"
current_ma = 4.4
hops = [
  {via = "via3", at = [61.0, 147.5]},
  {via = "via2", at = [60.75, 148.4], share = 0.5},
  {layer = "met2", from = [60.75, 148.4], to = [98.0, 148.4], share = 0.5},
]

# vss: the block's pin along met4 to the ring, down to its source band
[[path]]
net = "vss"
current_ma = 4.4
hops = [
  {layer = "met4", from = [-3.0, 143.6], to = [39.0, 143.6]},
  {via = "via3", at = [39.0, 143.6]},
  {via = "via2", at = [39.0, 143.5]},
  {layer = "met2", from = [39.0, 143.5], to = [31.0, 143.5]},
  {via = "via", at = [32.84, 144.85], share = 0.09},
]

# vss: the converter's return, a fifth of I_ring and the pump branch
[[path]]
net = "vss"
current_ma = 1.0
hops = [
  {layer = "met4", from = [-3.0, 143.6], to = [2.0, 143.6]},
  {layer = "met4", from = [2.0, 143.6], to = [2.0, 95.0]},
  {via = "via3", at = [2.0, 95.0]},
  {via = "via2", at = [2.0, 95.0]},
  {layer = "met2", from = [2.0, 95.0], to = [2.0, 3.0]},
]

# vdd: the pin down onto the mirror's source straps, I_ring and a fifth of it through the 1:5 mirror
[[path]]
net = "vdd"
current_ma = 5.31
hops = [
  {layer = "met4", from = [71.5, 177.0], to = [71.5, 168.6]},
  {via = "via3", at = [71.5, 168.6]},
  {via = "via2", at = [71.5, 166.2], share = 0.5},
  {layer = "met2", from = [71.5, 166.4], to = [62.0, 166.4], share = 0.5},
]

[[path]]
net = "vdd"
current_ma = 5.31
hops = [
  {layer = "met4", from = [71.5, 177.0], to = [71.5, 168.6]},
  {via = "via3", at = [71.5, 168.6]},
  {via = "via2", at = [71.5, 168.7], share = 0.5},
  {layer = "met2", from = [71.5, 168.9], to = [62.0, 168.9], share = 0.5},
]
