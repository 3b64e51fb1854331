* tail and trim bias from the bench current
.subckt bias IBIAS VBP VBN VDDA VDDL VSS
*.PININFO IBIAS:I VBP:O VBN:O VDDA:B VDDL:B VSS:B
XND IBIAS IBIAS VSS VSS sg13_hv_nmos w=8u l=2u ng=2 ; input diode for the 20 uA bench current
XNM VBP IBIAS VSS VSS sg13_hv_nmos w=8u l=2u ng=2 ; 20 uA into the PMOS diode
XPD VBP VBP VDDA VDDA sg13_hv_pmos w=10u l=1u ng=2 ; two 10 uA units, the master of every tail
XPR VBN VBP VDDA VDDA sg13_hv_pmos w=8u l=1u ng=2 ; 16 uA reference, which sets the 1.5 mV step with the 0.7 mS from input to summing nodes
XNR VBN VBN RS VSS sg13_hv_nmos w=16u l=2u ng=16 ; sixteen trim units give 1.0 uA each
XNS RS VDDL VSS VSS sg13_hv_nmos w=16u l=0.45u ng=16 ; matches the on magnitude switches at VDDL
XCP VBP VDDA cap_cmim w=20u l=20u m=1 ; holds the tail gate-source voltage under supply ripple
XCN VBN VSS cap_cmim w=10u l=10u m=1 ; quiet trim reference
XWP VBP VSS cparasitic C=100f ; tail bias along the column
XWN VBN VSS cparasitic C=100f ; trim bias along the column
.ends
