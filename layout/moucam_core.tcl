# moucam core layout

set out build/layout
set pitch 4.94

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

# split each transistor wider than wmax into equal fingers on the 10 nm grid
proc fold {devices wmax} {
    set folded {}
    dict for {name dev} $devices {
        set w [dict get $dev w]
        set count 1
        while {$w / $count > $wmax + 1e-9 || abs(round($w / $count * 100) - $w / $count * 100) > 1e-6} {
            if {[incr count] > 8} {error "$name: $w um cannot be folded into fingers on the grid"}
        }
        if {$count == 1} {
            dict set folded $name $dev
            continue
        }
        for {set i 1} {$i <= $count} {incr i} {
            dict set folded $name#$i [dict replace $dev w [expr {$w / $count}]]
        }
    }
    return $folded
}

# ---------------------------------------------------------------- shapes

proc snap {value} {return [format %.3f [expr {round($value / 0.005) * 0.005}]]}

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y half} {rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]}

# Metal1 of a net, kept for the short check
proc m1 {net x1 y1 x2 y2} {
    lappend ::metal1 [list $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    rect metal1 $x1 $y1 $x2 $y2
}

proc poly {x1 y1 x2 y2 {net ""}} {
    if {$net ne ""} {lappend ::polys [list $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]}
    rect poly $x1 $y1 $x2 $y2
}

# poly contact whose Metal1 runs along y (v) or x (h)
proc pc {net x y {dir v}} {
    poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] $net
    square pc $x $y 0.08
    set long [expr {$dir eq "v" ? 0.13 : 0.08}]
    m1 $net [expr {$x - 0.21 + $long}] [expr {$y - $long}] [expr {$x + 0.21 - $long}] [expr {$y + $long}]
}

# poly contact and via on Metal1 of legal area, 0.35 um wide unless left and right are given
proc pad {net x y {left ""} {right ""} {row ""}} {
    pc $net $x $y
    if {$left eq ""} {lassign [expr {$row ne "" && abs($y - $row) > 0.5 ? {-0.145 0.145} : {-0.175 0.175}}] left right}
    set dir [expr {min(-$left, $right) >= 0.145 ? "h" : "v"}]
    set tall [expr {max($dir eq "h" ? 0.13 : 0.145, ceil(0.045 / ($right - $left) / 0.005) * 0.005)}]
    m1 $net [expr {$x + $left}] [expr {$y - $tall}] [expr {$x + $right}] [expr {$y + $tall}]
    if {$net ne ""} {via $net $x $y $dir}
}

# Metal1 through the points in turn
proc path {net width args} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        m1 $net [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# a poly gate of a PMOS joined to one of an NMOS below it, jogging half way when they are not aligned,
# with a pad at each {y dx left right} of pads
proc bar {net top bottom {pads {}} {middle ""}} {
    lassign [pin $top] xt yt - - - wt
    lassign [pin $bottom] xb yb - - - wb
    set from [expr {$yt - $wt / 2.0 - 0.17}]
    set to [expr {$yb + $wb / 2.0 + 0.17}]
    if {$middle eq ""} {set middle [expr {($from + $to) / 2.0}]}
    poly [expr {$xt - 0.065}] [expr {$middle - 0.065}] [expr {$xt + 0.065}] $from $net
    poly [expr {min($xt, $xb) - 0.065}] [expr {$middle - 0.065}] [expr {max($xt, $xb) + 0.065}] [expr {$middle + 0.065}] $net
    poly [expr {$xb - 0.065}] $to [expr {$xb + 0.065}] [expr {$middle + 0.065}] $net
    foreach spec $pads {
        lassign $spec y dx left right
        set x [expr {$y > $middle ? $xt : $xb}]
        if {$dx ne "" && $dx != 0} {poly $x [expr {$y - 0.065}] [expr {$x + $dx}] [expr {$y + 0.065}] $net}
        pad $net [expr {$x + ($dx eq "" ? 0 : $dx)}] $y $left $right
    }
}

# via from Metal1 to the net's Metal2 at y, with a landing long in x (h) or y (v)
proc via {net x y {dir h}} {
    square via1 $x $y 0.1
    set wide [expr {$dir eq "h" ? 0.145 : 0.105}]
    m1 $net [expr {$x - $wide}] [expr {$y - 0.25 + $wide}] [expr {$x + $wide}] [expr {$y + 0.25 - $wide}]
    dict lappend ::vias "$net $y" $x
}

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
        select clear
        select area [expr {$model eq "sg13_lv_nmos" ? "ndiffc" : "pdiffc"}]
        lassign [select bbox] cx1 cy1 cx2 cy2
        select clear
        load $edit
        set made($key) [dict create cell $cell offset [expr {($cx2 - $cx1) / 2.0 - 0.08}]]
    }
    return $made($key)
}

