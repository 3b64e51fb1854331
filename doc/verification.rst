Verification
============

Every row of the locked limits and the project's trim_step and vin_timing rows is judged by ``signoff
run signoff/letra_flash.toml``, and the drawn slice by ``signoff run signoff/letra_slice.toml``. ``bash
.ci/run`` calls both through ``make test``, which first runs pytest and the rule check of the slice's
GDS. Most benches are Python commands that write plain ngspice decks around the corner header and cell
netlists that signoff hands them, and drive one interactive ngspice over a pipe. The vin_timing bench
and the slice's clock-to-output bench are plain ngspice decks. Every bench of letra_flash that holds
a slice simulates the extracted letra_slice, except the schematic comparison in cin and the recorded
well_step run, which take the schematic slice. Ladder, bias, clock driver and the trim-mode shifter
are not drawn and stay schematic.

Every bench powers the circuit up from zero through ngspice's transient operating point, with the
sources at their values from time zero and 1 us of settling, as the chip powers up. Newton's gmin and
source stepping start every shifter and latch at its metastable point and found no operating point
for the converter (design notes).

Benches
-------

.. list-table::
   :header-rows: 1

   * - bench
     - netlist
     - what it prints
     - corners
   * - ramp
     - letra_flash
     - code_errors, dnl_lsb and missing_codes of a 160-sample staircase from 0.78 to 1.82 V
       (0.105 LSB a step), after a search in trim mode at 27 C and 3.3 V by letra_trim_search in
       d_cosim (Icarus) with 3 votes a step, under one mismatch draw of fixed seed over every slice
       and the ladder; search_cycles
     - typical, slow, fast
   * - offset
     - one slice on tap 8 with ladder, bias, clock driver and the trim-mode shifter
     - before_trim_mv, after_trim_mv (worst of -20 and 85 C by 3.135 and 3.465 V with the code held),
       and a mismatch figure before and after two resets
     - 15 samples at each corner
   * - cin
     - letra_flash, clock held low
     - max_pf and variation_pf from AC through 1 Mohm at 81 levels (12.5 mV) on the extracted
       slices, and schematic_max_pf, schematic_variation_pf, bulk_tied_max_pf and
       bulk_tied_variation_pf at 41 levels (25 mV), the bootstrapped and the bulk-tied preamp both in
       the schematic slice
     - typical, slow, fast
   * - ripple
     - letra_array, inputs from one node through 400 ohm behind offset sources
     - shift_mv, every threshold bisected to 0.25 mV in each cycle of the 40 ns ripple period
     - typical, slow, fast, each at its own worst phase
   * - model
     - letra_array, and one slice on tap 8 with ladder, bias, clock driver and trim-mode shifter
     - threshold_error_mv, the largest difference between the model's fifteen thresholds and those
       of letra_array under a set of signed codes, each bisected to 0.1 mV; sndr_db of the model at
       Nyquist through the reference sample-and-hold; wrong_trim_slices for the trim_step row; and
       the trim step, flip, offset, noise, aperture and C_in that the model used
     - typical, slow, fast
   * - trim_logic
     - letra_trim_search in Icarus, and one slice on tap 8 for the noise (.noise at typical)
     - failures of the self-checking bench (52 searches, 40 of them with votes under seeded noise of
       the slice's .noise estimate), reset_unknowns of the reset test
     - once
   * - trim_flow
     - letra_trim_search through the kit's OpenROAD flow (flow/run.sh)
     - violations left after detailed routing and the antenna check, setup_slack_ns and
       hold_slack_ns, the worst of the slow and fast Liberty each loaded alone with a 5 % derate
     - once
   * - clock_to_output
     - letra_array, slice 15 with a kit flip-flop on Q
     - delay_ns, the larger of a rising Q after a full-scale low input and a falling Q after a
       full-scale high input, 2 mV past the trip point
     - slow at -20 and 85 C
   * - power
     - letra_flash, every slice toggling every cycle at full trim code
     - total_mw over whole cycles
     - typical
   * - vin_timing
     - letra_flash, plain deck
     - setup_ns, hold_ns and window_ns (their sum). VIN steps with 1 ns edges from 0.8 V to 1/4 LSB
       above threshold 15 and from 1.8 V to 1/4 LSB below threshold 1, after a cycle at the
       opposite full scale. A time passes when all fifteen outputs decide right in both
       directions, and each time is bisected to 0.05 ns.
     - typical, slow, fast
   * - slice clock_to_output (letra_slice.toml)
     - fifteen extracted slices on the schematic ladder, bias, clock driver and trim-mode shifter,
       plain deck; slice 15 measured with the kit flip-flop's input devices on every Q
     - delay_ns as in the converter's bench, the trip point bisected to 0.25 mV within 20 mV of the tap
     - slow at -20 and 85 C

Model
-----

letra/model.py predicts each threshold as the ladder's tap (the ladder alone, fed from the bench
references through 10 ohm), plus the systematic offset of the slice on that tap, plus the trim shift
of its signed code c at that tap voltage V::

    shift(c, V) = c (step + tilt (V - 1.3 V) + bow |c|) + [c > 0] flip

