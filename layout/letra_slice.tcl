set here [file dirname [file normalize [info script]]]
source $here/parts/letra_preamp.tcl
source $here/parts/letra_latch.tcl
source $here/parts/letra_trim_dac.tcl
source $here/letra_slice_top.tcl

letra::draw_letra_slice
load letra_slice
gds write letra_slice.gds
quit -noprompt
