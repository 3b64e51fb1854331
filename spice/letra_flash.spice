* the converter macro, fifteen slice inputs on one VIN bus
* typed out by tools/typeout_netlists.py
.subckt letra_flash VIN VREFP VREFN IBIAS CLK TRIM_MODE TRIM_SIGN15 TRIM_SIGN14 TRIM_SIGN13
+ TRIM_SIGN12 TRIM_SIGN11 TRIM_SIGN10 TRIM_SIGN9 TRIM_SIGN8 TRIM_SIGN7 TRIM_SIGN6 TRIM_SIGN5
+ TRIM_SIGN4 TRIM_SIGN3 TRIM_SIGN2 TRIM_SIGN1 TRIM_MAG15_4 TRIM_MAG15_3 TRIM_MAG15_2 TRIM_MAG15_1
+ TRIM_MAG15_0 TRIM_MAG14_4 TRIM_MAG14_3 TRIM_MAG14_2 TRIM_MAG14_1 TRIM_MAG14_0 TRIM_MAG13_4
+ TRIM_MAG13_3 TRIM_MAG13_2 TRIM_MAG13_1 TRIM_MAG13_0 TRIM_MAG12_4 TRIM_MAG12_3 TRIM_MAG12_2
+ TRIM_MAG12_1 TRIM_MAG12_0 TRIM_MAG11_4 TRIM_MAG11_3 TRIM_MAG11_2 TRIM_MAG11_1 TRIM_MAG11_0
+ TRIM_MAG10_4 TRIM_MAG10_3 TRIM_MAG10_2 TRIM_MAG10_1 TRIM_MAG10_0 TRIM_MAG9_4 TRIM_MAG9_3
+ TRIM_MAG9_2 TRIM_MAG9_1 TRIM_MAG9_0 TRIM_MAG8_4 TRIM_MAG8_3 TRIM_MAG8_2 TRIM_MAG8_1 TRIM_MAG8_0
+ TRIM_MAG7_4 TRIM_MAG7_3 TRIM_MAG7_2 TRIM_MAG7_1 TRIM_MAG7_0 TRIM_MAG6_4 TRIM_MAG6_3 TRIM_MAG6_2
+ TRIM_MAG6_1 TRIM_MAG6_0 TRIM_MAG5_4 TRIM_MAG5_3 TRIM_MAG5_2 TRIM_MAG5_1 TRIM_MAG5_0 TRIM_MAG4_4
+ TRIM_MAG4_3 TRIM_MAG4_2 TRIM_MAG4_1 TRIM_MAG4_0 TRIM_MAG3_4 TRIM_MAG3_3 TRIM_MAG3_2 TRIM_MAG3_1
+ TRIM_MAG3_0 TRIM_MAG2_4 TRIM_MAG2_3 TRIM_MAG2_2 TRIM_MAG2_1 TRIM_MAG2_0 TRIM_MAG1_4 TRIM_MAG1_3
+ TRIM_MAG1_2 TRIM_MAG1_1 TRIM_MAG1_0 Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 VDDA VDDL
+ VSS
xarray VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VREFP VREFN IBIAS CLK TRIM_MODE
+ TRIM_SIGN15 TRIM_SIGN14 TRIM_SIGN13 TRIM_SIGN12 TRIM_SIGN11 TRIM_SIGN10 TRIM_SIGN9 TRIM_SIGN8
+ TRIM_SIGN7 TRIM_SIGN6 TRIM_SIGN5 TRIM_SIGN4 TRIM_SIGN3 TRIM_SIGN2 TRIM_SIGN1 TRIM_MAG15_4
+ TRIM_MAG15_3 TRIM_MAG15_2 TRIM_MAG15_1 TRIM_MAG15_0 TRIM_MAG14_4 TRIM_MAG14_3 TRIM_MAG14_2
+ TRIM_MAG14_1 TRIM_MAG14_0 TRIM_MAG13_4 TRIM_MAG13_3 TRIM_MAG13_2 TRIM_MAG13_1 TRIM_MAG13_0
+ TRIM_MAG12_4 TRIM_MAG12_3 TRIM_MAG12_2 TRIM_MAG12_1 TRIM_MAG12_0 TRIM_MAG11_4 TRIM_MAG11_3
+ TRIM_MAG11_2 TRIM_MAG11_1 TRIM_MAG11_0 TRIM_MAG10_4 TRIM_MAG10_3 TRIM_MAG10_2 TRIM_MAG10_1
+ TRIM_MAG10_0 TRIM_MAG9_4 TRIM_MAG9_3 TRIM_MAG9_2 TRIM_MAG9_1 TRIM_MAG9_0 TRIM_MAG8_4 TRIM_MAG8_3
+ TRIM_MAG8_2 TRIM_MAG8_1 TRIM_MAG8_0 TRIM_MAG7_4 TRIM_MAG7_3 TRIM_MAG7_2 TRIM_MAG7_1 TRIM_MAG7_0
+ TRIM_MAG6_4 TRIM_MAG6_3 TRIM_MAG6_2 TRIM_MAG6_1 TRIM_MAG6_0 TRIM_MAG5_4 TRIM_MAG5_3 TRIM_MAG5_2
+ TRIM_MAG5_1 TRIM_MAG5_0 TRIM_MAG4_4 TRIM_MAG4_3 TRIM_MAG4_2 TRIM_MAG4_1 TRIM_MAG4_0 TRIM_MAG3_4
+ TRIM_MAG3_3 TRIM_MAG3_2 TRIM_MAG3_1 TRIM_MAG3_0 TRIM_MAG2_4 TRIM_MAG2_3 TRIM_MAG2_2 TRIM_MAG2_1
+ TRIM_MAG2_0 TRIM_MAG1_4 TRIM_MAG1_3 TRIM_MAG1_2 TRIM_MAG1_1 TRIM_MAG1_0 Q15 Q14 Q13 Q12 Q11 Q10 Q9
+ Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 VDDA VDDL VSS letra_array
XCBUS VIN VSS cparasitic C=60f ; VIN bus along the column, 0.3 to 0.6 mm
.ends
