# ----------------------------------------------------------------------------
# record_miss_no_reason.toml : a listed miss without its reason
# ----------------------------------------------------------------------------

# written by make_cases.py

figures = 71

[[miss]]
corner = "tt_27"
figure = "idd_sigma_a"
