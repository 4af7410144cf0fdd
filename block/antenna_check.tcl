# Routed block antenna check

proc fail {message} {
  puts "antenna check: FAIL: $message"
  exit 1
}

# check the inputs
foreach name {ANTENNA_LEFS ANTENNA_DEF ANTENNA_REPORT} {
  if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
    fail "$name is not set"
  }
}
set def $::env(ANTENNA_DEF)
set report $::env(ANTENNA_REPORT)

# read the libraries
foreach lef $::env(ANTENNA_LEFS) {
  if {![file isfile $lef]} {
    fail "no LEF file $lef"
  }
  puts "antenna check: reading $lef"
  if {[catch {read_lef $lef} message]} {
    fail "cannot read $lef: $message"
  }
}

# read the routed design
if {![file isfile $def]} {
  fail "no DEF file $def"
}
puts "antenna check: reading $def"
if {[catch {read_def $def} message]} {
  fail "cannot read $def: $message"
}
set block [ord::get_db_block]
if {$block eq "NULL"} {
  fail "$def holds no design"
}

# require every input pin on a net
# A net left out of the DEF would carry no wire to check, so an open input pin fails.
set instances 0
set open {}
set masters {}
foreach instance [$block getInsts] {
  incr instances
  set master [$instance getMaster]
  dict set masters [$master getName] $master
  foreach pin [$instance getITerms] {
    if {[$pin getSigType] ne "SIGNAL" || [$pin getIoType] ne "INPUT"} {
      continue
    }
    if {[$pin getNet] eq "NULL"} {
      lappend open "[$instance getName]/[[$pin getMTerm] getName]"
    }
  }
}
if {$instances == 0} {
  fail "$def places no instance"
}
if {[llength $open] > 0} {
  fail "[llength $open] input pins are on no net: [join [lrange [lsort $open] 0 11] {, }]"
}
if {![design_is_routed -verbose]} {
  fail "[$block getName] has nets without routing"
}
puts "antenna check: [$block getName] read, $instances instances, [llength [$block getNets]] nets, every net routed"

# find the input pins that reach only diffusion
# The Tcl API gives no diffusion area, so read it from the LEF text. Such a pin (D of a
# transmission-gate latch) has no gate to protect and carries ANTENNADIFFAREA alone.
proc diffusion_only {lefs master pin} {
  foreach lef $lefs {
    set stream [open $lef]
    set text [read $stream]
    close $stream
    set macro_pattern "\nMACRO $master\n(.*?)\nEND $master\n"
    if {![regexp $macro_pattern $text -> macro]} {
      continue
    }
    set pin_pattern "\n  PIN $pin\n(.*?)\n  END $pin\n"
    if {![regexp $pin_pattern $macro -> body]} {
      return 0
    }
    return [expr {[regexp {ANTENNADIFFAREA [0-9.]+ LAYER} $body]
                  && ![regexp {ANTENNAGATEAREA} $body]}]
  }
  return 0
}

# require antenna data on every input pin
# Without ANTENNAGATEAREA the checker sees no gate behind a pin and passes any wire on it.
set inputs 0
set missing {}
set diffusion {}
foreach name [lsort [dict keys $masters]] {
  foreach pin [[dict get $masters $name] getMTerms] {
    if {[$pin getSigType] ne "SIGNAL" || [$pin getIoType] ne "INPUT"} {
      continue
    }
    incr inputs
    if {[$pin hasDefaultAntennaModel]} {
      continue
    }
    if {[diffusion_only $::env(ANTENNA_LEFS) $name [$pin getName]]} {
      lappend diffusion "$name/[$pin getName]"
    } else {
      lappend missing "$name/[$pin getName]"
    }
  }
}
if {[llength $missing] > 0} {
  fail "[llength $missing] of $inputs input pins of the block's cells have no antenna model: [join $missing {, }]"
}
if {[llength $diffusion] > 0} {
  puts "antenna check: [llength $diffusion] input pins reach only diffusion: [join $diffusion {, }]"
}
puts "antenna check: every one of $inputs input pins of [dict size $masters] cells has antenna data"

# run the check
# Take both the counts and the details from the log, so that they can be checked against
# each other. With -verbose the log holds every net that has a violation.
puts "antenna check: check_antennas -verbose on [$block getName]"
set returned [tee -quiet -variable output {check_antennas -verbose}]

# read the counts and the violating nets
set sections {}
set section ""
foreach line [split $output "\n"] {
  if {[regexp {^\[INFO ANT-[0-9]+\] Found ([0-9]+) (net|pin) violations\.$} $line -> count kind]} {
    puts $line
    set violations($kind) $count
  } elseif {[string match "Net: *" $line]} {
    if {$section ne ""} {
      lappend sections $section
    }
    set section "$line\n"
  } elseif {$section ne ""} {
    append section "$line\n"
  } elseif {[string trim $line] ne ""} {
    fail "unexpected line from check_antennas: $line"
  }
}
if {$section ne ""} {
  lappend sections $section
}
foreach kind {net pin} {
  if {![info exists violations($kind)]} {
    fail "check_antennas printed no count of $kind violations"
  }
}

# write and print the violating nets
# Print line by line, because OpenROAD garbles a single puts of more than 4 kB.
set channel [open $report w]
puts -nonewline $channel [join $sections ""]
close $channel
puts "antenna check: [llength $sections] violating nets written to $report"
foreach line [split [join $sections ""] "\n"] {
  puts $line
}

# judge
if {[llength $sections] != $violations(net) || $returned != $violations(net)} {
  fail "check_antennas counted $violations(net) net violations, returned $returned and detailed [llength $sections] nets"
}
if {$violations(net) > 0 || $violations(pin) > 0} {
  fail "$violations(net) net and $violations(pin) pin violations in [$block getName]"
}
puts "antenna check: PASS: no net or pin violation in [$block getName]"
