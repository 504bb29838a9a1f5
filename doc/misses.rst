Known misses
============

This list names each known way in which a wrong drawing of a gazlet cell
still passes the sign-off. ``signoff/pending`` lists what is not met or not
built yet, and this list covers what passes although it is wrong. CI prints
both at the end of every run. Read them before you take a cell into a chip.
It also names where a block fails outside the locked corners, and which test
cases fail on the design as it stands.

Each row says what is wrong in the drawing, which gates it passes, what
stands in for the missing gate, and by how much the miss moves the sign-off
bench where a run has measured it. The gates are those of
``signoff/primitives.toml``: DRC, LVS, extraction and one bench row for each
primitive kind at tt, ss_hot and ff_cold.

A stand-in is a test under ``tests/cases`` that checks what a generator
draws. ``make test`` runs every stand-in, so a change to a generator that
brings a miss back fails there. A stand-in does not read the built GDS, so a
shape lost from a file after the build passes it too. Nothing at all stands
in for some rows, and those rows say so.

Misses of the primitives
------------------------

The figures of P4 and P5 come from ``studies/misses/bench_reach.py``, those
of P6 from ``studies/switch/held_step.py`` and those of P7 to P9 from the
procedure in ``studies/misses/README.rst``. Each study's README holds what
its run printed.

.. list-table::
   :header-rows: 1
   :widths: 5 22 22 29 22

   * - id
     - wrong drawing
     - gates it passes
     - what stands in
     - bench figure
   * - P1
     - A MOS finger array or a current mirror with an end dummy left out,
       or with one dummy too many.
     - LVS, which drops a device whose terminals all lie on one net. The mos
       and mirror benches, in which an end dummy carries no current.
     - ``test_grid.py::test_schematic_and_layout_agree_on_device_count``
       counts the gates that each grid cell draws, dummies included, against
       its schematic and its parameters.
     - Not measured.
   * - P2
     - A p-tap or n-well guard ring broken by a gap, in its tap alone or
       through its li and met1 as well.
     - LVS, in which the ring stays one net whether it is closed or open. The
       mos bench, which holds every ring at a source.
     - ``test_grid.py::test_every_ring_is_closed_on_each_layer`` checks that
       the tap, li and met1 of every grid ring cell, island and resistor each
       close around one hole, and so does the well of every n-well ring.
     - None. A ring carries no current in the mos bench.
   * - P3
     - A deep n-well island drawn without its deep n-well.
     - LVS, which does not see the deep n-well, so that ``B`` joins the
       substrate unseen. The mos bench, which ties ``B`` and the substrate to
       the same 0 V.
     - ``test_island.py::test_dnwell_encloses_both_rings_and_the_device`` and
       ``test_nwell_ring_sits_on_the_dnwell_edge`` on every grid island. The
       guard check (``gazlet:check:guard``, pending) is meant to cover the
       channel's input device.
     - None, for the reason in the second column.
   * - P4
     - A segmented resistor whose layout has other segments than its
       schematic for the same body, such as two 20 µm segments in place of
       four 10 µm ones. A schematic segment whose substrate terminal is on a
       net other than ``B``.
     - LVS, which merges resistors in series before it compares sizes. The
       resistor bench, which sees only the change of the total resistance.
     - ``test_resistor.py::test_drawn_and_schematic_bodies_agree`` compares
       the count, width and length of the drawn bodies with the schematic's
       segments on every grid resistor.
       ``test_schematic_chain_runs_from_p_to_n_with_dummies_on_b`` puts every
       segment's third terminal on ``B``.
     - Half or twice the segments for the same body move ``r_error_pct`` by
       +0.145 %, −0.018 % and −0.081 % for the 0.35, 0.69 and 1.41 µm grid
       resistors at tt, and by −0.043 %, −0.055 % and +0.006 % for the
       readout channel's three, against a limit of ±5 %.
   * - P5
     - A common-centroid pair whose drain wiring differs between ``DA`` and
       ``DB``.
     - LVS. The pair bench, which measures a DC offset with equal loads, so
       that the drain wiring acts only through the output conductance.
     - ``test_pair.py::test_both_devices_have_alike_wiring`` checks on every
       grid pair that ``DA`` and ``DB``, and ``GA`` and ``GB``, have the same
       cuts on each layer and the same drawn area on each metal.
     - Extra resistance in ``DA`` moves ``offset_mv`` by 6.6e-5 mV/Ω on the
       nfet pair and −1.56e-4 mV/Ω on the pfet pair at tt. The ±0.5 mV limit
       takes about 7.5 and 3.2 kΩ. The readout channel's pairs move by
       2.62e-4 mV/Ω (8 fingers of 4/0.5 µm) and 5.9e-5 mV/Ω (2 fingers of
       2/1 µm), and the limit takes about 1.9 and 8.4 kΩ.
   * - P6
     - A switch whose dummies cancel the held step only under an exact
       complementary clock, or that moves net charge over a whole clock
       period.
     - The switch row, which judges one opening edge with ``CLKB`` the exact
       complement of ``CLK``.
     - The held-step study runs the schematics with ``CLKB`` skewed, outside
       CI. Nothing stands in for the net charge over a period, which review
       row S7 budgets for the channel's offset row.
     - ``CLKB`` 100 ps early grows the held step of the 2 µm switch from
       −0.048 to −0.058 mV at tt, and 100 ps late shrinks it by 3 %, against a
       limit of ±2 mV.
   * - P7
     - One licon of 31 in parallel deleted from the body tap of
       ``gazlet_nmirror_w2_l1_1to2``, at (4.880, −1.160) µm, on ``B``.
     - DRC, LVS, extraction and every bench at the three corners, in a random
       layout fault draw over the grid.
     - ``test_cuts.py::test_each_net_keeps_its_cuts`` compares the cuts of
       each net of each grid cell with ``tests/cases/cuts.toml``, so a
       generator that draws one cut fewer fails. Nothing sees a cut lost from
       the built GDS.
     - ``ratio_error_pct`` reads +0.1799, +0.1601 and +0.2024 % at tt, ss_hot
       and ff_cold, with and without the licon alike.
   * - P8
     - One mcon of 64 in parallel deleted from the p-tap ring of
       ``gazlet_xres_w0p69_l5_s3``, at (−0.890, 6.290) µm, on ``B``.
     - As P7.
     - As P7.
     - ``r_error_pct`` reads +0.5044, +0.4389 and +0.5935 % at tt, ss_hot and
       ff_cold, with and without the mcon alike.
   * - P9
     - One via2 of 11 in parallel deleted from
       ``gazlet_mimcap_u4p85_3x3_g3``, at (2.725, −0.400) µm, where the bottom
       dummy row's met2 track meets the left dummy column's plate on
       ``DUMMY``.
     - As P7.
     - As P7.
     - ``cap_error_pct`` of groups A, B and C reads +3.866, +3.668 and
       +3.988 % at tt, +3.339, +3.168 and +3.445 % at ss_hot and +4.514,
       +4.282 and +4.657 % at ff_cold, with and without the via2 alike.

