..
   ----------------------------------------------------------------------------
   sizing.rst : gm/ID tables and the column's sizing, attempts 1 and 2
   ----------------------------------------------------------------------------

==============
Column sizing
==============

The pixel (a low-Vt source follower SF behind RS, a native RST and a
regular TX) and the column load (M6 from a regular mirror behind a
res_high_po and MIM filter, and the diode-connected M7) are sized in Rust
from gm/ID tables that ngspice sweeps from the kit.
The sizing predicts every binding row at all 15 corners, and a
schematic-level deck of one sized pixel on the column load measures the
same operating points as a second simulation.
This document records two attempts. In the first (sections 3 to 6) the
predictions agree with the deck within every tolerance, but no sizing
searched holds every binding row. The second (section 7) widens the tables
and the search, chooses M7's share, and holds five of the six binding rows
on the column schematic at all 15 corners; the nonlinearity stays open.

The figures of sections 3 to 6 are from the runs recorded in
runs/2026-12-24-sizing-428d2c4, made on commit 428d2c4 on 2026-12-24 with
``make sizing-deck``, ``ferry size --sweep`` and
``cargo run --release --example size_search``. Section 7 names its own
runs. doc/sizing_tables.py writes the tables of both attempts from their
records into sizing_tables.rst.


1. gm/ID tables
===============

``ferry gmid`` writes one ngspice deck for each flavour and corner, runs
them with one thread each on a pool of workers, and writes data/gmid, one
file of whitespace-separated columns for each flavour and corner with a
header naming the command, model, corner and the fingers swept.
Each row gives the finger's width and length and its bias, then ID/W,
gm/ID, gds/ID, gmb/gm, Cgg/W, Cgs/W, Cgd/W (overlap included), the
threshold, VDSAT and the drain-current noise density at 1 kHz and 1 MHz per
µm.
Fingers sit on the kit's discrete model bins, whose threshold and current
per width change below 1 µm, so the tables carry a width axis.
The 45 tables hold 18 182 861 bytes at five significant digits, under the
20 MB that a test holds them to, and ``make gmid`` regenerates them.

The fingers swept for each flavour are listed below.
A width of 0.55 µm stands in for 0.5 µm, which has no bin of its own.

.. list-table::
   :header-rows: 1
   :widths: 18 16 66

   * - Flavour
     - Width (µm)
     - Lengths (µm)
   * - nfet_01v8_lvt
     - 0.42, 0.55
     - 0.15
   * - nfet_01v8_lvt
     - 1
     - 0.15, 0.25, 0.5, 1, 2, 4, 6
   * - nfet_01v8
     - 0.42, 0.55
     - 0.5, 2, 4
   * - nfet_01v8
     - 1
     - 0.15, 0.5, 1, 2, 4, 8
   * - nfet_03v3_nvt
     - 0.42
     - 0.5
   * - nfet_03v3_nvt
     - 1
     - 0.5, 0.9

The longest low-Vt bin at 1 µm of width ends at 6 µm. Regular fingers of
16 µm are not swept: the kit bins no length between 8 and 20 µm, and its
20 µm bin holds the 0.42 µm width alone, so the regular lengths end at
8 µm rather than the 16 µm that the sizing issue asked for.

The grid of each flavour spans the biases at which the column uses it,
because the reader never extrapolates. The grids are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 22 18 24

   * - Flavour
     - VDS (V)
     - VSB (V)
     - VGS (V)
   * - nfet_01v8_lvt
     - 0.05, 0.4, 0.6, 1.1, 1.6
     - 0, 0.6, 1.2, 1.5
     - 0.2 to 1.6 in 50 mV
   * - nfet_01v8
     - 0.05, 0.2, 0.4, 0.6, 1.1, 1.6
     - 0, 1.0
     - 0.2 to 1.5 in 50 mV
   * - nfet_03v3_nvt
     - 0.05, 0.4, 1.1
     - 0, 0.9, 1.8
     - -0.8, then 0 to 1.5 in 50 mV

