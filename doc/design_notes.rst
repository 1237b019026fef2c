Design notes
============

Each note is a failure met while building the first cut of the stage, with its
cause and the fix. Figures name the run that gave them. Runs marked "prototype"
used a one-half deck with ideal bench switches around the ring amplifier; they
are not kept in the project, because the whole-stage benches replaced them.

Ring amplifier
--------------

Wide single-finger devices simulate wrong
   A 32 um pMOS drawn as one finger carried 2 uA where a 16 um one carried
   40 uA at the same bias (tt, 27 C, plain ngspice on the kit's sg13_lv_pmos).
   Single fingers above about 14 um leave the model's valid range. Every device
   in the project keeps fingers at 10 um or less, with ``ng`` or ``m`` and the
   kit's junction formulas for the finger count. Three clock-driver pMOS (14,
   20 and 36 um) were found as single fingers after the first whole-stage runs
   and were split; the clock generator bench then gave 0.98 ns from CLK to
   phase 2 and 0.94 uA in power-down at ff_hot.

A stage-2 current set by series current sources rings
   The first stage 2 had the dead-zone bias mirrors in series with its
   devices, so the replica set the whole stage-2 current. In the prototype the
   output then rang rail to rail with a period of about 5 ns, and with milder
   mirrors it still left 20 to 60 mV of ripple. The mirrors make stage 2 a
   current-source-loaded stage with a gain in the hundreds, which moves its
   output pole far below the loop crossover. Stage 2 is now a self-biased
   inverter pair around the dead-zone resistor, and the dead-zone bias adds its
   current through a small starved branch in parallel.

An added current sink clamps the stage-3 drive
   Adding the replica current with plain sources at the resistor ends settled
   in 7 to 10 ns in the prototype, but the sink at N2N kept N2N at least
   ``I R`` below VDDR, so the nMOS of stage 3 never turned fully on after an
   overshoot. The added current now flows through devices gated by stage 1,
   which turn off with their half of stage 2.

A pMOS pass device cannot pass a low stage-3 gate
   With a single pMOS between N2P and the stage-3 pMOS gate, the gate stuck
   near 0.47 V when N2P fell, one threshold above ground. Both pass devices are
   now transmission gates driven by EN and ENB.

Holding the resistor ends would short VDDR through the resistor
   Holding N2P at VDDR and N2N at VSSA in phase 1 puts VDDR across the dead-zone
   resistor, 240 uA at 5 kohm. The hold devices sit on the stage-3 side of the
   pass gates instead.

Long stage-1 devices make the loop too slow
   With L = 1 um in stages 1 and 2 the prototype output oscillated rail to rail
   at about 200 MHz: the stage-1 output took about 1 ns to swing, against an
   output slew of 0.5 V/ns. L = 0.3 um (Vtn + abs(Vtp) = 0.86 V at ss_cold
   from the threshold sweep) with a small diode load on N1 fixed it.

Too small a dead zone leaves stage 3 conducting
   A 5 kohm resistor gave 0.1 V of drop at tt against the 0.34 V that stage 3
   needs to turn off (1.2 V less the two minimum-length thresholds), so both
   stage-3 devices conducted about 150 uA at rest and the loop oscillated. The
   resistor went to 8.3 kohm, and later to 5.6 kohm with a wider stage 2 (see
   the settling note below).

Output common mode 45 mV above VCM
   The first whole-stage function run (tt) left the output common mode 41 to
   49 mV above VCM. Switch charge shifts both summing nodes, and a trim device
   of 0.5/1 um could not pull that out through the common-mode feedback. The
   trim device was made as strong as the stage-1 nMOS (now 6/0.3 um), and the
   function run at tt gave 8 mV, 4 mV with the present sizes.

