column supply current under device mismatch
* ----------------------------------------------------------------------------
* column_current_mismatch.sp : SF, M6, M7 current over mismatch
* ----------------------------------------------------------------------------

* kit section, written by make probe-kit from PDK_ROOT and PDK
.include ../../build/probes/kit_tt_mm.spice

.param vdd=1.8 vreset=1.70 ibias=0.5u
.temp 27

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

VDD    vdd   0  {vdd}
VFD    fd    0  {vreset}
IBIAS  vdd   bias  {ibias}

* ----------------------------------------------------------------------------
* Source follower and diode load
* ----------------------------------------------------------------------------

XSF    vdd  fd   col  0  sky130_fd_pr__nfet_01v8_lvt w=1   l=0.5
XM7    col  col  0    0  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2

* ----------------------------------------------------------------------------
* Bias mirror, 1:3
* ----------------------------------------------------------------------------

XMREF  bias bias 0    0  sky130_fd_pr__nfet_01v8     w=1   l=2
XM6A   col  bias 0    0  sky130_fd_pr__nfet_01v8     w=1   l=2
XM6B   col  bias 0    0  sky130_fd_pr__nfet_01v8     w=1   l=2
XM6C   col  bias 0    0  sky130_fd_pr__nfet_01v8     w=1   l=2

.control
let samples = 100

* The kit draws its mismatch when the netlist is read, so mc_source reads
* it again for the nominal point and for every sample.

* nominal
alterparam mismatch_factor=0
mc_source
op
let idd = -1e6 * i(VDD)
let m6 = 1e6 * (@m.xm6a.msky130_fd_pr__nfet_01v8[id] + @m.xm6b.msky130_fd_pr__nfet_01v8[id] + @m.xm6c.msky130_fd_pr__nfet_01v8[id])
let m7 = 1e6 * @m.xm7.msky130_fd_pr__nfet_01v8_lvt[id]
echo "nominal_idd_ua        = $&idd"
echo "nominal_m6_ua         = $&m6"
echo "nominal_m7_ua         = $&m7"
echo "nominal_col_v         = $&v(col)"
echo "nominal_m6_vdsat_v    = $&@m.xm6a.msky130_fd_pr__nfet_01v8[vdsat]"

* Monte Carlo results plot
setplot new
set results = $curplot
let idd = vector(samples)
let col = vector(samples)
let sample = 0

* One seed for each sample, so any sample can be run again on its own.
alterparam mismatch_factor=1
dowhile sample < samples
  let seed = sample + 1
  setseed $&seed
  mc_source
  op
  let idd_now = -1e6 * i(VDD)
  let col_now = v(col)
  set idd_text = "$&idd_now"
  set col_text = "$&col_now"
  setplot $results
  let idd[sample] = $idd_text
  let col[sample] = $col_text
  echo "sample $&seed idd_ua $idd_text col_v $col_text"
  let sample = sample + 1
end

* statistics
let idd_mean = mean(idd)
let idd_sigma = sqrt(mean((idd - idd_mean)^2) * samples / (samples - 1))
let idd_max = vecmax(idd)
let col_mean = mean(col)
let col_sigma = 1e3 * sqrt(mean((col - col_mean)^2) * samples / (samples - 1))
echo "mc_samples            = $&samples"
echo "mc_idd_mean_ua        = $&idd_mean"
echo "mc_idd_sigma_ua       = $&idd_sigma"
echo "mc_idd_max_ua         = $&idd_max"
echo "mc_col_mean_v         = $&col_mean"
echo "mc_col_sigma_mv       = $&col_sigma"
.endc

.end