The follower's source runs from about 0.25 V at full signal to 1.35 V in
the dark for a finger of 0.15 µm, and its drain-source voltage to 1.55 V,
so the low-Vt table takes VSB to 1.5 V and VDS to 1.6 V.
M6's drain is swept closely below 0.6 V, where its output conductance
changes by decades as it leaves saturation.
RST's source rises to VRST at the end of a reset, so the native table takes
VSB to 1.8 V, and one point deep off (-0.8 V) gives its overlap capacitance
alone.

The reader interpolates between grid points, linearly for the ratios,
capacitances and voltages, and on a log scale for the current and the noise,
which rise by a decade every 70 to 90 mV in weak inversion.
A bias outside the grid, or a width or length not swept, is an error: the
reader does not interpolate between fingers.
A test regenerates the low-Vt slice at tt_27 of the 0.42 x 0.15 µm finger
in CI and holds it to the committed table within 1 %, and a second,
hand-written deck holds one point of the 1 x 0.5 µm finger (VGS 0.9 V,
VDS 1.1 V) to the table within 1 % in ID, 3 % in gm/ID and Cgg, and 1 % in
the noise.
The kit's native thermal noise model goes negative in the linear region at
VDS = 0.05 V, and those native rows are written as ngspice gives them.


2. The sizing model
===================