Slow final settling
   The whole-stage settle bench at tt (schematic) first gave 16.9 ns for full
   scale and 18.9 ns for quarter scale, against 10 ns. The output slewed in
   about 4 ns, overshot by about 25 mV per side, and then crept back, because
   stage 3 sat deep in its 0.6 V dead zone and only sub-threshold current
   corrected the last millivolts. A smaller resistor settled faster but rang.
   Attempts: (1) R = 12.4 kohm, stage 1 at L = 0.5 um, prototype 11 to 12 ns
   single-ended, but 26 mV errors in the whole stage; (2) R = 8.3 kohm, stages
   1 and 2 at L = 0.3 um, 16.9 ns; (3) the same after the clock drivers were
   split, 21.4 ns; (4) the present design, 9.4 ns full scale and 8.9 ns quarter
   scale at tt (settle bench through ``signoff sim``). The fix splits the
   dead-zone resistor into three segments and drives a small stage-3 pair
   (XM4P, XM4N) from the inner taps, enabled in phase 2 only. The large pair
   slews and stops about 120 mV short, and the small pair, with a smaller dead
   zone and a loop crossover near 60 MHz, removes the rest. A 20 % wider small
   pair leaves a 1 to 3 mV bump above final and takes 12 ns; 10 % narrower
   takes 11 ns. On the way, a small pair added to the old sizes doubled the
   overshoot (55 to 61 mV), because the stage-1 and stage-2 poles sat at 105
   and 130 MHz; stage 1 was doubled, with a diode load six times wider (gain
   about 6, pole near 260 MHz), and stage 2 made 1.5 times wider with a
   resistor of 5.6 kohm instead of 8.3, whose own 57 fF had set the stage-2
   pole.

The auto-zero did not finish in phase 1
   With stage-1 gain lowered to about 6, the 0.3/0.6 um auto-zero switch left
   the summing node 11 to 19 mV from N1 at the end of phase 1, and the memory of
   the last sample gave 25 to 44 mV of function error (tt, whole stage). The
   switch is now 1.2/2.4 um at L = 0.5 um. Its charge is the same every cycle,
   so only the output common mode sees it.

The ring amplifier limit-cycles at ss_cold and creeps at ff_hot
   The sign-off run at every corner (schematic) shows a 300 mV common-mode
   limit cycle at ss_cold and a gain error of -32 % at ff_hot, where the outputs
   are still moving when they are sampled. The operating-point table
   (``make review``) gives the causes. At ss_cold stages 1 and 2 carry a third
   of their typical current, so their delay grows faster than stage 3's slew
   falls, and the dead-zone drop is only 0.19 V; the common mode, whose
   feedback factor is about twice the differential one, goes first. At ff_hot
   the drop is 0.91 V of 1.32 V, both stage-2 devices are near triode, and the
   loop gain left is too small to finish. This is the corner work that follows
   the first cut; the replica in the dead-zone bias adds only 0.3 to 8 uA and
   does not yet hold the drop.

The operating point fails with floating TRIM
   Short benches that started awake, with AZ_HOLD low, left TRIM on capacitors
   alone at time zero, and some ss_cold runs stopped with "timestep too small"
   in the operating point. The benches now hold AZ_HOLD high until the first CLK
   fall, as the sequencer does, so HOLD ties TRIM to VCMB.

Bias over the corners
---------------------

These notes record the attempts at a ring-amplifier bias that holds at every
corner. None of them is in the product circuits yet, and the corner rows stay
in ``signoff/pending``. The runs were exploration copies of the circuits with
an ideal reference current in the dead-zone bias, swept by hand. The plan that
follows from them is in ``doc/ringamp_bias.rst``.

A forced current in one stage-2 half moves the balance point
   The nMOS half of stage 2 was fed from a node decoupled by 1 pF and pulled
   down by a fixed 60 to 100 uA, so that the drop no longer followed the
   stage-2 strength. In the ring-amplifier bench at ff_hot the output then
   settled 0.2 to 0.4 V from its target. The pMOS half, still on N1, must carry
   exactly the forced current, so the loop moves N1 to 0.7 to 0.8 V against a
   stage-1 trip point of 0.49 V, and the summing node carries the difference
   divided by the stage-1 gain. Both stage-2 gates were then coupled from N1
   through capacitors, with their bias sampled in phase 1.

Coupled stage-2 gates close the fast corners only
   With both gates coupled and a swept reference, the settle bench (whole
   stage, schematic) gave 8.7 ns at ff_hot and 8.3 ns at ff_cold against 39.5
   and 12.8 ns for the first cut, but 11.3 ns at tt against 9.4 ns, 19.9 ns at
   ss_hot, and a limit cycle at ss_cold for every reference from 5 to 30 uA.
   The best reference rose from 10 uA (ss_hot) to 20 uA (tt) and 30 uA (ff),
   as a stage-3 replica string predicts. A stage 3 three times wider (4/2 um)
   gave 6.6 ns at ff_hot and 9.8 ns for full scale at tt, but rang at quarter
   scale at tt and at both ss corners. Stages 1 and 2 carry a third of their
   typical current at ss_cold, so they react too late for a stronger stage 3.
   This is the third recorded attempt at the corner settling rows.

