* ----------------------------------------------------------------------------
* read_sequence.spice : read sequence and photocurrent of row 0
* ----------------------------------------------------------------------------

* Included by the transfer and cds benches after hold.spice.

.param long       = 0
.param frames     = {long > 0 ? 40 : 16}
.param electrons_step = {long > 0 ? 1000 : 2500}

* ----------------------------------------------------------------------------
* Sub-frame timing
* ----------------------------------------------------------------------------

* Each step starts at the named time and has edges of t_edge: photodiode
* reset (RST and TX), exposure window, select, reset, sample reset level,
* transfer and sample signal level.
.param t_edge     = 1n
.param t_gap      = 20n
.param t_exp      = 1u
.param t_select   = 100n
.param t_transfer = 300n
.param s_pdr      = 10n
.param s_exp      = {s_pdr + 2 * t_edge + t_pdr + t_gap}
.param s_sel      = {s_exp + 2 * t_edge + t_exp + t_gap}
.param s_rst      = {s_sel + t_edge + t_select}
.param s_shr      = {s_rst + 2 * t_edge + t_reset}
.param s_tx       = {s_shr + 2 * t_edge + t_shr}
.param s_shs      = {s_tx + 2 * t_edge + t_transfer}
.param s_end      = {s_shs + 2 * t_edge + t_shs}
.param t_sub      = {s_end + t_edge + t_gap}
.param t_stop     = {(2 * frames + 1) * t_sub}

* photocurrent of one step: the window's area is t_exp + t_edge
.param q_e        = 1.602176634e-19
.param i_step     = {electrons_step * q_e / (t_exp + t_edge)}

.csparam frames         = {frames}
.csparam electrons_step = {electrons_step}
.csparam t_sub          = {t_sub}
.csparam t_stop         = {t_stop}
.csparam t_cds          = {s_end + t_gap / 2}
.csparam t_reset_level  = {s_shr + t_edge + t_shr}
.csparam t_settled      = {s_shs + t_edge + t_shs}
.csparam t_barrier      = {s_shs}
.csparam hold_limit     = 1e-12

* ----------------------------------------------------------------------------
* Row 0, the CDS clocks and the exposure window
* ----------------------------------------------------------------------------

* Each waveform repeats every sub-frame. The dc values are those of the
* held read, for the .noise after the transient: row 0 selected, RST and TX
* off, the CS switch closed.
VRS0     rs0    0   dc {vdd} pwl(0 0 {s_sel} 0 {s_sel + t_edge} {vdd} {s_end} {vdd} {s_end + t_edge} 0 {t_sub} 0) r=0
VRG0     rst0   0   dc 0 pwl(0 0 {s_pdr} 0 {s_pdr + t_edge} {vdd} {s_pdr + t_edge + t_pdr} {vdd} {s_pdr + 2 * t_edge + t_pdr} 0
+                      {s_rst} 0 {s_rst + t_edge} {vdd} {s_rst + t_edge + t_reset} {vdd} {s_rst + 2 * t_edge + t_reset} 0
+                      {t_sub} 0) r=0
VTX0     tx0    0   dc 0 pwl(0 0 {s_pdr} 0 {s_pdr + t_edge} {vtxh} {s_pdr + t_edge + t_pdr} {vtxh} {s_pdr + 2 * t_edge + t_pdr} 0
+                      {s_tx} 0 {s_tx + t_edge} {vtxh} {s_tx + t_edge + t_transfer} {vtxh} {s_tx + 2 * t_edge + t_transfer} 0
+                      {t_sub} 0) r=0
VSHR     shr    0   dc 0 pwl(0 0 {s_shr} 0 {s_shr + t_edge} {vdd} {s_shr + t_edge + t_shr} {vdd} {s_shr + 2 * t_edge + t_shr} 0
+                      {t_sub} 0) r=0
VSHRB    shrb   0   dc {vdd} pwl(0 {vdd} {s_shr} {vdd} {s_shr + t_edge} 0 {s_shr + t_edge + t_shr} 0 {s_shr + 2 * t_edge + t_shr} {vdd}
+                      {t_sub} {vdd}) r=0
VSHS     shs    0   dc {vdd} pwl(0 0 {s_shs} 0 {s_shs + t_edge} {vdd} {s_shs + t_edge + t_shs} {vdd} {s_shs + 2 * t_edge + t_shs} 0
+                      {t_sub} 0) r=0
VSHSB    shsb   0   dc 0 pwl(0 {vdd} {s_shs} {vdd} {s_shs + t_edge} 0 {s_shs + t_edge + t_shs} 0 {s_shs + 2 * t_edge + t_shs} {vdd}
+                      {t_sub} {vdd}) r=0
VEXPO    expo   0   dc 0 pwl(0 0 {s_exp} 0 {s_exp + t_edge} 1 {s_exp + t_edge + t_exp} 1 {s_exp + 2 * t_edge + t_exp} 0
+                      {t_sub} 0) r=0

* Both holds are open in the transient and closed in op and noise.
VHOLDON  hold_on     0   dc 1 pwl(0 0 1 0)
VPDON    pd_hold_on  0   dc 1 pwl(0 0 1 0)

* ----------------------------------------------------------------------------
* Photocurrent
* ----------------------------------------------------------------------------

* Sub-frame 0 is a dark read that brings the photodiode from its operating
* point to its read cycle. After it, sub-frame j is lit when j is even,
* with j / 2 steps of current, and each follows the dark read j - 1. The
* count changes only between windows, where v(expo) is 0.
*
* The current fades out as the photodiode falls from pd_stop + pd_soft to
* pd_stop, so the photodiode is full there. The kit's diode_pw2nd_05v5
* stops every transient near 0.1 V of forward bias, where its sidewall
* capacitance (php 0.2 V) passes fc * php, and the real diode would hold
* charge down to about -0.35 V: the full well here is the smaller one.
.param pd_stop    = -0.09
.param pd_soft    = 0.02
.func sub_frame(t) {floor(t / t_sub)}
.func lit_steps(t) {sub_frame(t) / 2 * (1 - (sub_frame(t) - 2 * floor(sub_frame(t) / 2)))}
.func pd_room(v)   {min(max((v - pd_stop) / pd_soft, 0), 1)}
BPHOTO   xdut.xp0.pd  0  i = {i_step} * lit_steps(time) * v(expo) * pd_room(v(xdut.xp0.pd))
