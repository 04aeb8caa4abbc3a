proc setting {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  return $default
}

set kit [setting PDK_ROOT /opt/pdk]
set tech_lef [setting TECH_LEF $kit/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef]
set site_lef [setting SITE_LEF lef/fithel11t.lef]
set cell_lefs [setting CELL_LEFS [lsort [glob cells/*/*.lef]]]
set template [setting TEMPLATE template/fithel11t.toml]
set fill_rules [setting FILL_RULES [setting FLOW_HOME /opt/orfs/flow]/platforms/ihp-sg13g2/fill.json]
set verilog [setting VERILOG build/block/adder.v]
set output [setting OUTPUT build/block]
set name [setting NAME adder]
set utilisation [setting UTILISATION 70]
set fill_margin [setting FILL_MARGIN 30.0]
set strap_pitch [setting STRAP_PITCH 12.0]
set target_percent 90

set start [clock milliseconds]
set_thread_count 1

# a template value in um; the flow reads it rather than repeating it
proc template_value {path section key} {
  set file [open $path]
  set text [read $file]
  close $file
  set current ""
  foreach line [split $text "\n"] {
    if {[regexp {^\s*\[([A-Za-z_]+)\]\s*$} $line -> header]} {
      set current $header
    } elseif {$current eq $section && [regexp "^\\s*$key\\s*=\\s*(\[0-9.\]+)" $line -> value]} {
      return $value
    }
  }
  error "$path: no $key in \[$section\]"
}

set site_width [template_value $template row site_width]
set row_height [template_value $template row height]
set metal1_pitch [template_value $template row metal1_pitch]
set tap_pitch [template_value $template tap pitch]

# read and link
read_lef $tech_lef
read_lef $site_lef
foreach lef $cell_lefs {
  read_lef $lef
}
read_verilog $verilog
set file [open $verilog]
set text [read $file]
close $file
if {![regexp {\mmodule\s+([A-Za-z_][A-Za-z0-9_$]*)} $text -> top]} {
  error "$verilog: no module"
}
link_design $top

set block [ord::get_db_block]
set tech [ord::get_db_tech]
set dbu [$block getDbUnitsPerMicron]
proc um {value} {
  return [expr {double($value) / $::dbu}]
}

# floorplan
# the core is sized here rather than by initialize_floorplan, so that it sits on whole rows and
# sites; the pins take one row below it, and a margin on the other three sides holds the fill
# that brings the block to the kit's global density
set cell_area 0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  set cell_area [expr {$cell_area + [um [$master getWidth]] * [um [$master getHeight]]}]
}
set target_area [expr {$cell_area / ($utilisation / 100.0)}]
set rows [expr {max(1, round(sqrt($target_area) / $row_height))}]
set sites [expr {int(ceil($target_area / ($rows * $row_height) / $site_width))}]
set side_sites [expr {int(ceil($fill_margin / $site_width))}]
set top_rows [expr {int(ceil($fill_margin / $row_height))}]
set core_x [expr {$side_sites * $site_width}]
set core_y $row_height
set core_right [expr {$core_x + $sites * $site_width}]
set core_top [expr {$core_y + $rows * $row_height}]
set die_right [expr {$core_right + $core_x}]
set die_top [expr {$core_top + $top_rows * $row_height}]
initialize_floorplan -site Fithel11T -die_area [list 0 0 $die_right $die_top] \
  -core_area [list $core_x $core_y $core_right $core_top]
set core [$block getCoreArea]
set site_dbu [expr {round($site_width * $dbu)}]
set row_dbu [expr {round($row_height * $dbu)}]
if {[$core xMin] % $site_dbu != 0 || [$core yMin] % $row_dbu != 0} {
  error "core origin [um [$core xMin]] [um [$core yMin]] is off the site grid"
}

# tracks
set metal2_offset [expr {fmod([um [$core xMin]] + $site_width / 2.0, $site_width)}]
make_tracks Metal1 -x_offset [expr {$site_width / 2.0}] -x_pitch $site_width \
  -y_offset 0 -y_pitch $metal1_pitch
make_tracks Metal2 -x_offset $metal2_offset -x_pitch $site_width \
  -y_offset 0 -y_pitch $metal1_pitch
foreach layer_name {Metal3 Metal4 Metal5 TopMetal1 TopMetal2} {
  set layer [$tech findLayer $layer_name]
  set pitch [um [$layer getPitch]]
  set offset [um [$layer getOffset]]
  make_tracks $layer_name -x_offset $offset -x_pitch $pitch -y_offset $offset -y_pitch $pitch
}

# taps at both row ends and at most the tap pitch apart
set tap_width [[[ord::get_db] findMaster TAP] getWidth]
set pitch_dbu [expr {round($tap_pitch * $dbu)}]
set taps 0
foreach row [$block getRows] {
  set box [$row getBBox]
  set span [expr {[$box xMax] - [$box xMin] - $tap_width}]
  # a gap one site short of the pitch stays within it after snapping down to the site grid
  set gaps [expr {max(1, int(ceil(double($span) / ($pitch_dbu - $site_dbu))))}]
  for {set index 0} {$index <= $gaps} {incr index} {
    set x [expr {[$box xMin] + ($span * $index / $gaps) / $site_dbu * $site_dbu}]
    place_inst -name tap_$taps -cell TAP -location [list [um $x] [um [$box yMin]]] \
      -orientation [$row getOrient] -status FIRM
    incr taps
  }
}

# power
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins TopMetal1
add_pdn_stripe -grid core -layer Metal1 -width [template_value $template row rail_width] -followpins
set strap [$tech findLayer TopMetal1]
set strap_width [um [$strap getWidth]]
add_pdn_stripe -grid core -layer TopMetal1 -width $strap_width -pitch $strap_pitch \
  -spacing [expr {$strap_pitch / 2.0 - $strap_width}] -offset [expr {$strap_pitch / 4.0}] \
  -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 TopMetal1}
pdngen

# placement
# the cells are spread once before the pins are placed, so that the pins face their cells
set density [expr {$utilisation / 100.0 + 0.1}]
global_placement -skip_io -density $density
place_pins -hor_layers Metal3 -ver_layers Metal2 -exclude left:* -exclude right:* -exclude top:*
global_placement -density $density
detailed_placement
filler_placement FILL1
check_placement -verbose

# routing
set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -output_drc $output/$name.drc -verbose 1

# metal fill over the whole die; Activ and GatPoly fill come from the kit's scripts in the merge
density_fill -rules $fill_rules -area [list 0 0 $die_right $die_top]

file mkdir $output
write_db $output/$name.odb
write_def $output/$name.def

# access points of the detailed router's pin access; this empties the pin access and so runs
# after the database is written
source [file join [file dirname [info script]] access.tcl]
lassign [access_share $block] accessible pins

# figures
set markers [$block findMarkerCategory DRC]
if {$markers eq "NULL"} {
  error "detailed routing left no DRC marker category"
}
set logic 0
set taps 0
set fillers 0
set logic_area 0
set tap_area 0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  set area [expr {[um [$master getWidth]] * [um [$master getHeight]]}]
  switch [$master getType] {
    CORE_WELLTAP { incr taps; set tap_area [expr {$tap_area + $area}] }
    CORE_SPACER { incr fillers }
    default { incr logic; set logic_area [expr {$logic_area + $area}] }
  }
}
set core_area [expr {[um [$core dx]] * [um [$core dy]]}]
# fields 14 and 15 of /proc/self/stat are user and system time in clock ticks
set file [open /proc/self/stat]
regexp {\)\s+(.*)$} [read $file] -> stat
close $file
set ticks [lrange [split $stat] 11 12]
set cpu [expr {([lindex $ticks 0] + [lindex $ticks 1]) / double([exec getconf CLK_TCK])}]
puts "block: [$markers getMarkerCount] detailed-route violations"
puts "block: $logic logic cells, $taps taps, $fillers fillers in $rows rows of $sites sites"
puts [format "block: utilisation %.1f %% by logic cells (%s %% asked), %.1f %% with taps, core %.2f x %.2f um, die %.2f x %.2f um" \
  [expr {100.0 * $logic_area / $core_area}] $utilisation [expr {100.0 * ($logic_area + $tap_area) / $core_area}] \
  [um [$core dx]] [um [$core dy]] $die_right $die_top]
# round down, so that a share just under the target never reads as meeting it
puts [format "block: %d of %d signal pins have two or more access points by OpenROAD's pin access (%d %%), target %d %%" \
  $accessible $pins [expr {$pins ? 100 * $accessible / $pins : 0}] $target_percent]
puts [format "block: place and route %.1f s wall, %.1f s cpu" \
  [expr {([clock milliseconds] - $start) / 1000.0}] $cpu]
