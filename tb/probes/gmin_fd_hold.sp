gmin hold of the floating diffusion
* ----------------------------------------------------------------------------
* gmin_fd_hold.sp : FD level under ngspice gmin
* ----------------------------------------------------------------------------

* kit section, written by make probe-kit from PDK_ROOT and PDK
.include ../../build/probes/kit_tt.spice

.param vdd=1.8 vreset=1.70 rhold=1e12 isf=6u
.temp 27

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

VDD   vdd   0  {vdd}
VRST  vrst  0  {vdd}
VTX   tx    0  0
VRG   rst   0  0
VPD   pd    0  1.0
VHOLD hold  0  {vreset}

* ----------------------------------------------------------------------------
* Floating diffusion
* ----------------------------------------------------------------------------

* The photodiode is pinned at its barrier level by VPD, so only the FD floats.
XTX   fd  tx   pd   0  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 pd=1.42 as=0.12 ps=1.42
XRST  vrst rst fd   0  sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.12 pd=1.42 as=0.12 ps=1.42
RHOLD hold  fd  {rhold} noisy=0

* ----------------------------------------------------------------------------
* Source follower
* ----------------------------------------------------------------------------

XSF   vdd fd   col  0  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
ISF   col 0    {isf}

.control
let reset_level = 1.70

* ngspice default gmin
op
let rst_leak = 1e15 * @m.xrst.msky130_fd_pr__nfet_03v3_nvt[id]
echo "fd_default_v            = $&v(fd)"
echo "col_default_v           = $&v(col)"
echo "rst_leak_default_fa     = $&rst_leak"

option gmin=1e-14
op
echo "fd_gmin14_v             = $&v(fd)"

option gmin=1e-15
op
echo "fd_gmin15_v             = $&v(fd)"
echo "col_gmin15_v            = $&v(col)"

* sign-off shunt, weaker value first
option rshunt=1e16
op
echo "fd_gmin15_rshunt16_v    = $&v(fd)"

option rshunt=1e15
op
echo "fd_gmin15_rshunt15_v    = $&v(fd)"

* hot junction leakage
option temp=85
op
let leak = -1e15 * i(VHOLD)
echo "fd_hot_v                = $&v(fd)"
echo "fd_hot_leak_fa          = $&leak"

* The hold source is raised by the drop seen on the 1 TOhm resistor, twice, so the
* FD returns to the reset level while the resistor keeps the FD floating in band.
let hold_level = @VHOLD[dc] + reset_level - v(fd)
alter VHOLD dc = $&hold_level
op
let hold_level = @VHOLD[dc] + reset_level - v(fd)
alter VHOLD dc = $&hold_level
op
echo "hold_hot_trimmed_v      = $&@VHOLD[dc]"
echo "fd_hot_trimmed_v        = $&v(fd)"
.endc

.end
