Readout channel
===============

The readout channel ``gazlet_channel`` is not built yet. This page holds the
design as it stands and the rules that the review of the plan added to it.
It becomes the channel's user guide once the block is drawn and measured.

Design
------

The channel follows the analog chain of "A Four Channels Frontend ASIC for
the Readout of the Muon Drift Tubes of CMS Barrel", section 1.2, on a 1.8 V
supply. A charge-sensitive preamplifier integrates the detector charge on Cf,
and Rf discharges Cf with the time constant Rf·Cf. A shaper with time
constant τs turns ``pre`` into a pulse at ``out``, whose baseline a baseline
restorer (BLR) holds at ``vref``. The BLR is a transconductance integrator
built on the auto-zeroed OTA ``gazlet_azota``. The input charge is negative,
so ``pre`` moves up and ``out`` moves down from ``vref``.

.. list-table:: Ports
   :header-rows: 1
   :widths: 15 15 70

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
     - auto-zero clock, CMOS levels, 20 kHz nominal
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V

The limits are those of ``signoff/channel.limits.toml``.

Rules from the review of the plan
---------------------------------

Three cases of issue 6 hold for the plan. ``doc/design_review.rst`` gives the
study and the figure behind each one. The channel must keep these rules.

Shaper
~~~~~~

The shaper integrates ``pre``. From ``pre`` to ``out`` it is a DC-coupled
low-pass with time constant τs, so that the only high-pass sections in the
signal path are Rf·Cf and the BLR. A coupling capacitor into Rs parallel to
Cs is a second differentiator and is not used. Where ``pre`` reaches the
summing node through a resistor Rc, a replica of the rest level of ``pre``
cancels the standing current in Rc, and the noise of Rc and of the replica
is part of the ENC budget.

Baseline restorer loop
~~~~~~~~~~~~~~~~~~~~~~

A buffer with a MOS gate input drives the BLR filter and Rb from Cblr, so
that Rb does not load the integrator. Its current is part of the power
budget, and its range covers ``vref`` plus or minus Rb/Rs times the largest
shaper offset. The loop gain at DC, A·Rs/(Rb + Rfilter) with A the OTA's gain
into Cblr, is 100 or more.

Noise of the resistors
~~~~~~~~~~~~~~~~~~~~~~

The shaper's summing node and the BLR filter node are labelled in the top
cell, so that the noise bench can reach them. Every res_xhigh_po body gets
its 4kT/R bench noise source, because ngspice gives the model's body none.
The ENC formula carries kT/Cs·(1 + Rs/Rc + Rs/Rb) for the shaper's
resistors, beside Rf.
