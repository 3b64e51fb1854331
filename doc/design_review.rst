Design review
=============

The plan was reviewed before design work by readers who had no part in it. Each finding below is a
case that breaks the plan, with the fix that the design now carries and the run that covers it.
Severity is the one given when the case was found. Runs named by a make target are recorded in
doc/runs/recorded_runs.rst; rows are run by ``signoff run`` in CI.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Slow corner at 85 C, input 2 mV past the trip point after a full-scale opposite decision. The
       decided summing nodes relax only through the loads, so 30 to 60 mV of the last decision remain
       at the next edge against about 36 mV of new signal, and the residue shows as hysteresis in the
       trim votes.
     - serious
     - Switches short the preamp outputs and the summing nodes for the first 1 ns of track (latch
       XEI and XES, pulse EQU from letra_clock_driver). The latch tail is 120 uA into 13 kOhm loads.
     - clock_to_output row, after a full-scale opposite decision in each direction;
       ``make hysteresis``
   * - R2
     - While tracking, both summing nodes sit near 0.8 V, above the NMOS threshold at fast, so a
       single-ended set-reset latch sees both inputs active when the latch phase starts and can
       glitch Q.
     - serious
     - letra_slice_output senses SP against SM with a clocked differential pair whose gates alone touch
       the summing nodes, and sets a NAND set-reset latch from its precharged outputs.
     - clock_to_output row; code_errors of the ramp (a glitch shows as a bubble)
   * - R3
     - At full code the trimmed summing node falls under the sensing level and the sinks'
       compliance, and a sign switch on the node side with its gate at VDDL has no overdrive at
       slow and -20 C, so a code delivers 50 to 85 % of its current and drifts with temperature.
     - serious
     - Magnitude switches sit between each sink and VSS, with a matching on-switch in the reference
       branch in bias. The sign is steered by NMOS switches driven at VDDA levels from a letra_level_up in
       each slice.
     - ``make trim-bits`` (each bit at the extreme corners); trim_step and offset_after_trim rows
   * - R4
     - With the pair sized for a gain of 4, about ten slices are partly steered at any input, and
       their summed gate-source and Miller terms put C_in at 0.40 to 0.50 pF before extraction,
       against 0.6 pF.
     - serious
     - The series trim switch is a small hv NMOS. One slice's C_in against VIN - tap is simulated
       before the converter is assembled, and the converter's C_in runs in CI at every corner beside
       the bulk-tied copy.
     - ``make cin-slice``; input_capacitance row and its bulk-tied figures
   * - R5
     - About 750 PSP devices at some 8 to 10 us an evaluation give about 7 s a clock cycle, so the
       ramp and CI run far longer than the plan's table.
     - serious
     - The cost was measured and the benches were built around it: one transient is advanced cycle by
       cycle with sources changed between cycles, so a search or a bisection pays one operating
       point per condition instead of one per step. Searches take 3 votes a step.
     - ``make cpu``; README verification section
   * - R6
     - With one slice on the clock driver, each clock phase drives 10 to 15 fF instead of 150 to
       250 fF, so the bench is 0.1 to 0.2 ns optimistic where the margin is a few tenths.
     - serious
     - The bench runs letra_array with all fifteen slices switching and measures slice 15, the
       farthest from letra_clock_driver, with a kit flip-flop on its Q.
     - clock_to_output row
   * - R7
     - In normal mode, ripple edges couple about 4 fF per series switch onto VIN. Fifteen switches into
       one 400 ohm node give about 1.2 mV, which separate sources per slice would see a fifteenth of.
     - serious
     - The fifteen inputs of letra_array are fed from one node through 400 ohm, each behind its own
       bench offset source.
     - ripple_threshold_shift row
   * - R8
     - If a reset drew the mismatch again, every search step and held condition would run on another
       die and the offset row could pass without measuring anything.
     - serious if it redraws
     - The offset bench prints a figure that only the mismatch sets (the preamp output difference with
       the input on its tap) before and after two resets and fails when they differ.
     - offset bench, every sample
   * - R9
     - In trim mode the series switch is open, so noise at VIN reaches the pair at about -55 dB and the
       transistor votes are always unanimous.
     - minor
     - Transistor searches are stated to be noise-free. The votes are to be exercised with noise sized
       from .noise in the bench of trim_search around the model.
     - not built yet (trim_search bench, listed in signoff/pending)
   * - R10
     - The kit's MOS subcircuits carry only the source and drain junctions to the well, so a schematic
       without the n-well's own junction to the substrate sees a well twice as fast as silicon.
     - minor
     - Each bootstrapped well carries the kit's ddnwpsub, sized from the planned well, in the preamp
       schematic (four per slice).
     - ``make well-step`` at slow and fast
   * - R11
     - At slow, -20 C and VDDL = 1.08 V an hv NMOS input of letra_level_up has about 0.23 V of overdrive,
       which makes the clock path about 0.8 ns and the total near the 2.5 ns limit.
     - serious
     - letra_level_up takes its 1.2 V inputs on lv NMOS under hv cascodes, and the latch tail is 120 uA.
       The row is still missed at slow (see the design notes).
     - clock_to_output row at -20 and 85 C
   * - R12
     - At slow with VIN at 1.8 V, the well may reach 2.95 V, above the 2.935 V that its current
       source allows.
     - minor
     - The follower runs at five times the pair's current density, which holds the well about 0.1 V
       above the common source, and each follower source is two mirror units wide.
     - ``make well-step`` (follower source drain-source voltage at VIN = 1.8 V)

