mirror ratio at tt_27
* ----------------------------------------------------------------------------
* mirror_ratio.sp : 1:N mirror output against input current
* ----------------------------------------------------------------------------

* kit section, written by make probe-kit from PDK_ROOT and PDK
.include ../../build/probes/kit_tt.spice

* The subcircuit mirror wraps the cell under test. checks/mirror_ratio.py
* writes it for each cell and view before each run.
.include ../../build/mirror/cell.spice

.temp 27
.option gmin=1e-15

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

VDD    vdd   0     1.8
IIN    vdd   in    1u

* OUT1 follows V(IN) while EOUT has gain 1 and VHOLD 0 V, so both devices
* see the same VDS.
EOUT   out1  hold  in  0  1
VHOLD  hold  0     0

* ----------------------------------------------------------------------------
* Mirror
* ----------------------------------------------------------------------------

XDUT   in    out1  0   0  mirror

.control
set table = ../../build/mirror/table.txt
echo "# point  iin_a  iout1_a  vin_v  vout1_v" > $table

* input current sweep, VDS matched
foreach current 0.25u 0.5u 1u 2u 4u
  alter IIN dc = $current
  op
  let iin = -i(VDD)
  let iout = -i(EOUT)
  echo "sweep $&iin $&iout $&v(in) $&v(out1)" >> $table
end

* output held at fixed levels, 1 uA in
alter IIN dc = 1u
alter EOUT gain = 0
foreach level 0.3 0.6 0.9 1.2
  alter VHOLD dc = $level
  op
  let iin = -i(VDD)
  let iout = -i(EOUT)
  echo "hold $&iin $&iout $&v(in) $&v(out1)" >> $table
end
.endc

.end
