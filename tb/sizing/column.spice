* ----------------------------------------------------------------------------
* column.spice : one pixel on the column load, sized by parameters
* ----------------------------------------------------------------------------

* Every device is drawn in fingers of fw um with strips 0.29 um wide, so the
* junctions follow the finger count exactly as the crate writes them. The
* drain strips, the odd ones, are never more than the source strips, and TX
* and RST have their drains on the FD.
.func drain_area(n, fw)        {0.29 * fw * floor((n + 1) / 2)}
.func source_area(n, fw)       {0.29 * fw * (n + 1 - floor((n + 1) / 2))}
.func drain_perimeter(n, fw)   {2 * (0.29 + fw) * floor((n + 1) / 2)}
.func source_perimeter(n, fw)  {2 * (0.29 + fw) * (n + 1 - floor((n + 1) / 2))}

* read sequence
.param t_start    = 10n
.param t_edge     = 1n
.param t_shr      = 100n
.param t_transfer = 300n
.param t_read     = {t_start + 2 * t_edge + t_reset + t_shr}
.param t_barrier  = {t_start + t_edge + t_transfer}

* ----------------------------------------------------------------------------
* Supplies and row lines
* ----------------------------------------------------------------------------

* A source with a dc value and a waveform takes the dc value in op, ac and
* noise, and the waveform in tran, so RST is low outside the transients.
VDD      vdd        0   {vdd}
VRST     vrst       0   {vrst}
VRS      rs         0   {vdd}
VTX      tx         0   0
VRG      rst        0   dc 0 pwl(0 0 {t_start} 0 {t_start + t_edge} {vdd}
+                                {t_start + t_edge + t_reset} {vdd} {t_start + 2 * t_edge + t_reset} 0)
IBIAS    vdd        bias  {ibias}

* ----------------------------------------------------------------------------
* Pixel
* ----------------------------------------------------------------------------

XPD      0    pd    sky130_fd_pr__diode_pw2nd_05v5 area={pd_w * pd_h} perim={2 * (pd_w + pd_h)}
XTX      fd   tx    pd      0  sky130_fd_pr__nfet_01v8     w={tx_nf * tx_fw} l={tx_l} nf={tx_nf}
+        ad={drain_area(tx_nf, tx_fw)} as={source_area(tx_nf, tx_fw)} pd={drain_perimeter(tx_nf, tx_fw)} ps={source_perimeter(tx_nf, tx_fw)}
XRST     fd   rst   vrst    0  sky130_fd_pr__nfet_03v3_nvt w={rst_nf * rst_fw} l={rst_l} nf={rst_nf}
+        ad={drain_area(rst_nf, rst_fw)} as={source_area(rst_nf, rst_fw)} pd={drain_perimeter(rst_nf, rst_fw)} ps={source_perimeter(rst_nf, rst_fw)}
XSF      vdd  fd    source  0  sky130_fd_pr__nfet_01v8_lvt w={sf_nf * sf_fw} l={sf_l} nf={sf_nf}
+        ad={drain_area(sf_nf, sf_fw)} as={source_area(sf_nf, sf_fw)} pd={drain_perimeter(sf_nf, sf_fw)} ps={source_perimeter(sf_nf, sf_fw)}
XRS      source rs  col     0  sky130_fd_pr__nfet_01v8_lvt w={rs_nf * rs_fw} l={rs_l} nf={rs_nf}
+        ad={drain_area(rs_nf, rs_fw)} as={source_area(rs_nf, rs_fw)} pd={drain_perimeter(rs_nf, rs_fw)} ps={source_perimeter(rs_nf, rs_fw)}
CFD      fd   0     {cfd_add}

* ----------------------------------------------------------------------------
* Column load
* ----------------------------------------------------------------------------

* M7 is in its own file, which the driver includes only when m7_nf > 0.
XREF     bias bias  0       0  sky130_fd_pr__nfet_01v8     w={ref_nf * ref_fw} l={m6_l} nf={ref_nf}
+        ad={drain_area(ref_nf, ref_fw)} as={source_area(ref_nf, ref_fw)} pd={drain_perimeter(ref_nf, ref_fw)} ps={source_perimeter(ref_nf, ref_fw)}
XRF      bias gate6 0          sky130_fd_pr__res_high_po_0p35 l={filt_l}
XCF      gate6 0               sky130_fd_pr__cap_mim_m3_1 w={filt_c} l={filt_c}
XM6      col  gate6 0       0  sky130_fd_pr__nfet_01v8     w={m6_nf * m6_fw} l={m6_l} nf={m6_nf}
+        ad={drain_area(m6_nf, m6_fw)} as={source_area(m6_nf, m6_fw)} pd={drain_perimeter(m6_nf, m6_fw)} ps={source_perimeter(m6_nf, m6_fw)}

* CS with its switch closed
CLOAD    col  0     {cload}
CS       col  0     {cs}

* ----------------------------------------------------------------------------
* FD and photodiode holds, preset and injection
* ----------------------------------------------------------------------------

* The hold switch is open in every transient and closed in op, ac and noise.
* The inductor is a DC short and an open circuit in band, and it is noiseless.
VHOLD    fd_level    0    dc {fd_hold}
VHOLDON  hold_on     0    dc 1 pwl(0 0 1 0)
SHOLD    fd_level  hold_switched  hold_on  0  hold_switch
LHOLD    hold_switched  fd  1e10
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e14

* The preset sets the FD at the start of a transient and lets go before RST
* rises. It is a behavioural source, so it leaves no conductance and no
* noise on the FD once it is off.
VPRESET  preset      0    dc 1.0
VPRESETON preset_on  0    dc 0 pwl(0 1 {t_start / 2} 1 {t_start / 2 + t_edge} 0)
BPRESET  fd   preset  i = {1m} * v(preset_on) * (v(fd) - v(preset))

* The photodiode is held through an inductor too, at its barrier, as a pixel
* is after the transfer of a dark frame. Left to its own leakage it would sink
* to 0 V, where the off TX leaks into the FD.
VPDHOLD  pd_level    0    dc {pd_hold}
LPDHOLD  pd_level    pd   1e10

IINJ     0    fd    dc 0 ac 1

* ----------------------------------------------------------------------------
* Barrier fixture
* ----------------------------------------------------------------------------

* A copy of TX and the photodiode with its FD held at VRST, the highest level
* the FD takes, where the TX barrier is highest. The photodiode starts at 0 V,
* full of charge.
XPDB     0    pdb   sky130_fd_pr__diode_pw2nd_05v5 area={pd_w * pd_h} perim={2 * (pd_w + pd_h)}
XTXB     fdb  txb   pdb     0  sky130_fd_pr__nfet_01v8     w={tx_nf * tx_fw} l={tx_l} nf={tx_nf}
+        ad={drain_area(tx_nf, tx_fw)} as={source_area(tx_nf, tx_fw)} pd={drain_perimeter(tx_nf, tx_fw)} ps={source_perimeter(tx_nf, tx_fw)}
VFDB     fdb  0     {vrst}
VTXB     txb  0     dc 0 pwl(0 0 {t_start} 0 {t_start + t_edge} {vtxh}
+                            {t_barrier} {vtxh} {t_barrier + t_edge} 0)
.ic v(pdb) = 0
