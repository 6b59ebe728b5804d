.. ---------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ---------------------------------------------------------------------------

===========================
merganser-rect design notes
===========================

1 Scope
=======

Each note below records a failure met while the blocks were designed, its cause and the fix that was kept. Figures come from ``signoff sim signoff/rectifier.toml BENCH --corner CORNER`` on the schematic netlists, or from a scratch configuration that only includes ``signoff/rectifier.toml`` and renames its run folder, unless a note says otherwise. Sections 7 and 11 give the figures of the drawn core, which come from its extracted netlist where they say so.

2 Power-on reset
================

2.1 False release at low supply
-------------------------------

``por_n`` rose with ``vdc`` between 0.53 and 0.63 V. The common-source stage's pull-down beat its weak pMOS load at low supply. The pull-up was widened to 2 um, the load made 0.42/1, the buffer stages alternate their strong side, and an extra pull-down on ``por_n`` is driven from the inverted stage.

2.2 Release level stuck near 1.1 V
----------------------------------

The level hardly moved with the PTAT resistor. A pfet_01v8 mirror needed about 1.1 V of source-gate voltage at 0.2 uA, which starved the copy device. The mirror is now pfet_01v8_lvt, at about 0.41 V.

2.3 Erratic hysteresis
----------------------

A 10% step of mirror current gave 220 mV or more of hysteresis, and it varied widely. The narrow pfet's threshold differs from the wide diode's, and weak inversion multiplies the error. The hysteresis now comes from a pfet that shorts the top 15% of the level resistor after release, which gives 71 to 120 mV over the corners, and 63 to 92 mV at the crossings of 8.1.

2.4 Matching against start-up time
----------------------------------

A 64 um2 mirror pair gave a release sigma of 31 mV but a 7.3 us start-up. A strong-inversion pMOS mirror gave 52 mV but only 17 mV of hysteresis at ff_hot. The 16 um2 pair was kept, with a sigma of 58 to 60 mV and a start-up of 2.1 to 3.5 us over the three corners (``signoff sim build/work/scratch.toml por --corner C --samples 8``, a scratch configuration that only includes ``signoff/rectifier.toml``). In those runs every sample released inside the window, from 1.128 V (ss_cold) to 1.374 V (ff_hot), and the row ``por_release_mismatch`` now holds that under 8 fixed seeds at every corner. The margin is 26 to 28 mV at the two ends, so a sample beyond about 2.5 sigma would still leave the window.

2.5 Output undefined below 0.25 V
---------------------------------

At ff_hot and below about 0.25 V of ``vdc``, ``por_n`` follows ``vdc`` at about 80%, because pfet leakage exceeds nfet drive at that supply in the kit models. No gate powered from ``vdc`` has a defined output there. The benches look for the release only once ``vdc`` has passed 0.4 V.

3 Shunt clamp
=============

3.1 Clamp level too high
------------------------

The first divider put 2 mA of shunt current at 1.897 V. It was re-centred so that 2 uA flows at 1.86 V and 2 mA at 1.883 V, which leaves margin to both clamp rows.

3.2 Overshoot at field-on
-------------------------

In a strong field (about 0.6 V/us of ``vdc`` slope) the store overshot to 2.31, 2.51 and 2.19 V at tt, ss_cold and ff_hot before the clamp took hold, because the shunt gate was held low until ``por_n`` released and the OTA then slewed it at about 0.4 V/us. On that ramp ``por_n`` releases only at 1.94 to 2.0 V, because of the reset block's own delay, so any fix gated by ``por_n`` alone acts too late (an OTA tail boost left 2.09 to 2.19 V). A larger OTA tail put the input pair in strong inversion, and ``fb`` then had to pass ``vref`` by about 100 mV before the full current reached the gate, which left 1.95 to 2.04 V. Two changes were kept. The hold is now released by a small nfet on ``fb`` (at ``vdc`` 1.56, 1.69 and 1.44 V at tt, ss_cold and ff_hot), where the OTA already sinks, and an lvt pFET from ``vdc`` to the shunt gate, whose gate follows ``vdc`` through 1.0 MOhm and 2.3 pF, lifts the shunt gate while ``vdc`` rises fast and is off once it has settled. The field-on peak is now 1.883, 1.883 and 1.884 V and the other clamp rows hold (``signoff sim build/work/clamp.toml clamp --corner C --samples 0``, a scratch configuration that includes ``signoff/rectifier.toml``). A short feedforward device (l=0.35) leaked more into the gate at ff_hot than the OTA sinks and lowered the clamp level to 1.836 V, so it is l=1. With 1.6 pF the peak was the same at those corners but reached 2.016 V at the crossing of slow devices with low RC (``signoff sim bench/long/crossings.toml clamp --corner ss_cold_low_rc``), so the capacitor was raised to 2.3 pF, which gives 1.906 V there and leaves the other corners and crossings within 1 mV (``signoff sim build/work/scratch_sw.toml clamp --corner C --samples 0`` and the crossings configuration). The shunt current at 1.8 V rose to 0.197 uA at ss_cold, still a tenth of its limit. A field ramping twice as fast as the bench's peaked at 2.05 V at ss_cold with 1.6 pF, and in a strong field ``por_n`` releases 0.13 to 0.41 us later than before.

4 Comparator and DAC
====================

4.1 Slow output node
--------------------

The common-gate stage first drove a current-source sink on a full-swing node. While on, the ac-side device sat in triode with its channel charge on that node, and the turn-off delay was 8.5 to 9.3 ns. The device now feeds a diode whose current is mirrored against a pMOS load, so it stays in saturation, and the delay fell to 5.5 to 6.5 ns.

4.2 Trim node following ac
--------------------------

On a 7 mV/ns fall the trim node followed ``ac`` by about 20 mV through the gate-source capacitance of the ac-side device, which added about 2 ns. A 1.15 pF MIM from ``trim`` to ``vdc`` (not to ``vss``, so that ``trim`` still follows the ripple on ``vdc``) brought the delay to 3.3 ns.

4.3 Threshold spread over corners
---------------------------------

Code 8 sat at -10 mV at ss_cold and +58 mV at ff_hot. Short mirrors (0.15 and 0.35 um) with unequal finger widths, and the 1.4 V drain difference on the load, were the cause. Equal finger widths and lengths of 0.5 to 4 um put code 8 at 18 to 27 mV at every corner in the comparator bench.

4.4 Offset
----------

The offset sigma was 11.5 mV over 8 seeds, set by the 0.5 um2 load mirror and the sense mirror. The load mirror went to 4 um length, the sense mirror to 1 um, and the load current to 15 uA through a 3x bias leg. The sigma is now 4.0 mV, at the limit of the plan, and the delay rose from 3.3 to 3.57 ns.

4.5 DAC steps
-------------

With 4 always-on offset units the top step was about 7 mV and the span 78 mV. Ten offset units give a mean LSB of 2.9 to 4.3 mV over the corners. A sinking DAC lowers the threshold as the code rises, so each cell draws from ``trim`` when its bit is low, and the unused current is drawn from ``vdc`` so that the draw is the same at every code.

4.6 Trim range misplaced in the circuit
---------------------------------------

In the whole circuit the best-PCE code of the first cut lay below code 0. The core's PCE at tt fell from 76.25% at code 0 to 75.93% at code 15 (``search`` bench, core-only runs at a fixed field), and the switch opened with 0.3 to 0.5 mA of forward current left at every code. The static threshold at code 8 was +27 mV, too high for the fast fall of ``ac`` after the closing spike (about 100 mV/ns), which the comparator bench's 7 mV/ns ramp does not show. The latch then railed the search to an end of the range. The second cut moves the code-8 threshold to about +6 mV at tt by changing the ratio of trim current to trip current (``xp2`` to ``xp1`` ratio 5, a 2x mirror, a 5 uA load and half the DAC current). In the same core-only runs the PCE peak now lies between codes 4 and 8 (82.39, 82.86, 82.87, 82.65 and 82.55% at codes 0, 4, 8, 12 and 15), but it is shallow, and codes 0 to 4 now open late (13.4% reverse charge at code 0 in the ``sweep`` bench). The CI run's ``search`` bench fits the best-PCE codes at 6.75 and 6.52, with raw maxima at codes 7 and 6.

4.7 Bias of the comparators
---------------------------

The first cut drew 22.5 uW for both sides at tt. A 15 uA current-comparator load flowed through the whole conduction, and the mirror leg, the 0.5 uA references and 1.25 uA of DAC cells on each side added to it. The second cut uses a 5 uA load from a 1x leg, doubles both reference resistors (3.6 MOhm) and weakens the bias-valid pull-up, which gives 13.8 uW for both sides at code 8 (core-only run, tt). A first try with a 7.5 uA load and a 4x mirror slowed the turn-off to 4.9 ns, because the delay scales as the square root of the output node capacitance over the trip current. A 2x mirror, a narrow load device and an lvt first inverter restored 3.45 ns.

4.8 Offset of the second cut
----------------------------

Halving the areas of ``xp1`` and the sense mirror raised the offset sigma from 5.09 to 6.05 mV (12 seeds, tt, code-8 threshold, the same method on both cuts). A sense mirror of 1.5 um length restores 5.11 mV but costs 0.4 ns of delay. This is open. The first cut's 4.0 mV came from another set of 8 seeds.

4.9 Model bin limits
--------------------

A 40 um long pull-up gave "could not find a valid modelname", because the pfet_01v8 model has no bin above 20 um length. Four 20 um devices in series are used. The kit also has no nfet_01v8 model below 0.42 um width and no pfet_01v8_lvt bin below 0.35 um length.

4.10 Late closing
-----------------

``ac`` rises at about 50 mV/ns near ``vdc``, so with a 3.5 ns turn-on delay it overshoots ``vdc`` by about 200 mV before the switch closes. The tank capacitance then dumps about 3.4 pC into the store in a 3.5 to 4 mA spike. This costs conduction loss and has no fix yet.

4.11 Larger input pair, tried and not kept
------------------------------------------

A cut with a common-gate pair eight times wider, twice the trip current, wire loads on every inner node and an early closing arm brought the offset sigma under the 4 mV of the plan in a short probe of 16 seeds. It lost about 3.5 points of PCE at tt in the ``sweep`` bench, because the wide sense device draws about twice the current from ``ac`` while it is high, its turn-off delay grew by about 2 ns, and the closing arm did not shorten the closing in the core, where the time goes into charging the sense node from cutoff. A longer input pair loaded ``trim`` through its gate-channel charge and slowed both edges several times over. The cut was tried and not kept, and its netlist is not in the repository. The lvt input devices match about three times worse than nfet_01v8 in the kit's mismatch model, and a pfet_01v8 pair needs about 0.4 V more headroom on ``trim`` than the 1.0 V self-enable at ss_cold leaves, so the offset target and PCE pull against each other in this topology.

4.12 Trim range too narrow for the mismatch
-------------------------------------------

With ten offset units and a 0.5 um unit cell the trim current ran from 25 units at code 0 to 10 at code 15, and in the fresh-clone CI run of 812bee0 mismatch sample 4 of side A left no reverse charge even at code 0, so its knee sat on code 0 at every corner. In the whole circuit under mismatch (6.13) the search ended on code 0 or code 15 in 5 of 12 samples. The threshold goes as the log of the trim current, so the span is set by the ratio of the code-0 current to the code-15 current, and the unit size then places code 8. Two cuts were run in ``sweep`` at the three corners with 8 fixed-seed samples each, on the schematic (``signoff sim CONFIG sweep --corner tt,ss_cold,ff_hot --samples 8``, where the scratch configuration includes ``signoff/rectifier.toml`` under a name of its own):

