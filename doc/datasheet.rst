.. ---------------------------------------------------------------------------
.. datasheet.rst  merganser-rect rectifier IP datasheet
.. ---------------------------------------------------------------------------

========================
merganser-rect datasheet
========================

1 Description
=============

merganser-rect is a self-calibrating active bridge rectifier for a 13.56 MHz ISO 14443 passive tag in SKY130. It rectifies the voltage across the tag's parallel-tuned coil into the chip supply ``vdc`` on a 100 pF store, and is specified to deliver 100 uA at 1.5 V with at least 60% power conversion efficiency (PCE) at every corner.

Two pMOS active diodes carry the current from the coil terminals ``la`` and ``lb`` into ``vdc``, and a cross-coupled nMOS pair returns it to ground. Each active diode is switched by a common-gate comparator whose turn-off threshold is trimmed by a 4-bit current DAC. After the power-on reset releases, a successive-approximation controller sets both trim codes from the decisions of one StrongARM latch, which samples the sign of ``v(ac) - v(vdc)`` just after each gate-off edge. A shunt clamp holds the cycle mean of ``vdc`` under 1.95 V with 2 mA shunted.

The block diagram is shown below. The coil, its tuning and the load belong to the testbench.

::

          coil 8.2 uH, Q 30, tuned in parallel (testbench)
   la o---------------+-------------------------+--------------- lb o
      |               |                         |                |
  +---+--------+  +---+---------+         +-----+------+  +------+-------+
  | active     |  | nmos_pair   |         | latch      |  | active       |
  | diode A    |  | gates cross |         | mux la/lb, |  | diode B      |
  | pswitch    |  +---+---------+         | StrongARM, |  | pswitch      |
  | comparator |      | vss               | SR hold    |  | comparator   |
  | dac        |                          +-----+------+  | dac          |
  +---+----+---+                                | late    +---+----+-----+
      |    ^ code_a[3:0]                        v               |    ^ code_b[3:0]
      |    +------------- cal (SystemVerilog SAR, clk) ---------|----+
      |                       ^ por_n                           |
 vdc  +---------+-------------+---------+-----------------------+
                |             |         |
           store 100 pF     por       clamp (vref 0.9 V)      load 15 kOhm (testbench)

The IP's top level is ``rect_top``. Its core ``rect_core`` (both active diodes and the nMOS pair) is drawn, and the controller ``rect_cal`` is written in SystemVerilog and simulated in Icarus inside ngspice.

2 Functions and modes
=====================

2.1 MOS-diode start-up
----------------------

The field comes on with the store empty. Until a comparator's own bias is valid, its gate driver holds the switch gate at ``vdrv``, which the level above ties to ``vdc``. Each pMOS switch then conducts as a MOS diode, from its coil terminal into ``vdc`` once the terminal rises a threshold voltage above ``vdc``, and the cross-coupled nMOS pair returns the current to ``vss``. The store charges through this passive bridge alone.

2.2 Active rectification at the reset code
------------------------------------------

Each comparator enables itself as soon as its bias is valid, which happens below the power-on reset's release level (design review, finding R5). The controller is still held in reset, so both DACs sit at the reset code 8. The comparator closes its switch when the coil terminal rises above ``vdc`` and opens it when the switch current falls to the trimmed threshold. One-pulse logic allows one closing and one opening in each half cycle, so the switch stays open until the terminal has fallen through about half of ``vdc``.

2.3 Power-on reset
------------------

``rect_por`` holds ``por_n`` low until ``vdc`` rises through its release level, which lies between 1.1 and 1.4 V at the three corners of section 4. Under mismatch it does not always hold that window. With ``rect_por`` loaded as in ``rect_top`` (the clamp and a kit buffer on ``por_n``), samples were seen releasing below 1.1 V at ss_cold and tt and above 1.4 V at ff_hot. The row ``por_release_mismatch`` judges 8 fixed seeds a corner in the ``por`` bench, where all lie inside. The level is one nfet_01v8 drop plus the drop of a PTAT current in a res_high_po resistor. After release the top 15% of that resistor is shorted, which gives the hysteresis. ``por_n`` is the controller's asynchronous reset and also releases the clamp's shunt gate.

2.4 Calibration
---------------

The controller runs from ``clk``, at half the carrier frequency. Its reset is released through a two-stage synchroniser. It then waits 32 clocks, so that the store settles before the first decision, and trims side A and then side B, most significant bit first, in eight steps of five clocks each.

