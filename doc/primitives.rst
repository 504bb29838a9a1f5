Layout primitives
=================

Every gazlet block is drawn from a small set of primitives. Each primitive is
a Python function that draws one klayout.db cell from a few parameters. A
second function writes the cell's SPICE subcircuit from the same parameters,
without reading the layout back, so that LVS compares two independent views.
All shapes lie on a 5 nm grid, and all lengths you pass are in µm.

This page covers every primitive of the first release: the MOS finger
array, the interdigitated current mirror, the common-centroid differential
pair, the charge-injection-cancelled switch, the p-tap and n-well guard
rings, the unit MiM capacitor array, the segmented resistor and the deep
n-well island.

MOS finger array
----------------

``gazlet.primitives.mos.MosArray`` describes one array of parallel fingers
of nfet_01v8 or pfet_01v8 in a single diffusion strip. Source and drain
regions alternate and the outer regions are sources. One poly strap on one
side joins every gate. Each source and drain region has its own column of
contacts and a met1 stripe. The source stripes meet a met1 bus on the side
away from the gate strap, and the drain stripes meet a met2 bus through
via1. A p-tap strip (nfet) or an n-tap strip in an n-well (pfet) below the
source bus is the body contact.

.. code-block:: python

   from pathlib import Path
   from gazlet.primitives import mos

   array = mos.MosArray("my_input_pair_half", "n", w=2.0, l=0.5, fingers=4, dummies=True)
   mos.draw(array).write(Path("build/gds/my_input_pair_half.gds"))
   Path("build/spice/my_input_pair_half.spice").write_text(mos.schematic(array))

.. list-table:: Parameters
   :header-rows: 1
   :widths: 15 15 70

   * - parameter
     - legal values
     - meaning
   * - ``name``
     - text
     - cell and subcircuit name
   * - ``type``
     - ``"n"``, ``"p"``
     - nfet_01v8 or pfet_01v8
   * - ``w``
     - 0.42 to 100 µm
     - width of each finger
   * - ``l``
     - 0.15 to 20 µm
     - gate length, a multiple of 10 nm
   * - ``fingers``
     - 1 to 64
     - number of active fingers
   * - ``dummies``
     - ``False``, ``True``
     - one dummy gate at each end. The fingers must then be even.
   * - ``gate_side``
     - ``"top"``, ``"bottom"``
     - side of the gate strap. The source bus and body tap lie on the other
       side.
   * - ``tap``
     - ``True``, ``False``
     - draw the body tap strip. Leave it out only inside a p-tap ring, which
       is then the body contact.
   * - ``kit``
     - ``"sky130"``
     - the only kit gazlet draws for

A value outside its range raises ``ParameterError``, whose message names the
parameter and its legal range.

.. list-table:: Ports
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - layer
     - connection
   * - ``D``
     - met2
     - drain bus
   * - ``G``
     - met1
     - gate bus over the poly strap
   * - ``S``
     - met1
     - source bus
   * - ``B``
     - met1
     - body tap strip

End dummies
~~~~~~~~~~~

A dummy is a full gate of the same W and L beyond the last source region,
with one more source region outside it. Its gate is contacted on a pad below
the diffusion and tied to the source bus. Its drain, gate and source are all
on ``S``, so it never conducts. The schematic lists each dummy as its own
device with those three terminals on ``S``, and LVS drops such shorted
devices on both sides.

Contacts and series resistance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each source and drain column holds an odd number of licons, centred on the
finger: as many as fit, less one where that count is even. A 1 µm finger
holds three, a 2 µm finger five and a 4 µm finger eleven. The odd count puts
one licon on the middle of the gate edge, where Magic's resistance
extraction places the device's source and drain nodes. With every licon that
fits, even counts extracted with far more resistance than odd ones. In the study
below, a 2 µm finger with six licons gave 91.9 Ω on its source and read
−8.4 %, and with five licons it gave 48.5 Ω and read −4.7 %.

The licons carry most of a finger's series resistance. Magic's extraction
gives each licon 185 Ω on n+ diffusion and 585 Ω on p+ diffusion, so the three
licons of a 1 µm finger add 62 Ω (nfet) or 195 Ω (pfet) to its source and to
its drain. A fourth licon needs a 1.19 µm column, and a 1 µm finger has
0.88 µm. The li, mcons, met1 and via1 of the path add about 4 Ω to the
source and 8 Ω to the drain, so wider straps or more cuts there would win
back less than 0.2 % of drain current. The one-finger drawing is therefore
kept as it is.

.. list-table:: Series resistance of the one-finger grid cells at ff, −20 °C, \|VGS\| = \|VDS\| = 0.9 V
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - part made lossless
     - nfet source (Ω)
     - nfet current (%)
     - pfet source (Ω)
     - pfet current (%)
   * - none, as drawn
     - 82.9
     - −3.74
     - 227.4
     - −2.63
   * - licons
     - 21.2
     - −1.00
     - 32.4
     - −0.38
   * - diffusion
     - 65.5
     - −2.98
     - 198.8
     - −2.31
   * - mcons
     - 79.8
     - −3.60
     - 224.3
     - −2.60
   * - li
     - 82.6
     - −3.72
     - 227.1
     - −2.63
   * - met1
     - 82.5
     - −3.72
     - 227.0
     - −2.63

The current column is the extracted cell's drain current against its
schematic device. ``studies/contacts/one_finger.py`` made this table. It
extracts each cell with the settings of the sign-off's resistance
extraction, once as drawn and once for each part of the path with that
part's resistance set to 1 mΩ in a copy of Magic's tech file. The licon
share it prints, 61.7 Ω for the nfet and 195.0 Ω for the pfet, equals the
hand figure of 185 Ω / 3 and 585 Ω / 3. The study's figures lie within
0.03 % of the sign-off's for the same cells.

What to expect from a one-finger array
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loss in drain current is about gm times the series resistance. Wider
fingers do not reduce it, because the resistance falls as 1/W while gm
grows as W. More fingers do not reduce it either, because an inner region
carries the current of two fingers through one column. The four-finger
nfet of the grid with L 0.5 µm reads −1.93 % at ff, −20 °C, against −1.47 %
for one finger of the same size. A longer gate or a lower current density
lowers gm per micron, and the loss with it.

.. list-table:: Drain current of one extracted finger against its schematic device, nfet, ff, −20 °C, \|VGS\| = \|VDS\| = 0.9 V
   :header-rows: 1
   :widths: 30 20 20 30

   * - finger
     - licons a column
     - current (%)
     - source
   * - W 1 µm, L 0.15 µm
     - 3
     - −3.74
     - study of the grid cell
   * - W 1.5 µm, L 0.15 µm
     - 3
     - −5.41
     - study
   * - W 2 µm, L 0.15 µm
     - 5
     - −4.67
     - study
   * - W 3 µm, L 0.15 µm
     - 7
     - −5.09
     - study
   * - W 4 µm, L 0.15 µm
     - 11
     - −5.44
     - study
   * - W 1 µm, L 0.5 µm
     - 3
     - −1.47
     - study
   * - W 1 µm, L 1 µm
     - 3
     - −0.87
     - study

At this bias, single fingers of L 0.15 µm from 1.5 to 4 µm wide read −4.7 %
to −5.4 % at ff, −20 °C, near or past the ±5 % of the ``mos`` row. None of
them is a grid cell, and a block that runs such a finger at this current
density must budget the loss. The one-finger cells of the grid, W 1 µm and L 0.15 µm, read −2.1 % to −3.8 %
over the three corners (table below).

Interdigitated current mirror
-----------------------------

