source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root layout library.tcl]
source [file join $root layout ampdet.tcl]

set rcfile [file join $env(PDK_ROOT) $env(PDK) libs.tech magic $env(PDK).magicrc]
set planted {closed gap_ntap gap_ptap no_metal wrong_net missing_ntap block_rings block_and_own
    another_well reach_inside reach_past contacts_inside contacts_past own_wrong_block_right
    text_only pmos_on_guard_well second_ntap second_ntap_outer}

# PLANTED LAYOUTS
set drawn [file join [temporaryDirectory] planted]
file mkdir $drawn
exec env SARTRIM_ROOT=$root RINGS_OUT=$drawn RINGS_CASES=$planted \
    magic -dnull -noconsole -rcfile $rcfile [case rings/draw.tcl] </dev/null >[file join $drawn magic.log] 2>@1
set edits [regexp -all -inline -line {(?:^EDIT )\S+$} [exec [sartrim::rings::python] [case rings/edits.py] \
    [file join $drawn closed.gds] $drawn]]
set edits [lmap line $edits {lindex $line 1}]

proc pair {cell} {
    return [dict create cell $cell kit sky130A power VDD ground VSS diodes {{D1 IN OUTP} {D2 REF OUTN}}]
}

proc planted {name {expected {}}} {
    if {$expected eq ""} {
        set expected [pair $name]
    }
    return [sartrim::rings::check [file join $::drawn $name.gds] $expected]
}

# Status, then the line of a diode with its position cut out
proc verdict {result diode} {
    lassign $result status output
    set line [lsearch -inline -glob [split $output \n] "$diode *"]
    regsub {^(\S+ \S+ to \S+) at [^:]*:} $line {\1:} line
    return [list $status $line]
}

proc figure {output pattern} {
    if {![regexp -line $pattern $output -> value]} {
        error "no figure '$pattern' in: $output"
    }
    return $value
}

# Magic's node under each probe point, against the check's net
proc magic_nets {gds cell points} {
    set text [exec env RINGS_GDS=$gds RINGS_CELL=$cell RINGS_POINTS=$points \
        magic -dnull -noconsole -rcfile $::rcfile [case rings/nets.tcl] </dev/null 2>@1]
    set rows {}
    foreach line [split [string trim [sartrim::read_text $points]] \n] reading [regexp -all -inline -line {^MAGIC NODE .*$} $text] {
        lassign $line diode kind net
        lappend rows [list $diode $kind $net [lindex $reading 4]]
    }
    return $rows
}

# CLOSED RINGS

test rings-1 {closed rings round both diodes pass} -body {
    lassign [planted closed] status output
    list $status [llength [regexp -all -inline -line {: pass, .*n-tap ring closed on VDD.*p-tap ring closed on VSS$} $output]]
} -result {0 2}

test rings-2 {the block's rings round the pair leave the diodes' own rings as the first enclosure} -body {
    lindex [planted block_and_own] 0
} -result 0

test rings-3 {the substrate ring's reach is the strap's half space less the n-well overhang and half the ring} -body {
    set hand [expr {($ampdet::dnwell_space - 2 * 0.4 - $layout::tap_ring_width) / 2}]
    set read [figure [lindex [planted closed] 1] {D1 .*p-tap ring within ([0-9.]+) um}]
    list [format %.3f $hand] $read
} -result {2.600 2.600}

# PLANTED FAULTS ON D1

test rings-4 {a 0.2 um gap in the n-tap diffusion opens the ring though its metal is whole} -body {
    set result [planted gap_ntap]
    list [verdict $result D1] [lindex [verdict $result D2] 1 0]
} -result {{1 {D1 IN to OUTP: FAIL, the n-tap ring on the n-well is open}} D2}

test rings-5 {a 0.2 um gap in the substrate ring leaves no closed p-tap ring round D1} -body {
    verdict [planted gap_ptap] D1
} -result {1 {D1 IN to OUTP: FAIL, no closed p-tap ring around the n-well}}

test rings-6 {a tap ring without contacts or metal is neither contacted nor tied} -body {
    verdict [planted no_metal] D1
} -result {1 {D1 IN to OUTP: FAIL, the n-tap ring has no contacts under local interconnect; the n-tap ring is tied to no port, not VDD}}

