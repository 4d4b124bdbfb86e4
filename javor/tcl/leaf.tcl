# Expects leaf_generator, leaf_parameters and leaf_cell to be set by the
# caller, and runs in the folder that receives the .mag, .gds and .ext.

proc leaf_real8 {bytes} {
    set first [lindex $bytes 0]
    set mantissa 0
    foreach byte [lrange $bytes 1 7] {
        set mantissa [expr {$mantissa * 256 + $byte}]
    }
    set value [expr {$mantissa / pow(2, 56) * pow(16, ($first & 0x7f) - 64)}]
    if {$first & 0x80} {
        set value [expr {-$value}]
    }
    return $value
}

# bounding box of every XY record in a flat GDS file, in nanometers
proc leaf_gds_extent {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set size [string length $data]
    set position 0
    set nanometers {}
    set extent {}
    while {$position + 4 <= $size} {
        binary scan $data @${position}Sucu length record
        if {$length < 4} {
            error "bad record length $length at byte $position of $path"
        }
        switch -- $record {
            3 {
                binary scan $data @[expr {$position + 12}]cu8 bytes
                set nanometers [expr {[leaf_real8 $bytes] * 1e9}]
            }
            9 - 10 - 11 {
                error "$path holds a path or cell reference, expected flat boundaries"
            }
            16 {
                set count [expr {($length - 4) / 4}]
                binary scan $data @[expr {$position + 4}]I$count coordinates
                foreach {x y} $coordinates {
                    if {$extent eq {}} {
                        set extent [list $x $y $x $y]
                    }
                    lassign $extent x0 y0 x1 y1
                    set extent [list [expr {min($x0, $x)}] [expr {min($y0, $y)}] \
                        [expr {max($x1, $x)}] [expr {max($y1, $y)}]]
                }
            }
            4 {
                break
            }
        }
        incr position $length
    }
    if {$nanometers eq {} || $extent eq {}} {
        error "no units or no shapes in $path"
    }
    set result {}
    foreach value $extent {
        lappend result [expr {round($value * $nanometers)}]
    }
    return $result
}

proc leaf_build {generator overrides cell} {
    units internal
    snap internal
    set unit [expr {round([cif scale out] * 1000.0)}]

    # draw into a scratch parent
    load leaf_scratch -silent
    box values 0 0 0 0
    set parameters [sky130::${generator}_defaults]
    foreach {key value} $overrides {
        dict set parameters $key $value
    }
    magic::gencell sky130::$generator leaf_instance {*}$parameters
    set children [cellname list children leaf_scratch]
    if {[llength $children] != 1} {
        error "generator $generator made [llength $children] cells, expected one"
    }
    set child [lindex $children 0]
    load $child

    # The generator's check procedure clamps bad values with only a
    # message on stderr, so compare what was drawn against the request.
    set drawn [property parameters]
    foreach key {w l nf nx m} {
        if {![dict exists $overrides $key]} continue
        set wanted [magic::spice2float [dict get $overrides $key]]
        set got [magic::spice2float [dict get $drawn $key]]
        if {abs($wanted - $got) > 1e-6} {
            error "generator changed $key from $wanted to $got"
        }
    }
    cellname rename $child $cell

    # shift the full GDS extent to the origin
    gds write $cell.gds
    lassign [leaf_gds_extent $cell.gds] x0 y0
    if {$x0 % $unit != 0 || $y0 % $unit != 0} {
        error "GDS corner ($x0, $y0) nm is off the $unit nm grid"
    }
    set dx [expr {-$x0 / $unit}]
    set dy [expr {-$y0 / $unit}]
    select top cell
    select area
    if {$dx > 0} {move e ${dx}i} elseif {$dx < 0} {move w [expr {-$dx}]i}
    if {$dy > 0} {move n ${dy}i} elseif {$dy < 0} {move s [expr {-$dy}]i}
    select clear

    # Extracting right after a GDS write drops the poly resistor device,
    # so the extraction runs first.
    save $cell
    extract do local
    extract all
    gds write $cell.gds
}

if {[catch {leaf_build $leaf_generator $leaf_parameters $leaf_cell} message]} {
    puts stdout "leaf error: $message"
    exit 1
}
puts stdout "leaf done"
quit -noprompt
