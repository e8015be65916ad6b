..
   ----------------------------------------------------------------------------
   primitives.rst : datasheet of the readout's primitive cells
   ----------------------------------------------------------------------------

===========================================
Primitive cells of the readout, datasheet
===========================================

The finger device is an nfet drawn as parallel gates that share their
diffusion, with source and drain strips alternating from a source strip at
the left end.
Every gate meets one poly bar above the diffusion, which is contacted along
its length and brought out on metal 1 at its left end.
Drain strips are strapped on metal 1 to a drain bus above the gate bar, and
source strips to a source bus below the diffusion.
The cell carries its own contacted p-tap ring at 0.3 µm from the device's
outline, because a lone SKY130 cell shows tap faults in Magic's full rules.
The ring alone is the second primitive.
The finger device comes in the regular (nfet_01v8), low-Vt (nfet_01v8_lvt)
and native (nfet_03v3_nvt) flavours.

The matched pair and the mirror are drawn as one row of units, each unit two
fingers around its own drain strip, with neighbouring units sharing a source
strip.
A dummy finger at each end of the row has its gate, drain and source on the
common source, so every matched finger sees the same neighbours.
The pair places its two devices' units as ABBA or as an interdigitated
pattern mirrored about the centre, and the mirror places its input and
outputs as a palindrome, so in both the devices share one centroid.
Gates are brought up to metal-2 buses above the row, and drains and the
source down to metal-2 buses below it.

The unit-cap array is a grid of equal square sky130_fd_pr__cap_mim_m3_1
units over one metal-3 bottom plate, their top plates joined by metal-4
straps.
An optional ring of dummy units around the array has every top plate tied to
the bottom plate, so each active unit sees the same neighbours.
The resistor is one or more sky130_fd_pr__res_high_po segments of one
width bin side by side, joined in series on metal 1 at alternate ends.
The photodiode is an n+ diffusion in the p-well
(sky130_fd_pr__diode_pw2nd_05v5), contacted along its lower edge.
The resistor and the photodiode carry their own p-tap ring, as the finger
device does, and the unit-cap array, which has no diffusion, carries none.

Every cell is written by ``ferry build`` from one circuit description,
which the SPICE writer and the layout drawer both read, so every size and
net lies in one place.


1. Ports
========

The ports of the finger device are listed below. Each is labelled on metal 1
in the top cell, and the LEF pin holds that net's metal 1.

.. list-table::
   :header-rows: 1
   :widths: 10 20 70

   * - Port
     - Metal 1 shape
     - Function
   * - D
     - drain bus
     - drain, the odd strips
   * - G
     - gate pad
     - gate, left end of the gate bar
   * - S
     - source bus
     - source, the even strips
   * - B
     - ring
     - body, the p-tap ring and the substrate

The ports of the matched pair are listed below. Each is labelled on its
metal-2 bus, except B, which is labelled on the ring's metal 1.

.. list-table::
   :header-rows: 1
   :widths: 10 20 70

   * - Port
     - Shape
     - Function
   * - D1, D2
     - bus below the row
     - drains of devices A (MA) and B (MB)
   * - G1, G2
     - bus above the row
     - gates of devices A and B
   * - S
     - lowest bus
     - common source, also the dummies' gates and outer strips
   * - B
     - ring
     - body, the p-tap ring and the substrate

The ports of the mirror are listed below in their SPICE order.

.. list-table::
   :header-rows: 1
   :widths: 10 20 70

   * - Port
     - Shape
     - Function
   * - IN
     - first bus below the row
     - input, the diode-connected device MIN, whose drain bus is tied on
       metal 2 to the gate bus at the left of the row
   * - OUT1 to OUTn
     - buses below the row
     - outputs, devices MOUT1 to MOUTn
   * - S
     - lowest bus
     - common source, also the dummies' gates and outer strips
   * - B
     - ring
     - body, the p-tap ring and the substrate

The guard ring has the single port B, on its metal 1 band.

