* ----------------------------------------------------------------------------
* held.spice : row 0 selected with its FD held at the dark level
* ----------------------------------------------------------------------------

* The ac and noise benches include this file. Row 0 is selected with RST
* off and the CS switch closed. Its control block finds the levels that the
* benches hold the FD at and leaves them in text variables:
*   barrier_text  the photodiode barrier under VTXH
*   full_text     the full-signal FD, the barrier plus fd_margin, or the FD
*                 that takes the column to col_floor if that is higher
*   reset_text    the FD when SHR would sample, after a reset from full_text
* It stops the run when the hold branch carries more than 1 pA during the
* reset transient.

.param t_start    = 10n
.param t_edge     = 1n
.param t_transfer = 300n
.param t_read     = {t_start + 2 * t_edge + t_reset + t_shr}
.param t_barrier  = {t_start + t_edge + t_transfer}

.csparam fd_margin    = {fd_margin}
.csparam col_floor    = {col_floor}
.csparam t_read       = {t_read}
.csparam t_barrier    = {t_barrier}
.csparam t_start      = {t_start}
.csparam t_reset_stop = {t_read + 5n}
.csparam hold_limit   = 1e-12

* ----------------------------------------------------------------------------
* Row 0 and the CDS clocks
* ----------------------------------------------------------------------------

* A source with a dc value and a waveform takes the dc value in op, dc, ac
* and noise, and the waveform in tran: RST is off outside the transients.
VRS0     rs0      0   {vdd}
VTX0     tx0      0   0
VRG0     rst0     0   dc 0 pwl(0 0 {t_start} 0 {t_start + t_edge} {vdd}
+                                {t_start + t_edge + t_reset} {vdd} {t_start + 2 * t_edge + t_reset} 0)
VSHR     shr      0   0
VSHRB    shrb     0   {vdd}
VSHS     shs      0   {vdd}
VSHSB    shsb     0   0

* The FD hold is open in every transient; the photodiode hold is closed
* throughout.
VHOLDON  hold_on     0   dc 1 pwl(0 0 1 0)
VPDON    pd_hold_on  0   dc 1

* ----------------------------------------------------------------------------
* Preset
* ----------------------------------------------------------------------------

* The preset sets the FD at the start of a transient and lets go before RST
* rises. It is a behavioural source, so it leaves no conductance and no
* noise on the FD once it is off.
VPRESET   preset      0   dc 1.0
VPRESETON preset_on   0   dc 0 pwl(0 1 {t_start / 2} 1 {t_start / 2 + t_edge} 0)
BPRESET   xdut.xp0.fd preset  i = {1m} * v(preset_on) * (v(xdut.xp0.fd) - v(preset))

* ----------------------------------------------------------------------------
* Barrier fixture
* ----------------------------------------------------------------------------

* A pixel of its own with its FD held at VRST, the highest level the FD
* takes, where the TX barrier is highest. The photodiode starts at 0 V, full
* of charge, and TX opens for one transfer.
XFIX     vdd  vrst  txb  0  0  colb  0  pixel
VFDB     xfix.fd  0   {vrst}
RCOLB    colb     0   1meg
VTXB     txb      0   dc 0 pwl(0 0 {t_start} 0 {t_start + t_edge} {vtxh}
+                             {t_barrier} {vtxh} {t_barrier + t_edge} 0)
.ic v(xfix.pd) = 0

.control

* ----------------------------------------------------------------------------
* Photodiode barrier
* ----------------------------------------------------------------------------

tran 0.5n $&t_barrier
meas tran barrier_level find v(xfix.pd) at=$&t_barrier
set barrier_text = "$&barrier_level"
echo "pd_barrier_v    = $barrier_text"

* ----------------------------------------------------------------------------
* Full-signal level
* ----------------------------------------------------------------------------

alter VPDHOLD dc = $barrier_text
dc VHOLD 0.3 1.7 0.002
meas dc fd_floor when v(col)=$&col_floor
echo "fd_floor_v      = $&fd_floor"
let fd_full = $barrier_text + fd_margin
if fd_floor > fd_full
  let fd_full = fd_floor
end
set full_text = "$&fd_full"
echo "fd_full_v       = $full_text"

* ----------------------------------------------------------------------------
* Reset from the full-signal level
* ----------------------------------------------------------------------------

* The FD is read when SHR would sample, at the end of its window after RST
* falls, so the RST feedthrough and a soft reset are both in the level.
alter VPRESET dc = $full_text
alter VHOLD dc = $full_text
tran 0.2n $&t_reset_stop
meas tran reset_level find v(xdut.xp0.fd) at=$&t_read
let hold_current = vecmax(abs(i(VHOLD)))
let hold_fa = 1e15 * hold_current
set reset_text = "$&reset_level"
echo "fd_dark_v       = $reset_text"
echo "hold_current_fa = $&hold_fa"
if hold_current > hold_limit
  echo "error: the hold branch carried $&hold_current A during the reset transient, above 1 pA"
  quit 1
end
.endc
