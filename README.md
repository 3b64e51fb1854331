# LETRA-FLASH

LETRA-FLASH is a 4-bit, 100 MS/s flash converter macro on IHP SG13G2, the coarse stage of an image
sensor's column readout. It converts a single-ended input from 0.8 to 1.8 V (62.5 mV LSB) into a
15-line thermometer code on a 1.2 V supply. Fifteen slices compare the input with the taps of an rppd
ladder. Each slice has a bootstrapped-well PMOS preamplifier, a current-mode latch, a sign-plus-5-bit
current trim on the latch summing nodes and a switch that ties the slice input to its own tap in trim
mode. Analog circuits run on sg13_hv devices from VDDA (3.135 to 3.465 V).

```
 VIN ──┬──────────────┬─────────── ... ──────┐            VREFP (1.8 V)
       │              │                      │                 │
   ┌───┴────┐     ┌───┴────┐            ┌────┴───┐        ┌────┴───┐
   │ slice 1│     │ slice 2│    ...     │slice 15│◄─ TAP ─┤ ladder │ 16 x 62.5 ohm rppd
   └───┬────┘     └───┬────┘            └────┬───┘        └────┬───┘
       Q1             Q2                     Q15               VREFN (0.8 V)

 slice:  VIN ─ letra_trim_switch ─ letra_preamp ─ letra_latch ─┬─ letra_slice_output ─ Q (VDDL)
                    │             (wells                      │
                   TAP         bootstrapped)           letra_trim_dac ◄─ TRIM_SIGN, TRIM_MAG[4:0]

 shared: letra_ladder, letra_bias (IBIAS 20 uA), letra_clock_driver (CLK to CLKL, CLKLB, CLKSB,
         EQU and TRK), letra_level_up for TRIM_MODE
```

## Ports

| port | domain | function |
|---|---|---|
| VIN | analog | input, 0.8 to 1.8 V; a full-scale step with 1 ns edges must start at least 3.36 ns before the rising edge of CLK (setup) and the input must hold until 0.02 ns after it (hold), worst of the vin_timing runs at typical, slow and fast on the extracted slices |
| VREFP, VREFN | analog | ladder ends, 1.8 V and 0.8 V from the bench reference (1 mA) |
| IBIAS | analog | 20 uA from the bench, sunk into an NMOS diode |
| CLK | 1.2 V | 100 MHz conversion clock, low to track, rising edge to decide |
| TRIM_MODE | 1.2 V | high ties every slice input to its own tap |
| TRIM_SIGN15 .. TRIM_SIGN1 | 1.2 V | trim sign of each slice; 1 raises the threshold, 0 lowers it |
| TRIM_MAG15_4 .. TRIM_MAG1_0 | 1.2 V | trim magnitude of each slice, 0 to 31 steps of about 1.5 mV |
| Q15 .. Q1 | 1.2 V | thermometer code (Qk high when VIN is above threshold k), valid 2.5 ns after the rising edge of CLK (1.87 ns on the extracted slices at slow and 85 C) and held until the next |
| VDDA, VDDL, VSS | supply | 3.3 V analog, 1.2 V output domain, ground |

The 1.2 V supply is named VDDL rather than VDDD, because ngspice substitutes the corner parameter
vddd for a node of that name.

## Trim search logic

letra_trim_search (rtl/letra_trim_search.sv) finds every slice's trim code in trim mode. It sits in
the 1.2 V logic beside the macro and runs on the conversion clock. A search sets TRIM_MODE, clears
every code, and takes the sign and then the magnitude bits from bit 4 down, all slices at once. Each
step loads the trial codes at a rising edge, lets two edges pass (the new code reaches the latch
while it decides, and Q is registered once), and then takes three decisions, one a cycle. The sign is
the majority with code zero, and a magnitude bit on trial is kept while the majority still equals the
sign. A search takes 32 cycles, 320 ns at 100 MHz. The codes are then held on the pins and copied into
a 90-bit frame for readout.

