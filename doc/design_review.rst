..
   ----------------------------------------------------------------------------
   design_review.rst : findings on the readout plan and their cover
   ----------------------------------------------------------------------------

=======================
Readout design review
=======================

The readout is one column of four pixels with a low-Vt source follower (SF),
the M6/M7 diode-connected column load, its bias mirror and a CDS column, held
to the specification's limits at 15 corners (the architecture, section 2).
The plan was examined twice before any readout part was built.
The first review was three independent reviews of the plan, each searching
the whole design for one kind of failure by reading and hand calculation:
ordinary operation, limits with errors and mode changes, and the budgets.
Together they found ten faults, each with a failing case, and all ten changed
the plan without easing any limit of the specification (Design review of the
readout plan, introduction and sections 1 to 10).
The second review raised three more cases, which were then tested with short
ngspice probes (Second review probes).

The primitives are built, and the column has its first sizing (Column
sizing, attempt 1), predicted from gm/ID tables and measured on a
schematic-level deck at all 15 corners.
The column's schematic and its four benches now measure every binding row
at all 15 corners (Readout column), and findings 1 to 6, 9 and 11 to 14 and
17 are covered by those runs in whole or in part. The rows name the run.
The plan's second round added five findings after the first landing, which
section 3 lists, and two later findings follow in section 4.


1. First review
===============

