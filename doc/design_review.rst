.. ---------------------------------------------------------------------------
.. design_review.rst  plan review findings and their status
.. ---------------------------------------------------------------------------

=====================================
merganser-rect design review findings
=====================================

1 Review
========

The plan was reviewed before design work by reviewers who had no part in it and who read only the specification, the plan and the locked limits. Each finding was worked out by calculation, with a concrete failing case, and the plan was fixed before the first circuit was written. A second reading of the plan against the specification added case S1. No limit was eased for any of them.

2 Findings
==========

The table below gives each finding, its severity, the fix carried into the design, and the run that shows the fix. The status column gives what the fresh-clone CI run of commit 85eec6c showed on the schematic netlists, unless it names another run. The whole circuit's figures in that run equal those of the CI runs of commits 3280cb4, 601bce8, f62658b and 3edcc93 to the digits the statuses give, where they name the same figure.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 15 15

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R1
     - With an unspecified 2 to 8 uH coil the ideal turn-off threshold (on-resistance times ``vdc / L`` times delay) reaches 56 to 94 mV, beyond code 15, and reverse charge reaches 8% at tt and 38% at ss_cold.
     - binding rows
     - Coil fixed at 8.2 uH with Q 30. Comparator delay held under 2.5 ns at tt and 3.5 ns at ss_cold, offset sigma under 4 mV.
     - ``sweep`` at three corners with 8 samples, and its delay figure
     - Met for reverse charge: 0% at the best code of every one of 8 samples at every corner (``reverse_charge``, counted between the gate edges as V2 sets it), against up to 10.57% untrimmed at code 8 (ss_cold sample 4). Met for the delay on the schematic: the ``model`` bench measures an opening delay of 1.24 to 1.49 ns at tt and 1.77 to 1.94 ns at ss_cold over the 16 codes at the core's ports. On the merged extraction the same bench gave 2.66 ns at tt at code 8 (design note 9.6, commit 5ae3ad2, before the redraw of 11.8), over the 2.5 ns of the plan. Open for the offset: 7.47 mV over 16 seeds at tt (comparator bench, commit 35be31b, design note 4.13), over the 4 mV of the plan.
   * - R2
     - The search started while ``vdc`` was still rising and trimmed side A about 1.2 LSB off at tt and 3 LSB at ss_cold.
     - search_error
     - The controller waits 32 clocks after release. ``top`` reruns from field-on with the induced voltage held.
     - ``top`` prints ``vdc`` at each step, ``search``
     - Met: the 32-clock wait is in the controller, and ``top`` prints ``vdc`` at each decision. It lies within 1.55 to 1.67% of its settled value over the three corners in the CI run, since the latch is enabled for one clock in five (design note 5.10).
   * - R3
     - With one ``vdc`` port the bias row could not separate the final drivers, and 14 uW of bias plus 11 uW of drive exceeds 24 uW.
     - bias_power
     - Port ``vdrv`` feeds only the final inverters and is measured apart.
     - ``top.bias_uw`` with ``vdrv_uw`` beside it
     - Met: ``bias_uw`` 14.20 uW at tt with ``vdrv_uw`` 8.34 uW beside it (12.21 and 7.75 uW at ss_cold, 18.78 and 9.10 uW at ff_hot).
   * - R4
     - The controller draws nothing in ngspice, but about 5.5 uW on silicon, so PCE read about 2.3 points high.
     - honest figure
     - The controller gates its own clock after ``cal_done``. The flow's power estimate is printed beside PCE.
     - ``flow`` power figure
     - Met: the flow's estimate is 0.28 uW at the fast corner with default switching activity and a running clock (``flow`` bench at commit 4993a2d, design notes 10.3). ``top`` prints it beside PCE as ``controller_estimate_uw`` and does not count it in PCE. The estimate is far below the 5.5 uW of the finding, and the flow's default activity was not checked against the controller's own toggling.
   * - R5
     - A MOS-diode bridge settles near 1.18 V at ss_cold in the field that holds 1.5 V actively, below the POR release, so the tag never starts.
     - function, startup
     - Each comparator enables itself at code 8 once its own bias is valid, from 1.0 V at ss_cold.
     - ``top`` at ss_cold, and a recorded reset-during-operation run
     - Partly shown: ``top`` starts from an empty store and calibrates at every corner (ready in 15.2, 19.0 and 15.1 us at tt, ss_cold and ff_hot in the CI run). The bias-valid signal rises at 0.75 V on a slow ramp (scratch run). The reset-during-operation run (``make recovery``) is recorded in design note 6.11: the reset is asserted in the field dip, ``cal_done`` clears and a second calibration ends with the same codes.
   * - R6
     - A diode-stack release level drifts about 0.4 V over the corners, wider than the 1.1 to 1.4 V window.
     - por_release
     - One nfet_01v8 drop plus a res_high_po carrying a PTAT current.
     - ``por`` at three corners
     - Met: release at 1.241, 1.206 and 1.281 V at tt, ss_cold and ff_hot, and 1.142 to 1.361 V at the temperature crossings. The release sigma is about 60 mV at tt (design note 2.4), and every one of 8 fixed-seed samples releases inside the window at every corner (row ``por_release_mismatch``, finding C7).
   * - R7
     - An nMOS-input OTA cannot pull its output below about 0.45 V, so the shunt leaks about 30 uA at 1.8 V and ff_hot.
     - clamp rows
     - pfet_01v8_lvt input pair over an nfet_01v8 mirror.
     - ``clamp`` at ff_hot and ss_cold
     - Met: 0.0017 uA of shunt current at 1.8 V and ff_hot, 1.883 V at 2 mA and ss_cold.
   * - R8
     - An uncompensated clamp loop has a few degrees of margin at 2 mA, and a Miller capacitor alone holds an empty store near 0.5 V.
     - function, clamp_stability
     - Miller capacitor of about 2 pF, and a pull-down on the shunt gate while ``por_n`` is low.
     - ``clamp`` margins at 2 uA and 2 mA, and its field-on case
     - Met: 61.9 to 67.9 degrees at 2 uA and 83.6 to 84.7 degrees at 2 mA over the three corners, and the field-on case settles at 1.88 V. The field-on overshoot of 2.19 to 2.51 V that the first cut showed in a strong field is gone: the peak is 1.884 V at worst (row ``fieldon_peak``, finding C5).
   * - R9
     - Ripple on 100 pF is about 48 mV peak to peak at ff_hot, so a 2% band on raw ``vdc`` left 6 mV.
     - function rows
     - ``top.ok`` judges the cycle mean of ``vdc`` once it has settled within 0.5%, and prints the ripple.
     - ``top``
     - Met: the cycle mean settles at 1.499, 1.496 and 1.499 V with 36.6, 32.6 and 42.4 mV of ripple at tt, ss_cold and ff_hot.
   * - R10
     - A DAC whose draw grows with code pulls the best-PCE code 5 to 7 codes low, and a latch sampled 0.3 ns after gate-off reads late at ideal timing.
     - search_error
     - Current-steering DAC with equal draw at every code. Latch null placed at the zero-current turn-off. PCE sweep codes run from one settled state, the centre code twice, with a fitted peak.
     - ``search``
     - Met: the DAC steers its current, the ``search`` code runs start from one settled state with the searched code run twice, and ``search_error`` is 0.18 LSB at tt in the CI run.
   * - R11
     - Two 150 fF gates at 1.5 V and 13.56 MHz draw 9.2 uW, about 10.4 uW with the drivers' own drains.
     - margin
     - Gate-drive budget raised to 10.4 uW.
     - ``top.vdrv_uw``
     - Met: ``vdrv_uw`` 8.34, 7.75 and 9.10 uW at tt, ss_cold and ff_hot.
   * - R12
     - After an early turn-off the remaining coil current lifts ``ac`` back over the threshold and the switch closes twice in one half cycle.
     - function, PCE
     - The comparator keeps the switch off until ``ac`` has fallen below ``vdc``.
     - ``top.ok`` (one closing and one opening per cycle)
     - Met: ``top.ok`` is 1 at every corner with exactly one closing and one opening of each switch in every cycle of the window.
   * - S1
     - The latch and the search never run under mismatch. One LSB moves ``ac`` by about 4.5 mV at a 1 ns sampling delay, so a 20 mV latch offset moves the searched code by over 4 LSB and leaves about 8% reverse charge while every row passes.
     - reverse_charge
     - ``top`` prints the reverse charge at the searched codes at every corner, held to 5% by a row of the project's own. The latch input pair is sized for an offset sigma near 1 mV. A whole-circuit run under fixed-seed mismatch is a make target.
     - ``top.reverse_pct`` (row ``reverse_searched``), ``make top-mismatch``
     - Partly met: ``make top-mismatch`` keeps the reverse charge at the searched codes within 3.94% in all 12 samples (design note 6.13). On side A of ff_hot sample 4 the search ended on code 0, a fault of the run, so the item stays open.

