* rppd ladder of sixteen equal segments, VREFN at the bottom
* typed out by tools/typeout_netlists.py
.subckt ladder VREFP VREFN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 VSS
*.PININFO VREFP:B VREFN:B TAP1:O TAP2:O TAP3:O TAP4:O TAP5:O TAP6:O TAP7:O TAP8:O TAP9:O TAP10:O TAP11:O TAP12:O TAP13:O TAP14:O TAP15:O VSS:B
XR1 TAP1 VREFN VSS rppd w=10u l=2.13u b=0 ; 62.4 ohm, wide so that 1 mA stays far below the current limit
XR2 TAP2 TAP1 VSS rppd w=10u l=2.13u b=0 ; matched segment
XR3 TAP3 TAP2 VSS rppd w=10u l=2.13u b=0 ; matched segment
XR4 TAP4 TAP3 VSS rppd w=10u l=2.13u b=0 ; matched segment
XR5 TAP5 TAP4 VSS rppd w=10u l=2.13u b=0 ; matched segment
XR6 TAP6 TAP5 VSS rppd w=10u l=2.13u b=0 ; matched segment
XR7 TAP7 TAP6 VSS rppd w=10u l=2.13u b=0 ; matched segment
XR8 TAP8 TAP7 VSS rppd w=10u l=2.13u b=0 ; matched segment
XR9 TAP9 TAP8 VSS rppd w=10u l=2.13u b=0 ; matched segment
XR10 TAP10 TAP9 VSS rppd w=10u l=2.13u b=0 ; matched segment
XR11 TAP11 TAP10 VSS rppd w=10u l=2.13u b=0 ; matched segment
XR12 TAP12 TAP11 VSS rppd w=10u l=2.13u b=0 ; matched segment
XR13 TAP13 TAP12 VSS rppd w=10u l=2.13u b=0 ; matched segment
XR14 TAP14 TAP13 VSS rppd w=10u l=2.13u b=0 ; matched segment
XR15 TAP15 TAP14 VSS rppd w=10u l=2.13u b=0 ; matched segment
XR16 VREFP TAP15 VSS rppd w=10u l=2.13u b=0 ; matched segment
XC1 TAP1 VSS cparasitic C=6f ; tap route to slice 1
XC2 TAP2 VSS cparasitic C=6f ; tap route to slice 2
XC3 TAP3 VSS cparasitic C=6f ; tap route to slice 3
XC4 TAP4 VSS cparasitic C=6f ; tap route to slice 4
XC5 TAP5 VSS cparasitic C=6f ; tap route to slice 5
XC6 TAP6 VSS cparasitic C=6f ; tap route to slice 6
XC7 TAP7 VSS cparasitic C=6f ; tap route to slice 7
XC8 TAP8 VSS cparasitic C=6f ; tap route to slice 8
XC9 TAP9 VSS cparasitic C=6f ; tap route to slice 9
XC10 TAP10 VSS cparasitic C=6f ; tap route to slice 10
XC11 TAP11 VSS cparasitic C=6f ; tap route to slice 11
XC12 TAP12 VSS cparasitic C=6f ; tap route to slice 12
XC13 TAP13 VSS cparasitic C=6f ; tap route to slice 13
XC14 TAP14 VSS cparasitic C=6f ; tap route to slice 14
XC15 TAP15 VSS cparasitic C=6f ; tap route to slice 15
.ends
