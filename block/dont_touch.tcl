# Before the floorplan: every gr_ instance and every net is dont_touch, so that no repair step
# resizes, swaps or buffers the adders (design review, row R2). Their supply pins are joined
# first, because global_connect skips a dont_touch instance.
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set gr 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [string match "gr_*" [[$inst getMaster] getName]] } {
    set_dont_touch [get_cells [$inst getName]]
    incr gr
  }
}
if { $gr == 0 } {
  error "no gr_ instance in the design"
}
foreach net [[ord::get_db_block] getNets] {
  if { ![string match "*POWER*" [$net getSigType]] && ![string match "*GROUND*" [$net getSigType]] } {
    set_dont_touch [get_nets [$net getName]]
  }
}
puts "dont_touch: $gr gr_ instances and every signal net"
