# Standard cells of the kit

namespace eval bamres::kit {
    variable library sky130_fd_sc_hd
    variable site unithd

    # LEF layers as Magic names them
    variable layers {li1 locali met1 metal1 met2 metal2 met3 metal3 met4 metal4 nwell nwell pwell pwell}

    # Files and cells already read, by path
    variable texts {}
    variable macros {}
}

proc bamres::kit::folder {kit} {
    variable library
    return [file join $::env(PDK_ROOT) $kit libs.ref $library]
}

proc bamres::kit::text {path what} {
    variable texts
    if {[dict exists $texts $path]} {
        return [dict get $texts $path]
    }
    if {![file isfile $path] || ![file readable $path]} {
        bamres::fail "cannot read the kit's $what $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    dict set texts $path $text
    return $text
}

# Width and height of the cells' site, in nm, from the tech LEF
proc bamres::kit::site {kit} {
    variable library
    variable site
    set path [file join [folder $kit] techlef ${library}__nom.tlef]
    set text [text $path "tech LEF"]
    set start [string first "\nSITE $site\n" $text]
    if {$start < 0 || ![regexp -start $start {SIZE ([0-9.]+) BY ([0-9.]+) ;} $text -> width height]} {
        bamres::fail "the kit's tech LEF $path has no size for site $site"
    }
    return [list [bamres::nm $width] [bamres::nm $height]]
}

# A cell of the kit as a dictionary: class, size and site, pins with
# direction, use and rectangles, obstructions, the port order of its
# subcircuit, and the path of its layout
proc bamres::kit::macro {kit name} {
    variable library
    variable macros
    set folder [folder $kit]
    if {[dict exists $macros $folder $name]} {
        return [dict get $macros $folder $name]
    }
    if {![string match ${library}__* $name]} {
        bamres::fail "'$name' is not a cell of $library"
    }
    set lef [file join $folder lef $library.lef]
    set text [text $lef LEF]
    set start [string first "\nMACRO $name\n" $text]
    set end [string first "\nEND $name\n" $text $start]
    if {$start < 0 || $end < 0} {
        bamres::fail "there is no cell $name in the kit's $library"
    }
    set macro [parse $name [string range $text $start $end]]

    # Take the port order from the kit's netlist, and the layout that a
    # build references
    set spice [text [file join $folder spice $library.spice] netlist]
    if {![regexp -line "^\\.subckt $name (.*)\$" $spice -> ports]} {
        bamres::fail "the kit's netlist of $library has no subcircuit $name"
    }
    set ports [string trim $ports]
    if {[lsort $ports] ne [lsort [dict keys [dict get $macro pins]]]} {
        bamres::fail "the kit's netlist of $name has the ports [join $ports], and its LEF the pins\
                [join [dict keys [dict get $macro pins]]]"
    }
    dict set macro ports $ports
    set mag [file join $folder mag $name.mag]
    if {![file isfile $mag]} {
        bamres::fail "the kit has no layout of $name in [file dirname $mag]"
    }
    dict set macro mag $mag
    dict set macros $folder $name $macro
    return $macro
}

# Read one MACRO of a LEF file. Lengths become nm, and layers take Magic's
# names.
proc bamres::kit::parse {name text} {
    variable layers
    set macro [dict create name $name class {} size {} site {} pins {} obs {}]
    set pin {}
    set in_port 0
    set in_obs 0
    set layer {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string map {; { }} $line]]
        if {[llength $words] == 0} continue
        switch -- [lindex $words 0] {
            CLASS {
                if {$pin eq "" && !$in_obs} {dict set macro class [lrange $words 1 end]}
            }
            SIZE {
                dict set macro size [list [bamres::nm [lindex $words 1]] [bamres::nm [lindex $words 3]]]
            }
            SITE {
                dict set macro site [lindex $words 1]
            }
            PIN {
                set pin [lindex $words 1]
                dict set macro pins $pin [dict create direction {} use {} rects {}]
            }
            DIRECTION - USE {
                if {$pin ne ""} {
                    dict set macro pins $pin [string tolower [lindex $words 0]] [lindex $words 1]
                }
            }
            PORT {
                set in_port 1
            }
            OBS {
                set in_obs 1
            }
            LAYER {
                set lef_layer [lindex $words 1]
                if {![dict exists $layers $lef_layer]} {
                    bamres::fail "$name: the kit's LEF draws on layer $lef_layer, which BAMRES does not place"
                }
                set layer [dict get $layers $lef_layer]
            }
            RECT {
                set rect [list $layer {*}[lmap value [lrange $words 1 4] {bamres::nm $value}]]
                if {$in_obs} {
                    dict with macro {lappend obs $rect}
                } elseif {$pin ne "" && $in_port} {
                    set rects [dict get $macro pins $pin rects]
                    lappend rects $rect
                    dict set macro pins $pin rects $rects
                }
            }
            POLYGON {
                bamres::fail "$name: the kit's LEF draws a polygon, which BAMRES does not read"
            }
            END {
                if {$in_port} {
                    set in_port 0
                } elseif {$in_obs} {
                    set in_obs 0
                } elseif {$pin ne "" && [lindex $words 1] eq $pin} {
                    set pin {}
                }
            }
        }
    }
    foreach key {size site} {
        if {[dict get $macro $key] eq ""} {
            bamres::fail "$name: the kit's LEF gives no [string tolower $key]"
        }
    }
    return $macro
}

proc bamres::kit::is_tap {macro} {
    return [expr {"WELLTAP" in [dict get $macro class]}]
}

# A rectangle of the cell placed with its outline's lower left corner at
# x, y, mirrored left to right (x), upside down (y) or both (xy)
proc bamres::kit::place_rect {rect size mirror x y} {
    lassign $rect layer a b c d
    lassign $size width height
    if {[string first x $mirror] >= 0} {
        lassign [list [expr {$width - $c}] [expr {$width - $a}]] a c
    }
    if {[string first y $mirror] >= 0} {
        lassign [list [expr {$height - $d}] [expr {$height - $b}]] b d
    }
    return [list $layer [expr {$a + $x}] [expr {$b + $y}] [expr {$c + $x}] [expr {$d + $y}]]
}
