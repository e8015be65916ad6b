transfer bench of the readout column
* ----------------------------------------------------------------------------
* transfer.sp : read sequence over frames of stepped exposure
* ----------------------------------------------------------------------------

* Row 0 is read as the architecture's section 1.4 gives it, with the windows
* of the sizing. After a first dark read, sub-frames alternate dark and lit:
* each lit frame k (k = 1 to frames) follows a dark read, so CS starts at
* the dark level, and each collects k * electrons_step photo-electrons from
* an ideal photocurrent across the photodiode during the exposure window. The deck writes every
* sub-frame's samples to transfer_frames.txt, and tb/column/transfer_post.py
* reads them and prints cg_uv_per_e, swing_v, nonlin_pct, dr_db and
* settle_mv. After the transient, the FD and the photodiode are held at the
* levels of the second dark read for the .noise behind dr_db.
* Long form: signoff sim signoff/readout.toml transfer --at long=1
.include $ROOT/build/spice/readout_levels.spice

Xdut vdd vrst 0 ibias col vr vs shr shrb shs shsb
+    tx0 rst0 rs0 tx1 rst1 rs1 tx2 rst2 rs2 tx3 rst3 rs3 column

.include $ROOT/tb/column/supplies.spice
.include $ROOT/tb/column/hold.spice
.include $ROOT/tb/column/read_sequence.spice
.include $ROOT/tb/column/transfer_control.spice
.end
