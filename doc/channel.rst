Readout channel
===============

``gazlet_channel`` reads the charge of a capacitive sensor. A
charge-sensitive preamplifier integrates the charge, a pole-zero network and
an inverting integrator shape it into a CR-RC pulse, and a baseline restorer
(BLR) holds the output baseline at ``vref``. This page is the channel's user
guide. The layout is drawn from the project's primitives and signed off after
extraction, and the schematic is held to the same rows.

The channel follows the analog chain of "A Four Channels Frontend ASIC for
the Readout of the Muon Drift Tubes of CMS Barrel", section 1.2, on a 1.8 V
supply. The limits are those of ``signoff/channel.limits.toml``.

How it works
------------

The input charge is negative, as electrons collected from the sensor. The
preamplifier integrates it on Cf, so ``pre`` steps up by Q/Cf from its rest
level and decays back with Rf·Cf of about 2 µs. ``pre`` drives the pole-zero
network, Rpz in parallel with Cc, in series with Rc into the summing node
``sum`` of the shaper. The shaper is an inverting integrator with Rs parallel
to Cs in its feedback and its non-inverting input on ``vref``. With Rpz·Cc
matched to the preamplifier's decay and Rc·Cc = Rs·Cs = 35 ns, the output is
a negative-going CR-RC pulse on the baseline ``vref`` that returns without an
undershoot.

The preamplifier is a common-source nfet with a regulated nfet cascode and a
cascoded pfet current-source load. ``pre`` rests at the input device's gate
voltage, about 0.57 V. The input nfet is meant for the deep n-well island, with
its body on its source.

A small current flows from ``sum`` through Rc and Rpz to ``pre``, because
``pre`` rests about 0.5 V below ``vref``. It would move the baseline by about
20 mV. The BLR removes it together with the shaper's offset. A transconductor
(one half of the future auto-zeroed OTA, without auto-zero) compares ``out``
with ``vref`` and charges Cblr (net ``blr``). A low-pass of about 5 µs (Rlp and
Clp, net ``blrf``) smooths ``blr``, a follower with a MOS gate input copies it
to ``blrb``, and Rb feeds the current back into ``sum``. A rise of ``out``
raises ``blr`` and pulls ``out`` back down, so the loop is negative at every
frequency.

``clk`` is the auto-zero clock of the OTA that will replace the
transconductor. It connects to nothing in this version.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - port
     - direction
     - function
   * - ``in``
     - input
     - detector node, the only high-impedance input
   * - ``out``
     - output
     - shaper output, baseline at ``vref``, negative-going pulses
   * - ``vref``
     - input
     - baseline and shaper reference, 1.1 V nominal
   * - ``ibias``
     - input
     - reference current sunk by the block, 5 µA nominal
   * - ``clk``
     - input
     - auto-zero clock, CMOS levels, 20 kHz nominal; not connected yet
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V. At 1.62 V the channel does not hold its baseline at ff/85 °C
       or at ss/−20 °C.

The probe ports follow the functional ports in the subcircuit. Every resistor
of the channel ends on a port or a probe port, so that a bench can put the
missing thermal noise of the res_xhigh_po body across it. Leave them open in
a design.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - probe port
     - net
   * - ``pre``
     - preamplifier output, the end of Rf, Cf, Rpz and Cc
   * - ``pz``
     - between the pole-zero network and Rc
   * - ``sum``
     - shaper summing node, the end of Rc, Rs, Cs and Rb
   * - ``blr``
     - BLR integrator on Cblr, the start of Rlp
   * - ``blrf``
     - low-passed BLR on Clp, the follower's input
   * - ``blrb``
     - follower output, the start of Rb

The subcircuit line is
``.subckt gazlet_channel in out vref ibias clk vdd vss pre pz sum blr blrb blrf``.

Using the channel
-----------------

Sink 5 µA into ``ibias`` and hold ``vref`` at 1.1 V. The channel needs no
start-up sequence. After a start with ``out`` 20 mV from ``vref``, or with
``blr`` at an end of its range, the BLR brings ``out`` within 1 mV of ``vref``
in 1.4 to 4.6 ms, as ``gazlet.checks.startup`` prints at each corner. The
benches leave ``out`` unloaded, so no load on ``out`` is characterised yet.

