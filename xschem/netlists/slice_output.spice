* clocked differential sense of the summing nodes, NAND set-reset latch on VDDA, step-down inverter on VDDL
.subckt slice_output SP SM CLKL Q VDDA VDDL VSS
*.PININFO SP:I SM:I CLKL:I Q:O VDDA:B VDDL:B VSS:B
XNT T CLKL VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; tail switch, sense current flows only while the outputs fall
XNA SN SP T VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; gates only on the summing nodes, so no charge is dumped into them
XNB RN SM T VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; matched to XNA
XPA SN CLKL VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1 ; precharge during track, so the latch holds
XPB RN CLKL VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1 ; precharge during track
XPC1 SN RN VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1 ; keeps the losing output at VDDA
XPC2 RN SN VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1 ; matched to XPC1
XP1 QS SN VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 ; set NAND
XP2 QS QR VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 ; set NAND
XN1 QS SN N1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; set NAND
XN2 N1 QR VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; set NAND
XP3 QR RN VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 ; reset NAND
XP4 QR QS VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 ; reset NAND
XN3 QR RN N2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; reset NAND
XN4 N2 QS VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; reset NAND
XPO Q QR VDDL VDDL sg13_hv_pmos w=6u l=0.45u ng=2 ; only VDDL of gate drive, so wide
XNO Q QR VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; full VDDA gate drive
XCQ Q VSS cparasitic C=5f ; output route to the macro edge
.ends
