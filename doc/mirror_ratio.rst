..
   ----------------------------------------------------------------------------
   mirror_ratio.rst : extracted current mirror ratio at tt_27
   ----------------------------------------------------------------------------

=====================================
Current mirror ratio, tt_27 datasheet
=====================================

The current mirror is a row of sky130_fd_pr__nfet_01v8 units, each of two
fingers of 1 x 1 µm, placed as a palindrome about the row's centre with a
dummy at each end.
The input IN is diode-connected inside the cell, and every output shares its
gate.
The cells nfet_mirror_w1000_l1000_r1x2 and nfet_mirror_w1000_l1000_r1x4 give
one output of twice and four times the input's width.
Their ratio is judged here on the netlists that Magic extracts from the drawn
layout with wiring resistance and capacitance.


1. Cells and ports
==================

The two cells characterised here are listed below, with the widths of their
schematic netlists.

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 16 16

   * - Cell
     - N
     - IN (µm)
     - OUT1 (µm)
     - Dummy (µm)
   * - nfet_mirror_w1000_l1000_r1x2
     - 2
     - 2, nf = 2
     - 4, nf = 4
     - 2, nf = 2
   * - nfet_mirror_w1000_l1000_r1x4
     - 4
     - 2, nf = 2
     - 8, nf = 8
     - 2, nf = 2

Both cells have the ports below, in this order in their subcircuits.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Port
     - Function
   * - IN
     - input, drain and gate of the input device
   * - OUT1
     - output, drain of the output device
   * - S
     - common source, with the dummies' gates, drains and sources
   * - B
     - body, the p-tap ring


2. Bench
========

The deck tb/mirror/mirror_ratio.sp runs one cell at a time under the
conditions below.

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
   * - IN
     - ideal current source from a 1.8 V supply
   * - OUT1
     - held at V(IN) by a voltage-controlled source of gain 1, so that both
       devices see the same VDS
   * - S, B
     - 0 V
   * - Input current
     - 0.25, 0.5, 1, 2 and 4 µA, one operating point each
   * - Held output
     - V(OUT1) of 0.3, 0.6, 0.9 and 1.2 V at 1 µA in, for information

The cell under test is included through a wrapper subcircuit that the check
writes into build/mirror before each run.
Each run writes one table of input current, output current, V(IN) and
V(OUT1) at every point, and the check keeps it as
build/mirror/CELL.extracted.txt or CELL.schematic.txt.


3. Ratio
========

checks/mirror_ratio.py fails a cell when I(OUT1)/I(IN) lies more than 2 %
from N at any swept point, with N read from the cell's name.
The ratios of both extracted cells are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 16 22 22

   * - Cell
     - I(IN) (µA)
     - I(OUT1)/I(IN)
     - Error (%)
   * - nfet_mirror_w1000_l1000_r1x2
     - 0.25
     - 2.0003
     - +0.014
   * - nfet_mirror_w1000_l1000_r1x2
     - 0.5
     - 2.0005
     - +0.026
   * - nfet_mirror_w1000_l1000_r1x2
     - 1
     - 2.0009
     - +0.047
   * - nfet_mirror_w1000_l1000_r1x2
     - 2
     - 2.0016
     - +0.082
   * - nfet_mirror_w1000_l1000_r1x2
     - 4
     - 2.0027
     - +0.134
   * - nfet_mirror_w1000_l1000_r1x4
     - 0.25
     - 4.0002
     - +0.006
   * - nfet_mirror_w1000_l1000_r1x4
     - 0.5
     - 4.0005
     - +0.012
   * - nfet_mirror_w1000_l1000_r1x4
     - 1
     - 4.0008
     - +0.021
   * - nfet_mirror_w1000_l1000_r1x4
     - 2
     - 4.0015
     - +0.037
   * - nfet_mirror_w1000_l1000_r1x4
     - 4
     - 4.0024
     - +0.060