Schematic and sizes
-------------------

The schematic is in ``xschem/``, drawn in xschem 3.4 as six cells.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - cell
     - holds
   * - ``gazlet_channel``
     - the passives (Rf, Cf, Rpz, Cc, Rc, Rs, Cs, Rb, Rlp, Clp, Cblr) and one
       instance of each block
   * - ``gazlet_channel_bias``
     - reference diodes and mirrors from ``ibias``, the cascode-gate diode
       and the three bias filters
   * - ``gazlet_channel_preamp``
     - input nfet, regulated nfet cascode, pfet cascode and load
   * - ``gazlet_channel_shaper``
     - two-stage Miller amplifier of the shaper
   * - ``gazlet_channel_transconductor``
     - BLR transconductor with its nanoampere divider
   * - ``gazlet_channel_buffer``
     - five-transistor follower that drives Rb

Every size comes from one parameter file, ``gazlet/blocks/channel.toml``. The
schematic names each size as ``{name}``, and ``make cells`` netlists it with
xschem into ``build/spice/gazlet_channel.spice`` and puts the numbers in. A
repeated device is one vector instance per finger or segment, named after its
parameter, and the build stops when the copies in the netlist differ from the
count in the file. The layout generator reads the same file.

.. list-table:: Main devices
   :header-rows: 1
   :widths: 30 70

   * - part
     - size
   * - input nfet
     - 120 fingers of 2.5/0.15 µm, 110 µA
   * - regulated cascode
     - 16 fingers of 10/0.2 µm, its gate driven by a booster of 16 fingers of
       10/1 µm from a 0.42/8 µm pfet source
   * - Cf, Cc, Cs
     - 4, 14 and 4 MiM units of 4.85 µm (about 200, 700 and 200 fF)
   * - Rf, Rpz
     - 20 segments of 0.35 × 68 µm (10 MΩ) and 7 of 0.35 × 53 µm
   * - Rc, Rs, Rb
     - 2, 7 and 23 segments of 0.69 × 8 µm, so Rs/Rc = 3.5 and Rs/Rb = 0.30
   * - Cblr, Rlp, Clp
     - 200 units (10 pF), 5 segments of 0.35 × 68 µm, 40 units (2 pF)

Sizing of the input device
--------------------------

``gazlet.sizing`` sweeps nfet_01v8 and pfet_01v8 at L of 0.15, 0.25, 0.5 and
1 µm at the three corners and caches the gm/ID tables in ``build/sizing/``. It
sizes the input device for a detector capacitance, a shaping time and a drain
current, and predicts the ENC from a hand formula with ideal amplifiers. The
formula takes the white noise and the 1/f noise from the tables. The kit's 1/f
density falls as f^-0.84, not 1/f, and the formula uses the slope from the
tables.

Run ``python3 -m gazlet.sizing --table --tau 35 --cc 0.7 --rs-rc 3.5
--rs-rb 0.3043`` to print the table below, for 110 µA with Cf 0.2 pF and Rf·Cf
of 2 µs. The device is sized at ss_hot, and the tt rows evaluate the same device.
The terms are in e- rms.

.. list-table::
   :header-rows: 1

   * - corner
     - Cdet (pF)
     - W (µm)
     - gm (mS)
     - Cgg (fF)
     - ENC
     - white
     - 1/f
     - Rf
     - Rpz
     - Rc
     - Rs
     - Rb
   * - ss_hot
     - 0
     - 142
     - 2.07
     - 84
     - 278
     - 33
     - 31
     - 50
     - 27
     - 203
     - 154
     - 85
   * - ss_hot
     - 5
     - 862
     - 2.34
     - 444
     - 724
     - 629
     - 233
     - 50
     - 27
     - 203
     - 154
     - 85
   * - tt
     - 5
     - 862
     - 2.76
     - 424
     - 611
     - 516
     - 209
     - 45
     - 24
     - 185
     - 141
     - 78
   * - ss_hot
     - 10
     - 1000
     - 2.35
     - 509
     - 1288
     - 1191
     - 408
     - 50
     - 27
     - 203
     - 154
     - 85

At 10 pF the search stops at 1000 µm, the end of the kit's model bin. Every
row has L = 0.15 µm.

