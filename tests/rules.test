# Kit rules and the two-cut threshold

source [file join [file dirname [file normalize [info script]]] common.tcl]

test rules-1.1 {a spacing is drawn with the margin} {
    list [ibt::rules::drawn licon.2] [ibt::rules::drawn li.3] [ibt::rules::drawn licon.11]
} {0.19 0.19 0.075}

test rules-1.2 {a width is drawn at the kit value} {
    list [ibt::rules::drawn poly.1a] [ibt::rules::drawn licon.1]
} {0.15 0.17}

test rules-1.3 {an unknown rule is refused} {
    error_of {ibt::rules::drawn licon.99}
} {unknown kit rule licon.99}

test rules-1.4 {two stacked cuts need 0.65 um of diffusion and 0.67 um of poly} {
    list [ibt::rules::two_cut_length diff] [ibt::rules::two_cut_length poly]
} {0.65 0.67}

test rules-2.1 {a drain 0.645 um long gets one cut} {
    ibt::rules::cut_count 0.645 diff
} 1

test rules-2.2 {a drain 0.65 um long gets two cuts} {
    ibt::rules::cut_count 0.65 diff
} 2

test rules-2.3 {a poly pad 0.665 um long gets one cut} {
    ibt::rules::cut_count 0.665 poly
} 1

test rules-2.4 {a poly pad 0.67 um long gets two cuts} {
    ibt::rules::cut_count 0.67 poly
} 2

test rules-2.5 {a garbled length is refused} {
    error_of {ibt::rules::cut_count 0.6x5 diff}
} {cut_count: length must be a positive number, not '0.6x5'}

test rules-2.6 {a length of zero is refused} {
    error_of {ibt::rules::cut_count 0 diff}
} {cut_count: length must be a positive number, not '0'}

test rules-2.7 {a layer other than diffusion or poly is refused} {
    error_of {ibt::rules::cut_count 0.7 metal1}
} {two_cut_length: layer must be diff, poly or tap, not 'metal1'}

cleanupTests