The ports of the unit-cap array are listed below in their SPICE order. Each
unit's top plate comes first, as the kit's extraction writes it.

.. list-table::
   :header-rows: 1
   :widths: 10 20 70

   * - Port
     - Shape
     - Function
   * - TOP
     - metal 4
     - top plates of the active units, joined by metal-4 straps, labelled
       on the lower-left active unit
   * - BOT
     - metal 3
     - the shared bottom plate, labelled on its margin below the units,
       also the dummies' top plates

The ports of the resistor are listed below in their SPICE order.

.. list-table::
   :header-rows: 1
   :widths: 10 20 70

   * - Port
     - Metal 1 shape
     - Function
   * - P
     - head pad
     - lower end of the first segment
   * - N
     - head pad
     - free end of the last segment, lower for an even count of segments
       and upper for an odd count
   * - B
     - ring
     - body, the p-tap ring and the substrate under the poly

The ports of the photodiode are listed below in their SPICE order.

.. list-table::
   :header-rows: 1
   :widths: 10 20 70

   * - Port
     - Metal 1 shape
     - Function
   * - K
     - contact strip
     - cathode, the n+ diffusion
   * - A
     - ring
     - anode, the p-well through the p-tap ring


2. Parameters and limits
========================

The limits below are enforced by the constructors, which return an error that
names the parameter and the limit, and never round.
Every length lies on the 5 nm manufacturing grid.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Parameter
     - nfet_01v8
     - nfet_01v8_lvt
     - nfet_03v3_nvt
   * - finger width (nm)
     - 420 to 1 010 000
     - 420 to 1 010 000
     - 420 to 101 000
   * - length (nm)
     - 150 to 20 200
     - 150 to 20 200
     - 500 to 900
   * - fingers
     - 1 to 64
     - 1 to 64
     - 1 to 64

The width and length ranges are the union of the model's bins, read from the
kit's continuous transistor models at run time, and the lower ends equal the
kit's drawn minimums.
A binned model card is refused, and the kit with it, when one of lmin, lmax,
wmin and wmax is missing or unreadable or lies outside 10 nm to 2 mm, or when
lmin exceeds lmax or wmin exceeds wmax.
The 2 mm bound also keeps the largest finger device inside the 32-bit
coordinates of GDS.
The native device's bins cover lengths of 0.5 to 0.9 µm only, and a longer
native device would be a series stack, which is not drawn.

The matched pair and the mirror take the finger width and length of the
finger device in each flavour, and the counts below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Parameter
     - Range
     - Reason
   * - fingers of each device of a pair
     - 4 to 64
     - in steps of 4, since a unit is two fingers and both patterns need an
       even count of units
   * - ratio of each output of a mirror
     - 1 to 16
     -
   * - outputs of a mirror
     - 1 to 4
     -
   * - units in one row
     - at most 64
     - every bus stays one metal-2 line

The mirror's input is one unit when every ratio is even and two units
otherwise, and each output has the ratio times as many, so at most the input
has an odd count and it sits at the centre of the row.
A 1:1 mirror therefore has two units each, and 1:2 and 1:4 mirrors have a
single input unit.

The guard ring takes the sizes below.

.. list-table::
   :header-rows: 1
   :widths: 34 22

   * - Parameter
     - Range
   * - inner width (nm)
     - 630 to 200 000
   * - inner height (nm)
     - 630 to 200 000
   * - ring width (nm)
     - 290 to 2 000

The lower ends keep the hole of the ring's psdm at the implant spacing and
give the ring one contact with its tap overlap.
The upper ends keep the largest ring about 0.2 mm on a side, far inside the
32-bit coordinates of GDS, with a modest number of contacts.
The unit-cap array, the resistor and the photodiode take the sizes below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Range
     - Reason
   * - unit side of the array (nm)
     - 2 000 to 30 000
     - the kit's smallest MIM, and under 0.6 mm for the largest array
   * - rows and columns of active units
     - 1 to 16
     -
   * - dummy rings
     - 0 to 1
     -
   * - width of a resistor segment (nm)
     - 350, 690 or 1 410
     - the bins res_high_po_0p35, _0p69 and _1p41
   * - length of a resistor segment (nm)
     - 510 to 100 000
     - Magic reads the body less 0.08 µm at each end, which must meet the
       0.35 µm width rule
   * - segments in series
     - 1 to 32
     -
   * - photodiode width and height (nm)
     - 1 000 to 100 000
     -