In each step the trial bit is set at the end of the first clock, and ``latch_en`` is high for one clock after a whole clock of settling, so that the trim current has settled before the latch samples and the latch draws current one clock in five. ``sel_b`` selects ``lb`` for side B. The latch samples the selected terminal against ``vdc`` just after that side's gate-off edge, and ``late`` is high when the switch opened after its current zero. A late answer keeps the bit, because a higher code opens the switch earlier. The bit is decided at the end of the step through a two-stage synchroniser on ``late``.

``cal_done`` rises with the last decision, 74 clocks after the release of ``por_n`` (2 for the reset synchroniser, 32 to settle and 40 to search), which is about 10.9 us at 6.78 MHz.

2.5 Hold
--------

Once ``cal_done`` is high the controller stops its own clock through the kit's clock-gate cell, so both codes are held and the controller draws no clock power. ``latch_en`` stays low and the latch draws only its idle current. The comparators go on opening at the trimmed thresholds for as long as the field holds ``vdc`` above the reset level.

2.6 Clamp
---------

``rect_clamp`` compares 0.482 of ``vdc`` with ``vref`` in an OTA with a pfet_01v8_lvt input pair, and drives an nMOS shunt from ``vdc`` to ``vss``. A 2 pF Miller capacitor compensates the loop. While ``por_n`` is low the shunt gate is held low, but a small nfet on the divider tap releases that hold once the OTA can sink current, and an lvt pFET lifts the shunt gate while ``vdc`` rises fast (design notes, section 3.2). ``fieldon_peak`` comes from the ``clamp`` bench's field-on case, a source ramped over 5 us to 3.3 V behind 668 Ohm into the store, with no coil. A strong field switched on through the coil charges the store much faster, and it overshoots 1.95 V before the clamp takes hold. Once settled, the clamp holds the cycle mean of ``vdc`` under 1.95 V with 2 mA shunted.

2.7 Reset during operation
--------------------------

If the field drops and ``vdc`` falls below the release level less the hysteresis, ``rect_por`` asserts ``por_n``. The controller's reset then clears ``cal_done``, returns both codes to 8 and starts the clock again. When ``vdc`` recovers, the reset is released and a fresh calibration follows, as ``make recovery`` records (design notes, section 6.11).

3 Pins
======

3.1 rect_top
------------

The pins of ``rect_top`` are listed below. ``vout``, ``vbias`` and ``vdrv`` are tied to ``vdc`` by the level above. They are brought out apart so that the switch current, the bias and the gate drive can be measured on their own.

=========  =========  ====================================================================
Pin        Direction  Function
=========  =========  ====================================================================
``la``     analog     coil terminal, side A
``lb``     analog     coil terminal, side B
``vout``   output     switch current of both active diodes into the store
``vdc``    supply     store top plate and chip supply, 100 pF MIM to ``vss`` inside the IP
``vbias``  supply     comparators, DACs, latch, controller, power-on reset and clamp
``vdrv``   supply     final gate drivers of both switches
``vss``    ground     ground and substrate
``vref``   input      clamp reference, 0.9 V
``clk``    input      calibration clock, 6.78 MHz, 0 to 1.5 V
=========  =========  ====================================================================

3.2 rect_cal
------------

The controller's ports are listed below. Inside ``rect_top`` every input passes a kit buffer powered from ``vbias``, and every output drives one.

===============  =========  ======================================================================
Port             Direction  Function
===============  =========  ======================================================================
``clk``          input      calibration clock
``rst_n``        input      asynchronous reset, low active, from ``por_n``
``late``         input      latch answer, high when the sampled switch opened late
``code_a[3:0]``  output     trim code of side A, 8 in reset
``code_b[3:0]``  output     trim code of side B, 8 in reset
``sel_b``        output     latch input select, high for side B, low in reset
``latch_en``     output     latch enable, high for one clock of each five-clock step, low in reset
``cal_done``     output     calibration done, low in reset
===============  =========  ======================================================================

4 Operating conditions
======================

The specification is judged at the three corners below. The whole-circuit and core testbenches hold ``vdc`` at 1.5 V at every corner, as the specification defines PCE. The code sweep holds it at the corner's supply, so at ff_hot it also shows the closing overshoot at 1.8 V.

=========  =======  ======  ===========  =================  ======
Corner     Process  Supply  Temperature  Resistors and      vref
                                         capacitors
=========  =======  ======  ===========  =================  ======
tt         tt       1.5 V   27 C         typical            0.9 V
ss_cold    ss       1.5 V   -25 C        high               0.9 V
ff_hot     ff       1.8 V   85 C         low                0.9 V
=========  =======  ======  ===========  =================  ======