``gazlet.primitives.mirror.Mirror`` describes a 1:N current mirror of
nfet_01v8 or pfet_01v8 in one finger row. The row is built from units. A
unit is one drain region with a finger of width ``w`` and length ``l`` on
each side, and neighbouring units share a source region. The reference has
``reference_units`` units and the output ``ratio`` times as many. The
reference drains also join the gate strap, so the reference is
diode-connected inside the cell. One end dummy at each end, as in the MOS
finger array, keeps the outer units' surroundings the same as the inner
ones'.

The units stand in a pattern that reads the same from both ends, so the
reference and the output share one centroid along the row and a linear
gradient shifts both alike. The reference units are spread evenly, with one
in the middle when their count is odd. Such a pattern exists unless both
unit counts are odd, so a 1:1 mirror takes two reference units. You may
also give the pattern yourself, and the centroids then lie as far apart as
your pattern puts them. ``make layouts`` prints each mirror's pattern, with
``A`` for a reference unit and ``B`` for an output unit, and the distance
between the two centroids.

.. code-block:: python

   from gazlet.primitives import mirror

   bias = mirror.Mirror("my_bias_mirror", "p", w=2.0, l=1.0, ratio=4)
   print(bias.pattern, bias.centroid_error)   # BBABB 0.0
   drawing = mirror.draw(bias)
   text = mirror.schematic(bias)

.. list-table:: Parameters
   :header-rows: 1
   :widths: 18 22 60

   * - parameter
     - legal values
     - meaning
   * - ``name``
     - text
     - cell and subcircuit name
   * - ``type``
     - ``"n"``, ``"p"``
     - nfet_01v8 or pfet_01v8
   * - ``w``
     - 0.97 to 100 µm
     - width of each finger. Below 0.97 µm the two drain tracks do not fit.
   * - ``l``
     - 0.15 to 20 µm
     - gate length, a multiple of 10 nm
   * - ``ratio``
     - 1 to 16
     - output units for each reference unit
   * - ``reference_units``
     - 1 to 8
     - units of the reference. It must be even when the ratio is odd, unless
       you give the pattern.
   * - ``pattern``
     - ``""`` or a text of ``A`` and ``B``
     - unit order from left to right, with as many ``A`` as reference units
       and ``B`` as output units. Left empty, the generator picks the
       symmetric pattern.
   * - ``kit``
     - ``"sky130"``
     - the only kit gazlet draws for

The row holds at most 64 fingers, so the two unit counts add up to 32 or
less. A value outside its range raises ``ParameterError``.

.. list-table:: Ports
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - layer
     - connection
   * - ``IN``
     - met2
     - reference drain track, tied to every gate
   * - ``OUT``
     - met2
     - output drain track
   * - ``S``
     - met1
     - source bus
   * - ``B``
     - met1
     - body tap strip

The drawing is a ``MosArray`` row drawn by ``mos.draw`` with the net of each
region given. Every drain net gets its own met2 track over the row, with a
via1 on each of its stripes, so the two tracks carry the same via count per
unit.

Common-centroid differential pair
---------------------------------

``gazlet.primitives.pair.Pair`` describes a differential pair of two equal
devices, A and B, of nfet_01v8 or pfet_01v8 with a common tail ``S``. Each
device has ``fingers`` fingers of width ``w`` and length ``l``, half of them
in each of two rows. The first row reads A B B A A B …, and the second is
its complement B A A B B A …, so both devices share one centroid across the
rows and along them. With two fingers a device the rows read A B and B A,
the cross-coupled quad.

Every gate has its drain on one side and the tail on the other, and each
tail region lies between an A finger and a B finger. The rows therefore end
in drains, and a dummy gate beyond each end drain carries its gate and outer
diffusion on ``S``. The dummy is an off device from the end drain to the
tail. The first row ends in A drains and the second in B drains, so each
drain carries two dummies.

Each row has three met2 tracks, one per drain and one for the tail, with a
via1 on every region's stripe. Five met3 straps join the two rows. The drain
straps lie one pitch either side of the tail strap and the gate straps two
pitches out, so the routes of A and B are mirror images of each other about
the cell's centre and have the same length. The gates of one device meet a
poly strap on one side of a row and those of the other device a strap on the
other side. One body tap lies below the first row.

.. code-block:: python

   from gazlet.primitives import pair

   inputs = pair.Pair("my_input_pair", "p", w=2.0, l=0.5, fingers=4)
   print(pair.pattern(inputs))   # (['A', 'B', 'B', 'A'], ['B', 'A', 'A', 'B'])
   drawing = pair.draw(inputs)
   text = pair.schematic(inputs)

.. list-table:: Parameters
   :header-rows: 1
   :widths: 15 25 60

   * - parameter
     - legal values
     - meaning
   * - ``name``
     - text
     - cell and subcircuit name
   * - ``type``
     - ``"n"``, ``"p"``
     - nfet_01v8 or pfet_01v8
   * - ``w``
     - 1.16 to 100 µm
     - width of each finger. Below 1.16 µm the three tracks and their via1s
       do not fit over the row.
   * - ``l``
     - 0.15 to 20 µm, a multiple of 10 nm
     - gate length, of the dummies too
   * - ``fingers``
     - 2 to 32, even
     - fingers of each device, half in each row
   * - ``kit``
     - ``"sky130"``
     - the only kit gazlet draws for

.. list-table:: Ports
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - layer
     - connection
   * - ``DA``, ``DB``
     - met3
     - drains of A and B
   * - ``GA``, ``GB``
     - met3
     - gates of A and B
   * - ``S``
     - met3
     - common tail
   * - ``B``
     - met1
     - body tap strip

The schematic lists every finger and all four dummies, each dummy with its
drain on the end drain and its gate and source on ``S``.

Charge-injection-cancelled switch
---------------------------------

``gazlet.primitives.switch.Switch`` describes a transmission gate that joins
``IN`` to ``OUT`` while ``CLK`` is high. The nfet_01v8 and the pfet_01v8 main
devices are both ``w`` wide. On each side of the switch, and for each type,
sits a half-size dummy of width ``w``/2 and the same length, with its source
and drain both on that side's node. The dummies take the opposite clock
phase, so when the switch opens they form their channels and take back the
charge that the main devices release. The switch is the hold switch of the
auto-zeroed OTA.

The nfet row lies at the bottom and the pfet row, in its n-well, is its
mirror image above. Each row holds three diffusion islands, the input-side
dummy, the main device and the output-side dummy, so that no diffusion
width changes next to a gate. The clock buses run between the rows, and met1
rails carry ``IN`` on the left and ``OUT`` on the right from one row to the
other.

.. code-block:: python

   from gazlet.primitives import switch

   hold = switch.Switch("my_hold_switch", w=0.84, l=0.15)
   drawing = switch.draw(hold)
   text = switch.schematic(hold)

.. list-table:: Parameters
   :header-rows: 1
   :widths: 15 25 60

   * - parameter
     - legal values
     - meaning
   * - ``name``
     - text
     - cell and subcircuit name
   * - ``w``
     - 0.84 to 100 µm, a multiple of 10 nm
     - width of each main device. Each dummy is half as wide, so 0.84 µm
       gives dummies of 0.42 µm, the narrowest the generators draw.
   * - ``l``
     - 0.15 to 20 µm, a multiple of 10 nm
     - gate length of every device
   * - ``kit``
     - ``"sky130"``
     - the only kit gazlet draws for

