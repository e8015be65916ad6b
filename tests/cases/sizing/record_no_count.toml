# ----------------------------------------------------------------------------
# record_no_count.toml : no count
# ----------------------------------------------------------------------------

# written by make_cases.py

[[miss]]
corner = "tt_27"
figure = "idd_sigma_a"
reason = "the prediction is low"
