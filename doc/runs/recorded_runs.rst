Recorded verification runs
==========================

LETRA-FLASH is a 4-bit, 100 MS/s flash converter macro in the IHP SG13G2 PDK.
Fifteen slices compare the input VIN with the taps of a resistor ladder between
VREFN (0.8 V) and VREFP (1.8 V), so slice 8 sits on the 1.3 V tap. A slice
contains the trim switch, a preamplifier with a bootstrapped-well PMOS pair, a
current-mode latch, a 5-bit trim DAC on the latch summing nodes and an output
stage on the 1.2 V supply VDDL.

The testbenches below are listed in the sign-off configuration without a
specification row, so ``signoff run`` never starts them. Each one has a make
target, and each was run through that target on 2026-12-23 or 2026-12-24, as
each section says. The circuit changed between some runs (the trim switch timing
and the trim reference), and a section says where its figures predate the
circuit as it stands. Every figure comes
from the schematic (the leaf cell netlists written by ``make netlists`` and the
slice, array and converter netlists above them), without layout parasitics and
without mismatch. A target leaves its outputs in
``build/signoff/letra_flash.sim.BENCH/spec/BENCH/``, one folder per corner, and
``command.log`` in each folder holds what the testbench printed.

========  =======  ========  ========  ===========
Corner    Process  VDDA (V)  VDDL (V)  Temperature
========  =======  ========  ========  ===========
typical   tt       3.3       1.2       27 C
slow      ss       3.135     1.08      -20 C
fast      ff       3.465     1.32      85 C
========  =======  ========  ========  ===========


Input capacitance of one slice
------------------------------

Run on 2026-12-23, before the trim sink switch was added, by ``make cin-slice``, which calls
``signoff sim -j 2 signoff/letra_flash.toml cin_slice --corner typical``.

Slice 8 is placed on its ladder tap with the bias, the clock driver and the
trim-mode shifter. CLK is held low, so the slice stays in track. VIN is driven
through 1 Mohm and stepped from 0.8 to 1.8 V in 12.5 mV steps, and the
capacitance at VIN is taken from an AC analysis at 100 kHz at every step. The
tap settled at 1.300 V.

=================  =========  ==============
Point              C_in (fF)  VIN - tap (mV)
=================  =========  ==============
Largest            35.31      +87.5
Smallest           13.31      -400
Top of the sweep   16.33      +500
=================  =========  ==============

The curve is not symmetric about the tap. It is 13.3 fF well below the tap,
where XM1 carries the whole tail current, and 16.3 fF well above it, and the
peak lies 87.5 mV above the tap rather than on it. No requirement is set for one
slice. The converter input capacitance is judged by its own specification row.


CPU time per clock cycle
------------------------

Run by ``make cpu``, which calls
``signoff sim -j 2 signoff/letra_flash.toml cpu --corner typical,slow``, on
2026-12-24 on the schematic, after the benches moved to the KLU solver.

The whole converter (letra_flash with fifteen flip-flop loads) and one slice on
tap 8 are each clocked cycle by cycle as on the ramp. The transient pauses
4.5 ns after each deciding edge, VIN is set for the next cycle, and over 10
cycles VIN climbs from 0.8 to 1.8 V. The first cycle, which holds the operating
point, is left out. The CPU time is the user and system time of the ngspice
process, read from the process itself, and ngspice runs on one thread. Each
design runs with the ramp's options under KLU and under Sparse 1.3, and with
gear integration at ``reltol=1e-4`` under KLU.

===========  ========  =================  ==================  ==================
Design       Corner    ``reltol=1e-3``    same, Sparse 1.3    ``reltol=1e-4``
                       KLU                                    gear, KLU
===========  ========  =================  ==================  ==================
letra_flash  typical   6.02 s per cycle   7.20 s per cycle    16.0 s per cycle
letra_flash  slow      5.48 s per cycle   25.8 s per cycle    15.8 s per cycle
One slice    typical   0.36 s per cycle   0.54 s per cycle    1.45 s per cycle
One slice    slow      0.40 s per cycle   0.53 s per cycle    1.15 s per cycle
===========  ========  =================  ==================  ==================