The worst errors are summed up below. Both cells pass.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Cell
     - Worst error (%)
     - At I(IN) (µA)
     - Verdict
   * - nfet_mirror_w1000_l1000_r1x2
     - +0.134
     - 4
     - pass
   * - nfet_mirror_w1000_l1000_r1x4
     - +0.060
     - 4
     - pass

The error grows with the current and is always positive.
It comes from the extracted wiring resistance. In a scratch run of the 1:2
cell with every extracted resistor set to 1 mΩ, which is not part of the
bench and was not kept, the ratio was 2.0000 at every point.


4. Cross-checks
===============

Two cross-checks at 1 µA catch a doubled ratio or swapped terminals, which
the ratio alone could miss if the cell's name and layout were wrong together.
The check also refuses a netlist whose subcircuit ports are not IN, OUT1, S
and B in that order.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure at 1 µA in
     - nfet_mirror_w1000_l1000_r1x2
     - nfet_mirror_w1000_l1000_r1x4
   * - V(IN), extracted (V)
     - 0.6233
     - 0.6233
   * - I(OUT1), extracted (µA)
     - 2.0009
     - 4.0008
   * - I(OUT1), schematic (µA)
     - 2.0000
     - 4.0000
   * - Extracted against schematic (%)
     - +0.047
     - +0.021

The check fails a cell whose V(IN) at 1 µA lies outside 0.4 to 0.9 V, the
plausible gate voltage of one nfet_01v8 unit near threshold at that current.
Both cells have the same input unit, so their V(IN) agree.
The schematic netlist, run on the same deck, is information only and gives
the exact ratio, because its units are identical and its wiring is ideal.


5. Held output
==============

With 1 µA in and V(OUT1) held at a fixed level instead of at V(IN), the
output currents below show the output conductance of the 1 µm devices.
They are information only.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - V(OUT1) (V)
     - I(OUT1) of 1:2 (µA)
     - I(OUT1) of 1:4 (µA)
   * - 0.3
     - 1.8803
     - 3.7597
   * - 0.6
     - 1.9933
     - 3.9855
   * - 0.9
     - 2.0868
     - 4.1725
   * - 1.2
     - 2.1739
     - 4.3465


6. Failures of the check
========================

The check fails, and never passes or skips, in each case below.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Case
     - Fails when
   * - ratio
     - any swept point lies more than 2 % from N, the message naming the
       cell and the point
   * - gate voltage
     - V(IN) at 1 µA lies outside 0.4 to 0.9 V
   * - drain voltage
     - V(OUT1) differs from V(IN) by more than 1 mV at a swept point
   * - inputs
     - the deck, the kit file of ``make probe-kit``, the kit library it
       names, or the extracted or schematic netlist is missing
   * - cell name
     - the name gives no ratio r1xN with N of 1 or more
   * - ngspice
     - ngspice is missing, exits non-zero, logs an error or runs past 600 s
   * - table
     - the table is missing, holds no point, has a line it cannot read, or
       lacks a swept or held point or holds it twice

Its tests judge tables written for them, 1.99 % and 2.01 % above and below
N, with the worst point first and last, and do not run ngspice.


7. Run
======

The figures of sections 3 to 5 are from the ``make mirror-ratio`` step of
the run recorded in runs/2026-12-24-f377349, which is .ci/run on a fresh
clone of commit f377349 on 2026-12-24.
The step ran the commands below from the project's root. The check took
20.5 s, nearly all of it in the four ngspice runs of 4.5 to 5.6 s each.

.. code-block:: sh

   signoff extract signoff/readout.toml nfet_mirror_w1000_l1000_r1x2 nfet_mirror_w1000_l1000_r1x4 --out build/signoff/extract --to build/extracted -j 1
   python3 checks/mirror_ratio.py nfet_mirror_w1000_l1000_r1x2 nfet_mirror_w1000_l1000_r1x4

The check's printed output in that run is kept as mirror_ratio.txt in the
recorded folder, and the tables above give its figures.
