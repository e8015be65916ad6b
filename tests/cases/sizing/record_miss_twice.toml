# ----------------------------------------------------------------------------
# record_miss_twice.toml : one miss listed twice
# ----------------------------------------------------------------------------

# written by make_cases.py

figures = 71

[[miss]]
corner = "tt_27"
figure = "idd_sigma_a"
reason = "the prediction is low"

[[miss]]
corner = "tt_27"
figure = "idd_sigma_a"
reason = "the prediction is low"
