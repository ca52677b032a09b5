# moucam core layout

set out build/layout
set pitch_tracks 16

# rules (um)
array set rule {first 0.55 track 0.42 slot 0.48 well 0.31}
array set space {
    m1,m1 0.18 poly,poly 0.18 ndiff,ndiff 0.21 pdiff,pdiff 0.21 ndiff,pdiff 0.62
    poly,ndiff 0.07 poly,pdiff 0.07
}

# ---------------------------------------------------------------- netlists

# read every subcircuit of a SPICE file as {ports lines}
proc read_spice {path} {
    set file [open $path]
    set text [string tolower [regsub -all {\n\+} [read $file] " "]]
    close $file
    set found {}
    set name ""
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} [regsub {\$.*} $line ""]]
        if {$words eq "" || [string index [lindex $words 0] 0] eq "*"} continue
        switch -- [lindex $words 0] {
            .subckt {set name [lindex $words 1]; dict set found $name [dict create ports [lrange $words 2 end] lines {}]}
            .ends {set name ""}
            default {if {$name ne ""} {dict with found $name {lappend lines $words}}}
        }
    }
    return $found
}

proc microns {value} {
    if {![regexp {^([0-9.]+(?:e-?[0-9]+)?)(u|n)?$} $value -> number unit]} {error "cannot read the size $value"}
    return [expr {$unit eq "n" ? $number / 1000.0 : $number}]
}

# list the transistors below a subcircuit as name -> {model d g s w l}, leaving out instances of skip
proc transistors {library cell {prefix ""} {map {}} {skip {}}} {
    set devices {}
    foreach words [dict get $library $cell lines] {
        set nets {}
        set params {}
        set model ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set params $key $value
            } elseif {$model eq "" && ([dict exists $library $word] || [string match sg13_* $word])} {
                set model $word
            } elseif {$model eq ""} {
                lappend nets $word
            }
        }
        if {$model in $skip} continue
        set nets [lmap net $nets {expr {[dict exists $map $net] ? [dict get $map $net] : $net in {vdd vss} ? $net : "$prefix$net"}}]
        set name $prefix[lindex $words 0]
        if {[string match sg13_* $model]} {
            if {$model ni {sg13_lv_nmos sg13_lv_pmos}} {error "$name: $model is no sg13_lv transistor"}
            lassign $nets d g s
            dict set devices $name [dict create model $model d $d g $g s $s \
                w [microns [dict get $params w]] l [microns [dict get $params l]]]
        } else {
            set inner {}
            foreach port [dict get $library $model ports] net $nets {dict set inner $port $net}
            set devices [dict merge $devices [transistors $library $model $name/ $inner]]
        }
    }
    return $devices
}

# split each transistor wider than wmax into equal fingers that share a diffusion
proc fold {devices wmax} {
    set folded {}
    set fingers {}
    dict for {name dev} $devices {
        set w [dict get $dev w]
        set count 1
        while {$w / $count > $wmax + 1e-9 || abs(round($w / $count * 100) - $w / $count * 100) > 1e-6} {
            incr count
            if {$count > 8} {error "$name: $w um cannot be folded into fingers on the grid"}
        }
        if {$count == 1} {
            dict set folded $name $dev
            continue
        }
        for {set i 1} {$i <= $count} {incr i} {
            dict set folded $name#$i [dict replace $dev w [expr {$w / $count}]]
            dict lappend fingers $name $name#$i
        }
    }
    return [list $folded $fingers]
}

# the transistor that a table name means: the same name, or the one name that ends in /name
proc resolve {known name} {
    if {$name in $known} {return $name}
    set found [lsearch -all -inline -glob $known */$name]
    if {[llength $found] > 1} {error "the layout name $name is ambiguous: $found"}
    return [lindex $found 0]
}

# ---------------------------------------------------------------- shapes

proc snap {value} {return [format %.3f [expr {round($value / 0.005) * 0.005}]]}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc square {layer x y half} {rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]}

# generate a transistor once and find its contact offset
proc device {model w l} {
    global made
    set key "$model $w $l"
    if {![info exists made($key)]} {
        set cell [magic::gencell_makecell sg13g2::$model w $w l $l nf 1 m 1 guard 0 \
            viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 doports 0]
        set edit [cellname list self]
        load $cell
        select top cell
        lassign [box values] x1 y1 x2 y2
        box $x1 $y1 0 $y2
        select clear
        select area [expr {$model eq "sg13_lv_nmos" ? "ndiffc" : "pdiffc"}]
        lassign [select bbox] cx1 cy1 cx2 cy2
        select clear
        load $edit
        set made($key) [dict create cell $cell contact [expr {-($cx1 + $cx2) / 2.0}] \
            diff [expr {max($w / 2.0, 0.15)}] poly [expr {$w / 2.0 + 0.18}]]
    }
    return $made($key)
}

