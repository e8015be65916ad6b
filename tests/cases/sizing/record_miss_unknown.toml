# ----------------------------------------------------------------------------
# record_miss_unknown.toml : a listed miss of a figure never compared
# ----------------------------------------------------------------------------

# written by make_cases.py

figures = 71

[[miss]]
corner = "tt_27"
figure = "idd_a"
reason = "the prediction is low"