3 Review of the first cut
=========================

The first cut that landed was reviewed against the specification by reading its netlists, benches and design notes, by reading the waveforms and logs of a fresh-clone CI run of that commit, and by three short block runs (the latch at tt with a 5 ns window, the comparator at ss_cold with wire loads on its inner nodes, the clamp at ss_cold). The table below gives each finding, the fix and its status. Unless a status names another run, it gives what the CI run named in the README showed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 15 15

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - C1
     - The latch said late at every code, so both codes railed to 15. Its reference recovered from the kickback through a 3.9 kOhm tap in 2.5 to 3 ns, longer than the shortest conduction window, and the latch bench used a 15 ns window.
     - search_error
     - Reference from ``vdc`` through a switch matched to the input switch, inputs reset before tracking, the latch bench driven with recorded windows of the core (codes 15, 7 and 0, and side B).
     - ``latch`` bench, ``truth`` bench, ``top`` decisions
     - Met in the CI run: at tt the latch says early at code 8 and late at codes 4, 6 and 7 on both sides, so the search ends on codes 7 and 7. The truth bench shows one flip over the 16 codes at every corner, and the latch bench replays the core's own windows (design notes 5.4 to 5.8).
   * - C2
     - The null sat at about -5.5 mV, where the best-PCE code needs about -18 mV at the real sampling instant.
     - search_error
     - Null placed from the core's own turn-off at the best-PCE code (``truth`` bench at three corners).
     - ``search``
     - Met at tt: the search ends on codes 7 and 7, against fitted best-PCE codes of 6.87 and 6.82 from its own code runs (CI run). At ss_cold the search ends on 10 against a least-reverse-charge code of 9 in the nominal sweep, because the null does not yet scale with the longer sampling delay (design note 5.5). That error leaves the switch opening early, which costs PCE but no reverse charge. At ff_hot the search ends on 5, with 1.73% reverse charge there in ``top``.
   * - C3
     - The trim range did not hold offset plus corners, and the reverse-charge row hid it.
     - reverse_charge, PCE under mismatch
     - Knee code and its distance from the rails printed by ``sweep``, held by the row ``knee_margin``. Reverse charge counted between the gate edges (V2).
     - ``sweep`` with 8 samples at every corner
     - Met for the knee: with the trim range widened to 18 to 3 units, every one of 8 fixed-seed samples keeps its knee at least 2 codes from the rails at every corner (``knee_margin``, design note 4.12, and the CI run). Open for the offset: the comparator's offset sigma is 7.47 mV over 16 seeds at tt (comparator bench), over the 4 mV asked for, after a larger input pair and two longer sense mirrors were tried and not kept (design notes 4.11 and 4.13).
   * - C4
     - The comparator's delay nodes carried no wire load.
     - PCE and reverse charge after extraction
     - The core is drawn and its extraction gives the loads (section 7 of the design notes).
     - ``core`` bench on the extracted core
     - Partly met: the comparator's inner nodes were redrawn four times (design notes 7.9, 11.8, 11.10 and 11.12), to ``cmpn`` 2.20 fF, ``sense`` 4.91 fF and ``pb`` 13.7 fF on side A, and the core's PCE on the merged extraction is 80.35, 80.22 and 78.41% at tt, ss_cold and ff_hot in the CI run. On the extraction side A's no-sample knees lie at codes 9, 14 and 5 at tt, ss_cold and ff_hot (design note 11.12), and design note 7.11 locates the PCE that the drawing loses, mostly on the comparator's gate-path wiring and ``cmpn``, and the whole circuit at tt ended its search on codes 15 and 15 before the redraw because the latch's null does not follow the extraction's opening delay (design note 7.10), so the whole circuit still runs on the schematic core.
   * - C5
     - The store reached 2.51 V at field-on in a strong field.
     - device stress
     - A clamp path that acts before the POR releases, held by the row ``fieldon_peak``.
     - ``clamp`` field-on case
     - Met: the field-on peak is 1.883, 1.883 and 1.884 V at tt, ss_cold and ff_hot in the CI run, and 1.906 V at the crossing of slow devices with low RC (design note 3.2).
   * - C6
     - ``ac`` overshot ``vdc`` by 166 to 190 mV at closing, and reached 2.02 to 2.03 V at ff_hot.
     - PCE margin, device stress
     - ``sweep`` prints the peak of ``la`` and ``lb``, held by the row ``closing_peak``.
     - ``sweep``
     - Open: ``closing_peak`` reads 2.04 V at ff_hot on the schematic, at code 15, and about 2.00 V at the codes the search reaches there (design note 4.12). Four closing arms were tried and not kept (design notes 4.11 and 7.7).
   * - C7
     - The POR release sigma was 60 mV and the row was judged without mismatch.
     - startup, function
     - Rows ``por_release_mismatch`` (8 fixed seeds at every corner) and ``por_held``.
     - ``por``
     - Met: every one of 8 fixed-seed samples releases between 1.128 and 1.374 V over the three corners, and ``por_held`` holds at every corner.
   * - C8
     - With the controller image missing, the second ``top`` run waited in ngspice until the time-out.
     - a check that cannot run
     - The command benches fail at once with a message when the image is missing or d_cosim reports a fault.
     - pytest (``tests/test_decks.py``)
     - Met: the case passes in the CI run.
   * - C9
     - The latch drew about 20 uW while enabled and ``vdc`` sagged 6% during the search.
     - search_error
     - ``latch_en`` high for one clock in five, latch draw cut to 16.7 uW while enabled.
     - ``top`` prints ``vdc`` at each decision, row ``decision_vdc``
     - Met: vdc at the decisions lies within 1.67, 1.56 and 1.55% of its settled value at tt, ss_cold and ff_hot (CI run, decision_vdc_error_pct). The figure is printed, with no row of its own.
   * - C10
     - ``top.ok`` accepted a search that ended on a rail.
     - function rows
     - A searched code of 0 or 15 is a fault of the run.
     - ``top``, pytest
     - Met: the measurement reports it (pytest case), and the CI run's searched codes are 7, 10 and 5 at tt, ss_cold and ff_hot, none on a rail. Under mismatch one sample of 12 ends on code 0 (design note 6.13), which the measurement reports as a fault.
   * - C11
     - The reset test only displayed a wrong reset state.
     - logic_reset
     - Wrong reset states are counted, held by the row ``logic_reset_state``.
     - ``logic``
     - Met: ``logic_reset_state`` is 0.
   * - C12
     - The fitted peak and the worst-side pick had no test.
     - measurement tests
     - Moved into ``measure/search.py`` with known-vertex, convex-fallback and unequal-sides cases in both orders.
     - pytest (``tests/test_search.py``)
     - Met: the cases pass in the CI run.
   * - C13
     - Figures of a latch cut kept on a branch that is not in the repository.
     - honest record
     - The figures are dropped and the cut is recorded as tried and not kept (design note 5.9).
     - the repository
     - Met.

