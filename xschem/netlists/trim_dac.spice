* binary current sinks on the summing nodes, magnitude switched at VSS, sign steered at VDDA levels
.subckt trim_dac SP SM SIGN SIGNB MAG0 MAG1 MAG2 MAG3 MAG4 VBN TRK VSS
*.PININFO SP:B SM:B SIGN:I SIGNB:I MAG0:I MAG1:I MAG2:I MAG3:I MAG4:I VBN:I TRK:I VSS:B
XSP SP SIGN TT VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; sign 1 sinks from SP and raises the threshold
XSM SM SIGNB TT VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; sign 0 sinks from SM and lowers the threshold
XDP SP SIGNB DT VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; dummy sign switch, so both summing nodes carry one sink node
XDM SM SIGN DT VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; dummy sign switch
XCT TT TRK TS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; opens just after the latch clock, so the sink drains never follow a decided node and carry no memory into the next track
XCD DT TRK TD VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; matching switch on the dummy side
XKD TD VSS VSS VSS sg13_hv_nmos w=31u l=2u ng=31 ; off copy of the sink drains, balances the summing node capacitance
XK0 TS VBN S0 VSS sg13_hv_nmos w=1u l=2u ng=1 ; one unit, long for matching and low saturation voltage
XK1 TS VBN S1 VSS sg13_hv_nmos w=2u l=2u ng=2 ; two units
XK2 TS VBN S2 VSS sg13_hv_nmos w=4u l=2u ng=4 ; four units
XK3 TS VBN S3 VSS sg13_hv_nmos w=8u l=2u ng=8 ; eight units
XK4 TS VBN S4 VSS sg13_hv_nmos w=16u l=2u ng=16 ; sixteen units
XB0 S0 MAG0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; switch scaled with its sink, matches the reference branch
XB1 S1 MAG1 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2 ; two units
XB2 S2 MAG2 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=4 ; four units
XB3 S3 MAG3 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=8 ; eight units
XB4 S4 MAG4 VSS VSS sg13_hv_nmos w=16u l=0.45u ng=16 ; sixteen units
.ends
