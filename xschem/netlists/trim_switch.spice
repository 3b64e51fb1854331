* series switch from VIN in normal mode, shunt to the slice tap in trim mode
.subckt trim_switch VIN TAP IN TM TMB VSS
*.PININFO VIN:I TAP:I IN:O TM:I TMB:I VSS:B
XSS VIN TMB IN VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; small, so little charge on VIN, and still passes 1.8 V at 3.135 V
XSH IN TM TAP VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; ties the input to its own tap in trim mode
XCV VIN VSS cparasitic C=2f ; tee from the column
.ends
