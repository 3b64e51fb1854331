Design notes
============

Each entry is a failure met while building the first cut, with its cause and the fix that is now in
the design. Figures come from schematic simulations at the typical corner unless stated.

Equalize pulse lasted the whole track phase
-------------------------------------------

The first letra_clock_driver made the late copy of the latch clock with three inverters of 0.5/3 um
devices. Their delay exceeded 5 ns, so the equalize switches were still on at the next rising edge and
every slice decided the same way. The delay is now an rppd of 20 kOhm into a 72 fF MIM capacitor,
squared by two inverters, which gives a pulse of about 1.3 ns.

Latch input pair had almost no transconductance
-----------------------------------------------

With W/L = 2/1 um the latch input devices ran at 60 uA with about 1.5 V of overdrive, so the gain
from the preamp outputs to the summing nodes was about 1 instead of 3. The pair is now 16/1 um, which
gives a gain near 2.9 and an input-referred transconductance near 1 mS, as the 1.5 mV trim step needs.

Trim DAC loaded one summing node only
-------------------------------------

The sink drains and the sign switch of letra_trim_dac put about 20 fF on whichever summing node the sign
selected (21 fF against 41 fF in an AC run). That node settled slower after the equalize pulse, and
the faster node ran ahead when the cross-coupled pair took the tail, which showed as an offset of
several millivolts at the input. letra_trim_dac now carries a dummy pair of sign switches and an off copy of
the sink drains on the other node, and the two nodes measure 48 and 49 fF.

Output stage dumped its state into the losing summing node
----------------------------------------------------------

The first letra_slice_output sensed SP minus SM with an NMOS whose source sat on the other summing node,
so that equal track levels set nothing. When the decision went against the stored state, the charge
of the SR storage node flowed through that NMOS into the losing summing node and lifted it by several
hundred millivolts, which flipped the latch. The stage is now a clocked differential pair whose gates
alone touch the summing nodes, with precharged outputs and cross-coupled PMOS restoring the losing
side, feeding a NAND set-reset latch.

The 1.2 V supply was renamed VDDL
---------------------------------

With the supply port called VDDD, ngspice replaced the node VDDD in instance lines by the corner
parameter vddd as soon as a bench declared any further parameter. Every VDDD pin then sat on a
floating node named {vddd}, the level shifters lost their low supply, and the operating point came out
with both outputs of each shifter high, which put the trim-mode and normal-mode switches on together.
The net and port are now VDDL, and no bench gives a parameter the name of a node.

Operating point of the whole converter is slow
----------------------------------------------

The operating point of letra_flash needs dynamic gmin stepping and takes 8 to 14 s at typical and
about 50 s for letra_array at slow and -20 C, against under 1 s for five slices. Nodesets on the
bistable nodes, a shunt conductance and the transient operating point did not help. Benches that
searched or bisected by starting a transient for every step spent most of their time there, so they
now run one transient per condition and change their sources between cycles (ngspice stop, alter
and resume). The input-capacitance bench cannot avoid an operating point per input level, so each one
starts from nodesets written from the level before, which brings it to 3 to 5 s.

Latch remembered the last decision
----------------------------------

The first runs of ``make hysteresis`` gave 1.56 mV between the trip points approached from below
and from above at typical, 27 C, and 2.66 mV at slow, 85 C, against the 0.2 mV that the timing plan
allows. The preamp outputs were the same after either history, but the summing nodes were not. Two
paths carried the last decision into the next track phase. The tail of the cross-coupled pair kept
its charge and went on regenerating weakly after the equalize pulse, and the sink drains of the trim
DAC followed the decided node to ground, so the sources of the sinks that were off discharged and
drew current from that node for several nanoseconds of the next track phase. A switch on the sink
node now opens just after the latch clock, so the sinks never follow a decided node. An NMOS that
emptied the cross-coupled tail in track was tried as well. It made no difference to the memory and
delayed the start of regeneration by the time the tail took to charge, but it stayed in the first
cut's netlist by mistake. The redesigned latch has no such device, and scratch runs with and without
it gave the same tracked difference at the deciding edge.

Trim step halved by the clock skew
----------------------------------

The first switch that isolates the sink node was driven by CLKLB, which falls a few hundred
picoseconds before CLKL rises. The trim current was therefore removed before the deciding edge, the
summing nodes relaxed, and the trim_step bench found 0.5 to 0.75 mV a step instead of about 1.5 mV.
letra_clock_driver now makes a separate signal TRK from CLKL through one inverter, so the switch opens
just after the edge.

Clock to output far above 2.5 ns at the slow corner
---------------------------------------------------

