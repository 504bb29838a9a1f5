Auto-zeroed OTA
===============

``gazlet_azota`` is a ping-pong auto-zeroed OTA. Two identical halves take
turns. While one half amplifies, the other nulls its own offset, and at each
clock edge they swap. The output therefore carries the offset that is left
after nulling, at every moment, and no gap in time. The OTA closes the
channel's baseline loop, and you can also use it alone as a low-offset
amplifier at low frequency.

This page is the OTA's user guide at schematic level. The layout is not drawn
yet. The limits are those of ``signoff/azota.limits.toml``.

How it works
------------

Each half is a folded cascode. A main nfet pair drives two folding nodes,
pfet cascodes carry the current down to a cascoded nfet mirror, and the output
``half_out`` sits between the two cascodes. A second nfet pair, the nulling
pair, drives the same folding nodes. Its gates are on the hold node ``hold``
and on a reference ``vnull``, so that a voltage on the hold capacitor adds a
correction current to the half's output.

A half goes through three phases in turn.

1. **Null.** Its main gates are both on ``inp``, so that the main pair sees
   only its own offset, and its output is closed onto its hold node. The
   nulling loop drives the hold node until the nulling pair cancels the
   offset current. The hold capacitor keeps that voltage when the switch
   opens.
2. **Precharge.** The hold switch is open and the output switch closes, so
   that ``half_out`` takes the level of ``out`` while the other half still
   amplifies. The swap then shares no charge between two nodes at different
   voltages.
3. **Amplify.** Its inverting main gate moves from ``inp`` to ``inn``, and the
   half drives ``out`` until the next swap.

The nulling pair has about a tenth of the main pair's gm, 0.12 at tt, so the
kT/C noise and the charge injection of the hold switch reach the input
divided by about eight. Every switch is a transmission gate with half-size dummies on the
opposite phase, as the switch primitive ``gazlet_switch_w0p84_l0p15`` draws
it.

.. figure:: azota_phases.png
   :alt: Switch phases after each clock edge

   The phases after each edge of ``clk``, simulated at tt by
   ``doc/scripts/azota_phases.py`` from ``build/spice/gazlet_azota.spice``
   with a 1 MHz clock. The generator's sequence after an edge takes about
   150 ns, so the picture shows the same edges as the nominal 20 kHz clock.

When ``clk`` rises, half a takes over. ``zero_a`` opens first, and
``select_a`` then precharges half a's output, for 88 ns at tt as
``precharge_ns`` of the ``clock`` bench gives it. ``amplify_b`` and
``select_b`` fall, and ``amplify_a`` rises after a gap. ``zero_b`` closes only
after ``select_b`` has opened. The falling edge runs the same sequence with
the halves swapped. Each phase that must not overlap another is made by
cross-coupled gates: a NOR gate lets a phase rise only after a delayed copy of
the other phase has fallen. Two long-gate inverters set each gap, and four
slower inverters set the precharge time.

.. list-table:: Phases
   :header-rows: 1
   :widths: 22 78

   * - phase
     - switch it closes, high level
   * - ``amplify_a``, ``amplify_b``
     - the half's inverting main gate onto ``inn``. The other half's
       ``amplify`` closes its main gate onto ``inp``.
   * - ``zero_a``, ``zero_b``
     - the half's output onto its hold node
   * - ``select_a``, ``select_b``
     - the half's output onto ``out``, through precharge and amplify

Each phase has its complement, named with ``_bar``, for the pfet of each
transmission gate.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - port
     - direction
     - function
   * - ``inp``
     - input
     - non-inverting input, and the common-mode input that a nulling half
       shorts its main gates to
   * - ``inn``
     - input
     - inverting input
   * - ``out``
     - output
     - single-ended current output, driven by one half at a time
   * - ``clk``
     - input
     - auto-zero clock, CMOS levels, 20 kHz nominal. Half a amplifies while
       ``clk`` is high.
   * - ``ibias``
     - input
     - reference current sunk by the block, 5 µA nominal
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V. At 1.62 V and ff/85 °C the open-loop gain at the channel's
       operating point is far below 60 dB.

The probe ports follow the functional ports in the subcircuit, so that
benches can read the phases and hold nodes. Leave them open in a design.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - probe port
     - net
   * - ``amplify_a``, ``amplify_a_bar``, ``amplify_b``, ``amplify_b_bar``
     - amplify phase of each half and its complement
   * - ``zero_a``, ``zero_a_bar``, ``zero_b``, ``zero_b_bar``
     - null phase of each half and its complement
   * - ``select_a``, ``select_a_bar``, ``select_b``, ``select_b_bar``
     - output select phase of each half and its complement
   * - ``hold_a``, ``hold_b``
     - hold node of each half

