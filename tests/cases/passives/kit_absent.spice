* ----------------------------------------------------------------------------
* kit_absent.spice : kit section of a library that does not exist
* ----------------------------------------------------------------------------

* written by make_cases.py

.lib /absent/nokit/libs.tech/combined/nokit.lib.spice tt
