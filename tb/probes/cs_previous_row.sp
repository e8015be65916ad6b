signal window settling with the previous row on CS
* ----------------------------------------------------------------------------
* cs_previous_row.sp : column slew with CS history
* ----------------------------------------------------------------------------

* kit section, written by make probe-kit from PDK_ROOT and PDK
.include ../../build/probes/kit_tt.spice

.param vdd=1.8 vreset=1.70 vsignal=0.95 ibias=0.5u cload=4p csample=1p
.param tstep=100n ttransfer=300n
.temp 27

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------

VDD    vdd   0  {vdd}
IBIAS  vdd   bias  {ibias}
VFD    fd    0  dc {vreset} pwl(0 {vreset} {tstep} {vreset} {tstep+1n} {vsignal})
VSHS   shs   0  pwl(0 0 {tstep+ttransfer} 0 {tstep+ttransfer+1n} {vdd})
VPRE   pre   0  dc 0.85
VPC    pc    0  pwl(0 {vdd} 50n {vdd} 51n 0)

* ----------------------------------------------------------------------------
* Source follower and diode load
* ----------------------------------------------------------------------------

XSF    vdd  fd   col  0  sky130_fd_pr__nfet_01v8_lvt w=1   l=0.5
XM7    col  col  0    0  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2
CLOAD  col  0    {cload}

* ----------------------------------------------------------------------------
* Bias mirror, 1:3
* ----------------------------------------------------------------------------

* CBIAS stands in for the mirror's gate filter, so that the column edge
* cannot kick the M6 gate.
XMREF  bias bias 0    0  sky130_fd_pr__nfet_01v8     w=1   l=2
XM6A   col  bias 0    0  sky130_fd_pr__nfet_01v8     w=1   l=2
XM6B   col  bias 0    0  sky130_fd_pr__nfet_01v8     w=1   l=2
XM6C   col  bias 0    0  sky130_fd_pr__nfet_01v8     w=1   l=2
CBIAS  bias 0    2p

* ----------------------------------------------------------------------------
* Signal sample
* ----------------------------------------------------------------------------

* SPRE leaves the previous row's level on CS and opens before the FD step.
SSHS   col  cs   shs  0  switch_ideal
SPRE   pre  cs   pc   0  switch_ideal
CS     cs   0    {csample}
.model switch_ideal sw vt=0.9 vh=0.1 ron=100 roff=1e13

.control
* dark and full-signal column levels
dc VFD 1.70 0.95 -0.75
let dark = v(col)[0]
let final = v(col)[1]
let near = final + 0.035
set dark_text = "$&dark"
set final_text = "$&final"
set near_text = "$&near"
echo "col_dark_v            = $dark_text"
echo "col_final_v           = $final_text"

* CS starts at the dark level, then 35 mV above the final level
foreach start $dark_text $near_text
  alter VPRE dc = $start
  tran 1n 2.7u 0 1n

  foreach window 0.8 1.5 2.5
    let t_end = 100n + $window * 1u
    let t_before = t_end - 50n
    meas tran cs_end find v(cs) at=$&t_end
    meas tran cs_before find v(cs) at=$&t_before
    let residue = 1e3 * (cs_end - $final_text)
    let last_50ns = 1e3 * (cs_before - cs_end)
    echo "cs_start_v $start window_us $window residue_mv $&residue last_50ns_mv $&last_50ns"
  end
end
.endc

.end
