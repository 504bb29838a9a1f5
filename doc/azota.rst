Auto-zeroed OTA
===============

The ping-pong auto-zeroed OTA ``gazlet_azota`` is not built yet. This page
holds the design as it stands and the rule that the review of the plan added
to it. It becomes the OTA's user guide once the block is drawn and measured.

Design
------

Two identical halves alternate. While one half amplifies, the other has its
main inputs shorted to the common-mode input and its output fed back to a
nulling input pair, which stores the offset-cancelling voltage on a MiM hold
capacitor of at least 1 pF. Before the idle half takes over, its output is
precharged to the active output. A non-overlapping clock generator drawn from
the MOS primitive makes the switch phases from ``clk``.

.. list-table:: Ports
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - direction
     - function
   * - ``inp``, ``inn``
     - input
     - differential input
   * - ``out``
     - output
     - single-ended output, one half at a time
   * - ``clk``
     - input
     - auto-zero clock
   * - ``ibias``
     - input
     - reference current
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V

The limits are those of ``signoff/azota.limits.toml``.

Rule from the review of the plan
--------------------------------

Case 4 of issue 6 holds for the plan, and ``doc/design_review.rst`` gives its
study. The OTA's offset bench measures the input-referred offset of each half
in its own active phase, after the nulling loop has settled. It prints
``offset_sq_mv2`` as the mean of the two halves' squared offsets. An average
over whole clock periods lets opposite offsets of the two halves cancel,
while a user of the OTA alone sees each half's offset in its own phase.