.. list-table:: Ports
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - layer
     - connection
   * - ``IN``
     - met1
     - input rail
   * - ``OUT``
     - met1
     - output rail, the side of the hold capacitor
   * - ``CLK``
     - met2
     - nfet main gate and pfet dummy gates. The switch is closed while it is
       high.
   * - ``CLKB``
     - met3
     - pfet main gate and nfet dummy gates, the complement of ``CLK``
   * - ``VNB``
     - met1
     - p-tap of the nfets
   * - ``VPB``
     - met1
     - n-tap of the pfets' n-well

Drive ``CLKB`` as the exact complement of ``CLK``, with no gap or overlap
between the two. A dummy whose phase lags lets part of the charge reach the
hold node before it can take it back.

The schematic lists all six devices. LVS keeps the dummies, whose source and
drain share a net but whose gate does not, and matches them as devices of
their own.

Held step with and without dummies
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``studies/switch/held_step.py`` runs the switch bench on each grid point's
schematic at tt, 27 °C, once as drawn and once with the four dummies taken
out. The switch closes on 0.9 V for 1 µs and opens, and the table gives the
voltage held on 1 pF less 0.9 V.

.. list-table:: Held step on 1 pF, schematic, tt, 27 °C
   :header-rows: 1
   :widths: 40 20 20 20

   * - cell
     - with dummies (mV)
     - without (mV)
     - ratio
   * - ``gazlet_switch_w0p84_l0p15``
     - −0.0155
     - −0.253
     - 16.4
   * - ``gazlet_switch_w2_l0p15``
     - −0.0481
     - −0.661
     - 13.8

Without dummies the step is negative, because at 0.9 V the electrons that
the nfet releases outweigh the holes of the pfet. The dummies take back all
but 6 % to 7 % of it.

The same study also runs each schematic with ``CLKB`` from a source of its
own, skewed against ``CLK``. An early ``CLKB`` costs more than a late one. At
100 ps early the step of ``gazlet_switch_w2_l0p15`` grows from −0.048 to
−0.058 mV, and at 100 ps late it shrinks by 3 %. ``studies/switch/README.rst``
holds the whole table of that run.

Guard rings
-----------

``gazlet.primitives.guardring.Ring`` describes a closed ring around an inner
box. ``draw_ring`` draws it into any drawing and labels its met1 as the net
you name. A p-tap ring is a p+ tap on the substrate. An n-well ring is an
n+ tap inside an n-well band that encloses the tap by 0.18 µm on both sides.
Each ring carries a contact row along its centre line, an li band and a met1
band. The corners have no contacts, because the bands enclose a corner cut on
two sides only.

.. list-table:: Parameters
   :header-rows: 1
   :widths: 15 25 60

   * - parameter
     - legal values
     - meaning
   * - ``kind``
     - ``"ptap"``, ``"nwell"``
     - ring type
   * - ``inner``
     - (left, bottom, right, top), at least 1 µm on each side
     - box that the tap encloses, in µm
   * - ``width``
     - 0.41 (p-tap) or 0.48 (n-well) to 10 µm
     - tap width
   * - ``pitch``
     - 0.36 to 5 µm
     - contact pitch along the ring

A ring has no device of its own, so it is signed off as a ``RingCell``: the
ring around one small finger array. A p-tap ring cell holds an nfet array
drawn with ``tap=False``, and the ring is its body contact ``B``. An n-well
ring cell holds an nfet array with its own tap, and the ring is a port of its
own, ``W``. The ring's inner box is the array's outline grown by a clearance
(0.3 µm for p-tap, 0.6 µm for n-well) plus the cell's ``margin``.

Unit MiM capacitor array
------------------------

``gazlet.primitives.mimcap.MimArray`` describes ``rows`` × ``columns`` live
unit capacitors of cap_mim_m3_1, each ``unit_w`` × ``unit_l``, inside a ring
of dummy units one unit wide. Each live unit belongs to a group, and each
group is a capacitor of its own with its own top and bottom net, so that one
array can hold, for example, Cf and the shaper's capacitor between different
nodes. The top plate of a unit is its capm, tied up through via3 to met4, and
the bottom plate is met3.

By default the units stand in a common-centroid order. The generator takes
the live units in pairs that a half turn about the array's centre swaps to
each other, from the centre outward, and gives each pair to the group with
the largest share of its units still to place. A group with an odd count
takes the centre unit of an odd array, or shares one of the innermost pairs
with another odd group. You may also give the pattern yourself, one group
letter for each live unit, row by row from the bottom row and each row from
left to right. ``make layouts`` prints each array's pattern and the largest
distance of a group's centroid from the array centre.

.. code-block:: python

   from gazlet.primitives import mimcap

   cell = mimcap.MimArray("my_feedback_capacitors", unit_w=4.85, unit_l=4.85, rows=3, columns=3,
                          groups=(("A", 1), ("B", 4), ("C", 4)), pattern="BCBCACBCB")
   drawing = mimcap.draw(cell)
   text = mimcap.schematic(cell)
   print(cell.grid, cell.centroid_errors)

.. list-table:: Parameters
   :header-rows: 1
   :widths: 18 25 57

   * - parameter
     - legal values
     - meaning
   * - ``name``
     - text
     - cell and subcircuit name
   * - ``unit_w``, ``unit_l``
     - 2.5 to 20 µm
     - capm width and length of one unit
   * - ``rows``, ``columns``
     - 1 to 16
     - live units in each direction
   * - ``groups``
     - (name, units) pairs or a mapping, one capital letter a name
     - the groups and their unit counts, which add up to the live units
   * - ``pattern``
     - empty, or one group letter a live unit
     - the group of each live unit; empty for the common-centroid order

A length off the 5 nm grid or a value outside its range raises
``ParameterError``. So do an empty array, an unknown group in the pattern, a
pattern of the wrong length, a group that the pattern gives no unit and unit
counts that do not add up. The shortest side, 2.5 µm, lies above the kit's
1 µm so that two via3 clusters on one capm side keep a met3 jumper apart.

.. list-table:: Ports, for each group in the order of ``groups`` and then the dummies
   :header-rows: 1
   :widths: 18 15 67

   * - port
     - layer
     - connection
   * - ``TOP_A``
     - met3
     - top plates of group A, through their met4 bus
   * - ``BOTTOM_A``
     - met3
     - bottom plates of group A, through their met2 tracks
   * - ``DUMMY``
     - met3
     - both plates of every dummy unit

Each live top plate has a two-cut via3 cluster in one capm corner and a met4
tab into the channel between two columns, where its group's met4 bus runs to
a met3 collector above or below the array. Units left of the middle use the
channel on their right and units right of it the one on their left, so the
buses run in the inner channels. Where another bus is in the way, the tab
passes under it on a met3 jumper that keeps Magic's 1.34 µm from every capm.
Each bottom plate reaches below its capm over one met2 track for each group
of its row and drops via2 onto its own group's track. The tracks run to met3
collectors left of the array. Each dummy's top plate is shorted through met4
to its own plate, and all dummy plates meet on ``DUMMY``, so no dummy floats.

The schematic lists every unit, the dummies included, as its own
cap_mim_m3_1 instance with the top plate first. LVS drops the dummies, whose
two plates share a net, on both sides.

Leave ``DUMMY`` on a quiet fixed net, such as the analogue ground. The
channels that carry the buses make the array about twice as wide as its
capms, and the dummy ring adds a unit on every side, so a 3 × 3 array of
4.85 µm units takes 1963 to 2365 µm² for 212 µm² of live capm.

Segmented resistor
------------------

