# ----------------------------------------------------------------
# pdn.tcl   power grid of the kit build
# ----------------------------------------------------------------
# Global connections skip instances marked dont_touch, which is every
# instance here, so the mark is lifted while they are made.
set kit_instances [get_cells *]
unset_dont_touch $kit_instances
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_dont_touch $kit_instances

set_voltage_domain -name {CORE} -power {VPWR} -ground {VGND}

# The platform's 27 um strap pitch leaves no room in a core this small,
# so met4 and met5 straps stand two rows apart.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met5}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -pitch {5.44} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {10.880} -offset {2.720}
add_pdn_stripe -grid {grid} -layer {met5} -width {1.600} -pitch {10.880} -offset {2.720}
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met4 met5}
