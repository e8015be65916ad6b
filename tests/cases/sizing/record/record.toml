# ----------------------------------------------------------------------------
# record.toml : compared figures of the committed deck record
# ----------------------------------------------------------------------------

# measured.json beside this file was written by sizing_deck.py run on the
# committed sizing at all 15 corners, and is copied unchanged from the record
# runs/2026-12-24-sizing-19bdad6. The gate compares the 14 figures of each of
# the five corners that ferry size compares at, and the supply current's
# sigma at tt_27.

figures = 71

# listed misses
[[miss]]
corner = "tt_27"
figure = "idd_sigma_a"
reason = "predicted 10.54 % under the deck's sigma over 100 mismatch seeds, which itself carries a standard error of about 7 %. The supply-sigma model also leaves out RS and the kit's geometry factor on the regular nfet's threshold mismatch, 1.22 for the 1 um wide reference"
