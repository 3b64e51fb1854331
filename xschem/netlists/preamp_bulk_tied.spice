* comparison copy of preamp with both pair wells tied to VDDA and no followers
.subckt preamp_bulk_tied IN TAP OUTP OUTM VBP VDDA VSS
*.PININFO IN:I TAP:I OUTP:O OUTM:O VBP:I VDDA:B VSS:B
XMT CS VBP VDDA VDDA sg13_hv_pmos w=30u l=1u ng=6 ; tail as in preamp
XM1 OUTM IN CS VDDA sg13_hv_pmos w=20u l=0.5u ng=4 ; pair as in preamp, well at VDDA
XM2 OUTP TAP CS VDDA sg13_hv_pmos w=20u l=0.5u ng=4 ; matched to XM1
XRM OUTM VSS VSS rppd w=0.5u l=26u b=0 ; load as in preamp
XRP OUTP VSS VSS rppd w=0.5u l=26u b=0 ; matched to XRM
XCI IN VSS cparasitic C=3f ; gate wiring as in preamp
XCO1 OUTM VSS cparasitic C=4f ; route to the latch
XCO2 OUTP VSS cparasitic C=4f ; route to the latch
.ends
