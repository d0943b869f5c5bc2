source [file join [file dirname [info script]] .. .. layout library.tcl]

layout::batch lef {layout::write_lef csa build/gds/csa.gds build/lef/csa.lef}