The ten findings of the first review are listed below with the fix that the
architecture took and the cover planned for each.
Each row restates the section of the same number in Design review of the
readout plan.
The figures of the failing cases are the review's hand estimates, and none of
them has been run in the project. The cover column names the run that will
measure each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Cover
   * - 1
     - The ac bench measured the reset switch. With RST at Vgs = Vds = 0 and
       1.8 V of source-bulk bias, the native device sits in weak inversion
       (estimated effective threshold +0.14 V at tt_27, +0.26 V at ss_m40).
       Its few nS on 2.5 fF put an FD pole near an estimated 0.4 MHz at
       -40 °C. The bandwidth row then fails at every cold corner whatever
       the column does, and the M7 fault cannot be told apart from the
       design.
     - high
     - RST is off in the ac bench. The FD is driven through a large coupling
       capacitor, its DC is held by a noiseless resistor of 1 TΩ or more, and
       the bandwidth is read from v(col)/v(fd) (the architecture, section 2).
     - The ac bench holds RST off and the FD on a noiseless inductor, and
       gives 5.57 MHz at ss_m40 and 6.26 MHz at tt_m40 on the schematic
       (Readout column, section 3, run 2026-12-24-column-82a2298).
   * - 2
     - A bright frame cannot settle in the plan's 800 ns signal window.
       With the SF off, only M6 (1.5 µA) and the fading M7 pull 4 pF from
       0.85 V to 0.30 V, which is estimated to take about 1.0 µs at tt_27,
       1.3 µs at ss_m40 and 1.8 µs on M6 alone. The sample is estimated to
       land near 0.37 V and swing_v near 0.4 to 0.48 V.
     - high
     - The sizing study sets the SHS window from the worst-corner slew plus
       seven time constants, and picks a wider window, more M6 current or a
       pull-down ahead of SHS. The transfer bench prints settle_mv (the
       architecture, section 3.5).
     - The sizing predicts the slew plus seven charge-response time
       constants at 2.5 to 3.4 µs over the corners (Column sizing, runs on
       428d2c4). With the 3.5 µs window the transfer bench's settle_mv stays
       under 0.03 mV at every corner (Readout column, section 3, run
       2026-12-24-column-82a2298).
   * - 3
     - The FD capacitance raises the nonlinearity. The SF gate loads the FD as
       Cgs(1 - A), estimated at about 1.2 fF of 2.5 fF in the dark and 0.5 fF
       near full signal, while the junction adds only about 0.1 fF. With the
       gain rising from 0.56 to 0.82, the incremental conversion gain grows
       by an estimated r = 1.9 and the least-squares nonlinearity reaches
       about 5 %.
     - high
     - The sizing counts Cgs(1 - A) and holds r ≤ 1.27 through M7's share of
       the current, a fixed FD capacitance, the SF's inversion level and M7's
       flavour. If the diode load cannot meet it with the other rows met, the
       row is printed as unmet after three recorded attempts (the
       architecture, section 3.3).
     - The sizing counts Cgs(1 - As) and predicts r of 1.23 to 1.64 for
       the committed sizing, which misses the row (Column sizing, section 5,
       attempt 1). The transfer bench measures 3.4 to 6.6 % on the
       schematic, most of it from the photodiode's transfer lag (Readout
       column, section 5, run 2026-12-24-column-82a2298).
   * - 4
     - Reset feedthrough and a soft reset shrink the swing. The falling RST
       gate lowers the FD by an estimated 0.1 V through about 0.16 fF, and a
       200 ns reset from 1.0 V is estimated to reach only about 1.67 V at
       ss_m40. With the barrier at 1.03 V at tt_27 (VTXH 1.5 V) the FD swings
       an estimated 0.66 V (0.43 V at the column), and with 1.15 V at ff_85
       only 0.35 V.
     - high
     - The headroom starts the FD at 1.70 V after feedthrough, VTXH follows
       from the ff_85 barrier (about 1.3 V expected), and the reset width,
       VRST and the lag of a bright frame before a dark one are measured at
       the cold corners (the architecture, section 3.2).
     - The headroom at all 15 corners on the sizing deck: the FD at 1.69 to
       1.71 V after a 1 µs reset, the barrier at 0.64 to 0.86 V under VTXH of
       1.25 V, a column swing of at least 0.58 V with M6 saturated (Column
       sizing, section 5). The lag case of the transfer bench is not built
       yet.
   * - 5
     - The noise budget assumed a driven FD. During the read the FD follows
       the column through Cgs with an estimated k of about 0.7, so the
       conductance that opposes a noise current is about 0.58 of the driven
       value, and the plan's 53 µVrms budget becomes an estimated 69 to
       91 µVrms. Any hold resistor under 64 GΩ would clamp the FD inside the
       band and understate the noise.
     - high
     - The noise bench leaves the FD floating, held only by a noiseless
       resistor of 1 TΩ or more, and the budget uses gm4(1 - k) + gmb4 + gm7
       (the architecture, section 3.4).
     - The sizing's noise sum and the sizing deck both float the FD. They
       give 47 to 65 and 50 to 66 µVrms, and the committed sizing misses
       the row at the 85 °C corners (Column sizing, sections 5 and 6). The
       noise bench floats the FD on the column schematic and gives 50.1 to
       68.2 µVrms (Readout column, section 3, run 2026-12-24-column-82a2298).
       make noise-model holds the analytic model with the floating FD
       within 25 % of .noise at tt_27, with and without M7, on the
       integrated figure and on the densities at 1 kHz, 100 kHz and 1 MHz:
       the widest difference is +3.9 % (Analytic noise model, section 3,
       run 2026-12-24-noise-model-dbc6a39).
   * - 6
     - Bandwidth and conversion gain are tied at ss_85. Their product is
       gm4 q/(2π CL CFD) whatever gm7 is. A follower small enough for 2.5 fF
       gives an estimated gm4 of about 48 to 63 µS at ss_85 (2.5 to 3.2 MHz),
       and one wide enough for the bandwidth makes CFD about 8 fF (about
       12 µV/e-).
     - high
     - The sizing holds gm4/CFD ≥ 1.6e10 S/F at ss_85 with that corner's SF
       current, may spend the whole 12 µA and keeps CS small (the
       architecture, section 3.4).
     - At ss_85 the sizing predicts gm4/CFD of 1.75e10 S/F and the deck
       measures 1.79e10 S/F, and the comparison holds gm4 and CFD within
       4.4 % and 2.3 % (Column sizing, section 6).
   * - 7
     - The datasheet cannot be a rebuilt view. It is made from report.json,
       which every sign-off run empties first, so on a fresh checkout it
       cannot exist before the run, and after two runs it carries the
       earlier run's figures.
     - high
     - Only the LEF, the xschem symbol and the Verilog-A model are [[rebuilt]]
       views. make datasheet writes the datasheet after a run, and make test
       holds every committed figure equal to the kept report.json of the run
       it names (the architecture, section 7).
     - The datasheet test. Not built yet.
   * - 8
     - The conversion-gain check compared unlike quantities. The extracted
       netlist holds only the FD wiring (about 0.5 fF), while junctions,
       overlaps and the SF gate stay in the device models, so q/CFD gave an
       estimated 190 µV/e- against about 38 µV/e- that the review reports as
       simulated. Even with a correct CFD, the dark-level gain is estimated
       to sit 15 to 19 % away from a slope fitted over the whole swing.
     - medium
     - CFD is measured on the extracted netlist with a known AC current into
       the floating FD, and A q/CFD is compared with the slope of the first
       two frames, within 15 % (the architecture, section 5.3).
     - The conversion-gain check and its tests. Not built yet.
   * - 9
     - The bandwidth row sees only the dark level. At full signal M7 is off
       and the SF runs on M6's current, so the bandwidth there is estimated
       at no more than about 1.8 to 2.3 MHz.
     - medium
     - No change to the row. The dark level is the reset sample's operating
       point. M7 carries its full current there, and the acceptance case of
       the opened M7 strap is defined there. Full-signal settling is judged by
       the swing and nonlinearity rows of the transient, and the ac bench
       prints bw_mid_mhz and bw_full_mhz beside the row (the architecture,
       section 2).
     - The ac bench at its three levels: bw_full_mhz is 1.14 to 1.50 MHz
       against bw_mhz of 4.09 MHz or more (Readout column, section 3, run
       2026-12-24-column-82a2298). The transfer bench prints settle_mv.
   * - 10
     - The fault stage does not fit CI's time. Six or seven [[fault]] entries,
       each recompiling the crate and rebuilding every cell, were estimated to
       spend 18 minutes or more before the first check, and the whole run to
       come to about 62 minutes against the specification's limit of
       60 minutes.
     - medium
     - Each fault rebuilds only the cell that its patch touches, with an
       incremental cargo build, and the stage is timed once on two cores
       with 10 minutes of margin in the whole run (the architecture,
       section 8.4).
     - The timed CI run on two cores. Not built yet.


