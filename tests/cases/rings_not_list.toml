# ----------------------------------------------------------------------------
# rings_not_list.toml : cell list given as a single name
# ----------------------------------------------------------------------------

[library]
cells      = "ptap_ring_w1000_h1000_r290"
layout     = "build/gds/{cell}.gds"