The slow corner runs at -20 C, where Sparse 1.3 fills the converter's matrix
about seven times over (design notes); KLU takes the converter at that corner
from 25.8 to 5.5 s a cycle. At 6 s a cycle the 160-sample ramp needs about
16 minutes of CPU. The converter takes the CPU time of 14 to 17 single slices.
The machine was shared with up to seven other simulations during the run, so
the figures carry the spread between runs; an earlier run on 2026-12-23 under
Sparse 1.3 at typical gave 5.73 s for the converter and 0.41 s for the slice.
No requirement is set for this run.


Trim DAC bit currents
---------------------

Run by ``make trim-bits``, which calls
``signoff sim -j 2 signoff/letra_flash.toml trim_bits --corner typical,slow,fast``.

The trim DAC is placed with the bias cell, which supplies VBN, and with the
level shifter of its sign input. SP and SM are held at 0.5 V by voltage sources.
The sign is 1, so the current is drawn from SP, and each magnitude bit is
switched on alone. The slow and fast corners run at their own temperatures,
which are the -20 C and 85 C of the requirement, so no temperature was
given on the command line. Each bit must stay within 5 % of its
typical 27 C current at slow (-20 C, VDDL 1.08 V) and at fast (85 C,
VDDL 1.32 V).

The change is given against the typical corner at 27 C. The run was made on 2026-12-24 with the trim
reference at 16 uA (unit near 1.0 uA).

===  ============  =========  =======  =========  =======
Bit  Typical (uA)  Slow (uA)  Change   Fast (uA)  Change
===  ============  =========  =======  =========  =======
0    1.0318        1.0162     -1.51 %  1.0471     +1.48 %
1    2.0632        2.0321     -1.51 %  2.0936     +1.47 %
2    4.1249        4.0628     -1.51 %  4.1853     +1.46 %
3    8.2439        8.1199     -1.50 %  8.3641     +1.46 %
4    16.464        16.217     -1.50 %  16.703     +1.45 %
===  ============  =========  =======  =========  =======

The requirement is met at both corners, with a worst change of -1.51 %. Each run also repeats the
measurement at 27 C, 3.3 V and VDDL 1.2 V on its own process, because the trim code is found there.
Against that point the bits move by 0.66 % at slow and 0.53 % at fast. An earlier run of 2026-12-23,
with a 24 uA reference, gave units near 1.53 uA and changes of -1.38 % and +1.36 %.


Well bootstrap under input steps
--------------------------------

Run on 2026-12-23, before the trim sink switch was added (the preamp was not changed since), by
``make well-step``, which calls
``signoff sim -j 2 signoff/letra_flash.toml well_step --corner slow,fast``.

One clocked slice sits on tap 8 (1.300 V). VIN is stepped between 0.8 and 1.8 V
through 400 ohm with 1 ns edges, four steps up and four down over 82 ns, and the
source-minus-well voltage of both pair devices (CS - W1 and CS - W2) is tracked.
The operating point with VIN held at 1.8 V then gives the drain-source voltage of
the follower current sources XS1 and XS2 (VDDA - W1 and VDDA - W2), their
saturation voltage as reported by the PSP model, and each well minus CS. The
source-minus-well voltage must stay below 0.3 V during the steps, and the
follower current sources must stay in saturation.

=====================================  ===========  ===========
Figure (mV)                            Slow         Fast
=====================================  ===========  ===========
Largest CS - W1 during the steps       +53.4        +41.8
Largest CS - W2 during the steps       -48.0        -59.1
XS1 Vds (VDDA - W1), VIN at 1.8 V      254.3        763.7
XS1 Vdsat                              241.9        290.6
XS2 Vds (VDDA - W2), VIN at 1.8 V      744.2        1260.1
XS2 Vdsat                              242.1        290.8
W1 - CS, VIN at 1.8 V                  547.0        561.0
W2 - CS, VIN at 1.8 V                  57.1         64.6
=====================================  ===========  ===========