The common mode limit-cycles at ss_cold through TRIM
   In the settle bench at ss_cold (first cut, schematic) the quarter-scale step
   swings 272 mV peak to peak in common mode and 37 mV differentially, and TRIM
   swings 210 mV with it. The sense capacitors put about 0.8 of the output
   common mode on TRIM, and the trim devices are as strong as the stage-1 nMOS,
   so the common-mode loop gain is about five times the differential one. A
   2 pF capacitor on TRIM cut the TRIM swing to 11 mV but still left 98 mV of
   common-mode and 33 mV of differential limit cycle, so the differential loop
   at ss_cold is itself too close to the edge. Not fixed yet. Other runs that
   left ss_cold unlocked: a trim device of 1.5 um, a dead-zone resistor from 0.7
   to 1.6 times its length, and a tap pair half as wide.

One half locks without its dead zone at tt
   With the dead-zone resistor at a tenth of its length (the planted circuit
   slip), the ring-amplifier bench at tt still locks (0.004 mV of ripple,
   quarter scale in 5.6 ns), while the whole stage's common mode oscillates
   (181 mV peak to peak in the stability bench, 79 mV common-mode error and
   8.8 mV of error in the function bench). The half in its bench has no
   common-mode loop, and the common-mode loop is the weaker one. The planted
   slip is therefore caught by the typical function row, and the block bench's
   lock row cannot stand in for the stability row.

The common-mode loop has no phase margin at ss_cold
   The loop-gain table (``make review``, ``review/results/loopgain.txt``,
   schematic) breaks both outputs by double injection at the amplify-phase
   operating point. The common-mode loop gain is 13 to 14 dB above the
   differential one at every corner, from the sense capacitors and trim devices
   and the larger common-mode feedback factor, so it crosses unity at 132 to
   273 MHz against 13 to 58 MHz. Its phase margin is 43 degrees at tt, 46 at
   ss_hot and 1 degree (0.3 dB of gain margin) at ss_cold, where the internal
   poles are four times slower, which is the common-mode limit cycle of the
   settle and stability benches. The differential loop keeps 55 degrees and
   18 dB there. At ff_hot the differential loop gain is only 24 dB and crosses
   at 13 MHz, the stage-2 triode creep. The next attempt must bring the
   common-mode loop gain down to the differential one and lift the ff_hot
   loop gain, before anything else.

What moves the common-mode margin
   Loop-gain runs (``review/loopgain.sp`` on exploration copies of the
   circuits, schematic, not kept) give the common-mode phase margin at ss_cold
   for single changes:

   .. list-table::
      :header-rows: 1

      * - Change
        - Common-mode margin at ss_cold
        - Common-mode margin at tt
      * - none (first cut)
        - 1 degree, 0.3 dB
        - 43 degrees
      * - trim device 1.5 um for 6 um
        - 17 degrees, 5.4 dB
        - 55 degrees
      * - 2 pF from TRIM to VSSA
        - 29 degrees, 9.5 dB
        - 60 degrees
      * - 1 pF on TRIM and a 1.5 um trim device
        - 30 degrees, 9.9 dB
        - 61 degrees
      * - bottom-plate load 1.35 pF for 0.7 pF
        - 2 degrees, 0.6 dB
        - 43 degrees

   The differential loop stays near 50 to 55 degrees at ss_cold in each case.
   Attenuating the TRIM path is worth most of the margin, and the bottom-plate
   load very little. The 2 pF TRIM capacitor alone did not stop the transient
   limit cycle at ss_cold (98 mV, above), so about 30 degrees is not enough
   once stage 3 turns on, and a weaker trim device must still pull out the
   switch charge (first cut note on the output common mode).

Auto-zero leakage moves one half at 125 C
   In the ring-amplifier bench at ff_hot one half's output drifted 1.3 mV in
   23 ns after it had settled, at every bias tried, while N1 and the summing
   node held still. The off auto-zero switch (1.2/0.5 um nMOS, threshold near
   0.05 V at ff_hot) leaks 10 to 20 nA from N1 into the summing node, and the
   loop moves the output to hold the summing node. Both halves leak alike, so
   in the whole stage this is common mode. The block bench's row therefore
   judges the ripple at the end of a held phase, not the settling time.