``ferry list`` prints these ranges, the finger device's from the kit in use.

A cell name encodes every parameter, as in the examples below.
A name is taken only in the form that its cell writes, so nfet_w01000_l500_nf2
and nfet_w+1000_l500_nf2 are refused in favour of nfet_w1000_l500_nf2.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Name
     - Cell
   * - nfet_w420_l150_nf1
     - nfet_01v8, one finger of 0.42 x 0.15 µm
   * - nfet_lvt_w1000_l500_nf2
     - nfet_01v8_lvt, two fingers of 1 x 0.5 µm
   * - nfet_nvt_w1000_l900_nf2
     - nfet_03v3_nvt, two fingers of 1 x 0.9 µm
   * - nfet_pair_abba_w1000_l500_nf4
     - nfet_01v8 pair, four fingers of 1 x 0.5 µm each, ABBA
   * - nfet_pair_inter_w1000_l500_nf8
     - nfet_01v8 pair, eight fingers each, ABABBABA
   * - nfet_mirror_w1000_l1000_r1x2x4
     - nfet_01v8 mirror 1:2:4 of 1 x 1 µm fingers, outputs OUT1 and OUT2
   * - ptap_ring_w1000_h1000_r290
     - ring of 0.29 µm around a 1 x 1 µm opening
   * - mim_u2000_r2_c2_d1
     - 2 x 2 MIM units of 2 x 2 µm in a ring of dummy units
   * - res_hpo_w350_l10000_s4
     - four res_high_po_0p35 segments of 10 µm in series
   * - photodiode_w2000_h2000
     - photodiode of 2 x 2 µm


3. Drawing rules
================

The finger pitch is the length plus a 0.29 µm strip, which holds one column
of 0.17 µm contacts with 0.06 µm to each gate and to the diffusion's ends.
The poly bar lies 0.15 µm above the diffusion, and its contacts 0.2 µm above
it, under npc.
The low-Vt flavour adds lvtn 0.18 µm around the diffusion.
The native flavour is a thick-oxide device, as Magic's nnfet type reads it.
It adds lvtn 0.18 µm, hvi and hvntm 0.185 µm and the native marker
(areaid.lvNative, 81/60) 0.1 µm around the diffusion.

In the pair and the mirror each unit's two gates meet a short poly bar over
its drain strip, 0.15 µm above the diffusion, contacted once at 0.3 µm above
it under npc and strapped on metal 1 to its gate bus.
Every source and drain strip is strapped on metal 1 to its bus below the row,
one via each on a 0.26 x 0.32 µm landing pad.
The dummies' gates run into a poly head over the outer strips, contacted to
the strip's li1, so the dummies need no metal of their own.
Each unit holds one drain strip and, in two halves, one source strip, and the
dummy holds both outer strips as its drain and two halves as its source.
For a pair of four fingers of 1 µm this gives each device ad = as = 0.58 µm²
and pd = ps = 5.16 µm, which a test holds against this hand calculation
with the outline of the ABBA pair and of the 1:2 mirror.
The SPICE instance carries the total width, nf, and the junction areas and
perimeters of the drawn strips. The perimeters count the gate edges, as the
kit's extraction writes them and as the models (permod = 1) expect.
For two fingers of 1 µm this gives ad = 0.29 µm², as = 0.58 µm²,
pd = 2.58 µm and ps = 5.16 µm, which a test holds against this hand
calculation.

