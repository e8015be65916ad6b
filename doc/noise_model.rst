..
   ----------------------------------------------------------------------------
   noise_model.rst : analytic output noise of the column against .noise
   ----------------------------------------------------------------------------

===========================================
Analytic noise model, datasheet
===========================================

The analytic model gives the output noise of the readout column at the column
line, term by term, from the small signal of one read: row 0 selected, RST
off and the floating diffusion (FD) floating at its dark level, CS closed.
It is the output-noise model of Design and simulation of low Readout Noise
and wide Dynamic Range CMOS Image sensor using Diode Connected Load Technique
(Elsayed and Mekky, section IV, Noise Modeling of the proposed WDR CIS,
equations 3 to 10), corrected in sign and extended to the parts of this
column that the paper leaves out.
The small-signal parameters come from an ngspice operating point of the
column's schematic netlist, and the device noise currents from the gm/ID
tables in data/gmid. The model is compared with ngspice's .noise at the
same point, on column and on column_nom7.

Every figure below comes from run 2026-12-24-noise-model-dbc6a39: make
noise-model on a fresh clone of dbc6a39, with the noise benches of the
same clone run by signoff sim at all 15 corners. The record is kept in
runs/2026-12-24-noise-model-dbc6a39, and the figures files of both variants
at tt_27 are kept as the test cases of tests/cases/noise_model.


1. Model
========

Each noise source is a current into the column line, or into the FD for the
paper's second component. With the FD floating, the follower's gate follows
its source through Cgs by k, and every term reaches the column through one
feedback term:

.. code-block:: text

   V (1 + (gm4 (1 - k) + gmb4) Zout) = I Zout                  (3), (8), (9)
   V (1 + (gm4 (1 - k) + gmb4) Zout) = gm4 Zout I_FD X_CFD          (5) to (10)

   Zout  = rds4 || rds6 || 1/gm7 || Z_load                             (4)
   k     = Cgs4 / C_FD
   X_CFD = 1 / (j w C_FD)

Z_load is the column's capacitance (the 4 pF load, M7's gate, the junctions
and overlaps of M6, M7, the four RS devices and both sampling switches) in
parallel with the CS branch, the CS switch's channel resistance in series
with CS. C_FD is the follower's whole gate capacitance with its overlaps, and
the drain junctions and overlaps of the off TX and RST. Each capacitance is
read from the operating point.

RS sits between the follower's source and the column. It degenerates the
follower, so in the feedback term and in Zout the follower's conductances
gm4 (1 - k) + gmb4 and gds4 are scaled by d, and it divides each channel's
noise current between the two nodes:

.. code-block:: text

   G4    = gm4 (1 - k) + gmb4 + gds4 + j w C_S
   d     = (g_RS + gm_RS + gmb_RS) / (G4 + g_RS)
   I_SF  reaches the column as  g_RS / (G4 + g_RS)  of itself
   I_RS  reaches the column as  G4 / (G4 + g_RS)    of itself

C_S is the capacitance at the follower's source, with Cgs4 (1 - k). At the
dark level d is 0.96 and the follower passes 0.88 of its noise current to
the column at tt_27. With g_RS infinite, d is 1 and the equations are the
paper's.

The noise sources are listed below with the origin of each current.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Term
     - Current
     - Origin
   * - sf_thermal, sf_flicker
     - follower (M4) channel noise
     - gm/ID table at the operating point's drain current, VDS and VSB
   * - m6, m7
     - load channel noise
     - gm/ID table, as above
   * - rs
     - 4kT g_RS, RS in its linear region
     - extension; g_RS from the operating point
   * - mirror
     - reference channel noise over its conductance, plus 4kT R of the
       filter resistor, through the filter (R + 1/g_ref) C onto M6's gate,
       times gm6
     - extension; reference from its table, R and C from the operating
       point
   * - cs_switch
     - 4kT R_SW in series with CS
     - extension; R_SW from the operating point
   * - fd_leakage
     - 2q (|Id_TX| + |Id_RST|) into the FD
     - the paper's second component (I_n,Rx), with the off switches' shot
       noise

