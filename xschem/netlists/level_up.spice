* VDDL to VDDA level shifter, lv inputs under hv cascodes
.subckt level_up IN OUT OUTB VDDA VDDL VSS
*.PININFO IN:I OUT:O OUTB:O VDDA:B VDDL:B VSS:B
XIP INB IN VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 ; complement of the 1.2 V input
XIN INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; complement of the 1.2 V input
XL1 A1 IN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; lv input has full overdrive at VDDL = 1.08 V
XC1 OUTB VDDL A1 VSS sg13_hv_nmos w=6u l=0.45u ng=2 ; gate at VDDL keeps the lv drain under 0.7 V
XP1 OUTB OUT VDDA VDDA sg13_hv_pmos w=0.5u l=0.6u ng=1 ; weak cross-coupled load
XL2 A2 INB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; matched to XL1
XC2 OUT VDDL A2 VSS sg13_hv_nmos w=6u l=0.45u ng=2 ; matched to XC1
XP2 OUT OUTB VDDA VDDA sg13_hv_pmos w=0.5u l=0.6u ng=1 ; matched to XP1
.ends