Second review
-------------

A second reading of the plan gave five more cases. Each was checked against the design and the
benches as built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - No document fixes which TRIM_SIGN value raises the threshold. On a nominal converter every
       slice's small systematic offset has the same sign, so a search and a DAC that disagree end at
       full code everywhere, all thresholds move together by about 46 mV and every ramp row still
       passes.
     - serious
     - TRIM_SIGN = 1 raises the threshold (port table of the README). The trim_step row loads a
       different signed code into each slice of letra_array at every corner and fails unless every
       threshold moves the way its sign says. The ramp bench draws mismatch over every slice and
       the ladder with a fixed seed at every corner, so a search that steps the wrong way leaves
       thresholds tens of millivolts off.
     - trim_step row; function, dnl and missing_codes rows (ramp under mismatch); the d_cosim ramp
       is not built yet and carries the same rule on the pending list
   * - S2
     - A trim whose switches never conduct, or a letra_array that sends a code to the wrong slice,
       passes the offset row (15.6 mV is over six sigma) and the nominal ramp.
     - serious
     - As for S1: each slice gets its own code and must move by 0.9 to 2.3 mV a step.
     - trim_step row
   * - S3
     - clock_to_output measured one output direction only. The rising Q is pulled up by an hv PMOS
       with at most 1.08 V of gate drive and is the slower one.
     - serious
     - The bench measures a rising Q after a full-scale low input and a falling Q after a full-scale
       high input and prints the larger. The first runs confirmed the case (2.89 ns rising against
       2.49 ns falling at slow and -20 C).
     - clock_to_output row
   * - S4
     - The plan does not say when VIN must be held. A user who holds VIN at the rising edge of CLK
       gives the slice a moving input while its preamp and loads still settle.
     - serious
     - The port table states that VIN must be settled through the track phase and held until
       2.5 ns after the rising edge of CLK.
     - the check with full-scale steps on transistors is not built yet and is listed
   * - S5
     - Half the 40 ns ripple period is two clock periods, so the second ripple phase of the plan
       repeats the first, and the worst phase found at typical need not be the worst at the other
       corners.
     - serious
     - ``make ripple-phase`` sweeps the phase over one clock period at every corner, and CI runs each
       corner once at its own worst phase.
     - ripple_threshold_shift row; ``make ripple-phase`` (worst phase 3.0 ns at every corner)

Review of the first cut
-----------------------