The channel uses 300 µm, not the 862 µm optimum at 5 pF. At τ = 30 ns the
sizing run gave about 820 e- for 300 µm at ss_hot, 6 % above that run's
optimum, with less than half the gate capacitance. A smaller Cgg keeps the preamplifier's loop gain under
the Rc load higher (review C1), and the device fits a smaller deep n-well
island. The input fingers are 2.5 µm wide so that the size is a signed-off
grid point, ``gazlet_dnw_island_w2p5_l0p15_f2``. Wider fingers of L 0.15 µm
miss the ``mos`` row at ff_cold, as ``doc/primitives.rst`` describes.

Where the design departs from the plan
--------------------------------------

The plan in ``architecture.md`` was written before the channel was simulated
at transistor level. Where the simulation disagreed, the design follows the
simulation. The figures in this section come from exploratory ngspice runs of
earlier sizes, made while the design was chosen. The repository does not hold
those runs, and no check holds their figures. They explain the choices only.

* **The low-pass comes before the follower.** The plan puts the follower on
  ``blr`` and the low-pass between the follower and Rb. The low-pass resistor
  then carries the standing current of about 0.15 µA, and its 2.5 MΩ needs
  0.4 V more at the follower's output than the follower can give. Rlp and Clp
  therefore sit between ``blr`` and the follower's input, where no DC current
  flows, and the follower drives Rb.
* **Rs/Rc is 3.5 and the shaping time is 35 ns.** Rc·Cc and Rs·Cs are 35 ns,
  with Cc of 14 units and Cs of 4. At 30 ns, with a 2 pF Miller capacitor,
  the shaper amplifier could not follow the slope of a 100 fC pulse at
  ff/−20 °C, and the gain at 100 fC came out 10 % below the gain at 10 fC.
  The longer shaping also lowers the white noise of the input device. Rs/Rc
  of 3.5 centres the simulated gain in the window.
* **Rpz is shorter than Rf per segment.** Rpz·Cc is set from the simulated
  pileup, not from Rf·Cf. Rpz has 53 µm segments against Rf's 68 µm.
* **The preamplifier has a regulated nfet cascode.** With plain cascodes and
  L = 0.15 µm, the preamplifier's open-loop gain at the decay frequency was 64
  to 186 over the corners. The finite gain lengthened the decay by up to 18 %
  and moved it with the corner, so no single Rpz cancelled it. A booster
  drives the cascode gate and holds the input device's drain near 0.38 V, so
  that the cascode stays saturated when ``pre`` rises. With the drain at
  0.43 V, the gain for a 3 fC pulse rose by 9 % at tt and by 19 % at
  ff/−20 °C with ``pre`` 0.39 V above its rest level, which is where ``pre``
  is 500 ns after 100 fC.
* **The bias lines are filtered.** The reference diodes' noise reached ``out``
  through the preamplifier load and the shaper's output sink, and it was the
  largest term of the first ENC run. Six long nfets in series, held on, and
  MiM capacitors to the rail filter the load, cascode and shaper bias lines.
  Avoid nfets of W = 0.42 µm and L = 20 µm there, because every operating
  point at the ss corner failed with them.
* **The supply power is about 460 µW, not 350 µW.** The shaper's two-stage
  amplifier needs 60 µA in its tail and 60 µA in its output sink to follow a
  100 fC pulse without slewing. With 40 µA in each, the gain at 100 fC came
  out 11 % above the gain at 10 fC at ff/−20 °C. Its Miller capacitor is
  30 units (1.5 pF). More capacitance lowers the amplifier's noise bandwidth
  but slows the slope it can follow.
* **The peaking time is 63 to 85 ns, not 35 ns.** The preamplifier's rise
  under the Rc load and the shaper amplifier's bandwidth add to the 35 ns of
  Rc·Cc. The peaking time is a stretch row and gates nothing.

Layout
------