The first cut's clock_to_output runs on letra_array gave 2.89 ns at -20 C and 3.49 ns at 85 C for a
rising Q, and about 0.4 ns less for a falling one. A breakdown on one slice at slow and 85 C showed
1.79 ns from the CLK pin to the latch clock, 1.46 ns of regeneration and about 0.9 ns through the
sense stage, the set-reset latch and the step-down inverter. The cascodes of letra_level_up had their gates
at VDDL, so at 1.08 V they had about 0.3 V of overdrive, and CLKL followed the slow rising output of
the shifter. The cross-coupled pair of the latch (4/0.45 um at 60 uA) had a gm near 0.2 mS, and the
NMOS sense stage saw only 0.8 V of gate drive at the common level of the summing nodes. A faster
version reached 3.0 ns on one slice but lost the converter's operating point (next entry) and was
taken out again. That was the first attempt.

The second attempt changed the circuit of every stage on the path.

- The shifter's cascodes take their gates from VCAS, about 1.74 V from an rppd divider in
  letra_clock_driver, which keeps the lv drains under 1.3 V at fast and gives the cascodes 0.6 V more
  overdrive at slow. Both latch phases, the trim connect signal and the sense clock are derived from
  the fast falling edge of the shifter output LB.
- The latch tail is 240 uA into 6.5 kOhm loads with a 16/0.45 um cross-coupled pair. The input pair
  became 4/0.5 um, which keeps the input-to-summing-node transconductance (and the trim step) and
  loads the preamp less.
- A PMOS-input sense stage with cross-coupled PMOS and NMOS starts two gate delays after the latch
  clock (CLKSB) and sets a 1.2 V latch through hv NMOS pull-downs driven at VDDA levels. The NAND
  set-reset latch and the hv step-down inverter are gone.

``signoff sim signoff/letra_flash.toml clock_to_output --corner slow`` on the schematic
(2026-12-24) then gave 1.27 ns rising and 1.38 ns falling at -20 C, and 1.52 ns rising and 1.66 ns
falling at 85 C. Power at typical rose from 15.9 to 23.5 mW, mostly the doubled latch tails.

Operating point lost with the faster circuit
--------------------------------------------

With the second attempt in place the operating point of letra_array failed again at slow and 85 C:
dynamic gmin stepping, true gmin stepping and source stepping all failed under KLU, and the
transient fallback stopped with "timestep too small". Scratch runs swapping one block at a time
showed that the new clock driver alone and the new output stage alone both converged, while the two
together did not, and that no setting of gminsteps, srcsteps, itl1 or rshunt helped. Sparse 1.3
found the point by dynamic gmin stepping in 10 s at 85 C, but needed over eight minutes at -20 C.
The cause is the homotopy itself. Every shifter, sense stage and latch of the converter starts from
all nodes at zero, where it sits at its metastable point, and the stronger regeneration of the new
cells folds the gmin and source stepping paths. Silicon avoids the problem because it powers up
through a transient, in which each cell falls to one side.

Every bench now finds its operating points by ngspice's transient operating point: the sources stand
at their values from time zero and the circuit runs for 1 us (``optran 0 0 0 1n 1u 0``), which is
long enough for the bias line, about 6 pF of tail mirror gates charged by the 20 uA bench current.
The input capacitance bench starts its later levels by Newton from the nodesets of the level before,
and powers up from zero again when that fails.

ngspice's supply ramp kept the bias current low
-----------------------------------------------

The transient operating point was first tried with its supply ramp (``optran 0 0 0 100p 200n
100n``). The run finished, but the IBIAS node stood at 0.54 to 0.58 V instead of 0.95 V and the tails
carried almost no current, so every slice sat with both summing nodes at zero. The same run without
the ramp gave 0.95 V. The benches therefore power up without the ramp.

Equalize pulse took most of the track phase at slow and hot
-----------------------------------------------------------

The equalize delay of 20 kOhm into 72 fF, squared by 1/0.5 um inverters, gave a pulse of 2.5 ns at
slow and 85 C in the redesign's scratch runs, and it started about 1.5 ns after the falling CLK
edge, so the preamp outputs and summing nodes had only 1 ns to settle before the deciding edge. The
delay is now 10.6 kOhm into 25 fF from a 2/1 um inverter, which ends the pulse about 2.5 ns before
the edge at slow and 85 C.

Sense stage decided before the latch had a signal
-------------------------------------------------