| port | direction | function |
|---|---|---|
| clk | in | the conversion clock CLK; every register takes its rising edge |
| rst_n | in | asynchronous reset, active low; clears the codes, the frame and TRIM_MODE |
| start | in | a search starts at the first edge at which start is high after being low, while busy is low |
| q[15:1] | in | the macro's Q outputs, registered at the edge after their decision |
| trim_mode | out | to TRIM_MODE, high from the edge that takes start to the edge after the last vote |
| trim_sign[15:1], trim_mag[15:1][4:0] | out | to TRIM_SIGN and TRIM_MAG of each slice |
| busy, done | out | busy while a search runs; done from its end until the next start |
| capture | in | while idle, copies the codes into the frame |
| shift, sdi, sdo | in, in, out | while idle, shift moves the frame one bit a cycle; sdo is its first bit, sdi enters last |
| load | in | while idle, copies the frame onto the code outputs |

The frame holds slice 15 first, and within each slice the sign and then magnitude bits 4 down to 0.
Parameters are SLICES (15), BITS (5), VOTES (3, odd) and SETTLE (2, at least 2). Timing constraints of
the flow (flow/constraint.sdc): Q arrives 2.5 ns after the edge, and the trim outputs must settle
within 5 ns of it, before the slices start to track.

A tester trims the converter at 27 C and 3.3 V in four steps, and the codes are then held over supply
and temperature:

1. At least 1 us after VDDA, VDDL, VREFP, VREFN and IBIAS have reached their values, which the bias
   needs to settle, pulse start and wait for done.
2. Shift the 90 bits out on sdo, one a cycle with shift high.
3. Store them.
4. In later use, shift the stored bits in on sdi and pulse load, which puts the codes on the pins
   without a search.

Because the start detector is cleared by reset, a start held high through reset starts a search at
the first edge after reset is released, so that release must also wait as step 1 says.

## Results

