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
count in the file. The layout generator will read the same file.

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

Figures on the schematic
------------------------

The figures below come from ``signoff run signoff/channel.toml`` on the
schematic netlist, with the benches of the next section, as
``build/signoff/channel/spec/table.md`` and ``values.csv`` give them. The
offset without mismatch comes from ``signoff sim signoff/channel.toml
baseline --schematic`` at each corner. No layout exists yet, so no figure
includes extraction.

.. list-table::
   :header-rows: 1
   :widths: 26 14 12 12 12 24

   * - row
     - limit
     - tt
     - ss_hot
     - ff_cold
     - status
   * - gain (mV/fC)
     - 4 to 6
     - 4.88
     - 4.38
     - 5.17
     - met
   * - ENC at 5 pF (e-)
     - 1200
     - 917
     - 1024
     - 883
     - met, above the 1000 e- target at ss_hot
   * - INL (%)
     - 1
     - 0.23
     - 0.34
     - 1.12
     - missed at ff_cold
   * - offset, mean of 40 samples (mV²)
     - 1
     - 5.89
     - 6.89
     - 5.54
     - missed, until the auto-zeroed OTA is in
   * - offset without mismatch (mV²)
     - (none)
     - 0.0007
     - 0.0002
     - 0.0066
     - the fixed part, from the finite loop gain
   * - ripple (mV p-p)
     - 1
     - 0.0001
     - 0.00003
     - 0.0003
     - met, with no auto-zero clock yet
   * - pileup (%)
     - ±5
     - +1.72
     - +0.86
     - +2.75
     - met, above the ±1.5 % target at tt and ff_cold
   * - power (µW)
     - 500
     - 460
     - 464
     - 456
     - met
   * - ENC slope (e-/pF)
     - stretch
     - 96
     - 97
     - 103
     - measured
   * - peaking time (ns)
     - stretch
     - 73
     - 85
     - 63
     - measured

The offset row fails as expected. The BLR is closed by one transconductor
half without auto-zero, and its input offset of a few millivolts is the
baseline offset. The auto-zeroed OTA of issue 15 replaces it.

In some mismatch samples ngspice settles on an operating point that no device
can hold, with the resistor bodies at hundreds of volts. Every bench therefore
starts its operating point from the port levels, with ``.options noopiter
rshunt=1e15``, and checks that each run starts inside the rails. The baseline
bench runs a sample again with a tighter servo bound when it does not. Seven
of the 120 samples needed that.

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