``gazlet.primitives.resistor.Resistor`` describes a res_xhigh_po resistor of
``segments`` straight bodies of width ``w`` and length ``length``. The bodies
stand side by side, 0.48 µm apart, and li jumpers join them in series at
alternate ends, so the chain runs from ``P`` on the bottom head of the first
body to ``N`` on the free head of the last. One dummy body of the same size
at each end of the row keeps the outer live bodies' surroundings the same as
the inner ones'. A p-tap ring around the row is the substrate terminal ``B``,
and both heads of each dummy are tied to it.

Each head carries licons of 0.19 × 2.0 µm, one across a 0.35 or 0.69 µm body
and two across a 1.41 µm body, at Magic's own slot spacing of 0.52 µm. The
resistor body lies under urpm, npc and the poly resistor marker (66/13),
which ends exactly on the body, and psdm fills the ring. Magic extracts each
body as a res_xhigh_po of the drawn length between the heads.

.. code-block:: python

   from gazlet.primitives import resistor

   cell = resistor.Resistor("my_feedback_resistor", w=0.35, length=10.0, segments=4)
   drawing = resistor.draw(cell)
   text = resistor.schematic(cell)
   print(cell.squares)

.. list-table:: Parameters
   :header-rows: 1
   :widths: 18 25 57

   * - parameter
     - legal values
     - meaning
   * - ``name``
     - text
     - cell and subcircuit name
   * - ``w``
     - 0.35, 0.69 or 1.41 µm
     - body width, one of the kit's res_xhigh_po widths
   * - ``length``
     - 0.51 to 100 µm
     - body length of each segment, between the heads
   * - ``segments``
     - 1 to 64
     - live segments in series

A length off the 5 nm grid or a value outside its range raises
``ParameterError``. A body shorter than 0.51 µm fails in Magic, which counts
80 nm at each end of the body as head and needs 0.35 µm of body between
them. ``squares`` gives the drawn squares of all live segments, ``segments``
times ``length`` over ``w``.

.. list-table:: Ports
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - layer
     - connection
   * - ``P``
     - met1
     - bottom head of the first live segment
   * - ``N``
     - met1
     - free head of the last live segment
   * - ``B``
     - met1
     - p-tap ring, the substrate terminal of every segment and both heads
       of each dummy

The schematic lists every segment, the two dummies included, as its own
res_xhigh_po instance of the drawn W and L. Each dummy has all three
terminals on ``B``.

LVS merges the live segments in series before it compares sizes, and drops
the dummies. It therefore compares the chain's total length and its width,
within 1 %, and the device type. Two segments of 20 µm and four of 10 µm look
alike to it, and so does a schematic whose segments have their substrate
terminal on another net. The generator's tests in
``tests/cases/test_resistor.py`` check the segment count, every body's W and
L against the drawing, and the substrate terminal of every segment.

What to expect from the resistance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A res_xhigh_po reads well above its sheet resistance times the drawn squares.
The kit's model takes 59 nm off the length and 56 nm off the width, and
below 0.69 µm another 0.0672 × (0.69 − w) µm for current crowding, which is
23 nm at 0.35 µm. Each head adds 188.2 / (W_eff + 1.41) Ω. The table compares
each grid cell's extracted resistance from the resistor bench at tt, 27 °C,
with 2000 Ω per square times the drawn squares.

.. list-table:: Extracted resistance against the sheet resistance, tt, 27 °C
   :header-rows: 1
   :widths: 34 14 18 18 16

   * - cell
     - squares
     - 2000 Ω × squares
     - extracted
     - difference
   * - ``gazlet_xres_w0p35_l10_s4``
     - 114.3
     - 228.6 kΩ
     - 294.5 kΩ
     - +28.9 %
   * - ``gazlet_xres_w0p69_l5_s3``
     - 21.7
     - 43.48 kΩ
     - 47.55 kΩ
     - +9.4 %
   * - ``gazlet_xres_w1p41_l20_s2``
     - 28.4
     - 56.74 kΩ
     - 59.26 kΩ
     - +4.5 %

Size a resistor from the model, not from the sheet resistance, and prefer
the wider bodies where the value must track a drawn ratio.

Resistor noise in ngspice
~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's res_xhigh_po model computes its body resistance from an expression
of the body's own voltage. ngspice turns such a resistor into a behavioural
source, which has no thermal noise and no temperature
coefficient either. Only the two heads, 70 to 110 Ω each, keep their noise.
A ``.noise`` run of a 300 kΩ res_xhigh_po into 1 pF therefore reads 1.77 µV
rms at 27 °C instead of the 64.4 µV of kT/C.

Add the missing noise with ``gazlet.benches.noise``. ``add_body_noise(text)``
returns a netlist with a 4kT/R noise current beside every res_xhigh_po
instance, inside the same subcircuit and across the instance's two ends. The
first line of the text must be its title, and the model card of the noise
resistors goes right after it. ``source(name, a, b, w, l)`` returns the same
lines for one body between two nodes of your choice, such as the end ports of
a resistor inside a cell that a bench cannot reach.

Each source is a noise resistor of the body's value shorted by a zero-volt
source, whose current a current-controlled source copies between the two
nodes. The DC and AC solutions of the bench do not change. The noise resistor
takes the kit's body formula at the corner's sheet resistance and width
correction, and no temperature coefficient, because the simulated body has
none. The resistor's mismatch and voltage coefficient are left out of the
noise value.

``tests/cases/test_noise.py`` runs the 1 pF case with and without the
sources. The table gives what it printed.

.. list-table:: 300 kΩ res_xhigh_po (W 0.35 µm, L 40 µm) into 1 pF, tt
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - temperature
     - without sources
     - with sources
     - kT/C
     - error with sources
   * - 27 °C
     - 1.77 µV
     - 64.39 µV
     - 64.37 µV
     - +0.03 %
   * - 85 °C
     - 1.87 µV
     - 70.33 µV
     - 70.32 µV
     - +0.01 %

The test also compares the noise density at 1 Hz with 4kTR of the DC
resistance that the same deck measures, within 2 %, and checks that the
body's DC resistance at 85 °C is within 0.1 % of its value at 27 °C. The kit's
model card asks for about −0.25 %/K, which would lower the body by 15 % over
that range. A block whose time constants hang on res_xhigh_po sees no such
drift in simulation, so budget it from the model card.

Deep n-well island
------------------

``gazlet.primitives.island.Island`` describes an nfet finger array in a
p-well of its own, isolated from the substrate by a deep n-well. The
preamplifier's input device sits in such an island with its body tied to its
source. The array is drawn without its own tap. A p-tap ring around it is the
body contact ``B``, and an n-well ring on the edge of the deep n-well ties the
deep n-well to ``W``. Both are ``guardring.Ring`` rings, and the p-tap ring
with the array inside it is the same drawing as a p-tap ring cell.

The deep n-well ends on the outer edge of the n-well ring's tap, so it
encloses both taps and the array. An extra n-well band reaches 0.4 µm past
that edge, and the ring's own well reaches 1.03 µm inside it, as nwell.5 and
nwell.6 of the kit's KLayout deck and Magic's rules ask. The p-tap ring keeps
0.13 µm from the n-well (difftap.11), so 0.31 µm separates the two taps.

.. code-block:: python

   from gazlet.primitives import island, mos

   device = mos.MosArray("my_input_device", "n", w=2.0, l=0.5, fingers=4, tap=False)
   cell = island.Island("my_input_island", device, nwell_width=1.2, ptap_width=0.8, pitch=0.5, margin=0.5)
   drawing = island.draw(cell)
   text = island.schematic(cell)