With the PMOS sense stage clocked by CLKLB, the set output crossed half of VDDA before the summing
nodes were 50 mV apart at slow and 85 C, so the sense stage's own offset would have set Q. It now
starts on CLKSB, two gate delays after the latch clock. A probe run of the clock_to_output deck
with the internal nodes saved, at ss, 3.135 V, 85 C and VDDL 1.08 V on the schematic (2026-12-25), found
SP minus SM at 26 mV when CLKSB turns the sense tail on, 50 mV when the sense resets let go and
about 310 mV when the winning output crosses half of VDDA, at 2 mV overdrive. The sense stage's own
offset therefore still counts, divided by the latch's gain at those instants. It is part of every
mismatch draw of the offset rows and is trimmed with the rest. Waiting for the 0.5 V that the plan's
timing table assumes would cost about 0.55 ns of clock_to_output (1.02 to 1.60 ns in the same run).

Hysteresis was input settling, not the latch's memory
------------------------------------------------------

After the redesign the trip point of a slice still depended on the previous cycle's input by
1 to 2 mV at slow and 85 C when VIN moved 5.5 ns before the deciding edge, as in the ramp and
hysteresis benches. Moving VIN 8.5 ns before the edge took the difference under 0.1 mV in the same
scratch runs, so the latch keeps no measurable memory and the rest is the settling of the input
path after a full-scale step, mainly the bootstrapped wells, whose followers charge them with 20 uA.
The hysteresis bench now prints both figures, and the setup time is judged by the vin_timing row.

Input capacitance bench stopped by ngspice's memory warnings
------------------------------------------------------------

The cin bench loads the converter's deck again for each input level. Each ``source`` kept the
circuits and plots before it, so after about 35 levels ngspice held some 6.8 GB and printed
"approaching max data size" between the lines that the session reads back. The length of the AC
response was then not found, and the bench ended with "no length for real(v(vin))" at every corner
of the CI runs of 2026-12-24 on the schematic (the log of the typical run shows the warnings). The session now destroys the old plots and removes the old circuit before it loads
a deck again, and reads a printed value only from the line that carries its name.

Four times the CPU time per time point at -20 C
-----------------------------------------------

The ramp took about 18 s of CPU a clock cycle at the slow corner against 5 s at typical in a
clean-clone CI run of 2026-12-24 on the schematic. ngspice's rusage on three cycles of the same ramp
deck, run by hand in batch mode on 2026-12-24, showed why: at ss and -20 C the
Sparse 1.3 solver's pivoting gave 57 500 fill-ins on the converter's 7 882 equations, against
8 000 at ss and 27 C, and the factorisation took three quarters of the time. The KLU solver keeps
the fill-in near 3 900 and took 17 s for those three cycles at -20 C against 73 s with Sparse.
Every bench deck now asks for KLU; make cpu prints both solvers.

KLU reports the first Newton attempt of an operating point that does not converge as a singular
matrix (at an internal node of a letra_clock_driver PMOS here), where Sparse 1.3 stays silent; both then
step gmin and converge. The session counted the warning as a failure and stopped the ripple bench
and the ramp under mismatch. A singular-matrix warning is now forgiven only when a gmin or source
stepping that completes follows it in the same output; anything else still fails. The ripple
source was also moved under the supply's DC source, where the ripple bench's first matrix solves
without the warning.

Last decision loaded the sense stage unequally at fast
------------------------------------------------------

``signoff sim signoff/letra_flash.toml trim_step --corner fast`` on the schematic (2026-12-24, before
the fix) found three slices whose threshold moved by less or more than a step should: slice 15 with
code +1 moved 0.68 mV, slices 2 and 3 moved 2.48 and 2.36 mV, against 0.9 to 2.3 mV. The same bench
passed at typical and slow. The sense stage's outputs SET and RST drove the 4 um gates of the hv
pull-downs XDS and XDR directly. Their gate capacitance, with its Miller part to QB and QL, depends on
which way the 1.2 V latch stands, so the last decision loaded SET and RST unequally and biased the
next one, most at fast, where the sense stage decides earliest against the smallest signal. SET and
RST now each drive one small inverter, the same whatever Q holds, and a second inverter drives the
pull-down gate, which is now driven by RD or SD from the buffer. The same bench at fast then gave
no wrong slice, with steps between 1.84 and 2.05 mV (run of 2026-12-24, 18:37). The buffers add about 0.17 ns to
clock_to_output at slow (1.54 ns at -20 C and 1.84 ns at 85 C for the slower falling Q, in
``signoff sim`` of 2026-12-24 19:08, against 1.38 and 1.66 ns before), and power at typical came to
24.1 mW in the CI run of 2026-12-24 20:51.

Power-up transient of the vin_timing deck failed at typical
-----------------------------------------------------------

