* one comparator slice
.subckt letra_slice VIN TAP Q TM TMB CLKL CLKLB EQU TRK VBP VBN SIGN MAG0 MAG1 MAG2 MAG3 MAG4 VDDA VDDL VSS
xswitch VIN TAP IN TM TMB VSS trim_switch
xpreamp IN TAP OUTP OUTM VBP VDDA VSS preamp
xlatch OUTP OUTM SP SM CLKL CLKLB EQU VBP VDDA VSS latch
xtrim SP SM SIGNH SIGNHB MAG0 MAG1 MAG2 MAG3 MAG4 VBN TRK VSS trim_dac
xoutput SP SM CLKL Q VDDA VDDL VSS slice_output
xsign SIGN SIGNH SIGNHB VDDA VDDL VSS level_up
.ends