test rings-7 {n-tap rings that rise to VSS are tied to the wrong net} -body {
    set result [planted wrong_net]
    list [verdict $result D1] [verdict $result D2]
} -result {{1 {D1 IN to OUTP: FAIL, the n-tap ring is tied to VSS, not VDD}} {1 {D2 REF to OUTN: FAIL, the n-tap ring is tied to VSS, not VDD}}}

test rings-8 {a missing n-tap ring} -body {
    verdict [planted missing_ntap] D1
} -result {1 {D1 IN to OUTP: FAIL, no n-tap ring on the n-well}}

test rings-9 {a block's supply and substrate rings don't stand in for the diodes' own} -body {
    lindex [verdict [planted block_rings] D1] 1
} -match glob -result {D1 IN to OUTP: FAIL, the closed n-tap ring is on another n-well than the one that bounds the deep n-well; the p-tap ring around the n-well also encloses other devices (at *); the p-tap ring's opening reaches * um from the n-well, past 3.00 um}

test rings-10 {an n-tap ring on an n-well of its own round the pair} -body {
    set result [planted another_well]
    list [verdict $result D1] [lindex [verdict $result D2] 0]
} -result {{1 {D1 IN to OUTP: FAIL, the closed n-tap ring is on another n-well than the one that bounds the deep n-well}} 1}

# LIMITS

test rings-11 {the substrate ring's opening 2.95 um from the n-well passes, 3.05 um fails} -body {
    lassign [planted reach_inside] inside insideText
    lassign [planted reach_past] past pastText
    list $inside [figure $insideText {D1 .*p-tap ring within ([0-9.]+) um}] \
        $past [figure $pastText {D1 .*reaches ([0-9.]+) um from the n-well}]
} -result {0 2.950 1 3.050}

test rings-12 {contacts within 1.943 um of every point pass, 2.043 um fails} -body {
    lassign [planted contacts_inside] inside insideText
    lassign [planted contacts_past] past pastText
    list $inside [figure $insideText {D1 .*n-tap contacts within ([0-9.]+) um}] \
        $past [figure $pastText {D1 .*stretch ([0-9.]+) um from its tied contacts}]
} -result {0 1.943 1 2.043}

# The stretch's middle lies half its length from its ends, and the next
# contact either side stands within one 0.34 um pitch of each end.
test rings-33 {the contact reach lies between half the uncontacted stretch and that plus a pitch} -body {
    set rows {}
    foreach {name length pattern} {contacts_inside 3.6 {within ([0-9.]+) um} contacts_past 4.0 {stretch ([0-9.]+) um}} {
        set reach [figure [lindex [planted $name] 1] "D1 .*n-tap (?:ring has a |contacts )$pattern"]
        lappend rows [expr {$reach > $length / 2 && $reach < $length / 2 + 0.34}]
    }
    set rows
} -result {1 1}

test rings-27 {the first enclosure is judged, not a good block ring round a bad own ring} -body {
    verdict [planted own_wrong_block_right] D1
} -result {1 {D1 IN to OUTP: FAIL, the p-tap ring is tied to VDD, not VSS}}

test rings-28 {a second n-tap ring on VSS inside the VDD ring fails} -body {
    verdict [planted second_ntap] D1
} -match glob -result {1 {D1 IN to OUTP: FAIL, an n-tap on the n-well is tied to VSS, not VDD (at *)}}

test rings-29 {and outside it} -body {
    verdict [planted second_ntap_outer] D1
} -match glob -result {1 {D1 IN to OUTP: FAIL, an n-tap on the n-well is tied to VSS, not VDD (at *)}}

test rings-30 {a floating ring with a VDD label that is no port} -body {
    verdict [planted text_only] D1
} -result {1 {D1 IN to OUTP: FAIL, the n-tap ring is tied to no port, not VDD}}

test rings-31 {a PMOS on an n-well merged into D1's guard n-well} -body {
    verdict [planted pmos_on_guard_well] D1
} -match glob -result {1 {D1 IN to OUTP: FAIL, the n-well that bounds the deep n-well holds another device (at *)}}

# EDITS OF THE CLOSED CASE

# Case, status and D1's line (the "?" line where D1 is not matched)
set expectations {
    local_label       1 {D1 IN to OUTP: FAIL, the n-tap ring is tied to no port, not VDD}
    local_label_met1  1 {D1 IN to OUTP: FAIL, the n-tap ring is tied to no port, not VDD}
    label_wrong_layer 1 {D1 IN to OUTP: FAIL, the n-tap ring is tied to no port, not VDD}
    riser_cut         1 {D1 IN to OUTP: FAIL, the n-tap ring is tied to no port, not VDD}
    short             1 {D1 IN to OUTP: FAIL, the n-tap ring is tied to VDD,VSS, not VDD; the p-tap ring is tied to VDD,VSS, not VSS}
    ring_subcell_pin  1 {D1 IN to OUTP: FAIL, the n-tap ring is tied to VSS, not VDD}
    li_pads           1 {D1 IN to OUTP: FAIL, the n-tap ring has a stretch * um from its tied contacts, past 2.00 um}
    li_cut_side       1 {D1 IN to OUTP: FAIL, the n-tap ring has a stretch * um from its tied contacts, past 2.00 um}
    dnwell_short      1 {D1 IN to OUTP: FAIL, the n-well does not cover the deep n-well's edge, so the p-well meets the substrate}
    ptap_in_nwell     1 {D1 IN to OUTP: FAIL, no closed p-tap ring around the n-well}
    merged_pmos_well  1 {D1 IN to OUTP: FAIL, the n-well that bounds the deep n-well holds another device (at *)}
    separate_nmos     1 {D1 IN to OUTP: FAIL, the p-tap ring around the n-well also encloses other devices (at *); the p-tap ring's opening reaches * um from the n-well, past 3.00 um}
    nmos_in_pwell     1 {D1 IN to OUTP: FAIL, the isolated p-well holds another device (at *)}
    poly_bridge       1 {D1 IN to OUTP: FAIL, *the n-tap ring on the n-well is open}
    diff_bridge       1 {D1 IN to OUTP: FAIL, *the n-tap ring on the n-well is open}
    nsdm_stretch      1 {D1 IN to OUTP: FAIL, the n-tap ring on the n-well is open}
    psdm_stretch      1 {D1 IN to OUTP: FAIL, *the n-tap ring on the n-well is open}
    no_marker         1 {D1 IN to OUTP: FAIL, no pw2nd diode with these terminals in the layout}
    shared_pwell      1 {? ? to OUTP: FAIL, not in the cell's diode list (anode unlabelled, cathode OUTP); the isolated p-well's taps are on IN, REF; *}
    wrap_array        1 {? IN to OUTP: FAIL, not in the cell's diode list (anode IN, cathode OUTP)}
    split_pwell       0 {D1 IN to OUTP: pass, *}
    two_fingers       0 {D1 IN to OUTP: pass, *}
    inner_open_ptap   0 {D1 IN to OUTP: pass, *}
    wrap_rotated      0 {D1 IN to OUTP: pass, *}
    wrap_45           0 {D1 IN to OUTP: pass, *}
    texts_on_top      0 {D1 IN to OUTP: pass, *}
    ring_subcell      0 {D1 IN to OUTP: pass, *}
    diode_subcell     0 {D1 IN to OUTP: pass, *}
    half_mirrored     0 {D1 IN to OUTP: pass, *}
    fine_dbu          0 {D1 IN to OUTP: pass, *}
    shared_dnwell     0 {D1 IN to OUTP: pass, *}
}

test rings-32 {edits.py drew every case that the list expects} -body {
    lsort $edits
} -result [lsort [lmap {name status line} $expectations {set name}]]

foreach {name status line} $expectations {
    test rings-edit-$name "edit $name" -body {
        lassign [planted $name] got output
        set first [expr {[string match "D1 *" $line] ? "D1" : "?"}]
        list $got [string match $line [lindex [verdict [list $got $output] $first] 1]]
    } -result [list $status 1]
}

# EXPECTED DIODES

test rings-13 {a diode in the layout that the cell's list lacks fails} -body {
    verdict [planted closed [dict replace [pair closed] diodes {{D1 IN OUTP}}]] ?
} -result {1 {? REF to OUTN: FAIL, not in the cell's diode list (anode REF, cathode OUTN)}}

test rings-14 {a cell with no diode where the list expects two fails} -body {
    lassign [sartrim::rings::check [file join $root build gds ibias.gds] [pair ibias]] status output
    list $status [regexp -all -line {^D[12] .*: FAIL, no pw2nd diode with these terminals in the layout$} $output]
} -result {1 2}

test rings-15 {a diode listed with other terminals is not matched} -body {
    lassign [planted closed [dict replace [pair closed] diodes {{D1 IN OUTP} {D2 IN OUTN}}]] status output
    list $status [regexp -line {^D2 IN to OUTN: FAIL, no pw2nd diode} $output]
} -result {1 1}

# BAD INPUT

test rings-16 {a missing GDS can't be read} -body {
    sartrim::rings::check [file join $drawn absent.gds] [pair closed]
} -match glob -result {2 {rings: */absent.gds: not a readable layout*}}

test rings-17 {a garbled GDS can't be read} -body {
    set path [file join [temporaryDirectory] garbled.gds]
    sartrim::write_text $path "HEADER 600\nBGNLIB\n"
    sartrim::rings::check $path [pair closed]
} -match glob -result {2 {rings: */garbled.gds: not a readable layout*}}

test rings-18 {a cut-off GDS can't be read} -body {
    set path [file join [temporaryDirectory] cut.gds]
    set handle [open [file join $drawn closed.gds] rb]
    set bytes [read $handle 2000]
    close $handle
    set handle [open $path wb]
    puts -nonewline $handle $bytes
    close $handle
    lindex [sartrim::rings::check $path [pair closed]] 0
} -result 2

test rings-19 {a GDS without the cell is refused} -body {
    sartrim::rings::check [file join $drawn closed.gds] [pair other]
} -match glob -result {2 {rings: */closed.gds: no cell other (cells: closed)}}

test rings-20 {a kit without a layer map is refused} -body {
    sartrim::rings::check [file join $drawn closed.gds] [dict replace [pair closed] kit nokit]
} -result {2 {rings: no layer map for kit nokit (known: sky130A)}}

test rings-21 {a garbled diode entry is refused} -body {
    sartrim::rings::check [file join $drawn closed.gds] [dict replace [pair closed] diodes {{D1 IN}}]
} -result {2 {rings: --diode D1:IN: give NAME:ANODE:CATHODE}}

test rings-22 {a topology without a pw2nd diode has no rings to check} -body {
    error_of {sartrim::rings::expected [sartrim::topology::read [file join $root topology ibias.tcl]]}
} -result {SARTRIM: ibias: the topology has no sky130_fd_pr__diode_pw2nd_05v5 diode, so the cell has no guard rings to check}

test rings-23 {a topology with two power ports is refused} -body {
    set path [edited [file join $root topology ampdet.tcl] {^(\s*OUTP\s+\{dir out)} {\1 use power}]
    error_of {sartrim::rings::expected [sartrim::topology::read $path]}
} -result {SARTRIM: ampdet: the guard rings need one power port, the topology has 2}

# AMPDET

test rings-24 {ampdet's expected diodes and supplies come from its topology} -body {
    sartrim::rings::expected [sartrim::topology::read [file join $root topology ampdet.tcl]]
} -result {cell ampdet kit sky130A diodes {{D1 IN OUTP} {D2 REF OUTN}} power VDD ground VSS}

test rings-25 {Magic's node under each probe point of ampdet's rings is the check's net} -body {
    set points [file join [temporaryDirectory] ampdet.points]
    set gds [file join $root build gds ampdet.gds]
    set expected [sartrim::rings::expected [sartrim::topology::read [file join $root topology ampdet.tcl]]]
    lassign [sartrim::rings::check $gds $expected $points] status
    list $status [magic_nets $gds ampdet $points]
} -result {0 {{D1 n-tap VDD VDD} {D1 p-tap VSS VSS} {D2 n-tap VDD VDD} {D2 p-tap VSS VSS}}}

test rings-26 {Magic reads VSS under the n-tap rings of the wrong_net case too} -body {
    set points [file join [temporaryDirectory] wrong_net.points]
    set gds [file join $drawn wrong_net.gds]
    sartrim::rings::check $gds [pair wrong_net] $points
    lmap row [magic_nets $gds wrong_net $points] {expr {[lindex $row 1] eq "n-tap" ? $row : [continue]}}
} -result {{D1 n-tap VSS VSS} {D2 n-tap VSS VSS}}

cleanupTests