The subcircuit line is
``.subckt gazlet_azota inp inn out clk ibias vdd vss amplify_a amplify_a_bar
amplify_b amplify_b_bar zero_a zero_a_bar zero_b zero_b_bar select_a
select_a_bar select_b select_b_bar hold_a hold_b``.

Using the OTA
-------------

Sink 5 µA into ``ibias`` and run ``clk`` at 20 kHz with a 50 % duty cycle.
Each half nulls once in every clock period. The ``offset`` bench starts from
the operating point and measures each half in the fourth period, by which
time both halves have nulled three times.

The rated load is 10 pF from ``out`` to ground, the size of the channel's
Cblr, and every bench runs into it. The OTA is a single-stage amplifier. Into
10 pF its unity-gain frequency is 90 to 114 kHz with a phase margin of 88°,
as the ``openloop`` bench prints.

The benches run the inputs at 0.9 V, in a follower, and at 1.1 V with the
output at 1.26 V, the channel's operating point. Other input and output
levels are not characterised yet.

The nulling loop of a half settles with a time constant of Chold/gm_null,
1.2 to 2.0 µs over the corners. One null phase lasts about 24.9 µs at 20 kHz,
so it holds 12 or more time constants. A faster clock leaves less margin.

Using it in the channel
-----------------------

Review finding T1 showed that the BLR's small transconductance, 0.07 to
0.25 µS, would leave the nulling loop a time constant of 40 to 140 µs
against a 25 µs phase. This OTA sets its own transconductances by its
nulling settle instead. At tt the main pair has about 6.4 µS, from the
unity-gain frequency into 10 pF, and the nulling pair 0.78 µS, from the
operating point that ``tests/cases/test_azota_settle.py`` prints.

The channel will get its small integration rate without the nulling loop
seeing it. The OTA will work as an active integrator with Cblr in its
feedback. A res_xhigh_po resistor Rint runs from ``vref`` to ``inn``, Cblr runs
from ``out`` (``blr``) to ``inn``, and the channel's ``out`` reaches ``inp``
through a low-pass of tens of µs. Then ``blr`` rises with the integral of
``out`` − ``vref``, as the present transconductor makes it, so the loop stays
negative with the inverting shaper. The BLR corner becomes
(Rs/Rb)/(2π·Rint·Cblr), set by a resistor and a capacitor, and Rint of about
8 to 16 MΩ puts it between 300 and 600 Hz with Cblr at 10 pF. The low-pass
keeps the shaped pulses off the OTA's inputs and off ``blr``.

In this use the inputs sit near ``vref``, 1.1 V, and the output at the level
of ``blr``, about 1.26 V. The ``openloop`` bench measures the gain at that
point. The channel's ``clk`` drives the OTA's ``clk``, and the channel's
``ibias`` mirror feeds its ``ibias``. The channel's loop-gain check and its
offset and ripple rows will carry the change, with the channel's issue that
places the OTA.

Schematic and sizes
-------------------

The schematic is in ``xschem/``, drawn in xschem 3.4 as nine cells.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - cell
     - holds
   * - ``gazlet_azota``
     - the bias, the clock generator and the two halves
   * - ``gazlet_azota_bias``
     - reference diode on ``ibias``, mirrors for ``pb`` and ``nb``, the
       cascode gate diodes ``vcp`` and ``vcn``, and the nulling reference
       ``vnull``
   * - ``gazlet_azota_half``
     - main pair, nulling pair, folded cascode, four switches and the hold
       capacitor
   * - ``gazlet_azota_switch``
     - transmission gate with half-size dummies
   * - ``gazlet_azota_clock``
     - input buffer, precharge delay and the cross-coupled phase logic
   * - ``gazlet_azota_inverter``, ``gazlet_azota_nor``
     - logic gates at minimum length
   * - ``gazlet_azota_delay``, ``gazlet_azota_slow``
     - inverters with 3 µm and 8 µm gates for the gaps and the precharge

Every size comes from ``gazlet/blocks/azota.toml``. ``make cells`` netlists
the cells with xschem into ``build/spice/gazlet_azota.spice`` and checks the
copies of every repeated device against the counts in the file.

