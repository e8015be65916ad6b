lvt finger at VGS 0.9 V, VDS 1.1 V, VSB 0 V, tt_27
* ----------------------------------------------------------------------------
* point.sp : one lvt finger at one bias, by plain analyses
* ----------------------------------------------------------------------------

* kit section, written beside this deck by the test
.include kit.spice
.temp 27

VG   g  0  dc 0.9  ac 1
VD   d  0  dc 1.1
VS   s  0  dc 0
HN   n  0  VD  1

XM1  d  g  s  0  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set table = point.txt
echo "# name value" > $table

* drain current noise through the CCVS on VD, first so that its plot is
* noise1
noise v(n) VG lin 2 1k 1meg
setplot noise1
let sid_1k = onoise_spectrum[0]^2
let sid_1m = onoise_spectrum[1]^2
echo "sid_1k $&sid_1k" >> $table
echo "sid_1m $&sid_1m" >> $table

* drain current at the terminal, and at 5 mV either side of the gate bias
op
let id = -i(VD)
echo "id $&id" >> $table
alter VG dc = 0.905
op
let id = -i(VD)
echo "id_high $&id" >> $table
alter VG dc = 0.895
op
let id = -i(VD)
echo "id_low $&id" >> $table
alter VG dc = 0.9

* gate capacitance from the gate current at 100 kHz
ac lin 1 100k 100k
let cgg = -imag(i(VG)) / (2 * pi * 100e3)
echo "cgg $&cgg" >> $table

echo "end" >> $table
.endc

.end
