# BAMRES xschem set-up

# Load the kit's set-up, which brings its symbols and the combined model library
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
    set env(PDK_ROOT) /opt/pdk
}
if {![info exists env(PDK)] || $env(PDK) eq {}} {
    set env(PDK) sky130A
}
set bamres_kit_rc [file join $env(PDK_ROOT) $env(PDK) libs.tech xschem xschemrc]
if {![file isfile $bamres_kit_rc]} {
    puts stderr "xschemrc: no xschem set-up for kit $env(PDK) under $env(PDK_ROOT)"
    exit 1
}
source $bamres_kit_rc

# Open no port for the waveform viewer. The kit asks for port 2022, which
# batch runs do not need and runs that start together would share.
set bespice_listen_port {}

# Add the project's schematics and the generated cell symbols
set bamres_root [file dirname [file dirname [file normalize [info script]]]]
set bamres_build [file join $bamres_root build]
if {[info exists env(BAMRES_BUILD)] && $env(BAMRES_BUILD) ne {}} {
    set bamres_build [file join $bamres_root $env(BAMRES_BUILD)]
}
append XSCHEM_LIBRARY_PATH :[file join $bamres_root xschem]
append XSCHEM_LIBRARY_PATH :[file join $bamres_build xschem cells]