The drop that works follows the supply, not stage 3
   Runs of the settle bench (whole stage, schematic) on exploration copies of
   the circuits, not kept, scaled the dead-zone resistor alone. At tt the first
   cut sits on a narrow optimum: 0.9 times its length gives 11.5 ns (a 4.4 mV
   overshoot), the drawn length 9.4 ns, 1.1 times 15.2 ns (a creep with a
   time constant near 2 ns) and 1.2 times 22.9 ns. An off 2/0.3 um pMOS on the
   resistor ends, which only adds capacitance there, moves tt to 12.0 ns. At
   ff_hot half the length gives 7.2 ns full scale and 5.7 ns quarter scale,
   because the drop falls from 0.91 to 0.60 V and each stage-2 device gets
   0.34 to 0.37 V; 0.6 times gives 13.6 ns and 0.7 times 22.6 ns. At ff_cold
   0.7 times gives 5.6 ns. At every good point the stage-2 drains sit 0.33 to
   0.40 V from their rails (tt, ff_hot, ff_cold), so the drop that works is
   about VDDR less 0.7 V, the cap of the third review's case B1, and not the
   drop that puts stage 3 at its thresholds.

   A behavioural source across the resistor, which conducts once the drop
   exceeds VDDR less a set voltage, stood in for a clamp in the same runs.
   Set at VDDR less 0.75 V it gave 8.2 ns at ff_hot and left tt at 9.3 ns;
   set at VDDR less 0.7 V it also cut the tt drop to 0.49 V and gave 12.8 ns.
   The ring-amplifier bench cannot judge ff_hot settling, because the
   auto-zero leakage moves its one half by more than 1 mV after it settles
   (see below); it read about 30 ns at ff_hot for every resistor that the
   whole stage settles with in 7 ns.

Sizing alone closes no corner without losing tt
   This is the fourth recorded attempt at the corner settling rows. A search
   script (not kept) on exploration copies varied twelve sizes at once (stage 1 and its
   loads, stage-2 width and ratio, resistor length and tap position, stage 3,
   the tap pair, the pass gates, the trim device and a new capacitor from TRIM
   to VSSA), about 120 candidates of the settle bench at four or five corners,
   with the tt VDDA current held within 5 % of the first cut's. The best
   candidate gave 12.6 ns at tt, 19.7 ns at ss_hot, 27.1 ns at ss_cold without
   a limit cycle, 7.3 ns at ff_hot and 7.0 ns at ff_cold (full scale), with a
   resistor at 0.3 times its length. With the drop that small, a full-scale
   step at tt overshoots by 42 mV and rings with a 6 ns period, and no
   candidate held tt under 10 ns while ff_hot settled. A 1 pF capacitor from
   TRIM to VSSA with the trim device at half its width took the ss_cold
   common-mode limit cycle from 30 mV to 1.5 mV of ripple, but moved full scale
   at tt to 11.2 ns, and ss_cold still rings differentially with a 12 ns
   period (35 ns to settle). None of these candidates went into the circuits.

   The next bias must set the drop by the corner: about VDDR less 0.7 V, which
   raises it at ss_cold (0.14 V now) and lowers it at the fast corners. A clamp
   from a resistor end to a rail cannot do it, because it holds its node at
   low impedance and turns the difference between the stage-2 current and the
   resistor current into a dead zone of about 100 mV at the output (60 uA
   over 1 mS of stage-2 transconductance, referred back through stage 1 and
   the feedback factor). The clamp must float between the resistor ends, with
   a threshold that follows the supply. That plan is reviewed before it is
   built.

   Ideal currents drawn from one resistor end and returned at the other, in
   the same runs, show what such a bias buys. Taking 90 uA a half around the
   resistor at ff_hot gave 6.4 ns full scale and 5.6 ns quarter scale, and
   40 uA at ff_cold 6.5 and 5.9 ns, with tt untouched. At the slow corners no
   current helped: with the TRIM capacitor and half-width trim device above,
   adding 30 to 50 uA at ss_cold raised the drop to 0.28 to 0.38 V but left
   24 to 35 ns, and ss_hot stayed at 22 ns full scale for every current from
   -25 to +10 uA. Stages 1 and 2 run on a third of their typical current at
   the slow corners, so those corners need a stage-1 and stage-2 current that
   holds over the corners as well, within the headroom that the third
   review's case B5 left at ss_cold.

The operating point needed the transient fallback at ss_cold and ff_hot
   At ss_cold the settle, gain, function, stability and ring-amplifier
   benches found no operating point by gmin or source stepping and fell back
   to ngspice's transient operating point, and 2 of the 20 ss_cold gain
   samples stopped there with a timestep too small. In phase 1 the tail-pair
   sources and a few other nodes sit between off devices, whose leakage at
   -40 C is far below gmin, and in an exploration copy at ss_cold a nodeset of
   every node at the fallback's own solution did not help. A 100 Gohm shunt from every node to ground
   (``rshunt=1e11`` in the sign-off options) gives them a DC path, and source
   stepping then converges in each of those runs (settle, stability and
   function at ss_cold, settle at ff_hot, ring amplifier and gain at ss_cold
   and ff_hot with 20 samples each, schematic). It carries 10 pA at 1 V. The
   same runs at tt moved full-scale settling from 9.37 to 9.42 ns and the gain
   error from -0.401 to -0.404 %, and the power-down current at ff_hot from
   3.869 to 3.873 uA.

