# Power: met1 followpins on the 0.65 um cell rails (VGND at the row bottom, VPWR at the top),
# met4 straps, met5 straps for a top-level pin grid.
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name {CORE} -power {VPWR} -ground {VGND}
define_pdn_grid -name {grid} -voltage_domains {CORE}
# as wide as the rails (tech.RAIL_WIDTH): ORFS inserts the fill cells after detailed routing, so
# between cells the router sees only these; at 0.48 it routed gcd's net212 on the track next to a
# rail, 0.115 um from the fill cells' 0.65 um rails (met1.2)
add_pdn_stripe -grid {grid} -layer {met1} -width {0.65} -followpins
# met4 straps at the kit platform's width and pitch, inside the core (straps.tcl); keep: met3's
# minimum spacing from the technology LEF
source [file join [file dirname [info script]] straps.tcl]
set kompa_block [ord::get_db_block]
set kompa_dbu [$kompa_block getDbUnitsPerMicron]
set kompa_keep [expr {double([[[ord::get_db_tech] findLayer met3] getSpacing]) / $kompa_dbu}]
lassign [kompa_straps [expr {double([[$kompa_block getCoreArea] dx]) / $kompa_dbu}] 27.14 1.6 $kompa_keep] \
  kompa_offset kompa_n
puts "KOMPA_STRAPS met4 $kompa_n offset $kompa_offset keep $kompa_keep"
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {27.140} -offset $kompa_offset
add_pdn_connect -grid {grid} -layers {met1 met4}
