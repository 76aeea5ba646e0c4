# xschem cell symbols and block netlists

source [file join $::root xschem cell_symbols.tcl]

set ::xschem_cases [file join $::cases xschem]
set ::xschem_scratch [file join $::root build test-xschem]
file delete -force $::xschem_scratch
file mkdir $::xschem_scratch

proc scratch_file {name text} {
    set path [file join $::xschem_scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc file_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Pins of a symbol as name and position, in the file's order
proc symbol_pins {path} {
    set pins {}
    foreach line [split [file_text $path] \n] {
        if {[regexp {^B 5 (\S+) (\S+) \S+ \S+ \{name=(\S+) } $line -> x y name]} {
            lappend pins $name [expr {$x + 2.5}] [expr {$y + 2.5}]
        }
    }
    return $pins
}

# Make a target of the project without the calling make's flags, and
# return its status and the lines that it printed on stderr
proc make_target {target args} {
    set errors [file join $::xschem_scratch make.err]
    set status 0
    if {[catch {exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL {*}$args \
            make -C $::root --no-print-directory $target 2> $errors} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq ""} {set status -1}
    }
    set lines [split [string trim [file_text $errors]] \n]
    return [list $status $lines]
}

# Lines of one .subckt definition, from its .subckt line to its .ends
proc subckt_lines {text name} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt $name\\s" $line]} {set inside 1}
        if {$inside} {lappend lines $line}
        if {$inside && [regexp -nocase {^\.ends} $line]} break
    }
    return $lines
}

# Symbol generator

test xschem-1 "ports come in the order of the .subckt line, without its parameters" {
    cell_symbols::ports trimmed "* trimmed\n.subckt trimmed a b trim0 trim1 vdd vss w=1 l=2\nX1 a b r\n.ends\n"
} {a b trim0 trim1 vdd vss}

test xschem-2 "continuation lines and an upper-case .SUBCKT are read" {
    cell_symbols::ports long ".SUBCKT long p0 p1 p2\n+ p3 p4\n+ p5 PARAMS: w=1\n.ENDS\n"
} {p0 p1 p2 p3 p4 p5}

test xschem-3 "a netlist that does not define exactly the cell with plain ports is refused" {
    set messages {}
    foreach text [list \
            "* nothing here\n" \
            ".subckt other a b\n.ends\n" \
            ".subckt bad a b\n.ends\n.subckt bad a b\n.ends\n" \
            ".subckt bad w=1\n.ends\n" \
            ".subckt bad a b a\n.ends\n" \
            ".subckt bad a \"b\n.ends\n" \
            ".subckt bad a b\[0\]\n.ends\n"] {
        lappend messages [error_of {cell_symbols::ports bad $text}]
    }
    join $messages \n
} {cell_symbols: bad: the netlist holds no .subckt line
cell_symbols: bad: the netlist defines 'other', not 'bad'
cell_symbols: bad: the netlist holds more than one .subckt
cell_symbols: bad: the .subckt line has no ports
cell_symbols: bad: port 'a' is given twice
cell_symbols: bad: cannot read the line '.subckt bad a "b'
cell_symbols: bad: port 'b[0]' is not a plain name}

test xschem-4 "pin K sits at a position that depends on K and the port count alone" {
    list [lmap index {0 1 2 3 4 5 6} {cell_symbols::pin_position $index 7}] \
        [cell_symbols::pin_position 0 1] [cell_symbols::pin_position 1 2] \
        [cell_symbols::pin_position 3 8] [cell_symbols::pin_position 4 8]
} {{{-80 0} {-80 20} {-80 40} {-80 60} {80 0} {80 20} {80 40}} {-80 0} {80 0} {-80 60} {80 0}}

test xschem-5 "a symbol has its pins in the .subckt order and is written the same twice" {
    set spice [file join $::root build spice res_trim_small.spice]
    set first [file join $::xschem_scratch first.sym]
    set second [file join $::xschem_scratch second.sym]
    cell_symbols::write $spice $first
    cell_symbols::write $spice $second
    set text [file_text $first]
    list [symbol_pins $first] [expr {$text eq [file_text $second]}] \
        [regexp {format="@name @pinlist res_trim_small"} $text] [regexp {type=subcircuit} $text] \
        [expr {[string first "spice_sym_def=\"tcleval(\[read_data_nonewline [file normalize $spice]\])\"" $text] >= 0}]
} {{a -80.0 0.0 b -80.0 20.0 trim0 -80.0 40.0 trim1 -80.0 60.0 trim2 80.0 0.0 vdd 80.0 20.0 vss 80.0 40.0} 1 1 1 1}

test xschem-6 "a missing or unusable netlist leaves no symbol, and removes an old one" {
    set symbol [file join $::xschem_scratch gone.sym]
    set results {}
    scratch_file gone.sym "old symbol\n"
    lappend results [error_of {cell_symbols::write [file join $::xschem_scratch gone.spice] $symbol}]
    lappend results [file exists $symbol]
    set spaced [file join $::xschem_scratch "with space"]
    file mkdir $spaced
    set channel [open [file join $spaced spaced.spice] w]
    puts $channel ".subckt spaced a b\n.ends"
    close $channel
    lappend results [string match "cell_symbols: spaced: the path * holds a character*" \
        [error_of {cell_symbols::write [file join $spaced spaced.spice] [file join $spaced spaced.sym]}]]
    lappend results [file exists [file join $spaced spaced.sym]]
} [list "cell_symbols: gone: cannot read [file join $::xschem_scratch gone.spice]" 0 1 0]

test xschem-7 "the build has a symbol for every cell, with the pins of its subcircuit" {
    set wrong {}
    foreach path [lsort [glob -directory [file join $::root cells] *.tcl]] {
        set cell [file rootname [file tail $path]]
        set symbol [file join $::root build xschem cells $cell.sym]
        if {![file exists $symbol]} {
            lappend wrong "$cell has no symbol"
            continue
        }
        set ports [cell_symbols::ports $cell [file_text [file join $::root build spice $cell.spice]]]
        set names [lmap {name x y} [symbol_pins $symbol] {set name}]
        if {$names ne $ports} {lappend wrong "$cell pins {$names}, ports {$ports}"}
    }
    set wrong
} {}

# Block netlists

test xschem-8 "the demo netlists as a subcircuit with its symbol's ports, its instances and its cells" {
    set netlist [file join $::root build xschem-cases demo.spice]
    file delete -force $netlist
    lassign [make_target build/xschem-cases/demo.spice] status errors
    set text [file_text $netlist]
    set instances {}
    foreach line [lrange [subckt_lines $text demo] 1 end-1] {
        if {![regexp {^[xX]} $line]} continue
        set tokens [lsearch -all -inline -not [split $line] *=*]
        lappend instances [lindex $tokens 0] [lindex $tokens end]
    }
    set included {}
    foreach cell {pair_small res_trim_small} {
        set definition [subckt_lines $text $cell]
        set original [subckt_lines [file_text [file join $::root build spice $cell.spice]] $cell]
        lappend included $cell [llength [regexp -all -inline -line "^\\.subckt $cell " $text]] \
            [expr {$definition eq $original && [llength $definition] > 2}]
    }
    puts "  demo: [llength [split $text \n]] lines"
    list $status $errors [lindex [regexp -inline -line {^\.subckt demo .*$} $text] 0] $instances $included
} {0 {} {.subckt demo inp inn bias trim0 trim1 outp outn trim2 vdd vss} {x1 pair_small x2 res_trim_small XM1 sky130_fd_pr__nfet_01v8} {pair_small 1 1 res_trim_small 1 1}}

test xschem-9 "ngspice runs the demo netlist at its operating point on the combined library" {
    set netlist [file join $::root build xschem-cases demo.spice]
    set deck [deck_header "demo netlist of xschem"]
    append deck ".include $netlist\n"
    append deck "Xdut inp inn bias trim0 trim1 outp outn trim2 vdd vss demo\n"
    append deck "Vdd vdd 0 1.8\nVss vss 0 0\nVinp inp 0 1.2\nVinn inn 0 1.2\nVbias bias 0 0.9\n"
    append deck "Vtrim0 trim0 0 1.8\nVtrim1 trim1 0 0\nVtrim2 trim2 0 1.8\n"
    append deck "Voutp outp 0 1.5\nVoutn outn 0 1.5\n"
    append deck ".control\nset num_threads=1\nop\n"
    append deck "let ip = -i(voutp)\nlet in = -i(voutn)\nprint ip\nprint in\n.endc\n.end\n"
    set values [ngspice_values [run_ngspice xschem-9 $deck]]
    set ip [dict get $values ip]
    set in [dict get $values in]
    puts [format "  demo: %.4g A in outp, %.4g A in outn" $ip $in]
    list [expr {$ip > 1e-7 && $in > 1e-7}] [expr {abs($ip / $in - 1.0) < 1e-3}]
} {1 1}

test xschem-10 "a schematic with a missing symbol fails make with one line and leaves no netlist" {
    lassign [make_target build/xschem-cases/missing_symbol.spice] status errors
    set ours [lsearch -all -inline $errors xschem:*]
    list [expr {$status != 0}] $ours [file exists [file join $::root build xschem-cases missing_symbol.spice]]
} {1 {{xschem: tests/cases/xschem/missing_symbol.sch: Symbol not found: res_trim_missing.sym}} 0}

test xschem-11 "a garbled schematic and a symbol whose ports the schematic lacks fail make" {
    set results {}
    foreach case {garbled port_mismatch} {
        lassign [make_target build/xschem-cases/$case.spice] status errors
        set ours [lsearch -all -inline $errors xschem:*]
        puts "  $case: [join $ours]"
        lappend results [expr {$status != 0}] [llength $ours] \
            [file exists [file join $::root build xschem-cases $case.spice]]
    }
    set results
} {1 1 0 1 1 0}

test xschem-12 "the project's rc works with an empty home and refuses a kit it cannot find" {
    set home [file join $::xschem_scratch home]
    file mkdir [file join $home .xschem]
    set netlist [file join $::root build xschem-cases demo.spice]
    file delete -force $netlist
    lassign [make_target build/xschem-cases/demo.spice HOME=$home] status errors
    set results [list $status $errors [file exists $netlist]]

    # Run xschem alone, so that the kit's name reaches the rc unchanged
    set failed [catch {exec env HOME=$home PDK=nokit xschem -n -s -r -x -q \
        --rcfile [file join $::root xschem xschemrc] -o $::xschem_scratch -N nokit.spice \
        [file join $::xschem_cases demo.sch] </dev/null 2>@1} output]
    lappend results $failed [lindex [regexp -inline -line {^xschemrc: .*$} $output] 0] \
        [file exists [file join $::xschem_scratch nokit.spice]]
} [list 0 {} 1 1 "xschemrc: no xschem set-up for kit nokit under $::env(PDK_ROOT)" 0]
