* ----------------------------------------------------------------------------
* m7.spice : diode-connected M7 of the column load
* ----------------------------------------------------------------------------

XM7      col  col   0       0  sky130_fd_pr__nfet_01v8_lvt w={m7_nf * m7_fw} l={m7_l} nf={m7_nf}
+        ad={drain_area(m7_nf, m7_fw)} as={source_area(m7_nf, m7_fw)} pd={drain_perimeter(m7_nf, m7_fw)} ps={source_perimeter(m7_nf, m7_fw)}
