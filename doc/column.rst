..
   ----------------------------------------------------------------------------
   column.rst : readout column schematic at 15 corners
   ----------------------------------------------------------------------------

=================================================
Readout column, schematic datasheet
=================================================

The readout column holds four pixels on one column line, the M6/M7 column
load with its filtered bias mirror, and the CDS column.
The crate writes each part as a SPICE subcircuit from the committed sizing
(Column sizing, section 7.4), built from the primitives' own circuit
descriptions, so the layouts that follow read the same sizes.
No cell is laid out yet. Sign-off therefore holds the schematic of column to
every row of the specification at all 15 corners (the items ROW/schematic),
and this datasheet gives those figures.
Every figure below comes from the recorded run 2026-12-24-column-af08b9d:
make signoff on a fresh clone of af08b9d on six cores, and the
characterisation that followed it in the same clone (make characterise).
Both are kept in runs/2026-12-24-column-af08b9d. The run times of section 6
are from a .ci/run on another fresh clone of af08b9d on two cores.


1. Cells
========

The six cells are written by ferry build into build/spice, beside
readout_levels.spice, which carries the sizing's levels and windows to the
benches.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Cell
     - Contents
   * - pixel
     - photodiode 2 x 2 µm (diode_pw2nd_05v5), TX nfet_01v8 1 x 1/0.5 µm,
       RST nfet_03v3_nvt 1 x 1/0.5 µm, SF nfet_01v8_lvt 3 x 1/0.15 µm, RS
       nfet_01v8_lvt 6 x 1/0.15 µm. The added FD capacitance (1.5 fF at the
       dark level) is a 1.31 µm square of n+ diffusion joined to TX's drain,
       counted in that drain's area and perimeter.
   * - column_load
     - mirror reference nfet_01v8 1 x 1/8 µm on IBIAS, M6 6 x 1/8 µm on the
       filtered gate, two tied-off dummy fingers, the filter of ten 0.35 x
       100 µm res_high_po segments and 2 x 2 MIM units of 20 µm (3.2 pF),
       and M7 nfet_01v8_lvt 1 x 1/6 µm diode-connected on COL
   * - column_load_nom7
     - column_load without M7
   * - cds
     - CR and CS, each 2 x 2 MIM units of 7.905 µm (0.50 pF) in a ring of
       dummy units, behind an nfet_01v8 switch of 1/0.15 µm from COL, with a
       dummy of 0.5/0.15 µm on the capacitor's side driven by the complement
   * - column
     - pixels XP0 to XP3 on COL, column_load and cds
   * - column_nom7
     - column with column_load_nom7

The ports of the column are listed below. Those of the pixel follow the
architecture, section 1.1. SHRB and SHSB are the complements of SHR and SHS,
which the half-size dummies need, so the CDS column carries both clocks of
each sampling phase.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Port
     - Direction
     - Function
   * - VDD, VRST
     - supply
     - SF drains and reset drains, 1.8 V
   * - VSS
     - supply
     - p-well and substrate
   * - IBIAS
     - input
     - reference current of the bias mirror, 0.5 µA
   * - COL
     - output
     - column line
   * - VR, VS
     - output
     - CR and CS, the CDS pair
   * - SHR, SHRB, SHS, SHSB
     - input
     - sampling clocks and their complements
   * - TXn, RSTn, RSn
     - input
     - row lines of row n, 0 to 3

No cell holds an ideal element or a multiplier. The four pixels are four
instances.


2. Benches
==========

The benches are plain ngspice decks in tb/column, which signoff runs at every
corner with the 4 pF column load as cload. Each includes supplies.spice,
which feeds the column and idles rows 1 to 3 (RS and TX off, RST on), and
hold.spice, which holds the FD and the photodiode of row 0 through noiseless
1e10 H inductors behind switches.
Since dbc6a39 each switch is a behavioural current, which adds no noise.
In run 2026-12-24-column-af08b9d, on which this datasheet rests, they were
ngspice sw elements, which .noise took in their open state, and the noise
figures below carry 0.37 to 0.70 µVrms of their off resistance's noise
(Analytic noise model, section 4).

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - Bench
     - Figures
     - Operation
   * - ac
     - bw_mhz, bw_charge_mhz, bw_mid_mhz, bw_full_mhz, gain, cfd_ff, idd_ua
     - Finds the photodiode barrier on a pixel of its own, the full-signal FD
       level and the FD level when SHR would sample after a reset from full
       signal (held.spice). Stops the run if the open hold branch carries
       more than 1 pA during that reset. Holds the FD there, with RST off,
       row 0 selected and CS closed, and injects 1 A of ac current into the
       FD. bw_mhz is the -3 dB point of v(col)/v(fd) against 100 kHz,
       bw_charge_mhz that of the column's response to the injected charge,
       and cfd_ff the FD capacitance that the current sees at 100 kHz.
   * - noise
     - out_uvrms
     - The same hold, .noise at COL from 1 kHz to 100 MHz
   * - transfer
     - cg_uv_per_e, swing_v, nonlin_pct, dr_db, settle_mv
     - The read sequence of the architecture, section 1.4, over a first dark
       read and then 16 lit frames of 2,500 electrons per step, each after a
       dark read. tb/column/transfer_post.py computes the figures from the
       samples, and dr_db takes the noise of the held read at the second
       dark read's levels.
   * - cds
     - offset_mv
     - Two dark reads with the transfer bench's sequence. The figure is the
       second read's v(vr) - v(vs), over 40 mismatch samples at tt_27, and
       over 300 in make characterise.
   * - ac_nom7, noise_nom7
     - as ac and noise
     - The same decks on column_nom7, run by make characterise