``gazlet.blocks.channel`` draws the layout from ``gazlet/blocks/channel.toml``,
the parameter file of the schematic, so that one number changes both views.
``make cells`` writes it to ``build/gds/gazlet_channel.gds``. It places only
the project's primitives, and every size it places is a point of the signed-off
grid in ``signoff/primitives.toml``.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - part
     - drawn as
   * - input nfet
     - one deep n-well island of 120 fingers of 2.5/0.15 µm, with its p-tap
       ring, its n-well ring on ``vdd`` and its source bus joined to the
       p-tap ring on ``vss``
   * - other transistors
     - MOS finger arrays. Devices that share a gate and a source share one
       array, each with its own drain, so a mirror's reference and output
       sit in one row of fingers.
   * - shaper and buffer pairs
     - common-centroid ABBA pairs, with their four end dummies also in the
       schematic
   * - Cf, Cc, Cs, the Miller capacitor, Cblr, Clp and the bias filters
     - MiM arrays with their dummy rings. Cblr is two arrays of 10 x 10
       units, because no side of an array may pass 16 units.
   * - Rf, Rpz, Rc, Rs, Rb and Rlp
     - segmented res_xhigh_po resistors with as many segments as the
       schematic netlists

.. figure:: channel_floorplan.png

   Floorplan of ``gazlet_channel``, rendered from the GDS by
   ``doc/scripts/floorplan.py``.

The tiles stand in two rows with one routing channel between them. The
bottom row follows the signal from ``in`` to ``out``: the input island, Cf and
Rf at the left edge, then the preamplifier, the pole-zero network, Rc, the
shaper's passives and its amplifier. The top row, turned over the channel,
holds the bias with its filters and the BLR. Each pin rises on a met3 riser to
met2 tracks in the channel, and no riser crosses a MiM array or a pair.

Keep these points in mind when you change the layout.

* ``in`` has a track of its own between two ``vss`` tracks, which run along
  its whole length. Only the risers of the bottom row's left end cross it.
* ``vdd`` and ``vss`` run on 4 µm tracks with 0.8 µm risers. With 0.3 µm
  tracks the local supplies of the two halves of a mirror moved by tens of
  millivolts after extraction.
* The signal tracks keep 1 µm apart, the bottom row follows the signal, and
  the MiM arrays of Cc and of the Miller capacitor have their top plate on
  ``pz`` and on the shaper's first-stage output, so that the bottom plate,
  with its larger capacitance to the substrate, sits on the driven node. An
  earlier layout had 0.3 µm between tracks, Rc at the far end of the row and
  these plates the other way round. Its ``pz`` carried 128 fF, 30 fF of them
  from the ``pb`` track beside it, and its gain after extraction was
  3.92 mV/fC at ss_hot, against 4.02 mV/fC now.

Size and pins
~~~~~~~~~~~~~

The block is 710.5 µm wide and 189.4 µm high. ``signoff`` reports
``gazlet_channel.area_um2`` as 134,570 µm², about 0.135 mm², above the design
target of 0.1 mm². The bottom row leaves room above its short arrays that a
second pass of the placement could fill.

Every port is a labelled pin on met2, on the left end of its net's track in
the routing channel. Positions are the label's, in µm from the cell's origin.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - pin
     - x
     - y
     - net
   * - ``in``
     - 30.21
     - 80.58
     - detector input
   * - ``out``
     - 501.63
     - 100.98
     - shaper output
   * - ``vref``
     - 600.34
     - 99.68
     - baseline reference
   * - ``ibias``
     - 262.11
     - 95.78
     - reference current
   * - ``clk``
     - 709.38
     - 77.43
     - auto-zero clock, a labelled piece of track with no device on it
   * - ``vdd``
     - 0.90
     - 88.73
     - supply, 4 µm track
   * - ``vss``
     - 30.21
     - 77.43
     - ground, 4 µm track
   * - ``pre``
     - 78.70
     - 94.48
     - probe
   * - ``pz``
     - 408.77
     - 91.88
     - probe
   * - ``sum``
     - 478.38
     - 94.48
     - probe
   * - ``blr``
     - 311.20
     - 95.78
     - probe
   * - ``blrb``
     - 562.79
     - 93.18
     - probe
   * - ``blrf``
     - 497.28
     - 99.68
     - probe

Coupling to ``in``
~~~~~~~~~~~~~~~~~~

