res_high_po resistance at tt_27
* ----------------------------------------------------------------------------
* resistor.sp : P to N resistance of a res_high_po resistor
* ----------------------------------------------------------------------------

* kit section, written by make probe-kit from PDK_ROOT and PDK
.include ../../build/probes/kit_tt.spice

* The subcircuit passive wraps the cell under test. checks/passives.py
* writes it for each cell and view before each run.
.include ../../build/passives/cell.spice

.temp 27
.option gmin=1e-15

* ----------------------------------------------------------------------------
* Drive
* ----------------------------------------------------------------------------

VP     p     0     0.1
VN     n     0     0
VB     b     0     0

* ----------------------------------------------------------------------------
* Resistor
* ----------------------------------------------------------------------------

XDUT   p     n     b     passive

.control
set table = ../../build/passives/run.txt
echo "# point  vp_v  in_a" > $table

* current leaving N through its source
op
let in = i(VN)
echo "dc $&v(p) $&in" >> $table
.endc

.end
