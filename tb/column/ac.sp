ac bench of the readout column
* ----------------------------------------------------------------------------
* ac.sp : bandwidth, gain and supply current of the column
* ----------------------------------------------------------------------------

* Long form: signoff sim signoff/readout.toml ac --at long=1
.include $ROOT/build/spice/readout_levels.spice

Xdut vdd vrst 0 ibias col vr vs shr shrb shs shsb
+    tx0 rst0 rs0 tx1 rst1 rs1 tx2 rst2 rs2 tx3 rst3 rs3 column

.include $ROOT/tb/column/supplies.spice
.include $ROOT/tb/column/hold.spice
.include $ROOT/tb/column/held.spice
.include $ROOT/tb/column/ac_control.spice
.end
