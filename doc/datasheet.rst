Pitra datasheet
===============

Pitra is a fully differential residue amplifier for the interstage of a
40 MS/s pipelined-SAR ADC, built as an analog hard macro in IHP SG13G2 with
sg13_lv MOS, rsil resistors and cap_cmim capacitors. It amplifies the residue
by exactly 8 and is meant to settle to 1 mV in 10 ns. Each half is a
self-biased ring amplifier with three inverter stages, whose dead zone is set
by the drop across an rsil resistor between the two halves of stage 2. Around
the two halves sit transmission-gate sampling switches, a MIM feedback network
with auto-zero, switched-capacitor common-mode feedback, a bias block with a
series power switch, and a wake-up sequencer that asserts READY once the output
is valid.

The stage works at the typical corner today, and most rows of the
specification are still missed at the slow and fast corners. The electrical
table below shows which.

Block diagram
-------------

::

          CLK   PD  RST_N                         READY
           |     |    |                             ^
           |   +-v----v-----------------------------+--+
           |   |        wake-up sequencer              |
           |   +----+----------------+-----------------+
           |        | PWR_EN         | AZ_HOLD
           v        v                v
      +-------------------------------------+   +-------------------------+
      | clkgen: non-overlapping phases      |   | bias: power switch      |
      +-------------------------------------+   | VDDA to VDDR, VCMB      |
                      | phases                   +-------------------------+
  VINP --+ sampler +--v---------------+                | VDDR
         |         | capnet: 8 Cs, Cf,|   +---------+   v
  VINN --+         | Cbp, reset   SUM +---> ringamp +---+--------> VOUTP
                   +------------+-----+   +----^----+   |
                                |  (one half)  | TRIM   |
                     dzbias ----+         cmfb <--------+--------> VOUTN

In phase 1 (CLK low) the input is sampled on eight unit capacitors against the
stage-1 trip point, which auto-zeroes the amplifier, and the output is reset
to VCM. In phase 2 (CLK high) the two bottom-plate nodes are shorted, stage 3
is enabled, and the differential charge moves onto the feedback unit, so the
output is eight times the input. The input common mode does not reach the
output, and the output common mode is held at VCM by the common-mode feedback.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 60

   * - Pin
     - Direction
     - Description
   * - VINP, VINN
     - input
     - Residue input, 125 mV peak-to-peak differential full scale, common
       mode VDDA/2 within 100 mV.
   * - VOUTP, VOUTN
     - output
     - Amplified residue, 1 V peak-to-peak differential full scale, common
       mode VDDA/2. Held at VSSA in power-down.
   * - VCM
     - input
     - Common-mode reference, VDDA/2, from the converter.
   * - CLK
     - input
     - 40 MHz, 50 % duty. Samples while low, amplifies while high.
   * - PD
     - input
     - Power-down request, asynchronous, active high.
   * - RST_N
     - input
     - Sequencer reset, asynchronous, active low.
   * - READY
     - output
     - High once the output is valid after wake-up.
   * - VDDA, VSSA
     - supply
     - Analog supply and ground.
   * - VDDD, VSSD
     - supply
     - Sequencer supply and ground.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Condition
     - Range
   * - VDDA, VDDD
     - 1.08 V to 1.32 V
   * - Junction temperature
     - -40 C to 125 C
   * - CLK frequency
     - 40 MHz, 50 % duty
   * - Input full scale
     - 125 mV peak-to-peak differential
   * - Output full scale
     - 1 V peak-to-peak differential
   * - Load on each output
     - 0.5 pF sampling capacitor through the next stage's switch

Every sign-off bench drives the inputs through 50 ohm per side with 100 ps
edges, feeds CLK through a transistor inverter, and loads each output with
0.5 pF of cap_cmim through a transmission gate that closes in phase 2. Figures
hold for those conditions.

Clocking
--------

You provide CLK only. The clock generator in the macro derives the
non-overlapping phases, with about 0.4 ns between them, and opens the
auto-zero switch and the output reset slightly before the input switches so
that the sampling instant is set on the summing node. The output is valid at
the end of the amplify phase, so the next stage must sample VOUTP and VOUTN on
the falling edge of CLK. The settling rows are measured from the rising edge
of CLK. The clock generator takes about 0.6 ns of that time before the
amplify phase starts (settle bench at tt, schematic).

Power-down and wake-up
----------------------

Raise PD to power the stage down. PD acts at once and does not need CLK. The
sequencer drops PWR_EN, raises AZ_HOLD and drops READY, the power switch opens
VDDR, and the outputs are clamped to VSSA. The sequencer gates its own clock,
so CLK may keep running in power-down. The power-down current is measured with
CLK running.

