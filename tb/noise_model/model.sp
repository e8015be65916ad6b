{{title}}
* ----------------------------------------------------------------------------
* model.sp : operating point and .noise for the analytic noise model
* ----------------------------------------------------------------------------

* ferry model fills in the names in double braces and runs the deck in a
* folder of its own. The column is held as in the noise bench: row 0
* selected, RST off, the FD floating at its dark level, CS closed.

.lib {{library}} {{section}}
.temp {{temperature}}
.option gmin=1e-15

.param vdd   = {{vdd}}
.param cload = {{cload}}

* ----------------------------------------------------------------------------
* The column as ferry build writes it
* ----------------------------------------------------------------------------

{{cells}}

Xdut vdd vrst 0 ibias col vr vs shr shrb shs shsb
+    tx0 rst0 rs0 tx1 rst1 rs1 tx2 rst2 rs2 tx3 rst3 rs3 {{variant}}

* ----------------------------------------------------------------------------
* The noise bench's supplies, holds and dark level
* ----------------------------------------------------------------------------

{{bench}}

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

* The noise analysis solves the operating point first, and the device
* parameters are read from that point. Its last argument asks for each
* device's contribution. ngspice leaves the integrated noise as the current
* plot and the spectrum, in V/rtHz, as the one before it. Densities are at
* the column, on the grid of 20 points a decade from 1 kHz, which holds
* 100 kHz and 1 MHz.
.control
set figures = figures.txt
echo "# {{variant}} at {{corner}}: operating point and .noise" > $figures
alter VHOLD dc = $reset_text
noise v(col) IINJ dec 20 1k 100meg 1
let noise_total = onoise_total
echo "noise_total = $&noise_total" >> $figures
{{contributions}}
setplot previous
let density = onoise_spectrum
{{densities}}
{{operating}}
echo "end" >> $figures
.endc
.end
