# run in magic with the sky130A magicrc, with LEF_GDS, LEF_CELL, LEF_PINS and LEF_OUT set:
# the GDS, its top cell, the pin table (pin, direction, use and edge on each line) and the LEF to write

proc fail {message} {
    puts stderr "lef: $message"
    exit 1
}

proc read_pins {path} {
    set pins [dict create]
    set stream [open $path]
    set number 0
    while {[gets $stream line] >= 0} {
        incr number
        set line [string trim [regsub {#.*} $line ""]]
        if {$line eq ""} continue
        if {[llength $line] != 4} {
            fail "$path:$number: expected a pin, a direction, a use and an edge"
        }
        lassign $line name direction use
        if {$direction ni {input output inout}} {
            fail "$path:$number: direction $direction is not input, output or inout"
        }
        if {$use ni {signal analog clock power ground}} {
            fail "$path:$number: use $use is not signal, analog, clock, power or ground"
        }
        if {[dict exists $pins $name]} {
            fail "$path:$number: pin $name is listed twice"
        }
        dict set pins $name [list $direction $use]
    }
    close $stream
    if {[dict size $pins] == 0} {
        fail "$path: no pins"
    }
    return $pins
}

proc write_lef {} {
    foreach name {LEF_GDS LEF_CELL LEF_PINS LEF_OUT} {
        if {![info exists ::env($name)]} {
            fail "$name is not set"
        }
    }
    set gds $::env(LEF_GDS)
    set cell $::env(LEF_CELL)
    set out $::env(LEF_OUT)
    if {![file readable $gds]} {
        fail "cannot read $gds"
    }
    set pins [read_pins $::env(LEF_PINS)]

    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        fail "$gds has no cell $cell"
    }
    load $cell
    select top cell

    # every labelled port takes its direction and use from the table
    set found {}
    set index [port first]
    while {$index != -1} {
        set name [port $index name]
        if {![dict exists $pins $name]} {
            fail "$cell has a pin $name that the pin table lacks"
        }
        lassign [dict get $pins $name] direction use
        port $index class [expr {$direction eq "inout" ? "bidirectional" : $direction}]
        port $index use $use
        lappend found $name
        set index [port $index next]
    }
    foreach name [dict keys $pins] {
        if {$name ni $found} {
            fail "$cell has no labelled pin $name"
        }
    }

    # only the labelled pin shapes are pins, so that a router meets each net at the edge;
    # the rest of its metal is obstruction like everything else
    property LEFclass "BLOCK"
    file delete -force $out
    lef write $out -hide -pinonly
    if {![file exists $out]} {
        fail "magic wrote no $out"
    }
    puts "lef: wrote $out with [llength $found] pins"
}

if {[catch write_lef message]} {
    fail $message
}
quit -noprompt