4 Review of the changes
=======================

The changes of the plan that answer section 3 were then read against the specification and the sign-off tool's rules, by calculation from the figures above. The table below gives each finding and its status.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 15 15

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - V1
     - A latch row judged against the crossing of ``la - vdc`` or of the current at the gate edge can pass while ``search_error`` fails, and a null that scales only with ``vdc`` drifts with the sampling delay.
     - search_error
     - No latch row. The ``truth`` bench prints, per code, the latch's answer beside the port current at the gate edge, ``la - vdc`` at the hold edge and the PCE.
     - ``truth``, ``search``
     - Built: the truth bench is a design bench with no row. search_error is the gate and is met at tt.
   * - V2
     - Judging every sample at its best-PCE code needs 768 settled runs, and the channel current cannot be probed on the extracted core.
     - reverse_charge
     - Reverse charge counted between the end of the closing edge and the end of the opening edge, from the gate ports. Each sample's best code is its code of least reverse charge, with PCE deciding between codes that leave none, and PCE printed beside it.
     - ``sweep``, pytest
     - Met in the measurement (pytest cases with a displacement pulse left out). ``reverse_charge`` reads 0% at the best code of every sample at every corner in the CI run, with the untrimmed code-8 figure printed beside it.
   * - V3
     - Benches that simulate the core's leaves as schematic lose the wire loads once they leave the netlists.
     - honest figures
     - The spare comparator of ``sweep`` is gone. Turn-off delay at each code and the code at which the gate edge meets ``ac`` falling through ``vdc`` come from the core's own ports.
     - ``sweep``
     - Partly met: the spare comparator is gone and the figures come from the core's own ports, but the core in ``sweep`` is still the schematic. The drawn core meets its PCE row, but on its extraction the trim range is not yet centred and the whole circuit does not yet calibrate (design notes 7.7 and 7.8).
   * - V4
     - The extracted core may slow CI over 45 minutes.
     - CI time
     - The code runs of ``search`` start beside its held calibration, the held runs end 7 us (``top``) or 0.5 us (``search``) after ``cal_done``, and the extraction is simulated finger-merged (``layout/merge_extracted.py``), which ran a 1 us core run in 60 s against 158 s for the full extraction, with the bench's field amplitude within 0.3%.
     - the fresh-clone CI time
     - Met for the present netlists: the fresh-clone CI run of commit 85eec6c took 21.3 minutes on 8 cores with the ``model``, ``logic`` and ``flow`` benches and their faults added, and those of 3280cb4, 601bce8 and f62658b 14.6, 18.2 and 20.4 minutes, each with nothing else running on the machine. The run of commit 3edcc93 took 16.9 minutes (812bee0 took 17.8 minutes), after the whole-circuit deck got back its usual ``trtol`` and KLU and the held run of ``top`` was cut to 4 us after ``cal_done`` (design note 6.12). How much of the drop from 74 minutes comes from these changes and how much from the load on the machine during the earlier run was not measured. The whole circuit still runs on the schematic core, so the slowdown of the extracted core there is not part of that figure.
   * - V5
     - The latch's draw would sag ``vdc`` during the search.
     - search_error
     - ``latch_en`` high for one clock in five.
     - ``top`` decisions, row ``decision_vdc``
     - Met: see C9. latch_en is high for the second clock of each five-clock step.


