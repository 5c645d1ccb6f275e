set out [file join [pwd] build layout]
file mkdir $out
drc off

# device, finger width, length, fingers, generator options
array set unit {
    pair_up {pmos 10 0.5 3 {botc 0 viasrc 0 viadrn 0}}
    pair_dn {pmos 10 0.5 3 {topc 0 viasrc 0 viadrn 0}}
    tail_up {pmos 10 1 3 {botc 0}}
    tail_dn {pmos 10 1 3 {topc 0}}
    top     {pmos 10 2 4 {}}
    topd    {pmos 10 2 2 {}}
    pcas    {pmos 10 0.5 8 {}}
    ncas    {nmos 10 1 16 {}}
    sink    {nmos 12 4 8 {}}
    sinkd   {nmos 12 4 2 {}}
}
set gap 1.0
set edge 158.0
set y_sink 10.0
set y_p1 30.0
set y_p2 43.0
set y_top 55.5
set ncas_space 3.0
set pcas_space 2.0
set well_margin 1.86

proc um {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc param {name key} {
    lassign $::unit($name) device w l nf options
    return [set $key]
}
proc pitch {name} { return [expr {[param $name l] + 0.38}] }
proc width {name} { return [expr {[param $name nf] * [pitch $name] + 0.3}] }
proc half {name} { return [expr {[param $name nf] * [pitch $name] / 2.0}] }
proc cx {name x k} { return [expr {$x + ($k - [param $name nf] / 2.0) * [pitch $name]}] }

# unit centres of a row about x = 0
proc row {names} {
    set total [expr {$::gap * ([llength $names] - 1)}]
    foreach name $names { set total [expr {$total + [width $name]}] }
    set x [expr {-$total / 2.0}]
    set centres {}
    foreach name $names {
        lappend centres [expr {round(100 * ($x + [width $name] / 2.0)) / 100.0}]
        set x [expr {$x + [width $name] + $::gap}]
    }
    return $centres
}

proc place {name x y} {
    set y [expr {$y - $::shift($name)}]
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $name child 0 0
}

# offset from the gate strap, top (1) or bottom (-1)
proc strap_edge {name y side d} { return [expr {$y + $side * ([param $name w] / 2.0 + $d)}] }

# gate pad with via1 to a metal2 bus
proc pad {name x y side} {
    set s [half $name]
    rect m1 [expr {$x - $s}] [strap_edge $name $y $side 0.14] [expr {$x + $s}] [strap_edge $name $y $side 0.84]
    rect m2 [expr {$x - $s}] [strap_edge $name $y $side 0.24] [expr {$x + $s}] [strap_edge $name $y $side 0.84]
    rect via1 [expr {$x - $s + 0.06}] [strap_edge $name $y $side 0.30] [expr {$x + $s - 0.06}] [strap_edge $name $y $side 0.78]
}
proc band {name y side} {
    return [lsort -real [list [strap_edge $name $y $side 0.24] [strap_edge $name $y $side 0.84]]]
}
proc bus {name y side x1 x2} {
    lassign [band $name $y $side] y1 y2
    rect m2 $x1 $y1 $x2 $y2
}

# dummy gate tied to its first contact
proc tiegate {name x y side} {
    set c [cx $name $x 0]
    rect m1 [expr {$c - 0.15}] [strap_edge $name $y $side -0.07] [expr {$c + 0.15}] [strap_edge $name $y $side 0.30]
}

# contact k down to a metal3 track, or its metal2 stretched to a strap
proc drop {name x k yc} {
    set c [cx $name $x $k]
    set vias [expr {[dict exists [param $name options] viasrc] ? {via1 via2} : {via2}}]
    stack [expr {$c - 0.1}] [expr {$yc - 0.5}] [expr {$c + 0.1}] [expr {$yc + 0.5}] $vias
}
proc stretch {name x k y1 y2} {
    set c [cx $name $x $k]
    rect m2 [expr {$c - 0.1}] $y1 [expr {$c + 0.1}] $y2
}
proc track {x1 x2 yc} { rect m3 $x1 [expr {$yc - 0.6}] $x2 [expr {$yc + 0.6}] }
proc spine {x y1 y2 {w 0.6}} { rect m4 [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2 }
proc land {x yc {w 0.6}} { rect via3 [expr {$x - $w / 2}] [expr {$yc - 0.5}] [expr {$x + $w / 2}] [expr {$yc + 0.5}] }
proc stack {x1 y1 x2 y2 vias} { foreach via $vias { rect $via $x1 $y1 $x2 $y2 } }

proc tie {kind x1 y1 x2 y2} {
    rect hv${kind}sd $x1 $y1 $x2 $y2
    rect hv${kind}sc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect m1 $x1 $y1 $x2 $y2
}
# supply strap over a tie row
proc strap {kind y tx1 tx2} {
    rect m2 -$::edge $y $::edge [expr {$y + 3.0}]
    rect m3 -$::edge $y $::edge [expr {$y + 3.0}]
    tie $kind $tx1 [expr {$y + 0.7}] $tx2 [expr {$y + 2.3}]
    stack [expr {$tx1 + 0.2}] [expr {$y + 0.8}] [expr {$tx2 - 0.2}] [expr {$y + 2.2}] {via1 via2}
}

# drain contacts, mirrored about x = 0
proc is_drain {x k nf} { return [expr {$x < 0 ? $k % 2 : ($nf - $k) % 2}] }

if {[catch {

# units
foreach name [array names unit] {
    lassign $unit($name) device w l nf options
    load $name -silent
    set params [dict merge [sg13g2::sg13_hv_${device}_defaults] \
        [list w $w l $l nf $nf guard 0 viagate 0 doports 0 conn_gates 1] $options]
    sg13g2::sg13_hv_${device}_draw $params
    # a gate contacted on one side only leaves the channel off the cell origin
    box values -100um -100um 100um 100um
    select area hv[string index $device 0]fet
    lassign [select bbox] x1 y1 x2 y2
    set shift($name) [expr {($y1 + $y2) / 2.0}]
    select clear
}
load ota_parts -silent

# substrate straps
set y_s1 [expr {$y_sink + [param sink w] / 2.0 + 1.4}]
strap p 0 [expr {-$edge + 0.5}] [expr {$edge - 0.5}]
strap p $y_s1 [expr {-$edge + 0.5}] [expr {$edge - 0.5}]
rect m3 -$edge 0 [expr {-$edge + 2}] [expr {$y_s1 + 3}]
rect m3 $edge 0 [expr {$edge - 2}] [expr {$y_s1 + 3}]

# sinks XM9 (A) and XM10 (B)
set y_fn [expr {$y_sink + 1.5}]
set y_fp [expr {$y_sink - 1.5}]
set names {sinkd sink sink sink sink sink sink sink sink sinkd}
set roles {D A B B A A B B A D}
set xs [row $names]
set low [expr {$y_sink - [param sink w] / 2.0 + 0.03}]
foreach name $names role $roles x $xs {
    place $name $x $y_sink
    for {set k 0} {$k <= [param $name nf]} {incr k} {
        if {$role eq "D" || $k % 2 == 0} {
            stretch $name $x $k 2.0 $low
        } else {
            drop $name $x $k [expr {$role eq "A" ? $y_fn : $y_fp}]
        }
    }
    if {$role eq "D"} { tiegate $name $x $y_sink -1 } else { pad $name $x $y_sink 1 }
}
set sink_l [expr {[lindex $xs 1] - [width sink] / 2.0}]
set sink_r [expr {[lindex $xs end-1] + [width sink] / 2.0}]
track $sink_l $sink_r $y_fn
track $sink_l $sink_r $y_fp
bus sink $y_sink 1 -$edge $sink_r
set vbn_band [band sink $y_sink 1]

# input pair rows, tail split in four at the row ends
# the lower row is contacted on top and the upper row below, so XP and XN
# share one channel between the rows
set xs [row {tail_up pair_up pair_up pair_up pair_up pair_up pair_up pair_up pair_up pair_up pair_up tail_up}]
set block_r [expr {[lindex $xs end] + [width tail_up] / 2.0}]
set block_l [expr {-$block_r}]
set pair_r [expr {[lindex $xs end-2] + [width pair_up] / 2.0}]
set pair_l [expr {-$pair_r}]
set x_dummy [lindex $xs 1]
set x7 [expr {$block_l - $well_margin - $ncas_space - [width ncas] / 2.0}]
set x8 [expr {-$x7}]
set ncas_l [expr {$x7 - [width ncas] / 2.0}]
set xp_bus [list [expr {$y_p1 + 5.6}] [expr {$y_p1 + 6.2}]]
set xn_bus [list [expr {$y_p1 + 6.7}] [expr {$y_p1 + 7.3}]]

foreach y [list $y_p1 $y_p2] side {1 -1} kind {up dn} roles {{T D A B B A A B B A D T} {T D B A A B B A A B D T}} {
    set y_supply [expr {$y - 3.6}]
    set y_minus [expr {$y - 1.2}]
    set y_plus [expr {$y + 1.2}]
    set y_tail [expr {$y + 3.6}]
    foreach role $roles x $xs {
        set name [expr {$role eq "T" ? "tail_$kind" : "pair_$kind"}]
        place $name $x $y
        set nf [param $name nf]
        for {set k 0} {$k <= $nf} {incr k} {
            set drain [is_drain $x $k $nf]
            switch $role {
                T { drop $name $x $k [expr {$drain ? $y_tail : $y_supply}] }
                D { drop $name $x $k $y_supply }
                A { drop $name $x $k [expr {$drain ? $y_plus : $y_tail}] }
                B { drop $name $x $k [expr {$drain ? $y_minus : $y_tail}] }
            }
        }
        if {$role in {A B}} {
            lassign [expr {$role eq "A" ? $xp_bus : $xn_bus}] b1 b2
            set far [expr {$side > 0 ? $b2 : $b1}]
            set x_riser [expr {$x - 0.7 * $side}]
            rect m1 [expr {$x_riser - 0.15}] [strap_edge $name $y $side 0.14] [expr {$x_riser + 0.15}] $far
            rect via1 [expr {$x_riser - 0.1}] [expr {$b1 + 0.05}] [expr {$x_riser + 0.1}] [expr {$b2 - 0.05}]
        }
        if {$role eq "D"} { tiegate $name $x $y $side }
    }
    track $block_l $block_r $y_tail
    track $block_l [expr {$x_dummy + [width pair_up] / 2.0}] $y_supply
    track [expr {-$x_dummy - [width pair_up] / 2.0}] $block_r $y_supply
    if {$y == $y_p1} {
        track $ncas_l $pair_r $y_minus
        track $pair_l [expr {-$ncas_l}] $y_plus
    } else {
        track $pair_l $pair_r $y_minus
        track $pair_l $pair_r $y_plus
    }
}
rect m2 $pair_l [lindex $xp_bus 0] $pair_r [lindex $xp_bus 1]
rect m2 $pair_l [lindex $xn_bus 0] $pair_r [lindex $xn_bus 1]

# tail gates
# VBT leaves on metal5 because the XP and XN landings fill metal3 in the channel
set y_vbt [expr {$y_p1 + 6.45}]
foreach x [list [lindex $xs 0] [lindex $xs end]] {
    set s [half tail_up]
    rect m1 [expr {$x - $s}] [strap_edge tail_up $y_p1 1 0.14] [expr {$x + $s}] [strap_edge tail_dn $y_p2 -1 0.14]
    stack [expr {$x - 0.6}] [expr {$y_vbt - 0.3}] [expr {$x + 0.6}] [expr {$y_vbt + 0.3}] {via1 via2 via3 via4}
}
rect m5 -$edge [expr {$y_vbt - 0.3}] [expr {[lindex $xs end] + 0.6}] [expr {$y_vbt + 0.3}]

# nmos cascodes beside the lower pair row
set y_k2 [expr {$y_s1 + 5.7}]
foreach x [list $x7 $x8] f_track [list [expr {$y_p1 - 1.2}] [expr {$y_p1 + 1.2}]] \
        out_track [list [expr {$y_p1 + 1.2}] [expr {$y_p1 - 1.2}]] {
    place ncas $x $y_p1
    for {set k 0} {$k <= [param ncas nf]} {incr k} {
        drop ncas $x $k [expr {$k % 2 ? $out_track : $f_track}]
    }
    pad ncas $x $y_p1 -1
    rect m2 [expr {$x - 1}] [expr {$y_k2 - 0.3}] [expr {$x + 1}] [lindex [band ncas $y_p1 -1] 1]
    rect via2 [expr {$x - 0.9}] [expr {$y_k2 - 0.25}] [expr {$x + 0.9}] [expr {$y_k2 + 0.25}]
    track [expr {$x - [width ncas] / 2.0}] [expr {$x + [width ncas] / 2.0}] $out_track
}
rect m3 -$edge [expr {$y_k2 - 0.3}] [expr {$x8 + 1.2}] [expr {$y_k2 + 0.3}]

# top sources XM3 (A) and XM4 (B), pmos cascodes at the ends
set y_vdd [expr {$y_top + 6.0}]
set names {topd top top top top top top top top topd}
set roles {D A B B A A B B A D}
set xs [row $names]
set top_l [expr {[lindex $xs 0] - [width topd] / 2.0}]
set x5 [expr {$top_l - $pcas_space - [width pcas] / 2.0}]
set x6 [expr {-$x5}]
set y_tn [expr {$y_top - 3.0}]
set y_tp [expr {$y_top + 3.0}]
set high [expr {$y_top + [param top w] / 2.0 - 0.03}]
foreach name $names role $roles x $xs {
    place $name $x $y_top
    for {set k 0} {$k <= [param $name nf]} {incr k} {
        if {$role eq "D" || $k % 2 == 0} {
            stretch $name $x $k $high [expr {$y_vdd + 1.0}]
        } else {
            drop $name $x $k [expr {$role eq "A" ? $y_tn : $y_tp}]
        }
    }
    if {$role eq "D"} { tiegate $name $x $y_top 1 } else { pad $name $x $y_top -1 }
}
set top_r [expr {[lindex $xs end-1] + [width top] / 2.0}]
bus top $y_top -1 [expr {-$top_r}] $top_r
set vk1_band [band pcas $y_top -1]
foreach x [list $x5 $x6] source_track [list $y_tn $y_tp] {
    place pcas $x $y_top
    for {set k 0} {$k <= [param pcas nf]} {incr k} {
        drop pcas $x $k [expr {$k % 2 ? $y_top : $source_track}]
    }
    pad pcas $x $y_top -1
    rect via2 [expr {$x - 1}] [expr {[lindex $vk1_band 0] + 0.05}] [expr {$x + 1}] [expr {[lindex $vk1_band 1] - 0.05}]
    track [expr {$x - [width pcas] / 2.0}] [expr {$x + [width pcas] / 2.0}] $y_top
}
track [expr {$x5 - [width pcas] / 2.0}] $top_r $y_tn
track [expr {-$top_r}] [expr {$x6 + [width pcas] / 2.0}] $y_tp
rect m3 -$edge [lindex $vk1_band 0] [expr {$x6 + 1.2}] [lindex $vk1_band 1]

# VCMFB line
set x_vcmfb [expr {[lindex $xs 1] - 3.0}]
set y_vcmfb [expr {[lindex $vk1_band 0] - 1.2}]
rect m2 [expr {$x_vcmfb - 0.3}] [expr {$y_vcmfb - 0.3}] [expr {$x_vcmfb + 0.3}] [lindex $vk1_band 1]
rect via2 [expr {$x_vcmfb - 0.25}] [expr {$y_vcmfb - 0.25}] [expr {$x_vcmfb + 0.25}] [expr {$y_vcmfb + 0.25}]
rect m3 -$edge [expr {$y_vcmfb - 0.3}] [expr {$x_vcmfb + 0.3}] [expr {$y_vcmfb + 0.3}]

# nwell and vdd strap
set y_ntap [expr {$y_s1 + 4.2}]
set y_ntap2 [expr {$y_p2 + 5.6}]
set well_x [expr {$block_r + $well_margin}]
set well_top [expr {$x6 + [width pcas] / 2.0 + $well_margin}]
rect nwell -$well_x [expr {$y_ntap - 0.7}] $well_x [expr {$y_top - 6.2}]
rect nwell -$well_top [expr {$y_top - 6.2}] $well_top [expr {$y_vdd + 3.0}]
foreach y [list $y_ntap $y_ntap2] {
    tie n [expr {-$well_x + 0.7}] $y [expr {$well_x - 0.7}] [expr {$y + 0.6}]
}
strap n $y_vdd [expr {-$well_top + 0.7}] [expr {$well_top - 0.7}]

# metal4 trunks
foreach x [list $x_dummy [expr {-$x_dummy}]] {
    spine $x [expr {$y_ntap + 0.05}] [expr {$y_vdd + 2.9}] 0.8
    foreach y [list $y_ntap $y_ntap2] {
        stack [expr {$x - 0.4}] $y [expr {$x + 0.4}] [expr {$y + 0.6}] {via1 via2 via3}
    }
    land $x [expr {$y_p1 - 3.6}] 0.8
    land $x [expr {$y_p2 - 3.6}] 0.8
    rect via3 [expr {$x - 0.4}] [expr {$y_vdd + 0.2}] [expr {$x + 0.4}] [expr {$y_vdd + 2.8}]
}
foreach x {-6.0 6.0} bus [list $xp_bus $xn_bus] {
    spine $x 0 [lindex $xn_bus 1]
    lassign $bus b1 b2
    stack [expr {$x - 0.3}] [expr {$b1 + 0.05}] [expr {$x + 0.3}] [expr {$b2 - 0.05}] {via2 via3}
}
foreach x {-12.0 12.0} ys [list [list $y_fn [expr {$y_p1 - 1.2}] [expr {$y_p2 - 1.2}]] \
        [list $y_fp [expr {$y_p1 + 1.2}] [expr {$y_p2 + 1.2}]]] {
    spine $x [expr {[lindex $ys 0] - 0.6}] [expr {[lindex $ys 2] + 0.6}]
    foreach y $ys { land $x $y }
}
spine 0 [expr {$y_p1 + 3.0}] [expr {$y_p2 + 4.2}]
land 0 [expr {$y_p1 + 3.6}]
land 0 [expr {$y_p2 + 3.6}]
set x_out [expr {($x7 - [width ncas] / 2.0 + $x5 + [width pcas] / 2.0) / 2.0}]
set y_edge [expr {$y_vdd + 3.0}]
foreach x [list $x_out [expr {-$x_out}]] y [list [expr {$y_p1 + 1.2}] [expr {$y_p1 - 1.2}]] {
    spine $x [expr {$y - 0.6}] $y_edge
    land $x $y
    land $x $y_top
}

# ports
proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
set l [expr {-$edge}]
port_label VDD m3 $l $y_vdd [expr {$l + 1}] [expr {$y_vdd + 3}]
port_label VSS m3 $l 0 [expr {$l + 1}] 3
port_label XP m4 -6.3 0 -5.7 0.6
port_label XN m4 5.7 0 6.3 0.6
port_label OUTP m4 [expr {-$x_out - 0.3}] [expr {$y_edge - 0.6}] [expr {-$x_out + 0.3}] $y_edge
port_label OUTN m4 [expr {$x_out - 0.3}] [expr {$y_edge - 0.6}] [expr {$x_out + 0.3}] $y_edge
port_label VCMFB m3 $l [expr {$y_vcmfb - 0.3}] [expr {$l + 1}] [expr {$y_vcmfb + 0.3}]
port_label VBT m5 $l [expr {$y_vbt - 0.3}] [expr {$l + 1}] [expr {$y_vbt + 0.3}]
port_label VK1 m3 $l [lindex $vk1_band 0] [expr {$l + 1}] [lindex $vk1_band 1]
port_label VK2 m3 $l [expr {$y_k2 - 0.3}] [expr {$l + 1}] [expr {$y_k2 + 0.3}]
port_label VBN m2 $l [lindex $vbn_band 0] [expr {$l + 1}] [lindex $vbn_band 1]

# flattened, so that implant and thick-oxide fills see neighbouring units
flatten ota
load ota
gds write [file join $out ota.gds]

} message]} {
    puts stderr "ota.tcl: $message"
    exit 1
}
quit -noprompt