Crossing corners
   ``make crossings`` ran the block benches, the ring-amplifier bench, and the
   settle and stability benches at seven crossings of process, supply,
   temperature and passives (``review/results/crossings.txt``, schematic). The
   bias, capnet, clkgen, cmfb and sampler benches pass at every crossing. The
   whole stage misses as it does at the sign-off corners: settling takes 20.7
   to 39.5 ns, and at ss, 1.08 V, -40 C with fast passives the common mode
   limit-cycles at 328 mV peak to peak. These stay listed in
   ``signoff/pending`` with the corner work.

The load-clock driver skewed its two phases at the sf crossings
   The benches' next-stage load driver makes LDB through one inverter more
   than LD, and at sf_cold, sf_hot and ss with fast passives LDB lagged by 78
   to 82 ps, against the 60 ps that its block bench allows. Its first inverter
   on the LDB side is now 1/2 um instead of 0.3/0.6 um, which leaves the edges
   into the loads as they were and the skew at 52 ps or less at the seven
   crossings and the five sign-off corners (``tests/blocks/lddrv_tb.sp``).
   ``make crossings`` then found every block bench passing. The settle and
   stability figures there moved by under 1 %, and the ring-amplifier bench at
   ss with fast passives, which does not settle at all, from 37.1 to 39.5 ns
   (``review/results/crossings.txt``).

Drawn core
----------

XMXN could not be drawn at 0.225 um
   The kit's generators need finger widths in steps of 10 nm, and the starved
   nMOS of stage 2 was 0.225 um wide. It is now 0.23 um in the schematic and
   the layout, which keeps the starved pair near 2 to 1.

The kit's MOS generator draws narrow short fingers that fail DRC
   For fingers under 0.58 um with L under 0.42 um, the generator places the
   gate via too close to the diffusion vias, and at 0.3 um and under the
   diffusion contacts' metal1 comes too close to the gate contact. Such gates
   are contacted in metal1 only, with their own via further out, narrow
   fingers get extra metal1 for the minimum area, the two gates of an nf=2
   device are joined in metal1 as well as metal2, and every rsil contact's
   metal2 is widened to the minimum area (``layout/core.tcl``).

MIM bottom plates over 10 um wide need 0.6 um between them
   The kit's cap_cmim generator draws the Metal5 bottom plate 0.6 um past the
   MIM on every side, so the plates of the two 10 um holding capacitors of
   dzbias are 11.2 um wide and fall under Metal(n) rule f: 0.6 um of space
   beside a line wider than 10 um over a run of more than 10 um. The kit's
   KLayout deck (``run_drc.py``, deep and flat) finds nothing where both lines
   are wide: not two such plates 0.3 um apart, nor two 0.5 um Metal2 lines
   0.22 um apart under rule e, though it flags a 1 um line 0.3 um beside a
   plate. The layout script keeps 2 um between the MIM edges, 0.8 um between
   the plates, and ``scripts/wide_space.py`` measures rules e and f of Metal1
   to Metal5 from the wide part of each line to every other line in ``make
   layout``.

The drawn ring amplifier carries seven times the estimated N1 load
   The C-only extraction of the drawn ringamp gives 22 fF on N1 (16 fF of it
   to the supplies), 12 fF on each end of the dead-zone resistor and 9 to
   10 fF on each stage-3 gate, against the 3 fF estimates of the schematic and
   none on the gates. With the extracted core the settle bench at tt gives
   10.17 ns for full scale against 9.37 ns on the schematic (``signoff sim
   signoff/core.toml settle --corner tt``). Putting the extracted figures on
   the schematic as lumped loads to ground made it worse than the layout
   itself (13.8 ns for the totals, 13.2 ns for the part to the supplies),
   because much of N1's capacitance couples to nodes that move with it. The
   schematic keeps its first estimates, and the settling and model rows on
   the extracted core are judged in ``signoff/core.toml``. About 8.5 fF of N1
   lies inside the generators' own devices, and the rest is the routing of N1
   through all four channels of the cell; turning the stage-2 gates towards
   the channels between the rows would shorten it.

