# ==============================================================================
# space_garbled.toml    a space cut off in a table
# ==============================================================================
# Read by jalon size chopamp. Each variable names a size in sizes.toml and spans
# low to high in steps; a choice lists its values. A tie copies or scales another
# size, so that pair B and its tail keep the current density of pair A.

# ------------------------------------------------------------------------------
# variables
# ------------------------------------------------------------------------------

[variables]
"pair_a.w"          = { low = 2.0,  high = 8.0,  step = 0.2 }
"pair_a.l"          = { low = 0.5,  high = 2.5,  step = 0.1 }
"k"                 = { choices = [2, 4] }
"tail.a_fingers"    = { low = 32,   high = 64,   step = 8 }
"tail.w"            = { low = 5.0,  high = 15.0, step = 1.0 }
"tail.l"            = { low = 1.0,  high = 3.0,  step = 0.5 }
"fold.w" = { low = 1.0,