2. Second review
================

The three cases of the second review are listed below with the result of
each probe at tt_27, the fix planned for the part and its cover.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 24 24 18

   * - No.
     - Case
     - Severity
     - Probe result
     - Fix planned
     - Cover
   * - 11
     - With ngspice's default gmin across its two junctions, the FD held
       through 1 TΩ from 1.70 V settles far below its dark level in the ac
       and noise benches.
     - high
     - Holds. The FD settles at 0.66 V with the default gmin and 4.7 mV low
       at 1e-15 S. The planned rshunt of 1e15 Ω takes it to 9.7 mV low, and
       at 85 °C the FD junction leakage alone drops it by 365 mV
       (tb/probes/gmin_fd_hold.sp, Second review probes, section 2).
     - gmin of 1e-15 S is already in the sign-off's [spice] options. The ac
       and noise benches raise their hold source by the drop across the
       1 TΩ resistor in two operating points, and fail unless the FD is then
       within 10 mV of the level found after reset.
     - The probe tb/probes/gmin_fd_hold.sp. The sizing deck and the ac,
       noise and transfer benches hold the FD through an inductor switched in
       after the reset, print the hold current and stop the run above 1 pA
       (tb/column/held.spice and transfer_control.spice).
   * - 12
     - No binding row is checked with mismatch, so a column sized to the
       specification's 12 µA limit fails the supply current in about one
       column in twenty.
     - medium
     - Holds in part. The supply current's sigma is 0.193 µA at a mean of
       7.32 µA (100 samples), beside a Pelgrom hand estimate of 0.177 µA.
       A column at 11.5 µA then exceeds 12 µA in 0.5 % to 5 % of cases,
       depending on how sigma scales. The column level sigma of 5.9 mV
       leaves the swing intact (tb/probes/column_current_mismatch.sp,
       Second review probes, section 3).
     - The sizing holds the supply current at its worst corner to 12 µA less
       three sigma, with sigma from 40 tt_mm samples of the sized column.
       The ac bench's long form prints the mean and sigma of idd_ua over 40
       fixed-seed samples. The specification's row is unchanged.
     - The probe tb/probes/column_current_mismatch.sp. The sizing holds the
       supply current with three sigma of the kit's threshold mismatch
       (11.2 µA at sf_m40), and its sigma of 0.108 µA at tt_27 lies within
       21 % of the deck's 0.136 µA over 100 seeds (Column sizing, section 6).
       The ac bench gives 10.31 µA at its worst corner, ff_m40, without
       mismatch (Readout column, section 3, run 2026-12-24-column-82a2298). Its mismatch
       figures are not built yet.
   * - 13
     - In a rising staircase of exposures CS already sits near the new level,
       so the transfer bench never shows the slew of CS from the previous
       row's dark level.
     - medium
     - Holds. At a 1.5 µs window the residue is 9.8 mV with CS from the
       dark level (5.9 mV by a slew and time-constant hand estimate) and
       2.5 mV with CS 35 mV from the final level. At 0.8 µs both are far
       from settled, and at 2.5 µs both are within 0.03 mV
       (tb/probes/cs_previous_row.sp, Second review probes, section 4).
     - Each frame that feeds the swing, the nonlinearity and settle_mv is
       preceded by a dark read in the transfer bench. The sizing study sizes
       the SHS window with CS pulled down from the dark level.
     - The probe tb/probes/cs_previous_row.sp. The sizing's window counts the
       slew from the dark level. Every lit frame of the transfer bench
       follows a dark read, so CS starts each signal sample at the dark
       level (Readout column, section 2).