The landed first cut was reviewed from its netlists and from waveforms of its own decks at the slow
corner. C1 to C6 are that review's findings. T1 to T5 come from a reader who recomputed the changed
timing budget against the kit and the drawn loads by arithmetic. Figures in the last column come
from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - clock_to_output 3.48 ns at slow and 85 C against 2.5 ns. The latch switch closed on the fast
       edge of the shifter while the track pair let go on the slow one, regeneration had a time
       constant near 0.37 ns, and the NAND set-reset latch and the hv step-down took 0.9 ns. The
       latch remembered 1.7 mV of its last decision, the bench found the trip point with a steady
       input, and XRB was still in the netlist.
     - serious
     - Second attempt (design notes): cascode gate bias VCAS, every latch phase from the fast edge,
       240 uA latch tail with a 16/0.45 um cross-coupled pair, PMOS sense stage on a delayed sense
       clock into a 1.2 V latch, XRB gone. The bench finds each trip after the full-scale history
       that it then measures. The hysteresis bench separates the latch's memory (VIN moved 8.5 ns
       before the edge) from input settling (5.5 ns).
     - clock_to_output row: 1.54 ns at -20 C and 1.84 ns at 85 C (falling Q, the slower), with
       the SET and RST buffers of the design notes (``signoff sim`` at slow, 2026-12-24 19:08); hysteresis
       bench at slow (2026-12-24, 20:00): memory 0.16 mV at -20 C and 0.20 mV
       at 85 C, with each trip point bisected to 0.04 mV, so the figure at 85 C meets the 0.2 mV
       target only within the bench's resolution
   * - C2
     - The faster clock path and latch of the first cut's second attempt gave no operating point for
       the whole converter.
     - serious
     - Cause found (design notes): the gmin and source stepping homotopies fold where every
       regenerative cell sits at its metastable point. Benches power up from zero through ngspice's
       transient operating point, as the chip does.
     - every bench, every corner
   * - C3
     - No bench moved VIN near the deciding edge, so setup and hold were not known (2 to 3 ns and
       0.8 to 1.5 ns on the first cut).
     - serious
     - vin_timing deck: full-scale steps with 1 ns edges to 1/4 LSB past threshold 15 and threshold
       1, setup and hold bisected to 0.05 ns. The row requires setup plus hold of at most 4 ns.
     - vin_timing row, run one corner at a time by ``make vin-timing`` (signoff/pending): setup
       2.53, 2.50 and 2.50 ns, hold -0.01, 0.05 and -0.01 ns at typical, slow and fast
       (2026-12-24, 19:02 to 19:43); the README's port table quotes them
   * - C4
     - Every leaf schematic was written by a script from a SPICE device list.
     - serious
     - The script and the device lists are gone. Every irregular leaf cell is drawn with wires and
       its reasons on the sheet, and xschem writes the netlist. The ladder is typed out by
       xschem/typeout_ladder.py, which sits beside its output.
     - tests/test_netlists.py (each netlist against a typed-in device table)
   * - C5
     - Cell names such as latch and bias collide in a customer's netlist.
     - minor
     - Every cell carries the letra\_ prefix.
     - tests/test_netlists.py
   * - C6
     - .ci/run stopped at pip with the distribution's python3.
     - serious
     - .ci/run installs numpy and pytest into a virtual environment of its own.
     - the CI run
   * - T1
     - The clock path at slow, -20 C and VDDL 1.08 V needs 0.75 to 0.9 ns with cascode gates at VDDL.
     - serious
     - VCAS of about 1.74 V, both latch phases from the fast edge, equalize and trim connect off
       CLKL.
     - clock_to_output row (CLK pin to CLKL about 0.57 ns at -20 C in scratch runs)
   * - T2
     - Regeneration too slow, the memory at 1.7 mV, and the bench measured at an overdrive of 0.3 to
       1.1 mV instead of 2 mV.
     - serious
     - 240 uA into 6.5 kOhm; trip found after the same history; XRB removed.
     - clock_to_output row; ``make hysteresis``
   * - T3
     - An NMOS sense stage has about 0.2 V over threshold at the summing nodes' common level.
     - serious
     - PMOS-input sense stage, and Q set through one stage for either edge.
     - clock_to_output row
   * - T4
     - The hv output PMOS has 1.08 V of gate drive for a rising Q.
     - serious
     - hv NMOS pull-downs at VDDA levels into cross-coupled lv inverters, then an lv output inverter.
     - clock_to_output row
   * - T5
     - Setup plus hold about 4.7 ns at slow and -20 C for slice 15.
     - serious
     - Matched latch clock edges, a shorter equalize pulse, a smaller latch input pair.
     - vin_timing row

