photodiode junction capacitance at tt_27
* ----------------------------------------------------------------------------
* photodiode.sp : K to A capacitance of a photodiode at 1 V reverse
* ----------------------------------------------------------------------------

* kit section, written by make probe-kit from PDK_ROOT and PDK
.include ../../build/probes/kit_tt.spice

* The subcircuit passive wraps the cell under test, or its wiring alone.
* checks/passives.py writes it for each run.
.include ../../build/passives/cell.spice

.temp 27
.option gmin=1e-15

* ----------------------------------------------------------------------------
* Drive
* ----------------------------------------------------------------------------

VK     k     0     dc 1  ac 1
VA     a     0     0

* ----------------------------------------------------------------------------
* Photodiode
* ----------------------------------------------------------------------------

XDUT   k     a     passive

.control
set table = ../../build/passives/run.txt
echo "# bias  vk_v  va_v" > $table
echo "# ac  f_hz  ia_re_a  ia_im_a" >> $table

* bias
op
echo "bias $&v(k) $&v(a)" >> $table

* one frequency, 1 V on K
ac lin 1 1meg 1meg
let f = real(frequency)
let ire = real(i(VA))
let iim = imag(i(VA))
echo "ac $&f $&ire $&iim" >> $table
.endc

.end
