Design review
=============

Four reviews, each working concrete failing cases from the
specification and the plan under review alone, found the cases below. The table keeps each
case that held for the plan, its severity, what was done about it, and the test
or run in this project that covers it. Where a run has not been built yet, the
row says so and the item is listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A 250 fF auto-zero coupling capacitor freezes about 260 to 300 uV of kT/C
       on the summing node at 125 C, above the 200 uV noise limit.
     - Serious
     - No coupling capacitor. The summing node is the stage-1 gate and is
       auto-zeroed directly.
     - ``benches/noise.sp`` integrates the .noise of each summing node at the end
       of phase 1 and refers it through the charge transfer.
       ``tests/test_noise.py`` checks the integration on an RC against kT/C.
   * - R2
     - With only stage 1 auto-zeroed, stage 2 sits open loop in phase 1 and turns
       stage 3 on, pulling the outputs off VCM and drawing current.
     - Serious
     - Stage 3 gates are held at their off rails in phase 1 through hold devices,
       behind transmission gates from the resistor ends, so the resistor never
       sees VDDR across it.
     - ``benches/gain.sp`` and ``benches/function.sp`` print the differential
       output, the output common mode and the VDDA current at the end of phase 1
       (``p1_out_mv``, ``p1_cm_mv``, ``p1_idd_ua``).
   * - R3
     - At ss, 1.08 V, -40 C the minimum-length thresholds add up to more than the
       supply, so self-biased stages and mid-supply switches starve.
     - Serious
     - Stages 1 and 2 use L = 0.3 um (Vtn + abs(Vtp) = 0.86 V at ss_cold, against
       1.07 V at minimum length); mid-supply switches use L = 0.5 um; stage 3
       keeps the minimum length.
     - ``make review``: the operating-point table at five corners and the switch
       on-resistance sweep at ss_cold (``review/results``). Settle, gain and
       function run at ss_cold in sign-off.
   * - R4
     - No single dead-zone resistor gives a dead zone at every corner, because the
       self-biased stage-2 current and the needed drop scale differently.
     - Serious
     - A dead-zone bias block adds a replica-controlled current to stage 2. In this
       first cut its share is small and stage 2 is still mostly self-biased; the
       corner spread is recorded, not yet closed (drop 0.19 V at ss_cold against
       0.91 V at ff_hot in the operating-point table).
     - ``make review`` operating-point table (stage-3 idle current and dead-zone
       drop at five corners); the stability and gain rows at every corner.
   * - R5
     - With the bottom plates shorted and floating, the common-mode loop is five to
       six times the differential one and may limit-cycle.
     - Serious
     - Each bottom-plate node carries 0.7 pF of cap_cmim to VSSA, charged by the
       input in phase 1.
     - ``benches/stability.sp`` includes a 100 mV step of the input common mode.
   * - R6
     - In power-down, the output reset ties the outputs to VCM while VDDR is
       clamped, forward-biasing stage-3 junctions through the VCM pin.
     - Serious
     - In power-down every switch to VCM, OUT or a summing node is open, the
       outputs are clamped to VSSA, and every ring-amplifier n-well is on VDDA.
     - ``benches/pdcurrent.sp`` sums the current of VDDA, VDDD, VCM, VINP and
       VINN at ff_hot and prints each pin.
   * - R7
     - The settling budget did not close at ss_cold once the slow-corner clock path
       and the charge of a load that holds the opposite sample were counted.
     - Serious
     - The budget was rebuilt at ss_cold with 2 ns of margin and stage 3 sized for
       the slewing charge.
     - ``benches/settle.sp`` (with ``benches/measure.py``) prints the CLK-to-phase-2
       delay and the end of slewing of each step.
   * - R8
     - TRIM is refreshed only in phase 2, so it cannot settle while auto-zero is
       held after power-down.
     - Serious
     - A switch ties TRIM to VCMB while HOLD is high, and READY waits four
       amplify phases after the hold so that the common-mode feedback has
       settled (2 + 8 + 4 cycles).
     - ``benches/wakeup.sp`` runs 26 cycles after the release and judges the
       differential and common-mode outputs against cycles 25 and 26.
   * - R9
     - Without a reset the sequencer can wake up counting done, with READY high
       before the outputs are valid.
     - Serious
     - RST_N must be held low until both supplies are in range.
     - ``benches/startup.sp`` holds RST_N low through the 200 ns ramp, and a READY
       before the outputs settle fails. The Icarus reset test releases reset with
       PD already low.
   * - R10
     - The first CPU estimate put CI at 42 minutes on 8 cores before the flow.
     - Minor
     - Budgets are counted in clock cycles, and each bench's CPU time is logged.
     - ``scripts/bench_times.py`` in the CI log; ``make cpu`` measures CPU seconds
       per cycle at ss_cold.
   * - R11
     - The MIM mismatch was under-budgeted.
     - Minor
     - Every unit capacitor is its own instance, and the gain budget counts 0.25 %
       at 3 sigma.
     - The row ``gain_error_mismatch`` draws 20 samples at every corner, on the
       schematic only; sign-off does not run the drawn core with mismatch, which
       misses the row at tt.
   * - R12
     - A hard power-switch turn-on into the VDDR decoupling draws tens of mA.
     - Minor
     - The power switch turns on slew-limited (VDDR rises in 19 to 38 ns).
     - ``tests/blocks/bias_tb.sp`` feeds VDDA through 1 nH and 0.2 ohm and
       prints the peak current and the dip. It is a block bench outside sign-off.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - At ss_cold a replica that sets the whole stage-2 current asks for almost no
       current, so stage 2 starves.
     - Serious
     - Stage 2 is a self-biased inverter with its own current at every corner; the
       replica only adds current through a starved branch, and dzbias has a
       minimum current of its own.
     - Project row ``stage2_current_cold`` (``optable.i_stage2_ua``, at least
       20 uA at ss_cold); settle at ss_cold.
   * - 2
     - A stage that wakes up in a wrong, still state passes wake-up and start-up
       benches that compare outputs only with their own final value.
     - Serious
     - Both benches drive plus and minus 0.8 of full scale on alternate cycles and
       require the settled swing within 6 mV of eight times the input and the
       output common mode within 30 mV of VCM, or they report 41 cycles.
     - ``benches/measure.py cycles``; ``tests/test_measure.py`` has a stuck stage
       and an off common mode, each of which must give 41.
   * - 3
     - Switch charge can leave the output common mode tens of millivolts off VCM
       while every row is met.
     - Serious
     - The trim device is as strong as the stage-1 nMOS, so the common-mode
       feedback can pull the charge out. The function bench prints the worst
       output common-mode error at the sampling edges.
     - Project row ``output_common_mode`` (``function.cm_error_mv``, at most 30 mV)
       in ``signoff/pitra.toml``.
   * - 4
     - Settling and model agreement are judged on the schematic, so layout
       parasitics on the stage-2 and stage-3 gates can push the real stage past
       10 ns unseen.
     - Serious
     - Not built yet: after layout, settle and model run with the extracted
       ringamp, dzbias and cmfb in the full stage.
     - ``signoff/pending`` keeps the extracted settle and model runs open.

