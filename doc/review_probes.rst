..
   ----------------------------------------------------------------------------
   review_probes.rst : probe simulations of the second plan review
   ----------------------------------------------------------------------------

======================
Second review probes
======================

The readout column is a low-Vt source follower (SF) on the floating
diffusion (FD), loaded on the column line by the current source M6 in
parallel with the diode-connected M7 and sampled onto CR and CS.
The second review of the readout plan raised three cases by reading it.
Each case was tested with one short ngspice deck at one corner, before the
pixel, the column and their benches exist.


1. Probe conditions
===================

The conditions shared by the three decks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Setting
   * - Simulator
     - ngspice 45, batch mode, one thread
   * - Models
     - the kit's sky130.lib.spice, section tt, and tt_mm for mismatch
   * - Corner
     - tt at 27 °C (section 2 also at 85 °C)
   * - Date of every run
     - 2026-12-24
   * - SF, M7
     - sky130_fd_pr__nfet_01v8_lvt, 1/0.5 µm and 0.5/2 µm
   * - M6
     - three sky130_fd_pr__nfet_01v8 of 1/2 µm, mirrored from one of the
       same size fed by an ideal 0.5 µA from VDD (1.5 µA in M6)
   * - TX, RST
     - sky130_fd_pr__nfet_01v8 and sky130_fd_pr__nfet_03v3_nvt, 0.42/0.5 µm
   * - Supplies
     - VDD and VRST 1.8 V, ideal sources

``make probes`` writes the kit's .lib line for sections tt and tt_mm from
PDK_ROOT and PDK into build/probes, where the decks include it, and runs the
three decks in batch mode from tb/probes, whose .spiceinit selects the kit's
compatibility mode (ngbehavior=hsa) and one thread.
The logs go to build/probes, which is not committed.

No part of the pixel or the column is drawn yet.
Every probe therefore uses single kit devices and ideal sources, without
layout parasitics, and the RS switch is left out of the follower's source.


2. Hold of the floating diffusion under gmin
============================================

2.1 Circuit and run
-------------------

The FD carries the TX drain (gate at 0 V, photodiode side held at 1.0 V by an
ideal source), the RST source (gate at 0 V, drain at VRST), the SF gate (drain
at 1.8 V, source on a column node loaded by an ideal 6 µA sink) and a
noiseless 1 TΩ resistor from 1.70 V.
Each FD junction is given 0.12 µm² and 1.42 µm of area and perimeter.
Deck tb/probes/gmin_fd_hold.sp takes one operating point after each change of
ngspice's options, and every run keeps the options of the run before it.
Runs 6 and 7 are at 85 °C. Run 7 raises the hold source twice by the drop
seen across the 1 TΩ resistor. No seed is involved.

2.2 Results
-----------

The FD levels below are from tb/probes/gmin_fd_hold.sp, ngspice 45, tt_27 for
runs 1 to 5 and tt_85 for runs 6 and 7, 2026-12-24.

.. list-table::
   :header-rows: 1
   :widths: 8 16 16 14 20 16 18

   * - Run
     - gmin (S)
     - rshunt (Ω)
     - Temp. (°C)
     - Hold source (V)
     - FD (V)
     - Below 1.70 V (mV)
   * - 1
     - 1e-12 (default)
     - none
     - 27
     - 1.70
     - 0.6634
     - 1036.6
   * - 2
     - 1e-14
     - none
     - 27
     - 1.70
     - 1.6654
     - 34.6
   * - 3
     - 1e-15
     - none
     - 27
     - 1.70
     - 1.6953
     - 4.7
   * - 4
     - 1e-15
     - 1e16
     - 27
     - 1.70
     - 1.6948
     - 5.2
   * - 5
     - 1e-15
     - 1e15
     - 27
     - 1.70
     - 1.6903
     - 9.7
   * - 6
     - 1e-15
     - 1e15
     - 85
     - 1.70
     - 1.3349
     - 365.1
   * - 7
     - 1e-15
     - 1e15
     - 85
     - 2.0669
     - 1.7000
     - 0.0

The same run gave the further figures below.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Run
     - Value
   * - column node level
     - 1
     - 0.0033 V
   * - column node level
     - 3
     - 0.9028 V
   * - RST drain current into the FD
     - 1
     - 291 fA
   * - current through the 1 TΩ hold
     - 6
     - 367 fA

With the default gmin the FD settles at 0.66 V and the column node falls to
3 mV, so the SF is cut off and every ac and noise figure would be taken at a
wrong operating point.
The FD lies above the 0.57 V estimate because the off native RST leaks
291 fA into the FD once the FD has fallen.
With gmin at 1e-15 S the FD is 4.7 mV below its reset level.