The units of the array lie at a pitch of the unit side plus 0.84 µm, the
capm spacing, over a metal-3 plate that reaches 0.5 µm past the outermost
units.
Each active unit is contacted by a block of 2 x 2 via3 at its centre under a
metal-4 pad, and the pads are joined to their neighbours by 0.4 µm metal-4
straps.
Metal 4 covers only the contacts and straps, because Magic counts metal 4
over a plate as coupling to the bottom plate, so a full metal-4 sheet would
add several per cent of parasitic capacitance between TOP and BOT.
Each dummy is tied by one via3 on its plate and one on the bottom plate,
each 0.14 µm from the plate's outer side, joined by a short metal-4 tab.

Each resistor segment is a poly strip of its bin's width, whose body is
marked by poly.res (66/13) and whose heads run 2.08 µm past the body at both
ends.
Each head holds licon slots of 0.19 x 2 µm that begin at the body's edge,
0.08 µm from the poly's end and sides, centred at 0.52 µm spacing across the
strip, under li1, metal-1 contacts and a metal-1 pad.
The SPICE length l is the length of poly.res, as Magic's extraction writes
it.
Segments lie 0.5 µm apart under one rpm of at least 1.27 µm, 0.2 µm past the
poly, and one npc 0.095 µm past it. psdm covers the whole opening of the
ring and meets the ring's own psdm.
The ring lies 0.3 µm outside the rpm, which holds the poly 0.5 µm from the
tap.

The photodiode's n+ diffusion lies under nsdm 0.125 µm past it and under the
diode marker (areaid.diode, 81/23), drawn equal to the diffusion.
One row of licons 0.06 µm inside the lower edge, under li1 and metal-1
contacts, brings the cathode out on a metal-1 strip, so little metal covers
the diffusion.
The SPICE instance carries the drawn area and perimeter, which a 1 x 1 µm
diode gives as area = 1 µm² and perim = 4 µm.


4. Size matrix and sign-off
===========================

The cells below are listed in the sign-off configuration.
The outline is the SIZE of the cell's LEF as ``make cells`` writes it.
The area, the wiring capacitance and the sign-off column are from the run
recorded in runs/2026-12-24-f377349 (.ci/run, which calls ``make test``,
on commit f377349, 2026-12-24), and ``make check-datasheet`` holds the table
to that run, with one row for each of its cells and every figure to three
decimals.