The source-minus-well requirement is met with a worst case of 53 mV. The
follower sources are in saturation at the operating point at both corners, but
XS1 at slow has only 12 mV of margin. In the clocked transient at slow,
VDDA - W1 lies between 220 and 262 mV late on the 1.8 V plateaus, and its
minimum of 220 mV falls 1.4 ns after CLK goes low at 70 ns (start of track),
which is 22 mV below Vdsat. The saturation requirement is therefore met at the
operating point only, and at slow XS1 leaves saturation briefly at the start of
every track phase while VIN is at 1.8 V. At fast the least VDDA - W1 is 736 mV.
In slice 15 (tap 1.7375 V) the tap-side follower XS2 also runs close to this
limit while VIN is near the top of the range. That slice was not run.


Trip point hysteresis
---------------------

Run by ``make hysteresis``, which calls
``signoff sim -j 2 signoff/letra_flash.toml hysteresis --corner typical,slow --at temp=27,85``.

One clocked slice sits on tap 8. Every test cycle follows one cycle with VIN at
0.8 V (approach from below) or at 1.8 V (approach from above). The whole search
runs as one transient with a 20 ps step, paused 4.5 ns after each deciding edge,
where VIN is set for the next cycle. Each trip point is found by bisection over
the tap plus or minus 40 mV down to a bracket of 0.16 mV, which is inside the
0.25 mV tolerance, so each difference is known to about 0.16 mV. The points of
interest are typical at 27 C and slow at 85 C. The sweep of both temperatures
over both corners also ran typical at 85 C and slow at 27 C, and those rows are
given for comparison.

==============  ===================  ===================  ===============
Corner          From below (mV)      From above (mV)      Difference (mV)
==============  ===================  ===================  ===============
typical, 27 C   1300.41              1298.84              1.56
slow, 85 C      1300.57              1297.92              2.66
typical, 85 C   1300.72              1298.06              2.66
slow, 27 C      1300.39              1298.67              1.72
==============  ===================  ===================  ===============

These first figures, from 2026-12-23, showed that the latch carried the last decision into the next
track phase (see the design notes). After the trim sink node was made to open just after the latch
clock, the same target gave the figures below (run of 2026-12-24 00:07, on the circuit as it stands
except for the trim reference current, which does not act with the trim code at zero).

==============  ===================  ===================  ===============
Corner          From below (mV)      From above (mV)      Difference (mV)
==============  ===================  ===================  ===============
typical, 27 C   1300.4               1299.6               0.78
slow, 85 C      1300.7               1299.0               1.72
typical, 85 C   1300.7               1299.1               1.56
slow, 27 C      1300.4               1299.5               0.94
==============  ===================  ===================  ===============

The trip point after a high decision still lies below the one after a low decision. The difference is
a third to a half of what it was, and still above the 0.2 mV that the timing plan allows, so it stays
an open point of the latch. No row of the specification judges it.

The latch and sense stage were then redesigned (design notes), and the bench now also finds each
trip point after a history cycle whose input moved 8.5 ns before the deciding edge, which separates
the latch's memory from the settling of the input path. Each trip point is bisected to 0.04 mV.
``signoff sim -j 2 signoff/letra_flash.toml hysteresis --corner slow --at temp=-20,85`` (2026-12-24,
19:45 to 20:00, at commit "vin_timing row open on signoff's reading of the kit's well diode") gave
the figures below. The crossings further down add the other corners.

==============  ===============  ============
Corner          Hysteresis (mV)  Memory (mV)
==============  ===============  ============
slow, -20 C     0.23             0.16
slow, 85 C      0.47             0.20
==============  ===============  ============


Ripple phase sweep
------------------

Run by ``make ripple-phase`` on 2026-12-24 on the schematic, with the KLU solver, which calls
``signoff sim -j 7 signoff/letra_flash.toml ripple --corner typical,slow,fast --at phase=0.5,3,5.5,8``
and then ``tools/ripple_phase.py``, which writes the worst phase of each corner to
``benches/ripple_phase.json`` (a generated file, committed with its generator). The run here used
``-j 5`` in place of ``-j 7`` because other simulations shared the machine. The ripple bench is the
one of the ripple_threshold_shift row: a 50 mV peak-to-peak square wave of 40 ns period on VDDA,
starting at the given phase, and the largest threshold shift over the fifteen slices.