Third review: the coupled stage-2 bias
--------------------------------------

The bias plan in ``doc/ringamp_bias.rst`` was reviewed by hand from the
specification and the plan alone, against the kit's model files. The plan was
not built into the product circuits. Cases 1, 3 and 6 withdrew it, and the
ring amplifier keeps the self-biased stage 2 of the first cut until a plan that
survives its review is found.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - At ff_hot the drop that puts stage 3 at its 100 nA thresholds is 1.03 V of
       1.31 V, which leaves 0.14 V for each stage-2 device, less than the 0.2 V
       of the first cut that creeps. The best swept points sat 0.1 to 0.26 V
       below the plan's own target at every corner.
     - Serious
     - The target must name a stage-3 idle current per half and cap the drop at
       VDDR less two saturation voltages of stage 2. The plan was withdrawn.
     - Settle bench at ff_hot (first cut, 39.5 ns) and the exploration runs in
       ``doc/design_notes.rst``.
   * - B2
     - Threshold mismatch of a 2/0.13 um stage-3 nMOS against its replica is
       10.8 mV sigma, 35 mV at 3 sigma with the pMOS, before any mirror error,
       against a drop that must hold within a few tens of millivolts.
     - Serious
     - Replica and mirror devices of at least 2 um2, common-centroid, and a drop
       tolerance checked by a mismatch run.
     - Project row ``ringamp_lock`` (ring-amplifier bench, 20 samples at
       ss_cold and ff_hot), missed and listed.
   * - B3
     - With both stage-2 gates on sampled biases, the resistor ends are two fixed
       currents in series in phase 1 and run to a rail, so stage 3 starts phase 2
       with up to 0.35 V of overdrive in a direction set by mismatch.
     - Serious
     - Tie the resistor ends to the replica's stage-3 gate levels in phase 1. The
       plan was withdrawn.
     - Not built. The 14.8 ns quarter-scale result at tt in the exploration is
       consistent with it but was not traced to it.
   * - B4
     - The binding settling rows stay open in the exploration: 14.8 ns at quarter
       scale at tt, 19.3 ns at ss_hot, no lock at ss_cold, and ff_cold and
       quarter scale at ff were not run with the larger stage 3.
     - Serious
     - Every candidate is run at both step sizes at all five corners before it is
       built.
     - Settle bench at five corners; ``make crossings``.
   * - B5
     - Sizing stage 1 three times wider for ss_cold puts stage 1 alone at 1.6 mW
       at tt, and a series regulator for stage 1 leaves under 0.1 V of headroom
       at ss_cold.
     - Serious
     - Any stage-1 change must keep the tt current inside the 1 mW budget and be
       shown at ss_cold.
     - Power row at tt (0.93 mW, met).
   * - B6
     - Stage-2 gates held on a stored bias from an outside string make the
       capacitor-coupled, externally biased ring amplifier, not the self-biased
       one that the specification names.
     - Serious
     - Stage 2 stays DC-coupled to N1. The plan was withdrawn.
     - ``circuits/ringamp.spice`` (stage 2 gates on N1).
   * - B7
     - 150 fF coupling capacitors against 35 to 120 fF of stage-2 gate load lose
       about 30 % of the stage-2 transconductance.
     - Minor
     - Withdrawn with the plan.
     - None.
   * - B8
     - The 0.5/0.13 um bias gates conduct through one device only at ss_cold, 20
       to 35 kohm, which leaves 6 to 18 % of the last bias on the gate node.
     - Minor
     - Withdrawn with the plan.
     - None.
   * - B9
     - The plan's ss rows took VDDR as 1.08 V without the power-switch drop, and
       its replica string at ss_cold carries about 2.5 uA, not none.
     - Minor
     - Corrected in the next plan.
     - None.