The vin_timing deck asked for a relative tolerance of 1e-3, where every Python bench asks for 1e-4.
At typical its power-up transient stopped at the first time point with "timestep too small" at a
well diode of slice 1's preamp, and every node of the bias came out as not-a-number. The same deck with 1e-4 found the operating
point (IBIAS at 0.92 V) in a scratch run of 2026-12-24, so the deck now uses 1e-4 like the others.

Power-up stopped at its first time point for one mismatch draw
--------------------------------------------------------------

``make -j3 ramp-draws`` (2026-12-24, 19:20 to 19:55) ran seeds 2 to 6 at typical and slow. Seed 5
at typical stopped at once, in the power-up of the trim search, with "Transient op failed, timestep
too small" at the well diode of slice 1's preamp, while the other nine runs finished. Scratch runs
of the same deck reproduced the stop with trim mode on, and showed how narrow the failure is. The
same power-up ran through with trim mode off, with gear integration, or with a 0.1 ns first step in
place of 1 ns, but not with a relative tolerance of 1e-4 or a 10 ps step, and the vin_timing deck
had stopped the same way at typical. Every node starts at zero and every source at its full value,
so the first steps must follow a stiff start of all cells at once, and whether they do depends on
small numerical differences. The session now repeats a power-up that fails this way once from a
ten times finer first step, and fails if that one fails as well. Any other failure is not repeated.

Extracted slice ran four times slower than the schematic
--------------------------------------------------------

Magic extracts every finger of a generated device as a device of its own, and every dummy as well,
so the first extraction of letra_slice held 277 transistors against the schematic's 74. Fifteen such
slices with the clock driver, ladder and bias took 337 s for 40 ns of transient at slow and 85 C,
against 92 s with the schematic slices (scratch runs of 2026-12-25, 03:52). The netlist that every
bench now simulates is Magic's with parallel fingers merged into one device of the summed width,
drain and source areas and finger count, and with the 68 dummies whose four terminals share one net
dropped (letra/reduce.py). That netlist still matches the schematic and keeps all 488 fF of wiring
capacitance, and the same 40 ns took 85 s.

Slice bench forced a 20 ps step
-------------------------------

The first slice clock-to-output deck ran ``tran 20p 1u``, which caps ngspice's step at 20 ps, so each
10 ns cycle cost at least 500 time points in every slice, and one bisection cycle of the fifteen
extracted slices took about a minute. The deck now asks for a 100 ps step, as the Python benches do.

Bias rail shorted to VDDA at the preamp
----------------------------------------

The first route of VBP from the latch to the preamp ran on Metal3 at the height of the preamp's
VDDA via stacks, and LVS found the ports VBP and VDDA shorted. The VBP track now runs 1 um higher,
between those stacks and the tap track.

Well junctions cannot pass through signoff
------------------------------------------

signoff reads neither the kit's ddnwpsub in a listed schematic nor in a netlist given as the slice's
own extraction ("ddnwpsub is not defined"). The slice's LVS view therefore leaves the four well
junctions out, and every bench attaches the subcircuit letra_slice_wells, whose ddnwpsub sizes
letra/wells.py measures on the drawn wells of the GDS, to the well nets of each extracted slice
through their hierarchical names (xdut.xarray.xslice1.xpreamp_w1 and so on), which ngspice accepts as
nodes of a top-level instance.

Planted bus reversal stopped reaching the benches
-------------------------------------------------

The converter's planted circuit fault reversed the trim magnitude bus in spice/letra_slice.spice.
Once the benches simulate the extracted slice, that file is only the slice's LVS reference, so the
fault would no longer move trim_step. It now stands in the slice's configuration, where LVS finds
the netlist and the layout apart. The converter's circuit fault is a trim reference mirror in
letra_bias drawn at twice its width. ``signoff sim`` of trim_step at typical on a patched clone
(2026-12-25, 04:25) found all fifteen slices wrong, with steps of 2.64 to 3.37 mV.

Ripple bench stopped on a time step at typical
----------------------------------------------

The first CI run on the extracted slices (2026-12-25, started 04:31) stopped the ripple bench at
typical 199.5 ns into its run, with "Timestep too small" at the first time point after the offset
sources were moved between two cycles, while slow and fast finished. That bench alone used the
trapezoidal rule at a relative tolerance of 1e-3. With gear integration at the same tolerance,
``signoff sim`` of the bench at typical (05:15 to 05:27) ran through and gave a shift of 0.44 mV.

One slice alone trims less than a slice in the column
-----------------------------------------------------

