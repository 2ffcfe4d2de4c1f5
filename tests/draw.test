# Drawing library

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc case {name} { file join $::root tests cases $name }
proc cell {name} { file join $::root layout cells $name.tcl }

# a one-device source with this n width, read back or refused
proc nwidth {w} {
    set path [case_file width.tcl "ports A VGND VNB VPB VPWR Y
device n MN0 -w $w -gate A -left VGND -right Y
device p MP0 -w 1.12 -gate A -left VPWR -right Y
"]
    set message [error_of {ibt::draw::read_source $path}]
    return [string map [list "cell source $path line 2: " ""] $message]
}

# the same devices with n and p exchanged
proc swap_kinds {devices} {
    lmap device $devices {
        dict set device kind [expr {[dict get $device kind] eq "n" ? "p" : "n"}]
        set device
    }
}

# every shape of a plan on one layer
proc layer_shapes {plan layer {net *}} {
    set result {}
    foreach shape [dict get $plan shapes] {
        if {[lindex $shape 0] eq $layer && [string match $net [lindex $shape 5]]} {
            lappend result [lrange $shape 1 4]
        }
    }
    return $result
}

test draw-1.1 {ibt_inv_1 takes three sites} {
    set cell [ibt::draw::read_source [cell ibt_inv_1]]
    ibt::draw::sites [dict get $cell devices] [dict get $cell ports]
} 3

test draw-1.2 {a four-finger inverter takes six sites} {
    # 0.145 + 0.325 + 0.075 to the first gate centre, three pitches of 0.47 um,
    # then 0.075 + 0.325 + 0.145: a span of 2.50 um, so six sites of 0.48 um
    set cell [ibt::draw::read_source [case four_finger.tcl]]
    set rows [ibt::draw::mark_contacts [dict create n [ibt::draw::row [dict get $cell devices] n] \
        p [ibt::draw::row [dict get $cell devices] p]] [dict get $cell ports]]
    set placed [ibt::draw::place_gates $rows]
    list [dict get $placed centres] [dict get $placed span] [dict get $placed sites]
} {{545 1015 1485 1955} 2500 6}

test draw-1.3 {the tap and fill cells take one site} {
    list [dict get [ibt::draw::plan [ibt::draw::read_source [cell ibt_tap_1]]] sites] \
        [dict get [ibt::draw::plan [ibt::draw::read_source [cell ibt_fill_1]]] sites]
} {1 1}

test draw-1.4 {an n row and a p row with different gate counts are refused} {
    set path [case_file uneven.tcl "ports A VGND VNB VPB VPWR Y
device n MN0 -w 0.74 -fingers 2 -gate A -left VGND -right Y
device p MP0 -w 1.12 -gate A -left VPWR -right Y
"]
    error_of {ibt::draw::plan [ibt::draw::read_source $path]}
} {the n row has 2 gates and the p row 1; the drawing library pairs them one to one, and a device in one row only takes -pair none}

test draw-1.5 {a gate sits where the row that needs more room puts it, n row or p row} {
    # a diffusion break needs 0.075 + 0.325 + 0.29 + 0.325 + 0.075 = 1.09 um between gate
    # centres and a shared contacted region 0.47 um; the wider demand wins in either row
    set broken [list [dict create kind n name M0 w 740 fingers 1 gate A left VGND right X] \
        [dict create kind n name M1 w 740 fingers 1 gate B left Y right VGND]]
    set shared [list [dict create kind p name M2 w 740 fingers 1 gate A left VPWR right X] \
        [dict create kind p name M3 w 740 fingers 1 gate B left X right Y]]
    set result {}
    foreach devices [list [concat $broken $shared] [concat [swap_kinds $shared] [swap_kinds $broken]]] {
        set rows [ibt::draw::mark_contacts [dict create n [ibt::draw::row $devices n] \
            p [ibt::draw::row $devices p]] {A B X Y}]
        lappend result [dict get [ibt::draw::place_gates $rows] centres]
    }
    set result
} {{545 1635} {545 1635}}

test draw-1.6 {a device in one row takes a column of its own, and makes the row counts differ} {
    set cell [ibt::draw::read_source [case split_cap.tcl]]
    set rows [ibt::draw::mark_contacts [dict create n [ibt::draw::row [dict get $cell devices] n] \
        p [ibt::draw::row [dict get $cell devices] p]] [dict get $cell ports]]
    list [ibt::draw::columns $rows] [dict get [ibt::draw::place_gates $rows] sites]
} {{{0 0} {1 {}}} 4}

test draw-2.1 {0.42 um is the least width} {
    nwidth 0.42
} {no error}

test draw-2.2 {0.415 um is under the least width} {
    nwidth 0.415
} {device MN0: width 0.415 um is under the least width 0.42 um}

test draw-2.3 {0.585 um lies below the avoided band} {
    nwidth 0.585
} {no error}

test draw-2.4 {0.59 um lies in the avoided band} {
    nwidth 0.59
} {device MN0: width 0.59 um lies in the avoided band from 0.59 um to 0.65 um}

test draw-2.5 {0.645 um lies in the avoided band} {
    nwidth 0.645
} {device MN0: width 0.645 um lies in the avoided band from 0.59 um to 0.65 um}

test draw-2.6 {0.65 um lies above the avoided band} {
    nwidth 0.65
} {no error}

test draw-2.7 {a width that is no number is refused} {
    nwidth 0,74
} {device MN0: width '0,74' is not a number}

test draw-3.1 {a missing cell source is refused} {
    error_of {ibt::draw::read_source [case no_such_cell.tcl]}
} "cell source [case no_such_cell.tcl] is missing or unreadable"

test draw-3.2 {a device kind other than n or p is refused with its line} {
    error_of {ibt::draw::read_source [case garbled_kind.tcl]}
} "cell source [case garbled_kind.tcl] line 3: device MN0: kind must be n or p, not 'q'"

test draw-3.3 {an unclosed brace is refused} {
    error_of {ibt::draw::read_source [case garbled_brace.tcl]}
} "cell source [case garbled_brace.tcl] line 3: the command never ends (an open brace, bracket or quote)"

test draw-3.4 {a word that is not a cell word is refused and never run} {
    list [string match "cell source [case garbled_word.tcl] line 5: invalid command name \"exec\"" \
        [error_of {ibt::draw::read_source [case garbled_word.tcl]}]] [file isdirectory [file join $::root build]]
} {1 1}

test draw-3.5 {a device with no gate is refused} -body {
    set path [case_file nogate.tcl "ports A VGND VNB VPB VPWR Y\ndevice n MN0 -w 0.74 -left VGND -right Y\n"]
    error_of {ibt::draw::read_source $path}
} -match glob -result {cell source */nogate.tcl line 2: device MN0: -gate is missing}

test draw-3.6 {zero fingers are refused} -body {
    set path [case_file nofinger.tcl "ports A VGND VNB VPB VPWR Y\ndevice n MN0 -w 0.74 -fingers 0 -gate A -left VGND -right Y\n"]
    error_of {ibt::draw::read_source $path}
} -match glob -result {cell source */nofinger.tcl line 2: device MN0: -fingers must be a whole number from 1, not '0'}

test draw-3.7 {a source with no ports line is refused} -body {
    set path [case_file noports.tcl "device n MN0 -w 0.74 -gate A -left VGND -right Y\n"]
    error_of {ibt::draw::read_source $path}
} -match glob -result {cell source */noports.tcl: no ports line}

test draw-3.8 {a port that is on no device is refused} -body {
    set path [case_file strayport.tcl "ports A B VGND VNB VPB VPWR Y
device n MN0 -w 0.74 -gate A -left VGND -right Y
device p MP0 -w 1.12 -gate A -left VPWR -right Y
"]
    error_of {ibt::draw::read_source $path}
} -match glob -result {cell source */strayport.tcl: port B is on no device}

test draw-3.9 {an empty source is refused} -body {
    set path [case_file empty.tcl "# nothing here\n"]
    error_of {ibt::draw::read_source $path}
} -match glob -result {cell source */empty.tcl: no device, tap or fill line}

# a source of two devices whose second line ends in these options
proc paired {options {n 0.42} {p 0.42}} {
    set path [case_file paired.tcl "ports VGND VNB VPB VPWR HI LO
device n MN0 -w $n -gate HI -left VGND -right LO
device p MP0 -w $p -gate LO -left VPWR -right HI $options
"]
    return [string map [list "cell source $path: " "" "cell source $path line 3: " ""] \
        [error_of {ibt::draw::read_source $path}]]
}

test draw-3.10 {a partner that is no device of the cell is refused} {
    paired {-pair MN9}
} {device MP0 pairs with MN9, which is no device of the cell}

test draw-3.11 {a partner in the same row is refused} -body {
    set path [case_file samerow.tcl "ports A VGND VNB VPB VPWR Y
device n MN0 -w 0.42 -gate A -left VGND -right Y
device n MN1 -w 0.42 -gate A -left Y -right VGND -pair MN0
device p MP0 -w 1.12 -fingers 2 -gate A -left VPWR -right Y
"]
    error_of {ibt::draw::read_source $path}
} -match glob -result {cell source */samerow.tcl: device MN1 pairs with MN0, which stands in the same row}

test draw-3.12 {partners that name different devices are refused, either way round} -body {
    set result {}
    foreach {first second} {{-pair MP1} {-pair MN0} {-pair MP0} {-pair MN1}} {
        set path [case_file crossed.tcl "ports A B VGND VNB VPB VPWR Y
device n MN0 -w 0.42 -gate A -left VGND -right Y $first
device n MN1 -w 0.42 -gate B -left Y -right VGND
device p MP0 -w 0.42 -gate B -left VPWR -right Y $second
device p MP1 -w 0.42 -gate A -left Y -right VPWR
"]
        lappend result [regsub {^cell source \S+: } [error_of {ibt::draw::read_source $path}] {}]
    }
    set result
} -result {{device MP0 pairs with MN0, but MN0 pairs with MP1} {device MN0 pairs with MP0, but MP0 pairs with MN1}}

test draw-3.13 {partners with different finger counts are refused} {
    paired {-fingers 2 -pair MN0}
} {device MP0 has 2 fingers and its partner MN0 1}

test draw-3.14 {a -pair value that is no name is refused} {
    paired {-pair 2x}
} {device MP0: -pair '2x' is not a device name or none}

test draw-3.15 {a device name used twice is refused} -body {
    set path [case_file twice.tcl "ports A VGND VNB VPB VPWR Y
device n MN0 -w 0.42 -gate A -left VGND -right Y
device p MN0 -w 0.42 -gate A -left VPWR -right Y
"]
    error_of {ibt::draw::read_source $path}
} -match glob -result {cell source */twice.tcl: device name MN0 is used twice}

test draw-3.16 {a finger that pairs with a device stands over a finger of it} {
    set path [case_file misplaced.tcl "ports A B VGND VNB VPB VPWR Y
device n MN0 -w 0.42 -gate A -left VGND -right Y
device n MN1 -w 0.42 -gate B -left Y -right VGND
device p MP1 -w 0.42 -gate B -left VPWR -right Y -pair MN1
device p MP0 -w 0.42 -gate A -left Y -right VPWR -pair MN0
"]
    error_of {ibt::draw::plan [ibt::draw::read_source $path]}
} {device MP1 pairs with MN1, but a finger of it stands over a finger of MN0}

test draw-3.17 {a split pair at the widest split pair is read, and 5 nm more is refused, either row the wider} {
    list [paired {-pair MN0} 0.78 0.785] [paired {-pair MN0} 0.785 0.785] \
        [paired {-pair MN0} 1.04 0.525] [paired {-pair MN0} 0.42 1.15]
} {{no error} {n MN0 0.785 um and p MP0 0.785 um make 1.570 um in a split column, over the widest split pair 1.565 um that leaves room for two gate contacts (licon.14, licon.1, licon.8a, poly.2 and licon.9)} {no error} {n MN0 0.420 um and p MP0 1.150 um make 1.570 um in a split column, over the widest split pair 1.565 um that leaves room for two gate contacts (licon.14, licon.1, licon.8a, poly.2 and licon.9)}}

test draw-3.18 {a shared pair named with -pair is not held to the split limit} {
    set path [case_file named.tcl "ports A VGND VNB VPB VPWR Y
device n MN0 -w 0.84 -gate A -left VGND -right Y
device p MP0 -w 1.12 -gate A -left VPWR -right Y -pair MN0
"]
    list [error_of {ibt::draw::read_source $path}] [dict get [ibt::draw::plan [ibt::draw::read_source $path]] sites]
} {{no error} 3}

test draw-4.1 {every drain and source of ibt_inv_1 holds two cuts and the gate pad one} {
    set plan [ibt::draw::plan [ibt::draw::read_source [cell ibt_inv_1]]]
    list [llength [layer_shapes $plan ndc]] [llength [layer_shapes $plan pdc]] [llength [layer_shapes $plan pc]]
} {4 4 1}

test draw-4.2 {the pins of ibt_inv_1 reach two met1 tracks on a pin track} {
    set plan [ibt::draw::plan [ibt::draw::read_source [cell ibt_inv_1]]]
    set result {}
    foreach label [dict get $plan labels] {
        lassign $label name layer x y
        if {$name ni {A Y}} continue
        set best 0
        foreach rect [layer_shapes $plan li $name] {
            set best [expr {max($best, [ibt::draw::tracks_reached $rect $x])}]
        }
        lappend result $name [expr {($x - 240) % 480}] $best
    }
    set result
} {A 0 2 Y 0 2}

test draw-4.3 {port labels follow the ports line} {
    set plan [ibt::draw::plan [ibt::draw::read_source [cell ibt_inv_1]]]
    lmap label [dict get $plan labels] {list [lindex $label 0] [lindex $label end]}
} {{A 1} {VGND 2} {VNB 3} {VPB 4} {VPWR 5} {Y 6}}

test draw-4.4 {the n tap holds two cuts and the p tap one} {
    set plan [ibt::draw::plan [ibt::draw::read_source [cell ibt_tap_1]]]
    list [llength [layer_shapes $plan nsc]] [llength [layer_shapes $plan psc]]
} {2 1}

test draw-4.5 {a tap 0.81 um long holds two cuts and 0.805 um one} {
    list [ibt::draw::tap_cuts 810] [ibt::draw::tap_cuts 805]
} {2 1}

test draw-4.6 {clear holds at the spacing and fails 5 nm under it, either way round} {
    set a {0 0 100 100}
    list [ibt::draw::clear $a {290 0 390 100} 190] [ibt::draw::clear $a {285 0 385 100} 190] \
        [ibt::draw::clear {285 0 385 100} $a 190] [ibt::draw::clear {0 290 100 390} $a 190]
} {1 0 0 1}

test draw-4.7 {the nearest pin track stays inside the cell} {
    list [ibt::draw::track 0 1440] [ibt::draw::track 500 1440] [ibt::draw::track 1440 1440]
} {240 720 1200}

test draw-4.8 {ibt_tie_1 takes three sites, with a pad for each half of its split column, poly.2 apart} {
    set plan [ibt::draw::plan [ibt::draw::read_source [cell ibt_tie_1]]]
    set hi [layer_shapes $plan poly HI]
    set lo [layer_shapes $plan poly LO]
    set apart 1
    foreach a $hi {
        foreach b $lo { set apart [expr {$apart && [ibt::draw::clear $a $b 230]}] }
    }
    list [dict get $plan sites] [llength [layer_shapes $plan pc HI]] [llength [layer_shapes $plan pc LO]] $apart
} {3 1 1 1}

test draw-5.1 {the driver refuses a missing cell source and says so} {
    lassign [run_in_root bash [file join $::root layout draw.sh] no_such_cell \
        [case no_such_cell.tcl] [file join $::root build tests driver]] code output
    list $code [string match "*no_such_cell*is missing or unreadable*" $output]
} {1 1}

test draw-5.2 {the driver refuses a garbled cell source and says so} {
    lassign [run_in_root bash [file join $::root layout draw.sh] garbled_kind \
        [case garbled_kind.tcl] [file join $::root build tests driver]] code output
    list $code [string match "*kind must be n or p, not 'q'*" $output]
} {1 1}

test draw-5.3 {the driver draws ibt_inv_1 into a build folder of its own} {
    set build [file join $::root build tests driver]
    lassign [run_in_root bash [file join $::root layout draw.sh] ibt_inv_1 [cell ibt_inv_1] $build] code output
    set lef [file join $build lef ibt_inv_1.lef]
    set channel [open $lef r]
    set text [read $channel]
    close $channel
    list $code [file exists [file join $build gds ibt_inv_1.gds]] [regexp {SIZE 1\.440 BY 3\.330} $text] \
        [regexp {SITE ibtunit} $text]
} {0 1 1 1}

cleanupTests
