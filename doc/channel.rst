Readout channel
===============

``gazlet_channel`` reads the charge of a capacitive sensor. A
charge-sensitive preamplifier integrates the charge, a pole-zero network and
an inverting integrator shape it into a CR-RC pulse, and a baseline restorer
(BLR) holds the output baseline at ``vref``. This page is the channel's user
guide at schematic level. The layout is not drawn yet.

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
matched to the preamplifier's decay and Rc·Cc = Rs·Cs = 30 ns, the output is a
negative-going CR-RC pulse on the baseline ``vref`` that returns without an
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
     - 1.8 V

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
start-up sequence. The BLR settles in a few hundred microseconds after power-up
(``gazlet.checks.startup`` prints the time at each corner). Load ``out`` with a
gate or a few hundred femtofarads at most. The benches leave it unloaded.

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
count in the file. The layout generator will read the same file.

.. list-table:: Main devices
   :header-rows: 1
   :widths: 30 70

   * - part
     - size
   * - input nfet
     - 30 fingers of 10/0.15 µm, 110 µA
   * - Cf, Cc, Cs
     - 4, 12 and 3 MiM units of 4.85 µm (about 200, 600 and 150 fF)
   * - Rf, Rpz
     - 20 segments of 0.35 × 68 µm (10 MΩ) and 7 of 0.35 × 62 µm
   * - Rc, Rs, Rb
     - 2, 8 and 26 segments of 0.69 × 8 µm, so Rs/Rc = 4 and Rs/Rb = 0.31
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

Run ``python3 -m gazlet.sizing --table --rs-rc 4 --rs-rb 0.3077`` to print the
table below, for 110 µA and τ = 30 ns with Cf 0.2 pF, Cc 0.6 pF and Rf·Cf of
2 µs. The device is sized at ss_hot, and the tt rows evaluate the same device.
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
     - 137
     - 2.06
     - 81
     - 302
     - 36
     - 32
     - 46
     - 27
     - 219
     - 155
     - 86
   * - ss_hot
     - 5
     - 813
     - 2.33
     - 421
     - 773
     - 676
     - 242
     - 46
     - 27
     - 219
     - 155
     - 86
   * - tt
     - 5
     - 813
     - 2.74
     - 402
     - 652
     - 556
     - 218
     - 42
     - 24
     - 200
     - 142
     - 79
   * - ss_hot
     - 10
     - 1000
     - 2.35
     - 509
     - 1380
     - 1286
     - 413
     - 46
     - 27
     - 219
     - 155
     - 86

At 10 pF the search stops at 1000 µm, the end of the kit's model bin. Every
row has L = 0.15 µm.

The channel uses 300 µm, not the 813 µm optimum at 5 pF. The sizing run gives
about 820 e- for 300 µm at ss_hot, 6 % above the optimum, with less than half
the gate capacitance. A smaller Cgg keeps the preamplifier's loop gain under
the Rc load higher (review C1), and the device fits a smaller deep n-well
island.

Where the design departs from the plan
--------------------------------------

The plan in ``architecture.md`` was written before the channel was simulated
at transistor level. Where the simulation disagreed, the design follows the
simulation.

* **The low-pass comes before the follower.** The plan puts the follower on
  ``blr`` and the low-pass between the follower and Rb. The low-pass resistor
  then carries the standing current of about 0.15 µA, and its 2.5 MΩ needs
  0.4 V more at the follower's output than the follower can give. Rlp and Clp
  therefore sit between ``blr`` and the follower's input, where no DC current
  flows, and the follower drives Rb.
* **Rs/Rc is 4, not 3.2.** The simulated gain with Rs/Rc = 3 was 3.7 mV/fC
  at tt, below the 4 mV/fC limit. Rs/Rc = 4 centres the gain in the window at
  all three corners.
* **Rpz is shorter than Rf per segment.** Rpz·Cc is set from simulated pileup,
  not from Rf·Cf. Rpz has 62 µm segments against Rf's 68 µm.
* **The preamplifier has a regulated nfet cascode.** With plain cascodes and
  L = 0.15 µm, the preamplifier's open-loop gain at the decay frequency was 64
  to 186 over the corners. The finite gain lengthened the decay by up to 18 %
  and moved it with the corner, so no single Rpz cancelled it. An nfet booster
  on the cascode gate and longer pfet cascodes raise the gain by more than a
  factor of 100.
* **The bias lines are filtered.** The reference diodes' noise reached ``out``
  through the preamplifier load and the shaper's output sink, and it was the
  largest term of the first ENC run. Six long nfets in series, held on, and
  MiM capacitors to the rail filter the load, cascode and shaper bias lines.
  Avoid nfets of W = 0.42 µm and L = 20 µm there, because every operating
  point at the ss corner failed with them.
* **The supply power is about 460 µW, not 350 µW.** The shaper's two-stage
  amplifier needs 60 µA in its tail and 60 µA in its output sink to follow a
  100 fC pulse without slewing. With 40 µA in each, the gain at 100 fC came
  out 11 % above the gain at 10 fC at ff/−20 °C.
* **The peaking time is 55 to 75 ns, not 30 ns.** The preamplifier's rise
  under the Rc load and the shaper's bandwidth add to the 30 ns of Rc·Cc. The
  peaking time is a stretch row and gates nothing.