The first cut of the model took the trim shift from one slice on tap 8 with its own ladder, bias and
clock driver, bisected at codes of -31 to +31 at typical (2026-12-25, before the model bench
existed). That slice moved by 1.12 to 1.17 mV a step and sat 10.6 mV below its tap at code zero,
while letra_array with every slice on its tap moved by 1.45 to 1.66 mV a step and sat 7.4 mV below.
The trim current flows only while TRK is high, and TRK follows the latch clock, whose edges are slower
under fifteen slices and the column than under one slice, so the shift of a code depends on the load
on the clock driver. The model therefore reads offsets and trim shifts off letra_array itself: code zero
in every slice, then two calibrations with one code a slice, and it is checked against a third set
of codes on other slices. The offset bench, which trims one slice on tap 8, sees the smaller step,
which is noted here and not changed.

The same runs showed that the trim shift also depends on the tap: raising codes move less on the
upper taps and lowering codes less on the lower taps, by 6 to 8 % at full code between the middle
and the ends of the ladder. The model carries a tilt against the tap for each sign.

Thresholds wander after every code changes at once
---------------------------------------------------

The model bench first bisected the column's thresholds one clock cycle after loading new codes into
every slice. At fast (``signoff sim`` of 2026-12-25, 09:20) several slices ended exactly on the
middle of their starting bracket, and the fitted trim shifts scattered by up to 4 mV, which left
the model 6.4 mV from the transistors. The trim sinks of all fifteen slices share the gate line
VBN of letra_bias, which each code change kicks at once in every slice; that was not simulated on its
own. With 100 ns between each code change and the bisection, the same run (09:00) left the model
2.1 mV from the transistors, and the scatter was gone. The trim search changes one magnitude bit a
slice in each step and discards two decisions after each change.

Icarus ports in d_cosim carry 32 bits
-------------------------------------

ngspice's Icarus shim (ivlng) passes at most 32 bits through one port of the co-simulated module; a
test port of 33 bits hung ngspice. The wrapper tb/letra_trim_search_cosim.sv therefore has one input
vector and four output vectors (status, and the magnitudes of three groups of five slices). The
Verilog run also cannot start again in a second transient of the same ngspice process, where it prints
"This VVP simulation has already run and can not be reused" and leaves its outputs low. The ramp
bench therefore holds the logic in reset after the search, and the codes that it found are set on
series sources between the logic's outputs and the converter's pins for the conversion at the
corner's own conditions, as a tester applies codes read out earlier.

First raising trim step lost at fast
------------------------------------

With thresholds bisected to 0.1 mV, the model bench found that code +1 moves slice 15's threshold by
-0.37 mV at fast, where the trim_step row asks for 0.9 to 2.3 mV in the direction of the sign
(``signoff sim`` of the model bench at fast, 2026-12-25 08:59 and 09:00). The fitted model explains it
as a flip: turning the sign switch to raising with no magnitude moves the threshold down by about
2.9 mV at fast, 1.7 mV at typical and 0.5 mV at slow, which eats the first raising step at fast. A
likely cause is that the two sides of the sign switch see different loads while no sink conducts
(the sink side's floating sink sources against the dummy copy tied to VSS), but that was not
simulated on its own. The row stands in the pending list, and the trim DAC has not been changed yet.
The trimmed offset stays within its row, because the search settles on the next code.

Compiled logic not found in CI
------------------------------

The first CI run with the logic in the ramp (2026-12-25, 09:23, clone in a folder whose name has
upper-case letters) stopped the ramp at every corner with "the trim search logic did not start".
ngspice lowers the case of the string in d_cosim's sim_args, so it looked for the compiled logic in a
folder that does not exist, printed "Unable to open input file" and ran the co-simulation with no
ports. The deck now names the compiled file alone, in lower case, and ngspice runs in its folder;
tests/test_cosim.py runs its co-simulation in a folder with upper-case letters.

Search keeps the top bit in two slices
--------------------------------------

In the CI run of 2026-12-25 (started 10:08), letra_trim_search in the ramp gave slice 5 the code +16
at typical and fast, and slice 9 +16 at fast and +9 at typical, where their neighbours got +3 to +7.
On the ramp, slice 5's threshold lies 10.9 mV above its tap at typical and fast and slice 9's 9.5 mV
at fast, against at most 6.5 mV, one ramp step, for every other slice and corner. The DNL row still holds (0.176 LSB). The first magnitude step turns on 16 sink
units in every slice at once, and the search counts its votes from the third decision after that
change, while the model bench needed 100 ns after such a change before its thresholds settled. A late
recovery of the sinks' shared bias would keep bit 4 in a slice whose offset lies near 16 steps, which
fits what was seen, but it was not simulated on its own. A longer settling time for the first
magnitude step, or a quieter bias line, has not been tried yet.
