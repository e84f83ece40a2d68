# ==============================================================================
# sizes_garbled.toml    sizes cut off inside a table
# ==============================================================================
# Read by the schematic generator and the layout. A finger count is the number
# of unit devices drawn; w and l are those of one unit.

[pair_a]
w       = 4.8
l       = 1.5
fingers = 16

[pair_b]
w       = 4.8
l       = 1.5
fingers = 8

[tail]
w           = 10.0
l           = 2.0
a_fingers   = 48
b_fingers   = 24
ref_fingers = 2

[fold
w = 2.0