3. Second round of the plan
===========================

After the first landing the plan changed in five places, and one more
reviewer worked cases through the changed parts (Design review of the
readout plan, second round). The five findings are listed below in the
project's words, with the cover that exists now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Cover
   * - 14
     - The bandwidth row reads the follower from its gate, while a read sees
       the floating FD follow the column, whose charge response is slower
       by (1 - kA), about 20 % on the plan's probes.
     - high
     - The row keeps the gate figure, the ac bench prints the charge
       response beside it, and the SHS window is sized from the slower one.
     - The sizing deck prints both: 4.25 against 2.66 MHz at ss_85 (Column
       sizing, section 5). The ac bench prints both on the column schematic,
       4.09 against 2.61 MHz at ss_85 (Readout column, section 3,
       run 2026-12-24-column-82a2298).
   * - 15
     - Under the open-strap fault LVS fails, and a deck then reaches only the
       nets labelled in the top cell, so the FD of row 0 is out of reach and
       the run is void.
     - high
     - The column labels each pixel's FD on metal without a port, and the
       faulted copy is run once to show the row fails on a figure.
     - Not built yet; it needs the laid-out column.
   * - 16
     - The share of M7 could be chosen inside the prediction error, with a
       bandwidth margin of 6 % against a check that allows 10 % of error in
       a predicted gm.
     - medium
     - The share is confirmed on the schematic-level deck at all 15 corners
       with a margin above the prediction tolerance plus the extraction
       shift, and is then committed with its reason.
     - The comparison holds every prediction to the deck, worst 7.0 %
       (Column sizing, section 6). The share itself is not chosen yet,
       because no searched sizing holds every row.
   * - 17
     - The guard on the held FD level could not fail, since an inductor is a
       DC short, and an inductor present from time zero read the reset level
       40 mV low or stopped the transient.
     - medium
     - The hold branch is open during the reset transient, its current is
       printed and fails above 1 pA, and the FD is read when SHR would sample
       from the full-signal level.
     - The sizing deck does all three, at most 0.114 fA (Column sizing,
       section 5). The ac, noise and transfer benches do the same on the
       column schematic, and stop the run above 1 pA (Readout column,
       section 2).
   * - 18
     - Added FD capacitance at the top of its range breaks the conversion
       gain, and with it the product of bandwidth and conversion gain that
       both rows need.
     - medium
     - The added capacitance is bounded by the conversion gain with margin,
       counting the FD wiring, and gm4/CFD of at least 1.6e10 S/F stays a
       constraint.
     - The sizing predicts the conversion gain at every corner, and the
       deck shows the committed 1.5 fF already too much: 15.5 to 19.5 µV/e-
       at the dark level (Column sizing, section 5).


4. Later findings
=================

Two findings were added to the review after its second round (Design review
of the readout plan, Later findings). Rows 19 and 20 below restate its
findings 16 and 17 in the project's words.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Cover
   * - 19
     - The sign fault of the noise model could pass a comparison of the
       integrated noise alone. In the review's probe, flipping the feedback
       sign moved the integral by +28 to +41 % with M7 and by +9 to +13 %
       without it, against a 25 % bound (the review's finding 16).
     - high
     - The comparison also holds the densities at 1 kHz, 100 kHz and 1 MHz,
       the fault flips the model's own feedback term, and the variant
       without M7 is expected to pass under it.
     - make noise-model, and the noise_model_sign fault that signoff runs.
       Under the fault the column with M7 at tt_27 moves by +36 % in the
       integral and by +62 to +71 % in the densities and fails, and the
       variant without M7 moves by at most 23.5 % and passes (Analytic noise
       model, section 5, run 2026-12-24-noise-model-dbc6a39).
   * - 20
     - A kT/C check held to 10 % would fail on the kit's own switch noise,
       which integrates 0.82 to 0.94 of kT/C in a static .noise (the
       review's finding 17).
     - medium
     - The trnoise amplitude is sized from kT/C with the node's whole
       capacitance, the check allows 20 % and prints its ratio at every
       corner.
     - Not built yet; it comes with the CDS column.
