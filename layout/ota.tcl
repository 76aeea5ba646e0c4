# OTA block

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path $root
if {[catch {package require bamres} message]} {
    puts stderr "bamres: cannot load the library: $message"
    exit 1
}

# Plan of the block, in nm from the lower left corner of the parts. The
# part names and nets follow the instance lines of xschem/ota.sch.
proc ota_plan {cell} {
    set block [bamres::block::create $cell {vdd vss inp inn outp outn vbn vbp} \
            [file join $::root cells]]

    # Stack the nfet cells up the left column. The folded sense array starts
    # the right column, with the tail resistors and the compensation beside
    # it, under the n-well cells
    bamres::block::add block x1 pair_ota_in {an inp sp ap inn sp vss} 0 0
    bamres::block::add block x3 ota_ntail {ct1 vbn vss ct2 vcp vbl vss} 0 31280
    bamres::block::add block x4 ota_ncas {outn vcn an outp ap dr ar y vss} 18860 31280
    bamres::block::add block x2 ota_nrep {ar cmi sr t dr m1 m2 vss vss} 0 59500
    bamres::block::add block x5 ota_cms {mm outp ct1 ctl cmi outn ct2 vss} 0 78540
    bamres::block::add block x11 ota_rx {inp cmi inn cmi y t vss} 40480 0
    bamres::block::add block x10 ota_rtail {sp t sr t vss} 74980 0
    bamres::block::add block x13 ota_ncap {vss dr vss} 74980 20740
    bamres::block::add block x6 ota_pb {dr vbp pm vdd vcn vdd} 40480 37740
    bamres::block::add block x12 ota_pcas {outn vcp bn outp bp vdd} 40480 48280
    bamres::block::add block x9 ota_pdi {mm vdd vcp va vdd} 40480 58480
    bamres::block::add block x8 ota_cmp {bn ctl vdd bp vdd} 65320 58480
    bamres::block::add block x7 ota_load {bn vbl vdd bp vdd} 40480 72420
    bamres::block::ring block ptap vss {26000}

    # Route each net on metal4 trunks, one for each row that it serves. The
    # stubs of inp and inn on the array stand 0.56 um apart, too close for
    # two metal3 drops, so both land straight on trunks 0.7 um apart.
    bamres::block::trunk block inp 1430 {{x1 inp 17550 14310} {x11 ra_a 42330 1430}}
    bamres::block::trunk block inn 2130 {{x1 inn 12140 14310} {x11 rb_a 42890 2130}}
    bamres::block::trunk block outp 42310 {{x4 outp 29830 33920} {x12 outp 57640 50705}} {23010}
    bamres::block::trunk block outp 89280 {{x5 outp 22910 89310}} {23010}
    bamres::block::trunk block outn 47960 {{x4 outn 26440 45470} {x12 outn 52230 50705}} {18950}
    bamres::block::trunk block outn 88860 {{x5 outn 17500 88890}} {18950}
    bamres::block::trunk block sp 11060 {{x1 sp 36455 11030} {x1 sn 35335 11030} {x10 rt_a 78640 1730}}
    bamres::block::trunk block bp 55495 {{x12 bp 53370 50955} {x8 bp 80295 63395}} {58710}
    bamres::block::trunk block bp 89200 {{x7 bp 58770 86345}} {58710}
    bamres::block::trunk block bn 59250 {{x12 bn 47960 50955} {x8 bn 79175 60790}} {78870}
    bamres::block::trunk block bn 88360 {{x7 bn 78855 88180}} {78870}
    bamres::block::trunk block y 1880 {{x11 rs_a 44010 1990}} {43870}
    bamres::block::trunk block y 33500 {{x4 y 24150 33610}} {43870}
    bamres::block::trunk block sr 1480 {{x10 rr_a 76960 1450}} {44990}
    bamres::block::trunk block sr 68600 {{x2 sr 7340 68710}} {44990}
    bamres::block::trunk block t 2520 {{x11 rs_b 71450 2550} {x10 rt_b 81440 1730} {x10 rr_b 83120 1730}} {45830}
    bamres::block::trunk block t 70280 {{x2 t 17040 70390}} {45830}
    bamres::block::trunk block dr 43375 {{x13 dr 80690 33900} {x6 dr 46715 41385} {x4 dr 29830 45640}} {19790}
    bamres::block::trunk block dr 76780 {{x2 dr 17600 76810}} {19790}
    bamres::block::trunk block vcp 57195 {{x3 vcp 10920 46440} {x12 vcp 53630 56470} {x9 vcp 60690 64750}}
    bamres::block::trunk block ct2 33880 {{x3 ct2 10940 33990}} {12370}
    bamres::block::trunk block ct2 85460 {{x5 ct2 12650 85570}} {12370}
    bamres::block::trunk block vcn 41460 {{x4 vcn 35375 41450} {x6 vcn 57535 41215}}
    bamres::block::trunk block vbl 33880 {{x3 vbl 7530 33990}} {8450}
    bamres::block::trunk block vbl 90205 {{x7 vbl 59330 90235}} {8450}
    bamres::block::trunk block an 15640 {{x1 outn 11580 15750}} {13210}
    bamres::block::trunk block an 45220 {{x4 an 24150 45330}} {13210}
    bamres::block::trunk block ap 25410 {{x1 outp 16990 17740} {x4 ap 27540 33920}}
    bamres::block::trunk block ar 45640 {{x4 ar 27560 45750}} {25110}
    bamres::block::trunk block ar 69370 {{x2 ar 13290 69020}} {25110}
    bamres::block::trunk block ct1 46020 {{x3 ct1 7530 46130}} {6210}
    bamres::block::trunk block ct1 84200 {{x5 ct1 7240 84310}} {6210}
    bamres::block::trunk block cmi 760 {{x11 ra_b 73130 1430} {x11 rb_b 72570 1430}} {48770}
    bamres::block::trunk block cmi 82400 {{x2 cmi 13290 76360} {x5 cmi 28320 83290}} {48770}
    bamres::block::trunk block mm 78165 {{x5 mm 36965 82030} {x9 mm 51280 70480}}
    bamres::block::trunk block ctl 76880 {{x5 ctl 35845 81190} {x8 ctl 72210 69170}}
    bamres::block::trunk block vss -145 {{ring vss 25985 -145}}
    bamres::block::trunk block vss 3460 {{x11 vss 41770 3525} {x10 vss 76400 3405} {x1 body 1880 3470}} {76490 25985}
    bamres::block::trunk block vss 22135 {{x13 body 81170 21705} {x13 vss 76840 22540}} {76490 34910}
    bamres::block::trunk block vss 32195 {{x3 body 15890 32175} {x4 body 34800 32215}} {34910 5230}
    bamres::block::trunk block vss 45600 {{x3 vss 5240 45710}} {5230 5230}
    bamres::block::trunk block vss 61455 {{x2 body 1930 61510} {x2 vss 18140 62520}} {5230 20630}
    bamres::block::trunk block vss 79515 {{x5 body 34725 79615}} {20630}
    bamres::block::trunk block vdd 39690 {{x6 body 55870 38840} {x6 vdd 47815 40545}} {55910}
    bamres::block::trunk block vdd 49420 {{x12 body 64625 49520}} {55910 64590}
    bamres::block::trunk block vdd 60260 {{x8 body 73810 59535} {x9 body 52880 59585}} {64590 53810}
    bamres::block::trunk block vdd 69425 {{x8 vdd 67360 67795} {x9 vdd 42430 69105} {x7 body 60930 73485}} {53810 42470}
    bamres::block::trunk block vdd 87940 {{x7 vdd 42480 87910}} {42470}
    bamres::block::trunk block vbn 57740 {{x3 vbn 9330 46020}}
    bamres::block::trunk block vbp 46310 {{x6 vbp 47275 46340}}

    # Cover the two cmi pads on the array and their drops in one plate, as
    # the drops 0.16 um apart would leave a notch and a hole in metal3
    bamres::block::wire block cmi metal3 960 {72850 760 72850 1430}

    # Rise from the ring pad, which takes its stack straight to metal4
    bamres::block::wire block vss metal3 400 {25985 -145 25985 3460}
    bamres::block::via block vss 25985 3460 metal3 metal4

    # Join the trunks of a net that serves several rows with metal3 risers
    bamres::block::wire block outp metal3 400 {23010 42310 23010 89280}
    bamres::block::via block outp 23010 42310 metal3 metal4
    bamres::block::via block outp 23010 89280 metal3 metal4
    bamres::block::wire block outn metal3 400 {18950 47960 18950 88860}
    bamres::block::via block outn 18950 47960 metal3 metal4
    bamres::block::via block outn 18950 88860 metal3 metal4
    bamres::block::wire block bp metal3 400 {58710 55495 58710 89200}
    bamres::block::via block bp 58710 55495 metal3 metal4
    bamres::block::via block bp 58710 89200 metal3 metal4
    bamres::block::wire block bn metal3 400 {78870 59250 78870 88360}
    bamres::block::via block bn 78870 59250 metal3 metal4
    bamres::block::via block bn 78870 88360 metal3 metal4
    bamres::block::wire block y metal3 400 {43870 1880 43870 33500}
    bamres::block::via block y 43870 1880 metal3 metal4
    bamres::block::via block y 43870 33500 metal3 metal4
    bamres::block::wire block sr metal3 400 {44990 1480 44990 68600}
    bamres::block::via block sr 44990 1480 metal3 metal4
    bamres::block::via block sr 44990 68600 metal3 metal4
    bamres::block::wire block t metal3 400 {45830 2520 45830 70280}
    bamres::block::via block t 45830 2520 metal3 metal4
    bamres::block::via block t 45830 70280 metal3 metal4
    bamres::block::wire block dr metal3 400 {19790 43375 19790 76780}
    bamres::block::via block dr 19790 43375 metal3 metal4
    bamres::block::via block dr 19790 76780 metal3 metal4
    bamres::block::wire block ct2 metal3 400 {12370 33880 12370 85460}
    bamres::block::via block ct2 12370 33880 metal3 metal4
    bamres::block::via block ct2 12370 85460 metal3 metal4
    bamres::block::wire block vbl metal3 400 {8450 33880 8450 90205}
    bamres::block::via block vbl 8450 33880 metal3 metal4
    bamres::block::via block vbl 8450 90205 metal3 metal4
    bamres::block::wire block an metal3 400 {13210 15640 13210 45220}
    bamres::block::via block an 13210 15640 metal3 metal4
    bamres::block::via block an 13210 45220 metal3 metal4
    bamres::block::wire block ar metal3 400 {25110 45640 25110 69370}
    bamres::block::via block ar 25110 45640 metal3 metal4
    bamres::block::via block ar 25110 69370 metal3 metal4
    bamres::block::wire block ct1 metal3 400 {6210 46020 6210 84200}
    bamres::block::via block ct1 6210 46020 metal3 metal4
    bamres::block::via block ct1 6210 84200 metal3 metal4
    bamres::block::wire block cmi metal3 400 {48770 760 48770 82400}
    bamres::block::via block cmi 48770 760 metal3 metal4
    bamres::block::via block cmi 48770 82400 metal3 metal4

    # Meet the vss drop of ncap on metal3 at the top, as a via3 there would
    # stand 0.03 um from the drop's own
    bamres::block::wire block vss metal3 400 {76490 3460 76490 22135}
    bamres::block::via block vss 76490 3460 metal3 metal4
    bamres::block::wire block vss metal3 400 {34910 22135 34910 32195}
    bamres::block::via block vss 34910 22135 metal3 metal4
    bamres::block::via block vss 34910 32195 metal3 metal4
    bamres::block::wire block vss metal3 400 {5230 32195 5230 45600}
    bamres::block::via block vss 5230 32195 metal3 metal4
    bamres::block::via block vss 5230 45600 metal3 metal4
    bamres::block::wire block vss metal3 400 {5230 45600 5230 61455}
    bamres::block::via block vss 5230 45600 metal3 metal4
    bamres::block::via block vss 5230 61455 metal3 metal4
    bamres::block::wire block vss metal3 400 {20630 61455 20630 79515}
    bamres::block::via block vss 20630 61455 metal3 metal4
    bamres::block::via block vss 20630 79515 metal3 metal4
    bamres::block::wire block vdd metal3 400 {55910 39690 55910 49420}
    bamres::block::via block vdd 55910 39690 metal3 metal4
    bamres::block::via block vdd 55910 49420 metal3 metal4
    bamres::block::wire block vdd metal3 400 {64590 49420 64590 60260}
    bamres::block::via block vdd 64590 49420 metal3 metal4
    bamres::block::via block vdd 64590 60260 metal3 metal4
    bamres::block::wire block vdd metal3 400 {53810 60260 53810 69425}
    bamres::block::via block vdd 53810 60260 metal3 metal4
    bamres::block::via block vdd 53810 69425 metal3 metal4
    bamres::block::wire block vdd metal3 400 {42470 69425 42470 87940}
    bamres::block::via block vdd 42470 69425 metal3 metal4
    bamres::block::via block vdd 42470 87940 metal3 metal4

    # Label the ports on their trunks
    bamres::block::label block vdd metal4 47815 39690
    bamres::block::label block vss metal4 25985 -145
    bamres::block::label block inp metal4 17550 1430
    bamres::block::label block inn metal4 12140 2130
    bamres::block::label block outp metal4 23010 42310
    bamres::block::label block outn metal4 18950 47960
    bamres::block::label block vbn metal4 9330 57740
    bamres::block::label block vbp metal4 47275 46310
    return [bamres::block::finish block]
}

# Build only inside Magic, so that tclsh can source this file for the plan
if {[info commands tech] eq ""} return
exit [bamres::block::main ota [list ota_plan ota] layout/ota.tcl]
