..
   ----------------------------------------------------------------------------
   passives.rst : extracted MIM array, resistor and photodiode at tt_27
   ----------------------------------------------------------------------------

=================================================
Passive primitives, tt_27 datasheet
=================================================

The readout has three passive primitives.
The unit-cap array is a grid of square sky130_fd_pr__cap_mim_m3_1 units whose
top plates are strapped together on metal 4 over one metal-3 bottom plate,
with an optional ring of dummy units tied to the bottom plate.
The resistor is one or more sky130_fd_pr__res_high_po segments of one width
bin in series, and the photodiode is an n+ diffusion in the p-well, the
cathode of a sky130_fd_pr__diode_pw2nd_05v5 junction.
Each figure here is simulated on the netlist that Magic extracts from the
drawn layout and compared with a hand calculation from the kit's model
parameters.


1. Cells and ports
==================

The nine cells of the size matrix that are characterised are listed below.
Their drawing is described in Primitive cells of the readout, section 3.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Cell
     - Drawn
   * - mim_u2000_r1_c1_d0
     - one MIM unit of 2 x 2 µm, without dummies
   * - mim_u2000_r2_c2_d1
     - 2 x 2 MIM units of 2 x 2 µm in a ring of 12 dummy units
   * - mim_u2000_r4_c4_d0
     - 4 x 4 MIM units of 2 x 2 µm, without dummies
   * - res_hpo_w690_l2000_s1
     - one res_high_po segment of 0.69 x 2 µm
   * - res_hpo_w1410_l5000_s1
     - one res_high_po segment of 1.41 x 5 µm
   * - res_hpo_w350_l10000_s4
     - four res_high_po segments of 0.35 x 10 µm in series
   * - photodiode_w1000_h1000
     - n+ diffusion of 1 x 1 µm
   * - photodiode_w2000_h2000
     - n+ diffusion of 2 x 2 µm
   * - photodiode_w3000_h3000
     - n+ diffusion of 3 x 3 µm

The ports of each kind are listed below in their SPICE order, which the
check requires of every netlist it runs.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Kind
     - Ports
     - Function
   * - unit-cap array
     - TOP, BOT
     - top plates of the active units, and the bottom plate with the
       dummies' top plates
   * - resistor
     - P, N, B
     - the two ends of the series string, and the body through the p-tap
       ring
   * - photodiode
     - K, A
     - cathode on the n+ diffusion, and anode through the p-tap ring


2. Method
=========

Each kind has its own deck in tb/passives, run under the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Setting
   * - Simulator
     - ngspice 45, batch mode, one thread, compatibility mode hsa
   * - Models
     - the kit's sky130.lib.spice, section tt
   * - Temperature
     - 27 °C
   * - Options
     - gmin = 1e-15 S, as in the sign-off
   * - Unit-cap array
     - 1 V ac on TOP, BOT held at 0 V by a source of its own, one ac point
       at 1 MHz, C = \|I(BOT)\| / (2π f)
   * - Resistor
     - 0.1 V dc on P, N and B at 0 V by sources of their own, one operating
       point, R = V(P) / I(N)
   * - Photodiode
     - K at 1 V dc with 1 V ac, A at 0 V, one operating point and one ac
       point at 1 MHz, C = Im(I(A)) / (2π f)

BOT has a source of its own because the extracted array also couples TOP and
BOT to the substrate. Those capacitors then carry no current through BOT's
source, and the figure holds the TOP to BOT capacitance only.
The extracted photodiode holds a wiring capacitor between K and A beside the
diode. Its junction figure Cj is the capacitance of the extracted cell less
that of the same netlist with its diode line removed, and each photodiode
therefore takes two runs per netlist.

checks/passives.py reads the sizes from the cell's name and the ports from
its netlist, writes a wrapper subcircuit into build/passives before each
run, and keeps each run's table and log there.
Every cell is run on its schematic netlist as well as on the extracted one.
The schematic figure must lie within 1 % of the hand figure, which holds the
hand calculations to the models on every run.
The extracted figure must lie within 10 %.

The check fails, and never passes or skips, in each case below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Fails when
   * - figure
     - an extracted or schematic figure lies past its limit from the hand
       figure
   * - cell name
     - the name gives no sizes of one of the three kinds, or a size of 0
   * - inputs
     - the configuration, a deck, the kit file of ``make probe-kit``, the
       kit library it names, or a netlist is missing
   * - netlist
     - the netlist's ports differ from the table of section 1, a wiring
       capacitor's value cannot be read, or a photodiode holds other than
       one diode line
   * - ngspice
     - ngspice is missing, exits non-zero, logs an error or runs past 600 s
   * - table
     - the table is missing, has a line it cannot read, lacks a line or
       holds it twice, or was taken at another frequency, drive or bias

Its tests judge tables written for them, 9.9 % and 10.1 % above and below
the hand figure for each kind, with the worst figure first and last.
They run the check's simulation step against a stand-in for ngspice, and
hold every kit value that the check types to the kit's text.


3. Hand calculations
====================

The hand figures use the tt values of the kit's continuous models, with the
mismatch and process switches at 0.
Sizes are in µm, as the models take them.