5 Review after the second landing
=================================

The landed design was then reviewed against the specification by reading its netlists, benches, notes and pending list, by a fresh-clone CI run, and by ``truth`` runs on the merged extraction and on the schematic at three corners. The table below gives each finding and its status, from the run that the status names.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 15 15

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - D1
     - On the merged extraction the trim is off centre and its step is halved, so the ss_cold knee lies past code 15.
     - binding PCE row on the extracted core, reverse charge under mismatch
     - Re-centre the trim for the drawn comparator and find why a code moves the turn-off half as far.
     - ``sweep`` on the extraction, row ``knee_margin``
     - Open. The cause is located (design notes 11): the comparator's wiring, ``cmpn`` first, adds 1.2 to 2.1 ns to the opening, and a spike that ends sooner with every code shrinks the step. The redraw of design notes 11.8 moved the no-sample knees on the extraction from 11 and 12, none, 6 and 8 to 10 and 10, 15 and 15, 6 and 6, and 7 and 7 at tt, ss_cold and ff_hot with 1.8 and 1.5 V, a span of 9 codes against the 6 aimed for. With 8 fixed-seed samples on the extraction every knee lies inside codes 2 to 14 at tt and at ff_hot with both supplies, but at ss_cold 5 of 8 samples have a side with no knee by code 15 (design notes 11.9, commit f62658b). The shortened rail of design note 11.10 brought the nominal knees to 9 and 10, 14 and 15, 6 and 6, and 7 and 7, side A's span to 8 codes, and with 8 samples still 5 of 8 ss_cold samples have a side on code 15 or past it (design notes 11.11). The load tier of design note 11.12 moved them to 9 and 9, 14 and 14, 5 and 6, and 7 and 7, where side A's knee at ff_hot sits on code 5 by 0.001 point of reverse charge, and the centring that would bring them in would move the schematic's knees onto code 0 while the whole circuit runs on the schematic core.
   * - D2
     - The latch's hold edge follows the corner (0.74 to 1.83 ns after gate-off), so the null that the best-PCE code needs spreads over 17 LSB on the extraction.
     - search_error, reverse charge at the searched code
     - A trip that follows the sampling delay, or a delay that holds over the corners.
     - ``truth`` on the extraction at three corners
     - Open. The latch is unchanged. On the redrawn core's extraction ``truth`` gives hold delays of 0.74, 0.96, 1.28 and 1.83 ns at ff_hot, ff_hot with 1.5 V, tt and ss_cold, and the present latch keeps codes 5, 7, 14 and 15 against best-PCE codes of 9.2, 10.8, 9.8 and 12.4 (design notes 5.13, commit 2f08121). On the shortened rail of design note 11.10 it keeps 5, 7, 13 and 15 against 10.0, 10.1, 9.2 and 12.1.
   * - D3
     - PCE is flat over 6 to 7 codes on the extraction and no single null lands within 1 LSB of the best-PCE code at all three corners.
     - search_error on the extraction
     - Aim the latch at the reverse-charge knee, with a trip of about -45 mV/ns through +20 mV.
     - ``truth``, ``search`` and ``top`` on the extraction
     - Open. Measured again on the redrawn core, the trips that would keep the knee codes fit a line of -44 mV/ns through +29 mV within 2 to 5 mV, and -48 mV/ns through +33 mV within 3.5 to 5.8 mV on the shortened rail of design note 11.10 (design notes 5.13). The latch is unchanged.
   * - D4
     - The whole circuit on the extraction reads late at every code at tt and ss_cold and ends on codes 15 and 15.
     - binding PCE row
     - D1 to D3, then every whole-circuit row on the extraction.
     - ``top`` and ``search`` on the extraction
     - Open. Every whole-circuit row still runs on the schematic core (pending ``extracted-top``), and the README's ``pce`` status says that the extracted figure is open.
   * - D5
     - The ``truth`` bench stops at ss_cold on the extraction because the last gate-off edge of a window gets no hold edge.
     - a design bench that cannot run
     - Skip such an edge and count it.
     - ``truth`` at ss_cold
     - Met: one edge skipped, and the run completes (design notes 5.12, commit cde9298).
   * - D6
     - The drawing script holds a placer and a router.
     - layout practice
     - Write the present placement into the script as tables.
     - DRC, LVS, ``core``
     - Met: the strips' slice order, the channel tracks, the band lanes and the jumpers are tables in the script, and no annealer, track assigner or search remains. The drawing equals the old one polygon for polygon, every net of the merged extraction keeps its capacitance, and ``signoff run signoff/core.toml`` ended SIGNOFF PASS on commit af36d4a (design notes 13).
   * - A1
     - Review statuses did not match the run that the table names.
     - honest record
     - Every status from the run that the table names.
     - the review table
     - Met: the statuses of sections 2 to 4 are restated from the CI run that section 2 names.
   * - A2
     - Pending reasons quoted figures that no note records.
     - honest record
     - Each figure from a run recorded in the notes, or dropped.
     - ``signoff/pending``
     - Met: the reasons of ``closing_peak`` and ``comparator-offset`` now hold only figures that the notes or the named CI run record (commit 8667e1a).
   * - A3
     - The README marked ``pce`` met with a schematic figure, while the row is on the extracted core.
     - honest figure
     - Say that the extracted figure is open.
     - README table
     - Met: the results table writes a row held to the extracted layout as met or unmet on the schematic with the extracted figure open, with a pytest case.
   * - A4
     - Wording that said work was done by hand, scratch configurations named after a person, and a kit path of this machine in ``bench/logic.py``.
     - wording, a machine path
     - Reword, rename, and fail when ``PDK_ROOT`` is unset.
     - the repository
     - Met: reworded in the notes, the review and ``bench/reader.sp``, and ``bench/logic.py`` stops when ``PDK_ROOT`` is unset.
   * - A5
     - The worst-side pick of reverse charge in ``measure/top.py`` was tested only with equal sides.
     - measurement tests
     - Unequal sides in both orders.
     - pytest
     - Met (commit 33a70ce).
   * - A6
     - No gm/ID or delay table was in the repository.
     - a part of the specification not built
     - A bench that writes them, committed with its tables.
     - the tables and their bench
     - Met: ``bench/sizing.py`` and ``doc/sizing`` at three corners (design notes 12). The clamp's and the reset's sizing comments cite them.
   * - A7
     - ``.ci/run`` checked none of the machine's tools before starting.
     - a check that cannot run must fail at once
     - Check each tool and the kit up front, and say in the README what comes from where.
     - ``.ci/run``
     - Met (commit 8667e1a, README section 4).
   * - A8
     - Figures in the notes named no commit, and note 8.1's ``comparator_ac`` figures predate the bench's last change.
     - honest record
     - Name the commit of each figure, and rerun ``comparator_ac`` at the crossings.
     - design notes
     - Partly met: the sections added since name their commits. The older notes were not reworked, and ``comparator_ac`` was not rerun at the crossings.
   * - D7
     - The same commit drew two different cores under two Python and numpy versions.
     - a figure that a fresh clone cannot reproduce
     - The placement as tables (D6) and pinned versions.
     - polygons compared between two interpreters
     - Met: ``requirements.txt`` pins the versions that CI installs (commit 8667e1a), and with the placement as tables (D6) Python 3.11.7 and 3.13.5 draw the same 35,655 polygons and 16 labels, where the old script drew 856 polygons differently under 3.13.5 (design notes 13).