.. list-table:: Parameters
   :header-rows: 1
   :widths: 18 25 57

   * - parameter
     - legal values
     - meaning
   * - ``name``
     - text
     - cell and subcircuit name
   * - ``device``
     - nfet ``MosArray`` with ``tap=False``
     - the finger array inside the island
   * - ``nwell_width``
     - 0.85 to 10 µm
     - tap width of the n-well ring. Below 0.85 µm its well does not reach
       1.03 µm inside the deep n-well.
   * - ``ptap_width``
     - 0.41 to 10 µm
     - tap width of the p-tap ring
   * - ``pitch``
     - 0.36 to 5 µm
     - contact pitch along both rings
   * - ``margin``
     - 0 to 20 µm
     - clearance inside the p-tap ring beyond its 0.3 µm

Lengths lie on the 5 nm grid, and a value outside its range raises
``ParameterError``. The deep n-well always comes out wider than the 3 µm of
dnwell.2, because it encloses the n-well hole by 1.03 µm on each side.

.. list-table:: Ports
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - layer
     - connection
   * - ``D``
     - met2
     - drain bus
   * - ``G``
     - met1
     - gate bus over the poly strap
   * - ``S``
     - met1
     - source bus
   * - ``B``
     - met1
     - p-tap ring, the isolated p-well and so the body of every finger
   * - ``W``
     - met1
     - n-well ring and the deep n-well

Keep ``W`` at or above both ``B`` and the substrate, so that the two well
junctions stay reverse biased. Keep other n-wells 4.5 µm from the deep n-well
(nwell.7) and another deep n-well 6.3 µm away (dnwell.3).

The schematic lists the nfet devices only, with body ``B``. Like a ring, the
wells have no device of their own. Magic extracts each finger with its body
on ``B``, and the substrate comes out as a node of its own that ``B`` does not
reach. LVS does not see the deep n-well itself: an island drawn without it
would tie ``B`` to the substrate through the p-tap ring and still match. The
guard check (``gazlet:check:guard``, not written yet) is the check meant to
catch that. Until it covers a block, ``doc/misses.rst`` lists the miss with
the generator tests that stand in for it.

Signed-off grid
---------------

``gazlet.grid`` lists the cells that ``signoff/primitives.toml`` signs off.
``make layouts`` writes each one. Each cell must pass the kit's KLayout deck,
Magic's full rules, LVS and extraction. Besides the first points of each
primitive, the grid holds every size that the readout channel's layout
uses: the two-finger MOS arrays from ``gazlet_nfet_w10_l0p2_f2`` on, the
finger size of the input device in an island, two nfet pairs, three
resistors and a MiM array of one group.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - cell
     - parameters
   * - ``gazlet_nfet_w1_l0p15_f1``
     - nfet, W 1 µm, L 0.15 µm, 1 finger
   * - ``gazlet_nfet_w1_l0p5_f4_dummies``
     - nfet, W 1 µm, L 0.5 µm, 4 fingers, end dummies
   * - ``gazlet_nfet_w2_l1_f8``
     - nfet, W 2 µm, L 1 µm, 8 fingers, gate strap at the bottom
   * - ``gazlet_pfet_w1_l0p15_f1``
     - pfet, W 1 µm, L 0.15 µm, 1 finger
   * - ``gazlet_pfet_w1_l0p5_f4_dummies``
     - pfet, W 1 µm, L 0.5 µm, 4 fingers, end dummies
   * - ``gazlet_pfet_w2_l1_f8``
     - pfet, W 2 µm, L 1 µm, 8 fingers, gate strap at the bottom
   * - ``gazlet_nfet_w10_l0p2_f2``
     - nfet, W 10 µm, L 0.2 µm, 2 fingers
   * - ``gazlet_nfet_w10_l1_f2``
     - nfet, W 10 µm, L 1 µm, 2 fingers
   * - ``gazlet_nfet_w2_l2_f2``
     - nfet, W 2 µm, L 2 µm, 2 fingers
   * - ``gazlet_nfet_w2_l4_f2``
     - nfet, W 2 µm, L 4 µm, 2 fingers
   * - ``gazlet_nfet_w0p5_l20_f2``
     - nfet, W 0.5 µm, L 20 µm, 2 fingers
   * - ``gazlet_pfet_w2_l3_f2``
     - pfet, W 2 µm, L 3 µm, 2 fingers
   * - ``gazlet_pfet_w4_l1_f2``
     - pfet, W 4 µm, L 1 µm, 2 fingers
   * - ``gazlet_pfet_w0p42_l8_f2``
     - pfet, W 0.42 µm, L 8 µm, 2 fingers
   * - ``gazlet_pfet_w0p42_l4_f2``
     - pfet, W 0.42 µm, L 4 µm, 2 fingers
   * - ``gazlet_pfet_w2_l4_f2``
     - pfet, W 2 µm, L 4 µm, 2 fingers
   * - ``gazlet_pfet_w2_l2_f2``
     - pfet, W 2 µm, L 2 µm, 2 fingers
   * - ``gazlet_pfet_w4_l2_f2``
     - pfet, W 4 µm, L 2 µm, 2 fingers
   * - ``gazlet_pfet_w4_l0p3_f2``
     - pfet, W 4 µm, L 0.3 µm, 2 fingers
   * - ``gazlet_ptap_ring_w0p41``
     - p-tap ring, width 0.41 µm, pitch 0.36 µm, around an nfet 1/0.15 µm
   * - ``gazlet_ptap_ring_w0p8``
     - p-tap ring, width 0.8 µm, pitch 0.5 µm, around an nfet of 2 fingers
       of 2/0.5 µm, 0.5 µm margin
   * - ``gazlet_nwell_ring_w0p48``
     - n-well ring, width 0.48 µm, pitch 0.36 µm, around an nfet 1/0.15 µm
   * - ``gazlet_nwell_ring_w1``
     - n-well ring, width 1 µm, pitch 0.6 µm, around an nfet of 2 fingers
       of 2/0.5 µm, 0.5 µm margin
   * - ``gazlet_dnw_island_w1_l0p15_f1``
     - deep n-well island, n-well ring 0.85 µm, p-tap ring 0.41 µm, pitch
       0.36 µm, around an nfet 1/0.15 µm
   * - ``gazlet_dnw_island_w2_l0p5_f4``
     - deep n-well island, n-well ring 1.2 µm, p-tap ring 0.8 µm, pitch
       0.5 µm, around an nfet of 4 fingers of 2/0.5 µm, 0.5 µm margin
   * - ``gazlet_dnw_island_w2p5_l0p15_f2``
     - deep n-well island, n-well ring 1.2 µm, p-tap ring 0.8 µm, pitch
       0.5 µm, around an nfet of 2 fingers of 2.5/0.15 µm, 0.5 µm margin
   * - ``gazlet_nmirror_w2_l1_1to1``
     - nfet mirror 1:1, fingers 2/1 µm, 2 reference units, units BAAB
   * - ``gazlet_nmirror_w2_l1_1to2``
     - nfet mirror 1:2, fingers 2/1 µm, units BAB
   * - ``gazlet_nmirror_w2_l1_1to4``
     - nfet mirror 1:4, fingers 2/1 µm, units BBABB
   * - ``gazlet_pmirror_w2_l1_1to1``
     - pfet mirror 1:1, fingers 2/1 µm, 2 reference units, units BAAB
   * - ``gazlet_pmirror_w2_l1_1to2``
     - pfet mirror 1:2, fingers 2/1 µm, units BAB
   * - ``gazlet_pmirror_w2_l1_1to4``
     - pfet mirror 1:4, fingers 2/1 µm, units BBABB
   * - ``gazlet_npair_w2_l0p5_f2``
     - nfet pair, fingers 2/0.5 µm, 2 fingers a device, rows AB and BA
   * - ``gazlet_ppair_w2_l0p5_f4``
     - pfet pair, fingers 2/0.5 µm, 4 fingers a device, rows ABBA and BAAB
   * - ``gazlet_npair_w4_l0p5_f8``
     - nfet pair, fingers 4/0.5 µm, 8 fingers a device, rows ABBAABBA and
       BAABBAAB
   * - ``gazlet_npair_w2_l1_f2``
     - nfet pair, fingers 2/1 µm, 2 fingers a device, rows AB and BA
   * - ``gazlet_switch_w0p84_l0p15``
     - switch, main devices 0.84/0.15 µm, dummies 0.42/0.15 µm
   * - ``gazlet_switch_w2_l0p15``
     - switch, main devices 2/0.15 µm, dummies 1/0.15 µm
   * - ``gazlet_xres_w0p35_l10_s4``
     - resistor, W 0.35 µm, 4 segments of 10 µm, 114.3 squares
   * - ``gazlet_xres_w0p69_l5_s3``
     - resistor, W 0.69 µm, 3 segments of 5 µm, 21.7 squares
   * - ``gazlet_xres_w1p41_l20_s2``
     - resistor, W 1.41 µm, 2 segments of 20 µm, 28.4 squares
   * - ``gazlet_xres_w0p35_l68_s4``
     - resistor, W 0.35 µm, 4 segments of 68 µm, 777.1 squares
   * - ``gazlet_xres_w0p35_l53_s4``
     - resistor, W 0.35 µm, 4 segments of 53 µm, 605.7 squares
   * - ``gazlet_xres_w0p69_l8_s4``
     - resistor, W 0.69 µm, 4 segments of 8 µm, 46.4 squares
   * - ``gazlet_mimcap_u4p85_2x2_g2``
     - MiM array, units 4.85 µm, 2 × 2, groups A 2 and B 2, units AB BA
   * - ``gazlet_mimcap_u4p85_3x3_g2``
     - MiM array, units 4.85 µm, 3 × 3, groups A 5 and B 4, units BBA AAA ABB
   * - ``gazlet_mimcap_u4p85_3x3_g3``
     - MiM array, units 4.85 µm, 3 × 3, groups A 1, B 4 and C 4, units BCB
       CAC BCB
   * - ``gazlet_mimcap_u4p85_2x2_g1``
     - MiM array, units 4.85 µm, 2 × 2, group A 4, units AA AA

