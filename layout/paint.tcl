# Painting a plan in Magic

# paint a plan into the current cell
proc ibt::draw::render {plan} {
    foreach shape [dict get $plan shapes] {
        lassign $shape layer x1 y1 x2 y2
        box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
        paint $layer
    }
    foreach label [dict get $plan labels] {
        lassign $label name layer x y direction use index
        box values [um $x]um [um $y]um [um $x]um [um $y]um
        label $name FreeSans 0.1 0 0 0 c $layer
        port make $index
        port class $direction
        port use $use
    }
    set width [dict get $plan width]
    box values 0um 0um [um $width]um [um [nm $ibt::template::site_height]]um
    property FIXED_BBOX [box values]
    dict for {layer rect} [dict get $plan hints] {
        lassign $rect x1 y1 x2 y2
        box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
        property MASKHINTS_$layer [box values]
    }
}