Fourth review: the regulated drop
---------------------------------

The second bias plan in ``doc/ringamp_bias.rst`` was reviewed from the
specification and the plan alone. The reviewer rebuilt stage 2, the rewired
branch, the replica and the two loops from the plan's sizes in plain ngspice
decks against the kit's models (not kept in the project); its stage 2 came
within 5 % of the plan's corner table. The plan was withdrawn before any of it
was built, and the first-cut ring amplifier stands.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - The N1-gated devices in series with the bypass sources pass about 5 %
       of the stage-2 current: fully on at ff_hot they take 12 and 13 uA a
       half and the drop falls from 0.97 to 0.94 V, against 110 to 125 uA
       needed for 0.42 times VDDR (62 to 70 uA at ff_cold). Devices wide
       enough add 2.0 to 3.3 um2 of gate to N1 at every corner.
     - Serious
     - Withdrawn. A next plan drops or resizes the N1-gated devices and runs
       tt settling with the added N1 load.
     - The reviewer's DC sweeps of stage 2; not a project run.
   * - D2
     - The replica's stage 1, input on output, loads the node that the balance
       OTA drives with 0.9 to 1.6 kohm, so the loop gain is 1.8 at tt and
       0.12 at ff_hot. The replica midpoint sits 53 to 84 mV below VCM, and
       single-ended sensing doubles that error in the drop.
     - Serious
     - Withdrawn. Drive a stage-2-only replica from the OTA and sense the drop
       differentially.
     - The reviewer's dead-zone bias operating point at five corners.
   * - D3
     - With D2 fixed, the balance loop limit-cycles at ff_hot (drop 0.28 to
       0.78 V after 1.5 us). 5 pF on its gate settles it in 342 ns, 20 pF in
       794 ns, beyond the 20-cycle wake-up, with DZBN overshooting to 1.02 or
       1.30 V.
     - Serious
     - Withdrawn. A dominant pole on the balance loop, a slower drop loop, and
       DZBN held low until the balance loop has settled.
     - The reviewer's power-up transients; the wakeup row would cover it.
   * - D4
     - The target 0.42 times VDDR is 0.50 V at tt, under the tt self-biased
       drop, so the bypass runs at 4 to 8 uA a half at tt and lowers the drop
       to 0.47 to 0.49 V, where the resistor runs above give 10 to 11 ns.
     - Serious
     - Withdrawn. A target above the tt drop (about 0.45 times VDDR) and an
       OTA that can take DZBN to VSSA.
     - Settle bench at tt (9.42 ns with the first cut); resistor runs in
       ``doc/design_notes.rst``.
   * - D5
     - Stage 1 at 1.3 times with loads at 0.7 times adds 92 uA at tt, and the
       new dead-zone bias 113 uA, so power reaches about 1.19 mW at tt.
     - Serious
     - Withdrawn. Stage 1 unchanged and a dead-zone bias of about 40 uA.
     - Power row at tt (0.93 mW with the first cut).
   * - D6
     - Nothing in the plan closes the ss corners: no current around the
       resistor brings ss_hot under 17 ns, the trim change with extra resistor
       current leaves ss_cold at 24 to 35 ns, and a 1.27 times stage-1 current
       would give about 13.5 and 19 ns at best.
     - Serious
     - None in this plan. The ss corners need a plan of their own; the settle
       rows stay in ``signoff/pending``.
     - Settle bench at ss_hot and ss_cold; runs in ``doc/design_notes.rst``.
   * - D7
     - 40 mismatch samples at ff spread the regulated drop by 23 mV sigma
       (0.547 to 0.634 V at ff_hot), dominated by the 1.5/0.13 um bypass nMOS.
     - Minor
     - Bypass sources and their bias generator at L of 0.5 um or more, the
       replica from the same unit devices.
     - Project row ``ringamp_lock`` would cover it once built.
   * - D8
     - The ideal-current runs that close the ff corners correspond to drops of
       about 0.65 to 0.67 V, not the 0.55 V the target gives there; no ff run
       exists at the plan's target.
     - Minor
     - Run both ff corners at the chosen target before fixing it.
     - Not run.