Each table gives a device's drain-current noise at 1 kHz and 1 MHz. The
model splits it into a white part and a flicker part S_1k (1 kHz / f)^ef,
with the flicker exponent ef of the kit's BSIM4 cards for the bins in use:
1.2 for nfet_01v8_lvt (the follower and M7), 0.84 for nfet_01v8 (M6 and the
reference) and 1.0 for nfet_03v3_nvt.
Each term is integrated over 1 kHz to 100 MHz by the trapezoidal rule on
4,000 logarithmic steps, the integrator that the sizing uses. A test feeds
it one white current S into R parallel with C, with the pole near each band
edge in turn, and holds it within 2 % of S R^2 fp (atan(f2/fp) -
atan(f1/fp)), fp = 1/(2 pi R C).


2. Departures from the paper
============================

The model departs from the paper's equations in the places listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 34 40

   * - Paper
     - Model
     - Reason
   * - (1 - gm4 Zout) in equations 3, 8 and 9
     - (1 + (gm4 (1 - k) + gmb4) Zout)
     - Kirchhoff's current law at the follower's source gives the plus
       sign, and the printed sign makes the model singular where gm4 Zout
       is near 1, which is the case with M7. Equations 5 to 7 and 10 of
       the paper carry the plus sign already.
   * - the gate of M4 an AC ground in equation 3
     - the gate follows the source by k = Cgs4 / C_FD
     - During the read the FD floats. Equation 5 already lets the gate
       move for the Rx term. k is 0.31 to 0.38 at the corners of section 3.
   * - no body effect
     - gmb4 in the feedback term
     - The follower's source sits about 1 V above its bulk.
   * - no RS
     - RS in series with the source, its channel noise and its
       degeneration d
     - RS carries 4 % of the noise power with M7 at tt_27.
   * - no sampling branch, no bias mirror
     - the CS branch in the load and as a source, the mirror through its
       filter
     - Both are part of the column that the noise row judges. The mirror
       carries 20 % of the noise power without M7.
   * - I_n,Rx of a conducting reset device
     - shot noise of the off RST and TX
     - RST is off during the read.

The model leaves out the thermal noise of the devices' series and body
resistances and the noise of the idle rows. Together they are 0.32 to 0.54
µVrms in .noise (the not-modelled line of the report). The off TX and RST,
which the model counts by their shot noise alone (0.004 µVrms or less), give
0.84 to 1.34 µVrms in .noise, most of it from the TX's drain resistance.


3. Comparison with .noise
=========================

make noise-model runs .noise at the column, 20 points a decade from 1 kHz
to 100 MHz, on column and column_nom7, with the noise bench's own supplies,
holds and dark level (tb/column). It compares the integrated figure and the
densities at 1 kHz, 100 kHz and 1 MHz, and fails when any figure at tt_27
differs by more than 25 %. The other three corners are printed and gate
nothing.
The ratios of model to .noise are listed below, with the integrated
.noise figure beside them.

.. list-table::
   :header-rows: 1
   :widths: 22 10 13 13 13 13 16

   * - Variant and corner
     - k
     - integrated
     - 1 kHz
     - 100 kHz
     - 1 MHz
     - .noise, µVrms
   * - column, tt_27 (gated)
     - 0.349
     - 0.999
     - 0.993
     - 1.016
     - 0.993
     - 45.73
   * - column_nom7, tt_27 (gated)
     - 0.335
     - 1.007
     - 0.995
     - 1.034
     - 0.999
     - 58.30
   * - column, ss_85
     - 0.325
     - 0.998
     - 0.994
     - 1.021
     - 0.993
     - 51.78
   * - column_nom7, ss_85
     - 0.314
     - 1.008
     - 0.994
     - 1.039
     - 1.000
     - 63.93
   * - column, sf_85
     - 0.380
     - 0.999
     - 0.994
     - 1.016
     - 0.994
     - 51.82
   * - column_nom7, sf_85
     - 0.363
     - 1.009
     - 0.995
     - 1.039
     - 1.000
     - 67.75
   * - column, ff_m40
     - 0.384
     - 0.999
     - 0.992
     - 1.010
     - 0.992
     - 38.51
   * - column_nom7, ff_m40
     - 0.366
     - 1.009
     - 0.995
     - 1.031
     - 1.002
     - 51.68

