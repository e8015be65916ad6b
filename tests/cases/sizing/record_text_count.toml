# ----------------------------------------------------------------------------
# record_text_count.toml : the count written as text
# ----------------------------------------------------------------------------

# written by make_cases.py

figures = "71"