src/sizing.rs evaluates a ``ColumnSizing`` at one corner from the three
tables of that corner, in the order below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Step
     - Model
   * - mirror
     - the reference's gate voltage at IBIAS, diode-connected, and M6's
       current at that gate voltage and the column's level
   * - operating point
     - the column level where the SF's current, with RS's drop between its
       source and the column, equals M6's and M7's; RS is read as a channel
       conductance at 50 mV of VDS. M7 below the table's lowest gate voltage
       (0.2 V) carries a few nA or less and is taken as off
   * - small signal
     - gain, output conductance and bandwidth at the column from gm, gmb and
       gds of the SF, RS's channel conductance and its transconductance
       (its source is the column), and M6 and M7. The column carries 4 pF,
       CS, 0.1 pF of wiring and M7's gate
   * - FD capacitance
     - Cgs(1 - As) with As the SF's source gain, plus Cgd and Cgb of the SF,
       the overlaps of the off TX and RST, the two n+ strips on the FD and
       the added FD capacitance
   * - noise
     - the SF, RS, M6 and M7 channels and the mirror (reference and filter
       resistor through the filter on M6's gate) integrated from 1 kHz to
       100 MHz with the FD floating, so that the SF gate follows its source
       by k = Cgs/(Cgs + C other)
   * - reset
     - the FD charged through RST for the reset width from the full-signal
       level, then lowered by RST's overlap feedthrough and half the channel
       charge left under it
   * - barrier
     - the photodiode charged from 0.2 V through TX at VTXH for the 300 ns
       transfer
   * - transfer lag
     - TX ends every transfer in weak inversion, so the photodiode keeps
       charging whenever TX conducts again. On the same charging curve, the
       electrons that each lit frame of the transfer bench loses against
       its dark point, from the levels after one transfer, after a transfer
       and two photodiode resets of t_pdr, and after two transfers and two
       resets
   * - swing
     - from the dark level to the full-signal level, which is the barrier
       plus 50 mV, or the FD level that holds the column at 0.21 V if that is
       higher (M6 saturated with at least 0.1 V of margin in the deck)
   * - rows
     - noise and bandwidth as above; conversion gain A q / CFD at the dark
       level; nonlinearity as the largest deviation from the least-squares
       line over the transfer bench's frames of 2 500 electrons, with the
       incremental gain rising linearly from the dark to the full level and
       every lit frame short by the transfer lag; supply
       current as the SF's current and IBIAS plus three sigma of the kit's
       threshold mismatch of SF, M6, its reference and M7
   * - windows
     - the slew of the column on M6 and M7 from the dark to the full level,
       plus seven charge-response time constants at full signal

``ferry size`` prints the committed sizing, every predicted figure at every
corner, each row's worst corner with its margin, and with --sweep the share
curve of section 7.3.
Its exit status is 0 when every row is predicted met at every corner, 1
when a row is predicted to miss, with a line for each missed row and corner,
and 2 when it cannot predict (a table refused, a NaN figure, a wrong
option). On the committed sizing it exits 1, for the nonlinearity alone.

Attempt 1 predicted the nonlinearity as (r - 1)/(6 (r + 1)), with r the
ratio of the incremental conversion gain at full signal to that in the dark,
and had no transfer lag. Sections 3 to 6 keep its figures as recorded.


3. Attempt 1: the sizing
========================

Attempt 1's sizing, committed on 428d2c4, is listed below with the reason
for each value.

.. list-table::
   :header-rows: 1
   :widths: 22 28 50

   * - Device or level
     - Value
     - Reason
   * - SF, nfet_01v8_lvt
     - 3 fingers of 1 x 0.5 µm
     - gm for the bandwidth at the slow hot corners
   * - RS, nfet_01v8_lvt
     - 3 fingers of 1 x 0.15 µm
     - a few tens of mV of drop at 8 µA
   * - TX, nfet_01v8
     - 1 finger of 1 x 0.5 µm
     - barrier 0.64 to 0.86 V under VTXH
   * - RST, nfet_03v3_nvt
     - 1 finger of 1 x 0.5 µm
     - dark level 1.69 to 1.71 V after a 1 µs reset
   * - M6, nfet_01v8
     - 3 fingers of 1 x 2 µm from a 1-finger reference
     - 1.5 µA from IBIAS of 0.5 µA
   * - M7, nfet_01v8_lvt
     - 1 finger of 1 x 4 µm
     - the weakest M7 of the tables, still 80 % of the dark current at tt_27
   * - filter on M6's gate
     - res_high_po_0p35 of 1 000 µm, MIM of 40 x 40 µm
     - a pole near 50 kHz, so the mirror adds 11 to 17 µVrms
   * - VTXH, VRST
     - 1.25 V, 1.8 V
     - the swing at the hot corners
   * - added FD capacitance, CS
     - 1.5 fF, 0.5 pF
     - noise against conversion gain, and the column's load
   * - SHR and SHS windows
     - 0.5 µs, 3.5 µs
     - above the predicted seven charge-response time constants at the dark
       level and the slew plus seven at full signal (at most 3.35 µs, at
       fs_27), which a test holds at every corner
   * - reset width
     - 1 µs
     - with 200 ns the column was still rising when RST fell at fs_m40 and
       ss_m40, and the floating FD followed it to 1.91 and 1.79 V

No point searched holds every row (section 4). This one comes nearest on
the two rows that the deck measures directly, integrated noise and
bandwidth, and keeps the supply current inside its limit with three sigma.
M7's share is therefore not yet the one that architecture section 3.6 asks
for, and the chosen point is attempt 1 on the rows it misses.


4. Attempt 1: search and the share of M7
========================================

``cargo run --release --example size_search`` predicts 1 920 points around
the committed sizing (SF of 2 to 6 fingers, M6 of 1 to 4 fingers, IBIAS of
0.5 or 1 µA, five M7s, added FD capacitance of 0 to 2.5 fF, CS of 0.5 to
1.5 pF) at all 15 corners.
771 points lie inside the tables at every corner, and the others put the
follower's source above 1.2 V somewhere.
The least-bad point misses its worst row (nonlinearity at fs_m40) by 32 %,
and the committed one misses the nonlinearity by more, but the noise by less
(search.txt of the recorded run).

With the other sizes committed, the share of M7 at tt_27 is swept below by
M6's fingers and M7's size. Each margin is the row's worst corner, and the
last column is the least loss of dark bandwidth without M7 over the corners
where the column without M7 stays inside the tables.

.. include:: sizing_tables.rst
   :start-after: .. _share:
   :end-before: .. _share_2:

A stronger M7 widens the bandwidth and the noise margin but worsens the
conversion gain and the nonlinearity, and more M6 current costs noise
through the mirror and the supply current. M7 cannot be made weaker than one
finger of 1 x 4 µm from these tables, so shares below 0.34 are not reached.
Without M7, and with M7 of two fingers or more, the column sits above the
tables' source bias at some corner and the point is not predicted.


5. Attempt 1: headroom and figures at 15 corners
================================================

tb/sizing/corner.sp holds one sized pixel on the column load at one corner,
with the FD held through a noiseless 1e10 H inductor switched in only after
the reset transient, as architecture section 2 describes.
checks/sizing_deck.py runs it at every corner and the mismatch deck at tt_27
(100 fixed seeds).
The hold branch carried at most 0.114 fA during the reset transients,
against the 1 pA limit.

The levels of the committed sizing are listed below.

.. include:: sizing_tables.rst
   :start-after: .. _headroom:
   :end-before: .. _figures:

M6 keeps at least 0.107 V of VDS over its VDSAT at the full-signal level at
every corner, and the column swings at least 0.580 V.
The figures of the rows on the deck are listed below.

.. include:: sizing_tables.rst
   :start-after: .. _figures:
   :end-before: .. _comparison:

The row status of the committed sizing at its worst corner, from the deck
where it measures the row and from the tables' prediction where it does not,
is listed below. No limit is eased.

.. list-table::
   :header-rows: 1
   :widths: 20 20 14 12 34

   * - Row
     - Worst corner, figure
     - Limit
     - Margin
     - Source
   * - integrated_noise
     - sf_85, 65.9 µVrms
     - ≤ 60 µVrms
     - -9.8 %
     - deck; all five 85 °C corners miss
   * - bandwidth
     - ss_85, 4.25 MHz
     - ≥ 4 MHz
     - +6.1 %
     - deck
   * - conversion_gain
     - fs_m40, 15.5 µV/e-
     - ≥ 20 µV/e-
     - -22 %
     - deck, A q / CFD at the dark level
   * - output_swing
     - sf_85, 0.580 V
     - ≥ 0.5 V
     - +16 %
     - deck, column dark to full
   * - nonlinearity
     - fs_m40, 4.0 %
     - ≤ 2 %
     - -102 %
     - prediction, r = 1.64
   * - supply_current
     - sf_m40, 11.2 µA with 3 sigma
     - ≤ 12 µA
     - +6.6 %
     - prediction; the deck gives 10.5 µA and a sigma of 0.136 µA at tt_27

The transfer bench of the column schematic will measure the conversion gain
and the nonlinearity as the specification defines them, over the swing, so
these two figures are the tables' estimates until then.
The deck's noise with the photodiode at 0 V rather than at its barrier
reaches 290 µVrms at sf_85, from the off TX's leakage into the floating FD
(out_full_pd_uvrms in measured.txt), which the noise bench must keep out by
its photodiode's state.


6. Attempt 1: predictions against the deck
==========================================

``checks/sizing_deck.py compare`` holds the sizing's predictions to the deck
at tt_27 and at the worst predicted corner of each row (ss_85, sf_85,
fs_m40, sf_m40): gm, ID, gmb and Cgs of the SF and M7 within 10 %,
bandwidth within 15 %, integrated noise within 25 %, the gains and FD
capacitances at both ends within 15 %, and the supply current's sigma at
tt_27 within 30 %.
All 71 figures hold. The largest error is -7.0 % in the SF's current at
fs_m40, where the predicted dark FD level is 7 mV low.

.. include:: sizing_tables.rst
   :start-after: .. _comparison:
   :end-before: .. _share:

Two model errors were found by this comparison and mended before the run
above. The first prediction put the bandwidth 15 to 27 % low and the dark
gain 20 to 22 % high at the slow corners, because RS was read as a plain
resistor. RS's source is the column, so its gate drive rises as the column
falls, and its transconductance adds about 25 µS to the column's load; the
model now counts it. The second predicted the FD after reset 0.3 V low,
because RST's gate capacitance at 0 V of VGS is mostly channel. The overlap
is now read deep off, and half the channel charge is added to the
feedthrough.


7. Attempt 2
============

Attempt 2 holds the integrated noise, the bandwidth, the conversion gain,
the swing and the supply current on the column schematic at all 15 corners,
and chooses M7's share as architecture section 3.6 asks. The nonlinearity
is missed at every corner, by the photodiode's transfer lag (section 7.6).
Every figure of this section is from one of three records, each named
where it is used:

- runs/2026-12-24-sizing-19bdad6: ``make sizing-deck`` (the deck at all 15
  corners and its mismatch run at tt_27), ``ferry size --sweep`` and
  ``cargo run --release --example size_search``, kept by
  ``make sizing-record`` on commit 19bdad6;
- runs/2026-12-24-column-af08b9d: ``make signoff``, ``make characterise``
  and ``make column-record`` on commit af08b9d;
- the .ci/run of a clean clone of af08b9d, for the fault.

Commit 19bdad6 differs from af08b9d only in the record's collector, its
tests and the Makefile, so both run the same sizing.


7.1 What changed and why
------------------------

Attempt 1 agreed with its deck within 1 to 11 %, so its misses came from
the space searched rather than from the model. That space put every device
on fingers of 1 µm, held the SF at L = 0.5 µm, M7 at low Vt and M6 at
L ≤ 2 µm. Attempt 2 changes the following.

.. list-table:: Changes from attempt 1
   :header-rows: 1
   :widths: 26 74

   * - Change
     - Reason
   * - width axis in the tables, low-Vt lengths from 0.15 µm, source bias
       to 1.5 V (section 1)
     - the narrow bins change the threshold and the current per width, and
       a short SF sits higher in the dark
   * - the SF at L = 0.15 µm
     - its predicted Cgs falls from 6.4 to 6.9 fF to 2.0 to 2.2 fF
       (predicted.json of both records), so the floating FD follows the
       column less, and the noise at the column falls as the conversion
       gain rises
   * - M6 and its reference as units of 1 x 8 µm
     - a long unit has little gm per current, so the mirror's thermal and
       flicker noise on the column falls
   * - RS of 6 fingers at 0.15 µm
     - less drop and more transconductance at the column, for the
       bandwidth at ss_85
   * - M7 of either flavour, and the photodiode reset of 50 ns (t_pdr, now
       a parameter of the sizing written into the benches)
     - a weaker M7 for the share sweep; a shorter reset lowers the transfer
       lag a little
   * - the transfer lag and the fitted nonlinearity in the model (section 2)
     - attempt 1's estimate did not see the lag that the transfer bench
       measured

The issue asked for regular lengths up to 16 µm. The kit bins none between
8 and 20 µm at a width of 1 µm, so M6 and a regular M7 end at 8 µm.


7.2 Search
----------

``cargo run --release --example size_search`` predicts the grid below at
all 15 corners (search.txt of runs/2026-12-24-sizing-19bdad6).

.. list-table:: Grid of the search
   :header-rows: 1
   :widths: 24 76

   * - Part
     - Values searched
   * - SF
     - low-Vt or regular, L of 0.15 or 0.5 µm, 2 to 4 fingers of 1 µm
   * - RS
     - 3 or 6 fingers of 1 x 0.15 µm, low-Vt
   * - M7
     - none, regular 1 x 8, 1 x 4, 1 x 2 µm, low-Vt 1 x 6, 1 x 4, 1 x 2 µm
   * - M6
     - 2, 4 or 6 units of the reference, at L of 2 or 8 µm
   * - added FD capacitance
     - 0, 1.5 or 2.5 fF, below the 4 fF that architecture section 3.6
       found too much for the conversion gain
   * - CS
     - 0.25 or 0.5 pF

Of 6 048 points, 2 998 are predicted at every corner and 3 050 leave the
tables at some corner. Over the rows that the share holds (section 7.3),
the committed point keeps 0.6 % beyond their margins, on the bandwidth at
ss_85. Two points keep 2.9 %: the committed one with CS of 0.25 pF
(section 7.4 gives the reason against it), and an SF of 4 fingers with the
regular M7 of 1 x 4 µm. The share is chosen on the committed SF of 3
fingers, where the regular M7 carries the lower share (section 7.3). Over
all six rows the least-bad point misses by 48.9 %, on the nonlinearity at
sf_85, and it has no M7, which the bandwidth row needs at the slow corners.


7.3 Share of M7
---------------

With the other sizes as committed, ``ferry size --sweep`` predicts the
share of the dark current that M7 carries at tt_27 for each M7 and 1 to 8
units of M6. Each figure is the row's worst corner; the supply current
carries three sigma of the kit's threshold mismatch. The bandwidth without
M7 is the least over the corners, and the loss is taken against the
bandwidth with M7 at the same corner.
A point holds when every row keeps a margin of at least the prediction
tolerance plus the shift expected from extraction (SHARE_MARGINS in
src/sizing.rs): 10 % on the noise, the bandwidth, the conversion gain and
the swing, 5 % on the supply current with its three sigma. The
nonlinearity is printed and not held, because no share holds it.
The curve of runs/2026-12-24-sizing-19bdad6 is given below.

.. include:: sizing_tables.rst
   :start-after: .. _share_2:
   :end-before: .. _figures_2:

Three points hold: regular M7 of 1 x 4 µm on 6 units (share 0.59), and
low-Vt M7 of 1 x 6 µm on 6 and on 7 units (0.61 and 0.57). The largest
share that holds is low-Vt 1 x 6 µm on 6 units, 0.61, and it is committed
in ``chosen()`` as a fixed parameter with this reason. A test runs the
sweep on the committed tables and fails if its choice differs from the
committed one, so a change of the tables cannot move it silently.
At that share the predicted bandwidth without M7 is 2.08 MHz at its worst
corner, and removing M7 costs at least 50 % of the dark-level bandwidth.


7.4 The committed sizing
------------------------

The sizing of attempt 2 is listed below.

.. list-table:: The committed sizing, attempt 2
   :header-rows: 1
   :widths: 22 34 44

   * - Device or level
     - Value
     - Reason
   * - SF, nfet_01v8_lvt
     - 3 fingers of 1 x 0.15 µm
     - small gate capacitance (section 7.1), gm for the bandwidth
   * - RS, nfet_01v8_lvt
     - 6 fingers of 1 x 0.15 µm
     - the bandwidth at ss_85
   * - TX, nfet_01v8
     - 1 finger of 1 x 0.5 µm
     - as attempt 1
   * - RST, nfet_03v3_nvt
     - 1 finger of 1 x 0.5 µm
     - as attempt 1
   * - M6, nfet_01v8
     - 6 units of 1 x 8 µm from a 1-unit reference
     - the share's choice, 3 µA from IBIAS of 0.5 µA
   * - M7, nfet_01v8_lvt
     - 1 finger of 1 x 6 µm
     - the share's choice, 0.61 of the dark current at tt_27
   * - VTXH, VRST
     - 1.25 V, 1.8 V
     - as attempt 1
   * - added FD capacitance, CS
     - 1.5 fF, 0.5 pF
     - noise against conversion gain; CS of 0.25 pF gains 2.9 % on the
       share rows in the search, but samples a kT/C of 129 µVrms at
       27 °C against 91 µVrms at 0.5 pF
   * - photodiode, reset, t_pdr
     - 2 x 2 µm, 1 µs, 50 ns
     - as attempt 1; t_pdr for the transfer lag
   * - SHR and SHS windows
     - 0.5 µs, 3.5 µs
     - as attempt 1; a test holds them above the predicted settling at
       every corner


7.5 Predictions, deck and sign-off
----------------------------------

The deck of runs/2026-12-24-sizing-19bdad6 gives the figures below at
every corner.

.. include:: sizing_tables.rst
   :start-after: .. _figures_2:
   :end-before: .. _headroom_2:

Its headroom is given below.

.. include:: sizing_tables.rst
   :start-after: .. _headroom_2:
   :end-before: .. _comparison_2:

``checks/sizing_deck.py compare`` holds the predictions to the deck with
the tolerances of section 6. All 71 figures hold; the largest error is
+8.8 % in the SF's gmb at ff_m40 (compare.txt of the same record).

.. include:: sizing_tables.rst
   :start-after: .. _comparison_2:
   :end-before: .. _side_2:

Each row at its worst corner is given below: as ``ferry size`` predicts it
(size.txt of runs/2026-12-24-sizing-19bdad6), on the deck of the same
record, and as ``signoff run`` measures it on the column schematic with the
real benches (figures.json of runs/2026-12-24-column-af08b9d). The deck
does not run the transfer, so it gives no nonlinearity; its swing is the
column's span from the dark to the full-signal level, and its supply
current is the corner's current plus three sigma of the tt_27 mismatch run.
Sign-off's supply current is the nominal current at each corner.

.. include:: sizing_tables.rst
   :start-after: .. _side_2:
   :end-before: .. _end:

Sign-off passes five of the six rows on the items ROW/schematic at all 15
corners, with margins of 12.5 % on the noise, 15.5 % on the bandwidth,
27.5 % on the conversion gain, 35.2 % on the swing and 17.9 % on the supply
current.


7.6 Nonlinearity, attempt 2 on the row
--------------------------------------

The nonlinearity on the column schematic is 2.95 to 4.24 %, worst at fs_27
(runs/2026-12-24-column-af08b9d), against 3.4 to 6.6 % in attempt 1. It is
the best figure reached, and the row stays in signoff/pending as attempt 2.

TX ends every transfer in weak inversion, where its current falls by e for
every n Vt that the photodiode rises. The photodiode's level after a
transfer therefore grows with the logarithm of the time for which TX has
conducted, and every later transfer, photodiode reset or dark read
continues the same curve. The transfer bench's dark point follows a
transfer and two photodiode resets, and each lit frame follows a lit
transfer, a dark read and two resets, so each lit frame leaves at least
C_PD n Vt ln 2 behind. The model's lag is 937 to 1 344 electrons a frame
(size.txt), 0.37 to 0.54 of the bench's first step of 2 500 electrons,
and the schematic's first two lit frames give a conversion gain 17 % below
to 1 % above the fitted one (cg_first_uv_per_e against cg_uv_per_e in
figures.json).
The lag is a fraction of about n Vt ln(t2/t1) over the photodiode's span,
3 to 4 %, which bends the first frames by 2.5 to 5 %.
The steps tried are listed below. The first three were exploration runs of
the transfer bench on the schematic, which are not kept as records, so
their results are given without figures.

.. list-table:: Steps tried against the transfer lag
   :header-rows: 1
   :widths: 40 60

   * - Step
     - Result
   * - a ramp on TX instead of a step
     - no change: the weak-inversion solution is additive in the time
       that TX conducts, whatever its shape
   * - a photodiode reset of 20 ns rather than 300 ns
     - lowered the nonlinearity a little, far from enough; 50 ns is
       committed
   * - a lower VTXH for the photodiode reset
     - no gain; the transfer still ends in weak inversion
   * - the SF, M6 and M7 of section 7.4
     - 2.95 to 4.24 % on the schematic (runs/2026-12-24-column-af08b9d),
       against 3.4 to 6.6 % in attempt 1

A fill of the photodiode before each transfer would clear the lag, but the
pixel has no path for it: VRST is fixed at 1.8 V and the FD sits above the
photodiode. Attempt 1's column record (runs/2026-12-24-column-82a2298)
fitted from the second lit frame on, leaving the lag out, gave 0.4 to
3.2 %.


7.7 SF fault
------------

sf_half_width halves the SF's finger to 0.5 µm in the sizing, and with it in
the pixel that ferry writes. Sign-off runs the bandwidth row alone on it, and
catches it there: 3.998 MHz at ss_85 against 4 MHz, one corner and 0.05 %
under the limit (faults stage of the .ci/run of af08b9d). The catch is thin.
Every bench was also run on the halved SF (runs/2026-12-24-fault-19bdad6).
Of the five rows that the sizing holds, only the bandwidth falls under its
limit. The noise rises to 55.4 µVrms at sf_85, and the conversion gain
(at least 30.1 µV/e-), the swing (at least 0.689 V) and the supply current
(at most 8.15 µA) still hold. The nonlinearity misses with or without the
fault (2.84 to 4.42 %).


8. Left open
============

The nonlinearity remains pending on the schematic, with attempt 2 recorded
here, and every binding row waits for the column's layout and extraction.
Not yet done are a third attempt on the nonlinearity (a pixel with a path
that clears the transfer lag, or a bench sequence that the architecture
allows and that does not continue the transfer), the SHS and SHR windows
confirmed by the transfer bench, and the regular lengths of 16 µm that the
kit does not bin.
The deck runs the column load with an ideal CS and an ideal added FD
capacitor; the column schematic draws them as MIM and FD diffusion.
