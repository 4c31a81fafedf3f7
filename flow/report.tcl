# Routed controller timing at one corner

set corner $::env(TIMING_CORNER)
set results $::env(RESULTS_DIR)
set out $::env(TIMING_OUT)
puts "timing $corner: $::env(TIMING_LIBERTY)"

# Load the routed design with its extracted parasitics
read_liberty $::env(TIMING_LIBERTY)
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(CONTROLLER_SDC)
read_spef $results/6_final.spef

# Apply the 5 % derate on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Stop on unconstrained endpoints, unclocked registers or loops
if {![check_setup -verbose]} {
  error "timing $corner: check_setup found unconstrained or unclocked logic"
}

# Collect the worst slack of each check
set worst {}
set ends [find_timing_paths -path_delay min_max -group_path_count 100000 -endpoint_path_count 1]
foreach end $ends {
  set role [$end check_role]
  if {$role in {recovery removal}} {
    set check $role
  } elseif {[$end min_max] eq "max"} {
    set check setup
  } else {
    set check hold
  }
  set slack [expr {[$end slack] * 1e9}]
  if {![dict exists $worst $check] || $slack < [dict get $worst $check]} {
    dict set worst $check $slack
  }
}

# Write the paths behind them
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} > $::env(TIMING_PATHS)
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} >> $::env(TIMING_PATHS)

# Write one line a check
set file [open $out w]
foreach check {setup hold recovery removal} {
  if {![dict exists $worst $check]} {
    close $file
    file delete $out
    error "timing $corner: no $check check found"
  }
  set slack [format %.3f [dict get $worst $check]]
  puts "timing $corner: worst $check slack $slack ns"
  puts $file "$check $slack"
}
close $file
