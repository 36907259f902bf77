# Magic: flat extraction of a routed block with parasitic capacitance, for the block's 0.5 V run.
# Environment: TOP, and optionally GDS (build/TOP/6_final.gds), SYNTH (build/TOP/synth.v) and
# OUT (build/TOP/sim), which receives TOP.spice and the .ext files under ext/.

proc fail {message} {
    puts stderr "extract: $message"
    exit 1
}

proc setting {name fallback} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $fallback
}

# ports of the top in the synthesised netlist, one name per bit (fa_a[0])
proc synth_ports {path top} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set start [string first "\nmodule $top" "\n$text"]
    if {$start < 0} {
        fail "$path has no module $top"
    }
    set body [string range $text $start end]
    set body [string range $body 0 [string first "endmodule" $body]]
    set ports {}
    foreach line [split $body "\n"] {
        if {[regexp {^\s*(input|output|inout)\s+(\[(\d+):(\d+)\]\s+)?([A-Za-z_]\w*)\s*;} $line \
                -> direction range high low name]} {
            if {$range eq ""} {
                lappend ports $name
            } else {
                set step [expr {$high >= $low ? -1 : 1}]
                for {set bit $high} {1} {incr bit $step} {
                    lappend ports "$name\[$bit\]"
                    if {$bit == $low} break
                }
            }
        }
    }
    if {[llength $ports] == 0} {
        fail "$path: module $top declares no ports"
    }
    return $ports
}

# ports of the .subckt named top in an extracted netlist
proc spice_ports {path top} {
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel
    set ports {}
    set inside 0
    foreach line $lines {
        if {!$inside} {
            if {[llength $line] >= 2 && [string tolower [lindex $line 0]] eq ".subckt"
                    && [lindex $line 1] eq $top} {
                set inside 1
                set ports [lrange $line 2 end]
            }
        } elseif {[string index $line 0] eq "+"} {
            lappend ports {*}[string range $line 1 end]
        } else {
            break
        }
    }
    if {!$inside} {
        fail "$path has no .subckt $top"
    }
    return $ports
}

# Flatten first, so that coupling between cells and the routing is extracted as in one cell.
# The routed cell is renamed, and the flat copy takes the top's name for the .subckt line.
proc extract_flat {gds top out netlist} {
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $top] < 0} {
        fail "$gds holds no cell $top"
    }
    load $top
    cellname rename $top ${top}_routed
    load ${top}_routed
    flatten $top
    load $top

    # ext2spice finds the .ext files in the working folder only
    set here [pwd]
    cd $out/ext
    extract do capacitance
    extract do coupling
    extract no resistance
    extract all
    ext2spice hierarchy off
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice -o $netlist
    cd $here
    if {![file isfile $netlist]} {
        fail "ext2spice wrote no $netlist"
    }
}

if {[catch {
    set top [setting TOP ""]
    if {$top eq ""} {
        fail "TOP is not set"
    }
    set gds [file normalize [setting GDS build/$top/6_final.gds]]
    set synth [file normalize [setting SYNTH build/$top/synth.v]]
    set out [file normalize [setting OUT build/$top/sim]]
    foreach path [list $gds $synth] {
        if {![file isfile $path]} {
            fail "$path: no such file"
        }
    }
    set expected [concat VDD VSS [synth_ports $synth $top]]
    file mkdir $out/ext
    set netlist $out/$top.spice
    file delete -force $netlist

    set microseconds [lindex [time {extract_flat $gds $top $out $netlist}] 0]

    # every port of the synthesised netlist, and the two supplies, must be a port here
    set found [spice_ports $netlist $top]
    set missing {}
    foreach port $expected {
        if {[lsearch -exact $found $port] < 0} {
            lappend missing $port
        }
    }
    if {[llength $missing] > 0} {
        fail "$netlist lacks ports [join $missing {, }] of $top (from $synth and the supplies)"
    }
    set extra {}
    foreach port $found {
        if {[lsearch -exact $expected $port] < 0} {
            lappend extra $port
        }
    }
    if {[llength $extra] > 0} {
        fail "$netlist has ports [join $extra {, }] that $top does not declare in $synth"
    }

    set channel [open $netlist]
    set devices [regexp -all -line {^X} [read $channel]]
    close $channel
    if {$devices == 0} {
        fail "$netlist holds no device"
    }
    set seconds [format %.1f [expr {$microseconds / 1e6}]]
    puts "extract: $top, [llength $found] ports, $devices devices, $seconds s, $netlist"
} message]} {
    fail $message
}
exit 0