Two further effects take up the 10 mV that the planned FD check allows.
An rshunt of 1e15 Ω, which the architecture sets for the m7_strap_open
fault (section 5.2), lowers the FD by another 5.1 mV. That is three times the
1.7 mV of one such shunt on the FD alone, and the cause of the factor was not
traced. Only 0.3 mV of the 10 mV is left at tt_27.
At 85 °C the FD junctions leak 367 fA, which drops 365 mV across the 1 TΩ hold
whatever gmin is, so a fixed 10 mV check would fail at every 85 °C corner.
Raising the hold source by the drop seen across the resistor, twice, returns
the FD to 1.7000 V.

2.3 Verdict and fix
-------------------

The case holds.
For the ac and noise benches, when they are built, the fix is as follows:

1. gmin is 1e-15 S or less in the sign-off's [spice] options, as the
   sign-off configuration already sets it.
2. Each bench takes a first operating point, raises its hold source by the
   drop across the 1 TΩ resistor, and repeats this once before its ac or
   noise analysis, because the hot corners' junction leakage is far larger
   than any gmin.
3. Each bench fails unless the FD then lies within 10 mV of the level found
   after reset.

The resistor keeps its value and noisy=0, so the FD still floats in band.

2.4 Not simulated
-----------------

Only the tt process was run, at 27 °C and 85 °C.
The FD junction sizes are stand-ins for the pixel layout, and the photodiode
is an ideal source.
No ac or noise analysis was run, so the in-band behaviour of the trimmed hold
is not shown by this probe.


3. Column current under mismatch
================================

3.1 Circuit and run
-------------------

The SF gate is held at 1.70 V by an ideal source and its drain is at VDD.
M7 is diode-connected on the column line, and M6 is the 1:3 mirror of
section 1, whose 0.5 µA reference is drawn from VDD, so the supply current
includes it.
The 4 pF column load is left out, because only the DC point is solved.
Deck tb/probes/column_current_mismatch.sp first solves the nominal point with
mismatch_factor = 0 and then 100 samples of the tt_mm section.
Sample n is drawn after ``setseed n`` (n from 1 to 100), and mc_source reads
the netlist again so that every device gets new mismatch.
The deck was run three times and gave the same figures each time.
With the same deck, seeds and models every run repeats one simulation, so the
three runs show only that the deck is repeatable and count as one result.

3.2 Results
-----------

The figures below are from tb/probes/column_current_mismatch.sp, ngspice 45,
tt_27 (tt and tt_mm), seeds 1 to 100, 100 samples, 2026-12-24.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Nominal
     - 100 mismatch samples
   * - supply current (µA)
     - 7.289
     - mean 7.324, sigma 0.193, largest 7.759
   * - M6 current (µA)
     - 1.537
     - not recorded
   * - M7 current (µA)
     - 5.251
     - not recorded
   * - column line level (V)
     - 0.8975
     - mean 0.8976, sigma 5.9 mV
   * - M6 saturation voltage (V)
     - 0.099
     - not recorded

The sigma of the supply current is 2.63 % of its mean.
From 100 samples its 95 % confidence interval is 0.169 to 0.224 µA.

The architecture's budget (section 3.4) puts a column at 11.5 µA at its worst
corner (IBIAS 0.5 µA, M6 and M7 11 µA).
The table below is arithmetic on the figures above and was not simulated.
It gives the fraction of such columns above the specification's 12 µA limit
for a normal distribution, under two assumptions on how sigma grows with the
current.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Sigma at 11.5 µA
     - Sigma (µA)
     - Margin (sigma)
     - Columns above 12 µA
   * - as measured at 7.3 µA
     - 0.193
     - 2.59
     - 0.48 % (1 in 210)
   * - in proportion to the current
     - 0.303
     - 1.65
     - 4.9 % (1 in 20)

3.3 Hand estimate
-----------------

The supply current's sigma is estimated below from the kit's mismatch
parameters. The estimate is a hand calculation on the operating point named
below, and its mismatch was not simulated.

Section tt_mm of sky130.lib.spice sets MC_MM_SWITCH to 1, and each device
subcircuit in continuous/models_fet.spice then adds a Gaussian term of
sw_mm_vth0 / sqrt(W L) to its delvto, with W and L in µm and sw_mm_vth0 from
the matching constants of continuous/models_global.spice.
In sky130_fd_pr__nfet_01v8 the term is scaled by the subcircuit's length,
width and area factors, 1.272 at 1/2 µm, while sky130_fd_pr__nfet_01v8_lvt
adds it unscaled.
The only other mismatch term, on deltox (sw_mm_tox_lv), is commented out in
both subcircuits, so the kit gives no beta mismatch (sigma(beta)/beta is zero)
and every device varies in Vth only.

