unit-cap array capacitance at tt_27
* ----------------------------------------------------------------------------
* mim.sp : TOP to BOT capacitance of a unit-cap array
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

* BOT has a source of its own, so that its current carries the TOP to BOT
* capacitance only, and not the wiring from TOP to the substrate.
VTOP   top   0     dc 0  ac 1
VBOT   bot   0     0

* ----------------------------------------------------------------------------
* Array
* ----------------------------------------------------------------------------

XDUT   top   bot   passive

.control
set table = ../../build/passives/run.txt
echo "# point  f_hz  ibot_re_a  ibot_im_a" > $table

* one frequency, 1 V on TOP
ac lin 1 1meg 1meg
let f = real(frequency)
let ire = real(i(VBOT))
let iim = imag(i(VBOT))
echo "ac $&f $&ire $&iim" >> $table
.endc

.end
