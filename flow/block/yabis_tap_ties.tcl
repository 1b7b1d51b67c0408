# Tie each yb_tap's Metal2 VNW/VPW pin to the Metal1 rail of VDD/VSS with one Via1 where the
# pin crosses that rail (this plain block ties the wells to the supplies: VNW->VDD, VPW->VSS
# by add_global_connection in yabis_pdn.tcl). Runs after pdngen (POST_PDN_TCL).
# Every tap must get both ties; a tap whose pins cannot be tied fails the flow.
set block [ord::get_db_block]
set tech [[ord::get_db] getTech]
set via [$tech findVia Via1_XY]
if { $via == "NULL" } { utl::error FLW 901 "yabis_tap_ties: Via1_XY not in the tech LEF" }

proc yb_pin_box { inst mterm_name layer_name } {
  # Placed boxes of the master pin's shapes on one layer (R0/MX/MY/R180 rows only).
  set master [$inst getMaster]
  set mterm [$master findMTerm $mterm_name]
  if { $mterm == "NULL" } { return {} }
  set bb [$inst getBBox]
  set bx [$bb xMin]
  set by [$bb yMin]
  set w [$master getWidth]
  set h [$master getHeight]
  set orient [$inst getOrient]
  set boxes {}
  foreach mpin [$mterm getMPins] {
    foreach g [$mpin getGeometry] {
      if { [[$g getTechLayer] getName] ne $layer_name } { continue }
      set x0 [$g xMin]
      set y0 [$g yMin]
      set x1 [$g xMax]
      set y1 [$g yMax]
      switch -- $orient {
        R0 { }
        MX { lassign [list [expr { $h - $y1 }] [expr { $h - $y0 }]] y0 y1 }
        MY { lassign [list [expr { $w - $x1 }] [expr { $w - $x0 }]] x0 x1 }
        R180 {
          lassign [list [expr { $h - $y1 }] [expr { $h - $y0 }]] y0 y1
          lassign [list [expr { $w - $x1 }] [expr { $w - $x0 }]] x0 x1
        }
        default { utl::error FLW 905 "yabis_tap_ties: [$inst getName] orientation $orient" }
      }
      lappend boxes [list [expr { $bx + $x0 }] [expr { $by + $y0 }] \
                          [expr { $bx + $x1 }] [expr { $by + $y1 }]]
    }
  }
  return $boxes
}

set ties 0
set taps 0
foreach inst [$block getInsts] {
  if { [[$inst getMaster] getName] ne "yb_tap" } { continue }
  incr taps
  foreach {bulk rail} {VNW VDD VPW VSS} {
    set net [[$inst findITerm $rail] getNet]
    if { $net == "NULL" || [[$inst findITerm $bulk] getNet] ne $net } {
      utl::error FLW 902 "yabis_tap_ties: [$inst getName] $bulk is not on the net of $rail"
    }
    set done 0
    foreach p [yb_pin_box $inst $bulk Metal2] {
      foreach r [yb_pin_box $inst $rail Metal1] {
        lassign $p px0 py0 px1 py1
        lassign $r rx0 ry0 rx1 ry1
        if { $px0 >= $rx0 && $px1 <= $rx1 && $py0 <= $ry1 && $py1 >= $ry0 } {
          set x [expr { ($px0 + $px1) / 2 }]
          set y [expr { ($ry0 + $ry1) / 2 }]
          set swire [lindex [$net getSWires] 0]
          if { $swire eq "" } { set swire [odb::dbSWire_create $net ROUTED] }
          odb::dbSBox_create $swire $via $x $y NONE
          incr done
          incr ties
          break
        }
      }
      if { $done } { break }
    }
    if { !$done } {
      utl::error FLW 903 "yabis_tap_ties: [$inst getName] $bulk pin does not cross its $rail rail"
    }
  }
}
utl::info FLW 904 "yabis_tap_ties: $ties Via1 ties on $taps yb_tap instances"