- 0.8 um units and 4 offset units (19 to 4 units): knee margin 0, 1 and 0 codes at tt, ss_cold and ff_hot, all at sample 4 of side A, whose code-0 reverse charge was 0.12%, 0.92% and 0.03%. At tt that side opened 0.6 ns after the current zero at code 0, where sample 1 of the same side opened 4.5 ns after it with 34% reverse charge. Not kept.
- 0.96 um units and 3 offset units (18 to 3 units, about 60 nA a unit by width against the 31 nA of the reference's 0.5 um fingers): the worst knee margin is 2 codes (tt sample 4), 3 at ss_cold and 2 at ff_hot, the nominal knees of side A are at codes 6, 8 and 5, and every sample's best code leaves no reverse charge. Kept.

The kept cut draws 18 units in all at every code, about 1.08 uA a side by width against 0.78 uA before, which adds about 0.9 uW to the bias of both sides at 1.5 V. ``signoff run signoff/core.toml`` on its drawing passes DRC, LVS and the layout fault, gives 79.47, 79.03 and 77.70% at tt, ss_cold and ff_hot on the merged extraction (79.55, 79.19 and 77.75% before), and the core measures 637.6 um x 115.1 um (73,378 um2). On the extraction, ``sweep`` with no samples (the scratch configuration of 7.8) gives knees at codes 11 and 12, none and 6 at tt, ss_cold and ff_hot, best-code reverse charge of 0.05, 1.59 and 0% (0.23, 2.87 and 0% with the old cells), and a closing peak of 2.09 V at ff_hot. At ss_cold the reverse charge falls from 5.5% at code 9 to 1.1% at code 15 without reaching the knee's 0.5%. The DAC's reference keeps its 0.5 um fingers, so the unit-to-reference ratio also carries the narrow-width difference between 0.5 and 0.96 um fingers; the trim takes up that systematic step.


4.13 Longer sense mirror, tried and not kept
--------------------------------------------

With the trim cells of 4.12 the comparator bench gives an offset sigma of 7.47 mV at code 8 over 16 fixed seeds at tt, a turn-off delay of 3.13 to 3.47 ns and a closing of 2.83 to 3.23 ns with 140 to 160 mV of overshoot on the bench's 50 mV/ns rise (``signoff sim signoff/rectifier.toml comparator --corner tt --samples 16``, commit 35be31b). The sense mirror (``xnc``, ``xnm``) was lengthened in a scratch copy with the same command:

==========  ============  ============  ============  =============
Mirror      Offset sigma  Delay         Closing       Overshoot
==========  ============  ============  ============  =============
l = 1       7.47 mV       3.13-3.47 ns  2.83-3.23 ns  140-160 mV
l = 2       5.44 mV       4.09-4.43 ns  3.60-3.89 ns  178-193 mV
l = 4       5.09 mV       6.75-7.41 ns  5.07-5.43 ns  252-270 mV
==========  ============  ============  ============  =============

The mirror explains only part of the offset, and each step costs about 1 ns at both edges and raises the closing overshoot that ``closing_peak`` already misses. Neither cut was kept. With the 4 mV target out of reach in this topology at this trip current (4.11), the wider trim range of 4.12 takes up the offset instead.


4.14 Trim step at the comparator input
--------------------------------------

The specification gives the DAC a 3 mV LSB at the comparator input. The ``dac_step`` bench (``signoff/core.toml``) reads side A's static threshold at each code on a slow fall of ``la``, and the row ``dac_step`` holds the mean step, code 15 less code 0 over 15 codes, to 3 mV. The landed cells of 4.12 miss it at every corner. On the merged extraction (``signoff sim CONFIG dac_step --corner tt,ss_cold,ff_hot``, a scratch configuration that includes ``signoff/core.toml``, on the netlists and drawing of commit e324a1b) the threshold runs as follows.

=========  =========  =========  =========  ===============
Corner     Code 0     Code 15    Mean step  Single steps
=========  =========  =========  =========  ===============
tt         -28.2 mV   65.7 mV    6.26 mV    3.68-12.0 mV
ss_cold    -25.3 mV   56.5 mV    5.45 mV    2.89-10.4 mV
ff_hot     -39.2 mV   77.1 mV    7.76 mV    4.68-14.7 mV
=========  =========  =========  =========  ===============

The schematic gives the same thresholds within 1.5 mV, since the extraction adds capacitance only and the ramp is slow. The threshold goes as the log of the trim current, and 4.12 set the code-0 to code-15 ratio to 6 so that the range holds every sample's knee. A first DC sweep of ``la`` gave steps that depended on the sweep's increment, because the closed switch pulls a resistive source back through the threshold, so the bench uses a transient ramp.

The knees of the landed sweep on the schematic (``signoff sim signoff/rectifier.toml sweep --corner tt,ss_cold,ff_hot --samples 8`` on commit e324a1b, both sides, 8 samples and the nominal run) lie at codes 2 to 9, 3 to 11 and 2 to 7 at tt, ss_cold and ff_hot. On the ``dac_step`` thresholds of the same netlists these are -19.4 to 14.4 mV, -14.4 to 23.1 mV and -28.7 to 0.2 mV, spreads of 34, 38 and 29 mV whose centres move by 19 mV between the corners. A 3 mV step gives 45 mV from code 0 to code 15 and 39 mV between codes 1 and 14, which ``knee_margin`` needs. A window fixed over the corners would have to hold 52 mV, so the step can be met with ``knee_margin`` only if the window follows the corner with an LSB of exactly 3 mV at each, or if the offset sigma falls to about the 4 mV of 4.13. Three cuts were run on the schematic in scratch copies of the tree of commit e324a1b, each with ``dac_step`` and ``sweep`` at the three corners with 8 fixed-seed samples:

- Log trim with 18 offset units of 0.44 um and a reference of 16 fingers, so that the code ratio is 1.83 and code 8 stays near its threshold. The mean step is 2.24, 1.86 and 2.89 mV (single steps 1.26 to 4.54 mV), so the row is met, but the knees lie at codes 0 to 8, 0 to 12 and 0 to 4 and ``knee_margin`` is 0 at every corner.
- Linear trim. The code cells draw through a res_high_po of 46 um (``tsrc``) from ``vdc`` to the source of ``xp1``, whose own current is a fixed 6 units, so each unit moves the threshold by the resistor's drop. The mean step is 2.06, 1.97 and 2.91 mV (1.62 to 3.36 mV). The unit current is set by a resistor from ``vdc``, so the step at ff_hot, 1.8 V, is 1.45 times that at tt, and holding ff_hot to 3 mV leaves 31 mV of range at tt. ``knee_margin`` is 0, -1 and 0, and reverse charge at the best code reaches 0.73% at ss_cold.
- The same linear trim with a 67 um resistor, so that the step is 2.98 mV at tt and 2.85 mV at ss_cold (4.25 mV at ff_hot, where the row fails), centred on the tt knees. ``knee_margin`` holds at tt (2) and ff_hot (3), but at ss_cold the knees lie at codes 7 to past 15, the margin is -1 and reverse charge at the best code reaches 3.69%.

The next table gives the sweeps' best PCE of side A over the samples and the core's bias at tt without samples.

=========  ===============  ===============  ===============  ========
Cut        tt               ss_cold          ff_hot           Bias tt
=========  ===============  ===============  ===============  ========
landed     83.25-83.71 %    83.98-84.40 %    78.12-79.73 %    10.61 uW
log        83.74-84.19 %    84.43-84.84 %    79.25-80.09 %    10.22 uW
linear     83.11-83.46 %    83.84-84.19 %    78.74-79.64 %    11.49 uW
centred    83.03-83.46 %    83.83-84.19 %    78.56-79.46 %    11.62 uW
=========  ===============  ===============  ===============  ========

None of the cuts was kept, their netlists are not in the repository, and the landed cells stay. ``dac_step`` stays in ``signoff/pending`` as unmet. The third cut shows that a linear trim with a range that follows the corner (higher at ss_cold) and a unit current fixed by a reference rather than by ``vdc`` could hold both, which needs a reference current that the core does not have.

5 Sampling latch and controller
===============================

5.1 Sampling on the wrong edge
------------------------------

The latch fired on the gate-on edge, because the delay chain had an odd number of inversions. One inverter was added.

5.2 Kickback
------------

When the tail switched on, kickback pulled both inputs down by about 0.4 V. ``la`` and ``vdc`` have different source impedances, so this became an offset of more than 10 mV toward late. The inputs are now tracked onto 0.5 pF MIM hold capacitors, and the input switches open two gate delays before the tail fires.

5.3 Hysteresis in the hold
--------------------------

The SR latch loaded the StrongARM outputs differently in each held state, so it kept its old decision over more than 10 mV. Each output now drives one inverter, with a NOR SR latch after them.

5.4 Reference through a resistive tap
-------------------------------------

The first cut took its reference from a tap 0.9% below ``vdc`` through 3.9 kOhm. After the StrongARM's kickback the tap recovered in about 2.5 to 3 ns, while the conduction window in the circuit is 4 to 11 ns long, so at the hold edge the reference sat 30 to 80 mV above its value and the latch said late at every code. The reference is now taken from ``vdc`` through a copy of the input switch, driven by the same gate, and held at the gate-off edge. The null is the step that a res_high_po discharges from the reference hold capacitor between the two hold edges, plus the lag of the held ``ac`` behind the falling ``la``. The old divider is gone.

5.5 Null across corners
-----------------------

The null needed at the best-PCE code (``la - vdc`` at the hold edge) is +2.3, -20.6 and -48.5 mV at ff_hot, tt and ss_cold, because the sampling delay runs 0.74, 1.26 and 1.79 ns and ``la`` falls fast after turn-off (``truth`` bench, one side stepped through its 16 codes). The present null scales with ``vdc`` but hardly with the delay, because most of it is the lag of ``ac`` and the difference in switch injection. With the discharge resistor at 600 kOhm the flip fell between codes 8 and 9 at tt against a best-PCE code of 7.44 in that bench, and at ss_cold between 13 and 14 against 8.4. At 330 kOhm the tt flip falls between codes 6 and 7 against 6.63, and ss_cold and ff_hot were not rerun. A null taken wholly from the discharge, with an RC of about 31 ns and the lag of ``ac`` copied onto the reference, would track the delay.

5.6 Reset edge in the controller test bench
-------------------------------------------

A reset given by a declaration initialiser makes no falling edge at time 0 in Icarus, so the outputs stayed unknown. The reset test bench drives ``rst_n`` low at time 0. The controller relies on a falling edge of ``rst_n``, which the power-on reset always provides.

5.7 Clock racing the hold edge
------------------------------

The hold switch's unit NAND3 drove an 8 um gate, and its output crossed half supply only 20 ps before the latch clock rose, so the tail's kickback reached the held ``ac`` through a half-open switch. The three hold switches now share one four-unit driver cell, with the reference's spare input tied high, which also removed about 18 mV of offset from the unequal edges of a NAND2 and a NAND3 driver. Six inverters put the clock 0.30 ns after the hold edge.

5.8 Tracking in short windows
-----------------------------

The sampling delay's RC acted on both edges, so reset and tracking began 2 ns after the gate-on edge, and in the 3.5 ns window of code 15 only 1.5 ns were left to recover the 0.3 V kickback. The RC now acts on the gate-off edge only. In reset the floating tail charged through the input pair in weak inversion and pulled the held gates up, so the reference depended on the window length by 45 mV. The tail is now precharged to ``vdc`` in reset. With 8 um switches on 0.5 pF the held ``ac`` followed the falling ``la`` with a gain of about 0.5, so the switches are now 16 um on 0.25 pF (about 0.15 ns).

5.9 Second cut on a branch
--------------------------

An earlier second cut of the latch was kept on a branch that is not in the repository. It was tried and not kept, and its figures are dropped. The latch of note 5.4 replaces it.

5.10 Enable in the clock of the code change
-------------------------------------------

With ``latch_en`` high in the clock in which the trial code changes, the first sample saw the trim node still settling. ``latch_en`` is now high for the second clock of each five-clock step, and ``late`` is held until the bit is decided at the end of the step. The latch draws about 16.7 uW at tt while enabled and 41 nW idle, so one clock in five gives about 3.3 uW on average, against 20.9 uW at full duty before.

5.11 Walk range of the latch bench
----------------------------------

The latch bench walked ``ac - vdc`` over 40 mV around the tt trip, so at fast and hot with 1.5 V the trip fell outside the walk and the bench stopped. The walk now spans 100 mV in 50 cycles, still 2 mV a step. The trips of the shortest, best-PCE and longest windows are -13.3, -15.4 and -19.9 mV at tt, -11.4, -12.3 and -16.7 mV at fast and hot with 1.5 V, -24.1, -28.8 and -36.5 mV at slow and cold with low RC, and -4.5, -5.7 and -9.4 mV at fast and hot with high RC (``signoff sim build/work/latch_x.toml latch --corner C --samples 0``, a copy of ``bench/long/crossings.toml``).

5.12 Gate-off edge at the end of the window
-------------------------------------------

On the extraction at ss_cold the ``truth`` bench stopped at code 0 with no hold edge after a gate-off edge, because the last gate-off edge of the enable window came about 1.4 ns before ``en`` fell, less than the 1.8 ns from gate-off to the latch's hold edge there. The latch never samples that edge, in the bench as in the whole circuit, so the bench now skips a gate-off edge that the window ends before its hold edge could come, counts it in ``skipped_edges``, and stops only when no edge of a window was sampled. It also prints ``kept_code``, the code that the controller would keep from the sixteen answers, bit by bit. On the merged extraction of the core at commit cde9298 (``signoff sim build/work/ext.toml truth --corner ss_cold --samples 0 -j 1``, where the scratch configuration gives ``rect_core`` its layout and extraction as ``signoff/core.toml`` does) the run ends with one edge skipped, every code read late, ``kept_code`` 15, the best-PCE code at 12.5 and the null there at -71.9 mV, with the hold edge 1.82 ns after gate-off.


5.13 Trip that the knee needs on the redrawn extraction
-------------------------------------------------------

The ``truth`` bench was run on the merged extraction of the redrawn core (11.8), no samples, at the three corners and at ff_hot with 1.5 V. The present latch flips once at tt and at ff_hot, between codes 14 and 15 at tt, 5 and 6 at ff_hot and 7 and 8 at ff_hot with 1.5 V, so its trip sits near -17 mV of ``la - vdc`` at the hold edge at every corner, and at ss_cold it reads late at every code. The next table gives, for each corner, the hold edge's delay after gate-off, ``la - vdc`` at the hold edge at the sweep's knee code (11.9) and at the code above it, the trip that would make the knee the kept code (the mean of the two), and the kept code, best-PCE code and null at the best-PCE code that the bench prints.

===========  ========  ====  ===================  ==========  ===========  ====  =========  =========
Corner       Delay     Knee  At knee, knee + 1    Trip for    Kept code    Best  Null at    PCE at
                                                  the knee    (present)    PCE   best PCE   knee
===========  ========  ====  ===================  ==========  ===========  ====  =========  =========
tt           1.28 ns   10    -33.0, -27.5 mV      -30.3 mV    14           9.8   -34.5 mV   76.6%
ss_cold      1.83 ns   15    -51.7 mV, none       below -52   15           12.4  -65.3 mV   76.5%
ff_hot       0.74 ns   6     -4.4, +6.0 mV        +0.8 mV     5            9.2   +20.1 mV   73.2%
ff 1.5 V     0.96 ns   7     -22.3, -14.1 mV      -18.2 mV    7            10.8  -1.3 mV    74.3%
===========  ========  ====  ===================  ==========  ===========  ====  =========  =========

A straight line through the four trips, with the ss_cold trip taken at -50 mV, has a slope of -44 mV/ns and crosses zero delay at +29 mV, and it misses each point by 2 to 5 mV, about one code near the knees. This is the slope that D2 of the design review asks for, measured again on the redrawn core, and a trip with a fixed null, as the present latch has, can serve at most one corner. Between the knee and the best-PCE code the bench's PCE moves by at most 0.2 point at tt and at ff_hot with either supply. The PCE of this bench is that of the core with the latch's own load and its field, and it is not the ``sweep`` figure.

The runs were made on commit 2f08121 with the scratch configuration of 11.9.

::

    signoff sim build/work/ext.toml truth --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/work/truth_rd
    signoff sim build/work/ext.toml truth --corner ff_hot --at vdd=1.5 --samples 0 -j 1 --out build/work/truth_rd_ff1v5


On the drawing of 11.10 (commit 09441d3, run on commits 2a0fbe7 and 533575f, which change no circuit and leave the drawing's polygons as they were, with the same commands and ``--out build/work/truth_b``, ``truth_b_ff`` and ``truth_b_ff1v5``, one corner a run at ff_hot) the hold delays stay within 0.01 ns of those above, and the figures at the knees of 11.11 are given in the next table.

===========  ========  ====  ===================  ==========  ===========  ====  =========
Corner       Delay     Knee  At knee, knee + 1    Trip for    Kept code    Best  Null at
                                                  the knee    (present)    PCE   best PCE
===========  ========  ====  ===================  ==========  ===========  ====  =========
tt           1.27 ns   9     -36.9, -30.6 mV      -33.8 mV    13           9.2   -35.6 mV
ss_cold      1.83 ns   14    -52.9, -48.5 mV      -50.7 mV    15           12.1  -64.8 mV
ff_hot       0.74 ns   6     -1.8, +8.1 mV        +3.2 mV     5            10.0  +25.6 mV
ff 1.5 V     0.96 ns   7     -20.6, -12.0 mV      -16.3 mV    7            10.1  -2.3 mV
===========  ========  ====  ===================  ==========  ===========  ====  =========

Here the four trips fit -48 mV/ns through +33 mV within 3.5 to 5.8 mV, and at ss_cold the knee now lies inside the trim, so its trip is measured rather than bounded.


6 Whole circuit
===============

6.1 Controller image loaded twice
---------------------------------

ngspice cannot load the controller's Icarus image a second time in one process. After ``reset``, or in a second ``tran``, d_cosim found no ports ("mismatched XSPICE/co-simulator input counts: 3/0") and the controller stopped. The two runs were then put in one transient, with the field switched off and the store emptied by a testbench switch between them. That second field-on did not start from an empty circuit, because internal nodes kept charge, and at tt, ss_cold and ff_hot the bridge stayed near 0.7 to 0.99 V with the switches closing in the wrong phase (reverse current as ``ac`` fell through ``vdc``). The same core, started from an operating point at the same field, reached 1.55 V within 10 us, which points at the charge left on internal nodes. The ``top`` bench is therefore a command that runs each of the two runs in an ngspice process of its own, and in the CI run the whole circuit then started, calibrated and held 1.49 V at tt, ss_cold and ff_hot.

6.2 Supply sag during calibration
---------------------------------

With the field held, ``vdc`` sits at 1.40 to 1.41 V during the search and settles at 1.49 V once ``latch_en`` falls (CI run, all three corners), because the latch draws about 20 uW while enabled. The trim point depends on ``vdc`` through the slope ``vdc / L``, so the search runs about 6% below the supply it trims for. The latch draw must come down, and this is open.

6.3 Last decision on the calibration edge
-----------------------------------------

The last bit decision and the rise of ``cal_done`` come on the same clock edge. The measurement judged the codes from that instant and reported a code that moved after calibration. The codes are now judged from one clock period after ``cal_done``.

6.4 Trapezoidal ringing on the switch current
---------------------------------------------

Trapezoidal integration rang on the sensed switch current (about 30 uA at every step) between the switch capacitance and the store. The exact zero split of the reverse-charge measurement counted the ringing and read 4.8% where the true figure was 1.6%. The decks that measure reverse charge use Gear integration.

6.5 Run time of the whole circuit
---------------------------------

With all eight cores busy, one whole-circuit run took about 76 s per simulated microsecond at tt (160,473 time points in 24 us, about 11 ms a point, in the follow run of ``signoff sim build/work/scratch.toml top --corner tt``). The cost is the model evaluation of every device at every point, so the KLU solver (``.option klu``) gave no gain on the same deck, and a 0.5 ns instead of 0.2 ns step limit only 16%. The held run of ``top`` now ends 4 us after ``cal_done`` (section 6.12) and the held calibration of ``search`` 0.5 us after it, and the 34 code runs of ``search`` start beside its held run.

6.6 Coarser step in the code sweep
----------------------------------

The ``sweep`` deck ran with a 0.1 ns step limit. With 0.2 ns (``signoff sim build/work/scratch_step.toml sweepstep --corner tt --samples 0`` against ``signoff sim build/work/scratch.toml sweep --corner tt --samples 0``, the same netlists) the knee code, the best code and the reverse charge at the best code are unchanged (5, 7 and 0%), the best PCE moves from 83.756 to 83.787%, and the reverse charge at codes 0 to 5 reads 0.18 to 0.38 points lower (12.10 against 12.46% at code 0, 0.28 against 0.46% at code 5). The run took 4.8 minutes on a lightly loaded machine against 16 minutes on a loaded one. The 0.2 ns limit is kept, and the knee is judged with that bias in mind.

6.7 Current at the gate edge
----------------------------

The port current at the gate's crossing of half ``vdc`` is still 180 to 700 uA forward at every code, also at codes whose reverse charge is 12%, because the pMOS switch only turns off once its gate passes about ``vdc - |Vtp|``. A zero-current code taken at that instant is therefore meaningless. ``sweep`` prints instead the time from ``ac`` falling through ``vdc`` to the gate's half-``vdc`` crossing at each code, and the code at which that time passes zero (5.87 at tt).

6.8 Whole-circuit time-out under load
-------------------------------------

With every core busy, one ``top`` corner (follow run and held run) took more than the bench's 60-minute limit, and ``search`` did too (``signoff sim build/work/scratch_search.toml search --corner tt`` and ``signoff sim build/work/scratch_ss.toml top --corner ss_cold`` and its ff_hot twin, started together with the latch and sweep runs). Both limits are now 120 minutes. In the fresh-clone CI run signoff started the whole-circuit benches after the 27 ``sweep`` runs, the follow runs then took 9 to 27 minutes, and the whole run took 74 minutes.

6.9 Latch trip in the whole circuit
-----------------------------------

The ``truth`` bench put the tt flip of the latch between codes 6 and 7 with the 330 kOhm null, and in the whole circuit it falls between codes 7 and 8 (CI run: late at codes 4, 6 and 7, early at 8, on both sides), so the search ends on 7 against fitted best-PCE codes of 6.57 and 6.70. The truth bench holds the other side at code 8 and steps its codes every five clocks with the field loop following, while the whole circuit trims side B after side A with the field held. The difference was not isolated.

6.10 Shorter runs
-----------------

The ``sweep`` deck now holds each code for six carrier cycles (0.45 us) after 2 us at code 0, and ends at 8.75 us instead of 12 us. At tt on the schematic (``signoff sim build/work/sweep_pi.toml sweep --corner tt --samples 0``, where the scratch configuration includes ``signoff/rectifier.toml`` under a name of its own) the best code stays 7, its reverse charge 0% and its PCE 83.83% against 83.79%, and the knee moves from 5 to 6, because the proportional and integral field loop holds ``vdc`` within 1.50 to 1.53 V where the integrator let it wander from 1.42 to 1.55 V. The follow run of ``top`` and ``search`` ends 4 us after ``cal_done`` and takes the induced voltage from its last 1.5 us. At tt it ended at 18.8 us instead of 24 us, with an induced voltage of 0.21615 V against 0.21586 V and the same PCE and codes.

6.11 Reset during operation
---------------------------

``make recovery`` (at commit ed5cb0a, schematic core, the integrating field loop) takes the field out from 20 to 23 us. ``vdc`` falls to 0.28 V, the reset is asserted at 21.1 us and clears ``cal_done``, the reset releases again at 26.8 us and the second calibration ends at 37.6 us with codes 7 and 7, as in the first one. After it ``ok`` is 1, ``vdc`` averages 1.497 V and PCE is 81.15%.

The same record on commit cddd9bb (the proportional and integral field loop and the trim cells of 4.12) gives the first calibration at 15.21 us with codes 7 and 7, ``vdc`` down to 0.28 V, the reset asserted at 21.15 us, the release at 26.79 us and the second calibration ended at 37.63 us with codes 7 and 7. After it ``ok`` is 1, ``vdc`` averages 1.500 V and PCE is 81.15% (``signoff sim bench/long/recovery.toml recovery --corner tt``).

6.12 Step control of the whole circuit
--------------------------------------

ngspice lowers ``trtol`` from 7 to 1 for the whole circuit once it holds an XSPICE device, and the controller's ``d_cosim`` instance is one. In ``top.sp`` the 0.2 ns step limit sets most steps anyway, so ``set xtrtol=7`` restores the usual value there, and the matrix is solved with KLU. Both apply to the follow and held runs of ``top`` and ``search``. The held run of ``top`` now ends 4 us after ``cal_done`` instead of 7 us. On the follow run at tt the number of time points fell from 145,250 to 108,290 with ``xtrtol`` alone, and KLU then cut the factor and solve time from 79 to 54 s (363 and 311 s in all). Section 6.5 found no gain from KLU, measured with every core busy.

The figures of ``signoff sim signoff/rectifier.toml top --corner tt --samples 0`` on the schematic are given below, before the change (commit 358defd) and after it. Both ran on the shared machine, the first at a load average of about 4 and the second at 5 to 8.

=========================  ==============  ==============
Figure                     Before          After
=========================  ==============  ==============
``induced_v``              0.21615 V       0.21615 V
``ready_us``               15.211 us       15.211 us
``code_a``, ``code_b``     7, 7            7, 7
latch answers              01110111        01110111
``pce_pct``                81.154%         81.330%
``reverse_pct``            1.523%          1.345%
``bias_uw``                13.916 uW       13.839 uW
``ripple_mv``              36.55 mV        36.46 mV
follow run                 8.4 min         5.2 min
held run                   10.0 min        5.2 min
=========================  ==============  ==============

The shorter held run accounts for 0.013 points of PCE at tt. In the held records of ``top`` at ss_cold and ff_hot (after the change, ending 7 us after ``cal_done``) a cut at 4 us moves PCE by 0.003 and 0.036 points and reverse charge by 0.015 and 0.002 points, and the settled window is still 2.36 and 2.66 us against the 20 cycles (1.47 us) that the measurement needs. The rest of the change in PCE and reverse charge comes from ``trtol``.

A longer step limit was tried on the tt follow run and not kept. With ``xtrtol=7`` and a 0.3 ns limit side B ended on code 6, at 0.5 ns both sides did, and at 2 ns the search ran to code 15 and the switches closed more than once a cycle. ``.option bypass=1`` moved the reset release from 3.95 to 5.17 us and saved no time. The ``sweep`` deck holds no XSPICE device, so its ``trtol`` is already 7. With a 0.3 ns limit its knee moved from 6 to 5 and its turn-off delays by up to 0.25 ns, and at 0.5 ns ``ac_peak_v`` read 2.01 V against 1.67 V. KLU saved it 3.5 s of 79 s and moved its reverse charge by up to 0.07 points. The ``sweep`` and ``core`` decks and the code runs of ``search`` are therefore unchanged.


6.13 Whole circuit under mismatch
---------------------------------

``make top-mismatch`` (``signoff sim bench/long/top_mismatch.toml top --corner tt,ss_cold,ff_hot --samples 4``) runs ``top`` at the three corners with 4 fixed-seed samples each, on the schematic core, and judges the reverse charge at the searched codes against 5% in every sample. At commit 7e81189, with the old trim cells of 4.12, every sample stayed within 3.37% (ff_hot sample 4), but the search ended on code 0 or code 15 on one side in 5 of the 12 samples (tt sample 4, ss_cold samples 1, 3 and 4, ff_hot sample 4), which is a fault of the run. With the trim cells of 4.12 (commit 35be31b) the table below gives, for each run, the searched codes of sides A and B with the old cells beside them, the knees and best codes of the same sample numbers in the ``sweep`` run of 4.12, and the reverse charge, PCE and ``ok`` of ``top``. The sweep and the whole circuit draw the comparators' mismatch alike, as the outlier side A of sample 4 shows in both.

=======  =======  =========  ========  =====  ==========  =======  ======  ==
Corner   Sample   Old cells  Searched  Knees  Best codes  Reverse  PCE     ok
=======  =======  =========  ========  =====  ==========  =======  ======  ==
tt       nominal  7, 7       7, 7      6, 6   7, 7        1.33%    81.16%  1
         1        9, 4       8, 5      8, 4   9, 7        1.33%    81.28%  1
         2        6, 5       6, 6      6, 5   8, 6        1.41%    81.13%  1
         3        12, 9      10, 8     9, 7   10, 8       1.37%    81.16%  1
         4        0, 12      1, 9      2, 9   9, 10       2.03%    81.03%  1
ss_cold  nominal  12, 12     10, 10    8, 8   9, 9        1.49%    82.04%  1
         1        15, 10     12, 9     10, 6  11, 10      1.55%    82.10%  1
         2        11, 12     9, 9      8, 7   9, 8        1.48%    82.03%  1
         3        15, 15     14, 12    11, 9  12, 11      1.48%    81.86%  1
         4        3, 15      5, 12     3, 11  10, 12      1.53%    82.03%  1
ff_hot   nominal  4, 4       5, 5      5, 5   5, 5        1.73%    77.99%  1
         1        6, 2       6, 3      6, 3   7, 4        2.36%    77.99%  1
         2        3, 3       4, 4      4, 4   5, 4        2.80%    77.87%  1
         3        9, 6       7, 6      7, 5   9, 6        2.79%    77.91%  1
         4        0, 8       0, 7      2, 7   7, 8        3.94%    77.73%  0
=======  =======  =========  ========  =====  ==========  =======  ======  ==

Every sample keeps its reverse charge within 3.94% (``reverse_searched_mismatch``, met). The searched codes lie 1 code below to 1 code above the sweep's knees at tt, 1 to 3 codes above them at ss_cold and 2 codes below to 1 code above them at ff_hot. On side A of ff_hot sample 4 the latch read "early" at every decision, so the search ended on code 0, where the knee is code 2. That sample's ``ok`` is 0, and it stays listed as a miss.


6.14 Controller image lost in a mixed-case clone
------------------------------------------------

A fresh clone under ``mktemp -d`` (``/tmp/tmp.ezpquCMDKP``) ran every bench but ``top``, whose follow run at tt went on for more than 30 minutes at a fifth of one core. Its log began with ``/tmp/tmp.ezpqucmdkp/build/rtl/rect_cal.vvp: Unable to open input file``: ngspice lowercases the image path in the d_cosim model's ``sim_args``, although it is quoted, so the controller was dead for the whole run. Every earlier CI run had used a lowercase folder. The command benches now fill ``$ROOT`` with ``root``, a link in each run folder to the project, and ngspice runs in that folder. In a clone under ``/tmp/MixedCase.AbC`` on commit 08444fd, ``signoff sim signoff/rectifier.toml top --corner tt -j 1`` then gave 81.16% PCE, codes 7 and 7, ready at 15.21 us and ``ok`` 1, as in the CI runs of 14.1. The deck benches that signoff fills in itself (``comparator_ac`` names its recorded ``ac`` through ``$ROOT`` in a file source) were not run in a mixed-case folder.

7 Drawn core
============

7.1 Contact enclosures
----------------------

The first drawing had li and diffusion enclosures of 0.06 um at the end contacts of a source or drain column, which passes licon.5 but fails li.5, and contacts in the corners of the tap rings that the tap covered by less than 0.12 um (licon.7). The contact columns now keep 0.08 um from the diffusion ends and the ring contacts 0.2 um from the ring corners, and both DRC decks report no error.

7.2 Wire load on the comparator
-------------------------------

With all pMOS devices of a side in one well and all nMOS devices in one ring (about 190 um each), the comparator's inner nodes extracted at 79 to 103 fF (``sense``, ``cmpn``, ``cmp``, ``pre``), and with the groups split by signal flow into ten small rings a side at 20 to 37 fF, against 2 to 5 fF in the schematic's estimates. The comparator at about 1 V then fired in only one carrier cycle of four. The comparator's logic and gate driver are now drawn as one strip a side, a pMOS row over an nMOS row with a met2 channel between them, and the sense mirror and the load sit beside the common-gate pair. Every logic and stack node now extracts at 1 to 5.4 fF, ``sense`` at 8.9 to 9.5 fF, ``cmpn`` at 7.2 to 7.6 fF and ``gate`` at 16 to 18 fF. The core measures 765.6 um x 117.9 um (90,286 um2). The bias and DAC nets were not redrawn (DAC ``nd`` about 171 fF, ``nb`` about 100 fF), because they are static.

7.3 Field loop of the core bench
--------------------------------

On the new drawing the ``core`` bench first gave 73.2% at tt and 41.5% at ss_cold, with ``vdc`` at 1.09 V at ss_cold. The bench's field controller was a pure integrator with about a 10 us period, so it had not brought ``vdc`` back to 1.5 V when the field was held at 3.5 us, and below about 1.1 V the nMOS pair no longer pulls ``la`` under the trip of the comparator's ac inverter, so the one-pulse logic stops clearing. The controller in ``bench/reader.sp`` is now proportional and integral (0.2 V/V, 1.4e5 /s, 0.2 us filter). With it the merged extraction gives 74.8, 73.4 and 73.9% at tt, ss_cold and ff_hot, ``vdc`` at 1.50 V and one closing a cycle on both sides (``signoff run signoff/core.toml``). The same controller leaves the whole circuit at tt unchanged (81.15% against 81.16%, ``signoff sim build/work/top_pi.toml top --corner tt --samples 0``, schematic core).

7.4 Comparator under the drawn loads
------------------------------------

A schematic comparator was tried with the extracted loads put in as estimates (a 10 uA load, a closing arm on ``sense`` and dynamic one-pulse nodes). It opened within 0.6 ns of the current zero but drew about 4.5 uW more, so the core alone passed the 24 uW that the specification allows the whole circuit, and its codes moved the turn-off by only 0.6 ns. It was not kept and is not in the repository. What it showed is kept: the loaded ``cmpn`` needs about 3.4 ns to reach the first inverter's trip, a cold ``sense`` node delays the closing, and each logic net toggling once a cycle costs about 0.6 uW per 20 fF.

7.5 Code sweep on the extraction
--------------------------------

With ``rect_core`` given its layout key in a copy of ``signoff/rectifier.toml``, the ``sweep`` bench at tt (no samples) ran on the merged extraction. The switch then opens 2.2 to 9.1 ns after the current zero, against -3.1 to 2.9 ns on the schematic, the best code still has 7.4% reverse charge, and PCE runs from 44 to 79% over the codes. Odd codes open 1.2 to 2.7 ns later than their even neighbours. ``vdc`` moves from 1.19 to 1.71 V over the sweep, because the field loop cannot follow a PCE that changes that much in 0.45 us a code, so the per-code figures of that run mix code and supply. The whole-circuit rows therefore still run on the schematic core. The ``core`` bench at codes 7, 8 and 9 on the extraction gives 73.9, 74.8 and 75.6%, in order.

7.6 Late opening on the extraction
----------------------------------

On the merged extraction at trim code 7 and tt, the switch of side A opens 5.45 ns after its current zero and closes 3.43 ns after ``ac`` passes ``vdc``, against 0.20 and 2.42 ns on the schematic. This was measured with a copy of the ``core`` bench set to code 7 that saves every node, run by ``signoff sim`` on ``signoff/core.toml`` and on ``signoff/rectifier.toml``. Copies of the extraction with the capacitors of chosen nodes deleted located the loss. Without the 7.2 fF of ``cmpn`` the opening comes at 3.06 ns, without ``cmpn`` and ``sense`` at 2.66 ns, without those and the gate-path logic (``cmp``, ``nd``, ``pre``) at 2.18 ns, and without any comparator inner node at 0.76 ns. The load ``xpl`` is also drawn with two fingers instead of four, which gives 5.47 against 5.86 uA at the same bias, and redrawing it as four fingers in the netlist moved the opening to 4.66 ns. The opening delay goes as the square root of the ``cmpn`` capacitance over the current ramp, and near the zero the ramp is only about 7 mV/ns across the closed switch, so each femtofarad on ``cmpn`` costs about 0.3 ns.

7.7 Switched comparator load, tried on the extraction
-----------------------------------------------------

A comparator that switches its load with the gate command was tried. While the switch is off, only a 1.25 uA keeper holds ``cmpn``, so the closing trips at about 0.6 uA in ``xp2``. While it is on, the 5 uA leg is added through a pMOS gated by ``nd``, so the opening trips at about 3.1 uA, ahead of the zero. The extra current flows only while ``xp2`` conducts. With the first inverter, the NAND pull-ups and the pre-driver's pull-down also doubled, and the new devices written into a copy of the same extraction, it closed at 3.02 ns and opened at 2.77 ns at code 7. Three ways to close still earlier were tried from the 3.19 ns of the switched load alone. Twice the keeper's length gave 3.01 ns. A 0.25 uA standing current into ``sense`` gave 2.74 ns but opened 1 ns later. An 8 fF capacitor from ``ac`` to ``sense`` gave 2.83 ns. A lower first-inverter threshold (a 3x nMOS or a 0.5 um pMOS) made both edges 0.1 to 1.3 ns later. The closing is set by the charging of ``sense`` from cutoff, as in the larger-pair cut (4.11), so the closing peak stays open.

With the fixed DAC cell cut from 10 to 3 units as well, so that the trim reaches earlier, the drawn core with the new comparator gave at code 8 and the three corners, no samples, in ``sweep`` with ``rect_core`` on its extraction: reverse charge at the best code 0.96%, 4.26% and 0% at tt, ss_cold and ff_hot (best codes 14, 14 and 2), and a closing peak of 2.07 V at ff_hot. Past code 8 the reverse charge falls toward a floor of about 1% at tt and 4% at ss_cold rather than to zero, because with less than about 0.2 uA in ``xp1`` the trim node no longer settles within a carrier cycle after the kick through the gate of ``xp2``.

The whole circuit on that extraction did not calibrate. The ``truth`` bench at the three corners shows the ``la - vdc`` that the latch must null at the best-PCE code: -39 mV at tt, -87 mV at ss_cold and +11 mV at ff_hot, a spread of 98 mV against 51 mV on the schematic core (5.5). With the latch's discharge resistor cut from 330 to 110 kOhm, the tt flip fell near -50 mV and every code read late at ss_cold and early at ff_hot, so the search would end on a rail at both. At tt that follow run ended at codes 9 and 9 with 76.4% PCE and 6.2% reverse charge, an odd code of section 7.8. The follow run at tt with the 330 kOhm latch ended at codes 15 and 15 with 76.3% PCE and 5.3% reverse charge. A null that tracks the opening delay over corners is needed before the whole circuit can move onto the extraction, so the switched load, the re-centred DAC and the new null were not kept.

7.8 Code line coupled into the bias reference
---------------------------------------------

The code sweeps on the extraction show odd codes opening 1.1 to 1.3 ns later than the even code below them. Deleting the capacitors of ``code_a0`` and ``code0_n`` removed the pattern, and deleting only the 8.9 fF from ``code0_n`` to the comparator's bias reference ``nb`` removed it too. ``nb`` is held only by a 3.6 MOhm resistor and a diode at 0.29 uA, and a code line at logic one carries the ripple of ``vbias``. With the LSB low, ``code0_n`` is high and ``nb`` follows part of that ripple, which speeds the opening. Moving the reference mirror to the other side of the decoder put ``nb`` against the MSB line instead (11 to 17 fF), and a 16 um2 gate capacitor on ``nb`` cut the coupling ratio only from 8% to 6%, because its gate sits in weak inversion. Both were undone. The redrawing of section 7.9 moved xnb2 beside the load, and ``nb`` now couples at most 2.3 fF to any DAC node and none to a code line. On that drawing, with the present comparator and DAC, ``sweep`` on the extraction (no samples) opens 0.7 to 4.8 ns after the current zero at tt, falling with every code step except 8 to 9, and gives best-code reverse charge of 0.23, 2.87 and 0% at tt, ss_cold and ff_hot (best codes 15, 15 and 11, knees 14, none and 6, closing peak 2.04 V at ff_hot). The runs used a scratch configuration that includes ``signoff/rectifier.limits.toml`` and gives ``rect_core`` its layout and extraction as in ``signoff/core.toml``.

7.9 Comparator nodes redrawn
----------------------------

At code 7 and tt the merged extraction opened side A's switch 5.45 ns after its current zero and closed it 3.43 ns after ``ac`` passed ``vdc``, against 0.20 and 2.42 ns on the schematic. Copies of the merged netlist with the capacitors of single nodes deleted put the delay on ``cmpn``, ``pb``, ``cmp`` and ``sense``, and 3.2 fF between ``pb`` and ``la``, whose outer-band lanes lay side by side, cost 0.9 ns alone. The load xpl is now drawn with the schematic's four 1.05 um fingers, folded into two rows under two gates, and the first inverter stands between the sense mirror and the load. ``sense`` and ``cmpn`` each join on a short met1 rail under their diffusions, ``cmp`` makes the run to the logic strip, which now starts under the load's well, and xpb and xnb2 stand beside the load. Summed over the capacitors that touch each node, side A extracts at 3.7 fF on ``cmpn`` (7.2 fF before), 5.5 fF on ``sense`` (8.9), 8.8 fF on ``cmp`` (8.2) and 14.7 fF on ``pb`` (49.6), and the core measures 717.6 um x 115.1 um (82,578 um2). The same probe then opens 2.01 ns after the current zero and closes 3.27 ns after the crossing, so both edges are still later than on the schematic. With the capacitors of ``cmpn`` deleted the opening comes at 1.05 ns, and with those of every other comparator node deleted at 0.57 ns. The finger merge now keeps each finger's junction area with the net of its own drain, which alone moved the old drawing's opening from 5.45 to 5.35 ns. The probe is the ``core`` bench at code 7 with every node saved, run by ``signoff sim CONFIG probe --corner tt`` from a scratch configuration that includes ``signoff/core.limits.toml`` and names the merged extraction. ``signoff run signoff/core.toml`` on the new drawing gives 79.5, 79.2 and 77.7% at tt, ss_cold and ff_hot, with one closing a cycle on both sides.

7.10 Whole circuit on the extraction with the wider trim
---------------------------------------------------------

With the trim cells of 4.12 and ``rect_core`` on its merged extraction (the scratch configuration of 7.8, extended so that ``top`` takes the core from its extraction), ``top`` at tt read "late" at all eight decisions, so both sides ended on code 15. The held run gave 76.96% PCE, 2.74% reverse charge and 17.17 uW of bias, and ``ok`` was 0 (``signoff sim CONFIG top --corner tt --samples 0``). In the ``sweep`` on the same extraction side A opens 0.03 ns before its current zero at code 15 with 0.003% reverse charge (4.12), so the latch's null, set on the schematic core, reads a switch that opens at the current zero as late. The ``truth`` bench on the same extraction (``signoff sim CONFIG truth --corner tt,ss_cold,ff_hot --samples 0``) puts the null that the latch needs at the best-PCE code at -35.5 mV at tt, where the latch reads late at all 16 codes, and at +18.3 mV at ff_hot, where it flips between codes 5 and 6 and the best-PCE code is 10. At ss_cold the bench stopped at code 0 with no hold edge after the gate-off edge. With the latch's discharge resistor cut from 330 kOhm to 220, 170 and 130 kOhm in scratch copies, the same command puts the latch's flip at tt between codes 12 and 13, 10 and 11, and 9 and 10, and at ff_hot between codes 5 and 6, 4 and 5, and 4 and 5. The search keeps the highest code that reads late, so 170 kOhm would end near the flat best-PCE region at tt (79.70 to 79.75% from code 8 to 12 in the extraction's ``sweep``) but on code 4 at ff_hot, where that sweep leaves 6.7% reverse charge on side A, and 220 kOhm would end on code 5 at ff_hot (2.1%) but on code 12 at tt. At ss_cold every cut stopped at code 0 as above. No single resistor serves tt and ff_hot with margin, so the latch was left at 330 kOhm. The null must follow the extraction's opening delay over the corners before the whole circuit can move onto the extraction.

7.11 PCE lost on the extraction, by node
----------------------------------------

The ``core`` bench at code 8 and tt gives 84.05% PCE on the schematic core and 80.06% on the merged extraction of the redrawn core of 11.8, before the further redraw of 11.10, so the drawing costs 3.99 points. On the drawing before that redraw the whole circuit gave 76.96% against 81.16% (7.10). The bench counts the power drawn through ``vbias`` (bias) and through ``vdrv`` (drive) as loss. The rest of the loss is the input power less the delivered power, the bias and the drive, and it is split here at the gate edges. The closed-switch loss is the tank current times ``la - lb - vdc`` on side A (``lb - la - vdc`` on side B), integrated from each closing to the next opening, both taken where the gate crosses half ``vdc``. The edge loss is what remains, at the gate edges, after an opening with reverse current and while ``la`` rises past ``vdc`` before a closing. The four losses, each divided by the input power, add up to 100 points less the PCE.

Copies of the merged extraction without every capacitor of chosen nets, on both sides, were made by ``layout/drop_caps.py``. Three more copies drop only the capacitors between the rails (``vdc``, ``vbias`` and ``vdrv``) and a chosen group of nets, written by a scratch filter of the same form, and one gives the two pMOS switches and the nMOS pair the schematic's junction areas (14.5 and 15.95 um2) in place of the drawn 35 and 38.5 um2. ``signoff sim`` refuses a copy that keeps under half of the 2371 fF that Magic finds, so ``la`` with ``lb`` and the rails were taken out in separate copies. In the tables the gate-path logic is ``cmp``, ``nd``, ``pre``, the NAND stack (``ng_1``, ``ng_2``) and the one-pulse nets (``fired``, ``fired_n``, ``setd``, ``done``, ``done_n`` and their stack nodes). The comparator nets off the gate path are ``sense``, ``pb``, ``nb``, ``vn`` with its stack nodes, ``valid`` and ``acl``.

The next table gives the figures at tt. "Removed" is the capacitance taken out over both sides, the gain is the PCE over that of the extraction in points, and the bias, drive, closed-switch and edge losses are in uW.

===================================================  ============  =======  =====  =====  =====  ======  ====
Copy of the extraction                               Removed (fF)  PCE (%)  Gain   Bias   Drive  Closed  Edge
===================================================  ============  =======  =====  =====  =====  ======  ====
schematic core                                       \-            84.05    +3.99  11.83  6.85   8.54    2.80
as extracted                                         0             80.06    0      15.51  7.78   11.32   4.15
without every comparator net                         340.5         83.24    +3.18  12.11  7.76   8.82    2.99
without ``cmpn`` and the gate-path logic             75.0          82.96    +2.90  12.28  7.77   9.15    3.08
without ``cmpn``                                     5.3           80.69    +0.63  15.30  7.82   10.40   3.82
without the gate-path logic                          69.9          82.55    +2.49  12.45  7.71   9.60    3.44
without ``cmp``                                      15.3          81.01    +0.95  14.82  7.86   10.23   3.65
without ``nd``                                       9.9           80.60    +0.54  14.94  7.82   10.81   3.96
without ``pre``                                      10.9          80.62    +0.56  14.98  7.59   10.95   4.06
without ``cmp``, ``nd``, ``pre`` and the NAND stack  39.8          81.87    +1.81  13.86  7.66   9.74    3.44
without the one-pulse nets                           37.5          81.16    +1.10  13.64  7.82   10.79   4.07
without ``sense`` and ``pb``                         38.1          80.64    +0.58  15.37  7.84   10.38   3.82
without the comparator nets off the gate path        277.5         81.03    +0.97  14.69  7.85   10.35   3.67
without ``gate_a`` and ``gate_b``                    32.7          80.78    +0.72  15.36  6.74   11.02   4.06
without every comparator net and the gates           370.3         83.74    +3.68  12.12  6.82   8.68    2.96
without ``la`` and ``lb``                            311.4         80.08    +0.02  15.63  7.65   11.39   4.19
without ``vdc``, ``vbias`` and ``vdrv``              1056.7        81.09    +1.03  14.98  7.27   10.53   3.74
rails to the comparator's signal nets only           21.6          80.77    +0.71  14.95  7.82   10.63   3.77
rails to ``nb``, ``vn`` and ``pb`` only              76.6          80.08    +0.02  15.51  7.80   11.25   4.13
rails to every other net only                        941.6         80.08    +0.02  15.52  7.81   11.40   4.03
without the DAC nets and ``trim``                    828.7         80.11    +0.05  15.56  7.77   11.14   4.19
switch and pair junctions at the schematic's areas   0             80.08    +0.02  15.53  7.80   11.33   4.13
===================================================  ============  =======  =====  =====  =====  ======  ====

The next table gives side A's edges in the same runs, as means over its 13 closings after 4 us. The closing runs from ``la`` rising through ``vdc`` to ``gate_a`` falling through half ``vdc``, and the overshoot is the highest ``la - vdc`` while the switch is closed. The opening runs from the zero of the tank current to ``gate_a`` rising through half ``vdc``, and the reverse charge is the charge after that zero as a share of the forward charge. Side B agrees within 0.06 ns. Every run closed each switch once a cycle (``pulses_a_per_cycle`` and ``pulses_b_per_cycle`` at 1). The waves of ``gate_a``, ``la - vdc`` and the tank current were looked at for every run in the tables, and each showed one closing and one opening a cycle.

===================================================  =======  =========  =======  =======  =======
Copy of the extraction                               Closing  Overshoot  Opening  Reverse  Peak
===================================================  =======  =========  =======  =======  =======
schematic core                                       2.48 ns  166 mV     0.16 ns  1.1%     3.05 mA
as extracted                                         3.28 ns  209 mV     1.24 ns  5.1%     3.61 mA
without every comparator net                         2.57 ns  169 mV     0.16 ns  1.3%     3.04 mA
without ``cmpn`` and the gate-path logic             2.73 ns  178 mV     0.21 ns  1.8%     3.16 mA
without ``cmpn``                                     3.10 ns  198 mV     0.51 ns  2.6%     3.44 mA
without the gate-path logic                          2.90 ns  187 mV     0.48 ns  2.6%     3.30 mA
without ``cmp``                                      3.01 ns  194 mV     0.76 ns  3.2%     3.37 mA
without ``nd``                                       3.18 ns  203 mV     1.01 ns  4.1%     3.52 mA
without ``pre``                                      3.21 ns  205 mV     1.13 ns  4.6%     3.58 mA
without ``cmp``, ``nd``, ``pre`` and the NAND stack  2.89 ns  187 mV     0.49 ns  2.6%     3.29 mA
without the one-pulse nets                           3.21 ns  204 mV     1.05 ns  4.3%     3.53 mA
without ``sense`` and ``pb``                         3.09 ns  198 mV     0.54 ns  2.6%     3.42 mA
without the comparator nets off the gate path        3.07 ns  196 mV     0.50 ns  2.6%     3.40 mA
without ``gate_a`` and ``gate_b``                    3.25 ns  208 mV     1.19 ns  4.8%     3.63 mA
without every comparator net and the gates           2.54 ns  169 mV     0.15 ns  1.3%     3.04 mA
without ``la`` and ``lb``                            3.24 ns  210 mV     1.41 ns  5.4%     3.64 mA
without ``vdc``, ``vbias`` and ``vdrv``              3.12 ns  200 mV     0.66 ns  2.8%     3.48 mA
rails to the comparator's signal nets only           3.13 ns  200 mV     0.82 ns  3.4%     3.48 mA
rails to ``nb``, ``vn`` and ``pb`` only              3.29 ns  209 mV     1.13 ns  4.6%     3.60 mA
rails to every other net only                        3.29 ns  210 mV     1.22 ns  4.8%     3.62 mA
without the DAC nets and ``trim``                    3.20 ns  206 mV     1.37 ns  5.7%     3.57 mA
switch and pair junctions at the schematic's areas   3.28 ns  210 mV     1.23 ns  4.9%     3.64 mA
===================================================  =======  =========  =======  =======  =======

At tt the 3.99 points split into 1.70 points of bias, 0.36 of drive, 1.28 of closed-switch loss and 0.65 of edge loss. Nearly all of it sits on the comparator's wiring and the switch gates. The copy without every comparator net and both gates gives 83.74%, 0.31 point under the schematic, with both edges within 0.07 ns of the schematic's and 0.29 uW more bias, and that rest was not located. The ``la`` and ``lb`` wiring, the DAC nets with ``trim``, the rails' capacitance to ground, the DAC and the tank nodes, the rails' coupling to the bias references and the drawn junction areas each move the PCE by 0.05 point or less.

The bias rises by 3.69 uW on the extraction. The gate-path logic holds 3.06 uW of it, of which the one-pulse nets carry 1.87 uW and ``cmp``, ``nd`` and ``pre`` 0.53 to 0.69 uW each. These nets swing rail to rail once a carrier cycle, and charging their 69.9 fF to 1.52 V at 13.56 MHz accounts for 2.2 uW. The remaining 0.9 uW was not isolated. ``cmpn`` adds only 0.21 uW and the comparator nets off the gate path 0.82 uW.

The drive rises by 0.93 uW. ``gate_a`` extracts at 15.6 fF (6.7 fF to ``vdc``, 3.3 fF to ground, 2.4 fF to ``la``, 1.4 fF to ``pre`` and 1.3 fF to ``vdrv``), where the schematic carries a 10 fF estimate. Without the capacitance of both gates the drive falls by 1.04 uW, which is 16.4 fF a side charged to 1.52 V once a cycle, and the edges move by less than 0.05 ns. The gates' wiring therefore costs drive and no delay.

The late closing costs through the overshoot. Each nanosecond of closing delay lets the tank capacitor charge about 55 mV further past ``vdc``, and the closing switch then dumps that charge into the store. Over the 23 runs at tt the overshoot follows 27 mV plus 55 mV per ns of closing delay within 3.3 mV, and side A's closed-switch loss per cycle follows 145 fJ plus half of 12.3 pF times the square of the overshoot within 5 fJ, where 12.3 pF is most of the bench's 16.5 pF tank capacitor. The extraction closes 0.80 ns later than the schematic, overshoots by 209 mV against 166 mV and loses 2.78 uW more while the switches are closed. The same loss shows as the higher peak current (3.61 against 3.05 mA), which 11.3 described as the spike.

The late opening leaves reverse charge. The extraction opens 1.24 ns after the current zero against 0.16 ns, returns 5.1% of the forward charge against 1.1%, and loses 1.36 uW more outside the closed windows.

The gains of single groups show where the delay is drawn. ``cmpn`` costs the most for its size, 0.63 point for 5.3 fF over both sides, because near the trip only the difference between the load and mirror currents slews it (7.6). Without it the opening comes 0.73 ns and the closing 0.18 ns earlier, and the bias barely moves. ``cmp`` costs 0.95 point for 15.3 fF, and ``nd`` and ``pre`` 0.54 and 0.56 point for about 10 fF each, through both edges and their own bias. The one-pulse nets cost 1.10 points for 37.5 fF, mostly as bias, and they bring the opening 0.19 ns earlier through their 1.8 fF to ``cmp`` and 1.1 fF to ``nd`` (side A). ``sense`` and ``pb`` together cost 0.58 point, mostly as opening delay (0.70 ns). The gates cost 0.72 point, all of it as drive. Per femtofarad ``cmpn`` thus costs 0.12 point, ``cmp``, ``nd`` and ``pre`` 0.05 to 0.06, and the one-pulse nets, the gates and ``sense`` with ``pb`` 0.015 to 0.03.

The 1.03 points of the copy without the rails belong to the nets that couple to them. The 21.6 fF between the rails and the comparator's signal nets alone give 0.71 point, and the rest fits the gates' 16.9 fF to the rails, about half of the gates' 0.72 point. The 76.6 fF from the rails to ``nb``, ``vn`` and ``pb`` and the 942 fF from the rails to every other net give 0.02 point each. The gains do not add. The three groups of the comparator (``cmpn``, the gate-path logic and the nets off the gate path) sum to 4.09 points, against 3.18 for the copy without all of them, because a capacitor between two groups leaves with either and because the closed-switch loss grows with the square of the overshoot.

The next table gives the same copies at ss_cold and ff_hot, with side A's opening after the current zero.

===================================================  ===========  =====  ========  =======  ==========  =====  ========  =======
Copy of the extraction                               ss_cold PCE  Gain   Bias      Opening  ff_hot PCE  Gain   Bias      Opening
===================================================  ===========  =====  ========  =======  ==========  =====  ========  =======
schematic core                                       84.94%       +5.12  10.80 uW  0.30 ns  81.35%      +3.22  14.19 uW  0.10 ns
as extracted                                         79.81%       0      14.67 uW  2.23 ns  78.12%      0      17.68 uW  0.43 ns
without every comparator net                         84.06%       +4.25  11.09 uW  0.29 ns  80.65%      +2.53  14.32 uW  0.10 ns
without ``cmpn`` and the gate-path logic             83.65%       +3.84  11.33 uW  0.68 ns  80.48%      +2.36  14.46 uW  0.14 ns
without ``cmpn``                                     80.77%       +0.95  14.44 uW  1.46 ns  78.55%      +0.42  17.40 uW  0.19 ns
without the gate-path logic                          83.00%       +3.19  11.53 uW  1.37 ns  80.23%      +2.11  14.60 uW  0.19 ns
without ``cmp``, ``nd``, ``pre`` and the NAND stack  82.29%       +2.47  12.96 uW  1.39 ns  79.52%      +1.40  16.13 uW  0.19 ns
without the one-pulse nets                           81.10%       +1.29  12.75 uW  2.00 ns  79.17%      +1.04  15.76 uW  0.29 ns
without ``sense`` and ``pb``                         80.61%       +0.79  14.53 uW  1.61 ns  78.55%      +0.43  17.57 uW  0.18 ns
without ``gate_a`` and ``gate_b``                    80.62%       +0.80  14.51 uW  2.17 ns  78.79%      +0.67  17.54 uW  0.38 ns
without every comparator net and the gates           84.58%       +4.76  11.12 uW  0.27 ns  81.12%      +2.99  14.36 uW  0.09 ns
===================================================  ===========  =====  ========  =======  ==========  =====  ========  =======

The gap is 5.12 points at ss_cold and 3.22 at ff_hot. At ss_cold it splits into 1.74 points of bias, 0.33 of drive, 2.09 of closed-switch loss and 0.97 of edge loss. There the extraction closes with 219 mV of overshoot and opens 2.23 ns after the current zero, returning 10.9% of the forward charge. At ff_hot it splits into 1.58, 0.38, 0.86 and 0.40 points. Without every comparator net the copy comes within 0.88 point of the schematic at ss_cold and 0.70 at ff_hot, and with the gates removed as well within 0.36 and 0.23 point. ``cmpn`` gains 0.95 point at ss_cold and 0.42 at ff_hot, so, as for the delays of 11.2, every net costs most at ss_cold.

The loss of the drawn core against its schematic is therefore the comparator's signal wiring, through delay on both edges and through the charging of the logic nets, and the gates' wiring, through drive. A late closing is paid as the square of the overshoot. ``cmpn`` is the costliest net per femtofarad, followed by ``cmp``, ``nd`` and ``pre``, which is where 11.8 and 11.9 place the next redraw (a shorter ``cmpn`` rail and shorter crossings of the logic strip).

The runs were made on commit 2f08121 with ``build/merged/rect_core.spice`` from ``make layout``. The schematic rows come from the schematic core and every other row from the extracted layout or a copy of it. ``cfg_COPY.toml`` is a scratch configuration equal to ``signoff/core.toml`` without its fault, naming the copy as its extraction. The bench printed the PCE, the bias and the drive, and the split of the loss and the edges were read from each run's ``core.dat`` with ``read_wrdata`` of ``measure/waves.py``. At most two runs went at a time, one thread each.

::

    PATH=$PWD/build/venv/bin:$PATH make layout
    python3 layout/drop_caps.py build/merged/rect_core.spice build/work/copies/COPY.spice NETS
    signoff sim build/work/cfg_COPY.toml core --corner CORNER --samples 0 -j 1 --out build/work/core_COPY_CORNER
    signoff sim signoff/core.toml core --schematic --corner CORNER --samples 0 -j 1 --out build/work/core_sch_CORNER


8 Corner crossings
==================

8.1 Shortest benches at the crossings
-------------------------------------

The shortest bench of each block was run once at tt and at the three crossings of ``bench/long/crossings.toml``, which are fast and hot at 1.5 V (ff_hot_1v5), slow and cold with low RC (ss_cold_low_rc) and fast and hot with high RC (ff_hot_high_rc). The ``comparator_ac`` bench replays on the comparator of the ``comparator`` bench the ``la - vdc`` that side A sees in the whole circuit. Its record holds three carrier cycles at code 8, cut by ``bench/record_ac.py`` from the ``sweep`` bench at tt on the schematic, and the bench plays it three times and measures only the last pass, because the load mirror's gate creeps over the first cycles and moves the opening by up to 0.35 ns. It takes its closing from ``ac`` rising through ``vdc`` and its opening from the recorded port current's fall through zero. That zero comes where the recorded switch's own gate edge kicks the current, so the opening time says how far the comparator at a crossing opens from where the circuit at tt opened.

The table gives the main figures of each bench. Every figure is from the schematic netlists of commit 35be31b. The tt column was made by ``signoff sim signoff/rectifier.toml BENCH --corner tt --samples 0`` and the other columns by ``signoff sim bench/long/crossings.toml BENCH --corner ff_hot_1v5,ss_cold_low_rc,ff_hot_high_rc --samples 0``, where BENCH is the bench that names the row. The ``comparator_ac`` rows give the three recorded cycles in order.

================================================  ===================  ======================  ===================  ======================
Bench and figure                                  tt                   ff_hot_1v5              ss_cold_low_rc       ff_hot_high_rc
================================================  ===================  ======================  ===================  ======================
``por`` release, ``release_v``                    1.241 V              1.281 V                 1.225 V              1.252 V
``por`` hysteresis, ``hysteresis_mv``             101.6 mV             71.3 mV                 92.4 mV              62.7 mV
``por`` held, ``held_ok``                         1                    1                       1                    1
``por`` start-up, ``startup_us``                  2.66 us              2.22 us                 2.54 us              2.66 us
``clamp`` level at 2 mA, ``vdc_2ma_v``            1.883 V              1.884 V                 1.882 V              1.885 V
``clamp`` field-on peak, ``fieldon_peak_v``       1.883 V              1.884 V                 1.906 V              1.885 V
``clamp`` phase margin at 2 uA, ``pm_2ua_deg``    63.3 deg             61.9 deg                64.0 deg             66.2 deg
``clamp`` phase margin at 2 mA, ``pm_2ma_deg``    83.6 deg             84.6 deg                85.2 deg             84.3 deg
``clamp`` shunt at 1.8 V, ``shunt_1v8_ua``        0.00008 uA           0.0017 uA               0.000001 uA          0.13 uA
``comparator`` code 0, ``thr0_mv``                -25.9 mV             -32.5 mV                -24.8 mV             -34.7 mV
``comparator`` code 8, ``thr8_mv``                9.5 mV               8.0 mV                  8.3 mV               5.8 mV
``comparator`` code 15, ``thr15_mv``              69.0 mV              76.1 mV                 63.6 mV              73.0 mV
``comparator`` turn-off, ``delay_ns``             3.30 ns              3.13 ns                 3.47 ns              2.80 ns
``comparator`` closing, ``closing_ns``            3.01 ns              3.04 ns                 2.84 ns              2.92 ns
``comparator`` overshoot, ``closing_mv``          149 mV               151 mV                  141 mV               145 mV
``comparator`` bias, ``bias_ua``                  1.66 uA              1.98 uA                 1.91 uA              2.07 uA
``comparator_ac`` closings per cycle              1, 1, 1              1, 1, 1                 1, 1, 1              1, 1, 1
``comparator_ac`` openings per cycle              1, 1, 1              1, 1, 1                 1, 1, 1              1, 1, 1
``comparator_ac`` closing after ``ac`` passes     2.52, 2.52, 2.52 ns  2.58, 2.58, 2.58 ns     2.39, 2.39, 2.38 ns  2.45, 2.45, 2.45 ns
``comparator_ac`` opening after the current zero  0.07, 0.13, 0.16 ns  -0.43, -0.37, -0.34 ns  0.30, 0.35, 0.37 ns  -0.28, -0.23, -0.19 ns
``comparator_ac`` bias, ``bias_ua``               3.77 uA              4.46 uA                 4.14 uA              5.51 uA
``latch`` shortest window, ``trip_short_mv``      -13.3 mV             -11.4 mV                -24.1 mV             -4.5 mV
``latch`` best-PCE window, ``trip_mid_mv``        -15.4 mV             -12.3 mV                -28.8 mV             -5.7 mV
``latch`` longest window, ``trip_long_mv``        -19.9 mV             -16.7 mV                -36.5 mV             -9.4 mV
================================================  ===================  ======================  ===================  ======================

The runs were made with the commands below, at most three ngspice runs at a time and one thread each. The first two make the record, and ``make crossings`` repeats the crossing runs without ``-j`` and ``--out``.

::

    signoff sim signoff/rectifier.toml sweep --corner tt --samples 0 --out build/work/cross/sweep
    python3 bench/record_ac.py build/work/cross/sweep/spec/sweep/tt/sweep.dat tests/cases/ac_code8_tt.pwl
    signoff sim bench/long/crossings.toml BENCH --corner ff_hot_1v5,ss_cold_low_rc,ff_hot_high_rc --samples 0 -j 3 --out build/work/cross/BENCH
    signoff sim signoff/rectifier.toml BENCH --corner tt --samples 0 -j 1 --out build/work/cross/tt_BENCH

No block failed at the crossings. Every row that reads these benches holds in every column, leaving aside the mismatch samples that these runs did not draw, and ``comparator_ac`` finds exactly one closing and one opening in each of its nine cycles at every corner. The first crossing run of ``comparator_ac`` stopped at slow and cold with low RC and at fast and hot with high RC on cycles that held one edge of each kind, because the edge count was a mean over the cycle's points times their number and fell just short of 1. That was a bench fault, and the count is now rounded.

At tt the bench opens 0.07 to 0.16 ns after the recorded zero and closes 2.52 ns after ``ac`` passes ``vdc``, while the recorded switch itself opened 0.17 to 0.20 ns after that zero and closed 2.48 to 2.50 ns after the crossing (read from the ``sweep.dat`` of the record's run with the same edges). The bench leaves out the wire loads of ``rect_active_diode`` and the swing of the switch's drain, and the difference was not isolated. Over the crossings the opening at code 8 spreads from 0.43 ns early at fast and hot with 1.5 V to 0.37 ns late at slow and cold with low RC, about 0.8 ns, or between one and two trim codes at the 0.6 ns a code that the record's run gives near code 8, a spread that the trim is there to take up. The record is the tt circuit's at 1.5 V and is replayed unchanged, so at 1.8 V the low phase of ``ac`` sits about 0.26 V above ground, still well under the trip of the comparator's ac inverter.

The ``por`` hysteresis is lowest at fast and hot with high RC, 62.7 mV. No row limits the hysteresis, and the release and the held reset hold there.


9 Model
=======

``model/rect_model.py`` computes PCE and reverse charge of the bridge at any trim code, offset and turn-off delay. The coil (8.2 uH, Q 30), its induced source and the tank capacitance (16.5 pF tuning plus the core's input capacitance) work against one side at a time. The switch is a resistor (pMOS plus nMOS on-resistance) from the closing to the opening, and the drain-well diode and the comparator's input draw are added. The switch closes a fixed time after ``la`` rises through ``vdc``. Its opening starts when ``la - vdc`` falls through the code's threshold plus the offset, and follows after the delay. Each conduction state is linear, so the half cycle is stepped exactly, and the mirrored half cycle that repeats is found by a root search. The induced amplitude is then searched until the net charge per cycle carries the 100 uA load at 1.5 V plus the bias and gate drive, which come back out of ``vdc``, as in ``bench/core.sp``. PCE is the load power over the power at ``la`` and ``lb``. For the controller, ``turnoff_error_ns`` takes the fall of ``la - vdc`` as ``vdc`` over the coil times the pMOS on-resistance, ``late`` is the ideal latch's answer, and ``searched_code`` is the successive approximation that keeps a bit when the latch says late.

Every figure in this section is from the schematic core, because the whole circuit still runs on it (7.10).

9.1 Parameters at the core's ports
----------------------------------

The ``model`` bench (``bench/model.py``) takes every parameter from ``rect_core`` at its ports, so that the same decks will run on the extraction. The next table lists how each is found.

========================  ===================================================================================================
Parameter                 Deck and method
========================  ===================================================================================================
pMOS on-resistance        DC, ``vdrv`` at 0 V so that both gates are held low, ``la`` swept 20 mV under to 60 mV over ``vdc``
nMOS on-resistance        DC, ``la`` at ``vdc`` and ``lb`` swept from 0 to 60 mV
comparator input, closed  DC, the current into ``la`` at ``vdc`` with the switch closed
input capacitance         AC at 13.56 MHz on ``la``, ``lb`` held low, mean of 14 bias points from 0.1 to 1.4 V
loss with switches open   transient, a floating 1.4 V drive across ``la`` and ``lb``, as a conductance
thresholds                transient, a 0.72 mV/ns fall of ``la - vdc`` across the closed switch, one per code
delay and closing         transient, the tank's own fall (7.2 mV/ns at tt) and a 50 mV/ns rise, three pulses per code
drain-well diode          the same slow pulse, ``la`` pulled over ``vdc`` after the opening
comparator input, open    the same rise, capacitive current taken off, from -100 to +400 mV
bias and gate drive       idle draw before the pulses, and the draw of the code-8 pulses against their conduction time
========================  ===================================================================================================

``la`` is driven through 100 Ohm, and side B sits at code 8 with ``lb`` held low. Each code gets 12 fast pulses at the carrier period for the trim node to settle under the kicks it sees in the circuit, then the three measured fast pulses, then the slow pulse. The delay is the difference between the slow threshold and the ``la - vdc`` reached at the opening of a fast pulse, over the fast fall. The model uses the delay of the code where the opening meets the current zero. It is 1.28 ns at tt against the 3.3 ns of the ``comparator`` bench, because the slow threshold already holds the comparator's delay on the slow fall, and because here the switch is on ``la``. The jitter is an estimate: the comparator's output noise at its DC trip from ``.noise`` (1 MHz to 10 GHz, default solver), referred to ``la - vdc`` through the DC gain and divided by the fast fall. ngspice's devices are silent in transient and it has no periodic noise analysis.

The figures of the three corners are given below. They were made at commit fadb912 by ``signoff sim signoff/rectifier.toml model --corner C --samples 0 -j 1 --out build/signoff/model_C`` for C = tt, ss_cold and ff_hot.

======================================  =========================  =========================  =========================
Figure                                  tt                         ss_cold                    ff_hot
======================================  =========================  =========================  =========================
pMOS, nMOS on-resistance                41.5, 9.7 Ohm              47.0, 9.4 Ohm              36.9, 11.9 Ohm
input capacitance                       0.249 pF                   0.249 pF                   0.248 pF
loss with switches open                 0.10 uS                    0.07 uS                    0.01 uS
threshold at codes 0, 8, 15             -27.5, 8.0, 69.6 mV        -24.1, 6.4, 58.9 mV        -34.2, 6.7, 78.1 mV
opening ``la - vdc`` at codes 0, 8, 15  -38.3, -1.2, 59.8 mV       -39.2, -7.4, 44.9 mV       -40.8, 2.4, 89.1 mV
delay                                   1.28 ns                    1.80 ns                    0.65 ns
closing at codes 0, 15, mean            2.09, 4.02, 2.87 ns        2.15, 3.84, 2.82 ns        1.99, 4.20, 2.89 ns
drain-well diode knee, slope            0.58 V, 113 Ohm            0.66 V, 133 Ohm            0.49 V, 97 Ohm
bias idle, per pulse, while conducting  3.31 uA, 0.131 pC, 6.0 uA  2.91 uA, 0.118 pC, 5.5 uA  3.95 uA, 0.160 pC, 6.7 uA
gate charge per pulse                   0.170 pC                   0.158 pC                   0.189 pC
jitter estimate                         32 ps                      22 ps                      40 ps
model PCE at code 8                     82.51%                     82.96%                     81.02%
transistor PCE at code 8                83.64%                     84.45%                     80.96%
``pce_error_pts``                       1.13                       1.50                       0.06
bias, model and transistor              11.53, 11.96 uW            10.55, 10.92 uW            13.64, 14.28 uW
gate drive, model and transistor        6.92, 7.47 uW              6.45, 6.94 uW              7.68, 8.07 uW
model conduction, comparator input      9.54, 3.68 uW              9.99, 3.73 uW              9.70, 4.10 uW
searched code, ``knee_margin_codes``    8, 7                       9, 6                       7, 7
======================================  =========================  =========================  =========================

``model_agreement`` (at most 3 points at tt) and ``model_knee_margin`` (at least 2 codes) hold at all three corners. The transistor bench's field loop holds the cycle mean of ``vdc`` at 1.52 to 1.53 V, while the model holds 1.5 V. At the transistor's ``vdc`` the model gives 82.72, 83.16 and 81.20%, which leaves 0.93, 1.29 and 0.24 points, so most of what remains is loss that the model counts a little high. The bias and gate drive are 0.3 to 0.6 uW under the transistor bench's. The model's fall of ``la - vdc`` (``vdc`` over the coil times the pMOS on-resistance) is 7.6, 8.6 and 6.8 mV/ns against the 7.2, 7.7 and 6.7 mV/ns of the bench's fast pulses, whose source was set for 41 Ohm. At ss_cold the model's turn-off error per code is therefore about 10% smaller than measured.

The model's searched codes lie near the knees of the ``sweep`` bench and the codes that ``top`` searched (6.13), as the next table shows. The ``sweep`` bench holds ``vdc`` at 1.8 V at ff_hot, and ``top`` and the model hold it at 1.5 V.

===========  ===========================  ============  ================
Corner       Model searched (zero code)   Sweep knee    ``top`` searched
===========  ===========================  ============  ================
tt           8 (8.29)                     6             7
ss_cold      9                            8             10
ff_hot       7                            5             5
===========  ===========================  ============  ================

At tt the model bench opens code 8 0.16 ns after the current zero, as the ``comparator_ac`` bench does on the circuit's own ``la - vdc`` (0.07 to 0.16 ns, 8.1). The model's ideal latch therefore reads code 8 late and keeps it, while the circuit's latch, whose null was set on the best-PCE code, reads early at code 8 (6.9). The model's reverse charge is 5.5, 2.1 and 0.3% at codes 6, 7 and 8 at tt, so its knee by the sweep's 0.5% rule is code 8, two codes above the sweep's. That difference was not isolated.

9.2 Trim node disturbed by the diode pulse
------------------------------------------

In the first cut of the pulse deck the slow pulse, with ``la`` pulled 0.7 V over ``vdc``, came before the measured fast pulses. In a scratch run of that deck alone at tt for codes 6 to 9 the fast openings were at -13.1, -7.7, -2.0 and +4.2 mV of ``la - vdc``. With the measured pulses ahead of the slow one they were -7.5, -2.1, +3.5 and +9.8 mV, so the pulse had left the trim node about 5.6 mV later for at least three carrier cycles. The slow pulse now ends each code, and the next code's 12 settling pulses follow it.

9.3 Highest codes opening at the closing step
---------------------------------------------

The first run at ff_hot (commit b7d3e6e) stopped because codes 14 and 15 opened 2.9 and 2.3 ns after closing on the slow pulse. After a closing ``la - vdc`` falls from the overshoot to the divider's level, about 70 mV with the first pulse's top, which is under those codes' thresholds at ff_hot, so the comparator trips at once. The slow pulse now steps over ``vdc`` to 0.6 V above it and holds, so the switch closes with ``la - vdc`` at about 170 mV, and the fast pulse's top is 0.45 V (commit 91a7c03).

9.4 Bias counted over long pulses
---------------------------------

The first cut counted all of the pulses' extra bias as a charge per pulse, and at commit b7d3e6e it met the row at 0.55 points at tt (83.09% against 83.64%) and 0.83 at ss_cold. With the taller pulses of 9.3 (commit 91a7c03) the error at tt grew to 2.03 points, and at ff_hot the model counted 18.8 uW of bias against the transistor bench's 14.3 uW. The comparator's load only draws while its switch conducts, and the bench's pulses conduct for about 23 ns, against about 10 ns in the tank. The bias is now an idle current, a charge per pulse and a current while conducting, fitted on the fast and slow pulses of code 8.

With the bias split, the model read 82.55% at ff_hot against 80.96%, 1.6 points high, on the records of 91a7c03. The first agreement had rested on the over-counted bias. Over the transistor record of that run at ff_hot the core loses 14.41 uW. Of this, 7.74 uW is lost while a switch is fully closed (8.26 uW of I²R), 1.76 uW during the gate edges and 4.92 uW while both switches are open. The open-switch drive showed only 0.01 to 0.1 uS across the tank. While the switch is open, however, the comparator's input draws from ``la`` once ``la`` passes ``vdc`` (about 7 uA at ``vdc`` and 30 uA at 200 mV over it), ahead of each closing and after an early opening. Both are in the model now (commit e13ada0), and on the same records the model read 81.23% at ff_hot and 82.69% at tt. The first run of that commit stopped while printing the new tuple parameters, which 37618df fixed.

9.5 Bench faults found with the planted DAC fault
-------------------------------------------------

``tests/faults/dac_offset_width.patch`` widens the DAC's offset cell from w=2.88 to w=28.8, so the cell carries about 30 units instead of 3. Four faults of the bench came out on it, and each was fixed before the runs of 9.1. The ramps ended at -58 and -87 mV of ``la - vdc``, above the faulty thresholds, so they now reach about -115 mV (commit 30c8b2b). The comparator closed before ``la`` reached ``vdc``, and the closing search started at that crossing, so the closing is now timed from the source's crossing, which ``la`` follows within a few mV until the switch closes (commit 69064bb). The model finds no steady state when the reverse charge outgrows the forward charge, so such codes are now counted in ``model_unsolved_codes`` and left out. Without code 8 the bench prints no ``pce_error_pts``, so the agreement row fails (commit 2aab614). The noise probe's coarse sweep started at -58 mV, and it now starts at -170 mV (commit fadb912).

A patched copy of commit fadb912 in a scratch folder, run by ``signoff sim signoff/rectifier.toml model --corner tt --samples 0 -j 1 --out build/signoff/fault_tt``, gives thresholds from -115.3 mV at code 0 to -89.6 mV at code 15, so every code reads late. The searched code is 15 and ``model_knee_margin`` is missed at 0 codes. The model finds no steady state at any code, so ``model_agreement`` is not measured, and the transistor PCE at code 8 falls to 54.70%. The fast openings of codes 0 to 7 came after the end of the fast fall, so their figures in that run are bounds. The clean tree meets the row at all three corners (9.1).


9.6 The model bench on the extraction
-------------------------------------

The ``model`` bench takes its parameters at the core's ports so that it runs unchanged on the drawn core. With the scratch configuration of 5.12, extended by the ``model`` bench with ``rect_core`` as its cell (``signoff sim build/work/ext.toml model --corner tt --samples 0 -j 1``), the first run stopped in the noise deck, because a flat extraction names the comparator's first inverter output ``xa_xcmp_cmp``. The bench now takes that name when the run's netlist defines ``rect_core`` itself. On commit 5ae3ad2 with that change applied, on the merged extraction at tt, the model gives 77.60% against the transistors' 79.47% at code 8 (``pce_error_pts`` 1.87), with a delay of 2.66 ns against 1.28 ns on the schematic, a closing of 3.89 ns, an input capacitance of 0.41 pF, thresholds of -30.9, 5.2 and 67.7 mV at codes 0, 8 and 15, a jitter estimate of 25 ps, and a searched code of 10, where the extraction's ``sweep`` puts the knees at 11 and 12 (section 11).

9.7 Planted DAC fault past the bench's pulses
---------------------------------------------

In the fresh-clone CI run of commit cd57091 the model bench under ``tests/faults/dac_offset_width.patch`` stopped at ff_hot with "the switch did not open in the pulse", so ``model_knee_margin`` gave no value there and the sign-off counted the fault as not caught, since a run that stops is no catch. The waves of that run (``faults/dac_offset_width/run/spec/model/ff_hot/pulses_*/pulses.dat``) show why: with about 30 units in the offset cell, code 0's comparator never opened the switch in the slow pulse's fall to 400 mV under ``vdc`` at the source (about 115 mV at ``la``), and the switch opened only when the source returned to ground after the pulse, with ``la - vdc`` at -1.19 V; code 12 opened at -251 mV. At tt in the same run code 0 opened at -310 mV, just inside the fall. A threshold that the comparator never reaches cannot be measured, and a bench that reported the bottom of its fall as the threshold would put a code that opens later than every pulse on a figure that is too early, so the bench was not changed. The fault stays in the configuration as a listed miss of ``signoff/pending``.

``tests/faults/dac_offset_digits.patch`` plants a smaller slip in the same device, w=2.88 typed as w=8.82, about 9 units instead of 3. In a patched copy of commit cd57091 (``signoff sim signoff/rectifier.toml model --corner CORNER --samples 0 -j 1``, one run for each corner), the thresholds at codes 0, 8 and 15 read -52.4, -27.9 and 2.0 mV at tt, -45.4, -24.6 and 0.1 mV at ss_cold and -62.7, -34.0 and 1.9 mV at ff_hot, against -27.5, 8.0 and 69.6, -24.1, 6.4 and 58.9, and -34.2, 6.7 and 78.1 mV in the clean tree of that commit's CI run. The searched code is 15 and ``model_knee_margin`` reads 0 codes at all three corners, against 7, 6 and 7 clean, while ``model_agreement`` stays met at 2.29, 1.87 and 2.15 points. This fault is the one that the row catches.

10 Controller bench and flow
============================

10.1 Search bench around the model
----------------------------------

The search bench (``bench/logic_search.py``) is a cocotb test that ``bench/logic.py`` runs in Icarus after the reset test, on ``rtl/rect_cal.sv`` and the kit's functional cell models. It answers ``late`` as the latch does. On each gate-off edge of a carrier with a random phase and a frequency up to 3000 ppm off 13.56 MHz, and only while ``latch_en`` is high, the model's ``late`` is taken for the code that ``sel_b`` selects, and the answer is held until the next enabled edge. Each side has its own offset and delay. The cases are the two rails (code 0 on one side and code 15 on the other, both ways) and six random cases for each of the seeds 1, 7 and 1234, with offsets spread over the band in which the model's answer moves from code 0 to code 15 and delays from 2.6 to 4.0 ns or the model's own. Four cases assert ``rst_n`` in the middle of a search (steps 0, 3, 5 and 7) and then run a full search. ``rst_n`` changes at least 5 ns from a rising clock edge, because an edge at the same instant would add or drop a synchroniser clock at random in zero-delay simulation.

The checks of each case are listed in the next table. Clocks are counted from the release of ``rst_n``, so the first step begins on clock 35 (two synchroniser clocks and 32 of settling).

===============================  ==================================================================
Check                            Expected
===============================  ==================================================================
reset state                      ``code_a`` and ``code_b`` 4'b1000, ``sel_b``, ``latch_en``, ``cal_done`` low, also at once after a reset in mid-search
settling wait                    outputs unchanged up to clock 34, first ``latch_en`` in clock 36
``latch_en``                     high in clock 36 + 5 n (n = 0 to 7) and in no other clock
trial code                       the step's bit set on the side under trim, the other side held, through the first four clocks of the step
side order                       ``sel_b`` low for steps 0 to 3 and high for steps 4 to 7
decision                         the bit kept where the model reads late at the trial code, cleared otherwise
final codes                      both equal to the model's ``searched_code``
``cal_done``                     high from clock 74, with codes and ``latch_en`` held for 40 more clocks
clock stop                       the gated clock has rising edges in clocks 1 to 74 and none after
unknown outputs                  none in any clock
===============================  ==================================================================

A failed check is counted and its text goes to stderr, and the bench prints ``failures``, ``checks`` and ``cases``. The bench stops with an error where PDK_ROOT, a tool, cocotb, the model or the result file is missing, or where the test itself raises.

10.2 Controller flow
--------------------

``flow/flow.py`` runs ``rtl/rect_cal.sv`` through the stock OpenROAD flow scripts in ``$FLOW_HOME`` on sky130hd up to ``finish``, with two threads, in ``$SIGNOFF_DIR/orfs`` or ``build/flow``. Yosys reads the RTL with its built-in slang front end, and the kit's clock-gating cell passes through as a Liberty cell. The flow repairs and times two corners, ``slow`` (ss_n40C_1v28) and ``fast`` (ff_n40C_1v95), with a hold and setup slack margin of 0.1 ns. ``flow/constraint.sdc`` sets the 147.49 ns clock with 0.1 ns of uncertainty, a 5% derate (0.95 early, 1.05 late), false paths from ``rst_n`` and ``late`` into their synchronisers, and an output delay of a fifth of the period. ``flow/corner_report.tcl`` runs after the final report and writes the worst setup and hold slack and the power of each corner to ``6_corner_slack.rpt``. The bench reads the routing DRC and antenna counts from the route metrics (checked against ``5_route_drc.rpt`` and ``drt_antennas.log``), the slacks and power from ``6_corner_slack.rpt``, and the cell and core area from the final metrics. The flow's ``make lvs`` fails as installed, so LVS is left out of the run.

10.3 Figures
------------

The next table gives the figures of commit 4993a2d. The search bench figures come from RTL simulation with the cells' functional models, and the flow figures from the flow's routed layout with its own extraction (OpenRCX). Power is the flow's estimate with default switching activity and a running clock, so it overstates the average, because the clock stops after calibration.

=====================================  ==================================  ========
Figure                                 Value                               Row
=====================================  ==================================  ========
``logic.failures``                     0 of 689 checks in 20 cases         met
``logic.unknown_outputs``              0                                   met
``logic.wrong_reset_states``           0                                   met
``flow.violations``                    0 (0 routing DRC, 0 antenna)        met
``flow.setup_slack_ns``, slow corner   105.72 ns                           met
``flow.hold_slack_ns``, fast corner    0.106 ns                            met
``flow.area_um2``, cells               1483.9 um2 (core 3798.6 um2)
``flow.power_uw``, fast corner         0.28 uW (0.10 uW at slow)
=====================================  ==================================  ========

The model's answers in the 20 cases cover 13 of the 16 codes, from code 0 to code 15, and 19 cases end on different codes for sides A and B. The cell area holds 27 flip-flops, the clock gate, 4 clock buffers and 15 hold buffers. The runs were made with the commands below, the first of them on the model of commit d33e60a as merged from its branch.

::

    signoff sim signoff/rectifier.toml logic --corner tt -j 1 --out build/signoff/logic_tt
    signoff sim signoff/rectifier.toml flow --corner tt -j 1 --out build/signoff/flow_tt

10.4 Settling wait one clock short
----------------------------------

``tests/faults/short_settle_wait.patch`` ends the settling wait at ``SETTLE_CLKS - 2``, so every step begins one clock early. In a copy of commit 4993a2d with the patch applied, ``python3 bench/logic.py`` gave 317 failed checks of 689, against 0 on the clean tree. The first ``latch_en``, the ``latch_en`` clocks, the rise of ``cal_done`` and the gated clock's last edge are wrong in all 20 cases, and 237 checks of trial code, side and decision fail besides. The final codes still equal the model's, because only the timing moves. The reset test still passes under this fault.

10.5 Decision from the first synchroniser stage
-----------------------------------------------

A copy with the decision taken from ``late_sync[0]`` instead of ``late_sync[1]`` passed the search bench with no failed check. The latch holds its answer from the clock of ``latch_en`` to the decision, so both stages hold the same value at the end of the step, in the bench as in the circuit. The bench cannot tell the two apart, and this slip was not used as the planted fault.

10.6 Model not found by the simulator
-------------------------------------

The first search run stopped before its test started, with the model's module not found. cocotb's runner sets the simulator's PYTHONPATH from the calling process's ``sys.path`` and drops the one given to it. ``bench/logic.py`` now puts the project's root and ``bench/`` on ``sys.path`` before the run.

10.7 Corner report on this OpenROAD
-----------------------------------

The first corner report used ``report_worst_slack -corner``, which this OpenROAD does not know (STA-0562), so the final stage failed. It now uses ``report_checks -scenes`` with the slack-only format, one scene at a time, and ``report_power -scene``.

10.8 Clock uncertainty and hold buffers
---------------------------------------

With 0.25 ns of clock uncertainty, the settings before commit b9fc3bf, the flow (``make -C $FLOW_HOME DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=$PWD/build/flow_try NUM_CORES=2 finish``) met every row, with 105.64 ns of setup and 0.088 ns of hold slack, but hold repair at the fast corner added 33 buffers and brought the cells to 1664.1 um2. The committed settings keep 0.1 ns, which needs 15 buffers. No floorplan change was needed, and the first run of the committed settings met every row.


10.9 Flow under a parallel make
-------------------------------

In the fresh-clone CI run of commit cd57091 the ``flow`` bench stopped at once, with the stock flow's make finding no rule for ``2_1_floorplan.sdc``. ``make test`` runs its three targets with ``-j3``, and the job flags reached the stock flow's make through ``MAKEFLAGS``. Its rule for the floorplan's SDC copy names a file that only the floorplan step writes, with no rule of its own, so a parallel make asks for it first. Runs of ``signoff sim`` from the shell had no such flags and passed. ``flow/flow.py`` now drops ``MAKEFLAGS``, ``MFLAGS``, ``MAKELEVEL`` and ``MAKEOVERRIDES`` before it calls the flow. In a copy of that commit with the change, ``make -j3 bench BENCH=flow CORNER=tt`` met the three rows with 0 violations, 105.72 ns of setup slack and 0.106 ns of hold slack.

10.10 Model module shadowed in a copy
-------------------------------------

In the same CI run the logic bench under ``tests/faults/short_settle_wait.patch`` stopped before its test began, with the model's module imported from itself. The sign-off runs a fault in a copy of the project whose ``PYTHONPATH`` names the copy's root, so ``bench/logic.py`` found the root already on ``sys.path`` and left it behind ``bench/``, the script's own folder. There ``model`` is the command bench ``bench/model.py``, not the package ``model/``. ``bench/logic.py`` now moves the root to the front of ``sys.path`` whether or not it is there already. With the patch applied in a scratch copy and ``PYTHONPATH`` set as the sign-off sets it, ``python3 bench/logic.py`` stopped the same way before the change and gave 294 failed checks of 689 after it, where 10.4 had 317 on commit 4993a2d; what moved the count between the two commits was not looked into.

11 Knee span on the extraction
==============================

On the schematic the nominal knees of side A in ``sweep`` sit at codes 6, 8 and 5 at tt, ss_cold and ff_hot (4.12). On the merged extraction of the drawn core they sit at codes 11 (12 on side B), none and 6, and at code 8 at ff_hot with 1.5 V. At ss_cold the reverse charge falls only to 1.09% at code 15. This section locates the cause. Every figure in it comes from runs on commit bc2d4b4, whose circuits and drawing equal those of commit 14acdf4, or on the copies that 11.4 to 11.7 describe.

11.1 Turn-off at the core's ports
---------------------------------

``bench/turnoff.sp`` drives the drawn core at its own ports. ``vdc`` is held by a source, ``lb`` is grounded, and ``la`` is forced, so that the closed switch carries whatever ``la - vdc`` drives through it and side A's comparator sees exactly the stimulus. At each of the codes 0, 8 and 15 a fall of 0.23 mV/ns gives the static threshold (``la - vdc`` where ``gate_a`` crosses half ``vdc``), and then twelve carrier cycles follow, each rising through ``vdc`` at 50 mV/ns and falling through it at 7 mV/ns, which is the slope across the closed switch near the current zero in ``sweep`` at tt. The last cycle gives the opening (``gate_a`` rising through half ``vdc``, from ``la`` falling through ``vdc``) and the closing (``gate_a`` falling through half ``vdc``, from ``la`` rising through ``vdc``). The trim node and the bias references take about ten cycles to settle. In a scratch copy of the bench that runs 24 cycles at code 8, the opening moved by 1.4 to 1.8 ns from the first cycle to the twelfth and by less than 0.01 ns after it.

The next table compares the schematic core with the merged extraction. A negative opening comes before the zero.

=========  ===========  =========  =======  ========  ========  =========  ==========  ========
Corner     Netlist      Thr. 0     Thr. 8   Thr. 15   Open 0    Open 8     Open 15     Close 8
=========  ===========  =========  =======  ========  ========  =========  ==========  ========
tt         schematic    -27.4 mV   8.7 mV   71.9 mV   5.81 ns   0.32 ns    -9.25 ns    2.81 ns
tt         extraction   -29.4 mV   6.8 mV   72.4 mV   7.62 ns   2.07 ns    -7.56 ns    3.82 ns
ss_cold    schematic    -24.5 mV   7.0 mV   62.2 mV   5.83 ns   1.09 ns    -7.16 ns    2.75 ns
ss_cold    extraction   -26.8 mV   4.8 mV   62.2 mV   7.89 ns   3.10 ns    -5.22 ns    3.96 ns
ff_hot     schematic    -38.8 mV   6.1 mV   82.3 mV   6.50 ns   -0.47 ns   -12.45 ns   2.62 ns
ff_hot     extraction   -40.3 mV   4.6 mV   83.4 mV   7.83 ns   0.79 ns    -11.25 ns   3.41 ns
ff 1.5 V   schematic    -34.0 mV   7.2 mV   79.1 mV   6.26 ns   -0.09 ns   -11.12 ns   2.86 ns
ff 1.5 V   extraction   -35.7 mV   5.6 mV   80.2 mV   7.87 ns   1.47 ns    -9.63 ns    3.74 ns
=========  ===========  =========  =======  ========  ========  =========  ==========  ========

The extraction leaves the static thresholds within 2.5 mV of the schematic's at every corner and code. It adds 1.2 to 2.1 ns to the opening, about the same at all three codes, and 0.8 to 1.2 ns to the closing. The added opening delay is largest at ss_cold (2.0 ns at code 8) and smallest at ff_hot (1.3 ns), with tt (1.75 ns) and ff_hot at 1.5 V (1.6 ns) between them. The threshold step of a code is proportional to absolute temperature, because the trim works on the log of the current: (thr. 15 - thr. 0)/15 is 5.8 to 5.9 mV at ss_cold, 6.6 to 6.8 mV at tt and 8.1 to 8.2 mV at ff_hot on the two netlists.

11.2 Nodes
----------

``layout/drop_caps.py`` writes a copy of the merged extraction without every capacitor that touches the named nets, on both sides. The ``turnoff`` bench on such copies gives the opening and the closing at code 8 in the next table (``fF`` is side A's capacitance removed).

========================================================  =====  ===============  ==============  ===============
Copy of the extraction                                    fF     tt open, close   ss_cold         ff_hot
========================================================  =====  ===============  ==============  ===============
as extracted                                              0      2.07, 3.82 ns    3.10, 3.96 ns   0.79, 3.41 ns
without ``cmpn``                                          3.7    0.98, 3.50 ns    1.89, 3.62 ns   -0.10, 3.09 ns
without ``cmp``, ``nd``, ``pre`` and the one-pulse nets   43     1.37, 3.37 ns    2.31, 3.31 ns   0.28, 3.14 ns
without ``sense``                                         5.7    1.72, 3.64 ns    2.74, 3.78 ns   0.50, 3.21 ns
without ``pb``                                            14.2   1.80, 3.77 ns    2.85, 3.90 ns   0.51, 3.37 ns
without ``trim``                                          102    2.28, 3.75 ns    3.27, 3.89 ns   1.09, 3.33 ns
without ``nb``, ``vn`` and the DAC's ``nd``               279    2.05, 3.81 ns    3.08, 3.94 ns   0.76, 3.40 ns
without every comparator net                              175    0.09, 2.90 ns    0.98, 2.85 ns   -0.77, 2.69 ns
schematic                                                 \-     0.32, 2.81 ns    1.09, 2.75 ns   -0.47, 2.62 ns
========================================================  =====  ===============  ==============  ===============

The 3.7 fF on ``cmpn`` carries the largest share, 1.1 ns of the opening at tt, 1.2 ns at ss_cold and 0.9 ns at ff_hot, because near the trip ``cmpn`` is slewed only by the small difference between the load current and the mirrored ``xp2`` current (7.6). The gate-path logic follows with 0.5 to 0.8 ns, then ``sense`` and ``pb`` with about 0.3 ns each. Without every comparator net the opening and the closing come within 0.3 ns of the schematic's. The trim node couples 4.9 fF to ``la`` and 9.6 fF to the LSB cell's source, which doubles its ripple (12.3 mV against 5.5 mV peak to peak at tt, code 8) but moves the opening 0.2 to 0.3 ns earlier, not later. The bias references move it by less than 0.03 ns. Every node costs most at ss_cold and least at ff_hot.

11.3 Knees in the sweep
-----------------------

``sweep`` was run with ``rect_core`` on its merged extraction and on the copy without every comparator net, no samples. The knees of sides A and B are given in the next table.

====================================  ===============  ================================  ========  ===========
Netlist of ``rect_core``              tt               ss_cold                           ff_hot    ff 1.5 V
====================================  ===============  ================================  ========  ===========
schematic                             6, 6             8 (4.12)                          5 (4.12)  not run
merged extraction                     11, 12           none (1.09% at code 15)           6, 6      8, 8
extraction without comparator nets    6, 6             8, 8                              4, 4      not run
====================================  ===============  ================================  ========  ===========

The comparator's wiring capacitance alone therefore moves the knees and spreads them over the corners. At 7 mV/ns the added opening delay of 11.1 would cost only one to two and a half codes (1.1 at ff_hot, 1.8 at tt, 2.4 at ss_cold), but in ``sweep`` a code buys less and less time near the knee. The switch closes late on the extraction, so ``la`` overshoots ``vdc`` by 195 to 250 mV at tt (145 to 170 mV on the schematic), and the conduction becomes a spike of 3.6 to 4.1 mA (2.8 to 3.1 mA). With every code step the spike ends sooner after the closing, so the current zero moves earlier with the opening, as the next table shows for side A at tt, averaged over the four measured cycles of each code.

==========  ======  =========  =========  ===========  ===========
Netlist     Code    Closing    Overshoot  Closing to   Opening
                                          zero         after zero
==========  ======  =========  =========  ===========  ===========
schematic   0       1.97 ns    151 mV     7.08 ns      4.32 ns
schematic   4       2.18 ns    145 mV     5.97 ns      1.91 ns
schematic   8       2.49 ns    153 mV     5.97 ns      -1.06 ns
extraction  0       3.02 ns    247 mV     7.20 ns      6.24 ns
extraction  4       2.93 ns    214 mV     6.05 ns      3.62 ns
extraction  8       3.25 ns    195 mV     4.77 ns      1.33 ns
extraction  11      3.59 ns    204 mV     4.38 ns      0.73 ns
extraction  12      3.72 ns    209 mV     4.26 ns      0.61 ns
==========  ======  =========  =========  ===========  ===========

From code 0 to 8 the opening gains about 0.6 ns a code on both netlists, but above code 8 on the extraction it gains only 0.12 to 0.2 ns a code, which is the shrinking step seen in the delays of ``sweep``, and the reverse charge creeps down to its 0.5% knee at code 11. At ss_cold the same run closes 4.18 ns after ``la`` passes ``vdc`` at code 15, with 231 mV of overshoot, the current zero comes 3.94 ns after the closing, and the opening follows it by 1.03 ns, so the reverse charge stays at 1.1 to 1.7% from code 13 on. At ff_hot the comparator is fastest and the LSB widest (8.2 mV), so the knee is reached at code 6 before the opening meets the short spikes. The spike shape and its corner dependence were not isolated further.

The span is thus set by the comparator's wiring capacitance, ``cmpn`` first and the gate-path logic second. It adds delay to both edges, most at ss_cold, and the later closing turns the conduction into a short spike whose current zero moves with the code, so that near the knee each code buys only 0.1 to 0.2 ns. A trim that only moves the threshold cannot close that gap at ss_cold.

The runs were made with the commands below, where ``CONFIG`` is a scratch configuration that includes ``signoff/rectifier.limits.toml`` and gives ``rect_core`` its layout, its LVS schematic and either ``build/merged/rect_core.spice`` or a copy made by ``python3 layout/drop_caps.py build/merged/rect_core.spice COPY NETS``. At most three runs went at a time, one thread each.

::

    signoff sim CONFIG turnoff --corner CORNER --samples 0 -j 1 --out build/work/probe/VARIANT_CORNER
    signoff sim CONFIG turnoff --corner ff_hot --at vdd=1.5 --samples 0 -j 1 --out build/work/probe/base_ff_hot_1v5
    signoff sim CONFIG turnoff --corner CORNER --schematic --samples 0 -j 1 --out build/work/probe/sch_CORNER
    signoff sim CONFIG sweep --corner CORNER --samples 0 -j 1 --out build/work/sw/VARIANT_CORNER
    signoff sim signoff/rectifier.toml sweep --corner tt --samples 0 -j 1 --out build/work/sw/sch_tt

11.4 Stacked DAC reference, tried and not kept
----------------------------------------------

The DAC's reference resistor was made to see ``vdc`` less two gate-source drops instead of one, with a diode ``xndt`` of four 0.5 um units (w=2, l=4) stacked on ``xnd`` and the resistor cut from l=3520 to l=976, so that the DAC current falls against the comparator's load at a slow, cold corner and rises at a fast, hot one, where 11.1 finds the longest and the shortest delay. A scratch DC bench of the two references, scaled to the same current at tt, gives the stacked one 0.73, 1.00, 1.63 and 1.25 times the present current at ss_cold, tt, ff_hot and ff_hot with 1.5 V. ``xndt`` was drawn with the DAC's switches, and the copy passed Magic's extraction and the match. ``sweep`` on its merged extraction gives the knees in the next table.

============  ===============  ================================  ========  ===========
Drawing       tt               ss_cold                           ff_hot    ff 1.5 V
============  ===============  ================================  ========  ===========
present       11, 12           none (1.09% at code 15)           6, 6      8, 8
stacked       11, 12           none (1.06% at code 15)           12, 12    10, 10
============  ===============  ================================  ========  ===========

The fast corner moved up, at 1.8 V past tt, but ss_cold did not move, because its floor (11.3) comes from the spike and not from the threshold. Code 8 also left more reverse charge than code 7 at every corner (9.05 against 5.22% at tt), because the new placement runs the DAC's ``nd`` beside the MSB line (21.1 fF to ``code_a3`` against 2.3 fF before), the fault of 7.8 on the DAC's own reference. At ff_hot the best PCE fell from 76.69 to 74.10%, and in the last window of the sweep ``vdc`` ended at 1.95 V against 1.82 V and the core's bias at 39.4 against 27.3 uW. The span did not narrow, so the change was not kept.

11.5 Load and sense mirror doubled, tried and not kept
------------------------------------------------------

The load ``xpl`` (w=8.4, eight fingers, 10 uA) and the mirror leg ``xnm`` (w=1.68, four fingers) were doubled together, so that the trip stays at 2.5 uA in ``xp2`` while ``cmpn`` is slewed by twice the current near the trip. The new sizes were written into a copy of the merged extraction, with the same change in a copy of the LVS schematic, and ``sweep`` gave the knees in the next table. A drawing with the new sizes passed Magic's extraction and the match, but its ``cmpn`` extracted at 5.8 fF against 3.7 fF and its ``pb`` at 20.4 fF against 14.7 fF, so the copy is the better case of the two. The drawing was not swept.

============  ===============  ================================  ========  ===========
Core          tt               ss_cold                           ff_hot    ff 1.5 V
============  ===============  ================================  ========  ===========
present       11, 12           none (1.09% at code 15)           6, 6      8, 8
doubled       10, 11           none (1.03% at code 15)           5, 5      7, 7
============  ===============  ================================  ========  ===========

Every knee moved down by about one code, ss_cold kept its floor, and the best PCE fell from 79.47 to 78.23% at tt and from 76.69 to 75.47% at ff_hot, with 2.7 uW more core bias at tt (17.5 against 14.8 uW in the last window). The span did not narrow, so the change was not kept.

11.6 Shorter load, tried and not kept
-------------------------------------

The load ``xpl`` was cut from four 1.05 um fingers at l=4 to two at l=2, with the same W/L and current, to take junction and overlap capacitance off ``cmpn`` and gate area off ``pb``. Written into a copy of the merged extraction, it gave knees of 10 and 11 at tt, none at ss_cold (0.82% at code 15), 6 at ff_hot and 7 at ff_hot with 1.5 V, and raised the best PCE by about half a point at every corner. The drawn version passed Magic's extraction and the match, with ``cmpn`` at 3.4 fF and ``pb`` at 10.7 fF against 3.7 and 14.7 fF, and its own merged extraction gave the figures in the next table.

=================  ===============  ================================  ========  ===========
Drawing            tt               ss_cold                           ff_hot    ff 1.5 V
=================  ===============  ================================  ========  ===========
present            11, 12           none (1.09% at code 15)           6, 6      8, 8
shorter load       11, 11           none (0.94% at code 15)           6, 6      8, 8
=================  ===============  ================================  ========  ===========

The best PCE rose from 79.47 to 79.97% at tt, from 79.61 to 80.08% at ss_cold and from 76.69 to 77.17% at ff_hot. The knee of side A did not move at tt (0.53% at code 10), and ss_cold kept its floor, so the span did not narrow. The change was not kept. Because the load's area falls to a quarter, it would also need the schematic's mismatch run before it could be kept, and that run was not made.

11.7 Wiring to be removed by a redraw
-------------------------------------

A copy of the merged extraction with the capacitance of ``cmpn`` and of the gate-path logic nets (``cmp``, ``nd``, ``pre``, the NAND stack and the one-pulse nets) halved on both sides, 255 capacitors, gives the knees in the next table. It is a target for a redraw, not a drawing.

======================================  ===============  ========  ========  ===========
Netlist of ``rect_core``                tt               ss_cold   ff_hot    ff 1.5 V
======================================  ===============  ========  ========  ===========
merged extraction                       11, 12           none      6, 6      8, 8
``cmpn`` and logic wiring halved        9, 8             12, 12    6, 5      6, 7
======================================  ===============  ========  ========  ===========

Side A's knees then span codes 6 to 12, and both sides codes 5 to 12, about the six codes that the extraction must reach. The best PCE at tt rises to 81.42% (79.47% as extracted). Section 7.9 brought ``cmpn`` from 7.2 to 3.7 fF, and a further halving, with the logic strip's ``cmp``, ``nd`` and ``pre`` runs, is what the drawing needs. Neither a trim that follows the corner (11.4) nor the sizings tried (11.5, 11.6) narrowed the span, and no change to the circuits or the drawing was committed.

The attempts were run as in 11.3. The stacked reference and the shorter load were drawn in scratch copies of the project (``make layout``), and the sweeps on their extractions used a copy of the same scratch configuration inside each copy. The doubled and shortened loads were also written into copies of the merged extraction, with the same sizes in a copy of the LVS schematic named by the configuration. Neither ``signoff run signoff/core.toml`` nor the schematic sweep with samples was run on any of them.


11.8 Comparator wiring redrawn
------------------------------

Commit 6f10273 takes wiring off ``cmpn`` and off the logic strip without moving a device, so the core keeps its outline of 637.6 um x 115.1 um and every table of section 13 keeps its form. The changes are listed below.

- The two single-gate devices on ``cmpn`` (``xpi2`` and ``xni2``) are contacted under their diffusion, on the ``cmpn`` rail, so that neither has a gate bar or a met1 column up to one.
- The drains on the ``cmpn`` and ``sense`` rails reach their rail in li with one contact there, instead of a met1 column between the gates.
- In the logic strip every drain that is not a supply runs in li along its diffusion to a single contact at the channel end.
- The channel tracks are reordered. ``cmp`` has the top track, and the track below it holds only stack nodes within the span of ``cmp`` and then ``nd``. ``pre`` shares the top track and lies three tracks from ``gate_a``.
- In the low inner band ``gate_a`` moved from the lane beside ``pre`` to the fourth lane.

The next table gives side A's comparator nets in ``build/merged/rect_core.spice`` (extracted layout), each summed over the capacitors that touch it, before and after. The gate-path row is the sum of ``cmp``, ``nd``, ``pre``, the NAND stack and the one-pulse nets.

========================  ============  ============  ========
Net                       5ae3ad2 (fF)  6f10273 (fF)  Change
========================  ============  ============  ========
``cmpn``                  3.688         2.674         -27.5%
``sense``                 5.542         4.958         -10.5%
``cmp``                   8.861         7.691         -13.2%
``nd``                    5.254         4.976         -5.3%
``pre``                   5.882         5.362         -8.8%
``pb``                    14.681        14.501        -1.2%
``ng_1``, ``ng_2``        2.246, 2.055  2.005, 1.885  -9.6%
``fired``, ``fired_n``    3.259, 4.939  2.980, 4.591  -7.6%
``setd``, ``done``        4.611, 3.510  4.038, 3.437  -8.0%
``done_n``                4.931         4.494         -8.9%
stack nodes (``_m``)      4.663         3.105         -33.4%
gate-path sum             50.211        44.564        -11.2%
========================  ============  ============  ========

``cmpn`` thus fell by about a quarter and the gate-path nets by about a ninth, against the halving of 11.7. The gate contacts alone took ``cmpn`` to 2.962 fF and the li drains took it to 2.674 fF. What remains on ``cmpn`` is mostly its 12.4 um met1 rail, which runs from the drain of ``xnm`` past both first-stage gates to the drain of the load, 4.4 um inside the load's folded diffusion. ``valid`` rose from 3.731 to 4.054 fF, because its track now lies between those of ``acl`` and ``fired_n``, but it is static while the bias runs. ``sweep`` on the merged extraction, no samples, gives the knees in the next table. The two middle rows are scratch states of the script that were not committed, the first with the gate contacts only and the second with the li drains added.

=======================================  ===============  ================================  ========  ===========
Drawing                                  tt               ss_cold                           ff_hot    ff 1.5 V
=======================================  ===============  ================================  ========  ===========
present drawing (11.3)                   11, 12           none (1.09% at code 15)           6, 6      8, 8
gate contacts under the diffusion        10, 10           none (0.68% at code 15)           6, 6      not run
li drains added                          10, 10           15, none (0.55% at code 15)       6, 6      7, 7
6f10273                                  10, 10           15, 15                            6, 6      7, 7
``cmpn`` and logic wiring halved (11.7)  9, 8             12, 12                            6, 5      6, 7
=======================================  ===============  ================================  ========  ===========

On commit 6f10273 side A's knees span codes 6 to 15 over the four corners, where the present drawing had none at ss_cold. At ss_cold the reverse charge at code 15 is 0.41% on side A and 0.46% on side B, so the knee sits on the last code of the trim. The best PCE of side A in the same sweeps is 80.09% at tt, 80.16% at ss_cold and 77.08% at ff_hot, against 79.47, 79.61 and 76.69% before (11.6). Three changes were tried on the extraction's capacitances and not kept. A channel pitch of 0.80 um instead of 0.48 um raised ``cmp``, ``nd`` and ``pre`` to 9.088, 5.758 and 6.467 fF, because every column to a track got longer. An inner lane spacing of 1.0 um or 0.3 um instead of 0.5 um moved ``cmp`` and ``pre`` by less than 0.3 fF. ``pre`` on the track of ``acl`` cut its coupling to ``gate_a`` only from 1.95 to 1.69 fF, because most of it lies in the final inverter's own pMOS, and raised ``nd``.

``signoff run signoff/core.toml`` on commit 6f10273 ended SIGNOFF PASS. DRC in KLayout and in Magic, LVS and the extraction passed, and the planted fault ``tests/faults/layout_drain_via.patch`` still applied and was caught by LVS. The ``core`` bench on the merged extraction gave the PCE in the next table, with one closing a cycle on both sides at every corner, against 79.47, 79.03 and 77.70% on commit af36d4a (13.2).

========  ========  ========
Corner    PCE (%)   Vdc (V)
========  ========  ========
tt        80.06     1.522
ss_cold   79.81     1.523
ff_hot    78.13     1.515
========  ========  ========

The extraction holds capacitance only, so the li that now carries the drains is not simulated. The longest such run, along a 1.5 um finger of the final nMOS ``xno``, adds at most about 100 Ohm (12.8 Ohm per square), about 10 ps on the 0.1 pF switch gate, and the logic and the rails carry microamperes.

A further step toward the halving must shorten the ``cmpn`` rail, which needs the load's drain at the near end of its diffusion or the first stage beside it, and must shorten the strip's channel crossings, which every gate of the logic makes once. Both move groups, so the jumper table of section 13 would need new positions.

The runs used the commands below, under Python 3.11.7 with ``requirements.txt`` installed. ``CONFIG`` is the scratch configuration of 11.3, naming the merged extraction of the drawing under test, and the capacitances were summed from the same file.

::

    PATH=$PWD/build/venv/bin:$PATH make layout
    signoff sim CONFIG sweep --corner CORNER --samples 0 -j 1 --out build/work/rd_STATE_sweep_CORNER
    signoff sim CONFIG sweep --corner ff_hot --at vdd=1.5 --samples 0 -j 1 --out build/work/rd_STATE_sweep_ff_hot_1v5
    signoff run signoff/core.toml -j 2 --out build/signoff/rd_core


11.9 Knees under mismatch on the extraction
-------------------------------------------

``sweep`` on the merged extraction of the redrawn core (11.8), with 8 fixed-seed samples at tt, ss_cold and ff_hot and at ff_hot with 1.5 V, gives the knees of sides A and B in the next table. "none" marks a side whose reverse charge stays above the knee's 0.5% at code 15, with its reverse charge there. Mismatch samples of the extraction draw their deviations for the extraction's own devices, so sample N here is not sample N of the schematic's sweep.

========  =======  ========  ================  ================  ================  ================  ========  ==========================  ================
Corner    nominal  sample 1  sample 2          sample 3          sample 4          sample 5          sample 6  sample 7                    sample 8
========  =======  ========  ================  ================  ================  ================  ========  ==========================  ================
tt        10, 10   10, 9     9, 12             11, 8             14, 8             10, 9             10, 9     9, 11                       8, 12
ss_cold   15, 15   15, 14    13, none (1.31%)  none (0.72%), 12  none (2.11%), 13  14, none (0.55%)  15, 15    none (0.55%), none (0.74%)  12, none (0.83%)
ff_hot    6, 6     6, 6      6, 7              6, 4              9, 7              6, 6              6, 6      5, 6                        5, 8
ff 1.5 V  7, 7     7, 7      7, 9              8, 6              11, 7             7, 7              7, 7      6, 8                        6, 9
========  =======  ========  ================  ================  ================  ================  ========  ==========================  ================

At tt and at ff_hot with both supplies every knee lies inside codes 2 to 14, from 8 to 14 at tt, 4 to 9 at ff_hot and 6 to 11 at ff_hot with 1.5 V. At ss_cold the nominal knee is already on code 15, and in 5 of the 8 samples one side keeps 0.55 to 2.11% of reverse charge at code 15, so the aim of every knee inside codes 2 to 14 is missed there. Mismatch moves a single side by up to 4 codes from the nominal knee (tt sample 4, side A, and ff_hot with 1.5 V, same sample).

The knees span codes 4 to 14 at tt and ff_hot and past code 15 at ss_cold, so no shift of the whole trim can place them inside codes 2 to 14 together. A shift of about two codes down would bring the nominal ss_cold knee to about code 13, though a side with no knee by code 15 may lie further up, and side B of ff_hot sample 3 would reach code 2. It would also move the schematic's knees the same way, and the schematic's sweep in the CI run of commit f62658b already has knees at code 2 (tt and ff_hot, sample 4, side A) with ``knee_margin`` at 2 codes. While the whole circuit runs on the schematic core, its rows bind the trim there, so the centring waits until the whole circuit moves onto the extraction. The span itself stands at 9 codes (6 to 15 over the nominal knees) after the four changes of 11.4 to 11.6 and 11.8, of which only the redraw of 11.8 was kept. A further redraw must shorten the ``cmpn`` rail and the logic strip's channel crossings (11.8), which the halving of 11.7 puts at a span of 7 codes.

The runs were made on commit f62658b, whose drawing is that of commit 6f10273, with ``build/merged/rect_core.spice`` made by ``make layout`` (``cmpn`` of side A at 2.674 fF, as in 11.8). ``build/work/ext.toml`` is a scratch configuration that includes ``signoff/rectifier.toml`` and adds a ``[[cell]]`` ``rect_core`` with the layout, LVS schematic and extraction that ``signoff/core.toml`` names.

::

    PATH=$PWD/build/venv/bin:$PATH make layout
    signoff sim build/work/ext.toml sweep --corner tt,ss_cold,ff_hot --samples 8 -j 6 --out build/work/ms8_sweep
    signoff sim build/work/ext.toml sweep --corner ff_hot --at vdd=1.5 --samples 8 -j 6 --out build/work/ms8_sweep_ff1v5


11.10 Comparator rail shortened
-------------------------------

Commit 09441d3 redraws the comparator's first stage and logic strip on both sides without changing a device, so that ``cmpn`` and the gate-path nets carry less wiring. The changes are listed below.

- ``xni2`` and ``xpi2``, whose gates are contacted on the ``cmpn`` rail (11.8), no longer keep the room of a gate-bar run-out beside them, and the load ``xpl`` has its gate contact and ``pb`` riser at its far end. The ``cmpn`` rail is 11.0 um long instead of 12.4 um.
- A net that lives only in one strip shared by two series devices of the logic strip is left uncontacted. The five stack nodes of the one-pulse gates therefore take no column, landing or track.
- The NAND3 on ``nd`` is drawn as one series stack (``xng3``, ``xng2``, ``xng1``) under its three parallel pMOS devices, so that ``ng_1`` and ``ng_2`` are uncontacted too and the strip is 4.0 um shorter.
- The channel holds five tracks instead of six, at a pitch of 0.40 um instead of 0.48 um, and is 0.80 um lower, so every gate column that crosses it is shorter. ``cmp`` keeps the top track with the static ``valid`` under it, and ``pre`` lies three tracks from ``gate_a``.

The core measures 628.7 um x 114.3 um (71,847 um2) against 637.6 um x 115.1 um (73,378 um2). The slice, track and jumper tables of section 13 were edited for the shorter strip, and the drawing's checks of them pass.

The next table gives side A's comparator nets in ``build/merged/rect_core.spice`` (extracted layout), each summed over the capacitors that touch it. The gate-path row is the sum of ``cmp``, ``nd``, ``pre``, the NAND stack and the one-pulse nets, as in 11.8.

========================  ============  ============  ========
Net                       2f08121 (fF)  09441d3 (fF)  Change
========================  ============  ============  ========
``cmpn``                  2.674         2.498         -6.6%
``sense``                 4.958         4.965         +0.1%
``cmp``                   7.691         7.929         +3.1%
``nd``                    4.976         4.754         -4.5%
``pre``                   5.362         5.017         -6.4%
``pb``                    14.501        12.642        -12.8%
``ng_1``, ``ng_2``        2.005, 1.885  0.075, 0.077  -96.1%
``fired``, ``fired_n``    2.980, 4.591  2.717, 4.353  -6.6%
``setd``, ``done``        4.038, 3.437  3.497, 3.015  -12.9%
``done_n``                4.494         4.605         +2.5%
stack nodes (``_m``)      3.105         0.325         -89.5%
gate-path sum             44.564        36.365        -18.4%
========================  ============  ============  ========

The gate-path sum fell by 18% and ``cmpn`` by 7%, against the halving of 11.7. Side B follows with ``cmpn`` at 2.574 fF (2.662 fF before) and a gate-path sum of 36.594 fF (44.746 fF). ``cmp`` rose because the stack must end on ``nd`` with ``xng1``, so the ``cmp`` gate is the last column of the NAND3. The mirrored stack would shorten ``cmp`` but lengthen ``nd``, whose rise at the opening comes through a single 0.42 um pMOS.

A load drawn as one gate over four rows, two of them beyond the rail, was tried first (commit 7e2fa2b). Its drain stood at the near end of the diffusion, which cut the ``cmpn`` wiring to 2.114 fF (a 6.7 um rail) and ``pb`` to 11.419 fF with the rest of the drawing above. Each row then has a drain strip of its own, though, so the load's drain junction on ``cmpn`` doubles (1.218 um2 and 10.72 um against 0.609 um2 and 5.36 um in the merged netlist). At ss_cold that drawing left 0.50% of reverse charge at code 15 on side A and 0.66% on side B, so it was not kept. A near-end drain therefore pays only where the rail it saves outweighs an unshared drain strip.

``sweep`` on the merged extraction, no samples, gives the knees in the next table.

=======================================  ===============  ================================  ========  ===========
Drawing                                  tt               ss_cold                           ff_hot    ff 1.5 V
=======================================  ===============  ================================  ========  ===========
6f10273 (11.8)                           10, 10           15, 15                            6, 6      7, 7
load over four rows (7e2fa2b)            10, 10           none (0.50% at code 15)           not run   not run
09441d3                                  9, 10            14, 15                            6, 6      7, 7
``cmpn`` and logic wiring halved (11.7)  9, 8             12, 12                            6, 5      6, 7
=======================================  ===============  ================================  ========  ===========

Side A's knees now span codes 6 to 14 over the four settings, 8 codes against 9 before. At ss_cold the reverse charge at code 15 is 0.24% on side A and 0.38% on side B, against 0.41% and 0.46% on commit 2f08121. The drawing of commit 2f08121 was swept again at ss_cold and at ff_hot with 1.5 V for this comparison, and it gave the knees of 11.8. The best PCE of side A in the same sweeps is given in the next table, the figure at ff_hot with 1.5 V for commit 2f08121 from that second run.

========  ============  ============
Corner    2f08121 (%)   09441d3 (%)
========  ============  ============
tt        80.09         80.33
ss_cold   80.16         80.39
ff_hot    77.08         77.18
ff 1.5 V  78.06         78.22
========  ============  ============

``signoff run signoff/core.toml`` on commit 09441d3 ended SIGNOFF PASS. DRC in KLayout and in Magic, LVS and the extraction passed, and the planted fault ``tests/faults/layout_drain_via.patch`` still applied and was caught by LVS. The fault's build runs the drawing script, so the virtual environment must be on the path of the sign-off too. The ``core`` bench on the merged extraction gave the PCE in the next table, with one closing a cycle on both sides at every corner, against 80.06, 79.81 and 78.13% on commit 6f10273 (11.8).

========  ========  ========
Corner    PCE (%)   Vdc (V)
========  ========  ========
tt        80.30     1.522
ss_cold   80.10     1.524
ff_hot    78.30     1.516
========  ========  ========

The runs used the commands below, under Python 3.11.7 with ``requirements.txt`` installed. ``build/work/ext.toml`` is the scratch configuration of 11.9, and the capacitances were summed from the same merged extraction.

::

    PATH=$PWD/build/venv/bin:$PATH make layout
    signoff sim build/work/ext.toml sweep --corner CORNER --samples 0 -j 1 --out build/work/sw_CORNER
    signoff sim build/work/ext.toml sweep --corner ff_hot --at vdd=1.5 --samples 0 -j 1 --out build/work/sw_ff_hot_1v5
    PATH=$PWD/build/venv/bin:$PATH signoff run signoff/core.toml -j 2 --out build/signoff/core_redraw


11.11 Knees under mismatch on the shortened rail
------------------------------------------------

The 8-sample sweeps of 11.9 were repeated on the drawing of 11.10. The next table gives the knees of sides A and B, marked as in 11.9. The extraction's devices are numbered in another order on this drawing, so sample N draws other deviations than sample N of 11.9.

========  =======  ========  ========  ========  ================  ================  ========  ========  ================
Corner    nominal  sample 1  sample 2  sample 3  sample 4          sample 5          sample 6  sample 7  sample 8
========  =======  ========  ========  ========  ================  ================  ========  ========  ================
tt        9, 10    7, 7      6, 10     7, 9      7, 12             6, 11             9, 10     10, 10    8, 12
ss_cold   14, 15   11, 12    11, 15    13, 14    11, none (1.44%)  10, none (1.09%)  13, 14    15, 15    12, none (1.12%)
ff_hot    6, 6     3, 3      4, 6      3, 5      5, 7              4, 6              6, 6      6, 6      6, 7
ff 1.5 V  7, 7     4, 5      4, 7      4, 6      6, 9              4, 7              7, 7      8, 7      7, 9
========  =======  ========  ========  ========  ================  ================  ========  ========  ================

Every knee lies inside codes 2 to 14 at tt (6 to 12), at ff_hot (3 to 7) and at ff_hot with 1.5 V (4 to 9). At ss_cold the nominal knees are 14 and 15, three samples keep 1.09 to 1.44% of reverse charge at code 15 on one side, and two more have a side on code 15, so 5 of the 8 samples still miss codes 2 to 14 there. Over the nominal knees of both sides the span is 9 codes (6 to 15), and 8 codes on side A (6 to 14), against 9 on both sides before 11.10. The best PCE of side A in the nominal runs is 80.33, 80.39, 77.18 and 78.22% at tt, ss_cold, ff_hot and ff_hot with 1.5 V.

The centring that 11.9 describes is still bound by the schematic's knees at code 2 while the whole circuit runs on the schematic core. Of the five changes of 11.4 to 11.6, 11.8 and 11.10 that aimed at the span, the two redraws were kept, and together they brought side A's nominal knees from codes 6 to none (11.3) to 6 to 14. The rest of the span comes from the comparator's remaining wiring, ``cmpn`` at 2.50 fF against the 1.84 fF that 11.7 halved it to, and from the gate-path logic at 36.4 fF against 25 fF there (11.10). Note 7.11 puts ``cmpn`` at about 0.12 point of PCE a femtofarad and the gate-path nets at 0.05 to 0.06, so the same nets bind the PCE that the drawing loses.

The runs were made on commit 875f48a, whose drawing is that of commit 09441d3, with the scratch configuration and commands of 11.9 and ``--out build/work/ms8_sweep_b`` and ``--out build/work/ms8_sweep_b_ff1v5``, the second with ``-j 1``.

11.12 First stage at the load's drain
-------------------------------------

Commit 6e4b761 takes the load ``xpl`` of each comparator out of the upper row and draws it upside down in a tier of its own beyond that row's rail, so that its shared middle drain lies just under the first stage. No device, circuit or table of section 13 changes. The changes are listed below.

- The load stands in its own ring under the crossing between the first stage's two wells. A met1 stub drops 2.0 um from the ``cmpn`` rail in that crossing to a 0.4 um rail in the tier, which takes the load's drain.
- ``xpi2`` keeps its place in a well that it now shares with ``xpb`` only, and the logic strip still starts under that well. ``xpb`` and ``xnb2`` move up to ``xpi2`` by the width of the load.
- The tier's well and tap implant are merged with those of the well above it, and its well keeps the kit's 0.13 um from the mirror's taps.
- The tier is set off the crossing only as far as its risers must go to clear those of the row, which pass over it to the outer band.

The ``cmpn`` wiring is now a 5.6 um rail from the drain of ``xnm`` past the gates of ``xni2`` and ``xpi2``, the stub and the tier's rail, about 8.0 um of met1 against the 11.0 um rail of 11.10. The load keeps one shared drain strip, so its junction on ``cmpn`` is unchanged (0.609 um2 and 5.36 um in the merged netlist). The core measures 628.7 um x 119.0 um (74,795 um2) against 628.7 um x 114.3 um (71,847 um2), because the upper outer band moves beyond the tier. Every other device keeps its x position, and the upper row stands 0.4 um nearer the inner band, because the load was its tallest group.

The next table gives side A's comparator nets in ``build/merged/rect_core.spice`` (extracted layout), each summed over the capacitors that touch it. The gate-path row is the sum of ``cmp``, ``nd``, ``pre``, the NAND stack and the one-pulse nets, as in 11.8.

========================  ============  ============  ========
Net                       239a552 (fF)  6e4b761 (fF)  Change
========================  ============  ============  ========
``cmpn``                  2.498         2.195         -12.1%
``sense``                 4.965         4.909         -1.1%
``cmp``                   7.929         7.820         -1.4%
``nd``                    4.754         4.754         0.0%
``pre``                   5.017         5.017         0.0%
``pb``                    12.642        13.746        +8.7%
``vn``                    29.989        32.421        +8.1%
``ng_1``, ``ng_2``        0.075, 0.077  0.075, 0.077  0.0%
``fired``, ``fired_n``    2.717, 4.353  2.717, 4.353  0.0%
``setd``, ``done``        3.497, 3.015  3.497, 3.015  0.0%
``done_n``                4.605         4.605         0.0%
stack nodes (``_m``)      0.325         0.325         0.0%
gate-path sum             36.365        36.256        -0.3%
========================  ============  ============  ========

``cmpn`` fell by 12%, against the 26% cut to 1.84 fF that 11.7 assumes, and the gate-path sum by 0.3%. Side B follows with ``cmpn`` at 2.177 fF (2.574 fF before) and a gate-path sum of 36.481 fF (36.594 fF). Of the 2.195 fF on side A, 0.87 fF lies to ``vbias``, 0.73 fF to ``vss``, 0.38 fF to ``pb`` and 0.15 fF to ``sense``, against 0.79, 1.00, 0.47 and 0.15 fF before. The coupling to ``pb`` is mostly the drain strip between the load's two gates. The rail cannot become much shorter in this arrangement, because the gates of ``xni2`` and ``xpi2`` stand 3.1 um apart across the two wells and the drain of ``xnm`` stands 2.5 um from the gate of ``xni2``. ``pb`` rose by 1.1 fF on side A and by 2.1 fF on side B, and ``vn`` by 2.4 fF, because the outer band lies 5.1 um further from the row and the risers of ``xpb``, ``xnb2`` and the valid detector are longer by as much. ``vn`` is static while the bias runs.

A first version kept the tier 0.6 um (the rail gap) from the mirror's taps and gave ``cmpn`` 2.243 fF. At the kit's 0.13 um the tap implants of the tier and of the well above it must be merged, because their edges would stand 0.06 um apart against the 0.38 um nsdm spacing, which KLayout's deck reported on the unmerged drawing. ``sweep`` on the merged extraction, no samples, gives the knees in the next table.

=======================================  ===============  ================================  ========  ===========
Drawing                                  tt               ss_cold                           ff_hot    ff 1.5 V
=======================================  ===============  ================================  ========  ===========
09441d3 (11.10)                          9, 10            14, 15                            6, 6      7, 7
tier 0.6 um from the taps                9, 9             14, 14                            6, 6      7, 7
6e4b761                                  9, 9             14, 14                            5, 6      7, 7
``cmpn`` and logic wiring halved (11.7)  9, 8             12, 12                            6, 5      6, 7
=======================================  ===============  ================================  ========  ===========

Every knee moved by one code at most. At ss_cold the reverse charge at code 15 is 0.15% on side A and 0.27% on side B, against 0.24% and 0.38% on commit 239a552, and at code 13 side A returns 0.51% against 0.65%, just short of the knee. At ff_hot side A returns 0.499% at code 5 (0.56% in the first version), so its knee moved down by one code on a margin of 0.001 point. Side A's knees thus span codes 5 to 14, 9 codes against 8 in 11.10, and the nominal knees of both sides span 9 codes as before. The reverse charge fell at every code near the knees, but the span did not narrow. The drawing of commit 239a552, which is that of commit 09441d3, was swept again at ss_cold for this comparison and gave the knees of 11.10. The best PCE of side A in the same sweeps is given in the next table.

========  ============  ============
Corner    09441d3 (%)   6e4b761 (%)
========  ============  ============
tt        80.33         80.40
ss_cold   80.39         80.49
ff_hot    77.18         77.30
ff 1.5 V  78.22         78.31
========  ============  ============

``signoff run signoff/core.toml`` on commit 6e4b761 ended SIGNOFF PASS. DRC in KLayout and in Magic, LVS and the extraction passed, and the planted fault ``tests/faults/layout_drain_via.patch`` still applied and was caught by LVS. The ``core`` bench on the merged extraction gave the PCE in the next table, with one closing a cycle on both sides at every corner, against 80.30, 80.10 and 78.30% on commit 09441d3 (11.10).

========  ========  ========
Corner    PCE (%)   Vdc (V)
========  ========  ========
tt        80.35     1.523
ss_cold   80.22     1.524
ff_hot    78.41     1.516
========  ========  ========

The tier is kept for its 0.05 to 0.12 point of PCE at every corner and the lower reverse charge, at 4.1% more area. The span is still set by the gate-path nets, at 36.3 fF against the 25 fF of 11.7, and by the part of ``cmpn`` that the first stage's two wells hold apart.

The runs used the commands below, under Python 3.11.7 with ``requirements.txt`` installed. ``build/work/ext.toml`` is the scratch configuration of 11.9, and the capacitances were summed from the same merged extraction.

::

    PATH=$PWD/build/venv/bin:$PATH make layout
    signoff sim build/work/ext.toml sweep --corner CORNER --samples 0 -j 1 --out build/work/sw_CORNER
    signoff sim build/work/ext.toml sweep --corner ff_hot --at vdd=1.5 --samples 0 -j 1 --out build/work/sw_ff_hot_1v5
    PATH=$PWD/build/venv/bin:$PATH signoff run signoff/core.toml -j 2 --out build/signoff/core_stack



12 Sizing tables
================

``bench/sizing.py`` writes the tables that the circuits are sized from, and ``make sizing`` runs it at tt, ss_cold and ff_hot (``signoff sim signoff/rectifier.toml sizing --corner tt,ss_cold,ff_hot -j 3 --out build/sizing``) and copies the tables into ``doc/sizing``, each under a line that names its generator, corner and commit. For every device type and length in ``circuit/`` (nfet_01v8 at 0.15, 0.5, 1, 2 and 4 um, nfet_01v8_lvt at 0.15 um, pfet_01v8 at 0.15, 0.5, 1 and 20 um, pfet_01v8_lvt at 1, 2, 4 and 8 um) a 1 um wide device at half the corner supply across it is swept in VGS, and the table gives ID, gm/ID, ID/W, gm/gds and fT (gm over 2 pi Cgg, the model's own capacitance). The delay table gives the kit's inv_1, driven by an inv_1, against a fanout of 1, 2, 4 and 8 inv_1 loads, as the mean of its rising and falling delays.

The tables of commit 1e3e6bb give, at tt, 16.4 for the clamp's input pair (pfet_01v8_lvt, l = 1 um, 0.47 uA in 8 um), 19.1 for its mirror (nfet_01v8, l = 2 um), 23.5 for the shunt at 2 uA and 21.5 for the reset's level device at 0.2 uA, against the 17, 20, 25 and 22 that their sizing comments were written for. The inverter's delay at a fanout of 4 is 107.9 ps at tt. The tables are simulated figures of the kit's models, with no wire load.


13 Placement as tables
======================

The logic strip of each comparator, the channel tracks between its rows, the met3 lanes of the four bands and the met4 jumpers between the bands are drawn from tables in ``layout/rect_core.py`` (``STRIP_SLICES``, ``STRIP_TRACKS``, ``BAND_LANES`` and ``JUMPERS``). Before commit af36d4a the pMOS and nMOS of each strip were paired by a best-match search and the slice order was found by simulated annealing with a fixed seed and step count, the channel tracks and band lanes by a left-edge assignment, and each jumper by a scan outward from the overlap of its net's spans. The pairing search, the annealer, both track assigners, the scan and ``import random`` were removed, and the tables held what the script of commit 5ea26e5 chose under Python 3.11.7 with numpy 2.4.6. The redraws of 11.8 and 11.10 changed the slice, track and jumper tables since then, and side B's slice and track tables are now made from side A's with side B's names (commit 40ec7f7, which leaves every table equal to its earlier value). The drawing checks every table against the netlist and its own geometry (each logic finger used exactly once, each strip on its own device's nets, no two nets closer than the track or lane spacing on one track or lane, each jumper clear of the risers and of the groups that hold a rail) and stops with a message where a table no longer fits. A netlist change that moves a strip net can therefore need a new table.

13.1 Comparison with the searched drawing
-----------------------------------------

Each drawing was read back with gdstk, and its polygons (layer, datatype and points rounded to 0.1 nm) and labels were sorted and compared with those of commit 5ea26e5 drawn under Python 3.11.7 and numpy 2.4.6, which is the reference. The script of commit 5ea26e5 already drew a different core under Python 3.13.5 with the same pinned numpy 2.4.6, because the annealer chose another slice order and the channel tracks followed it. The results are given in the next table.

=========  ===============================  ========  ======  ===========================
Commit     Interpreter                      Polygons  Labels  Equal to the reference
=========  ===============================  ========  ======  ===========================
5ea26e5    Python 3.11.7, numpy 2.4.6       35,655    16      reference
5ea26e5    Python 3.13.5, numpy 2.4.6       35,655    16      no, 856 polygons differ
af36d4a    Python 3.11.7, numpy 2.4.6       35,655    16      yes
af36d4a    Python 3.13.5, numpy 2.4.6       35,655    16      yes
=========  ===============================  ========  ======  ===========================

Every net of the merged extraction (88 nets) has the same capacitance, summed over the capacitors that touch it, on both commits under Python 3.11.7. The next table gives the comparator nets of side A, from ``build/merged/rect_core.spice`` (extracted layout).

============  ==============  ==============
Net           5ea26e5 (fF)    af36d4a (fF)
============  ==============  ==============
``cmpn``      3.688           3.688
``sense``     5.542           5.542
``cmp``       8.861           8.861
``nd``        5.254           5.254
``pre``       5.882           5.882
``pb``        14.681          14.681
``nb``        87.585          87.585
``vn``        30.245          30.245
``trim``      101.860         101.860
``gate_a``    15.768          15.768
``acl``       6.321           6.321
``valid``     3.731           3.731
``fired``     3.259           3.259
``fired_n``   4.939           4.939
``setd``      4.611           4.611
``done``      3.510           3.510
``done_n``    4.931           4.931
``ng_1``      2.246           2.246
``ng_2``      2.055           2.055
============  ==============  ==============

The drawings and extractions were made with the commands below, in a virtual environment of each interpreter with ``requirements.txt`` installed. The Python 3.13.5 drawings were made by a copy of the script (``COPY``) whose output paths point into ``build/``, so that the committed ``layout/rect_core.png`` was not rewritten, and they were compared by their polygons and labels only.

::

    python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt
    /usr/bin/python3.13 -m venv build/venv313 && build/venv313/bin/pip install -r requirements.txt
    PATH=$PWD/build/venv/bin:$PATH make layout
    build/venv313/bin/python COPY

13.2 Sign-off
-------------

``signoff run signoff/core.toml -j 2 --out build/signoff/tables_core`` on commit af36d4a, under Python 3.11.7, ended SIGNOFF PASS. DRC, LVS and the extraction passed, and the planted fault ``tests/faults/layout_drain_via.patch`` still applied and was caught by LVS. The ``core`` bench on the merged extraction gave the PCE in the next table, with one closing a cycle on both sides at every corner.

========  ========  ========
Corner    PCE (%)   Vdc (V)
========  ========  ========
tt        79.47     1.521
ss_cold   79.03     1.522
ff_hot    77.70     1.515
========  ========  ========

14 Runs of record
=================

14.1 Fresh-clone CI runs of commits cd57091, f62658b, 601bce8, 3280cb4 and 85eec6c
----------------------------------------------------------------------------------

Each run cloned the repository into an empty folder and ran ``HOME=$(mktemp -d) CI=true bash .ci/run`` on 8 cores with nothing else running on the machine.

The run of commit cd57091 took 20.2 minutes and failed. The drawn core ended SIGNOFF PASS, and the whole circuit ended SIGNOFF FAIL: the ``flow`` bench stopped (10.9), so its three rows gave no value, and two planted faults were not caught, the logic fault because its bench stopped in the fault's copy (10.10) and the DAC fault because the ``model`` bench stopped at ff_hot under it (9.7). The other 21 rows were met, and ``closing_peak`` was unmet as listed.

The run of commit f62658b, which holds the three fixes, took 20.4 minutes and passed. The drawn core ended SIGNOFF PASS with its PCE of 80.06, 79.81 and 78.13% on the merged extraction at tt, ss_cold and ff_hot, and the whole circuit ended SIGNOFF OPEN: 24 of its 25 rows met, ``closing_peak`` unmet at 2.039 V at ff_hot as listed, and 3 of 4 planted faults caught, with ``dac_offset_width`` not caught as listed. The README's tables, the datasheet's tables and plots and the statuses of the design review were first written from this run (``make results`` and ``doc/plots.py`` on a copy of its ``build/signoff/rectifier`` and ``build/signoff/core``). The whole circuit's figures equal those of the CI run of commit 3edcc93 at the digits that the README gives, because no whole-circuit netlist changed between the two commits.

In the whole circuit's run (times of its run folders from the start of the ``spec`` check), ``top`` at the three corners ran from 0 to 11.0, 11.3 and 13.0 minutes, ``search`` from 4.5 to 14.9 minutes, the sweep and the block benches ended by 8.1 minutes and ``model`` by 10.6 minutes. The ``spec`` check took 15.0 minutes and the ``faults`` check 5.2 minutes after it, so ``search`` and then the four planted faults make the critical path.

The run of commit 601bce8, which adds the redraw of 11.10, took 18.2 minutes and passed with the same verdicts. The drawn core's PCE on the merged extraction was 80.30, 80.10 and 78.30% at tt, ss_cold and ff_hot and its area 71,847 um2. Every whole-circuit figure of the README's and the datasheet's tables equalled that of the run of f62658b, because no whole-circuit netlist changed, and ``doc/plots.py`` wrote the same three plots from it byte for byte. The README's tables, the datasheet's tables and captions and the review's statuses named this run until the next. In it ``top`` ended at 9.2 to 10.6 minutes, ``search`` ran from 4.8 to 13.2 minutes and ``model`` ended by 10.9 minutes, the ``spec`` check took 13.2 minutes and the ``faults`` check 4.7 minutes after it.

The run of commit 3280cb4, which adds the load tier of 11.12, took 14.6 minutes and passed with the same verdicts. The drawn core's PCE on the merged extraction was 80.35, 80.22 and 78.41% at tt, ss_cold and ff_hot and its area 74,795 um2, and the whole circuit's figures in the README's and the datasheet's tables and its three plots were again unchanged. The README's tables, the datasheet's tables and captions and the review's statuses named this run until the next. In it ``top`` ended at 7.0 to 8.3 minutes and ``search`` ran from 4.0 to 10.4 minutes of the ``spec`` check, which took 10.4 minutes, and the ``faults`` check took 3.9 minutes after it, so ``search`` and the planted faults remain the critical path. The machine ran nothing else during any of the four runs, and what moved the time from 20.4 to 14.6 minutes between runs of unchanged benches was not looked into.

A run of commit 352df99 in a clone under ``/tmp/tmp.ezpquCMDKP``, without ``CI=true``, was stopped after 30 minutes with ``top`` at tt still in its follow run (6.14). The run of commit 85eec6c, which holds the fix, ran in a clone under ``/tmp/tmp.CXtroRQmGQ`` with ``HOME=$(mktemp -d) bash .ci/run`` and no ``CI`` variable. It took 21.3 minutes and passed with the same verdicts and the same figures in the README's and the datasheet's tables, and ``doc/plots.py`` wrote the same three plots. The ``spec`` check took 15.8 minutes and the ``faults`` check 5.2 minutes. The README's tables, the datasheet's tables and captions and the review's statuses now name this run.

14.2 Fresh-clone CI run of commit 9bc8350
-----------------------------------------

The run cloned the repository under ``/tmp/tmp.FWxOgcLJoU`` and ran ``HOME=$(mktemp -d) CI=true bash .ci/run`` on 8 cores, with nothing else running on the machine. It took 62.4 minutes and passed. The drawn core ended SIGNOFF OPEN: DRC, LVS, the extraction and the layout fault passed, ``pce`` was met with 80.35, 80.22 and 78.41% at tt, ss_cold and ff_hot, and ``dac_step`` was unmet with mean steps of 6.26, 5.45 and 7.76 mV (4.14), as listed. The whole circuit ended SIGNOFF OPEN with 24 of its 25 rows met, ``closing_peak`` unmet at 2.039 V at ff_hot, and 3 of 4 planted faults caught, with ``dac_offset_width`` not caught, both as listed. Every whole-circuit figure in the README's and the datasheet's tables equals that of the run of 85eec6c, because no whole-circuit netlist changed, and those tables now name this run (``make results`` on a copy of its ``build/signoff/rectifier`` and ``build/signoff/core``). The plots were not redrawn and still name the run of 85eec6c.

The whole circuit's ``spec`` check took 2860 s and its ``faults`` check 849 s, about three times the 950 and 312 s of the run of 85eec6c on the same netlists. The follow run of ``top`` at ss_cold alone took 19 minutes. The cause was not looked into.
