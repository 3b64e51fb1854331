Design notes
============

Each entry is a failure met while building the first cut, with its cause and the fix that is now in
the design. Figures come from schematic simulations at the typical corner unless stated.

Equalize pulse lasted the whole track phase
-------------------------------------------

The first clock_driver made the late copy of the latch clock with three inverters of 0.5/3 um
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

The sink drains and the sign switch of trim_dac put about 20 fF on whichever summing node the sign
selected (21 fF against 41 fF in an AC run). That node settled slower after the equalize pulse, and
the faster node ran ahead when the cross-coupled pair took the tail, which showed as an offset of
several millivolts at the input. trim_dac now carries a dummy pair of sign switches and an off copy of
the sink drains on the other node, and the two nodes measure 48 and 49 fF.

Output stage dumped its state into the losing summing node
----------------------------------------------------------

The first slice_output sensed SP minus SM with an NMOS whose source sat on the other summing node,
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
emptied the cross-coupled tail in track was tried as well and removed again, because it made no
difference to the memory and delayed the start of regeneration by the time the tail took to charge.

Trim step halved by the clock skew
----------------------------------

The first switch that isolates the sink node was driven by CLKLB, which falls a few hundred
picoseconds before CLKL rises. The trim current was therefore removed before the deciding edge, the
summing nodes relaxed, and the trim_step bench found 0.5 to 0.75 mV a step instead of about 1.5 mV.
clock_driver now makes a separate signal TRK from CLKL through one inverter, so the switch opens
just after the edge.

Clock to output far above 2.5 ns at the slow corner
---------------------------------------------------

The clock_to_output runs on letra_array gave 2.89 ns at -20 C and 3.49 ns at 85 C for a rising Q,
and about 0.4 ns less for a falling one. A breakdown on one slice at slow and 85 C showed 1.79 ns from
the CLK pin to the latch clock, 1.46 ns of regeneration and about 0.9 ns through the sense stage, the
set-reset latch and the step-down inverter. The causes found are these.

- The cascodes of level_up have their gates at VDDL, so at 1.08 V they have about 0.3 V of overdrive
  against the cross-coupled PMOS, and CLKL follows the rising output of the shifter, which the weak
  PMOS pulls up slowly, through two stages with a fan-out near ten.
- The cross-coupled pair of the latch (4/0.45 um) runs at about 0.6 V of overdrive with its source
  near 2.5 V, so its gm is about 0.2 mS and regeneration has a time constant near 0.5 ns.

A cascode bias of 1.8 V from an rppd divider in bias, a latch clock taken from the fast edge of the
shifter through three tapered stages, and a 12/0.45 um cross-coupled pair brought the slice alone to
3.0 ns (a development run outside CI). With those changes the operating point of the whole converter
no longer converged at typical, whatever the gmin, source stepping or shunt options, although each
change reverted alone did not restore it. They were therefore taken out again, and the row stays
open with the figures above until the operating point of the faster design is understood.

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
matrix (at an internal node of a clock_driver PMOS here), where Sparse 1.3 stays silent; both then
step gmin and converge. The session counted the warning as a failure and stopped the ripple bench
and the ramp under mismatch. A singular-matrix warning is now forgiven only when a gmin or source
stepping that completes follows it in the same output; anything else still fails. The ripple
source was also moved under the supply's DC source, where the ripple bench's first matrix solves
without the warning.