.. list-table:: Main devices of a half
   :header-rows: 1
   :widths: 30 70

   * - part
     - size
   * - main pair
     - 10 fingers of 2/1 µm a side on a 10-finger tail, 500 nA
   * - nulling pair
     - one 0.42/8 µm finger a side on a 2-finger tail, 100 nA
   * - folding sources
     - 3 pfet fingers of 1/8 µm a side, 750 nA
   * - cascodes
     - pfet 8/1 µm, nfet 4/1 µm
   * - mirror
     - 4 nfet fingers of 1/16 µm a side
   * - switches
     - 0.84/0.15 µm transmission gates with 0.42 µm dummies
   * - hold capacitor
     - 24 MiM units of 4.85 µm, 1.20 pF at tt, 1.03 pF at the low MiM corner

The nulling pair has its own long device, not a finger of the main pair.
It can correct an input offset of half its tail current over the main pair's
gm, about ±7.8 mV at tt. One finger of the main pair at 50 nA would reach
only about ±3.9 mV, and exploratory mismatch runs, not held in the
repository, found samples beyond that, mostly from the folding sources and
the mirror. The long folding sources and mirror devices keep that spread
small.

Figures
-------

``signoff run signoff/azota.toml`` holds the schematic to every row at tt,
ss/85 °C and ff/−20 °C. The table gives ``build/signoff/azota/spec/values.csv``
of that run in the final CI run of this issue.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_hot
     - ff_cold
   * - offset, mean of 40 samples (mV²)
     - ≤ 0.09
     - 0.00014
     - 0.00019
     - 0.00043
   * - open-loop gain (dB)
     - ≥ 60
     - 75.6
     - 74.0
     - 74.6
   * - non-overlap gap (ns)
     - ≥ 1
     - 6.87
     - 8.13
     - 5.80
   * - power (µW)
     - ≤ 50
     - 17.04
     - 17.11
     - 16.96
   * - time constants per null phase
     - ≥ 5
     - 15.2
     - 12.4
     - 19.8
   * - unity-gain frequency (kHz)
     - stretch
     - 102
     - 90
     - 114

The design targets hold at every corner: an offset of 0.15 mV rms or less
(0.0225 mV²), a gain of 72 dB or more at the channel's operating point, a gap
of 2 ns or more at ff/−20 °C, and less than 50 µW.

The residual offset of a half is a few tens of µV, about the accuracy of the
transient itself. In two exploratory runs of earlier versions of the bench,
not held in the repository, the same 14 samples at ss/85 °C with a maximum
time step of 100 ns over 5.5 periods and of 200 ns over 3.5 periods moved
single halves by up to 20 µV. The offset row is met by more than two orders
of magnitude either way.

Benches
-------

Each bench is an xschem testbench in ``xschem/``, netlisted by ``make cells``
into ``build/bench/``. Each runs one ngspice thread with an explicit maximum
time step.

.. list-table::
   :header-rows: 1
   :widths: 14 22 64

   * - bench
     - figures
     - method
   * - ``offset``
     - ``offset_a_mv``, ``offset_b_mv``, ``offset_sq_mv2``
     - Unity-gain follower at 0.9 V into 10 pF. After three periods, each
       half's offset is the mean of ``out`` − ``inp`` over the last 5 µs of its
       own active phase. The figure is the mean of the two squares, so that
       opposite offsets of the halves do not cancel (review case R4). The
       offset row runs 40 mismatch samples at each corner.
   * - ``openloop``
     - ``gain_db``, ``ugf_khz``, ``phase_margin_deg``
     - Half a nulls with its inputs at 1.1 V, and its hold voltage is kept.
       Then ``clk`` goes high, the hold node is held at that voltage, and a
       servo that is open at every AC frequency holds ``out`` at 1.26 V.
       AC from ``inp`` to ``out`` into 10 pF.
   * - ``clock``
     - ``nonoverlap_ns``, ``precharge_ns``, ``power_uw``
     - The follower over two periods. On every edge, each phase counts as on
       from the first edge of the phase or its complement to the last. The
       figure is the smallest gap of five pairs: the two amplify phases, and
       each half's null phase against its select and amplify phases. Power
       is the mean from ``vdd`` over two whole periods, ``ibias`` included.
   * - ``settle``
     - ``tau_a_us``, ``tau_b_us``, ``time_constants``
     - The follower, with each hold node pushed about 5 mV off while its half
       amplifies. In the next null phase the time constant is the time from
       1/e to 1/e³ of the deviation, halved, and the figure is the null
       phase's length over the larger time constant.

The ``settle`` row is the project's own, in ``signoff/azota.toml``, so that
review finding T1 is held at every corner.