The mos bench
~~~~~~~~~~~~~

``gazlet.benches.mos`` writes ``build/bench/mos.sp`` for the grid. For each
MOS array, ring and island cell it biases the extracted cell, which ``signoff``
supplies, and a copy of the cell's own schematic at \|VGS\| = \|VDS\| =
0.9 V. Sources and bodies go to ground (nfet) or to ``vdd`` (pfet), and an
n-well ring or the ``W`` of an island goes to ``vdd``. It prints ``id_error_pct``, the difference of the
two drain currents in percent of the schematic's, once for each cell.
``signoff`` runs the deck at the three corners of the locked limits and judges
every printed value against the ``mos`` row, ±5 %.

Every cell that holds a MOS device is extracted with wire resistance
(``parasitics = "rc"`` in ``signoff/primitives.toml``), so the figure
includes the contacts, straps and buses of the drawing. The resistors are
extracted with wire resistance too. The MiM arrays are extracted with
capacitance only, because Magic's resistance extraction can fail on a cell
with no MOS device.

The table gives every cell's figure from ``signoff run
signoff/primitives.toml`` on this version, read from each corner's
``build/signoff/primitives/spec/mos/CORNER/run.log``. The rings of width
0.41 and 0.48 µm hold the device of ``gazlet_nfet_w1_l0p15_f1``, and the
rings of width 0.8 and 1 µm hold the same two-finger device, so each of
these reads as its twin does. The one-finger island reads as its twin too, so
the wells cost nothing in this bench.

.. list-table:: Extracted drain current against the schematic devices, in %
   :header-rows: 1
   :widths: 40 20 20 20

   * - cell
     - tt
     - ss_hot
     - ff_cold
   * - ``gazlet_nfet_w1_l0p15_f1``
     - −2.80
     - −2.11
     - −3.77
   * - ``gazlet_nfet_w1_l0p5_f4_dummies``
     - −1.54
     - −1.24
     - −1.93
   * - ``gazlet_nfet_w2_l1_f8``
     - −1.44
     - −1.17
     - −1.77
   * - ``gazlet_pfet_w1_l0p15_f1``
     - −2.43
     - −2.29
     - −2.66
   * - ``gazlet_pfet_w1_l0p5_f4_dummies``
     - −0.13
     - −0.32
     - −0.04
   * - ``gazlet_pfet_w2_l1_f8``
     - −0.03
     - −0.11
     - −0.01
   * - ``gazlet_nfet_w10_l0p2_f2``
     - −3.73
     - −3.21
     - −4.32
   * - ``gazlet_nfet_w10_l1_f2``
     - −1.04
     - −0.88
     - −1.24
   * - ``gazlet_nfet_w2_l2_f2``
     - −0.46
     - −0.38
     - −0.55
   * - ``gazlet_nfet_w2_l4_f2``
     - −0.24
     - −0.20
     - −0.29
   * - ``gazlet_nfet_w0p5_l20_f2``
     - −0.05
     - −0.04
     - −0.07
   * - ``gazlet_pfet_w2_l3_f2``
     - −0.00
     - −0.02
     - −0.00
   * - ``gazlet_pfet_w4_l1_f2``
     - −0.01
     - −0.05
     - −0.00
   * - ``gazlet_pfet_w0p42_l8_f2``
     - −0.01
     - −0.02
     - −0.00
   * - ``gazlet_pfet_w0p42_l4_f2``
     - −0.02
     - −0.03
     - −0.01
   * - ``gazlet_pfet_w2_l4_f2``
     - −0.00
     - −0.01
     - −0.00
   * - ``gazlet_pfet_w2_l2_f2``
     - −0.01
     - −0.03
     - −0.00
   * - ``gazlet_pfet_w4_l2_f2``
     - −0.00
     - −0.02
     - −0.00
   * - ``gazlet_pfet_w4_l0p3_f2``
     - −0.17
     - −0.45
     - −0.05
   * - ``gazlet_ptap_ring_w0p41``
     - −2.80
     - −2.11
     - −3.77
   * - ``gazlet_ptap_ring_w0p8``
     - −1.46
     - −1.22
     - −1.76
   * - ``gazlet_nwell_ring_w0p48``
     - −2.80
     - −2.11
     - −3.77
   * - ``gazlet_nwell_ring_w1``
     - −1.46
     - −1.22
     - −1.76
   * - ``gazlet_dnw_island_w1_l0p15_f1``
     - −2.80
     - −2.11
     - −3.77
   * - ``gazlet_dnw_island_w2_l0p5_f4``
     - −2.03
     - −1.70
     - −2.44
   * - ``gazlet_dnw_island_w2p5_l0p15_f2``
     - −3.67
     - −2.95
     - −4.59

The channel's input device is 120 fingers of 2.5/0.15 µm in an island, the
same 300 µm as the thirty fingers of 10/0.15 µm it replaces. The grid point
holds two of those fingers, because at 0.9 V the mos bench drew 15 to 24 mA
through thirty fingers of 10 µm, far more than the device carries in the
channel.

