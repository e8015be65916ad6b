* ----------------------------------------------------------------------------
* ac_control.spice : bandwidth, gain, FD capacitance and supply current
* ----------------------------------------------------------------------------

* Included by the ac benches after held.spice, whose levels it reads.
* Figures:
*   idd_ua         current of every 1.8 V source and the IBIAS reference at
*                  the dark operating point
*   gain           v(col)/v(fd) at 100 kHz, FD at its dark level
*   cfd_ff         FD capacitance, from the admittance that the injected
*                  current sees at 100 kHz
*   bw_mhz         -3 dB point of v(col)/v(fd) against its 100 kHz value
*   bw_charge_mhz  -3 dB point of the column's response to injected charge
*   bw_mid_mhz     bw_mhz with the FD midway to the full-signal level
*   bw_full_mhz    bw_mhz with the FD at the full-signal level

.param long = 0
.csparam points = {long > 0 ? 200 : 20}

.control

* ----------------------------------------------------------------------------
* Dark level
* ----------------------------------------------------------------------------

alter VHOLD dc = $reset_text
op
let idd = -(i(VDD) + i(VRST) + i(VIB) + i(VRS0) + i(VRG1) + i(VRG2) + i(VRG3) + i(VSHRB) + i(VSHS))
let idd_ua = 1e6 * idd
echo "idd_ua          = $&idd_ua"
echo "col_dark_v      = $&v(col)"

* With 1 A injected into the floating FD, 1/v(fd) is the FD's admittance,
* and v(col) times 2 pi f the column's response per injected charge.
ac dec $&points 100k 1g
let f = real(frequency)
let gain_all = mag(v(col) / v(xdut.xp0.fd))
let charge = mag(v(col)) * 2 * pi * f
let cfd = imag(1 / v(xdut.xp0.fd)) / (2 * pi * f)
let gain_low = gain_all[0]
let cfd_ff = 1e15 * cfd[0]
let gain_edge = gain_low / sqrt(2)
let charge_edge = charge[0] / sqrt(2)
meas ac bw_gate when gain_all = gain_edge fall = 1
meas ac bw_charge when charge = charge_edge fall = 1
let bw_mhz = 1e-6 * bw_gate
let bw_charge_mhz = 1e-6 * bw_charge
echo "gain            = $&gain_low"
echo "cfd_ff          = $&cfd_ff"
echo "bw_mhz          = $&bw_mhz"
echo "bw_charge_mhz   = $&bw_charge_mhz"

* ----------------------------------------------------------------------------
* Mid swing and full signal
* ----------------------------------------------------------------------------

let fd_mid = ($reset_text + $full_text) / 2
alter VHOLD dc = $&fd_mid
ac dec $&points 100k 1g
let gain_all = mag(v(col) / v(xdut.xp0.fd))
let gain_mid = gain_all[0]
let gain_edge = gain_mid / sqrt(2)
meas ac bw_mid when gain_all = gain_edge fall = 1
let bw_mid_mhz = 1e-6 * bw_mid
echo "gain_mid        = $&gain_mid"
echo "bw_mid_mhz      = $&bw_mid_mhz"

alter VHOLD dc = $full_text
ac dec $&points 100k 1g
let gain_all = mag(v(col) / v(xdut.xp0.fd))
let gain_full = gain_all[0]
let gain_edge = gain_full / sqrt(2)
meas ac bw_full when gain_all = gain_edge fall = 1
let bw_full_mhz = 1e-6 * bw_full
echo "gain_full       = $&gain_full"
echo "bw_full_mhz     = $&bw_full_mhz"
.endc
