* ladder, bias, clocks and fifteen slices, each slice input a port of its own
* typed out by tools/typeout_netlists.py
.subckt letra_array VIN15 VIN14 VIN13 VIN12 VIN11 VIN10 VIN9 VIN8 VIN7 VIN6 VIN5 VIN4 VIN3 VIN2 VIN1
+ VREFP VREFN IBIAS CLK TRIM_MODE TRIM_SIGN15 TRIM_SIGN14 TRIM_SIGN13 TRIM_SIGN12 TRIM_SIGN11
+ TRIM_SIGN10 TRIM_SIGN9 TRIM_SIGN8 TRIM_SIGN7 TRIM_SIGN6 TRIM_SIGN5 TRIM_SIGN4 TRIM_SIGN3
+ TRIM_SIGN2 TRIM_SIGN1 TRIM_MAG15_4 TRIM_MAG15_3 TRIM_MAG15_2 TRIM_MAG15_1 TRIM_MAG15_0
+ TRIM_MAG14_4 TRIM_MAG14_3 TRIM_MAG14_2 TRIM_MAG14_1 TRIM_MAG14_0 TRIM_MAG13_4 TRIM_MAG13_3
+ TRIM_MAG13_2 TRIM_MAG13_1 TRIM_MAG13_0 TRIM_MAG12_4 TRIM_MAG12_3 TRIM_MAG12_2 TRIM_MAG12_1
+ TRIM_MAG12_0 TRIM_MAG11_4 TRIM_MAG11_3 TRIM_MAG11_2 TRIM_MAG11_1 TRIM_MAG11_0 TRIM_MAG10_4
+ TRIM_MAG10_3 TRIM_MAG10_2 TRIM_MAG10_1 TRIM_MAG10_0 TRIM_MAG9_4 TRIM_MAG9_3 TRIM_MAG9_2
+ TRIM_MAG9_1 TRIM_MAG9_0 TRIM_MAG8_4 TRIM_MAG8_3 TRIM_MAG8_2 TRIM_MAG8_1 TRIM_MAG8_0 TRIM_MAG7_4
+ TRIM_MAG7_3 TRIM_MAG7_2 TRIM_MAG7_1 TRIM_MAG7_0 TRIM_MAG6_4 TRIM_MAG6_3 TRIM_MAG6_2 TRIM_MAG6_1
+ TRIM_MAG6_0 TRIM_MAG5_4 TRIM_MAG5_3 TRIM_MAG5_2 TRIM_MAG5_1 TRIM_MAG5_0 TRIM_MAG4_4 TRIM_MAG4_3
+ TRIM_MAG4_2 TRIM_MAG4_1 TRIM_MAG4_0 TRIM_MAG3_4 TRIM_MAG3_3 TRIM_MAG3_2 TRIM_MAG3_1 TRIM_MAG3_0
+ TRIM_MAG2_4 TRIM_MAG2_3 TRIM_MAG2_2 TRIM_MAG2_1 TRIM_MAG2_0 TRIM_MAG1_4 TRIM_MAG1_3 TRIM_MAG1_2
+ TRIM_MAG1_1 TRIM_MAG1_0 Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 VDDA VDDL VSS
xladder VREFP VREFN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 VSS letra_ladder
xbias IBIAS VBP VBN VDDA VDDL VSS letra_bias
xclock CLK CLKL CLKLB CLKSB EQU TRK VDDA VDDL VSS letra_clock_driver
xmode TRIM_MODE TM TMB VDDL VDDA VDDL VSS letra_level_up
xslice1 VIN1 TAP1 Q1 TM TMB CLKL CLKLB CLKSB EQU TRK VBP VBN TRIM_SIGN1 TRIM_MAG1_0 TRIM_MAG1_1 TRIM_MAG1_2 TRIM_MAG1_3 TRIM_MAG1_4 VDDA VDDL VSS letra_slice
xslice2 VIN2 TAP2 Q2 TM TMB CLKL CLKLB CLKSB EQU TRK VBP VBN TRIM_SIGN2 TRIM_MAG2_0 TRIM_MAG2_1 TRIM_MAG2_2 TRIM_MAG2_3 TRIM_MAG2_4 VDDA VDDL VSS letra_slice
xslice3 VIN3 TAP3 Q3 TM TMB CLKL CLKLB CLKSB EQU TRK VBP VBN TRIM_SIGN3 TRIM_MAG3_0 TRIM_MAG3_1 TRIM_MAG3_2 TRIM_MAG3_3 TRIM_MAG3_4 VDDA VDDL VSS letra_slice
xslice4 VIN4 TAP4 Q4 TM TMB CLKL CLKLB CLKSB EQU TRK VBP VBN TRIM_SIGN4 TRIM_MAG4_0 TRIM_MAG4_1 TRIM_MAG4_2 TRIM_MAG4_3 TRIM_MAG4_4 VDDA VDDL VSS letra_slice
xslice5 VIN5 TAP5 Q5 TM TMB CLKL CLKLB CLKSB EQU TRK VBP VBN TRIM_SIGN5 TRIM_MAG5_0 TRIM_MAG5_1 TRIM_MAG5_2 TRIM_MAG5_3 TRIM_MAG5_4 VDDA VDDL VSS letra_slice
xslice6 VIN6 TAP6 Q6 TM TMB CLKL CLKLB CLKSB EQU TRK VBP VBN TRIM_SIGN6 TRIM_MAG6_0 TRIM_MAG6_1 TRIM_MAG6_2 TRIM_MAG6_3 TRIM_MAG6_4 VDDA VDDL VSS letra_slice
xslice7 VIN7 TAP7 Q7 TM TMB CLKL CLKLB CLKSB EQU TRK VBP VBN TRIM_SIGN7 TRIM_MAG7_0 TRIM_MAG7_1 TRIM_MAG7_2 TRIM_MAG7_3 TRIM_MAG7_4 VDDA VDDL VSS letra_slice
xslice8 VIN8 TAP8 Q8 TM TMB CLKL CLKLB CLKSB EQU TRK VBP VBN TRIM_SIGN8 TRIM_MAG8_0 TRIM_MAG8_1 TRIM_MAG8_2 TRIM_MAG8_3 TRIM_MAG8_4 VDDA VDDL VSS letra_slice
xslice9 VIN9 TAP9 Q9 TM TMB CLKL CLKLB CLKSB EQU TRK VBP VBN TRIM_SIGN9 TRIM_MAG9_0 TRIM_MAG9_1 TRIM_MAG9_2 TRIM_MAG9_3 TRIM_MAG9_4 VDDA VDDL VSS letra_slice
xslice10 VIN10 TAP10 Q10 TM TMB CLKL CLKLB CLKSB EQU TRK VBP VBN TRIM_SIGN10 TRIM_MAG10_0 TRIM_MAG10_1 TRIM_MAG10_2 TRIM_MAG10_3 TRIM_MAG10_4 VDDA VDDL VSS letra_slice
xslice11 VIN11 TAP11 Q11 TM TMB CLKL CLKLB CLKSB EQU TRK VBP VBN TRIM_SIGN11 TRIM_MAG11_0 TRIM_MAG11_1 TRIM_MAG11_2 TRIM_MAG11_3 TRIM_MAG11_4 VDDA VDDL VSS letra_slice
xslice12 VIN12 TAP12 Q12 TM TMB CLKL CLKLB CLKSB EQU TRK VBP VBN TRIM_SIGN12 TRIM_MAG12_0 TRIM_MAG12_1 TRIM_MAG12_2 TRIM_MAG12_3 TRIM_MAG12_4 VDDA VDDL VSS letra_slice
xslice13 VIN13 TAP13 Q13 TM TMB CLKL CLKLB CLKSB EQU TRK VBP VBN TRIM_SIGN13 TRIM_MAG13_0 TRIM_MAG13_1 TRIM_MAG13_2 TRIM_MAG13_3 TRIM_MAG13_4 VDDA VDDL VSS letra_slice
xslice14 VIN14 TAP14 Q14 TM TMB CLKL CLKLB CLKSB EQU TRK VBP VBN TRIM_SIGN14 TRIM_MAG14_0 TRIM_MAG14_1 TRIM_MAG14_2 TRIM_MAG14_3 TRIM_MAG14_4 VDDA VDDL VSS letra_slice
xslice15 VIN15 TAP15 Q15 TM TMB CLKL CLKLB CLKSB EQU TRK VBP VBN TRIM_SIGN15 TRIM_MAG15_0 TRIM_MAG15_1 TRIM_MAG15_2 TRIM_MAG15_3 TRIM_MAG15_4 VDDA VDDL VSS letra_slice
.ends