Fingers of L 0.15 µm lose drain current at a high current density behind
licons of 185 Ω each, for the reason that the section on one-finger arrays
gives. The input device uses 2.5 µm fingers because every wider finger of
L 0.15 µm that was tried missed the ``mos`` row at ff_cold. The signed-off
point, ``gazlet_dnw_island_w2p5_l0p15_f2``, reads −3.67, −2.95 and −4.59 %
at tt, ss_hot and ff_cold. The table gives the wider points. Each was run
through the same sign-off in place of the grid's third island. Every other
cell of the mos bench read the same in each of these runs, and every other
MOS array of the grid reads within ±4.4 %.

.. list-table:: Extracted drain current of islands of L 0.15 µm run in place of the grid point, in %
   :header-rows: 1
   :widths: 40 20 20 20

   * - fingers
     - tt
     - ss_hot
     - ff_cold
   * - 30 of 10 µm
     - −12.2
     - −10.4
     - −18.5
   * - 4 of 10 µm
     - −6.15
     - −5.13
     - −9.73
   * - 2 of 10 µm
     - −4.61
     - −3.80
     - −7.46
   * - 1 of 10 µm
     - −4.36
     - −3.64
     - −6.94
   * - 4 of 5 µm
     - −5.92
     - −4.83
     - −9.33
   * - 2 of 5 µm
     - −4.42
     - −3.56
     - −7.20
   * - 2 of 4 µm
     - −4.11
     - −3.30
     - −5.81
   * - 2 of 3 µm
     - −4.32
     - −3.49
     - −5.35

In the extracted netlist of the run with one finger of 10 µm, the source
sees 10.5 Ω and the drain 13.5 Ω.

The mirror bench
~~~~~~~~~~~~~~~~

``gazlet.benches.mirror`` writes ``build/bench/mirror.sp``. A bench current
source feeds 10 µA for each reference unit into ``IN`` of an nfet mirror, or
draws it from ``IN`` of a pfet mirror. An ideal bench follower holds ``OUT``
at the voltage of ``IN``, so both devices see the same VDS, and a zero-volt
source reads the output current. The deck prints ``ratio_error_pct``, the
output current against the ratio times the input current, in percent, for
each extracted mirror. The schematic's figure is printed as
``reference_ratio_error_pct`` and stays below 1e-9 %. ``signoff`` judges
``ratio_error_pct`` against the ``mirror`` row, ±2 %.

.. list-table:: Extracted output current against the ratio times the input, in %, from ``signoff run signoff/primitives.toml``
   :header-rows: 1
   :widths: 40 20 20 20

   * - cell
     - tt
     - ss_hot
     - ff_cold
   * - ``gazlet_nmirror_w2_l1_1to1``
     - 0.167
     - 0.149
     - 0.188
   * - ``gazlet_nmirror_w2_l1_1to2``
     - 0.180
     - 0.160
     - 0.202
   * - ``gazlet_nmirror_w2_l1_1to4``
     - 0.070
     - 0.063
     - 0.079
   * - ``gazlet_pmirror_w2_l1_1to1``
     - 0.313
     - 0.285
     - 0.343
   * - ``gazlet_pmirror_w2_l1_1to2``
     - 0.321
     - 0.292
     - 0.351
   * - ``gazlet_pmirror_w2_l1_1to4``
     - 0.149
     - 0.136
     - 0.163

The pair bench
~~~~~~~~~~~~~~

``gazlet.benches.pair`` writes ``build/bench/pair.sp``. Each pair runs
with a bench tail current of 5 µA a finger and two equal bench load
resistors that drop 0.4 V at balance. ``GA`` sits at the common mode, 1.0 V
for an nfet pair and 0.5 V for a pfet pair, and an ideal bench amplifier of
gain 10⁴ drives ``GB`` from the difference of the drains. At the operating
point both loads then carry the same current, and the deck prints
``offset_mv``, the voltage from ``GA`` to ``GB`` in mV. The schematic's figure
is printed as ``reference_offset_mv``. ``signoff`` judges ``offset_mv``
against the ``pair`` row, ±0.5 mV.

The grid pairs read below 10⁻⁸ mV at tt, ss_hot and ff_cold, except
``gazlet_npair_w4_l0p5_f8`` at ff_cold, which reads −2.6 × 10⁻⁷ mV. Every tail
region carries one A finger and one B finger, so the two devices share all
their source wiring, and their drain wiring is a mirror image. A 1 % change
of one bench load reads −0.64 mV on the same bench, which is ΔI/gm.

Run with 40 mismatch samples at tt (``signoff sim signoff/primitives.toml
pair --corner tt --samples 40``), the bench gives the offset spread of the
drawn area. The Pelgrom figure below is √2 times the kit's matching
constant for one device, ``sw_mm_vth0`` of
``libs.tech/combined/continuous/models_global.spice`` (3.356 mV·µm for
nfet_01v8, 5.856 mV·µm for pfet_01v8), over the square root of one device's
gate area. The nfet model also scales that constant with W and L, by 1.285
at 2/0.5 µm, and the last column includes that factor.

.. list-table:: Offset sigma over 40 mismatch samples at tt, in mV
   :header-rows: 1
   :widths: 28 12 15 15 15 15

   * - cell
     - area a device
     - extracted
     - schematic
     - Pelgrom
     - Pelgrom with the model's factor
   * - ``gazlet_npair_w2_l0p5_f2``
     - 2 µm²
     - 4.38
     - 4.10
     - 3.36
     - 4.31
   * - ``gazlet_ppair_w2_l0p5_f4``
     - 4 µm²
     - 3.73
     - 4.18
     - 4.14
     - 4.14

With 40 samples a sigma is known to about ±11 %, so both pairs agree with
the model's Pelgrom figure. The two pairs of the readout channel have not
been run with mismatch samples.

The switch bench
~~~~~~~~~~~~~~~~

``gazlet.benches.switch`` writes ``build/bench/switch.sp``. ``IN`` sits at
0.9 V and ``OUT`` drives a 1 pF bench capacitor that starts at 0 V. ``CLK``
rises at 100 ns with 200 ps edges and stays high for 1 µs, and ``CLKB`` is
its exact complement. 400 ns after the switch opens, the deck prints
``hold_error_mv``, the held voltage less 0.9 V in mV, for each extracted
switch, and the schematic's figure as ``reference_step_mv``. ``signoff``
judges ``hold_error_mv`` against the ``switch`` row, ±2 mV.

.. list-table:: Extracted held voltage less 0.9 V, in mV, from ``signoff run signoff/primitives.toml``
   :header-rows: 1
   :widths: 40 20 20 20

   * - cell
     - tt
     - ss_hot
     - ff_cold
   * - ``gazlet_switch_w0p84_l0p15``
     - −0.0165
     - −0.0147
     - −0.0284
   * - ``gazlet_switch_w2_l0p15``
     - −0.0425
     - −0.0523
     - −0.0371

The mimcap bench
~~~~~~~~~~~~~~~~

``gazlet.benches.mimcap`` writes ``build/bench/mimcap.sp``. For each live
group of each array, the deck holds a copy of the extracted cell and one of
its schematic, drives the group's top port with 1 V of AC at 1 MHz and keeps
every other port at 0 V. A separate copy for each group keeps the groups from
loading each other's sources. The capacitance is the imaginary part of the
source current over 2πf. The deck prints ``cap_error_pct``, the extracted
capacitance against the schematic's in percent, once for each live group,
and both capacitances in fF as ``cap_extracted_ff`` and ``cap_schematic_ff``.
``signoff`` judges ``cap_error_pct`` against the ``mimcap`` row, ±5 %.

