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