``python3 -m gazlet.checks.coupling NETLIST --from in --bound pre=0.5``
prints the extracted capacitance from ``in`` to every other net, largest
first, and exits 1 past the bound. CI prints the table without the bound after
the channel's sign-off. On the netlist of the run of ``signoff/channel.toml``
in the next section, ``build/signoff/channel/netlists/gazlet_channel.spice``,
it prints these nets above 1 fF.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - net
     - fF
     - where
   * - ``vss``
     - 49.24
     - the shield tracks, the p-tap ring and the substrate
   * - input device's drain
     - 14.69
     - gate poly beside the drain contacts of 120 fingers
   * - ``vdd``
     - 7.77
     - the n-well ring around the island
   * - a node of Rf
     - 4.69
     - the first segment of Rf under the ``in`` riser
   * - ``pre``
     - 1.04
     - Cf's own array and one crossing

The plan bounds the coupling from ``in`` to ``pre`` at 0.5 fF, and the
layout misses it with 1.04 fF. The locked pending list has no row for this
bound, so CI does not gate on it. Of that, 0.97 fF is the fringe between the two
plates of Cf's own 2 x 2 array, the same figure that the extraction of the grid
cell ``gazlet_mimcap_u4p85_2x2_g1`` gives between ``TOP_A`` and ``BOTTOM_A``
in ``signoff run signoff/primitives.toml``. It adds about 0.5 % to Cf. The
routing adds 0.07 fF, where the ``pre`` riser from Cf's top plate crosses the
``in`` track.

The hand figure of that crossing takes the 0.34 µm riser over the 0.3 µm
track with the coefficients of Magic's ``sky130A.tech``: 86.19 aF/µm² of met3
over met2 on 0.102 µm², 69.85 aF/µm on the riser's two edges over the track
and 44.43 aF/µm on the track's two edges under the riser. That is 0.081 fF,
against 0.07 fF extracted. Magic gives less because the ``vss`` tracks 1 µm
to either side take part of the fringe.

The guard ring check
~~~~~~~~~~~~~~~~~~~~

``python3 -m gazlet.checks.guard build/gds/gazlet_channel.gds`` finds the
input gates from the layout's own connectivity to the ``in`` pin. It floods
the net through poly, li, met1 to met4 and the MiM top plate and takes the
poly of that net over diffusion as the gates. It exits 0 when every gate lies
inside a closed p-tap ring and inside deep n-well with its n-well ring, 1 with
a line for each missing part and gate, and 2 on a missing or unreadable file.
CI runs it on the built channel, where it finds all 120 gates guarded.

Faults
~~~~~~

``signoff/channel/layout.toml`` plants each fault in a copy of the project,
rebuilds it with ``make cells``, and expects the named item to fail.

.. list-table::
   :header-rows: 1
   :widths: 18 50 32

   * - fault
     - patch
     - must fail
   * - ``cf_doubled``
     - ``tests/faults/cf_doubled.patch`` doubles Cf to 8 units in the
       parameter file and in the schematic's vector instance
     - ``spec:gain``
   * - ``guard_deleted``
     - ``tests/faults/guard_deleted.patch`` draws the input nfet as a plain
       array with its own tap, with no ring and no island
     - the guard check, which prints ``p-tap ring missing``
   * - ``pair_length``
     - ``tests/faults/pair_length.patch`` draws device B of the two-finger
       nfet pair, the buffer's, 20 nm short
     - ``lvs``

Figures before and after extraction
-----------------------------------

The figures below come from two runs on the layout and parameter file of
this page: ``signoff run signoff/channel.toml -D view=-schematic`` on the
schematic netlist, and ``signoff run signoff/channel.toml`` on the netlist
that Magic extracts with resistance and capacitance. Both used the default
solver in every bench. The benches now take KLU where the next section says,
and on the extracted channel that left the pulse, noise, linearity and pileup
figures the same to four digits or more. ``build/signoff/channel/spec/values.csv`` and
``build/signoff/channel-schematic/spec/values.csv`` hold each run's figures.
The offset means count the samples that printed a value.

