cds bench of the readout column
* ----------------------------------------------------------------------------
* cds.sp : CDS difference of one dark read
* ----------------------------------------------------------------------------

* Row 0 is read twice in the dark with the sequence of the transfer bench:
* the first read brings the photodiode from its operating point into its
* read cycle, and the second gives the figure.
*   offset_mv  v(vr) - v(vs) after the second read's signal sample
.include $ROOT/build/spice/readout_levels.spice

Xdut vdd vrst 0 ibias col vr vs shr shrb shs shsb
+    tx0 rst0 rs0 tx1 rst1 rs1 tx2 rst2 rs2 tx3 rst3 rs3 column

.include $ROOT/tb/column/supplies.spice
.include $ROOT/tb/column/hold.spice
.include $ROOT/tb/column/read_sequence.spice

.csparam t_two_reads = {2 * t_sub}

.control
tran 1n $&t_two_reads 0 10n
let at_cds = t_sub + t_cds
meas tran dark_vr find v(vr) at=$&at_cds
meas tran dark_vs find v(vs) at=$&at_cds
let offset_mv = 1e3 * (dark_vr - dark_vs)
echo "offset_mv       = $&offset_mv"
.endc
.end