The densities at tt_27 are listed below in nV/rtHz, model first.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Variant
     - 1 kHz
     - 100 kHz
     - 1 MHz
   * - column
     - 183.9 / 185.1
     - 23.45 / 23.09
     - 15.58 / 15.68
   * - column_nom7
     - 289.4 / 290.9
     - 48.69 / 47.10
     - 25.88 / 25.89

The widest difference is +3.9 %, the density at 100 kHz without M7.
The flicker exponents matter at 100 kHz, which lies near the follower's
flicker corner. In a trial on the working tree of dbc6a39 with ef taken as
1 for every flavour, as the sizing takes it, the column's density at
100 kHz read +11.6 % against .noise instead of +1.6 %. That trial was not
kept.


4. The FD hold of the benches
=============================

The benches hold the FD of row 0 through a 1e10 H inductor behind a switch,
which opens in every transient (architecture, section 2). Until dbc6a39 the
switch was ngspice's sw element, and .noise took it in its open state after
the transients that find the dark level, while the operating point saw it
closed. Its off resistance of 1e14 Ohm then put its thermal current into the
floating FD: 0.30 µV/rtHz at the column at 1 kHz at tt_27, against 0.36
µV/rtHz in all, and about 6.8 µVrms of the 46.24 µVrms integrated. It showed
in the device contributions of .noise while the model was being built.
Both holds are now behavioural currents of 1 S times their control, which
add no noise. The noise row's figures fall by 0.37 to 0.70 µVrms, as listed
below against run 2026-12-24-column-af08b9d. The sizing deck (tb/sizing)
holds its FD through the same kind of switch and still carries that noise
in its out_uvrms.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - column, af08b9d
     - column, dbc6a39
     - column_nom7, af08b9d
     - column_nom7, dbc6a39
   * - tt_m40
     - 39.56
     - 39.14
     - 50.83
     - 50.33
   * - tt_27
     - 46.24
     - 45.73
     - 58.85
     - 58.30
   * - tt_85
     - 51.55
     - 51.02
     - 65.77
     - 65.20
   * - ss_m40
     - 40.42
     - 40.02
     - 49.72
     - 49.30
   * - ss_27
     - 46.95
     - 46.52
     - 57.64
     - 57.16
   * - ss_85
     - 52.23
     - 51.78
     - 64.42
     - 63.93
   * - ff_m40
     - 39.06
     - 38.51
     - 52.28
     - 51.68
   * - ff_27
     - 45.77
     - 45.16
     - 60.41
     - 59.76
   * - ff_85
     - 51.06
     - 50.42
     - 67.49
     - 66.82
   * - sf_m40
     - 40.12
     - 39.51
     - 52.98
     - 52.31
   * - sf_27
     - 47.06
     - 46.39
     - 61.32
     - 60.60
   * - sf_85
     - 52.52
     - 51.82
     - 68.49
     - 67.75
   * - fs_m40
     - 39.63
     - 39.27
     - 49.07
     - 48.71
   * - fs_27
     - 45.95
     - 45.56
     - 56.86
     - 56.43
   * - fs_85
     - 51.10
     - 50.69
     - 63.58
     - 63.13

The integrated noise row (at most 60 µVrms) holds at every corner, at most
51.82 µVrms at sf_85 on the schematic.


5. The sign fault
=================

tests/faults/noise_model_sign.patch turns the model's own feedback term into
(1 - (gm4 (1 - k) + gmb4) Zout). Applied to a clone of dbc6a39, make
noise-model failed on the column with M7 at tt_27 on all four figures, and
the variant without M7 passed, as expected. The ratios under the fault are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Variant and corner
     - integrated
     - 1 kHz
     - 100 kHz
     - 1 MHz
   * - column, tt_27 (gated)
     - 1.358
     - 1.668
     - 1.705
     - 1.616
   * - column_nom7, tt_27 (gated)
     - 1.145
     - 1.189
     - 1.235
     - 1.165
   * - column, ss_85
     - 1.309
     - 1.567
     - 1.610
     - 1.503
   * - column, sf_85
     - 1.371
     - 1.716
     - 1.754
     - 1.643
   * - column, ff_m40
     - 1.445
     - 1.844
     - 1.876
     - 1.797

