# Power of the routed SAR logic with the typical library: once with the
# default activity and once with the activity of a simulated conversion run

source [file join [file dirname [info script]] .. flow load.tcl]
load_routed power {VCD SCOPE}

puts "power with default activity"
report_power -digits 4

read_vcd -scope $::env(SCOPE) $::env(VCD)
report_activity_annotation
puts "power with simulated activity"
report_power -digits 4