A 4.85 µm unit has 23.52 µm² of capm. The model widens each side by 0.15 µm
and gives 2 fF/µm² at the nominal corner, so one unit is 50.0 fF, and the
schematic reads 100.0 fF for two units at tt. The extraction adds the
wiring of each top plate, most of it from the met4 buses and tabs to the
substrate and some between the buses of two groups. It adds 1.2 to 2.0 fF a
unit in the arrays of two and three groups and 0.6 fF a unit in the array of
one group, and the same at every corner, while the MiM capacitance moves with the
corner, so the error is largest at ff_cold. The three-group array, whose
buses are longest, keeps the least margin, 0.34 % at ff_cold.

.. list-table:: Extracted capacitance of each group at tt
   :header-rows: 1
   :widths: 34 10 10 16 16 14

   * - cell
     - group
     - units
     - extracted
     - per unit
     - per µm² of capm
   * - ``gazlet_mimcap_u4p85_2x2_g2``
     - A
     - 2
     - 102.47 fF
     - 51.24 fF
     - 2.178 fF
   * - ``gazlet_mimcap_u4p85_2x2_g2``
     - B
     - 2
     - 102.60 fF
     - 51.30 fF
     - 2.181 fF
   * - ``gazlet_mimcap_u4p85_3x3_g2``
     - A
     - 5
     - 256.68 fF
     - 51.34 fF
     - 2.183 fF
   * - ``gazlet_mimcap_u4p85_3x3_g2``
     - B
     - 4
     - 206.30 fF
     - 51.58 fF
     - 2.193 fF
   * - ``gazlet_mimcap_u4p85_3x3_g3``
     - A
     - 1
     - 51.93 fF
     - 51.93 fF
     - 2.208 fF
   * - ``gazlet_mimcap_u4p85_3x3_g3``
     - B
     - 4
     - 207.34 fF
     - 51.83 fF
     - 2.204 fF
   * - ``gazlet_mimcap_u4p85_3x3_g3``
     - C
     - 4
     - 207.98 fF
     - 51.99 fF
     - 2.210 fF
   * - ``gazlet_mimcap_u4p85_2x2_g1``
     - A
     - 4
     - 202.57 fF
     - 50.64 fF
     - 2.153 fF

.. list-table:: Extracted capacitance against the schematic devices, in %
   :header-rows: 1
   :widths: 40 12 16 16 16

   * - cell
     - group
     - tt
     - ss_hot
     - ff_cold
   * - ``gazlet_mimcap_u4p85_2x2_g2``
     - A
     - +2.47
     - +2.13
     - +2.88
   * - ``gazlet_mimcap_u4p85_2x2_g2``
     - B
     - +2.60
     - +2.24
     - +3.03
   * - ``gazlet_mimcap_u4p85_3x3_g2``
     - A
     - +2.67
     - +2.31
     - +3.12
   * - ``gazlet_mimcap_u4p85_3x3_g2``
     - B
     - +3.15
     - +2.72
     - +3.68
   * - ``gazlet_mimcap_u4p85_3x3_g3``
     - A
     - +3.87
     - +3.34
     - +4.51
   * - ``gazlet_mimcap_u4p85_3x3_g3``
     - B
     - +3.67
     - +3.17
     - +4.28
   * - ``gazlet_mimcap_u4p85_3x3_g3``
     - C
     - +3.99
     - +3.44
     - +4.66
   * - ``gazlet_mimcap_u4p85_2x2_g1``
     - A
     - +1.29
     - +1.11
     - +1.50

Both tables come from ``signoff run signoff/primitives.toml`` on this
version, read from each corner's
``build/signoff/primitives/spec/mimcap/CORNER/run.log``. When you size a
capacitor from units, count about 2 fF a unit of top-plate wiring on top of
the model, or 4 % of a 50 fF unit.

The resistor bench
~~~~~~~~~~~~~~~~~~

``gazlet.benches.resistor`` writes ``build/bench/resistor.sp``. Each resistor
holds 0.1 V from ``P`` to ``N``, with ``N`` and ``B`` on ground, and the deck
prints ``r_error_pct``, the extracted resistance against that of the cell's
own schematic devices in percent, and both resistances in Ω as
``r_cell_ohm`` and ``r_reference_ohm``. ``signoff`` judges ``r_error_pct``
against the ``resistor`` row, ±5 %.

The resistors are extracted with wire resistance, like the MOS cells. The
figure is therefore the resistance of the heads' licons, the li jumpers and
the pins that Magic adds to the model's own head resistance, so it counts
part of the heads twice and errs high. A run of ``signoff run
signoff/primitives.toml`` with ``parasitics = "c"`` on these cells read
between −0.0013 % and −0.0007 % at all three corners, because the extraction
then holds the devices alone.

The table gives each cell's figure from ``signoff run
signoff/primitives.toml`` on this version, read from each corner's
``build/signoff/primitives/spec/resistor/CORNER/run.log``.

.. list-table:: Extracted resistance against the schematic devices, in %
   :header-rows: 1
   :widths: 40 20 20 20

   * - cell
     - tt
     - ss_hot
     - ff_cold
   * - ``gazlet_xres_w0p35_l10_s4``
     - +0.12
     - +0.10
     - +0.14
   * - ``gazlet_xres_w0p69_l5_s3``
     - +0.50
     - +0.44
     - +0.59
   * - ``gazlet_xres_w1p41_l20_s2``
     - +0.14
     - +0.12
     - +0.16
   * - ``gazlet_xres_w0p35_l68_s4``
     - +0.02
     - +0.01
     - +0.02
   * - ``gazlet_xres_w0p35_l53_s4``
     - +0.02
     - +0.02
     - +0.03
   * - ``gazlet_xres_w0p69_l8_s4``
     - +0.34
     - +0.30
     - +0.40

Planted fault
~~~~~~~~~~~~~

``signoff/primitives.toml`` lists one ``[[fault]]``. The patch
``tests/faults/pair_length.patch`` draws the B gates of the nfet pair with
two fingers a device 20 nm shorter than L, in the layout generator only.
``signoff`` applies it to a copy of the project, rebuilds the cells there with
``make cells`` and must see LVS fail. LVS of ``gazlet_npair_w2_l0p5_f2``
fails on the device's L, 0.48 µm drawn against 0.5 µm in the schematic.

Cut census
~~~~~~~~~~

``gazlet.checks.cuts`` counts the licons, mcons and vias of each net of a
drawn cell. It splits diffusion at every gate and poly at every resistor body,
joins each cut to the one shape below and the one shape above it, and names
each net from the labels on its metals. A via3 over a capm joins the MiM's top
plate. The census fails on a cut that joins no shape or two shapes on one
side, and on a net that carries two different labels.

``tests/cases/cuts.toml`` holds the count of every net of every grid cell, and
``tests/cases/test_cuts.py`` compares each drawing with it. When you change a
generator on purpose, check the counts that moved, then write the table again:

.. code-block:: sh

   python3 -m gazlet.checks.cuts --grid > tests/cases/cuts.toml

To count the cuts of built cells, give their GDS files instead, such as
``python3 -m gazlet.checks.cuts build/gds/gazlet_nfet_w1_l0p15_f1.gds``. It
exits with 2 on a missing or unreadable file or a drawing it cannot count.

The table catches a generator that draws one cut fewer, which no gate of
``signoff`` would catch where the cut has others in parallel. It reads the
generators' drawings, not the built GDS, so a cut lost from a file after the
build passes it. ``doc/misses.rst`` lists that miss.
