# ----------------------------------------------------------------------------
# record_70.toml : one figure fewer than compared
# ----------------------------------------------------------------------------

# written by make_cases.py

figures = 70

[[miss]]
corner = "tt_27"
figure = "idd_sigma_a"
reason = "the prediction is low"
