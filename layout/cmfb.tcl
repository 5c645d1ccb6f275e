set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file mkdir $out
file delete [file join $out cmfb.gds]
drc off

# capacitor array
set unit 8.15
set pitch 11.0
set y_array 55.5

# replica: type, finger width, length, fingers, centre x
array set replica {
    xr0  {pmos 10 1 1 -19.5}
    xr1  {pmos 10 0.5 4 -14.5}
    xr5  {pmos 6.65 0.5 2 6.0}
    xr3  {pmos 8.9 2 3 15.5}
    xr3a {pmos 8.9 2 1 10.19}
    xr3b {pmos 8.9 2 1 20.81}
    xr9  {nmos 16 4 6 -9.0}
    xr7  {nmos 8.9 1 3 9.5}
}

# cell edge and vertical lines
set edge 23.5
set x_outp -7.55
set x_hp -3.45
set x_x -2.0
set x_vcmfb 2.0
set x_hn 3.45
set x_outn 7.55
set x_vcmo_rep -12.0
set x_rf_rep -10.9
set x_vb_rep 9.0
set x_vss 22.6

# horizontal rows, north to south
set y_drop 48.5
set y_tie_n 46.0
set y_p2 44.8
set y_p1 44.0
set y_nmos 42.0
set y_jog 41.55
set y_vcmo 40.9
set y_vb 40.25
set y_pmos 39.4
set y_p1b 36.4
set y_p2b 35.6
set y_vdd 34.4
set y_rep_p 33.2
set y_rt 32.0
set y_rf_p 30.8
set y_rt3 29.6
set y_vb_p 28.4
set y_vbt 21.8
set y_vk1 21.0
set y_vk2 20.2
set y_vbn 19.4
set y_vb_n 7.5
set y_rf_n 5.0
set y_rep_n 2.4
set y_tie_s 1.0

set metals {m1 m2 m3 m4 m5 m6 m7}
set pads {0.3 0.4 0.4 0.4 0.62 2.0 2.0}
set vias {via1 via2 via3 via4 via5 via6}
set cuts {0.2 0.2 0.2 0.2 0.62 1.9}

proc um {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via stack from metal lo to metal hi, with pads large enough for the area rules
proc stack {x y lo hi} {
    for {set n $lo} {$n <= $hi} {incr n} {
        square [lindex $::metals $n-1] $x $y [lindex $::pads $n-1]
    }
    for {set n $lo} {$n < $hi} {incr n} {
        square [lindex $::vias $n-1] $x $y [lindex $::cuts $n-1]
    }
}

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# the generator centres the whole drawing, so a gate contact on one side only
# moves the diffusion by 0.095 um the other way
proc mos {type w l nf x y side {joined 1}} {
    if {$side > 0} { set contacts {topc 1 botc 0} } else { set contacts {topc 0 botc 1} }
    set cell [magic::gencell_makecell sg13g2::sg13_hv_$type w $w l $l nf $nf \
        doports 0 viasrc 0 viadrn 0 viagate 0 conn_gates $joined {*}$contacts]
    place $cell $x [expr {$y + 0.095 * $side}]
}

# source and drain column k of a device centred at x
proc col {l nf x k} { return [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}] }

# gate contact row of a device centred at y
proc gate {w y side} { return [expr {$y + $side * ($w / 2.0 + 0.22)}] }

proc column {x y1 y2} { rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2 }

# gate strap from a contact row to a metal2 line
proc stub {x y line} {
    column $x $y $line
    stack $x $line 1 2
}

# replica rows: pmos hang from y_rep_p with gates below, nmos stand on y_rep_n with gates above
proc unit {name key} {
    lassign $::replica($name) type w l nf x
    return [set $key]
}
proc side {name} { return [expr {[unit $name type] eq "pmos" ? -1 : 1}] }
proc centre {name} {
    return [expr {[side $name] > 0 ? $::y_rep_n + [unit $name w] / 2.0 : $::y_rep_p - [unit $name w] / 2.0}]
}
proc at {name k} { return [col [unit $name l] [unit $name nf] [unit $name x] $k] }
proc gate_row {name} { return [gate [unit $name w] [centre $name] [side $name]] }
proc draw {name {joined 1}} {
    mos [unit $name type] [unit $name w] [unit $name l] [unit $name nf] [unit $name x] \
        [centre $name] [side $name] $joined
}

