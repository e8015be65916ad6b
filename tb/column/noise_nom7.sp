noise bench of the column without M7
* ----------------------------------------------------------------------------
* noise_nom7.sp : integrated output noise without M7
* ----------------------------------------------------------------------------

* Long form: signoff sim signoff/readout.toml noise_nom7 --at long=1
.include $ROOT/build/spice/readout_levels.spice

Xdut vdd vrst 0 ibias col vr vs shr shrb shs shsb
+    tx0 rst0 rs0 tx1 rst1 rs1 tx2 rst2 rs2 tx3 rst3 rs3 column_nom7

.include $ROOT/tb/column/supplies.spice
.include $ROOT/tb/column/hold.spice
.include $ROOT/tb/column/held.spice
.include $ROOT/tb/column/noise_control.spice
.end
