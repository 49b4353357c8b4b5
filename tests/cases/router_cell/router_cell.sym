# Router test cell: a lone stacked via (st), a one-node Metal2 jog (jg), an
# L-shaped cluster of three nets' vias at (20,4) (21,4) (20,5) (la lb lc), and a
# six-finger PMOS whose terminals are routed to Metal3 pads.
cell router_cell
slice 24000 8400
grid 480 420 240 210
device P6 pmos_w3000_l130_ng6 30 2 R0 D=pd G=pg S=pw W=pw
wire st Metal1 5 8 8 8
wire st Metal3 8 8 8 12
wire jg Metal1 12 8 15 8
wire jg Metal3 15 9 15 13
wire la Metal1 14 4 20 4
wire la Metal3 20 0 20 4
wire lb Metal1 21 4 27 4
wire lb Metal3 21 0 21 4
wire lc Metal1 14 5 20 5
wire lc Metal3 20 5 20 10
pad pd Metal3 44 17
pad pg Metal3 38 17
wire pw Metal1 28 1 46 1
order st jg lc la lb pd pg pw