The device figures are listed below.
The currents and gm/ID are from an operating point of a copy of the deck with
section tt and a control block of one op (column_current_op.sp, ngspice 45,
tt_27, 2026-12-24, ``OMP_NUM_THREADS=1 ngspice -b column_current_op.sp -o
column_current_op.log`` with the .spiceinit of tb/probes), which gives the
nominal supply current of 7.289 µA.

.. list-table::
   :header-rows: 1
   :widths: 16 20 12 16 12 12 12

   * - Device
     - Model
     - W/L (µm)
     - sw_mm_vth0 (mV µm)
     - sigma(Vth) (mV)
     - ID (µA)
     - gm/ID (1/V)
   * - MREF
     - nfet_01v8
     - 1/2
     - 3.356
     - 3.02
     - 0.500
     - 16.3
   * - M6A to M6C
     - nfet_01v8
     - 1/2
     - 3.356
     - 3.02
     - 0.512 each
     - 16.2
   * - SF
     - nfet_01v8_lvt
     - 1/0.5
     - 5.456
     - 7.72
     - 6.789
     - 11.4
   * - M7
     - nfet_01v8_lvt
     - 0.5/2
     - 5.456
     - 5.46
     - 5.251
     - 4.45

The Vth error of MREF reaches all three M6 devices through their common gate,
so the mirror's current error is::

   sigma(I6) = sqrt(9 + 3) ID6 (gm/ID)6 sigma(Vth6) = 0.087 µA

The column node shares every error between the SF and the load.
With gS = gm + gmb + gds of the SF (87.2 µS) and gL = gm7 + gds7 + 3 gds6
(23.8 µS)::

   sigma(IDD)^2 = [gL / (gS + gL)]^2 (gmSF sigma(VthSF))^2
                + [gS / (gS + gL)]^2 (sigma(I6)^2 + (gm7 sigma(Vth7))^2)

The SF contributes 0.128 µA, M7 0.100 µA and the mirror 0.068 µA, which gives
a hand estimate of 0.177 µA beside the simulated 0.193 µA, inside the
simulation's confidence interval.
The same terms over gS + gL give a column level sigma of 5.6 mV beside the
simulated 5.9 mV.

3.4 Verdict and fix
-------------------

The case holds in part.
No binding row sees mismatch, and a column sized to its current budget
exceeds 12 µA in 0.5 % to 5 % of columns, depending on how the current scales.
The claimed sigma of 0.3 µA is the upper end. At the probe's own sizes the
sigma is 0.19 µA.
The output swing part does not hold at tt_27.
The column level varies by 5.9 mV sigma (18 mV at three sigma), which is small
against the 0.17 V between M6's saturation voltage and the lowest planned
column level of 0.27 V, and the CDS difference removes an offset common to
both samples.

The fix for the column load, when it is built, is a margin in the sizing and a
printed figure, with the specification's row unchanged.
The sizing study holds the supply current at its worst corner to 12 µA less
three sigma, with sigma taken from a 40-sample tt_mm run of the sized column.
The long form of the ac bench prints the mean and sigma of idd_ua over 40
fixed-seed samples at tt_27 beside the row.

3.5 Not simulated
-----------------

Mismatch was run at tt_27 only, while the current's worst corner is ff.
A column drawn to 11.5 µA, the RS switch, the mirror's filter and its
common-centroid layout were not simulated.


4. Signal window with the previous row on CS
============================================

4.1 Circuit and run
-------------------

The column of section 3 is loaded by 4 pF, and CS (1 pF) hangs on the column
line behind an ideal voltage-controlled switch (100 Ω on, 1e13 Ω off).
An ideal 2 pF on the mirror gate stands in for its filter.
The FD steps from 1.70 V to 0.95 V in 1 ns at 100 ns.
SHS closes 300 ns after the step, at the end of the transfer, and stays closed.
A second switch, which opens before the step, leaves the previous row's level
on CS. In case a this is the dark column level, and in case b it lies 35 mV
above the final level.
The window is counted from the FD step to the end of SHS.
The residue is the CS level less the final column level, which a DC solution
at an FD of 0.95 V gives.
The last 50 ns figure is the fall of CS over the last 50 ns of the window,
as the transfer bench defines settle_mv.
Deck tb/probes/cs_previous_row.sp runs one transient of 2.7 µs for each start
level. No seed is involved.

4.2 Results
-----------

The levels below are from tb/probes/cs_previous_row.sp, ngspice 45, tt_27,
2026-12-24.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Level
     - Value (V)
   * - column line, dark (FD at 1.70 V)
     - 0.8975
   * - column line, final (FD at 0.95 V)
     - 0.3308
   * - CS start, case a
     - 0.8975
   * - CS start, case b
     - 0.3658

