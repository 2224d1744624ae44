# ANTENNA REPAIR
# The routing after each repair drops -no_pin_access, because the new diodes have no access points.
set reroute_args [lsearch -all -inline -not -exact $::all_args -no_pin_access]

set repairs 1
if { [repair_antennas] } {
  detailed_route {*}$reroute_args
}
while { [check_antennas] && $repairs < $::env(MAX_REPAIR_ANTENNAS_ITER_DRT) } {
  repair_antennas
  detailed_route {*}$reroute_args
  incr repairs
}