proc tie {diffusion contact x1 x2 y} {
    rect $diffusion $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect m1 [expr {$x1 - 0.1}] [expr {$y - 0.5}] [expr {$x2 + 0.1}] [expr {$y + 0.5}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

if {[catch {
    load cmfb -silent

    # capacitor array, core in columns 1 and 2, rows 1 to 3, dummies around
    set cap [magic::gencell_makecell sg13g2::cap_cmim w $unit l $unit doports 0]
    set bottom [expr {$unit / 2.0 + 0.6}]
    set plate [expr {$unit / 2.0 - 0.2}]
    for {set k 0} {$k < 4} {incr k} { set cx($k) [expr {($k - 1.5) * $pitch}] }
    for {set r 0} {$r < 5} {incr r} { set ry($r) [expr {$y_array + $r * $pitch}] }
    for {set k 0} {$k < 4} {incr k} {
        for {set r 0} {$r < 5} {incr r} { place $cap $cx($k) $ry($r) }
    }

    # dummy ring, both plates on vss
    foreach r {0 4} {
        for {set k 0} {$k < 3} {incr k} {
            set k1 [expr {$k + 1}]
            rect m5 [expr {$cx($k) + $bottom}] [expr {$ry($r) - 1}] [expr {$cx($k1) - $bottom}] [expr {$ry($r) + 1}]
            rect m6 [expr {$cx($k) + $plate}] [expr {$ry($r) - 1}] [expr {$cx($k1) - $plate}] [expr {$ry($r) + 1}]
        }
        foreach k {0 2} {
            square via5 [expr {($cx($k) + $cx([expr {$k + 1}])) / 2.0}] $ry($r) 0.62
        }
    }
    foreach k {0 3} {
        for {set r 0} {$r < 4} {incr r} {
            set r1 [expr {$r + 1}]
            rect m5 [expr {$cx($k) - 1}] [expr {$ry($r) + $bottom}] [expr {$cx($k) + 1}] [expr {$ry($r1) - $bottom}]
            rect m6 [expr {$cx($k) - 1}] [expr {$ry($r) + $plate}] [expr {$cx($k) + 1}] [expr {$ry($r1) - $plate}]
        }
        vwire m5 $cx($k) [expr {$ry(0) - $bottom + 0.1}] $y_tie_n 1.0
        stack $cx($k) $y_tie_n 1 5
    }

    # bottom plates: x in rows 1 and 3, vcmfb in row 2
    foreach r {1 2 3} {
        rect m5 [expr {$cx(1) + $bottom}] [expr {$ry($r) - 1}] [expr {$cx(2) - $bottom}] [expr {$ry($r) + 1}]
        stack 0 $ry($r) 4 5
    }
    hwire m4 $ry(3) 0 $x_x
    hwire m4 $ry(1) 0 $x_x
    hwire m4 $ry(2) 0 $x_vcmfb
    vwire m4 $x_x $ry(3) $y_jog
    vwire m4 $x_vcmfb $ry(2) 0.15

    # top plates on topmetal2, down to metal4 below the array
    foreach {x rows} [list $x_hp {1 3} $x_outp {2} $x_hn {1 3} $x_outn {2}] {
        foreach r $rows { square via6 $x $ry($r) 1.9 }
        vwire m7 $x [expr {$ry([lindex $rows end]) + 0.05}] [expr {$y_drop - 0.05}] 2.0
        stack $x $y_drop 4 7
    }
    vwire m4 $x_hp $y_drop $y_jog
    vwire m4 $x_hn $y_drop $y_jog
    vwire m4 $x_outp $y_drop 0.15
    vwire m4 $x_outn $y_drop 0.15

    # substrate ties, nwell and supply straps
    tie hvpsd hvpsc [expr {0.5 - $edge}] [expr {$edge - 0.5}] $y_tie_n
    tie hvpsd hvpsc [expr {0.5 - $edge}] [expr {$edge - 0.5}] $y_tie_s
    rect nwell -21.5 22.3 23.0 40.1
    tie hvnsd hvnsc -20.8 22.3 $y_vdd
    rect m1 [expr {-$edge}] [expr {$y_tie_n - 0.5}] $edge [expr {$y_tie_n + 0.5}]
    rect m1 [expr {-$edge}] [expr {$y_tie_s - 0.6}] $edge [expr {$y_tie_s + 0.6}]
    rect m1 [expr {-$edge}] [expr {$y_vdd - 0.5}] $edge [expr {$y_vdd + 0.5}]
    stack $x_vss $y_tie_n 1 3
    stack $x_vss $y_tie_s 1 3
    vwire m3 $x_vss $y_tie_s $y_tie_n

    # switches: centre x, nmos width and gate line, pmos width and gate line
    set s4 [expr {$x_outp + 0.415}]
    set s1 -4.5
    set s3 -1.2
    set s6 0.8
    set s2 4.5
    set s5 [expr {$x_outn - 0.415}]
    set switches [list \
        $s4 1 $y_p2 2 $y_p2b \
        $s1 1 $y_p1 1 $y_p1b \
        $s3 0.5 $y_p1 1 $y_p1b \
        $s6 {} {} 0.5 $y_p2b \
        $s2 1 $y_p1 1 $y_p1b \
        $s5 1 $y_p2 2 $y_p2b]
    foreach {x wn line_n wp line_p} $switches {
        set yp [expr {$y_pmos - $wp / 2.0}]
        mos pmos $wp 0.45 1 $x $yp -1
        stub $x [gate $wp $yp -1] $line_p
        if {$wn eq ""} {
            set top [expr {$y_jog + 0.2}]
        } else {
            set yn [expr {$y_nmos + $wn / 2.0}]
            mos nmos $wn 0.45 1 $x $yn 1
            stub $x [gate $wn $yn 1] $line_n
            set top [expr {$y_nmos + 0.1}]
        }
        foreach k {0 1} { column [col 0.45 1 $x $k] [expr {$y_pmos - 0.1}] $top }
    }
    hwire m2 $y_p2 $s4 [expr {$edge - 0.15}]
    hwire m2 $y_p1 $s1 [expr {$edge - 0.15}]
    hwire m2 $y_p1b $s1 [expr {$edge - 0.15}]
    hwire m2 $y_p2b $s4 [expr {$edge - 0.15}]

    # switch terminals
    stack $x_outp $y_jog 1 4
    stack $x_outn $y_jog 1 4
    set taps [list \
        $x_hp [list [col 0.45 1 $s4 1] [col 0.45 1 $s1 0]] \
        $x_x [list [col 0.45 1 $s3 1] [col 0.45 1 $s6 0]] \
        $x_vcmfb [list [col 0.45 1 $s6 1]] \
        $x_hn [list [col 0.45 1 $s2 1] [col 0.45 1 $s5 0]]]
    foreach {x targets} $taps {
        stack $x $y_jog 2 4
        foreach target $targets {
            hwire m2 $y_jog $x $target
            stack $target $y_jog 1 2
        }
    }
    hwire m2 $y_vcmo $x_vcmo_rep [expr {$edge - 0.15}]
    stack [col 0.45 1 $s1 1] $y_vcmo 1 2
    stack [col 0.45 1 $s2 0] $y_vcmo 1 2
    hwire m2 $y_vb [col 0.45 1 $s3 0] [expr {$edge - 0.15}]
    stack [col 0.45 1 $s3 0] $y_vb 1 2

    # replica; the end fingers of xr9 are its dummies, so its gates are joined here
    foreach name {xr0 xr1 xr5 xr3 xr3a xr3b xr7} { draw $name }
    draw xr9 0
    foreach {name ks} {xr0 0 xr3 {0 2} xr3a {0 1} xr3b {0 1}} {
        foreach k $ks { column [at $name $k] [expr {$y_rep_p - 0.1}] [expr {$y_vdd - 0.45}] }
    }
    foreach name {xr3a xr3b} {
        set y [gate_row $name]
        rect m1 [unit $name x] [expr {$y - 0.08}] [expr {[at $name 1] + 0.13}] [expr {$y + 0.37}]
    }
    foreach k {0 1 3 5 6} { column [at xr9 $k] [expr {$y_tie_s + 0.5}] [expr {$y_rep_n + 0.1}] }
    set y [gate_row xr9]
    set first [expr {([at xr9 1] + [at xr9 2]) / 2.0 - 1.98}]
    set last [expr {([at xr9 4] + [at xr9 5]) / 2.0 + 1.98}]
    rect m1 $first [expr {$y - 0.08}] $last [expr {$y + 0.08}]
    rect m1 [expr {[at xr9 0] - 0.13}] [expr {$y - 0.3}] [expr {[at xr9 0] + 1.0}] [expr {$y + 0.08}]
    rect m1 [expr {[at xr9 6] - 1.0}] [expr {$y - 0.3}] [expr {[at xr9 6] + 0.13}] [expr {$y + 0.08}]

    # bias gates to the west edge
    foreach {name line} [list xr0 $y_vbt xr5 $y_vk1 xr7 $y_vk2 xr9 $y_vbn] {
        stub [unit $name x] [gate_row $name] $line
        hwire m2 $line [unit $name x] [expr {0.15 - $edge}]
    }

    # rt and rt3
    stack [at xr0 1] $y_rt 1 2
    foreach k {0 2 4} { stack [at xr1 $k] $y_rt 1 2 }
    hwire m2 $y_rt [at xr0 1] [at xr1 4]
    foreach k {0 2} { stack [at xr5 $k] $y_rt3 1 2 }
    foreach k {1 3} { stack [at xr3 $k] $y_rt3 1 2 }
    hwire m2 $y_rt3 [at xr5 0] [at xr3 3]

    # rf between the rows
    foreach k {1 3} { stack [at xr1 $k] $y_rf_p 1 2 }
    foreach k {2 4} { stack [at xr9 $k] $y_rf_n 1 2 }
    foreach k {0 2} { stack [at xr7 $k] $y_rf_n 1 2 }
    hwire m2 $y_rf_p [at xr1 1] $x_rf_rep
    hwire m2 $y_rf_n [at xr9 2] [at xr7 2]
    stack $x_rf_rep $y_rf_p 2 3
    stack $x_rf_rep $y_rf_n 2 3
    vwire m3 $x_rf_rep $y_rf_n $y_rf_p

    # vcmo to the xr1 gates
    set y [gate_row xr1]
    rect m1 [at xr1 4] [expr {$y - 0.08}] $x_vcmo_rep [expr {$y + 0.08}]
    stack $x_vcmo_rep $y 1 3
    stack $x_vcmo_rep $y_vcmo 2 3
    vwire m3 $x_vcmo_rep $y $y_vcmo

    # vb from xr5 and xr7 to the xr3 gates and the switches
    set y [gate_row xr3]
    set x [expr {([at xr3 0] + [at xr3 1]) / 2.0}]
    stack [at xr5 1] $y_vb_p 1 2
    foreach k {1 3} { stack [at xr7 $k] $y_vb_n 1 2 }
    hwire m2 $y_vb_p [at xr5 1] $x_vb_rep
    hwire m2 $y_vb_n $x_vb_rep [at xr7 3]
    hwire m2 $y $x_vb_rep $x
    stack $x $y 1 2
    foreach row [list $y_vb $y_vb_p $y $y_vb_n] { stack $x_vb_rep $row 2 3 }
    vwire m3 $x_vb_rep $y_vb $y_vb_n

    # ports
    set inner [expr {$edge - 0.3}]
    foreach {name y} [list P2 $y_p2 P1 $y_p1 VCMO $y_vcmo VB $y_vb P1B $y_p1b P2B $y_p2b] {
        pin $name m2 $inner [expr {$y - 0.15}] $edge [expr {$y + 0.15}]
    }
    foreach {name y} [list VBT $y_vbt VK1 $y_vk1 VK2 $y_vk2 VBN $y_vbn] {
        pin $name m2 [expr {-$edge}] [expr {$y - 0.15}] [expr {-$inner}] [expr {$y + 0.15}]
    }
    pin VDD m1 [expr {-$edge}] [expr {$y_vdd - 0.5}] [expr {-$inner}] [expr {$y_vdd + 0.5}]
    pin VSS m1 [expr {-$edge}] [expr {$y_tie_s - 0.6}] [expr {-$inner}] [expr {$y_tie_s + 0.6}]
    foreach {name x} [list OUTP $x_outp VCMFB $x_vcmfb OUTN $x_outn] {
        pin $name m4 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.3
    }
} message]} {
    puts stderr "cmfb: $message"
    exit 1
}
gds write [file join $out cmfb.gds]
quit -noprompt