The long forms (--at long=1, run by make characterise) take 200 points per
decade in ac, 100 in noise, and 40 lit frames of 1,000 electrons in
transfer.

The read sequence of every transfer sub-frame is given below. The photodiode
reset (RST and TX together) lasts the sizing's t_pdr, and the exposure
window lies between it and the read.

.. list-table::
   :header-rows: 1
   :widths: 36 16 48

   * - Step
     - Width
     - Lines high
   * - photodiode reset
     - 50 ns
     - RST, TX at VTXH (1.25 V)
   * - exposure
     - 1 µs
     - none, photocurrent on
   * - select
     - 100 ns
     - RS
   * - reset FD
     - 1 µs
     - RS, RST
   * - sample reset level
     - 0.5 µs
     - RS, SHR
   * - transfer
     - 300 ns
     - RS, TX at VTXH
   * - sample signal level
     - 3.5 µs
     - RS, SHS

Each edge takes 1 ns, and 20 ns separate the steps around the exposure.
The electrons of a frame are the photocurrent times the exposure window's
area over q.

Two rules of the transfer figures are the project's reading of the
architecture, section 2. The swing ends at the first frame whose step falls
below half of the conversion gain after the steps have first reached that
half. The first lit frames sit in the photodiode's transfer lag (section 5)
and would otherwise end the swing at its first step, and the nonlinearity
still counts them. The fit starts from the median of the steps that reach a
quarter of the steepest. The photocurrent fades out as the photodiode falls
from 0.07 V to 0.09 V of forward bias, so the photodiode is full there.
ngspice stops every transient near 0.1 V of forward bias on the kit's
diode_pw2nd_05v5, where its sidewall capacitance (php of 0.2 V) passes fc
times php, while the real diode would hold charge to about 0.35 V of
forward bias. The swing that the bench finds where the photodiode fills
first is therefore the lower one.


3. Figures at every corner
==========================

The tables below are generated by doc/column_tables.py from the record.
The supply current is the DC current of VDD, VRST and the IBIAS reference at
the dark operating point. While RST is on, the column line sits higher and
M7 draws more.

.. include:: column_tables.rst

Against the table of predictions, the schematic's bandwidth lies within
-5.1 to +13.1 % of its prediction, the integrated noise 2.0 to 10.5 %
above, the supply current -11.5 to +5.4 %, the conversion gain -7.3 to
+20.9 %, the swing -7.8 to +27.9 % and the nonlinearity 0 to 46 % below.
The bandwidth without M7 lies within -5.3 to +9.4 % of its prediction.
Five rows hold at every corner and the nonlinearity is missed at every
corner (section 5).


4. Noise and bandwidth with and without M7
==========================================

M7 carries 0.61 of the dark current at tt_27 (Column sizing, section 7.3)
and raises the dark-level bandwidth by a factor of 2.1 to 3.0 over
column_nom7, as the table of section 3 shows: without M7 the bandwidth is
1.99 to 3.14 MHz, 52 to 67 % lower, and the bandwidth row holds only with
it. The integrated noise falls with M7 as well, from 49.1 to 68.5 µVrms
without it to 39.1 to 52.5 µVrms with it, where the architecture
(section 3.6) expected no fall: with M7 the follower runs at a higher
current, and the column's conductance grows with M7's. The noise row holds
with M7 at every corner and is missed without it at ff_27, sf_27 and the
five 85 °C corners. The paper's
trend (92 against 19 µVrms, 45 kHz against 4 MHz in its own process) shows
in direction, and its figures are comparisons only.


5. Transfer curve
=================

The transfer curve bends through a lag of the photodiode's transfer. The
transfer ends in weak inversion over the TX barrier, and the photodiode
level that a transfer reaches depends on how long TX has conducted before:
the photodiode reset and the dark read's transfer leave the photodiode
slightly above the level that the next transfer reaches from below, so
part of every lit frame stays behind and is cleared by the next reset.
The sizing's model puts the lag at 937 to 1,344 electrons a frame, and the
conversion gain of the first two lit frames lies 17 % below to 1 % above
the fitted one. The nonlinearity is 2.95 to 4.24 % over the corners,
worst at fs_27, against 3.4 to 6.6 % in the first sizing. Column sizing,
section 7.6, gives the analysis and the steps tried.
The swing ends after 20,000 to 35,000 electrons at 0.676 to 0.856 V, and
the conversion gain is 25.5 to 34.0 µV/e- against 20 µV/e- required.


6. Checks, faults and run time
==============================

The conversion-gain check (checks/conversion_gain.py, make check-cg, in make
test) computes A q/CFD from the ac bench's dark-level gain and FD capacitance
at tt_27 and compares it with the slope of the first two lit frames. The
record's result is given below.

.. include:: ../runs/2026-12-24-column-af08b9d/conversion_gain.txt
   :literal:

The sf_half_width fault halves the SF's finger width in the sizing, and
with it in the pixel that ferry writes. Sign-off plants it in a copy and
runs the bandwidth row alone. It is caught on the schematic, thinly: the
bandwidth falls to 3.998 MHz at ss_85, the one corner under 4 MHz (Column
sizing, section 7.7).

The recorded .ci/run took 596 s on two cores, of which the sign-off's spec
stage took 112 s and its fault stage 34 s (runs/2026-12-24-column-af08b9d,
ci_time.txt). make signoff, make characterise and the record took 233 s
together on six cores, outside CI.
