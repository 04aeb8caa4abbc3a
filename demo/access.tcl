# odb wraps neither dbMPin getPinAccess nor dbITerm getAccessPoints for Tcl, so the points of
# each pattern are found by clearing that pattern and seeing which points go
proc access_points {block mpin} {
  set points {}
  foreach point [$block getAccessPoints] {
    set owner [$point getMPin]
    if {$owner ne "NULL" && [$owner getId] == [$mpin getId]
        && [[$owner getMaster] getName] eq [[$mpin getMaster] getName]} {
      lappend points [$point getId]
    }
  }
  return $points
}

proc signal_terms {master} {
  set terms {}
  foreach mterm [$master getMTerms] {
    if {[$mterm getSigType] ni {POWER GROUND}} {
      lappend terms $mterm
    }
  }
  return $terms
}

# signal pins of the block with two or more access points, and all its signal pins
proc access_share {block} {
  set patterns [dict create]
  foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[signal_terms $master] eq ""} {
      continue
    }
    set index [$instance getPinAccessIdx]
    if {$index < 0} {
      error "[$instance getName]: no pin access"
    }
    set name [$master getName]
    if {![dict exists $patterns $name] || [dict get $patterns $name] < $index} {
      dict set patterns $name $index
    }
  }
  set counts [dict create]
  dict for {name last} $patterns {
    foreach mterm [signal_terms [[ord::get_db] findMaster $name]] {
      foreach mpin [$mterm getMPins] {
        set before [access_points $block $mpin]
        for {set index 0} {$index <= $last} {incr index} {
          $mpin clearPinAccess $index
          set after [access_points $block $mpin]
          dict set counts $name [$mterm getName] [$mpin getId] $index \
            [expr {[llength $before] - [llength $after]}]
          set before $after
        }
        if {[llength $before] != 0} {
          error "$name [$mterm getName]: [llength $before] access points in no pattern in use"
        }
      }
    }
  }
  set pins 0
  set accessible 0
  foreach instance [$block getInsts] {
    set master [$instance getMaster]
    set index [$instance getPinAccessIdx]
    foreach mterm [signal_terms $master] {
      set points 0
      foreach mpin [$mterm getMPins] {
        incr points [dict get $counts [$master getName] [$mterm getName] [$mpin getId] $index]
      }
      incr pins
      if {$points >= 2} {
        incr accessible
      }
    }
  }
  return [list $accessible $pins]
}
