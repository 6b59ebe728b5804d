.. ---------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ---------------------------------------------------------------------------

===========================
merganser-rect design notes
===========================

1 Scope
=======

Each note below records a failure met while the blocks were designed, its cause and the fix that was kept. Figures come from ``signoff sim signoff/rectifier.toml BENCH --corner CORNER`` on the schematic netlists unless a note says otherwise. No block is drawn yet, so no figure here comes from an extracted layout.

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

A 10% step of mirror current gave 220 mV or more of hysteresis, and it varied widely. The narrow pfet's threshold differs from the wide diode's, and weak inversion multiplies the error. The hysteresis now comes from a pfet that shorts the top 15% of the level resistor after release, which gives 71 to 120 mV over the corners and crossings.

2.4 Matching against start-up time
----------------------------------

A 64 um2 mirror pair gave a release sigma of 31 mV but a 7.3 us start-up. A strong-inversion pMOS mirror gave 52 mV but only 17 mV of hysteresis at ff_hot. The 16 um2 pair was kept, with a 60 mV sigma at tt (``--samples 8``) and a 2.7 us start-up. The release row is judged at the corners without mismatch, and the sigma stays listed as an open point.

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

In a strong field (about 0.6 V/us of ``vdc`` slope) the store overshoots to 2.19 to 2.51 V before the clamp takes hold, because the shunt gate is held low until ``por_n`` releases and the OTA then slews it at about 0.4 V/us. No row covers this, and it stays listed in ``signoff/pending``. A hold that releases the shunt gate as soon as the feedback node passes an nfet threshold cut the peak to 2.08 to 2.25 V in a trial run, but it changes the start-up hold of finding R8 and needs the same review first.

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

5.4 Built-in offset
-------------------

Widening the ac-side input device by 5% moved the trip by only about 2 mV, and the shift depended on the kickback. The reference input is now a tap about 0.9% below ``vdc`` (res_high_po, 3.9 kOhm over 433 kOhm, 3.4 uA), switched off with ``en``, so that the offset scales with ``vdc`` as the null does.

5.5 Null across corners
-----------------------

The sampling delay is set partly by gate delays and runs 0.60, 1.05 and 1.56 ns at ff_hot, tt and ss_cold. The null grows about with the square of that delay while the built-in offset does not, which leaves a +10.5 mV error at ss_cold (latch bench). A second cut of the latch addresses this and the offset spread, which was about 9 mV between two mismatch samples at tt.

5.6 Reset edge in the controller test bench
-------------------------------------------

A reset given by a declaration initialiser makes no falling edge at time 0 in Icarus, so the outputs stayed unknown. The reset test bench drives ``rst_n`` low at time 0. The controller relies on a falling edge of ``rst_n``, which the power-on reset always provides.

5.7 Second cut of the latch
---------------------------

A second cut addresses notes 5.5 and the offset. A 2 pF MIM on the reference tap now takes the switch charge as ``la`` does, which removes a systematic offset of about +8 mV. The sampling delay is four gates (0.31 to 0.66 ns over the corners), because an RC-set delay tracked worse (res_high_po and the MIM are both at their high corner at ss_cold). A pFET holds the tail at ``vdc`` in reset, which removes an 11 mV shift after short conductions, and 0.18 um logic gates cut the idle draw at ff_hot from 990 nW to 43 nW. In the latch bench the trip lies within 0.6 mV of the null at tt, ss_cold and ff_hot, and the offset sigma is 1.9 mV over 8 samples at tt. It has not been run in the whole circuit, its draw with ``en`` high rose to 28 uW at tt, and at a 0.5 ns sampling delay one LSB moves ``ac`` at the sample by only about 2.3 mV. It is kept on the branch ``latch-second-cut`` until a whole-circuit run shows it.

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
