* one comparator slice
.subckt letra_slice VIN TAP Q TM TMB CLKL CLKLB CLKSB EQU TRK VBP VBN SIGN MAG0 MAG1 MAG2 MAG3 MAG4 VDDA VDDL VSS
xswitch VIN TAP IN TM TMB VSS letra_trim_switch
xpreamp IN TAP OUTP OUTM VBP VDDA VSS letra_preamp
xlatch OUTP OUTM SP SM CLKL CLKLB EQU VBP VDDA VSS letra_latch
xtrim SP SM SIGNH SIGNHB MAG0 MAG1 MAG2 MAG3 MAG4 VBN TRK VSS letra_trim_dac
xoutput SP SM CLKSB Q VDDA VDDL VSS letra_slice_output
* static, so its cascodes need no more than VDDL
xsign SIGN SIGNH SIGNHB VDDL VDDA VDDL VSS letra_level_up
.ends