The kit's skewed corners lie outside the specification. At fs with 85 C and high resistors and capacitors, and at sf with -25 C and low resistors and capacitors, the whole circuit was seen failing to start in the field that holds 1.5 V at tt, because the store stays below the reset's release level in MOS-diode operation, so no calibration runs.

The testbench conditions are listed below.

==============  ==========================================================================
Item            Condition
==============  ==========================================================================
coil            8.2 uH with Q 30 at 13.56 MHz, tuned by 16.5 pF in parallel
field           induced voltage in series with the coil, set by a reader controller
                that holds the cycle mean of ``vdc`` at its target, or held from field-on
store           100 pF MIM inside ``rect_top``
load            15 kOhm from ``vdc``, 100 uA at 1.5 V
reference       0.9 V through 10 kOhm into ``vref``
clock           6.78 MHz (half the carrier), 0 to 1.5 V with 1 ns edges, through 1 kOhm
==============  ==========================================================================

5 Electrical characteristics
============================

5.1 Whole circuit
-----------------

The table below gives every row of the specification at each corner. A row's figure at a corner is the worst over its mismatch samples, which are named where one of them sets it. A corner at which the specification does not judge the row is marked not required. The source column says whether the figure comes from the schematic netlists, an extracted layout, the RTL or the model, and the whole circuit still simulates its core as schematic (section 9). A row is met where measured when the run left out some of its corners. ``fieldon_peak`` is the ``clamp`` bench's field-on case, a source ramped into the store with no coil (section 2.6), and a field switched on through the coil overshoots 1.95 V. The untrimmed reverse charge at the reset code stands beside the trimmed one, from the same code sweep.

.. whole-circuit figures: generated by `make results` (measure/datasheet.py); do not edit by hand

===================================  =====================  ==================  ==================  ==================  ===============  =============
Row                                  Limit                  tt                  ss_cold             ff_hot              Source           Status
===================================  =====================  ==================  ==================  ==================  ===============  =============
``pce``                              >= 60 %                81.16 %             82.04 %             77.99 %             schematic        met
``pce_worst_stretch``                >= 70 %                81.16 %             82.04 %             77.99 %             schematic        met (stretch)
``pce_typical_stretch``              >= 75 %                81.16 %             not required        not required        schematic        met (stretch)
``reverse_charge``                   <= 5 %                 0 % (sample 1)      0 % (sample 1)      0 % (sample 1)      schematic        met
reverse charge at code 8, untrimmed  none                   2.738 % (sample 4)  10.57 % (sample 4)  0 % (sample 8)      schematic
``startup``                          <= 25 us               15.21 us            19.05 us            15.06 us            schematic        met
``search_error``                     <= 1 LSB               0.1845 LSB          not required        not required        schematic        met
``clamp_voltage``                    <= 1.95 V              1.883 V             1.883 V             1.884 V             schematic        met
``clamp_leakage``                    <= 2 uA                8.127e-05 uA        0.1967 uA           0.001692 uA         schematic        met
``bias_power``                       <= 24 uW               14.2 uW             not required        not required        schematic        met
``function_typical``                 >= 1                   1                   not required        not required        schematic        met
``function_corners``                 >= 1                   1                   1                   1                   schematic        met
``clamp_stability``                  >= 45 deg              63.3 deg            67.92 deg           61.86 deg           schematic        met
``por_release``                      >= 1.1 V and <= 1.4 V  1.241 V             1.206 V             1.281 V             schematic        met
``model_agreement``                  <= 3 points            1.133 points        not required        not required        model            met
``logic_bench``                      <= 0                   0                   not required        not required        RTL in Icarus    met
``logic_reset``                      <= 0                   0                   not required        not required        RTL in Icarus    met
``flow_violations``                  <= 0                   0                   not required        not required        controller flow  met
``flow_setup_slack``                 >= 0 ns                105.7 ns            not required        not required        controller flow  met
``flow_hold_slack``                  >= 0 ns                0.1057 ns           not required        not required        controller flow  met
``reverse_searched``                 <= 5 %                 1.334 %             1.486 %             1.735 %             schematic        met
``knee_margin``                      >= 1 codes             2 codes (sample 4)  3 codes (sample 4)  2 codes (sample 4)  schematic        met
``closing_peak``                     <= 1.95 V              1.697 V             1.687 V             2.039 V             schematic        unmet
``fieldon_peak``                     <= 1.95 V              1.883 V             1.883 V             1.884 V             schematic        met
``por_release_mismatch``             >= 1.1 V and <= 1.4 V  1.16 V (sample 3)   1.128 V (sample 3)  1.374 V (sample 5)  schematic        met
``por_held``                         >= 1                   1                   1                   1                   schematic        met
``model_knee_margin``                >= 2 codes             7 codes             6 codes             7 codes             model            met
``logic_reset_state``                <= 0                   0                   not required        not required        RTL in Icarus    met
===================================  =====================  ==================  ==================  ==================  ===============  =============