=========  ==========  ==========  ==========  ==========
Corner     0.5 ns      3.0 ns      5.5 ns      8.0 ns
=========  ==========  ==========  ==========  ==========
typical    0.062 mV    0.438 mV    0.312 mV    0.062 mV
slow       0.062 mV    0.562 mV    0.438 mV    0.062 mV
fast       0.188 mV    0.562 mV    0.438 mV    0.312 mV
=========  ==========  ==========  ==========  ==========

Each threshold is bisected to 0.25 mV, so the smaller figures lie within that resolution. The worst phase is
3.0 ns at every corner, and CI runs each corner there. The sweep at slow had not finished in the
first attempt under Sparse 1.3, where one run took over 25 minutes; under KLU it took a few minutes.
The limit of the row is 8 mV.


Ramp under five more mismatch draws
-----------------------------------

Run by ``make -j3 ramp-draws`` on 2026-12-24 (19:20 to 19:55) on the schematic, at commit "vin_timing
row open on signoff's reading of the kit's well diode", which calls
``RAMP_SEED=N signoff sim -j 2 signoff/letra_flash.toml ramp --corner typical,slow`` for seeds 2 to 6.
Each draw is the ramp bench of the function, dnl and missing_codes rows under another fixed seed:
a trim search in trim mode at 27 C and 3.3 V, then a 160-step staircase at the corner's own
conditions, with a resolution of 0.105 LSB.

====  =================  =================  ===========  ===========
Seed  DNL typical (LSB)  DNL slow (LSB)     Missing      Code errors
====  =================  =================  ===========  ===========
2     0.069              0.061              0 and 0      0 and 0
3     0.061              0.061              0 and 0      0 and 0
4     0.077              0.069              0 and 0      0 and 0
5     0.061 (rerun)      0.152              0 and 0      0 and 0
6     0.061              0.061              0 and 0      0 and 0
====  =================  =================  ===========  ===========

