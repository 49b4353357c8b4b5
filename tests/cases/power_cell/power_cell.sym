# Power test cell: the router cell's PMOS and pads, and a power net pw that climbs from a
# Metal1 wire to a Metal3 pad, 480 nm wide with two cuts a via, past the plain nets qa and
# qb that cross its way, and a power net pv, 1.4 um wide with arrays of twelve cuts in
# three rows, from a Metal2 pad to a Metal3 pad.
cell power_cell
slice 24000 8400
grid 480 420 240 210
device P6 pmos_w3000_l130_ng6 30 2 R0 D=pd G=pg S=ps W=ps
wire pw Metal1 2 3 8 3
pad pw Metal3 20 16
pad qa Metal3 4 9
pad qa Metal3 25 9
pad qb Metal2 13 1
pad qb Metal2 13 14
pad pd Metal3 44 17
pad pg Metal3 38 17
wire ps Metal1 28 1 46 1
order pw pv qa qb pd pg ps
power pw 480 2
pad pv Metal2 5 16
pad pv Metal3 20 3
power pv 1400 12
