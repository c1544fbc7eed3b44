# run by python -m etal.access, which sets these and reads the access lines
foreach name {ACCESS_TECH_LEF ACCESS_LEFS ACCESS_CELLS ACCESS_TRACKS ACCESS_OFFSETS} {
  if {![info exists env($name)]} {
    puts "access error $name is not set"
    exit 2
  }
}
set offsets $env(ACCESS_OFFSETS)
set gap 2

read_lef $env(ACCESS_TECH_LEF)
foreach lef $env(ACCESS_LEFS) {
  read_lef $lef
}

set db [ord::get_db]
set chip [odb::dbChip_create $db [$db getTech]]
set block [odb::dbBlock_create $chip access_row]

# one row, every cell at each site offset in R0 and MY
set masters {}
foreach cell $env(ACCESS_CELLS) {
  set master [$db findMaster $cell]
  if {$master eq "NULL" || $master eq ""} {
    puts "access error no LEF macro $cell"
    exit 2
  }
  lappend masters $master
}
set site [[lindex $masters 0] getSite]
set site_width [$site getWidth]
set height [$site getHeight]

set cursor $gap
set placed {}
foreach master $masters {
  set sites [expr {[$master getWidth] / $site_width}]
  foreach orient {R0 MY} {
    for {set k 0} {$k < $offsets} {incr k} {
      set start [expr {$cursor + ($k - $cursor) % $offsets}]
      set name "[$master getName]__${orient}__$k"
      set inst [odb::dbInst_create $block $master $name]
      $inst setOrient $orient
      $inst setLocation [expr {$start * $site_width}] 0
      $inst setPlacementStatus PLACED
      lappend placed [list $inst [$master getName] $orient $k]
      set cursor [expr {$start + $sites + $gap}]
    }
  }
}
set width [expr {($cursor + $gap) * $site_width}]
$block setDieArea [odb::new_Rect 0 0 $width $height]
$block setCoreArea [odb::new_Rect 0 0 $width $height]
odb::dbRow_create $block access_row_0 $site 0 0 R0 HORIZONTAL [expr {$cursor + $gap}] $site_width

# a net on every signal pin, so that pin access serves it
foreach entry $placed {
  set inst [lindex $entry 0]
  foreach iterm [$inst getITerms] {
    set type [[$iterm getMTerm] getSigType]
    if {$type eq "POWER" || $type eq "GROUND"} {
      continue
    }
    $iterm connect [odb::dbNet_create $block "[$inst getName]__[[$iterm getMTerm] getName]"]
  }
}

source $env(ACCESS_TRACKS)
pin_access

set pins 0
foreach entry $placed {
  lassign $entry inst cell orient k
  foreach iterm [$inst getITerms] {
    if {[$iterm getNet] eq "NULL" || [$iterm getNet] eq ""} {
      continue
    }
    set x [lindex [$inst getLocation] 0]
    puts "access $cell [$inst getOrient] $k $x [[$iterm getMTerm] getName] [llength [$iterm getPrefAccessPoints]]"
    incr pins
  }
}
puts "access end [llength $placed] $pins"