Lowering and raising codes have figures of their own, fitted by least squares. The model bench reads
the offsets and the shifts off letra_array, not off one slice, because the trim shift depends on the
clock driver's load (design notes). It bisects every threshold to 0.1 mV with code zero in every slice,
then under two calibration sets of one code a slice (lowering codes on the lower taps in one and on
the upper taps in the other), and last under the check set [+3, -5, +8, -12, +16, -20, +24, -31, +31,
-27, +6, -9, +13, -18, +1] on slices 1 to 15, which the model must meet within 3 mV. Each code change
is followed by 100 ns before the bisection. The same check run gives the trim_step row.

One slice on tap 8, in a second ngspice process, gives the rest. The input-referred noise is the rms
voltage between the summing nodes from .noise while the slice tracks (CLK held low, 1 kHz to 100 GHz),
divided by the gain from VIN; it is an estimate, because ngspice has no periodic noise analysis and the
regeneration's own noise is not in it. C_in against VIN - tap comes from AC through 1 Mohm at 41
levels, and the model sums it over the fifteen taps with the VIN bus of letra_flash (60 fF), holding
the end values beyond the measured ±0.5 V. The aperture is the time after the CLK edge at which the
slice takes a 100 mV/ns ramp through its threshold, bisected to 2 ps.

sndr_db is the model's SNDR of a sine of 0.49 V amplitude at 2047/4096 of the sample rate through the
reference column sample-and-hold: 2 pF charged through 400 ohm for a 5 ns track phase, loaded by the
model's C_in(V), with kT/C noise. The converter decides at the end of the hold phase and takes its
input at the edge plus the aperture, so a positive aperture would reach into the next track phase.
Its codes come from the model's own search with 3 votes under the noise estimate, and each decision
carries that noise (seeded). ``make model-records`` runs the model bench at typical and then
benches/model_records.py, which gives SNDR against input frequency on 16384-sample records and DNL and
SNDR over 200 draws of each slice's offset (sigma 3.24 mV, the largest offset_before_trim sigma of CI).

Trim search logic
-----------------

letra_trim_search is judged in three ways. The trim_logic bench runs tb/letra_trim_search_tb.sv in
Icarus around a comparator model: each slice has a seeded offset, a trim step of 1.5 mV (the design's)
and a decision noise equal to the .noise estimate of one slice at typical. A reference of the search in
the bench follows the documented timing and compares every code change with the outputs; the bench
also checks the trimmed residual of noise-free searches (fixed cases at zero, on step boundaries and
beyond full range, and random offsets), the trim_mode, busy and done sequence, a reset in mid-search,
start, shift, capture and load while busy, and the readout and load of the frame after each search.
tb/letra_trim_search_reset_tb.sv holds rst_n low with every other input unknown, and counts output bits
that are unknown or floating during reset and for cycles after its release.

flow/run.sh takes the RTL through the kit's stock OpenROAD flow (flow/config.mk, SystemVerilog read by
read_slang, repaired at the slow and fast corners with a hold margin of 0.1 ns) and then times the
routed design in OpenROAD with the slow and the fast Liberty each loaded alone, the SDC's 5 % derate,
and the routed parasitics. The platform has one set of extraction rules, so both corners use the same
nominal parasitics. letra/flow.py reads the violations and slacks out of the logs.

