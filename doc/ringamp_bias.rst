Ring-amplifier bias over PVT
============================

This is the plan for the second bias of the Pitra ring amplifier, as it was
reviewed. The first cut meets its rows at tt only, and this plan replaced its
self-biased stage 2. The review withdrew it (third review in
``doc/design_review.rst``), so it was never built into the product circuits.
It is kept because its measurements and its faults bound the next plan. The
figures below come from the runs named beside them.

What the first cut does at the corners
--------------------------------------

Stage 2 is a pMOS and an nMOS inverter half (9/0.3 um and 4.5/0.3 um) whose
gates are both on the stage-1 output N1, with a 5.6 kohm rsil resistor between
their drains. In amplify the loop holds N1 near the stage-1 trip point, so the
stage-2 current is the crowbar current of an inverter at its trip point, and
the dead-zone drop is that current times the resistor. Stage 3 (1.33/0.13 um
pMOS, 0.5/0.13 um nMOS) is driven from the resistor ends, and a small pair from
taps at a quarter and three quarters of the resistor finishes the settling.

The operating-point table (``make review``, schematic, 40 ns held in amplify)
gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Stage-2 current (uA)
     - Drop (V)
     - Full-scale settling (ns)
   * - tt
     - 93
     - 0.52
     - 9.4
   * - ss_hot
     - 50
     - 0.42
     - 17.2
   * - ss_cold
     - 33 to 43
     - 0.19
     - 36.1
   * - ff_hot
     - 142
     - 0.91
     - 39.5
   * - ff_cold
     - 182
     - 0.71
     - 12.8

The settling figures are from the settle bench in the last sign-off run
(schematic). At ff_hot the drop leaves about 0.2 V for each stage-2 device, so
both are in triode, the loop gain collapses and the output creeps. At ss_cold
the loop rings and the common mode limit-cycles.

The stage-3 need
----------------

The minimum-length thresholds taken at 100 nA for a 1/0.13 um device (plain
ngspice DC sweep of sg13_lv_nmos and sg13_lv_pmos at each corner) add up to:

.. list-table::
   :header-rows: 1

   * - Corner
     - Vtn + abs(Vtp) at L = 0.13 um (V)
     - VDDR less that sum (V)
   * - tt
     - 0.64
     - 0.55
   * - ss_hot
     - 0.59
     - 0.49
   * - ss_cold
     - 0.92
     - 0.16
   * - ff_hot
     - 0.28
     - 1.03
   * - ff_cold
     - 0.64
     - 0.67

For stage 3 to idle at a fixed small current, the dead-zone drop must follow
the last column to within a few tens of millivolts. The self-biased current
cannot do this, because it follows the strength of stage 2 and not the
thresholds of stage 3.

Proposed bias
-------------

1. The stage-2 gates are coupled from N1 through two cap_cmim of about 150 fF.
   In phase 1, while AZ holds N1 at the stage-1 trip point, small transmission
   gates tie the pMOS gate to DZBP and the nMOS gate to DZBN. In phase 2 the
   gates follow N1 with that offset. The stage-2 current at balance is then set
   by DZBP and DZBN alone, and no longer by the stage-1 trip point. Stage 2 keeps
   its full transconductance at every frequency during the amplify phase,
   because nothing is in series with its devices.
2. The dead-zone bias makes DZBP and DZBN from a replica string across VDDR: a
   diode-connected stage-3 pMOS replica, an rsil replica of the dead-zone
   resistor and a diode-connected stage-3 nMOS replica. Its current is
   (VDDR - Vsg3 - Vgs3) / Rrep, so the drop that it asks of stage 2 follows the
   stage-3 thresholds. Mirrors copy that current into diode-connected replicas
   of the stage-2 halves, whose gates are DZBP and DZBN. A long-channel floor
   keeps a minimum current where the replicas leave none (ss_cold).
3. Stage 3 grows to about 4/0.13 um pMOS and 2/0.13 um nMOS, so that it slews
   the 0.33 pC of a full-scale step in about 1.3 ns.

Exploration runs
----------------

These runs used the whole stage (settle bench, schematic) with the stage-2
gate coupling of item 1, and an ideal reference current ``iref`` into the
stage-2 replicas in place of the replica string, swept by hand at each corner.
The stage-2 current is four times ``iref``. They are not kept in the project.

.. list-table::
   :header-rows: 1

   * - Corner
     - Best iref (uA)
     - Full-scale settling, first-cut stage 3 (ns)
     - Full-scale settling, 4/2 um stage 3 (ns)
   * - tt
     - 20
     - 11.3
     - 9.8 (quarter scale 14.8)
   * - ss_hot
     - 10
     - 19.9
     - 19.3 (quarter scale rings)
   * - ss_cold
     - none
     - 24 to 39 (limit cycle)
     - 39.5 (limit cycle)
   * - ff_hot
     - 30
     - 8.7
     - 6.6
   * - ff_cold
     - 30
     - 8.3
     - not run