# ---------------------------------------------------------------- regions

# the devices that a table name means: itself, its fingers, or the one device whose name ends in /name
proc resolve {devices name} {
    foreach pattern [list $name */$name] {
        set found [lsort -dictionary [dict keys $devices $pattern]]
        if {$found eq ""} {set found [lsort -dictionary [dict keys $devices $pattern#*]]}
        if {$found ne ""} {break}
    }
    if {$found eq ""} {error "the layout places $name, which the netlist lacks"}
    if {[llength [lsort -unique [lmap one $found {regsub {#.*} $one ""}]]] > 1} {error "the layout name $name is ambiguous"}
    return $found
}

# place the chains of each row and return every terminal as name.pin -> {x y net row model w l}
proc place {region devices} {
    global pins extents
    set pins {}
    set extents {}
    set rows [dict get $region rows]
    set x [dict map {r row} $rows {set row ""}]
    set last [dict map {r row} $rows {set row ""}]
    set segments [dict map {r row} $rows {split [string map {| \x01} [dict get $row items]] \x01}]
    set count [tcl::mathfunc::max {*}[lmap one [dict values $segments] {llength $one}]]
    for {set k 0} {$k < $count} {incr k} {

        # start every row's part of the segment at the same x, clear of all rows
        set begin 0.0
        if {$k > 0} {
            set begin [tcl::mathfunc::max {*}[lmap one [dict values $last] {expr {$one eq "" ? 0.3 : $one + 0.51}}]]
            set x [dict map {r row} $x {set begin}]
        }
        dict for {r row} $rows {
            set y [dict get $row y]
            foreach item [lindex [dict get $segments $r] $k] {
                # a number places the next chain at that x, or that far past the segment's start with a +
                if {[string is double $item]} {
                    dict set x $r [expr {[string index $item 0] eq "+" ? $begin + $item : $item}]
                    continue
                }
                set prefer [expr {[string index [lindex $item 0] 0] eq "-"}]
                set names [concat {*}[lmap name $item {expr {$name eq "dummy" ? "dummy" : [resolve $devices [string trimleft $name -]]}}]]
                set at [dict get $x $r]
                if {$at eq ""} {
                    set at [expr {[dict get $last $r] eq "" ? 0.3 : [dict get $last $r] + ([lindex $names 0] eq "dummy" ? 0.57 : 0.51)}]
                } elseif {[lindex $names 0] eq "dummy"} {
                    set at [expr {$at + 0.57}]
                }
                set start $at

                # chain the devices so that each shares a contact with the next, trying both ends first
                set real [lmap name $names {if {$name eq "dummy"} continue; set name}]
                foreach first [expr {$prefer ? {1 0} : {0 1}}] {
                    set flips {}
                    set left ""
                    foreach name $real {
                        set dev [dict get $devices $name]
                        if {$left eq ""} {
                            set flip $first
                        } elseif {[dict get $dev d] eq $left} {
                            set flip 0
                        } elseif {[dict get $dev s] eq $left} {
                            set flip 1
                        } else {
                            set flips ""
                            break
                        }
                        lappend flips $flip
                        set left [dict get $dev [expr {$flip ? "d" : "s"}]]
                    }
                    if {$flips ne ""} break
                }
                if {$flips eq ""} {error "the chain $item shares no contact between two of its devices"}
                foreach name $real flip $flips {
                    set dev [dict get $devices $name]
                    dict with dev {}
                    set shape [device $model $w $l]
                    set offset [dict get $shape offset]
                    set gx [expr {$at + $offset}]
                    box 0 0 0 0
                    flatten -doinplace [getcell [dict get $shape cell] child 0 0 parent [snap $gx]um [snap $y]um]
                    set right [expr {$gx + $offset}]
                    dict set pins $name.g [list $gx $y $g $r $model $w $l]
                    dict set pins $name.d [list [expr {$flip ? $right : $at}] $y $d $r $model $w $l]
                    dict set pins $name.s [list [expr {$flip ? $at : $right}] $y $s $r $model $w $l]
                    set at $right
                }

                # poly dummies beside the chain's ends, joined to the gate next to them outside the row
                foreach {flag edge side gate} [list [expr {[lindex $names 0] eq "dummy"}] $start -1 [lindex $real 0] \
                        [expr {[lindex $names end] eq "dummy"}] $at 1 [lindex $real end]] {
                    if {!$flag} continue
                    lassign [dict get $pins $gate.g] gx - net - - gw
                    set dx [expr {$edge + $side * 0.285}]
                    set sign [expr {$model eq "sg13_lv_pmos" ? -1 : 1}]
                    set by [expr {$y + $sign * ($gw / 2.0 + 0.29)}]
                    poly [expr {$dx - 0.065}] [expr {$by - $sign * 0.065}] [expr {$dx + 0.065}] [expr {$y - $sign * ($gw / 2.0 + 0.18)}] $net
                    poly [expr {min($dx - 0.065, $gx)}] [expr {$by - 0.065}] [expr {max($dx + 0.065, $gx)}] [expr {$by + 0.065}] $net
                }
                set top [expr {$y + [tcl::mathfunc::max {*}[lmap name $real {dict get $devices $name w}]] / 2.0}]
                lappend extents [list $r [expr {$start - 0.15}] [expr {$at + 0.15}] $model $top]
                dict set last $r [expr {[lindex $names end] eq "dummy" ? $at + 0.06 : $at}]
                dict set x $r ""
            }
        }
    }
    return $pins
}

# the terminal that a table name means (a device's first finger if it is folded), and its x or y
proc pin {name} {
    regexp {^(.*)\.([dgs])$} $name -> device which
    foreach pattern [list $device */$device $device#1 */$device#1] {
        if {[dict exists $::pins $pattern.$which]} {return [dict get $::pins $pattern.$which]}
        set found [dict keys $::pins $pattern.$which]
        if {[llength $found] == 1} {return [dict get $::pins [lindex $found 0]]}
    }
    error "no terminal $name is placed"
}
proc px {name} {lindex [pin $name] 0}
proc py {name} {lindex [pin $name] 1}

# the track of a terminal: its own, else the nearest of its net that a gate can reach beside its row
proc track_of {region pin y net {clear 0.0}} {
    if {[dict exists $region pins $pin]} {return [lindex [dict get $region pins $pin] 1]}
    if {![dict exists $region tracks $net]} {return ""}
    set best ""
    foreach t [dict get $region tracks $net] {
        if {abs($t - $y) < $clear} continue
        if {$best eq "" || abs($t - $y) < abs($best - $y)} {set best $t}
    }
    return $best
}

# wire every terminal whose net has a track, and give every contact Metal1 of legal area
proc connect {region} {
    global pins
    set full {}
    dict for {spec value} [dict get $region pins] {
        regexp {^(.*)\.([dgs])$} $spec -> device which
        set found [concat [dict keys $pins $spec] [dict keys $pins */$spec] [dict keys $pins $device#*.$which] [dict keys $pins */$device#*.$which]]
        if {$found eq ""} {error "the pin table names $spec, which is not placed"}
        foreach one $found {dict set full $one $value}
    }
    dict set region pins $full
    dict for {pin info} $pins {
        lassign $info x y net r model w l
        set land [dict get $region rows $r land]
        set sign [expr {$land eq "up" ? 1 : -1}]
        set t [track_of $region $pin $y $net [expr {[string match *.g $pin] ? max($w, 0.3) / 2.0 + 0.22 : 0.0}]]
        set rail [expr {$net eq "vss" ? 0.0 : $net eq "vdd" ? $::pitch : ""}]
        if {$rail ne "" && ![string match *.g $pin] && ($net eq "vss") == ($model eq "sg13_lv_nmos")} {
            m1 $net [expr {$x - 0.105}] $y [expr {$x + 0.105}] $rail
            continue
        }
        if {[string match *.g $pin]} {
            if {$t eq "" || $t eq "none"} continue
            set pad [expr {[dict exists $region pins $pin] ? [dict get $region pins $pin] : {0.0 0}}]
            lassign $pad dx - left right
            set up [expr {$t > $y ? 1 : -1}]
            set edge [expr {$y + $up * ($w / 2.0 + 0.05)}]
            set half [expr {max(0.065, min($l, 0.3) / 2.0)}]
            poly [expr {$x - $half}] $edge [expr {$x + $half}] $t $net
            # A jog that would leave a notch beside the pad is drawn as tall as the pad.
            set tall [expr {abs($dx) > $half + 0.15 && abs($dx) < $half + 0.6 ? 0.15 : 0.065}]
            if {$dx != 0} {poly [expr {$x - ($dx > 0 ? $half : -$half)}] [expr {$t - $tall}] [expr {$x + $dx}] [expr {$t + $tall}] $net}
            pad $net [expr {$x + $dx}] $t $left $right $y
            continue
        }
        if {$t eq "none"} continue
        set dir [expr {[dict exists $region pins $pin] ? [lindex [dict get $region pins $pin] 2] : ""}]
        if {$t eq "" || abs($t - $y) < 1e-6} {
            m1 $net [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + $sign * 0.3}]
            if {$t ne ""} {via $net $x $t [expr {$dir eq "" ? "h" : $dir}]}
        } else {
            m1 $net [expr {$x - 0.105}] $y [expr {$x + 0.105}] $t
            via $net $x $t [expr {$dir eq "" ? "v" : $dir}]
        }
    }
}

# Metal2 pieces from the vias of each net, checked for fit, and the Metal3 columns
proc tracks {region x0 x1} {
    global pitch vias
    set columns {}
    foreach {net spec} [dict get $region columns] {
        set at [lindex $spec 0]
        set ends [lrange $spec 1 end]
        if {![string is double $at]} {
            regexp {^([^+]+?)([+-][0-9.]+)?$} $at -> pin shift
            set at [expr {[px $pin] + ($shift eq "" ? 0 : $shift)}]
        }

        # A column runs the full height (given no tracks, or 0 among them) and takes a via at every track
        # of its net or at those it names. A jumper runs only between the tracks it names.
        if {$ends eq "" || 0 in $ends} {
            set bottom 0
            set top $pitch
            set ends [lsearch -all -inline -not $ends 0]
            if {$ends eq ""} {set ends [dict get $region tracks $net]}
            dict set ::places $net [list metal3 $at [expr {$pitch / 2.0}]]
        } else {
            set bottom [expr {[tcl::mathfunc::min {*}$ends] - 0.15}]
            set top [expr {[tcl::mathfunc::max {*}$ends] + 0.15}]
        }
        foreach other $columns {
            lassign $other x2 low2 high2
            if {abs($x2 - $at) < 0.41 && $bottom < $high2 + 0.21 && $low2 < $top + 0.21} {
                error "the Metal3 of $net comes [snap [expr {abs($x2 - $at)}]] um from another"
            }
        }
        lappend columns [list $at $bottom $top]
        rect metal3 [expr {$at - 0.1}] $bottom [expr {$at + 0.1}] $top
        foreach y $ends {
            square via2 $at $y 0.1
            dict lappend vias "$net $y" $at
        }
    }
    set pieces {}
    dict for {key xs} $vias {
        lassign $key net y
        if {$y < 0.2 || $y > $pitch - 0.2} {error "the track of $net at $y lies outside the word pitch"}
        set low [expr {[tcl::mathfunc::min {*}$xs] - 0.145}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + 0.145}]
        if {$high - $low < 0.72} {
            set middle [expr {($low + $high) / 2.0}]
            set low [expr {$middle - 0.36}]
            set high [expr {$middle + 0.36}]
        }

        # A piece that ends near an edge keeps half the spacing to the next region's pieces.
        if {$low < $x0 + 0.105} {set high [expr {$high + $x0 + 0.105 - $low}]; set low [expr {$x0 + 0.105}]}
        if {$high > $x1 - 0.105} {set low [expr {$low - ($high - $x1 + 0.105)}]; set high [expr {$x1 - 0.105}]}
        set first [expr {[dict exists $region tracks $net] ? [lindex [dict get $region tracks $net] 0] : ""}]
        foreach side [expr {[dict exists $region reach $net] && $y == $first ? [dict get $region reach $net] : {}}] {
            if {$side eq "left"} {set low $x0} else {set high $x1}
        }
        lappend pieces [list $y $net $low $high]
    }
    set pieces [lsort -real -index 0 [lsort -real -index 2 $pieces]]
    set clashes {}
    foreach a $pieces {
        foreach b $pieces {
            lassign $a y net low high
            lassign $b y2 net2 low2 high2
            if {$net < $net2 && abs($y - $y2) < 0.405 && $low < $high2 + 0.21 && $low2 < $high + 0.21} {lappend clashes "$net and $net2 near $y"}
        }
    }
    foreach piece $pieces {
        lassign $piece y net low high
        puts [format "track: %5.2f  %-16s %7.2f %7.2f" $y $net $low $high]
        rect metal2 $low [expr {$y - 0.1}] $high [expr {$y + 0.1}]
        if {![dict exists $::places $net]} {dict set ::places $net [list metal2 [expr {($low + $high) / 2.0}] $y]}
    }
    if {$clashes ne ""} {error "nets overlap on their tracks: [join $clashes {, }]"}
}

# fail on Metal1 or poly of two nets that touch or come closer than the spacing
proc shorts {} {
    set found {}
    foreach {layer boxes space} [list metal1 $::metal1 0.18 poly $::polys 0.18] {
        set boxes [lsort -real -index 1 $boxes]
        for {set i 0} {$i < [llength $boxes]} {incr i} {
            lassign [lindex $boxes $i] net ax1 ay1 ax2 ay2
            for {set j [expr {$i + 1}]} {$j < [llength $boxes]} {incr j} {
                lassign [lindex $boxes $j] net2 bx1 by1 bx2 by2
                if {$bx1 >= $ax2 + $space} break
                set dx [expr {max(0, $bx1 - $ax2, $ax1 - $bx2)}]
                set dy [expr {max(0, $by1 - $ay2, $ay1 - $by2)}]
                if {$net ne $net2 && hypot($dx, $dy) < $space - 0.005} {
                    lappend found "$layer of $net and $net2 at ([snap $bx1], [snap $by1])"
                }
            }
        }
    }
    if {$found ne ""} {error "two nets come too close: [join [lsort -unique $found] {, }]"}
}

# rails with their taps, and the well over the PMOS; the well tap leaves out the span of every PMOS
# chain that comes within 0.3 um of it
proc rails {x0 x1 well} {
    global pitch extents
    m1 vss $x0 -0.15 $x1 0.15
    m1 vdd $x0 [expr {$pitch - 0.15}] $x1 [expr {$pitch + 0.15}]
    rect psd $x0 -0.15 $x1 0.15
    rect psc [expr {$x0 + 0.1}] -0.08 [expr {$x1 - 0.1}] 0.08
    set runs [list [list [expr {$x0 + 0.24}] [expr {$x1 - 0.24}]]]
    foreach extent $extents {
        lassign $extent r a b model top
        if {$model ne "sg13_lv_pmos" || $top < $pitch - 0.45 - 1e-6} continue
        set runs [concat {*}[lmap run $runs {
            lassign $run low high
            if {$b + 0.3 <= $low || $a - 0.3 >= $high} {list $run} else {list [list $low [expr {$a - 0.3}]] [list [expr {$b + 0.3}] $high]}
        }]]
    }
    foreach run $runs {
        lassign $run low high
        if {$high - $low < 0.6} continue
        rect nsd $low [expr {$pitch - 0.15}] $high [expr {$pitch + 0.15}]
        rect nsc [expr {$low + 0.1}] [expr {$pitch - 0.08}] [expr {$high - 0.1}] [expr {$pitch + 0.08}]
    }
    rect nwell $x0 $well $x1 [expr {$pitch + 0.4}]
}

# draw one region from its table between x0 and x1 (x1 empty: from the placement), and return
# its right edge and a place to label each net
proc region {table devices x0 x1} {
    global vias metal1 pins extents places
    set vias {}
    set metal1 {}
    set ::polys {}
    set places {}
    set devices [fold $devices [dict get $table wmax]]
    set placed {}
    foreach row [dict values [dict get $table rows]] {
        foreach name [concat {*}[dict get $row items]] {
            if {$name ni {| dummy} && ![string is double $name]} {lappend placed {*}[resolve $devices [string trimleft $name -]]}
        }
    }
    dict for {name dev} $devices {
        if {$name ni $placed} {error "the layout leaves out $name of the netlist"}
    }
    place $table $devices
    if {$x1 eq ""} {
        set x1 [expr {[tcl::mathfunc::max {*}[lmap e $extents {lindex $e 2}]] + 0.25}]
    }
    connect $table
    eval [dict get $table wires]
    tracks $table $x0 $x1
    rails $x0 $x1 [dict get $table well]
    shorts
    foreach box $metal1 {
        lassign $box net bx1 by1 bx2 by2
        if {![dict exists $places $net]} {dict set places $net [list metal1 [expr {($bx1 + $bx2) / 2.0}] [expr {($by1 + $by2) / 2.0}]]}
    }
    dict set places vss [list metal1 [expr {$x0 + 0.5}] 0.0]
    dict set places vdd [list metal1 [expr {$x0 + 0.5}] $::pitch]
    return [list $x1 $places]
}

# label a net of a region at its place, shifted by dx
proc label_net {text net places {dx 0.0}} {
    if {![dict exists $places $net]} {error "$text cannot be labelled: $net has no drawn place"}
    lassign [dict get $places $net] layer x y
    square $layer [expr {$x + $dx}] $y 0.1
    label $text c $layer
}

# ---------------------------------------------------------------- tables

# The cell has an NMOS access and storage row, the PMOS storage and XOR row above it, and the read stack
# and match switch in a row below. RWL keeps ML and SML apart, since it is held low in a search.
set cell_table {
    rows {
        n2 {y 1.54 land up items {0.315 {xra xrd} 2.4 xms3}}
        n  {y 2.80 land down items {0.255 {xpa2 xpd2 xpd1 xpa1} 2.925 {xtn2 xtn1}}}
        p  {y 4.06 land up items {0.765 {xpu2 xpu1} 2.925 {xtp1 xtp2}}}
    }
    tracks {sml 0.45 rwl 1.08 rbl 1.54 ml 2.17 blb 2.80 bl 2.80 sl {2.80 4.47} wl 3.23 slb {3.64 4.06}}
    reach {sml {left right} rwl {left right} ml {left right} wl {left right}}
    columns {blb 0.6 rbl 1.3 bl 2.0 slb 2.925 sl 4.065}
    pins {xpa2.g {-0.16 3.23 -0.35 0.105} xpa1.g {0.16 3.23 -0.105 0.31} xra.g {0 1.08 -0.105 0.3} xtp2.d {0 4.47 h} xms3.d {0 2.17 h} xms3.s {0 0.45 h} xtn1.d {0 3.64 h}}
    well 3.60
    wmax 0.6
    wires {
        # drain straps, gate bars and crossing lines of the storage pair
        m1 qb 0.665 2.80 0.825 4.06
        m1 q 1.845 2.80 2.005 4.06
        poly 1.015 3.18 1.145 3.40
        poly 0.985 3.40 1.115 3.81
        pc q 1.085 3.25
        m1 q 1.005 3.17 2.005 3.33
        poly 1.525 3.18 1.655 3.51
        pc qb 1.585 3.66
        m1 qb 0.665 3.58 1.665 3.74

        # read gate on the PD2 gate
        poly 1.015 1.86 1.145 2.42

        # XOR gates, joined to the PMOS gates of the pair above the PMOS row
        poly 3.145 3.045 3.275 3.81
        poly 3.715 3.045 3.845 3.81
        poly 1.555 4.30 1.685 4.41
        poly 1.555 4.28 3.275 4.41
        poly 3.145 4.30 3.275 4.41
        poly 0.985 4.30 1.115 4.72
        poly 0.985 4.59 3.845 4.72
        poly 3.715 4.30 3.845 4.72

        # match gate from the XOR output
        m1 g 3.415 1.92 3.575 4.06
        m1 g 2.725 1.92 3.575 2.08
        pc g 2.805 2.0
        poly 2.59 1.90 2.72 2.15
    }
}

# The sense amplifier, its reset and the hold stage have PMOS above NMOS. From the left come the hold
# stage, the search NOR, the search inverter, the SP NOR with node d's devices and the d sink, and MP2
# with both tails; then a segment of MP3 with every KP device and the latch inverter, and last the charge
# devices and the line clears next to bit 0. Each segment starts both rows at one x, so a longer sink
# moves the later segments without breaking the drawing.
set sense_table {
    rows {
        p {y 4.29 land up items {
            {xbf1} {xhf1 xhb1 xclr} {xsi1} | {-xsg1 xsg2 xsg3} | {xsb1} {xsp1 xsp2} {-xmpr} {dummy xmp2 xmp4 xmp4k}
            | {-xmp3} +1.37 {xrkp xmi1} | +0.45 {-xmp1}}}
        n {y 0.89 land down items {
            {xbf2} 2.85 {xhf2 xhb2 xset} {xrsp xsi2} | {-xsg4 xsg5 xsg6} | {xsb2} {xsp3 xsp4 xmnh xmnd xmndl}
            | {xmn2l xmn2 xmn3 xmn3f xmi2} | +0.45 {xmn1 xrml xrsm}}}
    }
    tracks {
        sml {0.45 3.43} ml 2.17 mismatch 2.59 sp {3.01 4.29 1.76} sen 3.01 senb 1.76
        mlrst 1.34 mlrstb 3.85 kp {4.29 1.76 0.89} mm {0.89 4.29} xhold/held 1.76 xhold/qb 2.17 xhold/spb 3.43
        xsense/search 1.34 xsense/searchb 3.43 xsense/x {0.89 4.29}
    }
    reach {ml right sml right}
    columns {
        mm xbf2#2.d senb 6.7 mlrst xrml.g+0.28 mlrstb xrkp.g-0.25 sen xmn3f.g+0.25
        sp {xsp2.d 1.76 3.01 4.29} kp {xmp3.d+0.32 0.89 1.76 4.29} sml {xmp3.g-0.15 0.45 3.43}
        xsense/x {xmn1.s 0.89 4.29}
    }
    pins {
        xhf1.g {0 none} xhf2.g {0 none} xhb1.g {0 none} xhb2.g {0 none} xhf2.d {0 none}
        xclr#1.g {0.21 3.43} xclr#2.g {0 none} xclr#3.g {0 none} xsi1.g {0 none} xsi2.g {0 none} xsi1.d {0 3.43 h} xrsp.d {0 3.01}
        xrsp.g {0.11 1.76 -0.105 0.105} xset#1.g {0.25 2.59} xset#2.g {0 none}
        xsg1.g {0 none} xsg2.g {0 none} xsg3.g {0 none} xsg4.g {0 none} xsg5.g {0 none} xsg6.g {0 none} xsg3.d {0 none} xsg6.d {0 none}
        xsp1.g {0 none} xsp2.g {0 none} xsp3.g {0 none} xsp4.g {0 none} xsp2.d {0 4.29} xsp3.d {0 1.76 v} xmnh.g {0 1.76}
        xmnd.d {0 none} xmpr.d {0 none} xmp2.d {0 none} xmnd.g {0.15 1.34} xmn2.g {-0.17 1.34 -0.175 0.145} xmn2.d {0 0.89 h} xmn3.d {0 0.89 h} xmndl.g {0 none} xmn2l.g {0 none}
        xmp4.g {0 3.43} xmp4k.g {0 none} xrkp.g {-0.25 3.85} xmpr.g {0 3.01}
        xmi1.g {0 none} xmi2.g {0 none} xmi1.d {0 none} xmi2.d {0 none} xmn3f.g {0 3.01}
        xsb1.g {0 none} xsb2.g {0 none} xsb1.d {0 none} xsb2.d {0 none}
        xmn1.g {0 none} xmp1.g {0 none}
        xrml.g {0.2 1.34} xrsm.g {0 none} xrsm.d {0 0.45 h}
    }
    well 3.60
    wmax 0.6
    wires {
        # hold stage gates and straps
        bar xhold/qb xhf1.g xhf2.g {{2.17 0.2}}
        bar sp xsi1.g xsi2.g {{3.01 -0.2}}
        bar xhold/held xhb1.g xhb2.g {{1.76 0}}
        path xhold/held 0.21 [px xhf1.d] [py xhf1.d] [px xhf2.d] [py xhf2.d]

        # the fingers of the clear, set and SP inverter devices joined outside their rows, each on one pad
        poly [expr {[px xclr#1.g] - 0.065}] 4.66 [expr {[px xclr#3.g] + 0.065}] 4.79 xhold/spb
        poly [expr {[px xset#1.g] - 0.065}] 0.46 [expr {[px xset#2.g] + 0.065}] 0.59 mismatch
        poly [expr {[px xsi2#1.g] - 0.065}] 0.46 [expr {[px xsi2#2.g] + 0.065}] 0.59 sp

        # search NOR gates as bars, and the NOR output down to the search track
        bar senb xsg1.g xsg4.g {{1.76 -0.2}}
        bar sp xsg2.g xsg5.g {{3.01 0}}
        bar mismatch xsg3.g xsg6.g {{2.59 0 -0.105 0.105}}
        path xsense/search 0.21 [px xsg3.d] [py xsg3.d] [px xsg3.d] 3.7 [px xsg6.d] 3.7 [px xsg6.d] [py xsg6.d]
        via xsense/search [px xsg6.d] 1.34 v

        # SP NOR gates, and node d with the SP2 and SP4 gates as its riser
        bar mismatch xsp1.g xsp3.g {{2.59 0 -0.105 0.105}}
        bar xsense/d xsp2.g xsp4.g
        set x [expr {[px xsp4.g] + 0.11}]
        pc xsense/d $x 1.32
        path xsense/d 0.16 $x 1.32 [px xmnd.d] 1.32 [px xmnd.d] [py xmnd.d]
        set x [expr {[px xsp2.g] + 0.11}]
        pc xsense/d $x 3.75
        path xsense/d 0.16 $x 3.75 [px xmpr.d] 3.75 [px xmpr.d] [py xmpr.d] [px xmp2.d] [py xmp2.d]

        # the tail gates on one pad, and the mismatch side's tail across the break before MP3
        path xsense/tk 0.16 [px xmp4k.d] [py xmp4k.d] [px xmp3.s] [py xmp3.s]
        poly [px xmp4.g] 3.365 [expr {[px xmp4k.g] + 0.065}] 3.495 xsense/searchb
        poly [expr {[px xmp4k.g] - 0.065}] 3.365 [expr {[px xmp4k.g] + 0.065}] 3.99 xsense/searchb

        # latch inverter with KP on a bar, its second PMOS finger joined above the row, and MISMATCH on the drain strap
        bar kp xmi1.g xmi2.g {{1.76 -0.125 -0.105 0.105}} 3.55
        poly [expr {[px xmi1#1.g] - 0.065}] 4.66 [expr {[px xmi1#2.g] + 0.065}] 4.79 kp
        path mismatch 0.21 [px xmi1.d] [py xmi1.d] [px xmi1.d] 3.6 [px xmi2.d] 3.6 [px xmi2.d] [py xmi2.d]
        via mismatch [px xmi2.d] 2.59 v

        # search inverter, and the charge NMOS gate joined to it below the search pad
        bar xsense/search xsb1.g xsb2.g {{1.34 0.2}} 2.0
        path xsense/searchb 0.21 [px xsb1.d] [py xsb1.d] [px xsb2.d] [py xsb2.d]
        via xsense/searchb [px xsb2.d] 3.43 v

        # the two fingers of each charge device joined by poly: MP1's pad sits between its gates, and MN1's
        # left of its first ML contact, since the contacts of its 0.45 um fingers leave no room above the row
        foreach {device net y} {xmn1 xsense/search 1.34 xmp1 mismatch 2.59} {
            set g1 [px $device#1.g]
            set g2 [px $device#2.g]
            lassign [pin $device#1.g] - gy - - - w
            set edge [expr {$gy + ($y > $gy ? 1 : -1) * ($w / 2.0 + 0.05)}]
            foreach g [list $g1 $g2] {poly [expr {$g - 0.065}] $edge [expr {$g + 0.065}] $y $net}
            set x [expr {$device eq "xmn1" ? [px xmn1#1.d] - 0.46 : ($g1 + $g2) / 2.0}]
            set half [expr {$device eq "xmn1" ? 0.065 : 0.15}]
            poly [expr {min($x, $g1) - 0.065}] [expr {$y - $half}] [expr {$g2 + 0.065}] [expr {$y + $half}] $net
            pad $net $x $y
        }

        # long-channel gates joined under the NMOS row, and tied to VDD in the gap beside the tails
        foreach device {xmndl xmn2l} {poly [expr {[px $device.g] - 0.065}] 0.30 [expr {[px $device.g] + 0.065}] 0.70 vdd}
        poly [expr {[px xmndl.g] - 0.065}] 0.30 [expr {[px xmn2l.g] + 0.065}] 0.43 vdd
        set at [expr {([px xmp3.d] + [px xrkp.d]) / 2.0}]
        poly [expr {[px xmn2l.d] - 0.53}] 1.015 [expr {[px xmn2l.d] - 0.23}] 2.15 vdd
        poly [expr {[px xmn2l.d] - 0.53}] 1.85 $at 2.15 vdd
        pc vdd $at 2.0
        path vdd 0.21 $at 2.0 $at $::pitch

        # RSM's gate joins RML's pad by one poly bar
        set gate [px xrsm.g]
        poly [expr {$gate - 0.065}] [expr {[py xrsm.g] + 0.15}] [expr {$gate + 0.065}] 1.34 mlrst
        poly [expr {[px xrml.g] + 0.2}] 1.19 [expr {$gate + 0.065}] 1.49 mlrst
    }
}

# ---------------------------------------------------------------- build

proc build {} {
    global pitch out cell_table sense_table
    set library {}
    foreach name {moucam_cell moucam_dmlsa moucam_mlreset moucam_mmbuf moucam_core} {
        set library [dict merge $library [read_spice cells/$name.sp]]
    }
    drc off

    # draw the cell once
    cellname create moucam_cell
    load moucam_cell
    lassign [region $cell_table [transistors $library moucam_cell] 0.0 4.32] width cell
    foreach net {bl blb wl sl slb ml sml rwl rbl vdd vss q qb} {label_net [string toupper $net] $net $cell}
    puts "layout: cell [snap $width] um by [snap $pitch] um"

    # draw the sense amplifier, reset and hold stage, and place bits 0 to 3 to its right
    cellname create moucam_core
    load moucam_core
    lassign [region $sense_table [transistors $library moucam_core "" {} moucam_cell] 0.0 ""] left sense
    puts "layout: sense amplifier, reset and hold stage [snap $left] um wide"
    for {set bit 0} {$bit < 4} {incr bit} {
        box 0 0 0 0
        getcell moucam_cell child 0 0 parent [snap [expr {$left + $bit * $width}]]um 0um
    }

    # label the ports and the nodes that the benches set or probe
    foreach port [dict get $library moucam_core ports] {
        if {[regexp {^(bl|blb|sl|slb|rbl)([0-3])$} $port -> net bit]} {
            label_net [string toupper $port] $net $cell [expr {$left + $bit * $width}]
        } elseif {$port in {wl rwl}} {
            label_net [string toupper $port] $port $cell $left
        } else {
            label_net [string toupper $port] $port $sense
        }
    }
    foreach net {kp sp mismatch xsense/search xsense/d xhold/held xhold/qb} {label_net [string map {/ _} $net] $net $sense}
    for {set bit 0} {$bit < 4} {incr bit} {
        foreach net {q qb} {label_net xb${bit}_$net $net $cell [expr {$left + $bit * $width}]}
    }
    puts "layout: core [snap [expr {$left + 4 * $width}]] um by [snap $pitch] um"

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
            set key [format "(%.2f, %.2f)" [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
            if {$key ni $places} {lappend places $key}
        }
        puts "drc: $why at [join [lrange $places 0 7] {, }]"
    }
    file mkdir $out
    gds write $out/moucam_core.gds
    set here [pwd]
    cd $out
    save moucam_cell
    save moucam_core
    cd $here
    if {$errors ne ""} {error "Magic finds rule errors"}
    puts "layout: wrote $out/moucam_core.gds and $out/moucam_core.mag"
}

if {[catch build message]} {
    puts "layout: $message"
    exit 1
}
exit 0