Sign-off holds one netlist per configuration
   With a layout key on ringamp, dzbias and cmfb in ``signoff/pitra.toml``,
   every bench of that configuration simulates their extraction, the noise
   bench too. Its deck reads device capacitances by their schematic names,
   which the extraction renumbers, and the noise row is specified on the
   schematic, while a command bench that does not read the netlist it is given
   is refused. The stage configuration therefore stays on the schematic, and
   ``signoff/core.toml`` runs the settle and model benches on the extracted
   core, with the specification's settling and model rows as project rows.

A residue below zero kept the model moving
   The static fit of the ring-amplifier bench gave a residue of -2.6 uV at tt
   and -12 uV at ff_cold (model bench, schematic), where the half stops just
   past its linear target. The model stopped only when the error lay inside
   plus and minus the residue, which a negative residue never allows, so it
   stepped until CLK fell. The model now approaches a stop point, the residue
   short of the target on the near side whatever its sign, and ends the
   approach within 1 uV of it.

Sequencer flow
--------------

The gated counters were timed on the wrong edge
   Synthesis for the stock flow builds the clock gate (CLK and the latched
   enable) as a NAND and an inverter, and the AZ_HOLD flip-flop is clocked
   straight from the NAND. Without a clock of its own on the NAND output,
   OpenSTA took the latch's gate-to-output arc into the clock path, and with a
   plain generated clock there the counters were timed on the wrong edge. The
   constraints now put an inverted, combinational generated clock on the NAND
   output (``flow/pitra_sequencer.sdc``). The routed sequencer then has 6.10 ns
   of setup slack and 0.079 ns of hold slack, worst of the slow and fast
   corners with a 5 % derate, and no routing violation (``make flow``). No
   gating check is inferred on that NAND (see the clock gates below). Since
   CLK is also gated off in power-down (below), synthesis builds an AND gate
   for the counters and a NAND gate for AZ_HOLD behind the enable latch, and
   the power-down gate gets a generated clock of its own. The latch in front
   of that gate samples PD and RST_N with no clock, as the synchroniser does,
   so its D pin is the one unconstrained endpoint that ``flow/run_flow.sh``
   accepted. The flow then gave 5.70 ns of setup slack and 0.117 ns of hold
   slack (``make flow``).

The sequencer in kit cells draws 2.8 uA in power-down
   With the sequencer as the Yosys netlist of kit cells instead of RTL in
   d_cosim, the power-down bench at ff_hot (schematic) read 5.61 uA against
   2.93 uA, of which VDDD carried 2.80 uA. With CLK stopped VDDD carried
   1.31 uA, so about 1.5 uA was CLK toggling the clock pins of the two
   synchroniser flip-flops, the enable latch and its gate, all held in reset.
   The sequencer now gates CLK behind a latch that is transparent while CLK
   is low and holds ``~(PD | ~RST_N)``, so in power-down only that latch and
   its AND gate see CLK. The same bench then read 5.08 uA (VDDA 2.14, VDDD
   2.27, VCM 0.66 uA), still above the 5 uA row. The architecture gave the
   sequencer 0.5 uA, but its 42 cells leak about 1.2 uA at ff_hot on their own.

