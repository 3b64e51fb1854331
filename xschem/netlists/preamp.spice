* bootstrapped-well PMOS pair, each device and each follower in an n-well of its own
.subckt preamp IN TAP OUTP OUTM VBP VDDA VSS
*.PININFO IN:I TAP:I OUTP:O OUTM:O VBP:I VDDA:B VSS:B
XMT CS VBP VDDA VDDA sg13_hv_pmos w=30u l=1u ng=6 ; tail 60 uA, six 10 uA mirror units
XM1 OUTM IN CS W1 sg13_hv_pmos w=20u l=0.5u ng=4 ; gm/Id near 8 at 30 uA
XM2 OUTP TAP CS W2 sg13_hv_pmos w=20u l=0.5u ng=4 ; matched to XM1
XF1 VSS IN W1 W1 sg13_hv_pmos w=4u l=0.5u ng=1 ; five times the pair density keeps the well 0.1 V above the common source
XF2 VSS TAP W2 W2 sg13_hv_pmos w=4u l=0.5u ng=1 ; matched to XF1
XS1 W1 VBP VDDA VDDA sg13_hv_pmos w=10u l=1u ng=2 ; follower 20 uA, two units for a low saturation voltage
XS2 W2 VBP VDDA VDDA sg13_hv_pmos w=10u l=1u ng=2 ; matched to XS1
XRM OUTM VSS VSS rppd w=0.5u l=26u b=0 ; 13.7k sets the gain near 4.5
XRP OUTP VSS VSS rppd w=0.5u l=26u b=0 ; matched to XRM
XDW1 W1 VSS ddnwpsub w=9u l=12u ; pair well XM1 to substrate
XDF1 W1 VSS ddnwpsub w=4u l=5u ; follower well XF1 to substrate
XDW2 W2 VSS ddnwpsub w=9u l=12u ; pair well XM2 to substrate
XDF2 W2 VSS ddnwpsub w=4u l=5u ; follower well XF2 to substrate
XCI IN VSS cparasitic C=3f ; gate wiring
XCO1 OUTM VSS cparasitic C=4f ; route to the latch
XCO2 OUTP VSS cparasitic C=4f ; route to the latch
.ends