The densities move by 62 to 71 % at tt_27 with M7, and the integrated
figure by 36 %, so either alone catches the fault here. Without M7 the
largest move is 23.5 % at tt_27 and 28.3 % at ff_m40, because the feedback
term there is 12 against 10 in magnitude. The [[fault]] entry of
signoff/readout.toml runs make noise-model and expects it to print "differs
from .noise by". signoff run --only faults on the clone of dbc6a39 passed
the entry: the command exited with 2 and printed those words.


6. Terms against the budget
===========================

The architecture's noise budget (section 3.4) is drawn at the worst corner
with the FD floating. The model's terms at ss_85, the budget's expected
worst corner, are listed below beside it and beside the .noise contributions
of the same devices, all in µVrms.

.. list-table::
   :header-rows: 1
   :widths: 26 16 20 20 18

   * - Source
     - budget
     - model, column
     - .noise, column
     - model, column_nom7
   * - SF, thermal and flicker
     - 40
     - 37.50
     - 37.74
     - 39.65
   * - M7
     - 25
     - 15.99
     - 16.09
     - 0
   * - M6
     - 15
     - 25.32
     - 25.46
     - 39.21
   * - RS
     - 5
     - 10.82
     - 10.98
     - 10.33
   * - bias mirror and filter
     - 5
     - 12.84
     - 12.46
     - 28.93
   * - CS switch
     - not budgeted
     - 9.38
     - 8.51
     - 9.88
   * - root sum of squares
     - 50
     - 51.70
     - 51.78
     - 64.43

The follower and M7 stay inside their lines, and M6, RS and the mirror
exceed theirs, and M6 is the second term. The sum exceeds the budget's 50
µVrms by 1.7 µVrms, and the row's 60 µVrms is still met. The shares at tt_27
are 51 % SF thermal, 22 % M6, 11 % M7, 5 % mirror, 4 % each SF flicker and
RS, and 3 % CS switch, with the .noise contributions within 0.7 percentage
points of each.


7. The paper's trend
====================

The paper reports 92 µVrms without M7 and 19 µVrms with it, in its own
process (Table 1), and 19 against 20 µVrms between its simulation and its
model (Table 2). Those figures are a comparison only. In this column at
tt_27 M7 lowers the integrated noise from 58.30 to 45.73 µVrms, by 22 %
rather than by a factor of 4.8. M7 lowers Zout and with it every other
term, but adds its own channel noise, 15.1 µVrms (architecture, section
3.6).


8. Commands and tests
=====================

The model lives in src/noise_model.rs and its deck in tb/noise_model/model.sp,
which ferry fills in and runs once for each variant and corner, each in its
own folder under build/noise_model.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Command
     - Action
   * - make noise-model
     - ferry model with two runs at a time (MODEL_JOBS), part of make test;
       32 s on a fresh clone, the release build included. The report is
       build/noise_model/report.txt
   * - ferry model [--spice DIR] [--tables DIR] [--out DIR] [-j N]
     - the same, from other netlists, tables or folders

tests/noise_model.rs holds the kept runs of both variants within the bound
and each term with at least 1 % of the power within 15 % of the .noise
contribution of its devices (the CS switch is the widest, at +12 % and
+13 %, as the kit's channel noise at zero drain bias lies under 4kT gds). It
fails a ratio just past 25 % on either side, a figure that is not a
positive number, a density missing from the .noise output or read at
another frequency, a garbled or missing operating-point line, a figures
file cut short or naming a figure twice, and a missing gm/ID table. It
gates only the tt_27 runs, whichever order they come in. Three mutants of
the integrator (a factor of 2, a lower band edge of 10 kHz and a missing
square) were each planted in the working tree and each failed the hand
check of section 1.
