# Emitter ballast test cell: the two rsil access cells of the output stage,
# each between an inner and an outer pin, with their ptap1 ties on SUB.
cell rsil_cell
slice 14400 6720
grid 480 420 240 210
device R1 rsil_w500_l8000 4 3 R0 PLUS=A MINUS=Y BN=SUB
device R2 rsil_w500_l10000 3 9 R0 PLUS=B MINUS=Z BN=SUB
pin A input Metal2 inner 5
pin SUB input Metal2 inner 14
pin B input Metal2 inner 20
pin Y output Metal3 outer 8
pin Z output Metal3 outer 24
order SUB A B Y Z
