* current-mode latch, loads to VSS, tail steered between the input and the cross-coupled pair
.subckt latch INP INM SP SM CLKL CLKLB EQU VBP VDDA VSS
*.PININFO INP:I INM:I SP:O SM:O CLKL:I CLKLB:I EQU:I VBP:I VDDA:B VSS:B
XMT TL VBP VDDA VDDA sg13_hv_pmos w=60u l=1u ng=12 ; tail 120 uA, twelve mirror units
XSA TA CLKL TL VDDA sg13_hv_pmos w=4u l=0.45u ng=1 ; track switch, on while CLKL is low
XSB TB CLKLB TL VDDA sg13_hv_pmos w=4u l=0.45u ng=1 ; latch switch, on while CLKLB is low
XRB TB CLKLB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; empties the cross-coupled tail in track, so the last decision cannot regenerate on
XMA1 SP INM TA VDDA sg13_hv_pmos w=16u l=1u ng=2 ; gm/Id near 4 keeps the 190 mV trim range linear
XMA2 SM INP TA VDDA sg13_hv_pmos w=16u l=1u ng=2 ; matched to XMA1
XMB1 SP SM TB VDDA sg13_hv_pmos w=4u l=0.45u ng=1 ; regeneration gm about 0.35 mS at 60 uA
XMB2 SM SP TB VDDA sg13_hv_pmos w=4u l=0.45u ng=1 ; matched to XMB1
XRP SP VSS VSS rppd w=0.5u l=24.5u b=0 ; 13k, 1.56 V decided swing at 120 uA
XRM SM VSS VSS rppd w=0.5u l=24.5u b=0 ; matched to XRP
XEI INP EQU INM VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; clears the preamp outputs in the first 1 ns of track
XES SP EQU SM VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; clears the last decision in the first 1 ns of track
XCP SP VSS cparasitic C=8f ; summing node route to trim_dac and slice_output
XCM SM VSS cparasitic C=8f ; summing node route to trim_dac and slice_output
.ends