The unit-cap array has N active units of side w. The dummies have both
plates on BOT and do not count.
The model sky130_fd_pr__cap_mim_m3_1 grows each side by dw, so

.. code-block:: text

   C = N * Ca * (w + dw)^2

with the parameters below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Term
     - Value
     - Kit parameter
   * - Ca
     - 2 fF/µm²
     - sw_cap_mim_ca of parameters_cap_nom.spice
   * - dw
     - 0.15 µm
     - sw_cap_mim_dw (0.15e-6) times 1e6, in the subcircuit's wc and lc

A unit of 2 µm is thus 9.245 fF, and the arrays of 1, 4 and 16 units are
9.245, 36.98 and 147.92 fF.

Each segment of sky130_fd_pr__res_high_po is a head resistor in series with
a body resistor, and the segments add. With sw_polycd = 0,

.. code-block:: text

   weff  = w - 0.001 - 0.0672 * max(0.69 - w, 0)
   Rhead = 345.8312 * sw_poly_head_res / (weff + 0.1558)
   Rbody = Rs * (l + 0.247) / weff * (1 + tc1 * (T - 30) + tc2 * (T - 30)^2)
   R     = segments * (Rhead + Rbody)

with the parameters below.
The head model has no temperature coefficient, and the body model's tnom is
30 °C.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Term
     - Value
     - Kit parameter
   * - sw_polycd
     - 0
     - parameters_fet_tt.spice
   * - sw_poly_head_res
     - 1
     - parameters_res_nom.spice
   * - Rs
     - 325 Ω
     - sw_sky130_fd_pr__res_high_po_rs of parameters_res_nom.spice
   * - tc1
     - 0.514e-3 /K
     - tc1sky130_fd_pr__res_generic_pobody of models_resistors.spice
   * - tc2
     - 0.122e-5 /K²
     - tc2sky130_fd_pr__res_generic_pobody of models_resistors.spice

At 27 °C the body's temperature factor is 0.998469.
The terms of each resistor are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 17 17

   * - Cell
     - weff (µm)
     - Rhead (Ω)
     - Rbody (Ω)
     - R (kΩ)
   * - res_hpo_w690_l2000_s1
     - 0.6890
     - 409.36
     - 1058.28
     - 1.4676
   * - res_hpo_w1410_l5000_s1
     - 1.4090
     - 221.01
     - 1208.42
     - 1.4294
   * - res_hpo_w350_l10000_s4
     - 0.3262
     - 717.56
     - 10195.17
     - 43.6509

The photodiode's junction has a bottom part over the drawn n+ area A and a
side part along its drawn perimeter P, so that at a reverse voltage V

.. code-block:: text

   Cj = cj * A / (1 + V / pb)^mj + cjsw * P / (1 + V / php)^mjsw

with the parameters of the model ndiode in sky130_fd_pr__diode_pw2nd_05v5
below. cj is sw_nsd_pw_cj of parameters_fet_tt.spice scaled by 1e-12, and
cjsw is 3.6001e-11 scaled by 1e-6 and by sw_func_nsd_pw_cj, which is 1 at
tt. Both then read per µm² and per µm.

.. list-table::
   :header-rows: 1
   :widths: 20 25 25 30

   * - Term
     - At tref = 30 °C
     - At 27 °C
     - Temperature term
   * - cj
     - 1.35 fF/µm²
     - 1.346792 fF/µm²
     - cta = 0.000792 /K
   * - mj
     - 0.44
     - 0.44
     - none
   * - pb
     - 0.729 V
     - 0.732686 V
     - tpb = 0.0012287 V/K
   * - cjsw
     - 0.036001 fF/µm
     - 0.036000 fF/µm
     - ctp = 1e-5 /K
   * - mjsw
     - 0.0009
     - 0.0009
     - none
   * - php
     - 0.2 V
     - 0.2 V
     - tphp = 0

The model sets tlevc = 1, under which each temperature term is linear in
T - tref. At 27 °C they lower the figure by 0.1 %.
At V = 1 V the bottom part is 0.68474 of its zero-bias value and the side
part 0.99839.
The terms of each photodiode are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 19 19

   * - Cell
     - A (µm²)
     - P (µm)
     - Bottom (fF)
     - Side (fF)
   * - photodiode_w1000_h1000
     - 1
     - 4
     - 0.9222
     - 0.1438
   * - photodiode_w2000_h2000
     - 4
     - 8
     - 3.6888
     - 0.2875
   * - photodiode_w3000_h3000
     - 9
     - 12
     - 8.2999
     - 0.4313


4. Results
==========

The figures of every cell are listed below.
The error is that of the extracted figure against the hand figure.
The wiring column is the extracted TOP to BOT capacitance of an array, which
its figure includes. A photodiode's figure has its wiring removed, as listed
further below.

