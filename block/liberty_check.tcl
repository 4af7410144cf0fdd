# Liberty cells of the block's instances

proc check_library_cells {pattern} {
  set missing {}
  set checked 0
  foreach instance [get_cells *] {
    set master [get_property $instance ref_name]
    if {![string match $pattern $master]} {
      continue
    }
    incr checked
    if {[llength [get_lib_cells -quiet */$master]] == 0} {
      lappend missing "[get_full_name $instance] ($master)"
    }
  }
  if {[llength $missing] > 0} {
    puts "Error: no Liberty cell for [llength $missing] of $checked $pattern instances: [join $missing {, }]"
    exit 1
  }
  if {$checked == 0} {
    puts "Error: no $pattern instance to check"
    exit 1
  }
  puts "liberty check: every one of $checked $pattern instances has a Liberty cell"
}