.. list-table::
   :header-rows: 1
   :widths: 22 9 8 8 8 8 8 8 21

   * - row
     - limit
     - tt
     - ss_hot
     - ff_cold
     - tt extracted
     - ss_hot extracted
     - ff_cold extracted
     - status
   * - gain (mV/fC)
     - 4 to 6
     - 4.87
     - 4.29
     - 5.44
     - 4.51
     - 4.02
     - 4.94
     - met; down 6 to 9 % after extraction
   * - ENC at 5 pF (e-)
     - 1200
     - 927
     - 1079
     - 815
     - 920
     - 1055
     - 822
     - met, above the 1000 e- target at ss_hot
   * - INL (%)
     - 1
     - 0.21
     - 0.46
     - 1.65
     - 0.39
     - 0.72
     - 1.26
     - missed at ff_cold
   * - offset, mean of 40 samples (mV²)
     - 1
     - 5.9
     - 7.0
     - 5.3
     - 12.9
     - 14.8
     - 11.1
     - missed, until the auto-zeroed OTA is in
   * - ripple (mV p-p)
     - 1
     - 0.0001
     - 0.00003
     - 0.0003
     - 0.0048
     - 0.0033
     - 0.0063
     - met
   * - pileup (%)
     - ±5
     - +1.30
     - +1.30
     - +1.82
     - −3.92
     - +2.50
     - −8.67
     - met on the schematic, missed after extraction at ff_cold
   * - power (µW)
     - 500
     - 460
     - 464
     - 456
     - 452
     - 457
     - 448
     - met
   * - ENC slope (e-/pF)
     - stretch
     - 98
     - 107
     - 91
     - 100
     - 109
     - 92
     - measured
   * - peaking time (ns)
     - stretch
     - 73
     - 89
     - 59
     - 81
     - 95
     - 69
     - measured

The channel is 134,572 µm² in that run (``gazlet_channel.area_um2``).

Most rows move by less than a tenth of their margin. These move more.

* **Gain** falls by 6 to 9 %, and its margin at ss_hot shrinks from 0.29 to
  0.02 mV/fC. The layout adds 44 fF on ``pz``, 94 fF on ``sum``, 167 fF on
  ``out`` and 220 fF on ``pre``, which slow the preamplifier and the shaper.
  The peaking time grows by 7 to 10 ns with it.
* **INL** rises at tt and ss_hot and falls at ff_cold, where it still misses.
* **Offset** doubles. The extracted netlist orders its devices differently,
  so each sample draws other mismatch values, and the row is dominated by
  the mismatch of the one transconductor half without auto-zero.
* **Ripple** grows from hundredths of a microvolt to a few microvolts, still
  far below its limit, as the extracted supply and bias wiring settles.
* **Pileup** moves by −5.2, +1.2 and −10.5 points at the three corners, and
  misses at ff_cold. The capacitance that the layout adds on ``pre``, 220 fF,
  causes it. Exploratory runs of the pileup deck at ff_cold, not held in the
  repository, on copies of that run's extracted netlist, each without the
  capacitors on some nets, read +0.84 % without
  those on ``pre``, against −7.24 % without those on ``pz``, −9.13 % without
  those on ``sum`` and ``out`` and −10.04 % without those on ``in``. A single
  Rpz cannot take the spread of 12.6 points over the corners into the ±5 %
  window, so the repair is less capacitance on ``pre``. Its largest parts are
  75 fF to ``vss``, 39 fF to the pfet cascode's gate and 28 fF to the input
  device's drain.
* **ENC slope** rises by about 1 %, and the ENC falls at ss_hot by about 2 %.

The offset row fails as expected. The BLR is closed by one transconductor
half without auto-zero, and its input offset of a few millivolts is the
baseline offset. The auto-zeroed OTA of issue 15 replaces it.

In some mismatch samples ngspice settles on an operating point that no device
can hold, with the resistor bodies at hundreds of volts. Every bench therefore
starts its operating point from the port levels, with ``.options noopiter
rshunt=1e15``, and checks that each run starts inside the rails. The baseline
bench runs a sample again with a tighter servo bound when it does not. A few
samples still stop at the first time point with ngspice's "Timestep too
small" and give no value, 2 of 120 on the schematic and 1 of 120 after
extraction in the runs above, which leaves the offset row in error rather
than failed. It is open in ``signoff/pending`` either way.

ENC budget
----------

``python3 -m gazlet.checks.enc`` splits the ENC at 5 pF by block, from its own
``.noise`` run with one 4kT/R source across each resistor. Each term is in e-
rms, and the terms add in quadrature. At tt the resistors give 58 µV rms at
``out`` for Rf, 25 µV for Rpz, 166 µV for Rc, 145 µV for Rs and 83 µV for Rb.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16

   * - block
     - tt
     - ss_hot
   * - input device, white and 1/f
     - 517
     - 563
   * - other preamplifier devices (booster 476 e- at tt, booster source, load,
       cascodes)
     - 534
     - 543
   * - shaper amplifier
     - 451
     - 569
   * - resistors
     - 278
     - 326
   * - everything else (BLR, bias filters and references)
     - 95
     - 94
   * - total
     - 917
     - 1024