To wake the stage, lower PD while CLK runs. The sequencer synchronises the
release in two flip-flops, raises PWR_EN and holds the stage in auto-zero for
8 cycles while VDDR, the common-mode bias and the summing nodes settle. It then
lets the common-mode feedback run for 4 amplify phases before it raises READY.
The sequence is 2 + 8 + 4 cycles by default (parameters HOLD_CYCLES and
SETTLE_CYCLES of the sequencer, which must add up to at most 18). In the
wake-up bench at tt READY is first seen high at the end of the 15th amplify
phase after PD falls. Ignore the outputs until READY is high.

Hold RST_N low until VDDA and VDDD are within range, then release it. A
release with PD already low starts the same sequence.

Electrical characteristics
--------------------------

The table is generated from the last sign-off runs. The typical column is the
tt corner (1.2 V, 27 C). The worst-corner column is the figure with the least
margin to the specification's limit over every corner and sample that the row
runs at, and names that corner. The netlist column says what was simulated.
The stage configuration simulates every block as its schematic with estimated
wire loads. The ring amplifier, its dead-zone bias and the common-mode
feedback are drawn, and the core configuration runs their block benches and
the whole-stage settle and model benches with their extracted layout. Those
rows end in "extracted".

A status of "pending" means that the row is listed with its reason in the
project's open items, ``signoff/pending``. "not built" means that the bench
for the row does not exist yet, and "no value" that at least one run of the
row stopped before it printed a figure (the worst-corner column names those
runs). On the schematic the stage meets its rows at tt, but it misses the
settling, gain, function, stability, wake-up and start-up rows at the slow and
fast corners, where the ring amplifier limit-cycles (ss_cold) or creeps
(ff_hot). With the extracted core the settle bench gives 10.2 ns at tt (core
configuration), just above the 10 ns row, because the drawn stage-1 output
carries more capacitance than the schematic's estimate. With the drawn core
the gain error with mismatch also misses the 1 % limit at tt. Stretch rows gate
nothing.

.. include:: datasheet_table.rst

Note the following about particular rows.

* The input-referred noise is an estimate. ngspice has no periodic noise
  analysis, so the noise bench integrates .noise at held phase 1 and phase 2
  operating points and adds the next stage's kT/C.
* In the wake-up, start-up, power and power-down benches the sequencer is its
  synthesised netlist of kit standard cells, so its power and leakage are
  counted. The power figure includes the bench's CLK driver.
* The model and converter rows come from the real-number model in Icarus,
  with its parameters taken from block simulations at the same corner.

Curves
------

Every curve is drawn by ``scripts/plot_datasheet.py`` from the |run|, which
simulates the stage's schematic, but the settling curve, which comes from the
|settle_run| with the drawn ringamp, dzbias and cmfb.

.. figure:: datasheet_settle.png
   :width: 600

   Full-scale settling from the settle bench (|settle_netlist| core) at tt and
   at |settle_worst|, the worst corner of the full-scale settling row. Each
   curve is the error of the differential output from its own final value,
   for a step from the opposite output. The grey band is plus and minus 1 mV
   and the red line the 10 ns limit.

.. figure:: datasheet_gain.png
   :width: 600

   Untrimmed gain error from the gain bench (|gain_netlist|) at every corner,
   with |gain_samples| mismatch samples beside each nominal point. Red lines
   are the limits of plus and minus 1 %, and points below the axis are drawn
   at its bottom with their lowest value. |gain_gaps|.

.. figure:: datasheet_noise.png
   :width: 600

   Noise densities from the noise bench at |noise_where| (|noise_netlist|),
   the worst corner of the noise row. The phase 1 curve is the charge of the
   summing-node island referred to the input, and the phase 2 curve is the
   settled output divided by the gain. The dashed curves carry the auto-zero
   weighting that is integrated. The estimate at this corner is
   |noise_estimate| rms.

.. figure:: datasheet_wakeup.png
   :width: 600

   Wake-up from the wake-up bench at tt (|wakeup_netlist|, with the sequencer
   as kit cells in the loop). The input alternates sign each cycle, so the sampled
   output alternates between plus and minus 0.4 V. The red line marks the
   sampling edge at which READY is first seen high, and the dashed line the
   20-cycle limit. The bench's figure is |wakeup_cycles| cycles.

.. figure:: core_layout.png
   :width: 600

   The drawn core as ``layout/core.tcl`` places it, plotted by
   ``scripts/plot_layout.py`` from the GDS that ``make layout`` builds: two
   ring-amplifier halves as instances of one cell in the same orientation,
   the dead-zone bias between them and the common-mode feedback above. Each
   cell is DRC clean and matches its schematic in LVS in the sign-off run of
   ``signoff/core.toml``, and ``scripts/wide_space.py`` finds no marker of the
   wide-line spacing rules, which the kit's deck does not measure between two
   wide lines, in ``make layout``. The picture is not wired between the cells,
   and the capacitor array and switches stay schematic.

.. include:: datasheet_figures.rst