.. list-table::
   :header-rows: 1
   :widths: 34 18 14 14 20

   * - Cell
     - Outline (µm)
     - Area (µm²)
     - Wiring (fF)
     - Sign-off
   * - nfet_w420_l150_nf1
     - 2.715 x 3.220
     - 8.742
     - 0.758
     - drc, lvs, pex, lef pass
   * - nfet_w1000_l500_nf2
     - 3.855 x 3.800
     - 14.649
     - 1.703
     - drc, lvs, pex, lef pass
   * - nfet_w2000_l500_nf8
     - 8.595 x 4.800
     - 41.256
     - 7.094
     - drc, lvs, pex, lef pass
   * - nfet_lvt_w420_l150_nf1
     - 2.770 x 3.220
     - 8.919
     - 0.751
     - drc, lvs, pex, lef pass
   * - nfet_lvt_w1000_l500_nf2
     - 3.910 x 3.800
     - 14.858
     - 1.694
     - drc, lvs, pex, lef pass
   * - nfet_lvt_w2000_l500_nf8
     - 8.650 x 4.800
     - 41.520
     - 7.079
     - drc, lvs, pex, lef pass
   * - nfet_nvt_w420_l500_nf1
     - 3.125 x 3.220
     - 10.062
     - 0.834
     - drc, lvs, pex, lef pass
   * - nfet_nvt_w1000_l900_nf2
     - 4.715 x 3.800
     - 17.917
     - 2.020
     - drc, lvs, pex, lef pass
   * - nfet_pair_abba_w1000_l500_nf4
     - 9.870 x 5.580
     - 55.075
     - 7.716
     - drc, lvs, pex, lef pass
   * - nfet_pair_inter_w1000_l500_nf8
     - 16.190 x 5.580
     - 90.340
     - 15.610
     - drc, lvs, pex, lef pass
   * - nfet_mirror_w1000_l1000_r1x1
     - 15.145 x 5.060
     - 76.634
     - 9.596
     - drc, lvs, pex, lef pass
   * - nfet_mirror_w1000_l1000_r1x2
     - 12.565 x 5.060
     - 63.579
     - 8.187
     - drc, lvs, pex, lef pass
   * - nfet_mirror_w1000_l1000_r1x4
     - 17.725 x 5.060
     - 89.689
     - 12.453
     - drc, lvs, pex, lef pass
   * - ptap_ring_w1000_h1000_r290
     - 1.830 x 1.830
     - 3.349
     - 0.000
     - drc, pex, lef pass, lvs open
   * - ptap_ring_w10000_h4000_r410
     - 11.070 x 5.070
     - 56.125
     - 0.000
     - drc, pex, lef pass, lvs open
   * - mim_u2000_r1_c1_d0
     - 3.000 x 3.000
     - 9.000
     - 0.885
     - drc, lvs, pex, lef pass
   * - mim_u2000_r2_c2_d1
     - 11.520 x 11.520
     - 132.710
     - 6.229
     - drc, lvs, pex, lef pass
   * - mim_u2000_r4_c4_d0
     - 11.520 x 11.520
     - 132.710
     - 14.458
     - drc, lvs, pex, lef pass
   * - res_hpo_w690_l2000_s1
     - 2.700 x 7.990
     - 21.573
     - 1.511
     - drc, lvs, pex, lef pass
   * - res_hpo_w1410_l5000_s1
     - 3.240 x 10.990
     - 35.608
     - 1.919
     - drc, lvs, pex, lef pass
   * - res_hpo_w350_l10000_s4
     - 4.730 x 15.990
     - 75.633
     - 3.573
     - drc, lvs, pex, lef pass
   * - photodiode_w1000_h1000
     - 2.680 x 2.680
     - 7.182
     - 0.292
     - drc, lvs, pex, lef pass
   * - photodiode_w2000_h2000
     - 3.680 x 3.680
     - 13.542
     - 0.580
     - drc, lvs, pex, lef pass
   * - photodiode_w3000_h3000
     - 4.680 x 4.680
     - 21.902
     - 0.834
     - drc, lvs, pex, lef pass

DRC runs the kit's KLayout deck and Magic's full rules, and LVS compares pins
and sizes with netgen. Antenna and density rules were not run.
The unit-cap arrays, resistors and photodiodes hold no MOS device and are
extracted with capacitance only (parasitics = "c"), because Magic's
resistance extraction can fail on such cells.
Their wiring figure is every extracted capacitor of the cell, so for an
array it counts the bottom plate's capacitance to the substrate as well as
the wiring between TOP and BOT.
The kit's LVS does not compare resistor bodies, and section 7 checks them.
The sign-off's LVS refuses a schematic without a device, and a lone guard
ring holds none, so lvs stays open for both rings under a pending row that
names the tool.
The ring-continuity check stands in for it (section 5).


5. Ring continuity
==================

checks/ring_continuity.py stands in for the lvs of a lone guard ring and
judges only what lvs would, the ring's single net and the devices it guards.
It reads a cell's GDS with KLayout and passes only if each item below holds.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Item
     - Passes when
   * - tap
     - the merged tap is one closed loop
   * - li1, metal 1
     - each is one closed loop over the tap that encloses its opening
   * - licon
     - at least one joins the tap to the li1 loop
   * - mcon
     - at least one joins the li1 loop to the metal 1 loop
   * - label
     - the net (B) is labelled on metal 1's label layer, and each of its
       labels lies on the metal 1 loop
   * - diff, poly
     - each shape lies inside the opening, clear of the tap