The residues below are from the same run.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Window (µs)
     - Residue, case a (mV)
     - Last 50 ns, case a (mV)
     - Residue, case b (mV)
     - Last 50 ns, case b (mV)
   * - 0.8
     - 146.8
     - 15.5
     - 80.6
     - 13.1
   * - 1.5
     - 9.8
     - 3.1
     - 2.5
     - 0.9
   * - 2.5
     - 0.03
     - 0.01
     - 0.006
     - 0.002

At 1.5 µs, CS that starts at the dark level leaves 9.8 mV, while CS that
starts 35 mV away leaves 2.5 mV.
A rising staircase therefore shows about a quarter of the residue of a bright
row that follows a dark one.
The 9.8 mV is 1.7 % of the probe's 0.567 V column swing, close to the
specification's 2 % nonlinearity limit.
At 0.8 µs neither case is near its final level, and at 2.5 µs both are within
0.03 mV at tt_27.
Note that the last 50 ns figure is about a third of the residue at 1.5 µs, so
settle_mv is a slope and not the residue itself.

4.3 Hand estimate
-----------------

The residue of case a is estimated below from the pull-down current of the
column load and the settling time constant at the final level.
The estimate is a hand calculation on the operating points named below, and
no transient was run for it.

While the column falls the SF is off, and the load discharges CLOAD alone
until SHS closes and CLOAD with CS after.
M6 is taken as 1.5 µA throughout. M7 is taken as a square-law device through
its dark operating point of section 3.3 (5.25 µA at 0.8975 V, Vth 0.464 V),
which gives I7 = k (V - Vth7)^2 with k = 28 µA/V^2 above its threshold and
none below.
Down to the threshold the fall takes::

   t = C / sqrt(k I6) [atan(x0 sqrt(k / I6)) - atan(x1 sqrt(k / I6))]

with x = V - Vth7 at the start and at the end.
Near the final level the SF turns on again and the column settles with
tau = (CLOAD + CS) / g, where g is gm + gmb + gds of the SF plus the load's
conductance.
The slew is taken to end where the remaining error equals the SF's final
current over g.
An operating point of a copy of the deck with the FD held at 0.95 V and a
control block of one op (cs_final_op.sp, ngspice 45, tt_27, 2026-12-24,
``OMP_NUM_THREADS=1 ngspice -b cs_final_op.sp -o cs_final_op.log`` with the
.spiceinit of tb/probes) gives an SF current of 1.449 µA and g of 30.5 µS,
of which the load is 0.27 µS.
Tau is then 164 ns and the slew ends 47 mV above the final level.

The steps of the estimate are listed below, with time counted from the FD
step.

.. list-table::
   :header-rows: 1
   :widths: 40 15 20 25

   * - Step
     - C (pF)
     - End (µs)
     - Column at end (V)
   * - fall on M6 and M7 before SHS
     - 4
     - 0.30
     - 0.621
   * - charge shared with CS at 0.8975 V
     - 5
     - 0.30
     - 0.676
   * - fall on M6 and M7 to M7's threshold
     - 5
     - 0.87
     - 0.464
   * - fall on M6 alone to the end of the slew
     - 5
     - 1.16
     - 0.378
   * - settling with tau of 164 ns
     - 5
     - none
     - 0.3308

The estimated residues are listed below beside the simulated ones of
section 4.2.

.. list-table::
   :header-rows: 1
   :widths: 20 25 25 30

   * - Window (µs)
     - Hand estimate, case a (mV)
     - Simulated, case a (mV)
     - Estimate over simulation
   * - 0.8
     - 155
     - 146.8
     - 1.06
   * - 1.5
     - 5.9
     - 9.8
     - 0.60
   * - 2.5
     - 0.013
     - 0.03
     - 0.44

At 2.5 µs the estimate is 2.3 times below the simulated figure, which is more
than a factor of 2.
The likely reason is the estimate's abrupt handover from slew at M6's current
to settling with the final level's time constant.
In the simulation the SF turns on gradually over the last few tens of
millivolts, with less conductance than at the final level, so the tail
starts later and decays more slowly. The simulated residues at 1.5 and
2.5 µs fall with about 173 ns against the estimated 164 ns.
Eight time constants after the handover, these small differences make up the
factor.

4.4 Verdict and fix
-------------------

The case holds.
The fix is in the transfer bench and the sizing study, when they are built.
Each frame that feeds the swing, the nonlinearity and settle_mv is preceded
by a dark read, so CS holds the dark column level when SHS closes.
The sizing study sizes the SHS window for the column load and CS together,
both pulled down from the dark level.

4.5 Not simulated
-----------------

The FD is driven by an ideal source, while the real FD floats and its step
couples through the SF's Cgs and the TX overlap.
The RS switch, CR, the charge injection of the sampling switches and the
corners other than tt_27 were not simulated. The architecture expects the
slowest slew at ss_m40 (section 3.5).
