# ----------------------------------------------------------------------------
# rings_garbled.toml : configuration cut off inside the cell list
# ----------------------------------------------------------------------------

[library]
cells      = [
    "ptap_ring_w1000_h1000_r290",
    "ptap_ring_w10000_h4