The power-down gate still toggled with CLK
   A copy of the power-down deck with a 0 V source on every MOS terminal tied
   to VDDA, VDDR, VCM, VDDD or an input (ff_hot, schematic, averaged over the
   bench's 10 cycles, not kept) split the 5.08 uA as below. The latch in front
   of the power-down gate was clocked by an inverted CLK, and that inverter
   and the latch's own clock inverters drew 0.87 uA, as much as 16 fF switched
   every cycle.

   .. list-table::
      :header-rows: 1

      * - Pin
        - Part
        - Before
        - After
      * - VDDA
        - power switch, channel into the VDDR clamp and well
        - 1.10 uA
        - 1.10 uA
      * - VDDA
        - clock generator
        - 0.94 uA
        - 0.95 uA
      * - VDDA
        - VCMB replica switch, sampler, ring amplifiers and the rest
        - 0.10 uA
        - 0.10 uA
      * - VDDD
        - sequencer cells, clocked by CLK
        - 0.87 uA
        - 0.01 uA
      * - VDDD
        - sequencer cells, leakage
        - 1.28 uA
        - 1.00 uA
      * - VDDD
        - output buffers of the sequencer
        - 0.12 uA
        - 0.05 uA
      * - VCM
        - nMOS of both output resets, into the clamped outputs
        - 0.64 uA
        - 0.64 uA
      * - VCM
        - common-mode feedback switches
        - 0.02 uA
        - 0.02 uA
      * - VINP, VINN
        - sampler wells, returned through the inputs
        - 0.02 uA
        - 0.02 uA

   The power-down gate's latch is now set through a NOR of CLK and the clear
   while CLK is low, and reset at once by the clear, so in power-down CLK
   reaches only one input of that NOR and of the AND gate. Synthesis folds a
   latch's clear into its gate and data, and on a release while CLK is high
   the folded latch's data rises before its gate closes, which can start a
   clock pulse in mid-cycle. The RTL therefore instantiates the kit's latch
   with a reset pin (``sg13g2_dlhrq_1``) when ``SYNTHESIS`` is defined, and
   Icarus runs the same latch as behavioural code. Its D pin is tied high, so
   ``flow/run_flow.sh`` no longer accepts an unconstrained endpoint. One
   counter now covers the hold and the settling cycles, which takes the
   sequencer from 42 cells with 11 flip-flops to 33 cells with 8. The three
   buffer pMOS that are off in power-down have L = 0.2 um, which leaks about a
   quarter as much as 0.13 um at ff_hot. The bench then read 3.87 uA (VDDA
   2.14, VDDD 1.06, VCM 0.66 uA; pdcurrent, ff_hot, schematic, sequencer as
   kit cells), and the "After" column above. The sequencer bench still has no
   failure, and the flow gave 5.77 ns of setup slack and 0.119 ns of hold
   slack (``make flow``). At tt the wake-up bench still reads 15 cycles and
   the power bench 0.929 mW (schematic, sequencer as kit cells).

   The output resets are now the largest part over the architecture's budget.
   Their outputs are clamped to VSSA while VCM sits at half the supply, and
   their nMOS at L = 0.5 um, which that switch needs at ss_cold, leaks about
   33 nA/um at ff_hot, seven times as much as at 0.13 um. An nMOS of twice the
   width in series, off in power-down, only halved it in a run of the devices
   alone, so it was left out.

The kit cells make the sequencer benches slow
   The 42 cells add about 500 transistors to a core of a few hundred, and the
   wake-up, start-up, power and power-down benches took 3 to 10 times longer
   (power at tt 50 s with d_cosim, 512 s with the cells, partly because it now
   waits for READY). These four decks use ngspice's KLU solver, which ran the
   power bench at tt in 348 s.

CI took 42.5 minutes
   With the 42-cell sequencer the wake-up and start-up benches ran 40 cycles
   at 660 to 910 s a corner, and the five start-up runs, which sign-off starts
   last, set the end of a 42.5-minute CI. Three changes brought the clean-clone
   CI to 15.3 minutes on 8 cores: the sequencer went to 33 cells with CLK
   stopped at its first gate in power-down, the 100 Gohm shunt ended the
   transient fallbacks and the failed ss_cold samples, and the wake-up and
   start-up benches now stop 26 cycles after the release with a 200 ps step
   limit. Against the 50 ps default at tt that limit moved no sampled output by
   more than 0.04 mV, and the shorter record changed no figure (wakeup and
   startup, tt and ff_cold, schematic). A looser reltol of 3e-4 was rejected,
   because it moved the output common mode by 0.12 mV.

The clock gates had no gating check
   OpenSTA infers a clock-gating check on an AND or NAND gate only when the
   clock passes through the gate, and the constraints define each gated clock
   on its gate's output. The power-down gate and the two gates behind the
   enable latch were therefore never checked, and neither was the skew
   between a latch opening and the fall of CLK at its gate. At each corner
   ``flow/run_flow.sh`` now removes the generated clocks once the flip-flops
   are timed and times the gates on CLK alone. Each enable must settle before
   CLK rises at its gate and hold until CLK falls there, with no margin
   beyond the 5 % derate. The script fails unless OpenSTA reports a setup and
   a hold check on every enable. The gating checks count in the setup and
   hold slacks, and their worst is printed as ``gating_slack_ns``. The
   routed sequencer has 12.10 ns of gating setup slack and 0.129 ns of gating
   hold slack (``make flow``). The hold figure is at the counters' AND gate
   at the fast corner, where the power-down gate has 0.151 ns. The setup and
   hold slacks stay at 5.77 and 0.119 ns. The stock flow's own repair still
   runs with the generated clocks, so it never sees these checks.

   Three planted faults in copies of the project (not kept) each drove the
   gating hold slack negative. With the enable latch transparent while
   wake_clock is high, the counters' gates read -12.26 ns, and with the
   power-down latch transparent while CLK is high, the power-down gate read
   -12.32 ns (``make flow`` on each copy, fast corner). The first copy also
   misses the specification's hold-slack row in ``signoff sim``. A 0.3 ns
   delay added to the clock wire of the counters' AND gate in the fast
   corner's timing script gave -0.186 ns there.

Stage model
-----------

The half bench's stand-in for the other half read 0.55 % low
   The first run of the model bench at tt (schematic) put the model's settled
   full-scale output 2.76 mV below the stage's (0.4945 against 0.4972 V). The
   ring-amplifier bench gives the model its gain, and it had stood in for the
   other half's Cs and Cbp with one 1.7 pF cap_cmim. That capacitor lacks the
   perimeter capacitance of nine smaller ones and the 30 fF bottom-plate wire
   load, so in phase 2 the bottom-plate short moved the half's plate by a
   smaller share of the input. The bench now places a second capnet with its
   summing node held at mid-supply, and the same model run agrees within
   0.18 mV.

Slewing ends well before the exponential's own slope
   The first model changed from slewing to the exponential where the two
   slopes meet, at the slew rate times the time constant. For the ring
   amplifier that is 3.9 V at tt, so the model never slewed and started a
   full-scale step at a tenth of the measured rate. The main stage-3 pair
   stops at its dead zone about 0.2 V to 0.8 V short of the target and the tap
   pair takes over at a much lower rate, so the model now has its own linear
   range, read from the block waveform where the slope last falls below half
   its peak.

Benches and scripts
-------------------

The sequencer's path was lowercased by ngspice
   In a clean clone under a temporary folder whose name had capitals, every
   wake-up, start-up and power-down run failed to open the sequencer
   (``/tmp/ci.qf8o/...: Unable to open input file``), and three of them hung
   in d_cosim until sign-off's 30-minute time-out. ngspice lowercases the whole
   netlist, quoted strings of a ``.model`` too, so the absolute path that
   ``$ROOT`` gave was wrong whenever it held a capital. The path is now
   relative to the run folder, which sign-off always places five levels below
   ``build``.

A ``>`` inside ``let`` is a redirection
   In an ngspice control block, ``let x = (time > t0)`` wrote a file named
   ``t0)`` and left ``x`` empty. The settle and wake-up arithmetic moved into
   ``benches/measure.py``, which has tests; comparisons left in decks are in
   ``if`` and ``while`` only.