6 Review of the changes after the second landing
================================================

The plan's answer to section 5 was read once more against the specification, the landed netlists and the kit's corner files, by calculation. The table below gives each finding and its status.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 15 15

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - W1
     - The controller keeps the highest code that reads late, so a flip at the knee keeps a code below it.
     - search_error, reverse_searched margin
     - Place the flip about half a code above the tt best-PCE code, and judge the kept code.
     - ``truth`` prints the kept code; ``search``, ``top``
     - Open. ``truth`` now prints ``kept_code`` (design notes 5.12). The latch is unchanged.
   * - W2
     - No resistor-and-capacitor discharge holds a fixed slope over these corners.
     - function_corners, reverse_searched
     - Take the trip's slope from capacitor ratios and the carrier or controller clock.
     - ``truth`` on the extraction at three corners
     - Open.
   * - W3
     - Centring alone cannot hold every sample while the corner knees span 10 codes or more.
     - knee_margin, reverse charge at the best code
     - Narrow the corner span first.
     - ``sweep`` on the extraction
     - Open. The span is 9 codes on the extraction over both sides' nominal knees after the three redraws (design notes 11.8, 11.10 and 11.12), against the 6 that centring needs, and under mismatch the knees of the drawing of 11.10 run from code 3 at ff_hot to past code 15 at ss_cold (design notes 11.11).
   * - W4
     - A knee margin of 1 does not keep the search off code 0.
     - function_corners
     - Raise the margin's bound once the span allows, and allow no rail code in any sample.
     - ``knee_margin``, ``make top-mismatch``
     - Open. The pending row ``top-mismatch`` lists the sample that ended on code 0.
   * - W5
     - ``truth`` and ``sweep`` run ff_hot at 1.8 V, while the whole circuit calibrates at 1.5 V.
     - reverse_searched at ff_hot
     - Fit the trip at 1.5 V and show that it holds at 1.8 V.
     - ``truth`` at ff_hot at both supplies
     - Open. The extraction's no-sample sweep was run at ff_hot at both supplies (design notes 11).

7 Findings against the documents and the trim step
==================================================

The landed datasheet and DAC were read against the specification once more. The table below gives each finding and its status.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 15 15

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - F1
     - The datasheet claimed the reset window under mismatch and a clamp limit in any strong field.
     - documents
     - State both as seen, and the skewed corners' failed start.
     - datasheet 2.3, 2.6 and 4
     - Fixed in the documents.
   * - F2
     - The trim's step at the comparator input is 5.5 to 7.8 mV on average, against the specified 3 mV.
     - dac_step, knee_margin
     - None kept. Three cuts near 3 mV lost knee margin.
     - ``dac_step``, ``sweep``
     - Unmet, listed (design notes 4.14).
