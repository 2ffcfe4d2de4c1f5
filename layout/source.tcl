# Reading a cell source

# read a cell source into a dict: kind, devices, ports, sites
proc ibt::draw::read_source {path} {
    set text [ibt::files::read $path "cell source $path is missing or unreadable"]

    # evaluate the source in a safe interpreter that knows only the cell words
    set worker [interp create -safe]
    foreach word {device ports inputs sites tap fill} {
        interp alias $worker $word {} ibt::draw::source_$word
    }
    variable collected [dict create kind logic devices {} ports {} inputs {} sites 0]
    set command ""
    set first 0
    set number 0
    set failed 0
    foreach line [split $text \n] {
        incr number
        if {$command eq ""} {
            set first $number
        }
        append command $line \n
        if {![info complete $command]} {
            continue
        }
        # run each whole command alone, so that an error names its line
        set failed [catch {interp eval $worker $command} message]
        set command ""
        if {$failed} {
            break
        }
    }
    interp delete $worker
    if {$failed} {
        error "cell source $path line $first: $message"
    }
    if {[string trim $command] ne ""} {
        error "cell source $path line $first: the command never ends (an open brace, bracket or quote)"
    }

    set result $collected
    if {[dict get $result kind] eq "logic"} {
        if {[llength [dict get $result devices]] == 0} {
            error "cell source $path: no device, tap or fill line"
        }
        check_ports $path $result
        foreach pin [dict get $result inputs] {
            if {$pin ni [dict get $result ports]} {
                error "cell source $path: input $pin is not a port"
            }
        }
        check_pair $path [dict get $result devices]
        check_partners $path [dict get $result devices]
    }
    return $result
}

proc ibt::draw::source_device {kind name args} {
    variable collected
    if {$kind ni {n p}} {
        error "device $name: kind must be n or p, not '$kind'"
    }
    if {[llength $args] % 2} {
        error "device $name: options must come in pairs"
    }
    set device [dict create kind $kind name $name fingers 1]
    foreach {option value} $args {
        switch -- $option {
            -w       { dict set device w $value }
            -fingers { dict set device fingers $value }
            -gate    { dict set device gate $value }
            -left    { dict set device left $value }
            -right   { dict set device right $value }
            -pair    { dict set device pair $value }
            default  { error "device $name: unknown option '$option'" }
        }
    }
    foreach key {w gate left right} {
        if {![dict exists $device $key]} {
            error "device $name: -$key is missing"
        }
    }
    check_width $name $kind [dict get $device w]
    set fingers [dict get $device fingers]
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "device $name: -fingers must be a whole number from 1, not '$fingers'"
    }
    foreach key {gate left right} {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $device $key]]} {
            error "device $name: -$key '[dict get $device $key]' is not a net name"
        }
    }
    if {[dict exists $device pair] && ![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $device pair]]} {
        error "device $name: -pair '[dict get $device pair]' is not a device name or none"
    }
    dict set device w [nm [dict get $device w]]
    dict lappend collected devices $device
    return
}

# refuse widths under the least width, in the avoided band and over the widest finger of the kind
proc ibt::draw::check_width {name kind w} {
    if {![string is double -strict $w]} {
        error "device $name: width '$w' is not a number"
    }
    set least [nm $ibt::template::least_width]
    lassign $ibt::template::avoided_widths low high
    if {[nm $w] < $least} {
        error "device $name: width $w um is under the least width $ibt::template::least_width um"
    }
    if {[nm $w] >= [nm $low] && [nm $w] < [nm $high]} {
        error "device $name: width $w um lies in the avoided band from $low um to $high um"
    }
    set widest [ibt::template::widest_$kind]
    set rule [dict get {n "diff/tap.9, n diffusion to nwell" p "diff/tap.8, nwell enclosure of p diffusion"} $kind]
    if {[nm $w] > [nm $widest]} {
        error "device $name: width $w um is over the widest $kind finger $widest um ($rule)"
    }
}

# refuse a cell whose widest n and widest p finger leave no room for a gate contact
proc ibt::draw::check_pair {path devices} {
    set widest [dict create n {} p {}]
    foreach device $devices {
        set kind [dict get $device kind]
        set other [dict get $widest $kind]
        if {$other eq "" || [dict get $device w] > [dict get $other w]} {
            dict set widest $kind $device
        }
    }
    set n [dict get $widest n]
    set p [dict get $widest p]
    if {$n eq "" || $p eq ""} {
        return
    }
    set limit [ibt::template::widest_pair]
    set sum [expr {[dict get $n w] + [dict get $p w]}]
    if {$sum > [nm $limit]} {
        error "cell source $path: n [dict get $n name] [um [dict get $n w]] um and p [dict get $p name]\
            [um [dict get $p w]] um make [um $sum] um, over the widest pair $limit um that leaves room\
            for the gate contact (licon.14, licon.1 and licon.9)"
    }
}

proc ibt::draw::source_ports {args} {
    variable collected
    if {[llength $args] == 0} {
        error "ports: no port named"
    }
    dict set collected ports $args
    return
}

# The ports that are inputs although they stand on diffusion, as the data
# input of a transmission gate; any other port on diffusion is an output
proc ibt::draw::source_inputs {args} {
    variable collected
    if {![llength $args]} {
        error "inputs: no port named"
    }
    dict set collected inputs $args
    return
}

# The least width of a logic cell in sites: the router tries no placement
# narrower than this, so that a cell that routes only with room to spare is
# not first tried in every tighter placement
proc ibt::draw::source_sites {args} {
    variable collected
    set count [lindex $args 0]
    if {[llength $args] != 1 || ![string is integer -strict $count] || $count < 1} {
        error "sites: one whole number from 1, not '[join $args]'"
    }
    if {[dict get $collected kind] ne "logic"} {
        error "sites: a [dict get $collected kind] cell takes no sites line"
    }
    if {[dict get $collected sites]} {
        error "sites: given twice"
    }
    dict set collected sites $count
    return
}

proc ibt::draw::source_tap {args} {
    variable collected
    if {[llength $args]} {
        error "tap takes no options"
    }
    if {[dict get $collected sites]} {
        error "tap: a tap cell is one site wide and takes no sites line"
    }
    dict set collected kind tap
    dict set collected sites 1
    dict set collected ports {VGND VPWR}
    return
}

proc ibt::draw::source_fill {args} {
    variable collected
    set sites 1
    foreach {option value} $args {
        if {$option ne "-sites"} {
            error "fill: unknown option '$option'"
        }
        set sites $value
    }
    if {![string is integer -strict $sites] || $sites < 1} {
        error "fill: -sites must be a whole number from 1, not '$sites'"
    }
    if {[dict get $collected sites]} {
        error "fill: a fill cell takes its width from -sites, not from a sites line"
    }
    dict set collected kind fill
    dict set collected sites $sites
    dict set collected ports {VGND VNB VPB VPWR}
    return
}

# every port is a net of the cell, and the four supplies are there
proc ibt::draw::check_ports {path cell} {
    set ports [dict get $cell ports]
    if {[llength $ports] == 0} {
        error "cell source $path: no ports line"
    }
    set nets {VNB VPB}
    foreach device [dict get $cell devices] {
        lappend nets [dict get $device gate] [dict get $device left] [dict get $device right]
    }
    foreach supply {VGND VNB VPB VPWR} {
        if {$supply ni $ports} {
            error "cell source $path: port $supply is missing"
        }
    }
    foreach port $ports {
        if {$port ni $nets} {
            error "cell source $path: port $port is on no device"
        }
    }
}

