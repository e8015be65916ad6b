# ----------------------------------------------------------------------------
# rings_unbuilt.toml : configuration with rings that were never built
# ----------------------------------------------------------------------------

[library]
cells      = [
    "nfet_w1000_l500_nf2",
    "ptap_ring_w1000_h1000_r290",
    "ptap_ring_w2000_h2000_r290",
]
layout     = "build/gds/{cell}.gds"

[[cell]]
name       = "ptap_ring_w3000_h3000_r290"
parasitics = "c"