The best reference rises from the slow to the fast corners, as the replica
string predicts. The fast corners close. The slow corners do not: with the
stage-1 current at a third of its typical value (74 uA at ss_cold), stages 1
and 2 react too late for a stronger stage 3, and the loop rings. The next step
is to regulate the stage-1 current as well, or to size stages 1 and 2 for
ss_cold, and then to build the replica string.

Costs
-----

* Each half gets two more floating nodes (the stage-2 gates), whose kT/C is
  sampled in phase 1 and seen at the summing node divided by the stage-1 gain.
  The noise bench must add them.
* The bias switches inject the same charge every cycle, which shifts the
  stage-2 bias by a few millivolts but leaves no memory between cycles.
* In phase 1 both stage-2 halves are fixed currents in series, so the resistor
  ends float to where the mismatch puts them, while stage 3 is held off.

Outcome
-------

The review found the plan serious on six counts. The coupled gates make the
capacitor-coupled, externally biased ring amplifier rather than the self-biased
one of the specification, the ff_hot drop target leaves stage 2 in triode, and
the resistor ends start phase 2 at a rail. The ring amplifier keeps the first
cut's stage 2.

Runs on the first cut itself (settle bench, whole stage, schematic) then showed
what the next plan must address at ss_cold:

* The quarter-scale step limit-cycles in common mode, 272 mV peak to peak
  against 37 mV differential. TRIM follows the output common mode through the
  sense capacitors with a ratio near 0.8 and drives trim devices as strong as
  the stage-1 nMOS, so the common-mode loop gain is about five times the
  differential one. A 2 pF capacitor on TRIM cut its swing to 11 mV but left a
  98 mV common-mode limit cycle and 33 mV of differential ripple.
* A weaker trim device (1.5 um for 6 um), a resistor from 0.7 to 1.6 times its
  length, and a tap pair half as wide all left ss_cold unlocked. A 1.8 pF
  bottom-plate load stopped the ss_cold operating point (timestep too small). A resistor at 0.7 times its length gave 5.6 ns at ff_cold and
  22.6 ns at ff_hot, but 11.6 ns at tt.
* The loop-gain table (``review/results/loopgain.txt``) puts numbers on both:
  the common-mode loop runs 13 to 14 dB above the differential one at every
  corner and has 1 degree of phase margin at ss_cold, and the differential loop
  gain at ff_hot is 24 dB against 45 dB at tt. The next plan starts from these
  two figures.

Second plan: a regulated drop
-----------------------------

The fourth attempt (``doc/design_notes.rst``) found that the drop which
settles fast stays near 0.42 times VDDR at tt and at both ff corners, with the
stage-2 drains 0.33 to 0.40 V from their rails, and that an ideal current
taken out of N2P and returned into N2N (90 uA a half at ff_hot, 40 uA at
ff_cold, none at tt) closes both ff corners without touching tt. The second
plan built on that:

1. The starved branch of each half is rewired to take current around the
   resistor, a pMOS source on DZBP into N2N and an nMOS sink on DZBN out of
   N2P, each still behind its N1-gated device.
2. dzbias holds a quarter-width replica of one half at balance (stage 1 with
   its input on its output, stage 2, a resistor four times as long) and two
   loops. A five-transistor OTA sets the replica's stage-2 gate so that the
   replica resistor's midpoint sits at VCM, and a second OTA drives DZBN and
   DZBP so that the replica's drop is 0.42 times VDDR from an rsil divider.
3. The common-mode loop gets 1 pF from TRIM to VSSA and a 3 um trim device,
   and stage 1 is 1.3 times wider with its loads at 0.7 times.

Its review (fourth review in ``doc/design_review.rst``) rebuilt the circuits
from the plan's sizes and found it serious on seven counts: the N1-gated
devices pass about 12 uA where 110 to 125 uA are needed at ff_hot, the
replica's stage 1 loads the balance loop to a loop gain of 0.12 at ff_hot, the
loops have no compensation and oscillate once that is fixed, the drop loop
stays on at tt and lowers the tt drop to 0.47 to 0.49 V, the tt power comes to
1.19 mW, nothing in the plan closes the ss corners, and a 40-sample mismatch
run spreads the drop by 23 mV sigma at ff. The plan was withdrawn before any
of it was built.

A reworked plan keeps the regulation but changes its parts: a replica of stage
2 alone driven by a compensated OTA, the drop sensed differentially against a
target above the tt drop (about 0.45 times VDDR), bypass sources of at least
0.5 um length sized for 125 uA without loading N1, and a dead-zone bias of
about 40 uA. The ss corners need a plan of their own, because neither the drop
nor the trim change moves them under 17 ns.
