# ----------------------------------------------------------------------------
# record_unknown_key.toml : a key the gate does not take
# ----------------------------------------------------------------------------

# written by make_cases.py

figures = 71
tolerance = 0.2
