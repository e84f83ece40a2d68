# ==============================================================================
# space_no_cmfb_limit.toml    a space without the CMFB margin limit
# ==============================================================================

# Read by jalon size chopamp. Each variable names a size in sizes.toml and spans
# low to high in steps; a choice lists its values. A tie copies or scales another
# size, so that pair B and its tail keep the current density of pair A. The kit
# bins nfet_01v8 and pfet_01v8 up to L = 20 um, so no length range goes beyond,
# and its ss model of nfet_01v8 at W = 0.42 um stops with a negative Pclm at L =
# 19 and 20 um, so the NMOS cascode reference stays at 18 um or less.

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
"fold.w"            = { low = 1.0,  high = 4.0,  step = 0.5 }
"fold.l"            = { low = 4.0,  high = 12.0, step = 1.0 }
"sink.fingers"      = { low = 2,    high = 6,    step = 2 }
"sink.l"            = { low = 8.0,  high = 20.0, step = 1.0 }
"ncas.ref_l"        = { low = 8.0,  high = 18.0, step = 1.0 }
"pcas.ref_l"        = { low = 1.0,  high = 4.0,  step = 0.5 }
"cmfb.w"            = { low = 0.5,  high = 4.0,  step = 0.5 }
"cmfb.l"            = { low = 0.5,  high = 3.0,  step = 0.5 }
"cmfb.tail_fingers" = { low = 2,    high = 6,    step = 2 }
"stage2.nfingers"   = { low = 4,    high = 12,   step = 2 }
"stage2.pw"         = { low = 0.5,  high = 3.0,  step = 0.5 }
"stage2.pl"         = { low = 4.0,  high = 16.0, step = 1.0 }
"miller.w"          = { low = 14.0, high = 30.0, step = 0.4 }
"divider.w"         = { choices = [1.0, 1.5, 2.0] }
"divider.l"         = { low = 16.0, high = 64.0, step = 2.0 }
"servo.l"           = { low = 1.0,  high = 4.0,  step = 0.5 }
"bias.r_units"      = { low = 8,    high = 16,   step = 1 }

# ------------------------------------------------------------------------------
# ties
# ------------------------------------------------------------------------------

# k is the gm ratio of pair A to pair B; the closed-loop gain k (1 + Rf/Rg) stays 100
[ties]
"pair_b.w"          = "pair_a.w"
"pair_b.l"          = "pair_a.l"
"pair_b.fingers"    = "pair_a.fingers / k"
"tail.b_fingers"    = "tail.a_fingers / k"
"divider.rf_units"  = "100 / k - 1"
"stage2.pfingers"   = "stage2.nfingers"
"miller.l"          = "miller.w"

# ------------------------------------------------------------------------------
# conditions beyond the rows of the specification
# ------------------------------------------------------------------------------

# The crossings of the plan where the first schematic lost its margins. Every
# condition runs the operating point; a row's conditions add noise or loop as
# its figure needs, and a crossing names its own.
[[crossing]]
name     = "ss_hot_rlow"
process  = "ss"
vdd      = 1.62
temp     = 85
res      = "low"
analyses = ["loop"]

[[crossing]]
name     = "hot_hv_ss"
process  = "ss"
vdd      = 1.98
temp     = 85
res      = "low"
analyses = []

# ------------------------------------------------------------------------------
# devices held to the saturation margin
# ------------------------------------------------------------------------------

# Diodes, the start-up leg, the switches and the clock path are left out: a
# diode is saturated by construction and the others switch.
[margin]
limit_mv = 50
devices  = ["ma1", "ma2", "mb1", "mb2", "mta", "mtb", "mfp", "mfn", "mcp", "mcn", "mnp", "mnn",
            "mkp", "mkn", "mc1", "mc2", "mc3", "mc4", "mc5", "mc6", "m2p", "m2n", "l2p", "l2n",
            "ms1", "ms2", "ms3", "ms5", "ms8", "msp", "msn", "mbk", "mp0", "mpt", "mpn",
            "mpc", "mnq", "mpr"]

# ------------------------------------------------------------------------------
# other constraints
# ------------------------------------------------------------------------------

# The first-stage common-mode loop has no row. The seed 7 point of the folded
# servo held 1 to 8 deg there and oscillated in the chop bench, while the first
# schematic held 22 to 34 deg and rang for under a microsecond after each edge.
[limits]
gain_db               = [39.7, 40.3]
loop_gain_db          = 50
switch_ron_ohm        = 1000
switch_loss_db        = 0.05
sigma_k_percent       = 1.0
offset_3sigma_mv      = 4.5

# ------------------------------------------------------------------------------
# area estimate
# ------------------------------------------------------------------------------

# Parts that the generators draw are measured from their footprints. CH_in and
# CH_fb need isolated bodies, which no generator draws yet, so each takes the
# plan's 1100 um2. The clock path takes what is left of the plan's 2700 um2 for
# choppers and clock after those two, and routing, rings and pins the plan's
# allowance.
[area]
routing_um2       = 10000
isolated_quad_um2 = 1100
clock_um2         = 500