Seed 5 at typical stopped in the first run, in the power-up of the trim search, with "Transient op
failed, timestep too small" (design notes). After the session was changed to repeat such a power-up
once from a finer step, ``RAMP_SEED=5 signoff sim signoff/letra_flash.toml ramp --corner typical``
(2026-12-24, 20:19 to 20:45, commit "Session repeats a failed power-up once from a ten times finer
first step") ran through, with the first power-up failing and the repeat finishing. Every draw
meets the dnl and missing_codes rows at both corners. The other nine runs were not repeated with
the changed session.


Crossings of the specification's ranges
---------------------------------------

Run by ``make crossings`` on 2026-12-24 (20:21 to 20:48) on the schematic, at commit "Session repeats
a failed power-up once from a ten times finer first step", which calls
``signoff sim -j 7 benches/crossings.toml well_step trim_bits hysteresis clock_to_output trim_step``
at the seven corners below. benches/crossings.toml includes the project's configuration and adds
these corners, so the clock_to_output and trim_step rows are judged at each of them as well.

========================  =======  ========  ========  =====  ============
Corner                    Process  VDDA (V)  VDDL (V)  Temp   rppd and MIM
========================  =======  ========  ========  =====  ============
slow_hot                  ss       3.135     1.08      85 C   wcs
fast_cold                 ff       3.465     1.32      -20 C  bcs
fast_hot_low_supply       ff       3.135     1.32      85 C   bcs
slow_high_vddl            ss       3.135     1.32      -20 C  wcs
fast_low_vddl             ff       3.465     1.08      85 C   bcs
slow_mos_fast_passives    ss       3.135     1.08      -20 C  bcs
fast_mos_slow_passives    ff       3.465     1.32      85 C   wcs
========================  =======  ========  ========  =====  ============

clock_to_output runs at -20 and 85 C at every corner, whatever the corner's own temperature.

========================  ==================  ===============  ===============  ===============
Corner                    clock_to_output     trim step (mV)   memory (mV)      XS1 Vds - Vdsat
                          -20 / 85 C (ns)                                       (mV)
========================  ==================  ===============  ===============  ===============
slow_hot                  1.54 / 1.84         1.66 to 1.92     0.20             11
fast_cold                 1.08 / 1.33         1.39 to 1.53     0.20             476
fast_hot_low_supply       1.15 / 1.42         1.85 to 2.05     0.27             148
slow_high_vddl            1.45 / 1.74         1.27 to 1.38     0.16             12
fast_low_vddl             1.14 / 1.38         1.84 to 2.05     0.31             473
slow_mos_fast_passives    1.55 / 1.86         1.60 to 1.79     0.16             12
fast_mos_slow_passives    1.06 / 1.31         1.49 to 1.66     0.23             473
========================  ==================  ===============  ===============  ===============

Every slice steps its threshold the right way by 0.9 to 2.3 mV at every crossing, and clock to
output stays under 2.5 ns, with 0.64 ns to spare at the worst (ss MOS with bcs passives, 85 C).
The trim bit currents change by at most 0.73 % from their values at 27 C, 3.3 V and VDDL 1.2 V
(slow_high_vddl). Under the input steps of the well bench, the source-minus-well voltage stays
between -59 and +54 mV, inside the 0.3 V limit. The follower current source XS1 keeps 11 to 12 mV
above its saturation voltage at the operating point on every ss crossing, which is as thin as at
the slow corner. The latch's memory, the trip point after a settled high decision against the one
after a settled low decision, is 0.23 to 0.31 mV at the three ff crossings at 85 C, above the
0.2 mV of the timing plan, and stands in signoff/pending. No row of the specification judges it,
and no block stopped working at any crossing.

The vin_timing deck was run once more outside the crossings target, at slow_hot, where the clock
path is slowest and the hold time is longest, by ``signoff sim benches/crossings.toml vin_timing
--corner slow_hot`` on 2026-12-25 (00:49 to 01:01). It gave setup 2.64 ns, hold 0.13 ns and a window
of 2.77 ns against 4 ns.


Runs on the extracted slice
---------------------------

Made on 2026-12-25 while the slice was drawn, each from the project's root on the layout as it is
committed, with the slice simulated as its extraction with merged fingers and the drawn wells'
junctions attached (doc/verification.rst). The other blocks are schematic.

``signoff run signoff/letra_slice.toml`` (started 04:01, 11.6 min) ended in SIGNOFF PASS: DRC clean,
LVS matched (74 devices, 21 ports), 488.1 fF of wiring capacitance, and clock to output at slow of
1.56 ns at -20 C and 1.86 ns at 85 C for the slower falling Q. The trip point of slice 15 sat 4.0 to
5.9 mV below its tap. The planted layout fault was caught by LVS. The same deck on the schematic
slice gave 1.48 and 1.78 ns (``signoff sim --schematic``, 03:27).

``signoff sim signoff/letra_flash.toml clock_to_output --corner slow`` (04:04 to 04:09) gave 1.59 ns
at -20 C and 1.87 ns at 85 C on the whole converter, against 1.54 and 1.84 ns on the schematic.

``signoff sim signoff/letra_flash.toml cin --corner typical`` (04:19 to 04:28):

==================================  =========  ==============
Converter                           Max C_in   Variation
==================================  =========  ==============
extracted slices, 81 levels         0.380 pF   0.092 pF
schematic slices, 41 levels         0.423 pF   0.174 pF
bulk-tied preamp, schematic, 41     0.500 pF   0.103 pF
==================================  =========  ==============

The vin_timing row at typical, run through ``signoff run`` with a scratch configuration that held
only that row (03:59 to 04:13), gave setup 3.19 ns, hold -0.04 ns and a window of 3.15 ns against
2.53, -0.01 and 2.53 ns on the schematic. That run also showed that ``signoff run`` now simulates the
deck, because no listed cell of the bench holds the kit's well diode.

``signoff sim signoff/letra_flash.toml ripple --corner typical`` with gear integration (05:15 to
05:27) gave a shift of 0.44 mV at the 3 ns phase. ``make ripple-phase``, which chose that phase on
the schematic, was not run again on the extracted slices.
