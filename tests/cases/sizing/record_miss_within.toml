# ----------------------------------------------------------------------------
# record_miss_within.toml : a listed miss that is within 10 %
# ----------------------------------------------------------------------------

# written by make_cases.py

figures = 71

[[miss]]
corner = "tt_27"
figure = "idd_sigma_a"
reason = "the prediction is low"

[[miss]]
corner = "tt_27"
figure = "sf_id_a"
reason = "the prediction is low"
