# one library at a time, with the routed parasitics

foreach name {LIBERTY ODB SDC SPEF} {
  if { ![info exists ::env($name)] || ![file exists $::env($name)] } {
    puts "timing: $name not found"
    exit 1
  }
}

read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
read_spef $::env(SPEF)

if { [llength [all_outputs]] == 0 } {
  puts "timing: the design has no outputs"
  exit 1
}

set setup 1e30
set hold 1e30
foreach pin [all_outputs] {
  set port [get_full_name $pin]
  foreach {delay kind} {max setup min hold} {
    set ends [find_timing_paths -to [get_ports $port] -path_delay $delay]
    if { [llength $ends] == 0 } {
      puts "timing: no $kind path ends at $port"
      exit 1
    }
    set slack [get_property [lindex $ends 0] slack]
    if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
      puts "timing: $kind slack at $port unreadable ($slack)"
      exit 1
    }
    puts [format "%-8s %-5s %8.3f ns" $port $kind $slack]
    set $kind [expr {min([set $kind], $slack)}]
  }
}

report_checks -path_delay min_max -format full_clock_expanded -fields {slew cap} -digits 3
puts "worst setup slack: [format %.3f $setup] ns"
puts "worst hold slack: [format %.3f $hold] ns"
