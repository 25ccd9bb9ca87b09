# Power of the routed SAR logic with the typical library: once with the
# default activity and once with the activity of a simulated conversion run

foreach name {LIBERTY ODB SPEF SDC VCD SCOPE} {
    if {![info exists ::env($name)]} {
        puts stderr "power: $name is not set"
        exit 1
    }
}

read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

puts "power with default activity"
report_power -digits 4

read_vcd -scope $::env(SCOPE) $::env(VCD)
report_activity_annotation
puts "power with simulated activity"
report_power -digits 4