Figures from the CI run of .ci/run (signoff run signoff/rectifier.toml) in a fresh clone of commit 9bc8350 on 2026-12-24, 62.4 minutes on 8 cores for the whole of .ci/run.

.. end of whole-circuit figures

5.2 Drawn core
--------------

The drawn core is judged on its own on its extracted netlist, with the figures below. ``pce`` is taken with both codes at 8. ``dac_step`` is the mean step of side A's static threshold at the comparator input from code 0 to code 15, a row of the project's own held to the 3 mV LSB of the specification, and the ``dac_step`` bench also prints the threshold at each code and the smallest and largest step.

.. core figures: generated by `make results` (measure/datasheet.py); do not edit by hand

============  =======  ========  ========  ========  ================  ======
Row           Limit    tt        ss_cold   ff_hot    Source            Status
============  =======  ========  ========  ========  ================  ======
``pce``       >= 60 %  80.35 %   80.22 %   78.41 %   extracted layout  met
``dac_step``  <= 3 mV  6.261 mV  5.454 mV  7.756 mV  extracted layout  unmet
============  =======  ========  ========  ========  ================  ======

Figures from the same CI run of commit 9bc8350 (signoff run signoff/core.toml, SIGNOFF OPEN).

.. end of core figures

6 Start-up and calibration timing
=================================

The table below gives the timing of the whole circuit from field-on into an empty store, with the induced voltage held at the value that settles ``vdc`` at 1.5 V. The calibration end is the row ``startup``, whose limit is 25 us. The codes are those that the search reached.

.. timing figures: generated by `make results` (measure/datasheet.py); do not edit by hand

=====================================  ========  ========  ========
Figure                                 tt        ss_cold   ff_hot
=====================================  ========  ========  ========
power-on reset release after field-on  4.3 us    8.215 us  4.211 us
calibration end after field-on         15.21 us  19.05 us  15.06 us
searched code, side A                  7         10        5
searched code, side B                  7         10        5
cycle mean of vdc after calibration    1.499 V   1.496 V   1.499 V
=====================================  ========  ========  ========

Figures from the CI run of .ci/run (signoff run signoff/rectifier.toml) in a fresh clone of commit 9bc8350 on 2026-12-24, 62.4 minutes on 8 cores for the whole of .ci/run. Mismatch samples are left out of this table.

.. end of timing figures

7 Area
======

The areas of the drawn core and of the controller are given below. The core's area is its drawn bounding box. The controller's area is the figure of its OpenROAD flow.

.. area figures: generated by `make results` (measure/datasheet.py); do not edit by hand

=========================  ======================  ==========
Block                      Figure                  Area
=========================  ======================  ==========
``rect_core``, drawn core  ``rect_core.area_um2``  74,795 um2
``rect_cal``, controller   ``flow.area_um2``       1,484 um2
=========================  ======================  ==========

``rect_core.area_um2`` comes from the same CI run of commit 9bc8350 (signoff run signoff/core.toml, SIGNOFF OPEN). ``flow.area_um2`` comes from the CI run of .ci/run (signoff run signoff/rectifier.toml) in a fresh clone of commit 9bc8350 on 2026-12-24, 62.4 minutes on 8 cores for the whole of .ci/run.

.. end of area figures

8 Plots
=======

The plots below are written by ``doc/plots.py`` from the run folders that their captions name (section 10).

.. figure:: sweep_tt.png

   PCE and reverse charge against trim code at tt, both sides at the same code, from the ``sweep`` bench on the schematic netlists in the CI run of ``.ci/run`` in a fresh clone of commit 85eec6c (record ``spec/sweep/tt/sweep.dat`` of ``signoff run signoff/rectifier.toml``). The dashed curves are the model's, from ``spec/model/tt/model_sweep.csv`` of the same run, with the offset and delay that the ``model`` bench measured at the core's ports. The model reads PCE 0.8 to 3.7 points below the sweep's over the codes, and its reverse charge lies above the sweep's at every code up to 8; at code 8, where the row ``model_agreement`` compares them, it is 1.13 points from the transistor figure of the ``model`` bench.

