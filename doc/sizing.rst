..
   ----------------------------------------------------------------------------
   sizing.rst : gm/ID tables and the column's sizing, attempt 1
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
This document records the first attempt. The predictions agree with the
deck within every tolerance, but no sizing searched holds every binding row,
so the rows stay open.

Every figure below is from the runs recorded in
runs/2026-12-24-sizing-428d2c4, made on commit 428d2c4 on 2026-12-24 with
``make sizing-deck``, ``ferry size --sweep`` and
``cargo run --release --example size_search``.
The tables of sections 4 to 6 are written from that folder by
doc/sizing_tables.py into sizing_tables.rst.


1. gm/ID tables
===============

``ferry gmid`` writes one ngspice deck for each flavour and corner, runs
them with one thread each on a pool of workers, and writes data/gmid, one
file of whitespace-separated columns for each flavour and corner with a
header naming the command, model, corner and finger width.
Each file sweeps one finger of 1 µm, the width that every device of the
column is drawn in, and gives ID/W, gm/ID, gds/ID, gmb/gm, Cgg/W, Cgs/W,
Cgd/W (overlap included), the threshold, VDSAT and the drain-current noise
density at 1 kHz and 1 MHz per µm.
``make gmid`` regenerates all 45 tables in about 110 s on two cores, and
they hold 4 674 761 bytes at five significant digits.

The grid of each flavour spans the biases at which the column uses it,
because the reader never extrapolates. The grids are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 20 22 18 24

   * - Flavour
     - Lengths (µm)
     - VDS (V)
     - VSB (V)
     - VGS (V)
   * - nfet_01v8_lvt
     - 0.15, 0.5, 2, 4
     - 0.05, 0.6, 1.1, 1.6
     - 0, 0.6, 1.2
     - 0.2 to 1.6 in 50 mV
   * - nfet_01v8
     - 0.5, 2
     - 0.05, 0.2, 0.4, 0.6, 1.1, 1.6
     - 0, 1.0
     - 0.2 to 1.5 in 50 mV
   * - nfet_03v3_nvt
     - 0.5, 0.9
     - 0.05, 0.4, 1.1
     - 0, 0.9, 1.8
     - -0.8, then 0 to 1.5 in 50 mV

The follower's source runs from about 0.25 V at full signal to 1.0 V in the
dark, and its drain-source voltage to 1.55 V, so the low-Vt table takes VSB
to 1.2 V and VDS to 1.6 V rather than only the 0 V and 0.85 V of source
bias first planned.
M6's drain is swept closely below 0.6 V, where its output conductance
changes by decades as it leaves saturation.
RST's source rises to VRST at the end of a reset, so the native table takes
VSB to 1.8 V, and one point deep off (-0.8 V) gives its overlap capacitance
alone.

The reader interpolates between grid points, linearly for the ratios,
capacitances and voltages, and on a log scale for the current and the noise,
which rise by a decade every 70 to 90 mV in weak inversion.
A bias outside the grid, or a length not in the table, is an error.
A test regenerates the low-Vt slice at tt_27 and L = 0.5 µm in CI and holds it
to the committed table within 1 %, and a second, hand-written deck holds one
point (VGS 0.9 V, VDS 1.1 V) to the table within 1 % in ID, 3 % in gm/ID and
Cgg, and 1 % in the noise.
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
   * - swing
     - from the dark level to the full-signal level, which is the barrier
       plus 50 mV, or the FD level that holds the column at 0.21 V if that is
       higher (M6 saturated with at least 0.1 V of margin in the deck)
   * - rows
     - noise and bandwidth as above; conversion gain A q / CFD at the dark
       level; nonlinearity (r - 1)/(6 (r + 1)) with r the ratio of the
       incremental conversion gain at full signal to that in the dark; supply
       current as the SF's current and IBIAS plus three sigma of the kit's
       threshold mismatch of SF, M6, its reference and M7
   * - windows
     - the slew of the column on M6 and M7 from the dark to the full level,
       plus seven charge-response time constants at full signal

``ferry size`` prints the committed sizing, every predicted figure at every
corner, each row's worst corner with its margin, and with --sweep the share
curve of section 4.
It fails when a row is predicted to miss, which it now is.


3. The committed sizing
=======================

The committed sizing is listed below with the reason for each value.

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


4. Search and the share of M7
=============================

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

A stronger M7 widens the bandwidth and the noise margin but worsens the
conversion gain and the nonlinearity, and more M6 current costs noise
through the mirror and the supply current. M7 cannot be made weaker than one
finger of 1 x 4 µm from these tables, so shares below 0.34 are not reached.
Without M7, and with M7 of two fingers or more, the column sits above the
tables' source bias at some corner and the point is not predicted.


5. Headroom and figures at 15 corners
=====================================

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


6. Predictions against the deck
===============================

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


7. Left open
============

The binding rows remain pending. The sizing study is open with attempt 1 as
recorded here: no searched sizing holds the integrated noise at the hot
corners together with the conversion gain and the nonlinearity, and the
share of M7 is not chosen by section 3.6 of the architecture.
Not yet done are the next attempts (wider devices, other lengths, a thick
RS or an M7 of other flavour, more FD capacitance traded against the
conversion gain), the share point with its margin over the prediction
tolerance, the SHS and SHR windows confirmed by the transfer bench, and the cover
of the review's findings by the column's benches.
The deck runs the column load with an ideal CS and an ideal added FD
capacitor, which the column schematic will draw as MIM and FD wiring.
