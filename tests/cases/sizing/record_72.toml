# ----------------------------------------------------------------------------
# record_72.toml : one figure more than compared
# ----------------------------------------------------------------------------

# written by make_cases.py

figures = 72

[[miss]]
corner = "tt_27"
figure = "idd_sigma_a"
reason = "the prediction is low"
