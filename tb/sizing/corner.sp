sized readout column at one corner
* ----------------------------------------------------------------------------
* corner.sp : levels, small signal and noise of the sized column
* ----------------------------------------------------------------------------

* checks/sizing_deck.py writes params.spice (the sizing) and corner.spice
* (kit section, temperature and M7) into the run folder, the deck's working
* folder.
.include params.spice
.include corner.spice
.include column.spice

* The hold levels are set from the transients below.
.param fd_hold = 1.0
.param pd_hold = 0

.csparam fd_margin    = {fd_margin}
.csparam col_floor    = {col_floor}
.csparam m7_nf        = {m7_nf}
.csparam t_read       = {t_read}
.csparam t_barrier    = {t_barrier}
.csparam t_start      = {t_start}
.csparam t_reset_stop = {t_read + 5n}
.csparam hold_limit   = 1e-12

.control
let two_pi = 2 * 3.141592653589793

* ----------------------------------------------------------------------------
* Photodiode barrier
* ----------------------------------------------------------------------------

* The barrier is the level that the fixture's photodiode reaches from 0 V at
* the end of a 300 ns transfer, with TX at VTXH and the FD at VRST.
tran 0.5n $&t_barrier
meas tran barrier_level find v(pdb) at=$&t_barrier
set barrier_text = "$&barrier_level"
echo "pd_barrier_v     = $barrier_text"

* The swing ends at the barrier with its margin, or where the column falls
* to col_floor, M6's saturation with margin, if that comes first.
alter VPDHOLD dc = $barrier_text
dc VHOLD 0.3 1.7 0.002
meas dc fd_floor when v(col)=$&col_floor
echo "fd_floor_v       = $&fd_floor"
let fd_full = $barrier_text + fd_margin
if fd_floor > fd_full
  let fd_full = fd_floor
end
set full_text = "$&fd_full"

* ----------------------------------------------------------------------------
* Reset from the full-signal level
* ----------------------------------------------------------------------------

* The FD is read when SHR would sample, 100 ns after RST falls, so the RST
* feedthrough and a soft reset are both in the level.
alter VPRESET dc = $full_text
alter VHOLD dc = $full_text
alter VPDHOLD dc = $barrier_text
tran 0.2n $&t_reset_stop
meas tran reset_level find v(fd) at=$&t_read
meas tran start_level find v(fd) at=$&t_start
let hold_current = vecmax(abs(i(VHOLD)))
set reset_text = "$&reset_level"
echo "fd_reset_v       = $reset_text"
echo "fd_start_v       = $&start_level"
echo "hold_current_a   = $&hold_current"
if hold_current > hold_limit
  echo "error: hold branch carried $&hold_current A during the reset transient, above 1 pA"
end

* ----------------------------------------------------------------------------
* Dark operating point
* ----------------------------------------------------------------------------

alter VHOLD dc = $reset_text
op

* VDD feeds IBIAS, so the supply current counts the mirror's reference. Cgs
* is the intrinsic part, which BSIM4 reports as -cgs, plus the overlap cgso.
let idd = -(i(VDD) + i(VRST))
let sf_cgs = @m.xsf.msky130_fd_pr__nfet_01v8_lvt[cgso] - @m.xsf.msky130_fd_pr__nfet_01v8_lvt[cgs]
echo "fd_dark_v        = $&v(fd)"
echo "col_dark_v       = $&v(col)"
echo "source_dark_v    = $&v(source)"
echo "idd_a            = $&idd"
echo "m6_id_a          = $&@m.xm6.msky130_fd_pr__nfet_01v8[id]"
echo "sf_id_a          = $&@m.xsf.msky130_fd_pr__nfet_01v8_lvt[id]"
echo "sf_gm_s          = $&@m.xsf.msky130_fd_pr__nfet_01v8_lvt[gm]"
echo "sf_gmb_s         = $&@m.xsf.msky130_fd_pr__nfet_01v8_lvt[gmbs]"
echo "sf_gds_s         = $&@m.xsf.msky130_fd_pr__nfet_01v8_lvt[gds]"
echo "sf_cgs_f         = $&sf_cgs"
echo "sf_cgso_f        = $&@m.xsf.msky130_fd_pr__nfet_01v8_lvt[cgso]"