The settling window caught the next-stage switch
   The mean over the last 2 ns of a held amplify phase included the instant the
   next-stage switch opens, 0.1 ns before CLK falls, and the settle time came
   out as the whole 40 ns. The window now ends 0.5 ns before CLK falls.

The ripple window caught the next-stage switch too
   The stability bench first measured 8 to 11 mV of common-mode ripple at tt,
   all of it a step when the next-stage switch opened inside the last 5 ns
   window. Its windows now also end 0.5 ns before CLK falls; the same run then
   reads under 1 uV.

READY rose before the common mode had settled
   With READY one cycle after the auto-zero hold (2 + 8 + 1 cycles), the
   wake-up and start-up benches at tt saw READY at cycle 12 and the outputs
   holding still only from cycle 13 or 14: TRIM leaves VCMB when the hold ends,
   and the common-mode feedback needs a few refresh cycles. The sequencer now
   waits SETTLE_CYCLES (default 4) amplify phases after the hold, 2 + 8 + 4
   cycles against the limit of 20.

Junction leakage drags a floating node at 125 C
   In the noise deck a 1 pS path to ground let the 0.1 to 0.3 nA junction
   leakage pull TRIM to 0.8 V and rail the output. The noise deck uses 100 nS to
   1 uS paths to a noiseless reference, with their poles below 150 kHz.

ngspice misreports the total noise of OSDI devices
   In ngspice 45 the per-device total in the integrated-noise summary is wrong
   for OSDI devices (an rsil and 1 pF alone read 1.58 mV against 64.18 uV). The
   noise script sums the named parts instead.

A 10 ps time step triples the run time
   ``tran 10p`` caps the internal step at 10 ps. The ring-amplifier bench took
   88 s at tt that way and 29 s with ``tran 50p``, and its settling figures
   moved by 0.01 ns (11.663 against 11.658 ns), because the step control with
   gear and a relative tolerance of 1e-4 still places the points where the
   waveform bends. New benches use 50 ps.

The clock generator's operating point fails at ss_cold
   The block bench stopped with "timestep too small" at the start of the
   transient at ss_cold. ``.options noopiter`` lets gmin stepping find the
   operating point.
