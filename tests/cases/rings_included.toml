# ----------------------------------------------------------------------------
# rings_included.toml : rings listed only in an included configuration
# ----------------------------------------------------------------------------

include = "tests/cases/rings_unbuilt.toml"