In the ramp bench the lower deck carries letra_trim_search in ngspice's d_cosim (Icarus), with CLK and
the fifteen Q outputs entering through adc_bridges and the trim pins driven by dac_bridges scaled to
VDDL, then through 1 kohm, as the bench drives any 1.2 V pin. The search runs at 27 C and 3.3 V on the
corner's process and under the ramp's mismatch draw, so the logic acts on the transistors.

Layout
------

letra_slice is drawn by layout/letra_slice.tcl in Magic with the kit's device generators and written
to build/layout/letra_slice.gds, to which tools/add_extblock.py adds the EXTBlock layer over each rppd
that Magic leaves out. ``signoff run signoff/letra_slice.toml`` runs the kit's KLayout DRC and
netgen LVS against build/spice/letra_slice.spice, the slice's netlist with its leaf cells. That LVS
view leaves the four well junctions out, because signoff cannot read the kit's ddnwpsub.

The netlist that the benches simulate is Magic's extraction (capacitance only, ``signoff extract``)
with parallel fingers merged and shorted dummies dropped by letra/reduce.py; signoff checks that it
matches the schematic and keeps Magic's wiring capacitance. letra/wells.py measures the area and
perimeter of each drawn n-well that holds a W1 or W2 label and writes the subcircuit
letra_slice_wells, which every bench attaches to the well nets of each extracted slice.

letra/rules.py measures two kit rules on the GDS with its own code: every part of an N+ active area
outside an n-well must lie within 20 um of a contacted p+ substrate tie (LU.b), and the space beside a
wide line must be at least 0.22 um on Metal1 (lines wider than 0.3 um) and 0.24 um on Metal2 to
Metal5 (wider than 0.39 um) over a run above 1 um, 0.6 um where width and run pass 10 um, and 5 um on
TopMetal2 (wider than 5 um, run above 50 um). ``make test`` fails on any violation.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - patch
     - slip
     - caught by
   * - tests/faults/doubled_trim_reference.patch
     - the trim reference mirror in letra_bias drawn at twice its width
     - trim_step in letra_flash (model bench), at every corner
   * - tests/faults/reversed_slice_magnitude.patch
     - slice 5's magnitude bus taken in the wrong order in letra_array
     - model_thresholds in letra_flash, at every corner
   * - tests/faults/short_settle.patch
     - the search's settling counter loaded one short, so the first vote of each step is a decision
       taken under the previous code
     - trim_logic_bench in letra_flash
   * - tests/faults/summing_nodes_shorted.patch
     - the SM drop to the output stage placed on the SP pad in the layout script
     - LVS of letra_slice
   * - tests/faults/reversed_magnitude_bus.patch
     - the trim magnitude bus reversed in the slice's netlist, so that netlist and layout differ
     - LVS of letra_slice

A search or a bisection runs in one transient per condition. The transient is paused 4.5 ns after
each deciding edge, the next input or code is set with ``alter``, and the run resumes, so the
operating point is paid once per condition.

CPU time
--------

The table replaces the plan's estimates with figures from the CI run of 2026-12-24 on a clean clone
(commit "Input capacitance at the plan's 12.5 mV steps"; 8 cores, one ngspice thread per run, runs
sharing the machine, every deck under KLU) and from ``make cpu`` of the same day.

.. list-table::
   :header-rows: 1

   * - item
     - measured
   * - letra_flash, one clock cycle (reltol 1e-3, as in the ramp)
     - 5.4 to 5.5 s in CI at typical, slow and fast; 6.0 s (typical) and 5.5 s (slow) in
       ``make cpu``, against 7.2 and 25.8 s under Sparse 1.3
   * - letra_flash, one clock cycle at reltol 1e-4 with gear
     - 16 s (``make cpu``)
   * - one slice with its periphery, one clock cycle
     - 0.36 to 0.40 s (``make cpu``)
   * - ramp search (6 steps of 3 votes, under the mismatch draw)
     - 98 to 100 s
   * - whole benches in CI (wall time of one run)
     - ramp 17 min at each corner; cin 14 min (81 levels and the bulk-tied copy at 41); ripple
       9 to 10 min; trim_step 5 min; clock_to_output 2.5 min; offset and power about 1 min a run
   * - CI, ``bash .ci/run`` on a clean clone
     - 26 min

