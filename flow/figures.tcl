# A missing, repeated or non-numeric figure is an error, never a default.
proc read_figures {path names} {
  if {![file isfile $path]} {
    error "$path: report missing"
  }
  set channel [open $path r]
  set text [read $channel]
  close $channel

  set found {}
  foreach line [split $text \n] {
    if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} continue
    if {[dict exists $found $name]} {
      error "$path: $name given twice"
    }
    dict set found $name $value
  }

  set number {^[-+]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$}
  set figures {}
  foreach name $names {
    if {![dict exists $found $name]} {
      error "$path: no line for $name"
    }
    set value [dict get $found $name]
    if {![regexp $number $value]} {
      error "$path: $name is not a number ($value)"
    }
    dict set figures $name $value
  }
  return $figures
}

# Switching activity of every bit under a scope of a VCD, by the name that a flattened netlist
# gives it (instance path joined by dots, bus bits as name[index]). The window runs from the first
# time stamp to $dumpoff or the last time stamp. As in OpenSTA, a change to or from x or z counts
# as half a transition, and the initial value counts as none.
proc read_vcd_activity {path scope} {
  if {![file isfile $path]} {
    error "$path: VCD missing"
  }
  if {[file size $path] == 0} {
    error "$path: VCD empty"
  }
  set channel [open $path r]
  set tokens [regexp -all -inline {\S+} [read $channel]]
  close $channel

  set units {s 1.0 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15}
  set wanted [split $scope /]
  set scopes {}
  set unit {}
  set bits {}
  set widths {}
  set count [llength $tokens]
  set index 0

  # HEADER
  while {1} {
    if {$index >= $count} {
      error "$path: no \$enddefinitions"
    }
    set token [lindex $tokens $index]
    incr index
    set body {}
    if {$token in {$timescale $scope $upscope $var $enddefinitions $date $version $comment}} {
      while {$index < $count && [lindex $tokens $index] ne {$end}} {
        lappend body [lindex $tokens $index]
        incr index
      }
      if {$index >= $count} {
        error "$path: $token has no \$end"
      }
      incr index
    } else {
      error "$path: unexpected $token in the header"
    }
    switch -- $token {
      {$timescale} {
        if {![regexp {^([0-9]+)\s*(s|ms|us|ns|ps|fs)$} [join $body ""] -> multiplier name]} {
          error "$path: bad timescale ($body)"
        }
        set unit [expr {$multiplier * [dict get $units $name]}]
      }
      {$scope} {
        lappend scopes [lindex $body 1]
      }
      {$upscope} {
        if {![llength $scopes]} {
          error "$path: \$upscope outside every scope"
        }
        set scopes [lrange $scopes 0 end-1]
      }
      {$var} {
        if {[llength $body] ni {4 5}} {
          error "$path: bad \$var ($body)"
        }
        lassign $body type width id name range
        if {$type ni {wire reg logic}} continue
        if {[lrange $scopes 0 [llength $wanted]-1] ne $wanted} continue
        set prefix [join [lrange $scopes [llength $wanted] end] .]
        if {$prefix ne ""} {
          set name $prefix.$name
        }
        if {![string is integer -strict $width] || $width < 1} {
          error "$path: bad width of $name ($width)"
        }
        if {$width == 1 && $range eq ""} {
          set names [list $name]
        } elseif {[regexp {^\[(-?[0-9]+):(-?[0-9]+)\]$} $range -> left right]
                  && abs($left - $right) + 1 == $width} {
          set step [expr {$left > $right ? -1 : 1}]
          set names {}
          for {set bit $left} {1} {incr bit $step} {
            lappend names "$name\[$bit\]"
            if {$bit == $right} break
          }
        } else {
          error "$path: bad range of $name ($width $range)"
        }
        foreach bit_name $names {
          if {[dict exists $bits $bit_name]} {
            error "$path: $bit_name declared twice"
          }
          dict set bits $bit_name {}
        }
        # Connected signals share one identifier, so an identifier keeps a list of names per signal.
        if {[dict exists $widths $id] && [llength [lindex [dict get $widths $id] 0]] != $width} {
          error "$path: $id is declared with two widths"
        }
        dict lappend widths $id $names
      }
      {$enddefinitions} break
    }
  }
  if {$unit eq ""} {
    error "$path: no timescale"
  }
  if {![dict size $widths]} {
    error "$path: no signal under $scope"
  }

  # VALUE CHANGES
  # state of a bit: value, time of its last change, transitions, time high
  set state {}
  set start {}
  set time {}
  set skipping 0
  while {$index < $count} {
    set token [lindex $tokens $index]
    incr index
    set first [string index $token 0]
    if {$first eq "#"} {
      set stamp [string range $token 1 end]
      if {![string is wideinteger -strict $stamp] || $stamp < 0 || ($time ne "" && $stamp < $time)} {
        error "$path: bad time $token"
      }
      set time $stamp
      if {$start eq ""} {
        set start $time
      }
      continue
    }
    if {$token eq {$dumpoff}} break
    if {$token in {$dumpvars $dumpall $dumpon}} {
      set skipping [expr {$token eq {$dumpall}}]
      continue
    }
    if {$token eq {$end}} {
      set skipping 0
      continue
    }
    if {$token eq {$comment}} {
      while {$index < $count && [lindex $tokens $index] ne {$end}} {
        incr index
      }
      incr index
      continue
    }
    switch -- [string tolower $first] {
      b {
        set value [string tolower [string range $token 1 end]]
        set id [lindex $tokens $index]
        incr index
        if {$id eq "" || ![regexp {^[01xz]+$} $value]} {
          error "$path: bad vector change $token $id"
        }
      }
      r {
        incr index
        continue
      }
      0 - 1 - x - z {
        set value [string tolower $first]
        set id [string range $token 1 end]
      }
      default {
        error "$path: unexpected $token"
      }
    }
    if {$skipping || ![dict exists $widths $id]} continue
    if {$time eq ""} {
      error "$path: value change before the first time stamp"
    }
    set signals [dict get $widths $id]
    set width [llength [lindex $signals 0]]
    if {[string length $value] > $width} {
      error "$path: $token is wider than [lindex $signals 0 0]"
    }
    set fill [expr {[string index $value 0] in {x z} ? [string index $value 0] : 0}]
    set levels [split [string repeat $fill [expr {$width - [string length $value]}]]$value ""]
    foreach bit_name [concat {*}$signals] level [concat {*}[lrepeat [llength $signals] $levels]] {
      if {![dict exists $state $bit_name]} {
        dict set state $bit_name [list $level $time 0.0 0]
        continue
      }
      lassign [dict get $state $bit_name] previous since transitions high
      if {$previous eq "1"} {
        incr high [expr {$time - $since}]
      }
      if {$level ne $previous} {
        set transitions [expr {$transitions + ($level in {x z} || $previous in {x z} ? 0.5 : 1.0)}]
      }
      dict set state $bit_name [list $level $time $transitions $high]
    }
  }
  if {$start eq "" || $time <= $start} {
    error "$path: no window of time"
  }

  # ACTIVITY
  set span [expr {($time - $start) * $unit}]
  set activity {}
  dict for {bit_name values} $state {
    lassign $values level since transitions high
    if {$level eq "1"} {
      incr high [expr {$time - $since}]
    }
    dict set activity $bit_name [list [expr {$transitions / $span}] [expr {double($high) / ($time - $start)}]]
  }
  return [dict create start [expr {$start * $unit}] end [expr {$time * $unit}] bits $activity]
}

# A bench transcript passes one case only with its PASS line, no FAIL line and an END line that
# counts no failure.
proc read_case {path name} {
  if {![file isfile $path]} {
    error "$path: transcript missing"
  }
  set channel [open $path r]
  set lines [split [read $channel] \n]
  close $channel

  set passed 0
  set ends {}
  foreach line $lines {
    if {[string match "FAIL *" $line]} {
      error "$path: $line"
    }
    if {[string match "PASS $name: *" $line]} {
      incr passed
    }
    if {[regexp {^END cases ([0-9]+) failures ([0-9]+)$} $line -> cases failures]} {
      lappend ends $cases $failures
    }
  }
  if {$passed != 1} {
    error "$path: $passed PASS lines for $name"
  }
  if {[llength $ends] != 2} {
    error "$path: no single END line"
  }
  if {[lindex $ends 1] != 0} {
    error "$path: [lindex $ends 1] failures"
  }
}
