.. ---------------------------------------------------------------------------
.. design_review.rst  plan review findings and their status
.. ---------------------------------------------------------------------------

=====================================
merganser-rect design review findings
=====================================

1 Review
========

The plan was reviewed before design work by reviewers who had no part in it and who read only the specification, the plan and the locked limits. Each finding was worked out by hand calculation, with a concrete failing case, and the plan was fixed before the first circuit was written. A second reading of the plan against the specification added case S1. No limit was eased for any of them.

2 Findings
==========

The table below gives each finding, its severity, the fix carried into the design, and the run that shows the fix. The status column gives what the CI run of the sign-off configuration showed on the schematic netlists, unless it names another run.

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
     - Met for reverse charge: 1.11, 1.32 and 1.88% worst best-code figure over 8 samples at tt, ss_cold and ff_hot (untrimmed up to 10.8% at ss_cold). The delay target is missed: 3.12 to 3.37 ns at tt and 3.43 to 3.73 ns at ss_cold (sweep). The offset sigma is about 6 mV (12 seeds, a scratch run of the comparator deck), over the 4 mV of the plan.
   * - R2
     - The search started while ``vdc`` was still rising and trimmed side A about 1.2 LSB off at tt and 3 LSB at ss_cold.
     - search_error
     - The controller waits 32 clocks after release. ``top`` reruns from field-on with the induced voltage held.
     - ``top`` prints ``vdc`` at each step, ``search``
     - The 32-clock wait is in the controller and ``top`` prints ``vdc`` at each step. During the search ``vdc`` sits at 1.40 to 1.41 V, 6% under its settled 1.49 V, because the latch draws about 20 uW while enabled (design note 6.2). Open.
   * - R3
     - With one ``vdc`` port the bias row could not separate the final drivers, and 14 uW of bias plus 11 uW of drive exceeds 24 uW.
     - bias_power
     - Port ``vdrv`` feeds only the final inverters and is measured apart.
     - ``top.bias_uw`` with ``vdrv_uw`` beside it
     - Met: ``bias_uw`` 13.3 uW at tt with ``vdrv_uw`` 8.5 uW beside it.
   * - R4
     - The controller draws nothing in ngspice, but about 5.5 uW on silicon, so PCE read about 2.3 points high.
     - honest figure
     - The controller gates its own clock after ``cal_done``. The flow's power estimate is printed beside PCE.
     - ``flow`` power figure
     - Open: the controller's flow is not built, so there is no power estimate yet.
   * - R5
     - A MOS-diode bridge settles near 1.18 V at ss_cold in the field that holds 1.5 V actively, below the POR release, so the tag never starts.
     - function, startup
     - Each comparator enables itself at code 8 once its own bias is valid, from 1.0 V at ss_cold.
     - ``top`` at ss_cold, and a recorded reset-during-operation run
     - Partly shown: ``top`` starts from an empty store and calibrates at ss_cold (ready in 16.2 us). The bias-valid signal rises at 0.75 V on a slow ramp (scratch run). The reset-during-operation run has not been made.
   * - R6
     - A diode-stack release level drifts about 0.4 V over the corners, wider than the 1.1 to 1.4 V window.
     - por_release
     - One nfet_01v8 drop plus a res_high_po carrying a PTAT current.
     - ``por`` at three corners
     - Met: release at 1.241, 1.206 and 1.281 V at tt, ss_cold and ff_hot, and 1.142 to 1.361 V at the temperature crossings. The release sigma is 60 mV at tt, which stays listed.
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
     - Met for the rows: 60.8 to 68.0 degrees at 2 uA and about 84 degrees at 2 mA, and the field-on case settles at 1.88 V. The store overshoots to 2.19 to 2.51 V at field-on in a strong field, which stays listed.
   * - R9
     - Ripple on 100 pF is about 48 mV peak to peak at ff_hot, so a 2% band on raw ``vdc`` left 6 mV.
     - function rows
     - ``top.ok`` judges the cycle mean of ``vdc`` once it has settled within 0.5%, and prints the ripple.
     - ``top``
     - Met: the cycle mean settles at 1.492, 1.492 and 1.497 V with 37.9, 33.4 and 43.9 mV of ripple at tt, ss_cold and ff_hot.
   * - R10
     - A DAC whose draw grows with code pulls the best-PCE code 5 to 7 codes low, and a latch sampled 0.3 ns after gate-off reads late at ideal timing.
     - search_error
     - Current-steering DAC with equal draw at every code. Latch null placed at the zero-current turn-off. PCE sweep codes run from one settled state, the centre code twice, with a fitted peak.
     - ``search``
     - Partly met: the DAC steers its current, but the core's bias still moves by about 3% between codes 0 and 15. The ``search`` repeat run of the searched code gave the same PCE to the printed digits. The latch rails the search to code 15 at every corner, while the fitted best-PCE codes are 6.75 and 6.52 at tt, so ``search_error`` reads 8.48 LSB and stays listed.
   * - R11
     - Two 150 fF gates at 1.5 V and 13.56 MHz draw 9.2 uW, about 10.4 uW with the drivers' own drains.
     - margin
     - Gate-drive budget raised to 10.4 uW.
     - ``top.vdrv_uw``
     - Met: ``vdrv_uw`` 8.5, 7.9 and 9.2 uW at tt, ss_cold and ff_hot.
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
     - Open: ``reverse_searched`` is met at every corner (1.49, 1.73 and 1.78%) without mismatch. Under fixed-seed mismatch at tt (``signoff sim bench/long/top_mismatch.toml top --corner tt --samples 4``, schematic) the whole circuit works in all 4 samples (PCE 80.06 to 80.34%, reverse charge 1.49 to 1.53%), but the searched side-A code is 15, 7, 15 and 3 and side B rails to 15 in every sample, so the search follows the latch's offset and not the best-PCE code. ss_cold and ff_hot were not run under mismatch, and the latch's second cut is not yet in the circuit.
