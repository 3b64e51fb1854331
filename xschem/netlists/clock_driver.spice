* CLK to the VDDA latch clocks, with the equalize pulse at the start of track
.subckt clock_driver CLK CLKL CLKLB EQU TRK VDDA VDDL VSS
*.PININFO CLK:I CLKL:O CLKLB:O EQU:O TRK:O VDDA:B VDDL:B VSS:B
XLU CLK L LB VDDA VDDL VSS level_up
XP1 N1 L VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=1 ; first buffer stage, light load on the shifter
XN1 N1 L VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; first buffer stage
XP2 CLKL N1 VDDA VDDA sg13_hv_pmos w=24u l=0.45u ng=4 ; drives fifteen slices and the column, about 0.35 pF
XN2 CLKL N1 VSS VSS sg13_hv_nmos w=12u l=0.45u ng=2 ; drives fifteen slices and the column
XP3 N2 LB VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=1 ; first buffer stage of the complement
XN3 N2 LB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; first buffer stage of the complement
XP4 CLKLB N2 VDDA VDDA sg13_hv_pmos w=16u l=0.45u ng=4 ; fifteen latch switches and the column
XN4 CLKLB N2 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 ; fifteen latch switches and the column
XP5 D1 CLKL VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 ; drives the delay RC
XN5 D1 CLKL VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; drives the delay RC
XRD D1 D2 VSS rppd w=0.5u l=38u b=0 ; 20k with XCD sets the 1 ns equalize pulse
XCD D2 VSS cap_cmim w=7u l=7u m=1 ; 72 fF
XP6 D3 D2 VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 ; squares the slow edge
XN6 D3 D2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; squares the slow edge
XP7 D4 D3 VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 ; CLKL inverted and late
XN7 D4 D3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; CLKL inverted and late
XP8 E1 CLKL VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=1 ; NOR of CLKL and its late complement
XP9 E0 D4 E1 VDDA sg13_hv_pmos w=4u l=0.45u ng=1 ; NOR series device
XN8 E0 CLKL VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; NOR
XN9 E0 D4 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; NOR
XP10 E2 E0 VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1 ; equalize buffer
XN10 E2 E0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; equalize buffer
XP11 EQU E2 VDDA VDDA sg13_hv_pmos w=12u l=0.45u ng=2 ; thirty equalize switches and the column
XN11 EQU E2 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1 ; thirty equalize switches and the column
XP12 TRK CLKL VDDA VDDA sg13_hv_pmos w=8u l=0.45u ng=2 ; trim connect, follows CLKL by one gate so the trim acts up to the deciding edge
XN12 TRK CLKL VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 ; thirty trim connect switches and the column
XCL CLKL VSS cparasitic C=60f ; latch clock along the column
XCB CLKLB VSS cparasitic C=60f ; complement along the column
XCE EQU VSS cparasitic C=60f ; equalize along the column
XCT TRK VSS cparasitic C=60f ; trim connect along the column
.ends