.. figure:: startup_tt.png

   ``vdc``, ``por_n``, ``cal_done``, ``latch_en`` and both trim codes against time from field-on at tt, from the held run of the ``top`` bench on the schematic netlists in the CI run of ``.ci/run`` in a fresh clone of commit 85eec6c (record ``spec/top/tt/held/top.dat``). The logic and the codes are drawn once ``vdc`` exceeds 0.5 V, and a logic signal counts as high above half of ``vdc``. Below about 0.55 V the buffered outputs sit between the rails, which gives the short pulse on ``cal_done`` near 0.7 us, and the controller takes its reset at about 1.1 us, where both codes step to 8.

.. figure:: clamp_tt.png

   Shunt current against ``vdc`` at tt, from the DC sweep of the ``clamp`` bench on the schematic netlists in the CI run of ``.ci/run`` in a fresh clone of commit 85eec6c (record ``spec/clamp/tt/clamp_dc.dat``). The sweep forces a current into ``vdc`` with the 15 kOhm load attached, and the marked points are interpolated from it.

.. figure:: ../layout/rect_core.png

   The drawn core ``rect_core``, as ``layout/rect_core.py`` draws it, with side A on the left, side B mirrored on the right and the nMOS pair between them.

9 Open items
============

The items below are not met yet. Each stands in the pending list (``signoff/pending``) with its reason and the run that shows it.

- The whole-circuit rows still run on the schematic core. On the drawn core's extraction the comparator's wiring delays the opening by 1.2 to 2.1 ns, side A's no-sample knees lie at codes 9, 14 and 5 at tt, ss_cold and ff_hot (7 at ff_hot with 1.5 V), and the latch's null does not yet follow its sampling delay, so the search at tt on the extraction ended on codes 15 and 15 before the redraws (design notes, sections 7.10, 11, 11.12 and 5.13).
- ``closing_peak`` is unmet. The coil terminal overshoots ``vdc`` at closing and reached 2.039 V at ff_hot against 1.95 V in the CI run of ``.ci/run`` in a fresh clone of commit 85eec6c, because the switch closes 2.4 to 3.0 ns after the terminal passes ``vdc``. Four closing arms were tried and not kept (design notes, sections 4.11, 4.13 and 7.7).
- The comparator's offset sigma is 7.47 mV against the 4 mV of the design plan (design notes, section 4.13). The wider trim range takes it up instead, and every mismatch sample keeps its knee at least 2 codes from the rails on the schematic.
- Under mismatch, side A of ff_hot sample 4 read "early" at every decision, so its search ended on code 0, a fault of that run (design notes, section 6.13).
- The planted fault ``tests/faults/dac_offset_width.patch`` is not caught: under it the ``model`` bench stops at ff_hot, because code 0's threshold lies below its pulses (design notes, section 9.7). The smaller slip of ``tests/faults/dac_offset_digits.patch`` is caught by ``model_knee_margin`` at every corner.
- The trim DAC's step at the comparator input misses the 3 mV LSB of the specification. Side A's static threshold on the extraction moves by 3.7 to 12.0 mV a code at tt, 2.9 to 10.4 mV at ss_cold and 4.7 to 14.7 mV at ff_hot, a mean of 6.26, 5.45 and 7.76 mV, because it goes as the log of the trim current (design notes, section 4.14, on the drawing of commit e324a1b). Three cuts with a step at or near 3 mV lost ``knee_margin`` at one corner or more, so the wider range stays. The row ``dac_step`` of table 5.2 gives the figure of the run named there.
- PCE leaves out the controller's own draw. The flow's estimate, 0.28 uW at the fast corner with the flow's default switching activity, is printed beside it and was not checked against the controller's own toggling (design review, finding R4).

10 Regenerating the tables and plots
====================================

``make results`` writes the tables of sections 5 to 7 from the ``spec/values.csv``, run logs and ``report.json`` of the sign-off runs in ``build/signoff/rectifier`` and ``build/signoff/core``, together with the README's tables. A row that the run did not measure is written as "not measured", and a missing or unreadable file stops the command.

The plots need matplotlib, which is listed with pinned versions in ``requirements-doc.txt``. CI does not install it and does not make the plots. They are made by

::

    python3 -m venv --system-site-packages build/docvenv
    build/docvenv/bin/pip install -r requirements.txt -r requirements-doc.txt
    build/docvenv/bin/python3 doc/plots.py --sweep build/signoff/ds_sweep --top build/signoff/ds_top \
        --clamp build/signoff/ds_clamp

``--run build/signoff/rectifier`` takes all three benches from a whole sign-off run instead, and ``--model FILE`` adds the model's curve from its per-code CSV. The script stops with a message when a run folder, a record or a column is missing.