After the redesign of the latch and sense stage, the CI run of 2026-12-24 (started 21:34, commit
"vin_timing bench allowed 45 minutes beside the sign-off") took 41 min, of which the sign-off's spec
group took 37 min and its fault group 5 min. In the CI run before it (started 20:51), the typical vin_timing
run beside the sign-off had not finished after 20 min, against 12.5 min for the same run alone, so
the bench now has 45 min. The per-bench figures in the table
above come from the earlier run and were not measured again.

The ramp bench now runs the upper half of its staircase in a second ngspice process beside the
first, and the cin bench runs its bulk-tied sweep beside the main one. Run one at a time at slow
on the schematic with ``signoff sim`` on 2026-12-25, with two other benches sharing the machine, the ramp took
650 s against 1067 s before the change, and cin 694 s against 1008 s, with every printed figure
unchanged. The two ramp decks differ only in their VIN source. ngspice's expanded listings of two such
decks at slow under the same seed differ only in that source line, over the first 12 000 lines that
the listing prints before it truncates, and those carry each device's drawn width and length.

The CI run of 2026-12-25 with both changes (started 01:26, commit "Design review: runs named for
the offset figures of C1a and C1c") printed the same figures as the run of 2026-12-24 21:34 and took
43 min, of which the spec group took 38 min and the fault group 5 min. The split did not shorten
CI, because the machine is busy on every core for most of the run. Single-thread ngspice runs
measured alone add up to an estimated 240 CPU minutes (45 offset samples of about 71 s each, three ramps,
three cin and ripple runs, the trim_step, clock_to_output and power runs, and the three vin_timing
runs of about 12.5 min), and with up to 14 processes on 8 cores a run took 1.3 to 1.9 times its
time alone (cin at slow 14.5 against 11.6 min, the ramp at slow 19.9 against 10.8 min, an offset
sample about 2.2 min against 71 s). The sign-off also starts its runs in the order of the rows, so the 45 offset samples
hold the cin and ripple runs back for the first 20 min. The CI run therefore stays above the 30 min
that was aimed at.

A profile of the cin bench over eight levels at typical on the schematic (2026-12-25) showed that the AC analysis of
each level takes as long as the operating point before it, because ngspice finds the operating
point again for every AC analysis (102 s for the eight AC analyses against 106 s for the
operating points and 27 s for loading the decks). That repetition is not removed yet.

The input-capacitance bench pays an operating point and an AC analysis for each level, with the
nodesets of the level before, at the 12.5 mV steps of the plan.

The first CI run on the extracted slices (2026-12-25, started 04:31, commit "Verification, README and
design notes for the drawn slice; wells share the rule check's loader") took 47 min, and
failed on the ripple bench at typical (design notes). The converter's spec group took 42 min and its
fault group 5 min, while the slice's configuration ran beside them (spec group 15 min). The
extracted netlist with merged fingers simulates about as fast as the schematic, so each bench took
about as long as before: the ramp 14 to 20 min, cin 13 to 15 min with its three sweeps, ripple 10 to
13 min, trim_step 4 min, clock_to_output 6 min and an offset sample about 1.3 min. The vin_timing
row, which ``signoff run`` now simulates itself, is the last row, so its three runs of 12 to 13 min
started 29 min into the run and ended the spec group.

The CI run after the ripple fix (2026-12-25, started 05:27, commit "Ripple bench integrates with gear,
after a time-step stop at typical on the extracted slices") ended with exit 0 after 49 min: 45 min
for the converter's spec group, 4.5 min for its fault group, and the slice's configuration beside
them. Every printed figure but the ripple shift equalled the run before.

The first CI run with the model, the logic and the flow (2026-12-25, started 10:08, commit "d_cosim
names the compiled logic relative to the run folder, since ngspice lowers the case of sim_args") took
80 min: 61 min for the converter's spec group and 18 min for its fault group, whose two circuit
faults each rerun the model bench at every corner. In the spec group the model bench took about
12 min a corner with its two ngspice processes, the logic bench seconds and the flow about 3 min on
two threads. The ramp's search in d_cosim took 234 to 245 s of CPU at the three corners, against
about 100 s for the Python search before it, because the logic lets two decisions pass after each
code change. The run stays well above the 30 min that CI aims at.