The ``clock`` bench takes a maximum step of 5 ns with ``trtol=1``. An
exploratory run of the same deck with a 0.5 ns step at ff/−20 °C, not held in
the repository, read a gap of 5.94 ns against the bench's 5.80 ns, a
precharge of 71.03 against 70.94 ns and the same power, and took six times as
long.

A hand calculation of the time constant, Chold/gm_null, takes the hold
capacitance from an AC run of one MiM unit and gm_null from the operating
point of half a. ``tests/cases/test_azota_settle.py`` makes it at each corner
and holds the ``settle`` bench to it within 15 %.

.. list-table:: Nulling time constant, ``tests/cases/test_azota_settle.py``
   :header-rows: 1

   * - corner
     - Chold (pF)
     - gm_null (µS)
     - Chold/gm_null (µs)
     - bench, half a and half b (µs)
   * - tt
     - 1.200
     - 0.780
     - 1.54
     - 1.53, 1.64
   * - ss_hot
     - 1.389
     - 0.692
     - 2.01
     - 2.01, 1.98
   * - ff_cold
     - 1.028
     - 0.864
     - 1.19
     - 1.21, 1.26

The kT/C noise of the hold capacitor
------------------------------------

The hold capacitor's sampled kT/C noise does not show in ``.noise``, which
sees no sampling, and a transient carries no noise at all. A random source
whose rms comes from kT/C stands for it in transient runs.
``gazlet.checks.ktc``, which ``make checks`` and CI run, checks that source on
a static case at each corner. The hold switch is held closed from a 0.9 V
level onto the 24 hold units. The check reads C at the hold node, draws 4000
Gaussian samples of rms sqrt(kT/C) in series with the level, and compares the
rms at the hold node with ``.noise`` of the same circuit.

.. list-table:: kT/C check, ``python3 -m gazlet.checks.ktc``
   :header-rows: 1

   * - corner
     - C (pF)
     - kT/C (µV)
     - ``.noise`` (µV)
     - transient (µV)
     - transient/``.noise``
   * - tt
     - 1.203
     - 58.70
     - 53.10
     - 59.18
     - 1.114
   * - ss_hot
     - 1.392
     - 59.60
     - 54.40
     - 60.08
     - 1.104
   * - ff_cold
     - 1.030
     - 58.24
     - 52.27
     - 58.72
     - 1.123

The check misses its 10 % at every corner, and ``signoff/pending`` keeps
``gazlet:check:ktc`` open. The draws lie within 1 % of kT/C. ``.noise`` itself
is 9.6 to 11.4 % below kT/C, because the kit's BSIM4 noise gives the closed
switch only 0.805 to 0.833 of 4kT/R at zero drain voltage, as the check
prints. An ideal resistor in the switch's place gives kT/C within 0.1 %
(``tests/cases/test_check_ktc.py``). A switch in equilibrium has exactly
kT/C, so the source keeps that amplitude, and ``.noise`` runs of switched
nodes read about 10 % low in this kit.

The source is a ``trrandom`` Gaussian source, not ``trnoise``. ngspice 45
draws ``trnoise`` from a pool that no seed reaches, so two runs of one deck
differ. ``trrandom`` holds each draw for one sample time and repeats under
``.option seed``.

Through the nulling pair, 59 µV on the hold node is about 7 µV at the half's
input, or about 5·10⁻⁵ mV², which the offset row does not notice. The
``offset`` bench does not add it, since the hold capacitor's lower plate lies
inside the cell and leaves a bench no place for a series source. The
channel's noise bench will add this term to its ENC once the OTA is in the
channel.

Where the design departs from the plan
--------------------------------------

- The nulling pair is a long device of its own, at 0.12 of the main pair's
  gm, so that it covers the offset of every sample.
- Precharge is not a phase of its own. A half's ``select`` phase rises 71 to
  111 ns before the other half's ``amplify`` phase falls (``precharge_ns`` of
  the ``clock`` bench), and that lead is the precharge. The clock generator makes it as
  ``precharge_a`` and ``precharge_b`` inside ``gazlet_azota_clock``.
- A nulling half shorts its main gates to ``inp``. Only the inverting main
  gate has switches, and the non-inverting gate stays on ``inp``.
- The nulling pair compares the hold node with ``vnull``, a pfet diode. A
  nulled half's output sits near ``vnull``, 0.82 to 0.99 V over the corners
  (``final_a`` of the ``settle`` bench). When the half amplifies at another
  output level, the difference over the gain adds to its offset. The
  ``openloop`` bench prints it as ``input_difference_mv`` at the channel's
  operating point.
- The BLR will use the OTA as an active integrator with Cblr in its feedback
  (review T1), as described above.
