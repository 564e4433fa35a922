set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root axtune template.tcl]
source [file join $root axtune views.tcl]
axtune::views::write_site [lindex $argv 0]
