# ----------------------------------------------------------------------------
# rings_none.toml : configuration without a guard ring
# ----------------------------------------------------------------------------

[library]
cells      = [
    "nfet_w1000_l500_nf2",
    "nfet_lvt_w1000_l500_nf2",
]
layout     = "build/gds/{cell}.gds"