Review of the new timing
------------------------

A second review worked five cases through the new timing by hand calculation from device sizes,
starting from the specification, the plan, and the netlists and schematics of the changed cells
alone, without simulation. C1a to C1f are its findings. Where a figure in the last column comes from a run, the
run is named, and every such figure comes from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1a
     - TRK falls one stage after CLKL, so the trim current keeps flowing into SP or SM for about
       0.2 ns after the input pair has let go, and the trim's weight then follows the skew between
       CLKL and TRK over temperature and VDDA. The review also estimated that the track and latch
       switches may no longer overlap at slow and 85 C.
     - minor
     - No change. The trim is found at 27 C and 3.3 V and held at the other corners, so a weight
       that moves with the skew shows up as offset after trim and as a wrong trim step.
     - probe run at ss, 3.135 V, 85 C, VDDL 1.08 V (2026-12-25 00:50): CLKL 0.69 ns and TRK
       0.87 ns after the CLK pin; offset_after_trim 2.16 mV at worst against 15.6 mV (CI run of
       2026-12-24 21:34); trim_step no wrong slice at any corner (same run) or crossing
       (``make crossings``). The switch overlap was not measured.
   * - C1b
     - Reset of the latch after a full-scale decision. The review found XES and XEI clear SP, SM,
       OUTP and OUTM well inside the equalize pulse, and no node that keeps part of the last
       decision.
     - none
     - None.
     - hysteresis bench at slow: memory 0.16 mV at -20 C and 0.20 mV at 85 C (2026-12-24 20:00)
   * - C1c
     - The sense stage is enabled only a little over one regeneration time constant after the latch,
       when the summing nodes are tens of millivolts apart, and cannot recover from a wrong
       decision. Its own offset and kickback then add to the slice's offset, with a share that
       follows the skew between CLKLB and CLKSB. The plan's timing table assumes 0.5 V.
     - minor
     - No circuit change. The design notes now give the measured levels. The sense stage's
       mismatch is part of every mismatch draw, so its offset is inside the offset rows.
     - probe run as in C1a at 2 mV overdrive: SP minus SM is 26 mV when CLKSB turns the sense tail
       on (0.84 ns), 50 mV when its resets let go (1.02 ns) and about 310 mV when the winning
       output crosses half of VDDA (1.42 ns); offset_before_trim sigma 2.82 to 3.52 mV and
       offset_after_trim 2.16 mV (CI run of 2026-12-24 21:34)
   * - C1d
     - SET and RST. Loads are symmetric, and the review found no race that leaves Q undefined. It
       suggests a clock_to_output point within 0.1 mV of the trip point at the skewed process
       corners.
     - none
     - None. The suggested point was not run.
     - clock_to_output row; hysteresis trip points bisected to 0.04 mV at slow
   * - C1e
     - The input switch XSS, an hv NMOS with its gate at VDDA, was estimated at 15 to 30 kOhm near
       1.8 V at ss, -20 C and 3.135 V, which would add 1 to 2 ns of setup for slices 14 and 15.
     - serious until run
     - Run first. The vin_timing deck's rising step ends 1/4 LSB above threshold 15 and needs all
       15 outputs high, so it measures this case at the slow corner.
     - vin_timing at slow (ss, 3.135 V, -20 C): setup 2.50 ns (``make vin-timing``, 2026-12-24
       21:34), so the estimate is not borne out and no change was made
   * - C1f
     - Hold was estimated to turn positive by 0.2 to 0.35 ns at ss, 85 C and VDDL 1.08 V, where the
       clock path is slowest, a corner that the vin_timing row does not run.
     - minor
     - Run the vin_timing deck at that crossing.
     - vin_timing at ss, 3.135 V, 85 C, VDDL 1.08 V (``signoff sim benches/crossings.toml
       vin_timing --corner slow_hot``, 2026-12-25 00:49): setup 2.64 ns, hold 0.13 ns, window
       2.77 ns against 4 ns