P7 to P9 sit on nets that the benches hold at a source and that carry no
current there, so no bench can see them. A cut deleted where it is the only
one opens its net, and LVS fails.

Failures at the corner crossings
--------------------------------

The sign-off runs each block at 1.8 V only, while the specification lets the
supply fall to 1.62 V. At the crossings below, the schematics fail in ways
that no run at the locked corners shows. Do not run either block from 1.62 V
until these rows are gone. ``signoff/pending`` keeps ``gazlet:crossings`` open
for them.

Each run takes a locked corner's process, resistors and capacitors and moves
its temperature and supply, as in ``signoff sim signoff/channel.toml pulse
--corner ff_cold --schematic --at temp=85 --at vdd=1.62``.

.. list-table::
   :header-rows: 1
   :widths: 24 10 34 32

   * - crossing
     - block
     - what fails
     - run
   * - ff, 85 °C, res and cap low, and ss, −20 °C, res and cap high, both
       at 1.62 V
     - channel
     - ``out`` rests 494 mV above ``vref``, and no charge from 1 to 100 fC
       gives a pulse.
     - ``pulse`` and ``linearity`` of ``signoff/channel.toml`` at
       ``ff_cold`` with ``temp=85`` and at ``ss_hot`` with ``temp=-20``
   * - ff, 85 °C, res and cap low, 1.62 V
     - OTA
     - The open-loop gain at the channel's operating point is 40.4 dB
       against the 60 dB row.
     - ``openloop`` of ``signoff/azota.toml`` at ``ff_cold`` with
       ``temp=85``

At ss, −20 °C and 1.62 V the OTA's ``openloop`` run reads 62.3 dB, which
meets the row.

Adding a row
------------

Add a row as soon as you find another way in which a wrong drawing passes,
whether a run, a probe or a line of reasoning shows it, and say which one it
was. Write the test that stands in for it where a generator test can, and
name it in the row. Remove a row only when a gate of ``signoff`` or of this
project catches the miss, and name that gate in the commit.

Failing test cases
------------------

A test case that fails on the design as it stands stays in the suite and gets
a row here, with its node id in double back-quotes and the reason.
``tests/cases/conftest.py`` reads the node ids from this section, and pytest
reports each listed case as an expected failure instead of failing the run. A
listed case that starts to pass fails the run until you take its row off.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - test case
     - reason
   * - ``tests/cases/test_check_ktc.py::test_ota_hold_capacitor_at_tt``
     - The kT/C source of the OTA's hold capacitor reads 11.4 % above
       ``.noise`` of the same closed switch and capacitor at tt, against the
       check's 10 %. Its draws are within 1 % of kT/C. ``.noise`` itself is
       9.6 to 11.4 % below kT/C at every corner, because the kit's BSIM4
       noise gives the closed switch only 0.805 to 0.833 of 4kT/R at zero
       drain voltage. ``python3 -m gazlet.checks.ktc`` prints these figures,
       and ``signoff/pending`` keeps ``gazlet:check:ktc`` open.
