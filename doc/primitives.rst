Layout primitives
=================

Every gazlet block is drawn from a small set of primitives. Each primitive is
a Python function that draws one klayout.db cell from a few parameters. A
second function writes the cell's SPICE subcircuit from the same parameters,
without reading the layout back, so that LVS compares two independent views.
All shapes lie on a 5 nm grid, and all lengths you pass are in µm.

This page covers the primitives drawn so far: the MOS finger array and the
p-tap and n-well guard rings.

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

Signed-off grid
---------------

``gazlet.grid`` lists the cells that ``signoff/primitives.toml`` signs off.
``make layouts`` writes each one. Each cell must pass the kit's KLayout deck,
Magic's full rules, LVS and extraction.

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

The mos bench
~~~~~~~~~~~~~

``gazlet.benches.mos`` writes ``build/bench/mos.sp`` for the grid. For each
MOS array and ring cell it biases the extracted cell, which ``signoff``
supplies, and a copy of the cell's own schematic at \|VGS\| = \|VDS\| =
0.9 V. Sources and bodies go to ground (nfet) or to ``vdd`` (pfet), and an
n-well ring goes to ``vdd``. It prints ``id_error_pct``, the difference of the
two drain currents in percent of the schematic's, once for each cell.
``signoff`` runs the deck at the three corners of the locked limits and judges
every printed value against the ``mos`` row, ±5 %.

Every cell that holds a MOS device is extracted with wire resistance
(``parasitics = "rc"`` in ``signoff/primitives.toml``), so the figure
includes the contacts, straps and buses of the drawing. A cell with no MOS
device, such as a MiM array or a resistor, is extracted with capacitance
only, because Magic's resistance extraction can fail on it.

The table gives every cell's figure from ``signoff run
signoff/primitives.toml`` on this version, read from each corner's
``build/signoff/primitives/spec/mos/CORNER/run.log``. The rings of width
0.41 and 0.48 µm hold the device of ``gazlet_nfet_w1_l0p15_f1``, and the
rings of width 0.8 and 1 µm hold the same two-finger device, so each of
these reads as its twin does.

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