The regulated cascode's booster is the largest single term after the input
device. It is the first place to look for the 1000 e- target at ss_hot.

Benches
-------

The benches are xschem testbenches, ``xschem/channel_NAME.sch``, netlisted by
``make cells`` into ``build/bench/channel_NAME.sp``. Each reaches only the
ports and the probe ports. Charge is a 1 ns current pulse out of ``in``, and
Cdet is a bench capacitor of 5 pF. A bench-only current source on ``blr``
holds ``out`` at ``vref`` while the operating point is found and is zero in
the transient, except in the baseline bench, where it holds for one clock
period and then lets go.

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - bench
     - figures
     - method
   * - ``pulse``
     - ``gain_mv_fc``, ``peaking_ns``, ``power_uw``
     - 10 fC just after a ``clk`` edge, peak against the baseline before the
       pulse; mean supply power over one clock period plus ``ibias``·vdd
   * - ``linearity``
     - ``inl_pct``
     - one transient for each of 1, 2, 5, 10, 20, 50 and 100 fC; largest
       deviation from the least-squares line, as a share of the 100 fC output
   * - ``noise``
     - ``enc_e``, ``enc_0pf_e``, ``enc_10pf_e``, ``enc_slope_e_pf``
     - ``.noise`` at ``out`` from 100 Hz to 1 GHz with a 4kT/R source across
       the end ports of each resistor, divided by the pulse gain at the same
       Cdet; ``enc_e`` at 5 pF only
   * - ``baseline``
     - ``offset_sq_mv2``, ``ripple_mv_pp``
     - no input; the servo lets go after 50 µs, and the final baseline is
       extrapolated from three 50 µs windows; ripple over the last two clock
       periods after the straight-line drift is removed
   * - ``pileup``
     - ``amplitude_change_pct``
     - 3 fC 500 ns after 100 fC, against 3 fC alone, both from the quiet
       baseline

The channel has no hold capacitor yet, so the noise bench adds no kT/C term.

The pulse, linearity, pileup and baseline benches solve with KLU, which runs
the extracted channel three to four times faster. The noise bench keeps the
default solver, because with KLU its transient on the extracted channel
crawled at picosecond steps. The baseline bench keeps steps of at most 1 µs.
With 5 µs steps a sample ran 1.5 times faster, but the extrapolated baseline
of ``gazlet.checks.extrapolation`` then missed the settled one by 0.15 mV
against its 0.05 mV bound.

Own checks
----------

``make checks`` runs the channel's own checks on the built netlist. Each
prints its figures, exits 0 when it holds, 1 when it misses its bound and 2
when it cannot run. CI runs them too, and a check that misses its bound passes
CI only while ``signoff/pending`` lists it.

.. list-table::
   :header-rows: 1
   :widths: 26 50 24

   * - check
     - compares
     - bound
   * - ``gazlet.checks.gain``
     - pulse gain at tt against (Q/Cf)·(Rs/Rc) times the peak factor of the
       chain, with the preamplifier and the shaper amplifier modelled device
       by device from the operating point
     - 10 %
   * - ``gazlet.checks.enc``
     - noise ENC against ``gazlet.sizing.enc()``, with the input device, the
       other preamplifier devices, the shaper amplifier and every resistor
       from the operating point, and the formula's resistor terms against
       ``.noise`` of the same network
     - 30 %, and 10 % for the resistor terms
   * - ``gazlet.checks.startup``
     - ``out`` started 20 mV from ``vref``, and ``blr`` at each end of its
       range, at three corners
     - back within 1 mV
   * - ``gazlet.checks.loopgain``
     - the transconductor's DC gain at the channel's operating point times
       Rs/Rb, against the worst standing shift over 0.1 mV
     - at least that ratio
   * - ``gazlet.checks.extrapolation``
     - the baseline extrapolated from three windows against one tt sample
       run to full settling
     - 0.05 mV
