# pins on the Metal3 and Metal4 tracks nearest the top cell's wires
set right [lindex [ord::get_die_area] 2]
set top [lindex [ord::get_die_area] 3]

# inputs from the keepers beside the right edge
place_pin -pin_name EN -layer Metal3 -location [list $right 1.765] -pin_size {0.8 0.2} -force_to_die_boundary
place_pin -pin_name RANGE -layer Metal3 -location [list $right 13.705] -pin_size {0.8 0.2} -force_to_die_boundary
place_pin -pin_name KEY -layer Metal3 -location [list $right 25.645] -pin_size {0.8 0.2} -force_to_die_boundary

# outputs up over the tail
place_pin -pin_name ENO -layer Metal4 -location [list 7.5 $top] -pin_size {0.2 0.8} -force_to_die_boundary
place_pin -pin_name BANK_ON -layer Metal4 -location [list 8.5 $top] -pin_size {0.2 0.8} -force_to_die_boundary
place_pin -pin_name ENB -layer Metal4 -location [list 9.5 $top] -pin_size {0.2 0.8} -force_to_die_boundary
