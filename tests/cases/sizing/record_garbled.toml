# ----------------------------------------------------------------------------
# record_garbled.toml : a table header left open
# ----------------------------------------------------------------------------

# written by make_cases.py

figures = 71

[[miss]
corner = "tt_27"