if m7_nf > 0
  let m7_cgs = @m.xm7.msky130_fd_pr__nfet_01v8_lvt[cgso] - @m.xm7.msky130_fd_pr__nfet_01v8_lvt[cgs]
  echo "m7_id_a          = $&@m.xm7.msky130_fd_pr__nfet_01v8_lvt[id]"
  echo "m7_gm_s          = $&@m.xm7.msky130_fd_pr__nfet_01v8_lvt[gm]"
  echo "m7_gmb_s         = $&@m.xm7.msky130_fd_pr__nfet_01v8_lvt[gmbs]"
  echo "m7_cgs_f         = $&m7_cgs"
else
  echo "m7_id_a          = 0"
  echo "m7_gm_s          = 0"
  echo "m7_gmb_s         = 0"
  echo "m7_cgs_f         = 0"
end

* ----------------------------------------------------------------------------
* Small signal at the dark level
* ----------------------------------------------------------------------------

* With 1 A injected into the floating FD, 1/v(fd) is the FD admittance. The
* charge response is v(col) per injected charge, v(col) times 2 pi f.
ac dec 40 100k 1g
let f = real(frequency)
let gain = mag(v(col) / v(fd))
let charge = mag(v(col)) * two_pi * f
let cfd = imag(1 / v(fd)) / (two_pi * f)
let gain_low = gain[0]
let cfd_low = cfd[0]
let gain_edge = gain_low / sqrt(2)
let charge_edge = charge[0] / sqrt(2)
meas ac bw_gate when gain = gain_edge fall = 1
meas ac bw_charge when charge = charge_edge fall = 1
echo "a_dark           = $&gain_low"
echo "cfd_dark_f       = $&cfd_low"
echo "bw_hz            = $&bw_gate"
echo "bw_charge_hz     = $&bw_charge"

* ----------------------------------------------------------------------------
* Noise at the dark level
* ----------------------------------------------------------------------------

* The integrated noise is the current plot after the analysis. The summary
* argument (1) makes ngspice keep each device's share beside the total.
noise v(col) IINJ dec 40 1k 100meg 1
let out_uvrms = 1e6 * onoise_total
let noise_sf = 1e6 * onoise_total.m.xsf.msky130_fd_pr__nfet_01v8_lvt
let noise_rs = 1e6 * onoise_total.m.xrs.msky130_fd_pr__nfet_01v8_lvt
let noise_m6 = 1e6 * onoise_total.m.xm6.msky130_fd_pr__nfet_01v8
let noise_ref = 1e6 * onoise_total.m.xref.msky130_fd_pr__nfet_01v8
let noise_tx = 1e6 * onoise_total.m.xtx.msky130_fd_pr__nfet_01v8
let noise_rst = 1e6 * onoise_total.m.xrst.msky130_fd_pr__nfet_03v3_nvt
echo "out_uvrms        = $&out_uvrms"
echo "noise_sf_uvrms   = $&noise_sf"
echo "noise_rs_uvrms   = $&noise_rs"
echo "noise_m6_uvrms   = $&noise_m6"
echo "noise_ref_uvrms  = $&noise_ref"
echo "noise_tx_uvrms   = $&noise_tx"
echo "noise_rst_uvrms  = $&noise_rst"
if m7_nf > 0
  let noise_m7 = 1e6 * onoise_total.m.xm7.msky130_fd_pr__nfet_01v8_lvt
  echo "noise_m7_uvrms   = $&noise_m7"
else
  echo "noise_m7_uvrms   = 0"
end

* The same with the photodiode at 0 V, a full pixel read at its reset level.
alter VPDHOLD dc = 0
noise v(col) IINJ dec 40 1k 100meg 1
let out_full_pd = 1e6 * onoise_total
let noise_tx = 1e6 * onoise_total.m.xtx.msky130_fd_pr__nfet_01v8
echo "out_full_pd_uvrms = $&out_full_pd"
echo "noise_tx_full_pd_uvrms = $&noise_tx"
alter VPDHOLD dc = $barrier_text

* ----------------------------------------------------------------------------
* Full-signal level
* ----------------------------------------------------------------------------

alter VHOLD dc = $full_text
op
echo "fd_full_v        = $&v(fd)"
echo "col_full_v       = $&v(col)"
echo "m6_vds_full_v    = $&@m.xm6.msky130_fd_pr__nfet_01v8[vds]"
echo "m6_vdsat_full_v  = $&@m.xm6.msky130_fd_pr__nfet_01v8[vdsat]"

ac dec 40 100k 1g
let f = real(frequency)
let gain = mag(v(col) / v(fd))
let cfd = imag(1 / v(fd)) / (two_pi * f)
let gain_low = gain[0]
let cfd_low = cfd[0]
echo "a_full           = $&gain_low"
echo "cfd_full_f       = $&cfd_low"
.endc

.end