# via from Metal1 to a Metal2 track, or a Metal1 bridge to a via of the same net that lies too close for another
proc via1 {net x y} {
    global vias
    set key "$net $y"
    rect metal1 [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
    foreach other [expr {[dict exists $vias $key] ? [dict get $vias $key] : {}}] {
        if {abs($other - $x) < 0.41} {
            rect metal1 [expr {min($x, $other) - 0.105}] [expr {$y - 0.22}] [expr {max($x, $other) + 0.105}] [expr {$y + 0.22}]
            return
        }
    }
    square via1 $x $y 0.1
    dict lappend vias $key $x
}

# poly contact under a Metal1 pad of legal area
proc gate_pad {x y} {
    square poly $x $y 0.15
    square pc $x $y 0.08
    rect metal1 [expr {$x - 0.105}] [expr {$y - 0.22}] [expr {$x + 0.105}] [expr {$y + 0.22}]
}

# ---------------------------------------------------------------- wiring rules

proc track_y {index} {return [expr {$::rule(first) + $::rule(track) * $index}]}

# the rail that a terminal of this kind reaches directly, if any
proc rail_of {net model} {
    if {$net eq "vss" && $model in {sg13_lv_nmos tie}} {return 0.0}
    if {$net eq "vdd" && $model in {sg13_lv_pmos tie}} {return $::height}
    return ""
}

# the ys that a terminal reaches: its rail, else the nearest track of its net, or one each side for a link
proc targets {region net model y link} {
    set rail [rail_of $net $model]
    if {$rail ne ""} {return [list $rail]}
    if {![dict exists $region tracks $net]} {return {}}
    set ys [lmap index [dict get $region tracks $net] {track_y $index}]
    set below [lsort -real -decreasing [lmap t $ys {if {$t < $y} {set t} else continue}]]
    set above [lsort -real [lmap t $ys {if {$t > $y} {set t} else continue}]]
    if {$link} {return [concat [lrange $below 0 0] [lrange $above 0 0]]}
    set nearest [lindex [concat $below $above] 0]
    foreach t [concat $below $above] {if {abs($t - $y) < abs($nearest - $y)} {set nearest $t}}
    return [list $nearest]
}

proc sides {ys y} {lsort -unique [lmap t $ys {expr {$t > $y ? "up" : "down"}}]}

# ---------------------------------------------------------------- regions

# spacing of two layers across neighbouring groups
proc gap {a b} {
    global space
    foreach key [list $a,$b $b,$a] {if {[info exists space($key)]} {return $space($key)}}
    return ""
}

proc widen {extents layer x1 x2} {
    if {[dict exists $extents $layer]} {
        lassign [dict get $extents $layer] a b
        set x1 [expr {min($a, $x1)}]
        set x2 [expr {max($b, $x2)}]
    }
    dict set extents $layer [list $x1 $x2]
    return $extents
}

# build one group of a row (a transistor, a chain sharing diffusion, a tie or a gap) around x = 0
proc group {region devices item y depth} {
    set elements {}
    set names [lmap name $item {if {$name eq "dummy"} continue; set name}]
    set right ""
    foreach name $names {
        set mirror [string match -* $name]
        set name [string trimleft $name -]
        if {[string match tie:* $name]} {
            lappend elements [dict create kind tie net [string range $name 4 end] x 0.0]
        } elseif {$name eq "gap"} {
            lappend elements [dict create kind gap x 0.0]
        } elseif {![dict exists $devices $name]} {
            error "the layout places $name, which the netlist lacks"
        } else {
            set dev [dict get $devices $name]
            dict with dev {}
            set shape [device $model $w $l]
            set offset [dict get $shape contact]
            if {$right eq ""} {
                set next [string trimleft [lindex $names [expr {[lsearch $names *$name] + 1}]] -]
                set flip [expr {$next ne "" ? $d in [list [dict get $devices $next d] [dict get $devices $next s]] : $mirror}]
                set x 0.0
            } else {
                if {$d eq $right} {set flip 0} elseif {$s eq $right} {set flip 1} else {error "$name shares no diffusion with its left neighbour"}
                set last [lindex $elements end]
                set x [expr {[dict get $last x] + [dict get $last offset] + $offset}]
            }
            set right [expr {$flip ? $d : $s}]
            lappend elements [dict merge $dev $shape [dict create kind device name $name x $x offset $offset flip $flip depth $depth]]
        }
    }
    set chain [lsearch -all [lmap e $elements {dict get $e kind}] device]
    set dummy_left [expr {[lindex $item 0] eq "dummy"}]
    set dummy_right [expr {[lindex $item end] eq "dummy"}]
    foreach {flag at side} [list $dummy_left 0 -1 $dummy_right end 1] {
        if {!$flag} continue
        set next [lindex $elements [lindex $chain $at]]
        set x [expr {[dict get $next x] + $side * ([dict get $next offset] + 0.285)}]
        lappend elements [dict create kind dummy x $x model [dict get $next model] poly [dict get $next poly]]
    }

    # terminals, their targets and the gate contact of each transistor
    set extents {}
    set depth 0.0
    set links [dict get $region links]
    for {set i 0} {$i < [llength $elements]} {incr i} {
        set element [lindex $elements $i]
        set kind [dict get $element kind]
        set x [dict get $element x]
        if {$kind eq "device"} {
            dict with element {}
            set xl [expr {$x - $offset}]
            set xr [expr {$x + $offset}]
            dict set element pins d [expr {$flip ? $xr : $xl}]
            dict set element pins s [expr {$flip ? $xl : $xr}]
            set used {}
            foreach pin {d s g} {
                if {[dict exists $region pins $name.$pin]} {
                    set ys [lmap index [dict get $region pins $name.$pin] {track_y $index}]
                } else {
                    set ys [targets $region [set $pin] $model $y [expr {"$name.$pin" in $links}]]
                }
                dict set element targets $pin $ys
                if {$pin ne "g"} {lappend used {*}[sides $ys $y]}
            }
            set slot ""
            set clash [llength [lmap one [sides [dict get $element targets g] $y] {if {$one in $used} {set one} else continue}]]
            if {$clash && $name ni [dict get $region center]} {
                if {$i == [lindex $chain end] && !$dummy_right} {
                    set slot [expr {$xr + $::rule(slot)}]
                } elseif {$i == [lindex $chain 0] && !$dummy_left} {
                    set slot [expr {$xl - $::rule(slot)}]
                } else {
                    error "the gate of $name meets its own diffusion wiring and has no free side"
                }
                set extents [widen $extents m1 [expr {$slot - 0.105}] [expr {$slot + 0.105}]]
                set extents [widen $extents poly [expr {$slot - 0.15}] [expr {$slot + 0.15}]]
            }
            dict set element slot $slot
            set extents [widen $extents [expr {$model eq "sg13_lv_nmos" ? "ndiff" : "pdiff"}] [expr {$xl - 0.15}] [expr {$xr + 0.15}]]
            if {$model eq "sg13_lv_pmos"} {set depth [expr {max($depth, $diff)}]}
            set extents [widen $extents m1 [expr {$xl - 0.13}] [expr {$xr + 0.13}]]
            set extents [widen $extents poly [expr {$x - $l / 2.0}] [expr {$x + $l / 2.0}]]
        } elseif {$kind eq "dummy"} {
            set extents [widen $extents poly [expr {$x - 0.15}] [expr {$x + 0.15}]]
            set extents [widen $extents m1 [expr {$x - 0.105}] [expr {$x + 0.105}]]
        } elseif {$kind eq "tie"} {
            set net [dict get $element net]
            dict set element targets [concat [rail_of $net tie] [targets $region $net none $y 0]]
            set extents [widen $extents m1 -0.105 0.105]
        } else {
            set extents [widen $extents m1 -0.21 0.21]
        }
        lset elements $i $element
    }
    return [dict create elements $elements extents $extents depth $depth]
}

# poly from a gate to a pad on its track, joined to a pad of the same net that lies too close for another,
# or to a pad strapped to its rail
proc riser {x from to net {width 0.13}} {
    global height pads
    if {$to == 0 || $to == $height} {
        set pad [expr {$to == 0 ? 0.4 : $height - 0.4}]
        rect metal1 [expr {$x - 0.105}] $to [expr {$x + 0.105}] $pad
        gate_pad $x $pad
    } else {
        set pad $to
        set key "$net $to"
        set near [lmap other [expr {[dict exists $pads $key] ? [dict get $pads $key] : {}}] {
            if {abs($other - $x) < 0.6} {set other} else continue
        }]
        if {$near ne ""} {
            set other [lindex $near 0]
            rect poly [expr {min($x, $other) - 0.15}] [expr {$to - 0.15}] [expr {max($x, $other) + 0.15}] [expr {$to + 0.15}]
        } else {
            gate_pad $x $pad
            via1 $net $x $pad
            dict lappend pads $key $x
        }
    }
    rect poly [expr {$x - $width / 2.0}] $from [expr {$x + $width / 2.0}] $pad
}

# Metal1 from a contact to each of its targets, or a stub of legal area
proc stub {x y net ys} {
    global height vias
    if {$ys eq ""} {
        rect metal1 [expr {$x - 0.105}] [expr {$y - 0.22}] [expr {$x + 0.105}] [expr {$y + 0.22}]
    }
    foreach to $ys {
        if {$to == 0 || $to == $height} {
            rect metal1 [expr {$x - 0.105}] [expr {min($y, $to)}] [expr {$x + 0.105}] [expr {max($y, $to)}]
        } else {
            rect metal1 [expr {$x - 0.105}] [expr {min($y, $to) - 0.15}] [expr {$x + 0.105}] [expr {max($y, $to) + 0.15}]
            via1 $net $x $to
        }
    }
}

proc draw_element {element gx y} {
    global height
    set kind [dict get $element kind]
    switch $kind {
        device {
            dict with element {}
            set x [expr {$gx + [dict get $element x]}]
            puts "place: $name x [snap $x] y $y mirrored $flip gate [expr {$slot eq "" ? "centre" : "side"}]"
            box 0 0 0 0
            getcell $cell child 0 0 parent [snap $x]um [snap $y]um
            foreach pin {d s} {
                set px [expr {$gx + [dict get $pins $pin]}]
                set ::pin_x($name.$pin) $px
                stub $px $y [set $pin] [dict get $targets $pin]
            }
            set ys [dict get $targets g]
            if {$ys eq ""} {error "the gate of $name reaches no track of $g"}
            set ::pin_x($name.g) $x
            if {$slot eq ""} {
                set width [expr {max(0.13, min($l, 0.3))}]
                foreach to $ys {riser $x [expr {$y + ($to > $y ? 1 : -1) * ($poly - 0.01)}] $to $g $width}
                return
            }
            set sx [expr {$gx + $slot}]
            foreach side [sides $ys $y] {
                set sign [expr {$side eq "up" ? 1 : -1}]
                set bar [expr {$y + $sign * ($depth + 0.07)}]
                set outer [expr {$bar + $sign * 0.13}]
                set end [expr {$y + $sign * ($poly - 0.01)}]
                rect poly [expr {$x - $l / 2.0}] [expr {min($end, $outer)}] [expr {$x + $l / 2.0}] [expr {max($end, $outer)}]
                rect poly [expr {min($x - 0.065, $sx - 0.15)}] [expr {min($bar, $outer)}] [expr {max($x + 0.065, $sx + 0.15)}] [expr {max($bar, $outer)}]
                foreach to $ys {
                    if {($to > $y) == ($sign > 0)} {riser $sx [expr {$outer - $sign * 0.01}] $to $g 0.3}
                }
            }
        }
        dummy {
            set x [expr {$gx + [dict get $element x]}]
            set end [dict get $element poly]
            rect poly [expr {$x - 0.065}] [expr {$y - $end}] [expr {$x + 0.065}] [expr {$y + $end}]
            if {[dict get $element model] eq "sg13_lv_nmos"} {
                riser $x [expr {$y - $end + 0.01}] 0 vss
            } else {
                riser $x [expr {$y + $end - 0.01}] $height vdd
            }
        }
        tie {
            set x [expr {$gx + [dict get $element x]}]
            set ys [dict get $element targets]
            set from [lindex $ys 0]
            foreach to [lrange $ys 1 end] {
                rect metal1 [expr {$x - 0.105}] [expr {min($from, $to) - 0.15}] [expr {$x + 0.105}] [expr {max($from, $to) + 0.15}]
                via1 [dict get $element net] $x $to
            }
        }
    }
}

# the leftmost x at which a group keeps its spacing to the groups left of it and to the region's edge
proc fit {built right x0 margin} {
    set x -1e9
    dict for {layer range} [dict get $built extents] {
        set low [lindex $range 0]
        set x [expr {max($x, $x0 + [dict get $margin $layer] - $low)}]
        dict for {other edge} $right {
            set need [gap $other $layer]
            if {$need ne ""} {set x [expr {max($x, $edge + $need - $low)}]}
        }
    }
    return [snap $x]
}

proc extend {right built x} {
    dict for {layer range} [dict get $built extents] {
        set edge [expr {$x + [lindex $range 1]}]
        if {![dict exists $right $layer] || [dict get $right $layer] < $edge} {dict set right $layer $edge}
    }
    return $right
}

proc bounds {built x} {
    set low ""
    set high ""
    dict for {layer range} [dict get $built extents] {
        lassign $range a b
        if {$low eq "" || $x + $a < $low} {set low [expr {$x + $a}]}
        if {$high eq "" || $x + $b > $high} {set high [expr {$x + $b}]}
    }
    return [list $low $high]
}

# the vertical wiring of a placed group: net, x and the y range of each riser and stub
proc terminals {built gx y} {
    set found {}
    foreach element [dict get $built elements] {
        set kind [dict get $element kind]
        if {$kind eq "device"} {
            foreach pin {d s g} {
                set net [dict get $element $pin]
                if {$pin eq "g"} {
                    set slot [dict get $element slot]
                    set x [expr {$gx + ($slot eq "" ? [dict get $element x] : $slot)}]
                } else {
                    set x [expr {$gx + [dict get $element pins $pin]}]
                    lappend found [list $net $x [expr {$y - 0.3}] [expr {$y + 0.3}] 0]
                }
                foreach to [dict get $element targets $pin] {
                    lappend found [list $net $x [expr {min($y, $to) - 0.22}] [expr {max($y, $to) + 0.22}] [expr {$pin eq "g"}]]
                }
            }
        } elseif {$kind eq "tie"} {
            set ys [dict get $element targets]
            lappend found [list [dict get $element net] [expr {$gx + [dict get $element x]}] \
                [expr {[tcl::mathfunc::min {*}$ys] - 0.22}] [expr {[tcl::mathfunc::max {*}$ys] + 0.22}] 0]
        }
    }
    return $found
}

# whether any riser or stub comes too close to one of another net in the rows above
proc clashes {mine theirs} {
    foreach a $mine {
        lassign $a net x low high gate
        foreach b $theirs {
            lassign $b net2 x2 low2 high2 gate2
            set near [expr {$gate && $gate2 ? 0.49 : 0.4}]
            if {$net ne $net2 && abs($x - $x2) < $near && $low < $high2 + 0.2 && $low2 < $high + 0.2} {return 1}
        }
    }
    return 0
}

# lay out one region from its table, from x0 to the right, and return its extent and tracks
proc draw_region {region devices x0} {
    global height pitch_tracks rule vias pads pin_x
    set margin {m1 0.15 poly 0.09 ndiff 0.31 pdiff 0.31}
    set vias {}
    set pads {}
    array unset pin_x

    # resolve the table's names, fold wide transistors and append any that the table leaves out
    set original $devices
    lassign [fold $devices [dict get $region wmax]] devices fingers
    set known [concat [dict keys $devices] [dict keys $fingers]]
    set named {}
    set rows {}
    foreach row [dict get $region rows] {
        set items {}
        foreach item [dict get $row items] {
            if {$item eq "|"} {lappend items $item; continue}
            set names {}
            foreach name $item {
                if {$name in {dummy gap} || [string match tie:* $name]} {lappend names $name; continue}
                set mirror [string match -* $name]
                set full [resolve $known [string trimleft $name -]]
                if {$full eq ""} {puts "layout: $name is not in the netlist and is left out"; continue}
                lappend named $full
                set parts [expr {[dict exists $fingers $full] ? [dict get $fingers $full] : $full}]
                if {$mirror} {set parts [lmap part $parts {set part -$part}]}
                lappend names {*}$parts
            }
            if {[lsearch -not -all -inline -regexp $names {^(dummy|gap)$}] ne ""} {lappend items $names}
        }
        lappend rows [dict replace $row items $items]
    }
    dict for {name dev} $original {
        if {$name in $named} continue
        set r [expr {[dict get $dev model] eq "sg13_lv_pmos" ? 0 : [llength $rows] - 1}]
        set row [lindex $rows $r]
        dict lappend row items [expr {[dict exists $fingers $name] ? [dict get $fingers $name] : $name}]
        lset rows $r $row
        puts "layout: $name is not in the table and is appended to row $r"
    }
    set expand {{known fingers spec} {
        lassign [split $spec .] name pin
        set full [resolve $known $name]
        if {$full eq ""} {return {}}
        lmap one [expr {[dict exists $fingers $full] ? [dict get $fingers $full] : $full}] {expr {$pin eq "" ? $one : "$one.$pin"}}
    }}
    foreach key {links center} {
        dict set region $key [concat {*}[lmap spec [dict get $region $key] {apply $expand $known $fingers $spec}]]
    }
    set pins {}
    dict for {spec indices} [dict get $region pins] {
        foreach one [apply $expand $known $fingers $spec] {dict set pins $one $indices}
    }
    dict set region pins $pins
    set rows [lmap row $rows {
        set depth 0.15
        foreach item [dict get $row items] {
            foreach name [string map {- {}} $item] {
                if {[dict exists $devices $name]} {set depth [expr {max($depth, [dict get $devices $name w] / 2.0)}]}
            }
        }
        dict replace $row depth $depth
    }]
    dict set region rows $rows
    set nets [lsort -unique [concat {*}[lmap dev [dict values $devices] {dict values [dict filter $dev key d g s]}]]]
    foreach key {tracks reach columns} {
        set renamed {}
        dict for {net value} [dict get $region $key] {
            set full [resolve $nets $net]
            if {$full eq ""} {set full $net}
            dict set renamed $full $value
        }
        dict set region $key $renamed
    }

    # place the groups of each row, aligning the rows at each | and keeping each row's terminals clear of the rows above
    set placed {}
    set rights {}
    set above {}
    foreach row $rows {lappend rights {}; lappend placed {}; lappend above {}}
    set segments [lmap row $rows {split [string map {| \x01} [dict get $row items]] \x01}]
    set count [tcl::mathfunc::max {*}[lmap s $segments {llength $s}]]
    for {set k 0} {$k < $count} {incr k} {
        set spans {}
        set starts {}
        for {set r 0} {$r < [llength $rows]} {incr r} {
            set y [dict get [lindex $rows $r] y]
            set right [lindex $rights $r]
            lappend starts [llength [lindex $placed $r]]
            set low ""
            set high ""
            foreach item [lindex $segments $r $k] {
                set built [group $region $devices $item $y [dict get [lindex $rows $r] depth]]
                set x [fit $built $right $x0 $margin]
                set right [extend $right $built $x]
                lassign [bounds $built $x] a b
                if {$low eq "" || $a < $low} {set low $a}
                if {$high eq "" || $b > $high} {set high $b}
                lset placed $r [concat [lindex $placed $r] [list [list $x $y $built]]]
            }
            lappend spans [list $low $high]
        }

        # centre each row's part of the segment on the widest, then nudge it clear of the rows above
        set widest 0.0
        foreach span $spans {if {[lindex $span 0] ne ""} {set widest [expr {max($widest, [lindex $span 1] - [lindex $span 0])}]}}
        for {set r 0} {$r < [llength $rows]} {incr r} {
            lassign [lindex $spans $r] low high
            set row [lindex $placed $r]
            set right [lindex $rights $r]
            set shift [expr {$low eq "" ? 0.0 : [snap [expr {($widest - ($high - $low)) / 2.0}]]}]
            set clear [concat {*}[lrange $above 0 [expr {$r - 1}]]]
            for {set i [lindex $starts $r]} {$i < [llength $row]} {incr i} {
                lassign [lindex $row $i] x y built
                set x [expr {max($x + $shift, [fit $built $right $x0 $margin])}]
                for {set step 0} {$step < 80 && [clashes [terminals $built $x $y] $clear]} {incr step} {
                    set x [expr {$x + 0.05}]
                }
                if {$step == 80} {error "[lindex [dict get $built elements] 0] finds no place clear of the row above"}
                lset row $i 0 $x
                set right [extend $right $built $x]
                lset above $r [concat [lindex $above $r] [terminals $built $x $y]]
            }
            lset placed $r $row
            lset rights $r $right
        }
        set joint {}
        foreach right $rights {
            dict for {layer edge} $right {
                if {![dict exists $joint $layer] || [dict get $joint $layer] < $edge} {dict set joint $layer $edge}
            }
        }
        set rights [lmap right $rights {set joint}]
    }
    set x1 $x0
    dict for {layer edge} [lindex $rights 0] {set x1 [expr {max($x1, $edge + [dict get $margin $layer])}]}
    dict for {net spec} [dict get $region columns] {
        if {[string is double $spec]} {set x1 [expr {max($x1, $x0 + $spec + 0.3)}]}
    }
    set x1 [snap $x1]

    # draw the transistors and their risers
    foreach row $placed {
        foreach entry $row {
            lassign $entry gx y built
            foreach element [dict get $built elements] {draw_element $element $gx $y}
        }
    }

    # draw the Metal3 columns, which must keep their spacing
    set columns {}
    dict for {net spec} [dict get $region columns] {
        if {[string is double $spec]} {
            set x [expr {$x0 + $spec}]
        } else {
            regexp {^([^+-]+)([+-][0-9.]+)?$} $spec -> spec shift
            set x [expr {$pin_x([lindex [apply $expand $known $fingers $spec] 0]) + ($shift eq "" ? 0 : $shift)}]
        }
        puts "column: $net [snap $x]"
        dict for {other at} $columns {
            if {abs($at - $x) < 0.41} {error "the Metal3 columns of $net and $other lie [snap [expr {abs($at - $x)}]] um apart"}
        }
        dict set columns $net $x
        rect metal3 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $height
        foreach index [dict get $region tracks $net] {
            square via2 $x [track_y $index] 0.1
            dict lappend vias "$net [track_y $index]" $x
        }
    }

    # draw each net's track pieces and check that they fit
    set pieces {}
    dict for {net indices} [dict get $region tracks] {
        foreach index $indices {
            if {$index < 0 || $index >= $pitch_tracks} {error "track $index of $net lies outside the word pitch ($pitch_tracks tracks)"}
            set y [track_y $index]
            set xs [expr {[dict exists $vias "$net $y"] ? [dict get $vias "$net $y"] : {}}]
            set reach [expr {[dict exists $region reach $net] ? [dict get $region reach $net] : {}}]
            if {$xs eq "" && $reach eq ""} continue
            set low [expr {$xs eq "" ? $x1 : [tcl::mathfunc::min {*}$xs] - 0.15}]
            set high [expr {$xs eq "" ? $x0 : [tcl::mathfunc::max {*}$xs] + 0.15}]
            if {$high - $low < 0.74} {
                set middle [expr {($low + $high) / 2.0}]
                set low [expr {$middle - 0.37}]
                set high [expr {$middle + 0.37}]
            }
            # A piece that ends near an edge keeps half the spacing to the next region's pieces.
            if {$low < $x0 + 0.105} {set high [expr {$high + $x0 + 0.105 - $low}]; set low [expr {$x0 + 0.105}]}
            if {$high > $x1 - 0.105} {set low [expr {$low - ($high - $x1 + 0.105)}]; set high [expr {$x1 - 0.105}]}
            if {"left" in $reach} {set low $x0}
            if {"right" in $reach} {set high $x1}
            lappend pieces [list $index $net $low $high]
        }
    }
    set clashes {}
    foreach piece $pieces {
        lassign $piece index net low high
        foreach other $pieces {
            lassign $other index2 net2 low2 high2
            if {$index == $index2 && $net < $net2 && $low < $high2 + 0.21 && $low2 < $high + 0.21} {
                lappend clashes "$net and $net2 on track $index"
            }
        }
    }
    if {$clashes ne ""} {
        foreach piece [lsort -integer -index 0 [lsort -real -index 2 $pieces]] {
            puts [format "layout: track %2d  %-16s %7.2f %7.2f" {*}$piece]
        }
        error "nets overlap on their tracks: [join $clashes {, }]"
    }
    set drawn {}
    foreach piece [lsort -integer -index 0 [lsort -real -index 2 $pieces]] {
        lassign $piece index net low high
        puts [format "track: %2d  %-16s %7.2f %7.2f" $index $net $low $high]
        set y [track_y $index]
        dict lappend drawn $net [list $y $low $high]
        rect metal2 $low [expr {$y - 0.1}] $high [expr {$y + 0.1}]
    }

    # draw the rails, their taps and the wells
    rect metal1 $x0 -0.15 $x1 0.15
    rect metal1 $x0 [expr {$height - 0.15}] $x1 [expr {$height + 0.15}]
    rect psd $x0 -0.15 $x1 0.15
    rect psc [expr {$x0 + 0.1}] -0.08 [expr {$x1 - 0.1}] 0.08
    foreach row $placed {
        set runs {}
        set low ""
        foreach entry $row {
            lassign $entry gx y built
            set extents [dict get $built extents]
            if {[dict exists $extents pdiff]} {
                lassign [dict get $extents pdiff] a b
                if {$low eq ""} {
                    set low [expr {$entry eq [lindex $row 0] ? $x0 : $gx + $a - $rule(well)}]
                    unset -nocomplain bottom
                }
                set high [expr {$entry eq [lindex $row end] ? $x1 : $gx + $b + $rule(well)}]
                set depth [expr {$y - [dict get $built depth] - $rule(well)}]
                set bottom [expr {[info exists bottom] ? min($bottom, $depth) : $depth}]
            } elseif {$low ne ""} {
                lappend runs [list $low $high $bottom]
                set low ""
            }
        }
        if {$low ne ""} {lappend runs [list $low $high $bottom]}
        foreach run $runs {
            lassign $run low high bottom
            rect nwell $low $bottom $high [expr {$height + 0.4}]
            rect nsd [expr {$low + 0.24}] [expr {$height - 0.15}] [expr {$high - 0.24}] [expr {$height + 0.15}]
            rect nsc [expr {$low + 0.34}] [expr {$height - 0.08}] [expr {$high - 0.34}] [expr {$height + 0.08}]
        }
    }
    return [dict create x1 $x1 tracks $drawn columns $columns pins [array get pin_x]]
}

# label a net of a drawn region on its rail, Metal3 column or first track, shifted by dx
proc label_net {text net info {dx 0.0}} {
    global height
    if {$net in {vdd vss}} {
        set layer metal1
        set x [expr {$dx + 0.5}]
        set y [expr {$net eq "vdd" ? $height : 0.0}]
    } elseif {[dict exists $info columns $net]} {
        set layer metal3
        set x [expr {$dx + [dict get $info columns $net]}]
        set y [expr {$height / 2.0}]
    } elseif {[dict exists $info tracks $net]} {
        set layer metal2
        lassign [lindex [dict get $info tracks $net] 0] y low high
        set x [expr {$dx + ($low + $high) / 2.0}]
    } else {
        error "$text cannot be labelled: $net is drawn on no rail, column or track"
    }
    square $layer $x $y 0.1
    label $text c $layer
}

# ---------------------------------------------------------------- tables

# The cell: storage pair, XOR and access devices, match switch and read stack.
set cell_table {
    rows {
        {y 5.02 items {{xpu1 xpu2} | {xtp1 xtp2} | xpa1 xpa2}}
        {y 1.18 items {{xpd1 xpd2} | {xtn1 xtn2} | {xra xrd} xms3}}
    }
    tracks {
        rwl 0 rbl 2 g 3 sl 4 slb 4 ml 5 vss 6 sml 7 q {9 13} qb {10 14} bl 8 blb 8 wl 12
    }
    pins {xpa1.s 9 xpa2.s 10 xtp1.g 14 xtp2.g 13}
    links {xpu1.d xpu2.d}
    center {}
    wmax 0.8
    reach {ml {left right} sml {left right} vss {left right} wl {left right} rwl {left right}}
    columns {bl xpa1.d blb xpa2.d sl xtn2.d slb xtn1.d rbl xra.d-0.33}
}

# The sense amplifier, its reset and the hold stage: PMOS above, NMOS below, with the
# match-line devices last, next to bit 0.
set sense_table {
    rows {
        {y 6.02 items {
            xhold/xsi1 xclr xhf1 xhb1 xbf1 | {xsg1 xsg2 xsg3} | xsb1 xmp4 xrkp | xmi1 | {xmpk xmpkl} |
            {xsp1 xsp2} xmpr {dummy xmp2 xmp3 dummy} xmp1}}
        {y 1.38 items {
            xhold/xsi2 xset xhf2 xhb2 xbf2 | {xsg4 xsg5} xsg6 | xsb2 | {xmn3f xmn3} xmi2 |
            tie:vdd {xmn2l xmn2} {xmndl xmnd} | xmnh {xsp3 xsp4} xrsp xrml xrsm tie:vss -xmn1}}
    }
    tracks {
        vdd 0 senb {0 15} mlrst 0 sen {1 15} mlrstb 15 mm {1 14} x 12 t 13
        search 4 ml 5 vss 6 sml 7 d 8 mismatch 9 sp 10 kp 11 searchb 8
        spb 4 qb 8 held 11
    }
    pins {}
    links {}
    center {xmp2 xmp3}
    wmax 0.6
    reach {ml right sml right vss {left right}}
    columns {mm xbf2.d senb xsg4.g mlrstb xrkp.g sen xmpr.g mlrst xrml.g}
}

# ---------------------------------------------------------------- build

proc build {} {
    global rule pitch_tracks height out cell_table sense_table
    set height [expr {2 * $rule(first) + $rule(track) * ($pitch_tracks - 1)}]
    puts "layout: word pitch [snap $height] um ($pitch_tracks tracks)"

    set library {}
    foreach name {moucam_cell moucam_dmlsa moucam_mlreset moucam_mmbuf moucam_core} {
        set library [dict merge $library [read_spice cells/$name.sp]]
    }
    drc off

    # draw the cell once
    cellname create moucam_cell
    load moucam_cell
    set cell [draw_region $cell_table [transistors $library moucam_cell] 0.0]
    set pitch [dict get $cell x1]
    foreach net {bl blb wl sl slb ml sml rwl rbl vdd vss q qb} {label_net [string toupper $net] $net $cell}
    puts "layout: cell [snap $pitch] um wide"

    # draw the sense amplifier, reset and hold stage, and place bits 0 to 3 to its right
    cellname create moucam_core
    load moucam_core
    set sense [draw_region $sense_table [transistors $library moucam_core "" {} moucam_cell] 0.0]
    set left [dict get $sense x1]
    puts "layout: sense amplifier, reset and hold stage [snap $left] um wide"
    for {set bit 0} {$bit < 4} {incr bit} {
        box 0 0 0 0
        getcell moucam_cell child 0 0 parent [snap [expr {$left + $bit * $pitch}]]um 0um
    }

    # label the ports and the nodes that the benches set or probe
    foreach port [dict get $library moucam_core ports] {
        if {[regexp {^(bl|blb|sl|slb|rbl)([0-3])$} $port -> net bit]} {
            label_net [string toupper $port] $net $cell [expr {$left + $bit * $pitch}]
        } elseif {$port in {wl rwl}} {
            label_net [string toupper $port] $port $cell $left
        } else {
            label_net [string toupper $port] $port $sense
        }
    }
    foreach net {kp sp mismatch xsense/search xhold/held xhold/qb} {label_net [string map {/ _} $net] $net $sense}
    for {set bit 0} {$bit < 4} {incr bit} {
        foreach net {q qb} {label_net xb${bit}_$net $net $cell [expr {$left + $bit * $pitch}]}
    }
    set width [expr {$left + 4 * $pitch}]
    puts "layout: core [snap $width] um by [snap $height] um"

    # check the drawing with Magic's rules, then write it
    drc on
    select top cell
    drc check
    drc catchup
    set errors [drc listall why]
    foreach {why boxes} $errors {
        set places {}
        foreach one $boxes {
            lassign $one x1 y1 x2 y2
            set key [format "(%.1f, %.1f)" [expr {round(($x1 + $x2) * 2) / 4.0}] [expr {round(($y1 + $y2) * 2) / 4.0}]]
            if {$key ni $places} {lappend places $key}
        }
        puts "drc: $why at [join $places {, }]"
    }
    file mkdir $out
    gds write $out/moucam_core.gds
    set here [pwd]
    cd $out
    writeall force
    cd $here
    if {$errors ne ""} {error "Magic finds rule errors"}
    puts "layout: wrote $out/moucam_core.gds and $out/moucam_core.mag"
}

if {[catch build message]} {
    puts "layout: $message"
    exit 1
}
exit 0