A loop closed only where two shapes touch at a corner point is open, while an
overlap of one grid step (5 nm) closes it, because widths are left to drc.
Implants and pins are not judged here, since the sign-off's drc and lef judge
them on the same cells.
The GDS layer numbers are read from the kit's KLayout layer properties, and a
missing or garbled entry for a layer of the table fails.
A missing or unreadable GDS file, a missing cell or an empty layer other than
diff and poly fails as well.

``make check-rings`` runs the check on the cells of the sign-off
configuration whose names match ptap_ring_*, the pattern of the pending row.
The cells are those of the library's list, of the ``[[cell]]`` entries and of
included files, each read at its configured layout path.
The target fails when the configuration cannot be read, when no cell matches
or when a listed ring cannot be checked, such as one whose GDS was not built.


6. Common centroid
==================

``ferry centroid`` checks that the matched devices of a cell share one
centroid.
It reads the circuit description, in which every matched finger has a site
at its gate's centre, and takes the mean site of each device in both axes.
The cell passes when, for every two devices, the centroids lie within one
grid step (5 nm) of each other in x and in y.
The dummies have no sites and are not judged.
With no cell named, the command checks every cell of the matrix that has
matched devices, and ``make check-centroid`` runs it in ``make test``.

The check refuses a description it cannot judge, rather than passing it: a
site that names no transistor of the cell, a device whose finger count is
not its count of sites, a coordinate that is not a number, or fewer than two
matched devices.
Its tests hold a placement 5 nm off as passing and one 6 nm off as failing
in either axis and sense, give one verdict for the devices listed in either
order, find the worst of two unequal offsets in every order, fail the plain
ABAB and AB rows and an ABBA row of three units each, and refuse each of the
garbled descriptions above.
A second test reads the drawn layout and holds every site to the centre of a
poly finger over the diffusion, on that device's gate net, with a finger on
the source at each end.


7. Resistor bodies
==================

checks/resistor_body.py compares the resistor bodies that the sign-off's lvs
leaves out.
It reads a resistor's GDS with KLayout and its SPICE subcircuit, and holds
every res_high_po segment of the SPICE to one drawn body.
A body is a connected region where poly and poly.res overlap.
Its length runs along the current between the two contact heads, which are
the poly past poly.res that holds the 0.19 x 2 µm licon slots, and its width
runs across it.
The SPICE gives a segment's width by the bin of its model name (0p35, 0p69 or
1p41) and its length by l in µm.
The cell passes only if each item below holds.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Item
     - Passes when
   * - body
     - it is a rectangle on the 5 nm grid and lies wholly inside rpm, psdm
       and npc
   * - contact heads
     - exactly two touch the body, on opposite sides, and each holds a slot
   * - segments
     - the subcircuit holds at least one, each of one of the three bins, and
       a w, where given, equals the bin's width
   * - count
     - the SPICE has as many segments as the GDS has bodies
   * - sizes
     - each segment's w and l equal those of one body exactly, matched as
       multisets

Magic reads a res_high_po only where poly, poly.res, rpm, psdm and npc all
overlap, so a body outside any of the markers is no resistor, and its
segment is reported as having no drawn body.
Equal sizes pair first, and each remaining segment is reported against the
body nearest its size, with the segment's name and both sizes.

The check fails on a missing or unreadable GDS or SPICE, a file that is not a
GDSII stream or is cut short, a missing cell or subcircuit and an empty
layer.
A SPICE line that it cannot parse fails as well, and so do a model outside
the three bins and a parameter other than l and w.
The GDS layer numbers are read from the kit's KLayout layer properties, and a
missing or garbled entry for poly, poly.res, licon, rpm, psdm or npc fails.
Its tests hold a body one grid step longer, shorter or wider than its
segment as failing, and each marker layer removed in turn, a garbled or
truncated GDS and a missing file as failing too.

``make check-bodies`` runs the check in ``make test`` on the cells of the
sign-off configuration whose names start with res_hpo\_, each read at its
configured layout and schematic paths.
The target fails when the configuration cannot be read, when no cell matches
or when a listed resistor cannot be checked.