.. list-table::
   :header-rows: 1
   :widths: 26 10 11 11 11 10 11 10

   * - Cell
     - Figure
     - Hand
     - Schematic
     - Extracted
     - Wiring
     - Error (%)
     - Verdict
   * - mim_u2000_r1_c1_d0
     - C (fF)
     - 9.2450
     - 9.2450
     - 9.4324
     - 0.1874
     - +2.027
     - pass
   * - mim_u2000_r2_c2_d1
     - C (fF)
     - 36.9800
     - 36.9800
     - 39.0779
     - 2.0980
     - +5.673
     - pass
   * - mim_u2000_r4_c4_d0
     - C (fF)
     - 147.9200
     - 147.9200
     - 157.6691
     - 9.7490
     - +6.591
     - pass
   * - res_hpo_w690_l2000_s1
     - R (kΩ)
     - 1.4676
     - 1.4676
     - 1.4676
     - none
     - +0.000
     - pass
   * - res_hpo_w1410_l5000_s1
     - R (kΩ)
     - 1.4294
     - 1.4294
     - 1.4294
     - none
     - +0.000
     - pass
   * - res_hpo_w350_l10000_s4
     - R (kΩ)
     - 43.6509
     - 43.6510
     - 43.6510
     - none
     - +0.000
     - pass
   * - photodiode_w1000_h1000
     - Cj (fF)
     - 1.0660
     - 1.0670
     - 1.0670
     - none
     - +0.095
     - pass
   * - photodiode_w2000_h2000
     - Cj (fF)
     - 3.9764
     - 3.9804
     - 3.9804
     - none
     - +0.102
     - pass
   * - photodiode_w3000_h3000
     - Cj (fF)
     - 8.7312
     - 8.7403
     - 8.7403
     - none
     - +0.105
     - pass

All nine cells pass, and the worst error is that of mim_u2000_r4_c4_d0.

The arrays' errors are their wiring alone, because each extracted figure is
the schematic figure plus the wiring capacitor to within 1e-4 fF.
Their share grows with the size of the array.

The resistors' extracted figures equal their schematic ones, because the
cells are extracted with capacitance only and the extracted netlist holds
the same segments as the schematic.

The photodiodes' schematic and extracted junctions agree, since Magic
extracts the drawn area and perimeter.
Both lie about 0.1 % above the hand figure, and that difference is the
temperature terms of section 3.
ngspice 45 takes tlevc = 1 terms about its own reference of 27 °C rather
than the model's tref of 30 °C, so at 27 °C it applies none of them.
The hand figure without them agrees with ngspice to 0.001 %.

The two extracted runs of each photodiode are listed below.
The wiring capacitor removed is 27, 15 and 10 % of the junction of the three
diodes.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Cell
     - C(K,A) of cell (fF)
     - C(K,A) of wiring (fF)
     - Cj (fF)
   * - photodiode_w1000_h1000
     - 1.3588
     - 0.2918
     - 1.0670
   * - photodiode_w2000_h2000
     - 4.5607
     - 0.5803
     - 3.9804
   * - photodiode_w3000_h3000
     - 9.5743
     - 0.8340
     - 8.7403

These figures are from the ``make passives`` step of the run recorded in
runs/2026-12-24-f377349, which is .ci/run on a fresh clone of commit f377349
on 2026-12-24.
The step ran the commands below from the project's root. The check took
143.5 s, nearly all of it in its 24 ngspice runs of 4.8 to 7.2 s each.

.. code-block:: sh

   signoff extract signoff/readout.toml mim_u2000_r1_c1_d0 mim_u2000_r2_c2_d1 mim_u2000_r4_c4_d0 res_hpo_w690_l2000_s1 res_hpo_w1410_l5000_s1 res_hpo_w350_l10000_s4 photodiode_w1000_h1000 photodiode_w2000_h2000 photodiode_w3000_h3000 --out build/signoff/extract-passives --to build/extracted -j 1
   python3 checks/passives.py mim_u2000_r1_c1_d0 mim_u2000_r2_c2_d1 mim_u2000_r4_c4_d0 res_hpo_w690_l2000_s1 res_hpo_w1410_l5000_s1 res_hpo_w350_l10000_s4 photodiode_w1000_h1000 photodiode_w2000_h2000 photodiode_w3000_h3000

The check writes its table to build/passives/table.txt, and its printed
output in that run is kept as passives.txt in the recorded folder.


5. Limits of the study
======================

The study covers the tt section at 27 °C only, with no mismatch, and one
point for each figure.
The continuous models hold no voltage coefficient for the MIM or
res_high_po, so one drive level stands for all. The photodiode is judged at
1 V reverse only.

The extracted netlists carry capacitance only. Wiring resistance, such as
that of a resistor's metal-1 joins and pads or of an array's metal-4 straps,
is in no figure, and a resistor's extracted figure differs from its
schematic one only through the segments that Magic reads.

The array's TOP to BOT wiring capacitance is Magic's estimate and is not
checked here against another method.
It is the whole of the arrays' error, and an array larger than 4 x 4 units
of 2 µm may exceed the 10 % limit unless its hand figure takes the wiring
in.
The capacitances of TOP and BOT to the substrate, which the bench keeps out
of the figure, are not characterised.

The photodiode's figure is the difference of two runs, each read at the six
significant digits that ngspice writes, which limits it to about 1e-5 of the
cell's capacitance.
Its dark current and its response to light are outside this study.
