* ----------------------------------------------------------------------------
* photodiode_w2000_h2000.spice : photodiode without its diode
* ----------------------------------------------------------------------------

* written by make_cases.py

.subckt photodiode_w2000_h2000 K A
Cw0 A K 5.8e-16
.ends photodiode_w2000_h2000