Every transistor row is judged on the fifteen extracted slices (Magic's capacitance extraction of the
drawn slice with the drawn wells' junctions), with the ladder, bias, clock driver and trim-mode
shifter still schematic. signoff's table therefore calls each row "met on the schematic", because
those blocks have no layout. The rows below were printed by `signoff run signoff/letra_flash.toml` in
the run of `bash .ci/run` on a clean clone on 2026-12-25 (started 10:08, commit "d_cosim names the
compiled logic relative to the run folder, since ngspice lowers the case of sim_args"). That run
took 80 min and ended with SIGNOFF FAIL for letra_flash, because its planted doubled trim reference
targets the trim_step row, which is missed without the fault too. That fault now stands in
`signoff/pending`, and the next run (started 11:32, commit "Model bench widens a missed bracket to
250 mV; the doubled trim reference fault stands pending while its row is missed at fast") printed the
same figures and ended with exit 0 after 70 min, SIGNOFF OPEN for letra_flash and SIGNOFF PASS for
letra_slice. The full table of such a
run is written to `build/signoff/letra_flash/spec/table.md`. Rows that are missed or not built stand
in `signoff/pending`. The ramp runs under one fixed-seed mismatch draw over every slice and the
ladder, with its trim found by letra_trim_search in d_cosim.

| row | limit | figure | where |
|---|---|---|---|
| function_typical, function (code errors) | 0 | 0 | typical, slow, fast |
| dnl | 0.5 LSB | 0.176 LSB (ramp resolution 0.105 LSB) | worst of typical, slow, fast |
| missing_codes | 0 | 0 | typical, slow, fast |
| offset_after_trim | 15.6 mV | 5.34 mV | worst of 45 samples, typical, slow, fast (fast) |
| offset_before_trim (reported) | none | sigma 2.74 to 3.24 mV | 15 samples at each corner |
| input_capacitance | 0.6 pF | 0.525 pF, an upper bound (below) | worst of typical, slow, fast (fast); 81 levels of 12.5 mV |
| input_capacitance_variation (stretch) | 0.15 pF | 0.239 pF, an upper bound, so not shown missed | worst of typical, slow, fast (fast) |
| ripple_threshold_shift | 8 mV | 0.94 mV | worst of the three corners (fast), each at the 3 ns phase that `make ripple-phase` found worst on the schematic; the phase sweep was not rerun on the extracted slices |
| trim_step (project row) | 0 wrong slices | 1, missed | fast (code +1 moves slice 15 by -0.37 mV); 0 at typical and slow |
| power | 28 mW | 24.4 mW | typical |
| clock_to_output | 2.5 ns | 1.87 ns (falling Q) | slow, 85 C; 1.59 ns at -20 C |
| vin_timing (project row) | 4 ns | 3.38 ns | worst of typical, slow, fast (fast) |
| model_thresholds | 3 mV | 0.72 mV | worst of typical, slow, fast (fast); model against the extracted slices in letra_array |
| model_sndr (stretch) | 24.0 dB | 26.00 dB | lowest of typical, slow, fast (slow); model only |
| trim_logic_bench | 0 | 0 failures | Icarus, 52 searches, noise 216 uV from .noise at typical |
| trim_logic_reset | 0 | 0 unknown output bits | Icarus |
| trim_flow_violations | 0 | 0 | OpenROAD flow, routed |
| trim_flow_setup_slack | 0 ns | 3.613 ns | slow Liberty (1.08 V, 125 C), 5 % derate |
| trim_flow_hold_slack | 0 ns | 0.122 ns | fast Liberty (1.32 V, -40 C), 5 % derate |

The model bench of the same run used these figures, each from block simulations at its corner (the
offsets and trim shifts from letra_array on the extracted slices, the rest from one extracted slice):

| figure at typical, slow, fast | value |
|---|---|
| offset at code zero, mean of the taps (mV) | -7.40, -3.72, -13.87 |
| trim step at mid-range code, lowering / raising (mV) | 1.64 / 1.65, 1.41 / 1.43, 2.13 / 2.00 |
| flip of the raising sign switch (mV) | -1.19, -0.58, -2.90 |
| input-referred noise while tracking, .noise estimate (uV rms) | 216, 181, 262 |
| aperture, after the CLK edge (ps) | -732, -736, -688 |
| model C_in, largest (pF) / variation (pF) | 0.383 / 0.061, 0.365 / 0.036, 0.364 / 0.040 |

The model's C_in sums one slice's curve over the taps and follows the cin bench at typical (0.383
against 0.380 pF).

The routed logic has 1513 cells in a core of 52 400 um2. The flow's parasitics come from the
platform's one set of extraction rules, so both corners are timed with the same nominal wiring.

`signoff run signoff/letra_slice.toml` in the same CI run judges the slice alone: DRC clean in the
kit's KLayout deck, LVS matched in netgen (74 devices, 21 ports), 488 fF of extracted wiring
capacitance, and clock to output at slow of 1.86 ns at 85 C and 1.56 ns at -20 C, with fifteen
extracted slices loading the schematic clock driver. The project's own rule check (letra/rules.py)
finds no N+ area more than 20 um from a substrate tie and no wide-line space violation.

| figure at typical, slow, fast | extracted slices | schematic slices |
|---|---|---|
| largest C_in (pF) | 0.380, 0.418, 0.525 | 0.423, 0.415, 0.431 |
| C_in variation (pF) | 0.092, 0.123, 0.239 | 0.174, 0.171, 0.199 |
| vin_timing setup / hold (ns) | 3.19 / -0.04, 3.08 / -0.01, 3.36 / 0.02 | 2.53 / -0.01, 2.50 / 0.05, 2.50 / -0.01 |
| clock_to_output at slow, -20 / 85 C (ns) | 1.59 / 1.87 | 1.54 / 1.84 |
| DNL (LSB) | 0.176, 0.061, 0.176 (0.252 at fast with the Python search before) | at most 0.061 at each |
| offset_after_trim, worst of 15 (mV) | 5.34 at fast | 2.16 at typical |

The schematic figures of that table come from the cin bench's own schematic sweep of the same run
for C_in, and from the CI run of 2026-12-25 01:26 (commit "Design review: runs named for the offset
figures of C1a and C1c") for the others, when the schematic still held its estimated wire loads. The
cin runs also put the bulk-tied copy of the preamp into every schematic slice, which reaches 0.500
to 0.501 pF with a variation of 0.102 to 0.105 pF. The cin bench takes each AC analysis after
ngspice's transient operating point, which leaves the small-signal state of the well junctions
(ddnwpsub) stale, so in its AC solution the bootstrapped wells do not follow VIN. Its figures for the
bootstrapped preamp, schematic and extracted, are therefore upper bounds, and the wells take more off
the bulk-tied copy than they show. The model's C_in comes from one slice's AC analysis taken in the
same way.

Separate runs on the schematic (doc/runs/recorded_runs.rst) give the trim step itself, 1.27 to
2.05 mV a step over typical, slow and fast, and every crossing of the specification's ranges
(`make crossings`), where clock to output stays at or under 1.86 ns and every trim step moves the
right way. One slice's input capacitance against VIN - tap, the bit currents of the trim over the
corners, the well behaviour under input steps, the hysteresis, five more mismatch draws of the ramp
and the CPU time are recorded runs (make targets) as well. Runs made on the extracted slice while
it was drawn are listed there too.

## Layout

One slice is drawn, 177 x 44 um (7854 um2 as signoff measured the layout in the CI run of 2026-12-25 05:27). The preamp and trim-mode switch sit on the left beside the
ladder side, the latch in the middle, the output stage and the trim DAC on the right, with the
trim-sign shifter above the DAC. Column buses (VIN, TM, TMB, the latch clocks, VBP, VBN, TRK and
VDDL) run on Metal4 over the whole height, and VSS and VDDA rails on Metal3 along the bottom and top
edges, so that fifteen slices abut in a 660 um column. TAP enters on the left, Q, SIGN and MAG4 to
MAG0 leave on the right. Each pair device and each follower of the preamp sits in an n-well of its
own with a dummy at each end of the pair, and the trim sinks form a common-centroid array of 1/2 um
units inside a ring of dummies, with an array of the same units for the load copy beside it.

![letra_slice](doc/letra_slice.png)

The picture is written by `tools/layout_png.py` from build/layout/letra_slice.gds.

## Use

```
make          # netlists every leaf cell from its xschem schematic and runs the ramp at typical
make layout   # draws letra_slice, extracts it and measures its wells
make test     # pytest, the rule check of the slice, then signoff run of letra_slice and letra_flash
make vin-timing   # the vin_timing deck at typical, slow and fast, one corner at a time
make crossings    # the short benches at the seven crossings of the specification's ranges
make -j5 ramp-draws   # the ramp under mismatch draws of seeds 2 to 6 at typical and slow
make model-records    # the model bench at typical, then long spectra and 200 offset draws on the model
```

The project needs the `signoff` command installed on the machine, ngspice with d_cosim, xschem,
Magic, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and
the IHP SG13G2 PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is a
sign-off; `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`. CI runs `bash
.ci/run`, which installs numpy, pytest and the klayout module into a virtual environment, builds
from source, runs `make test` and prints the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf-cell schematics and symbols, drawn in xschem; letra_ladder.sch is typed out by `xschem/typeout_ladder.py` |
| spice/ | letra_slice (hand-written, the LVS reference of the drawn slice), letra_array and letra_flash (typed out by `tools/typeout_netlists.py`) |
| layout/ | letra_slice.tcl, the Magic script that draws the slice |
| benches/ | command benches run by `signoff`, one file per bench, and the model's long records |
| rtl/ | letra_trim_search, the trim search logic |
| tb/ | the self-checking bench and reset test of the logic, and its d_cosim wrapper |
| flow/ | the OpenROAD flow of the logic: configuration, constraints and run.sh |
| letra/ | measurement code, the model and its block simulations, the trim search, the ngspice session, d_cosim lines, the readers of the logic and flow reports, the own rule check, the well measurement and the netlist reduction |
| tests/ | pytest tests of the measurement code, the search, the session and the netlists |
| signoff/ | the sign-off configurations of the converter and the slice, the locked limits and the pending list |
| doc/ | design review, design notes, verification, recorded runs and the layout picture |
| tools/ | typing-out scripts, the GDS fix-up for rppd and the layout picture |
