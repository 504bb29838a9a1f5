Design review table
===================

This table lists each fault found in the gazlet plan, the change made for it
and the test or run that must show the change works. Read it before you build
or change the readout channel or the auto-zeroed OTA, and add the named test
with the part it guards.

The first section covers the design review of the first plan. The second
covers the four cases of issue 6 (R1 to R4 of the plan's second review), which
were run as short behavioural studies under ``studies/review/``. The third
covers the review of the changed channel plan (C1 to C3 and three minor
findings).

The channel is drawn and signed off after extraction in ``signoff run
signoff/channel.toml``, and ``signoff run signoff/channel.toml -D
view=-schematic`` holds its schematic to the same rows. The auto-zeroed OTA is
built at schematic level, and ``signoff run signoff/azota.toml`` runs its
benches. Both run at three corners, and their own checks run as ``make
checks``. ``doc/channel.rst`` and ``doc/azota.rst`` give the
figures. The channel's BLR still uses one OTA half without auto-zero. A row
whose test is not written names the part that will carry it and, where the
locked pending list has one, its pending key.

Findings on the first plan
--------------------------

A serious finding breaks a locked limit, lets a figure pass on a failing
circuit, or keeps signoff from ending within its CI time. A minor finding misses a budget by a small margin or fails a
row through the way it is printed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - The first plan fed ``blr`` to the shaper's inverting input from a
       Miller integrator of ``out``, which made the baseline loop positive
       feedback with a right-half-plane pole near 860 Hz. A 1 mV baseline
       error ran to a rail in 1 to 6 ms, while the operating point and
       ``.noise`` looked normal.
     - serious
     - The BLR is a transconductance integrator. ``out`` drives the OTA's
       non-inverting input, ``vref`` its inverting input, and the output
       current charges a grounded Cblr, so the loop is negative at every
       frequency.
     - ``gazlet.checks.startup`` starts ``out`` 20 mV from ``vref``, and
       ``blr`` at each end of its range, at three corners, and the channel's
       ``baseline`` bench runs at three corners.
   * - S2
     - With ``pre`` on the shaper's non-inverting input, both shaper inputs
       followed ``pre`` from 0.55 V at rest to 1.05 to 1.33 V at 100 fC. No
       input pair kept that range, so the 50 and 100 fC points overloaded the
       shaper at every corner.
     - serious
     - ``pre`` reaches the shaper's inverting node through Cc, and the
       non-inverting input sits at ``vref``, about 1.1 V. Pulses at ``out`` go
       negative. Case 1 of issue 6 shows that this coupling turns the shaper
       into a differentiator, so the fix is open again.
     - The channel's ``linearity`` bench from 1 to 100 fC at three corners.
       The crossings with 100 fC at ss/−20 °C and ff/85 °C
       (``gazlet:crossings``) fail at 1.62 V, where the channel does not
       hold its baseline.
   * - S3
     - The idle half's output sat 20 to 50 mV from ``blr`` and shared charge
       with it at every ping-pong swap. ``out`` stepped by 2 to 7 mV each half
       period, and the pulse and pileup benches passed only while their pulses
       missed the swaps.
     - serious
     - The idle half's output is precharged to the active output before the
       swap, and ``blr`` is low-passed with 5 to 10 µs. The ripple row
       ``baseline.ripple_mv_pp`` joins the locked channel limits, and the pulse
       and pileup benches put their pulse just after a swap.
     - The ripple row at three corners, and the ``pulse`` and ``pileup``
       benches, which place their pulse just after a ``clk`` edge. The
       channel has no ping-pong swap until the auto-zeroed OTA is in, so
       these benches cannot show the swap step yet. The OTA precharges the
       idle half's output for 71 to 111 ns before each swap, as its
       ``clock`` bench prints.
   * - S4
     - The active half's hold node has no driven DC path, so the operating
       point leaves it near 0 V and the baseline starts tens of mV off. A cold
       sample needs 2 to 6 ms of simulated time, about 20 to 60 s extracted, and
       ``.ic`` on inner nets does not survive the opened-switch layout fault.
     - serious
     - A bench-only servo on the labelled ``blr`` net holds ``out`` at
       ``vref`` while both halves auto-zero, then lets go. The final baseline
       is extrapolated from three windows of whole clock periods. Benches use
       only top-cell labels, every run sets its maximum time step, and one
       extracted sample is timed at ss_hot before the sample plan is fixed.
     - ``gazlet.checks.extrapolation`` runs one tt sample to full settling
       and holds it to the extrapolated figure within 0.05 mV. The
       ``baseline`` bench uses only the probe ports.
   * - S5
     - A fault that fails a spec row simulates the whole row again on one core
       of two. The two nominal offset rows and one offset fault would take 40
       minutes, and the switch-open fault aimed at the channel offset row
       would take 40 to 130 minutes alone. A fault build that calls ``make`` could also
       recurse into ``signoff``.
     - serious
     - The switch-open fault is planted on the switch's output side, where
       azota LVS, the azota offset row and channel LVS catch it in CI. Its
       channel offset entry runs only with ``--release``, as the configuration
       and the pending list say. Fault builds call build-only targets, and the
       CI time estimate is replaced by measured times with 25 % margin.
     - The ``faults`` check of ``signoff run`` in CI, and the measured CI time
       table in ``doc/``. ``make cells`` is the build-only target, and the
       first fault, one pair device's L changed, runs in the ``faults`` check
       of ``signoff/primitives.toml`` and is caught by LVS. The OTA and
       channel faults and the CI time table wait for those blocks.
   * - S6
     - The first input device, nfet 300/0.15 µm at 60 µA, gave 1031 to 1064 e-
       with Rf at ss/85 °C. That left 555 to 614 e- for the rest of the
       channel, which needs 600 to 700 e-. A formula with γ = 2/3 and no 1/f
       term gave 645 e- against 901 e- simulated at tt, outside its own 30 %.
     - serious
     - The input branch runs at 100 to 120 µA and the device is sized at
       ss/85 °C for a whole-channel ENC of 1000 e- or less. The ENC formula
       takes γ and the 1/f coefficient from the gm/ID tables at 10 MHz and
       1 kHz, and includes the load, Rf and kT/C.
     - The channel's ``noise`` bench at three corners, ``gazlet.checks.enc``
       within 30 % at tt, and the sizing module ``gazlet.sizing``.
   * - S7
     - The loop forces the mean integrator current to zero, so a net switch
       charge q per clock period becomes a fixed input offset q·f_clk/g_int.
       In the first plan a 60/40 to 70/30 split of a minimum switch's charge
       gave 0.6 to 1.2 mV. The OTA's own bench has no integrator and would
       not see it.
     - serious
     - The term is budgeted at 0.2 mV or less through the clock frequency
       (20 kHz), the switch sizes and their dummies, and is read from a
       mismatch-free channel run at each corner.
     - The channel offset row at three corners, with the mismatch-free figure
       printed beside it. The channel is not built yet. The switch primitive
       with half-size dummies is built and holds the ``switch`` row.
       ``studies/switch/held_step.py`` gives its held step on 1 pF at tt as
       −0.015 mV with dummies and −0.253 mV without for the 0.84 µm switch,
       and −0.048 and −0.661 mV for the 2 µm one. That is the step of one
       edge, not the net charge of a whole period that this row budgets.
   * - M1
     - The pileup budget took the area of a CR-RC pulse as τ times its peak
       instead of e·τ. At a 2 kHz BLR corner a 3 fC pulse after 100 fC
       changed by 3.4 %.
     - minor
     - The BLR corner is bounded at 600 Hz at every corner, which leaves 1 %
       on a 3 fC pulse.
     - The channel's ``pileup`` bench at three corners.
   * - M2
     - With ``vref`` at the top of its first range, 0.7 V, the OTA's pfet
       input pair kept only 56 to 72 mV of tail headroom at ff/−20 °C.
     - minor
     - ``vref`` moves to about 1.1 V with the new shaper. The OTA input pair
       sets its range, and both ends are run in the crossings.
     - The crossings (``gazlet:crossings``), which fail at 1.62 V.
   * - M3
     - ``signoff`` judges every value printed under a name, so a noise sweep
       that printed ``enc_e`` at 0, 5 and 10 pF would fail on the 10 pF value
       of about 1500 e-.
     - minor
     - ``enc_e`` is printed at 5 pF only, and the other points as
       ``enc_0pf_e`` and ``enc_10pf_e``.
     - The channel's ``noise`` bench prints ``enc_e`` once, at 5 pF.
   * - K1
     - One report found 5 to 7 s of model loading in every ngspice run. That
       holds for ``.lib libs.tech/combined/sky130.lib.spice`` only. ``signoff``
       includes the ``combined/continuous`` files, and its runs start in about
       0.3 s.
     - the claim did not hold
     - No design change. The project's own ngspice runs include the same
       model files as ``signoff``.
     - The measured CI time table in ``doc/``, written once the blocks exist.
   * - F1
     - Found while fixing the plan. The 600 Hz BLR bound, with Cblr of 5 to
       10 pF and Rs/Rb of 0.01 to 0.1, holds g_int between about 0.2 and
       2 µS. That needs a weak-inversion pair at tens of nA or a current
       attenuator, and it slows each half's nulling loop, whose time constant
       is Chold/gm_null.
     - design constraint
     - The plan states both limits. One auto-zero phase holds at least five
       nulling time constants.
     - The OTA's ``settle`` row (T1 below) and its ``offset`` row at three
       corners. The channel's offset and ripple rows follow once the OTA is
       in the channel.
   * - F2
     - Found while building the resistor primitive. ngspice gives the
       res_xhigh_po body no temperature coefficient, as well as no thermal
       noise. Its DC resistance at 85 °C is within 0.1 % of its value at
       27 °C, where the kit's model card asks for about −0.25 %/K, or 15 %
       less. Every time constant set by this resistor looks fixed over
       temperature in simulation.
     - design constraint
     - The bench noise sources of ``gazlet.benches.noise`` take no
       temperature coefficient, so that they match the simulated body. The
       channel budgets the drift of Rc·Cc and Rs·Cs over temperature from the
       model card, since no corner run shows it. Rf·Cf and Rpz·Cc use the same
       resistor and capacitor, so their match does not depend on it.
     - ``tests/cases/test_noise.py`` checks the body's resistance at 27 and
       85 °C, and fails if ngspice starts to apply the coefficient. The
       channel's peaking-time budget is not written yet.

Cases of issue 6
----------------

Each case of issue 6 (R1 to R4 of the second review) was run as one study of
the plan's arithmetic, with ideal elements. All four held for the plan.
``studies/review/README.rst`` says how to run each study and lists everything
it printed. The last column says what covers each case in the built channel,
which has the pole-zero shaper of the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 6 26 30 38

   * - case
     - failing case
     - study and figure
     - what covers it now
   * - 1
     - Cc into Rs parallel to Cs is a high-pass, so the shaper differentiates
       ``pre`` instead of integrating it. A charge gives a fast step and a
       swing past the baseline, and only the amplifier bandwidth limits the
       white series noise.
     - ``case1_shaper_shape.cir`` printed a peak factor of 0.992 against the
       expected 1/e, and 13.5 % undershoot. With a 7 ns pole the series ENC is
       1.84 times the ideal CR-RC value, so the plan's 920 e- of series noise
       becomes 1693 e-. The gain is 12.4 mV/fC with ideal amplifiers against
       the 4 to 6 mV/fC limit.
     - The shaper integrates ``pre``. ``pre`` drives Rpz parallel to Cc in
       series with Rc into the inverting integrator Rs parallel to Cs, so the
       pulse is CR-RC with no differentiator after the preamplifier. The
       ``pulse`` bench (gain and peaking time), the ``pileup`` bench and the
       ``noise`` bench at three corners cover it.
   * - 2
     - Rb hangs straight on Cblr, so at DC the whole OTA current flows through
       Rb into the summing node. The loop gain is g_int·Rs = 0.6 whatever Rb
       is, and the shaper's offset reaches ``out`` divided by only 1.6.
     - ``case2_blr_dc_loop.cir`` printed 1.874 mV at ``out`` for a 3 mV shaper
       offset. An ideal unity buffer between Cblr and the filter brings it to
       0.00016 mV. With the OTA at its locked 60 dB the buffered loop still
       leaves 0.284 mV.
     - A follower with a MOS gate input drives Rb, and nothing loads Cblr at
       DC. The ``baseline`` bench at three corners, ``gazlet.checks.startup``
       and ``gazlet.checks.loopgain`` cover it.
   * - 3
     - ngspice gives the res_xhigh_po body of Rs no thermal noise, and its
       bench source cannot be placed because Rs ends on the unlabelled summing
       node. The noise bench misses sqrt(kT/Cs) at ``out``, and the ENC
       formula lists Rf but not Rs.
     - ``case3_rs_noise.cir`` printed 222.3 µV for Rs at 85 °C, which is
       278 e- at 5 mV/fC. A channel that reads 1180 e- without it is at
       1212 e-, above the 1200 e- limit. An Rc of 120 kΩ on the same node, as
       in case 1, raises the two resistors to 519 e-.
     - Every resistor ends on a port or a probe port, and the ``noise`` bench
       puts a 4kT/R source across each one's end ports. ``gazlet.checks.enc``
       holds the formula's resistor terms to a ``.noise`` run of the same
       network within 10 %.
   * - 4
     - No OTA bench is defined. A whole-period average, reused from the
       channel, lets opposite offsets of the two halves cancel, while a user
       of the OTA alone sees each half's offset in its own phase.
     - ``case4_half_offsets.py`` (seed 1, 40 samples, 0.4 mV rms per half)
       printed 0.0666 mV² for the period average, which passes the 0.09 mV²
       limit, and 0.1140 mV² for the mean of the halves' squares, which
       fails. Of 1000 further rows, 73 % pass the first way and none the
       second.
     - The OTA's offset bench measures each half's input-referred offset in
       its own active phase after settling, and prints ``offset_sq_mv2`` as
       the mean of the two squares. The channel keeps its whole-period
       average, because the BLR integrates both halves, and its ripple row
       sees the step between them. The ``offset`` row of
       ``signoff/azota.toml`` runs this bench for 40 samples at each corner,
       and ``tests/cases/test_azota_benches.py`` checks that halves at +0.4
       and −0.4 mV read 0.16 mV², not 0.

Review of the changed channel plan
----------------------------------

The pole-zero shaper and the buffered BLR were reviewed once more with short
ngspice runs of a kit input device and ideal cascode, load and shaper. These
rows name what covers each finding in the built schematic. ``doc/channel.rst``
gives the figures of each run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - Above a few MHz Cc is nearly a short, and ``pre`` drives Rc into the
       virtual ground. The preamplifier's loop gain there is only about 4.6,
       so part of the charge reaches Cf late and the gain at ss/85 °C fell
       below 4 mV/fC.
     - serious
     - The design is centred on simulated gain. Rs/Rc is 3.5, a regulated
       cascode raises the preamplifier's gain, and the input device is 300 µm
       rather than the noise optimum of about 860 µm, which keeps Cgg small.
     - The ``gain`` row at three corners on the schematic and on the
       extracted layout, and ``gazlet.checks.gain``, which holds the pulse
       gain at tt to the chain's formula within 10 %. After extraction the
       gain is 4.02 mV/fC at ss_hot against 4.29 on the schematic, because
       the layout adds capacitance on ``pz``, ``sum`` and ``out``. The layout
       keeps ``pz`` short, its track 1 µm from the next, and the MiM bottom
       plates on driven nodes, which took the extracted gain at ss_hot from
       3.92 to 4.02 mV/fC in runs of an earlier layout (``doc/channel.rst``,
       "Layout"). The formula models the preamplifier and
       the shaper amplifier device by device from the operating point. It
       shows that above about 4 MHz the regulated cascode falls back to a
       plain cascode of about 150 kΩ at ``pre``, which adds about a third
       to the load of Rc.
   * - C2
     - The body capacitance of a segmented Rf makes the preamplifier decay
       faster than Rf·Cf, so lumped values put the pole-zero network off and
       pileup read −4.2 %.
     - serious
     - Rf and Rpz are netlisted segment by segment, and Rpz·Cc is set from
       the simulated pileup. Exploratory runs of an earlier schematic, not
       held in the repository, showed a larger effect than the body
       capacitance: the preamplifier's finite open-loop gain lengthened the
       decay by up to 18 % and moved it with the corner, which the regulated
       cascode reduces.
     - The ``pileup`` row at three corners on the schematic and on the
       extracted layout, with segmented Rf and Rpz, and the coupling report
       ``python3 -m gazlet.checks.coupling`` on the extracted netlist, which
       CI prints after the channel's sign-off. The coupling from ``in`` to
       ``pre`` is 1.04 fF and misses the 0.5 fF bound. Of it, 0.97 fF is the
       fringe between the plates of Cf's own array, and 0.07 fF is the
       routing. The locked pending list has no row for this bound, so CI
       prints the table and does not gate on it. After extraction the pileup
       row misses at ff/−20 °C with −8.67 % (−3.92 % at tt, +2.50 % at
       ss/85 °C) and is open in ``signoff/pending``. The extracted capacitance
       on ``pre``, 220 fF, causes it (``doc/channel.rst``, "Figures before
       and after extraction").
   * - C3
     - The standing current through Rpz and Rc moves ``out`` by about 21 mV,
       and a BLR loop gain of 100 left 0.2 to 0.4 mV of it. The OTA's gain
       was only known as a follower.
     - serious
     - τf is 2 µs, Rs/Rb is 0.31, and the transconductor is a telescopic
       stage with cascodes on both sides, measured at the channel's own
       operating point.
     - ``gazlet.checks.loopgain`` prints the loop gain and the gain needed at
       each corner, and the ``offset`` row runs 40 samples at each corner.
   * - C4
     - The lumped 4kT/R source across Rf reads 42 e-, where the segmented
       network gives 60 e- at 27 °C.
     - minor
     - The noise bench keeps one lumped source for each resistor across its
       end ports, and the hand formula carries the segmented network.
     - ``gazlet.checks.enc`` and the ``gazlet.sizing`` test of the segmented
       Rf term.
   * - C5
     - Rpz and Rc carry 0.16 to 0.33 µA of DC from ``pre``, so ``pre`` has a
       DC load.
     - minor
     - The low-pass of the BLR moved in front of the follower, because its
       resistor would carry this current and need 0.4 V more at the
       follower's output.
     - The operating-point test of ``tests/cases/test_channel_schematic.py``
       and the ``baseline`` bench.
   * - C6
     - By 500 ns the BLR's low-pass has passed only 5 to 10 % of its step, so
       pole-zero error, not the BLR, sets the pileup budget.
     - minor
     - Rpz·Cc is set from the simulated pileup.
     - The ``pileup`` row at three corners.

Review of the OTA plan
----------------------

This finding was worked from the plan's own figures, by calculation, before
the OTA was designed. ``doc/azota.rst`` gives the figures of each run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - T1
     - Each half's nulling loop settles with a time constant of about
       (Chold + Cout)/gm_null. With g_int of 0.07 to 0.25 µS, a nulling pair
       at a tenth of it and a 1 pF hold capacitor, that is 40 to 140 µs
       against a 25 µs phase at 20 kHz, so the offset is never cancelled.
     - serious
     - The OTA's transconductances are set by its nulling settle. The main
       pair has about 6.4 µS and the nulling pair about a tenth of it, which
       gives 1.2 to 2.0 µs with 1.03 to 1.39 pF of hold capacitance. The
       channel will reach its small integration rate with the OTA as an
       active integrator, Cblr in its feedback and a res_xhigh_po resistor
       from ``vref``, which the nulling loop does not see.
     - The project's ``settle`` row in ``signoff/azota.toml``, at least five
       time constants per null phase at three corners, and
       ``tests/cases/test_azota_settle.py``, which holds the bench's time
       constant to Chold/gm_null within 15 % at each corner. The channel's loop-gain
       check and its offset row follow once the OTA is in the channel.
