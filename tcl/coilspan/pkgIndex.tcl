# coilspan package index

package ifneeded coilspan 0.1 [list source -encoding utf-8 [file join $dir coilspan.tcl]]
