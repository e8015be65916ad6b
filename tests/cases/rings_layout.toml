# ----------------------------------------------------------------------------
# rings_layout.toml : rings without a layout path that can be read
# ----------------------------------------------------------------------------

[library]
cells      = [
    "ptap_ring_w1000_h1000_r290",
    "ptap_ring_w10000_h4000_r410",
]

[[cell]]
name       = "ptap_ring_w10000_h4000_r410"
layout     = "build/gds/*/{cell}.gds"
