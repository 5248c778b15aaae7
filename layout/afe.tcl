# Jaspra afe: termination, centre tap, CTLE and its bias, drawn from the kit's device generators
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/afe.tcl
set out build/layout
file mkdir $out
snap internal
drc off
load afe -force

# geometry in um, painted on the 5 nm grid
proc U {v} { return [expr {int(round($v * 200.0))}] }
proc R {layer x1 y1 x2 y2} {
    box values [U [expr {min($x1,$x2)}]] [U [expr {min($y1,$y2)}]] [U [expr {max($x1,$x2)}]] [U [expr {max($y1,$y2)}]]
    paint $layer
}
proc C {layer x y w h} { R $layer [expr {$x-$w/2.0}] [expr {$y-$h/2.0}] [expr {$x+$w/2.0}] [expr {$y+$h/2.0}] }

# via stacks centred on (x, y), w by h of metal on each side of the cut
proc V1 {x y {w 0.32} {h 0.32}} { C metal1 $x $y $w $h; C metal2 $x $y $w $h; C via1 $x $y [expr {$w-0.06}] [expr {$h-0.06}] }
proc V2 {x y {w 0.4} {h 0.4}}   { C metal2 $x $y $w $h; C metal3 $x $y $w $h; C via2 $x $y [expr {$w-0.1}] [expr {$h-0.1}] }
proc V3 {x y {w 0.5} {h 0.5}}   { C metal3 $x $y $w $h; C metal4 $x $y $w $h; C via3 $x $y [expr {$w-0.12}] [expr {$h-0.12}] }
proc V12 {x y} { V1 $x $y 0.4 0.4; V2 $x $y 0.4 0.4 }

# generator cells, placed by their origin
proc gen {device args} { return [magic::gencell_makecell sky130::$device {*}$args] }
proc place {cell x y {orient {}}} {
    box values 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent [U $x] [U $y]
}

# substrate and well ties as strips
proc ptap {x1 x2 y} {
    R psubdiff $x1 [expr {$y-0.3}] $x2 [expr {$y+0.3}]
    R locali [expr {$x1+0.12}] [expr {$y-0.165}] [expr {$x2-0.12}] [expr {$y+0.165}]
    R psubdiffcont [expr {$x1+0.2}] [expr {$y-0.085}] [expr {$x2-0.2}] [expr {$y+0.085}]
    R metal1 [expr {$x1+0.2}] [expr {$y-0.175}] [expr {$x2-0.2}] [expr {$y+0.175}]
    R viali [expr {$x1+0.3}] [expr {$y-0.085}] [expr {$x2-0.3}] [expr {$y+0.085}]
}
proc ntap {x1 x2 y} {
    R nsubdiff $x1 [expr {$y-0.3}] $x2 [expr {$y+0.3}]
    R locali [expr {$x1+0.12}] [expr {$y-0.165}] [expr {$x2-0.12}] [expr {$y+0.165}]
    R nsubdiffcont [expr {$x1+0.2}] [expr {$y-0.085}] [expr {$x2-0.2}] [expr {$y+0.085}]
    R metal1 [expr {$x1+0.2}] [expr {$y-0.175}] [expr {$x2-0.2}] [expr {$y+0.175}]
    R viali [expr {$x1+0.3}] [expr {$y-0.085}] [expr {$x2-0.3}] [expr {$y+0.085}]
}

# net of a unit terminal: units are A, B or G with {source drain gate}; D is a dummy on vss
proc term_net {nets unit which} {
    set t [dict get $nets $unit]
    return [lindex $t [lsearch {s d g} $which]]
}
proc bus_y {buses net} {
    foreach {n y} $buses { if {$n eq $net} { return $y } }
    error "no bus for $net"
}

# Row of single-finger 10 um units at L 0.15, pitch 1.2 um: source on the left, drain on the
# right, gate contacts top and bottom. 10 um keeps the drawn fingers in the kit's model bin
# of the schematic's 60 and 80 um devices; 5 um fingers fall in the next bin down.
set U1 [gen sky130_fd_pr__nfet_01v8 w 10 l 0.15 nf 1 guard 0]
proc u1row {y pattern nets sd top bottom} {
    global U1
    set n [string length $pattern]
    set x0 [expr {-($n - 1) * 0.6}]
    for {set i 0} {$i < $n} {incr i} {
        set u [string index $pattern $i]
        set x [expr {$x0 + $i * 1.2}]
        place $U1 $x $y
        if {$u eq "D"} {
            R metal1 [expr {$x-0.335}] [expr {$y-7.3}] [expr {$x+0.335}] [expr {$y+7.3}]
            continue
        }
        foreach dx {-0.22 0.22} which {s d} {
            V1 [expr {$x+$dx}] [expr {$y + [bus_y $sd [term_net $nets $u $which]]}] 0.32 0.5
        }
        set g [term_net $nets $u g]
        set yt [expr {$y + [bus_y $top $g]}]
        R metal1 [expr {$x-0.145}] [expr {$y+5.16}] [expr {$x+0.145}] $yt
        V1 $x $yt
        set yb [expr {$y + [bus_y $bottom $g]}]
        R metal1 [expr {$x-0.145}] [expr {$y-5.16}] [expr {$x+0.145}] $yb
        V1 $x $yb
    }
    set xl [expr {$x0 - 0.6}]
    set xr [expr {-$x0 + 0.6}]
    foreach {net by} $sd { R metal2 $xl [expr {$y+$by-0.3}] $xr [expr {$y+$by+0.3}] }
    foreach {net by} [concat $top $bottom] { R metal2 $xl [expr {$y+$by-0.2}] $xr [expr {$y+$by+0.2}] }
    ptap [expr {$xl-0.6}] [expr {$xr+0.6}] [expr {$y+7.3}]
    ptap [expr {$xl-0.6}] [expr {$xr+0.6}] [expr {$y-7.3}]
}

# Row of 4-finger 16 um units at L 0.5, pitch 3.8 um: columns source, drain, source, drain, source,
# gate contacts on top joined by one strap.
set U3 [gen sky130_fd_pr__nfet_01v8 w 4 l 0.5 nf 4 guard 0 botc 0]
proc u3row {y pattern nets sd strap {xc 0} {stack 1}} {
    global U3
    set n [string length $pattern]
    set x0 [expr {$xc - ($n - 1) * 1.9}]
    set first {}
    for {set i 0} {$i < $n} {incr i} {
        set u [string index $pattern $i]
        set x [expr {$x0 + $i * 3.8}]
        place $U3 $x $y
        if {$u eq "D"} {
            R metal1 [expr {$x-1.695}] [expr {$y-3.5}] [expr {$x+1.695}] [expr {$y+3.5}]
            continue
        }
        foreach dx {-1.58 -0.79 0 0.79 1.58} which {s d s d s} {
            set net [term_net $nets $u $which]
            set h [expr {$net eq "vss" ? 0.9 : 0.5}]
            V1 [expr {$x+$dx}] [expr {$y + [bus_y $sd $net]}] 0.32 $h
        }
        if {$first eq {}} { set first $x }
        set last $x
    }
    R metal1 [expr {$first-1.415}] [expr {$y+2.16}] [expr {$last+1.415}] [expr {$y+2.39}]
    set xl [expr {$x0 - 1.9}]
    set xr [expr {2 * $xc - $x0 + 1.9}]
    foreach {net by} $sd {
        if {$net eq "vss"} {
            # sources reach the tap strips at both row ends
            R metal2 [expr {$xl-0.6}] [expr {$y+$by-0.5}] [expr {$xr+0.6}] [expr {$y+$by+0.5}]
            foreach xe [list [expr {$xl-0.4}] [expr {$xr+0.4}]] {
                R metal1 [expr {$xe-0.2}] [expr {$y-3.5}] [expr {$xe+0.2}] [expr {$y+3.5}]
                V1 $xe [expr {$y+$by}] 0.4 0.9
            }
        } else {
            R metal2 $xl [expr {$y+$by-0.3}] $xr [expr {$y+$by+0.3}]
        }
    }
    # strap to the trunk above the row centre
    R metal1 [expr {$strap-0.2}] [expr {$y+2.16}] [expr {$strap+0.2}] [expr {$y+2.92}]
    if {$stack} { V12 $strap [expr {$y+2.72}] } else { V1 $strap [expr {$y+2.72}] 0.4 0.4 }
    ptap [expr {$xl-0.6}] [expr {$xr+0.6}] [expr {$y+3.5}]
    ptap [expr {$xl-0.6}] [expr {$xr+0.6}] [expr {$y-3.5}]
}

# vertical metal3 trunk with a via2 onto each listed bus
proc trunk {x y1 y2 taps {w 1.0}} {
    R metal3 [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2
    foreach {yy h} $taps { V2 $x $yy $w $h }
}

# ---------------------------------------------------------------- CTLE core
# Rows share their tap strips. A and B are the two halves; each row reads the same
# from both ends, so every device's centroid is the row centre.
set yK 23.4
set yM 8.8
set yP -5.8
set yS -20.4
set yD -35.0

# cascodes, 6 units a side
u1row $yK DABBAABBAABBAD {A {xa outn calb} B {xb outp calb}} \
    {outn -3.6 xa -1.2 xb 1.2 outp 3.6} {calb 5.8} {calb -5.8}
# dummy pair at vcm, 8 units a side
u1row $yM DABBAABBAABBAABBAD {A {da outn vcm} B {db outp vcm}} \
    {outn -3.6 da -1.2 db 1.2 outp 3.6} {vcm 5.8} {vcm -5.8}
# signal pair, 8 units a side; each gate has one near and one far bus
u1row $yP DABBAABBAABBAABBAD {A {sa xa gp} B {sb xb gn}} \
    {sa -3.6 xa -1.2 xb 1.2 sb 3.6} {gp 5.8 gn 6.6} {gn -5.8 gp -6.6}
# tail steering to the signal pair
u1row $yS DABBAABBAABBAD {A {ta sa calb} B {tb sb calb}} \
    {ta -3.6 sa -1.2 sb 1.2 tb 3.6} {calb 5.8} {calb -5.8}
# tail steering to the dummy pair
u1row $yD DABBAABBAABBAD {A {ta da cal_en} B {tb db cal_en}} \
    {ta -3.6 da -1.2 db 1.2 tb 3.6} {cal_en 5.8} {cal_en -5.8}

# split tails, 32 units a side, rows alternate so the two halves share one centroid;
# the reference diode sits in the middle row
set yT0 -45.8
set yT1 -52.8
set yG  -59.8
set yT2 -66.8
set yT3 -73.8
set yRS -80.5
set yCS -94.0
set tails {A {vss ta gen} B {vss tb gen}}
u3row $yT0 DABBAABBAABBAABBAD $tails {ta -1.3 vss 0 tb 1.3} 0
u3row $yT1 DBAABBAABBAABBAABD $tails {tb -1.3 vss 0 ta 1.3} 0
u3row $yG  DGGD {G {vss gen gen}} {gen -1.3 vss 0} 0
u3row $yT2 DBAABBAABBAABBAABD $tails {tb -1.3 vss 0 ta 1.3} 0
u3row $yT3 DABBAABBAABBAABBAD $tails {ta -1.3 vss 0 tb 1.3} 0

# loads: four 800 ohm strips P N N P with a dummy strip at each end, all tops on vdd
set yL [expr {$yK + 17.37}]
set loads [gen sky130_fd_pr__res_high_po_5p73 w 5.73 l 12.85 nx 6 viagl 100 viagr 100]
place $loads 0 $yL
R metal1 -18.37 [expr {$yL+7.5}] 18.37 [expr {$yL+8.445}]
foreach x {-15.525 15.525} { R metal1 [expr {$x-1.0}] [expr {$yL-8.445}] [expr {$x+1.0}] [expr {$yL+8.445}] }
# eye-node lines under the bottom pads, equal in length
set yOutp [expr {$yL-6.7}]
set yOutn [expr {$yL-8.1}]
R metal2 -23.3 [expr {$yOutp-0.25}] 23.3 [expr {$yOutp+0.25}]
R metal2 -23.3 [expr {$yOutn-0.25}] 23.3 [expr {$yOutn+0.25}]
foreach x {-9.315 9.315} { V1 $x $yOutp 0.6 0.4 }
foreach x {-3.105 3.105} { V1 $x $yOutn 0.6 0.4 }

# trunks: A half at negative x, B half mirrored, 0.8 um wide on a 1.2 um pitch
foreach s {-1 1} {
    set yOut [expr {$s < 0 ? $yOutn : $yOutp}]
    trunk [expr {1.2*$s}] [expr {$yM-4.0}] [expr {$yOut+0.25}] [list [expr {$yK+3.6*$s}] 0.5 [expr {$yM+3.6*$s}] 0.5 $yOut 0.5] 0.8
    trunk [expr {2.4*$s}] [expr {$yP-1.6}] [expr {$yK+1.6}] [list [expr {$yK+1.2*$s}] 0.5 [expr {$yP+1.2*$s}] 0.5] 0.8
    trunk [expr {3.6*$s}] [expr {$yD-1.6}] [expr {$yM+1.6}] [list [expr {$yM+1.2*$s}] 0.5 [expr {$yD+1.2*$s}] 0.5] 0.8
    trunk [expr {4.8*$s}] [expr {$yCS+10.25}] [expr {$yP+4.0}] [list [expr {$yP+3.6*$s}] 0.5 [expr {$yS+1.2*$s}] 0.5] 0.8
    foreach x {6.0 7.2} {
        trunk [expr {$x*$s}] [expr {$yT3-1.6}] [expr {$yS+4.0}] [list [expr {$yS+3.6*$s}] 0.5 [expr {$yD+3.6*$s}] 0.5 \
            [expr {$yT0+1.3*$s}] 0.5 [expr {$yT1-1.3*$s}] 0.5 [expr {$yT2-1.3*$s}] 0.5 [expr {$yT3+1.3*$s}] 0.5] 0.8
    }
}
trunk 0 [expr {$yS-6.0}] [expr {$yK+6.0}] [list [expr {$yK+5.8}] 0.4 [expr {$yK-5.8}] 0.4 [expr {$yS+5.8}] 0.4 [expr {$yS-5.8}] 0.4] 0.8
trunk 0 [expr {$yT3+2.0}] [expr {$yT0+3.0}] [list [expr {$yG-1.3}] 0.5]

# output pole: one plate each way round, mirrored, so both eye nodes see one bottom plate.
# Each plate sits so that its bottom-plate strip stays 18.6 to 19.1 um from the axis.
set wCF 3.7
set cf [gen sky130_fd_pr__cap_mim_m3_1 w $wCF l $wCF]
set yCF [expr {$yL - 0.77}]
set xCF [expr {19.5 + $wCF/2.0}]
place $cf [expr {-$xCF}] $yCF
place $cf $xCF $yCF h
foreach s {-1 1} {
    set bottom [expr {$s < 0 ? $yOutn : $yOutp}]
    set top [expr {$s < 0 ? $yOutp : $yOutn}]
    V2 [expr {18.83*$s}] $bottom 0.5 0.5
    R metal3 [expr {18.58*$s}] [expr {$bottom-0.25}] [expr {19.08*$s}] [expr {$yCF-$wCF/2.0}]
    V2 [expr {($xCF+0.73)*$s}] $top
    V3 [expr {($xCF+0.73)*$s}] $top
    R metal4 [expr {($xCF+0.48)*$s}] [expr {$top-0.25}] [expr {($xCF+0.98)*$s}] $yCF
}

# gate pole: 214 ohm strips from the pads, plates across the gates
set rgate [gen sky130_fd_pr__res_high_po_5p73 w 5.73 l 2.5 nx 1]
set wCG 2.3
set cg [gen sky130_fd_pr__cap_mim_m3_1 w $wCG l $wCG]
set yRG [expr {$yP - 0.2}]
set yCG [expr {$yP + 10.0}]
# bottom-plate strip kept 23.43 to 23.91 um from the axis
set xCG [expr {23.91 + 0.73 - $wCG/2.0 - 1.64}]
place $rgate -27 $yRG
place $rgate 27 $yRG
place $cg [expr {-$xCG}] $yCG h
place $cg $xCG $yCG
foreach s {-1 1} {
    # gate bus of this side: the near top bus on the left is gp, the far one gn
    set gnear [expr {$yP+5.8}]
    set gfar [expr {$yP+6.6}]
    set own_bottom [expr {$s < 0 ? $yP-6.6 : $yP-5.8}]
    R metal2 [expr {10.8*$s}] [expr {$gnear-0.2}] [expr {($s < 0 ? 18.0 : 23.9)*$s}] [expr {$gnear+0.2}]
    R metal2 [expr {10.8*$s}] [expr {$gfar-0.2}] [expr {($s < 0 ? 23.9 : 18.0)*$s}] [expr {$gfar+0.2}]
    R metal2 [expr {10.8*$s}] [expr {$own_bottom-0.2}] [expr {18.0*$s}] [expr {$own_bottom+0.2}]
    set own_top [expr {$s < 0 ? $gnear : $gfar}]
    set other_top [expr {$s < 0 ? $gfar : $gnear}]
    trunk [expr {17.6*$s}] [expr {$own_bottom-0.2}] [expr {$yCG+0.25}] [list $own_top 0.4 $own_bottom 0.4] 0.5
    # strip to the gate trunk
    V12 [expr {27.0*$s}] [expr {$yRG-2.25}]
    R metal3 [expr {27.0*$s}] [expr {$yRG-2.5}] [expr {17.6*$s}] [expr {$yRG-2.0}]
    # own gate to the top plate, the other gate to the bottom plate
    V3 [expr {17.6*$s}] $yCG
    R metal4 [expr {17.35*$s}] [expr {$yCG-0.25}] [expr {($xCG-0.73)*$s}] [expr {$yCG+0.25}]
    V2 [expr {23.67*$s}] $other_top
    V3 [expr {23.67*$s}] $other_top
    R metal4 [expr {23.43*$s}] [expr {$other_top-0.25}] [expr {23.91*$s}] $yCG
}

# termination: six strips a side, turned so the pad ends face outwards, pads joined by bars
set rterm [gen sky130_fd_pr__res_high_po_5p73 w 5.73 l 4.02 nx 6]
set yTerm [expr {$yP + 11.2}]
foreach s {-1 1} {
    place $rterm [expr {42.0*$s}] $yTerm 90
    R metal1 [expr {44.5*$s}] [expr {$yTerm-18.37}] [expr {45.5*$s}] [expr {$yTerm+18.37}]
    R metal1 [expr {38.5*$s}] [expr {$yTerm-18.37}] [expr {39.5*$s}] [expr {$yTerm+18.37}]
    # pad to its gate strip
    V12 [expr {45.0*$s}] [expr {$yRG+2.25}]
    R metal3 [expr {45.0*$s}] [expr {$yRG+2.0}] [expr {27.0*$s}] [expr {$yRG+2.5}]
    V12 [expr {27.0*$s}] [expr {$yRG+2.25}]
    # centre tap to the dummy pair's gates
    foreach yb [list [expr {$yM+5.8}] [expr {$yM-5.8}]] {
        R metal2 [expr {10.8*$s}] [expr {$yb-0.2}] [expr {39.3*$s}] [expr {$yb+0.2}]
        V1 [expr {39.0*$s}] $yb 0.6 0.4
    }
}

# degeneration strip across the source trunks, zero capacitor below it
set rs [gen sky130_fd_pr__res_high_po_2p85 w 2.85 l 5.25 nx 1]
place $rs 0 $yRS 90
set wCS 15.8
set cs [gen sky130_fd_pr__cap_mim_m3_1 w $wCS l $wCS]
place $cs 0 $yCS
foreach s {-1 1} {
    V12 [expr {3.62*$s}] $yRS
    R metal3 [expr {3.4*$s}] [expr {$yRS-0.25}] [expr {5.2*$s}] [expr {$yRS+0.25}]
    V3 [expr {4.8*$s}] [expr {$yCS+10.5}]
}
set xCSb [expr {-0.73 + $wCS/2.0 + 1.4}]
R metal4 -5.05 [expr {$yCS+10.75}] -4.55 [expr {$yCS+$wCS/2.0-0.5}]
R metal4 4.55 [expr {$yCS+10.75}] [expr {$xCSb+0.24}] [expr {$yCS+10.25}]
R metal4 [expr {$xCSb-0.24}] [expr {$yCS+10.75}] [expr {$xCSb+0.24}] $yCS

# ---------------------------------------------------------------- small devices
# Single-finger devices with the gate contact at the bottom and their diffusions
# bottom-aligned at ybot. Drain (left column) and source (right column) rise to
# tracks above, the gate drops to tracks below; the rail net rises to the tap.
proc V14 {x y} { V1 $x $y 0.5 0.5; V2 $x $y 0.5 0.5; V3 $x $y 0.5 0.5 }
proc srow {kind ybot devices up down rail yrail} {
    set shift [expr {$kind eq "nfet" ? 0.155 : 0.18}]
    set padoff [expr {$kind eq "nfet" ? -0.275 : -0.32}]
    set span [dict create]
    foreach dev $devices {
        lassign $dev x w l d g s
        set cell [gen sky130_fd_pr__${kind}_01v8 w $w l $l nf 1 guard 0 topc 0]
        place $cell $x [expr {$ybot + $w/2.0 - $shift}]
        set dx [expr {$l/2.0 + 0.145}]
        foreach cx [list [expr {$x-$dx}] [expr {$x+$dx}]] net [list $d $s] {
            if {$net eq $rail} {
                R metal1 [expr {$cx-0.115}] [expr {$ybot+$w-0.2}] [expr {$cx+0.115}] $yrail
                continue
            }
            set ty [dict get $up $net]
            R metal1 [expr {$cx-0.115}] [expr {$ybot+$w-0.2}] [expr {$cx+0.115}] [expr {$ty+0.16}]
            V1 $cx $ty
            dict lappend span $net $cx
        }
        set ty [dict get $down $g]
        R metal1 [expr {$x-0.145}] [expr {$ybot+$padoff+0.115}] [expr {$x+0.145}] [expr {$ty-0.16}]
        V1 $x $ty
        dict lappend span "g:$g" $x
    }
    return $span
}
# a track spans its pins and any listed ends
proc tracks {span up down ends} {
    foreach key [dict keys $span] {
        set xs [dict get $span $key]
        if {[string match g:* $key]} { set net [string range $key 2 end]; set y [dict get $down $net]; set k "g:$net" } \
        else { set net $key; set y [dict get $up $net]; set k $net }
        if {[dict exists $ends $k]} { lappend xs {*}[dict get $ends $k] }
        R metal2 [expr {[tcl::mathfunc::min {*}$xs]-0.16}] [expr {$y-0.16}] [expr {[tcl::mathfunc::max {*}$xs]+0.16}] [expr {$y+0.16}]
    }
}

# bias: replica tail (16 units) around its reference diode (4 units)
set yB -85.0
u3row $yB DRRGRRD {R {vss trep gen_b} G {vss gen_b gen_b}} {trep -1.3 vss 0 gen_b 1.3} -45.0 -45.0 0
R metal2 -45.2 [expr {$yB+1.0}] -44.8 [expr {$yB+2.92}]

# nfets of the CTLE reference and the bias
set yN -114.0
set nup {calb -103.4 gen -102.8 det -102.2 pdb -101.6 nbias -101.0 iref -100.4 gen_b -99.8 cmref -99.2 srep -98.6 trep -98.0}
set ndown {cal_en -115.0 det -115.6 nbias -116.2 pd -116.8 pdb -117.4 repg -118.0}
set nspan [srow nfet $yN {
    {-52.0 1 0.15 calb cal_en vss}
    {-49.0 1 0.15 gen det vss}
    {-45.5 2 1 det nbias vss}
    {-42.0 1 0.15 pdb pd vss}
    {-38.5 2 1 nbias nbias vss}
    {-35.0 2 0.15 iref pdb nbias}
    {-32.0 1 0.15 iref pd vss}
    {-29.0 1 0.15 nbias pd vss}
    {-26.0 1 0.15 gen_b pd vss}
    {-22.0 10 0.15 cmref repg srep}
    {-19.0 7.5 0.15 srep pdb trep}
} $nup $ndown vss -97.2]
ptap -74.0 -16.0 -97.2
ptap -78.0 -16.0 -118.8

# pfets: CTLE and bias power-down switches, the detector pull-up and the calibration inverter
set yPf -146.0
set pup {calb -121.1 rgtop -121.7 det -122.3 pdb -122.9 nbias -123.5 iref -124.1 rgtop_b -124.7}
set pdown {cal_en -147.0 det -147.6 vss -148.2 pd -148.8}
set pspan [srow pfet $yPf {
    {-52.0 2 0.15 calb cal_en vdd}
    {-48.5 20 0.15 rgtop det vdd}
    {-41.0 0.42 8 det vss vdd}
    {-33.5 2 0.15 pdb pd vdd}
    {-30.5 4 0.15 nbias pd iref}
    {-27.0 10 0.15 rgtop_b pd vdd}
} $pup $pdown vdd -120.3]
R nwell -55.0 -150.1 -22.0 -119.8
ntap -54.4 -22.6 -120.3
ntap -54.4 -22.6 -149.6

# tracks run from their pins to the risers
tracks $nspan $nup $ndown {calb -56.0 gen 55.5 det -62.0 pdb -68.0 nbias -64.0 iref -70.0 gen_b {-35.0 62.0} cmref 46.0 trep -33.0
    g:cal_en -58.0 g:det -62.0 g:nbias -64.0 g:pd -66.0 g:pdb -68.0 g:repg 43.9}
tracks $pspan $pup $pdown {calb -56.0 rgtop 53.0 det -62.0 pdb -68.0 nbias -64.0 iref -70.0 rgtop_b 58.0
    g:cal_en -58.0 g:det -62.0 g:vss -72.0 g:pd -66.0}
proc riser {x y1 y2 taps} { trunk $x $y1 $y2 [concat {*}[lmap t $taps {list $t 0.4}]] 0.5 }
riser -56.0 -121.3 [expr {$yS-5.6}] [list [expr {$yS-5.8}] -103.4 -121.1]
riser -58.0 -147.2 [expr {$yD+6.0}] [list [expr {$yD+5.8}] [expr {$yD-5.8}] -115.0 -147.0]
riser -62.0 -147.8 -102.0 {-102.2 -115.6 -122.3 -147.6}
riser -64.0 -123.7 -99.75 {-101.0 -116.2 -123.5}
riser -66.0 -149.0 -116.6 {-116.8 -148.8}
riser -68.0 -123.1 -101.4 {-101.6 -117.4 -122.9}
riser -70.0 -124.3 -100.2 {-100.4 -124.1}
riser -72.0 -148.4 -118.6 {-148.2}
V12 -72.0 -118.8
# calibration lines out of the core rows
R metal2 -56.25 [expr {$yS-6.0}] -8.4 [expr {$yS-5.6}]
foreach yb [list [expr {$yD+5.8}] [expr {$yD-5.8}]] { R metal2 -58.25 [expr {$yb-0.2}] -8.4 [expr {$yb+0.2}] }
# replica tail and its diode to the bias nfets
riser -33.0 -98.2 [expr {$yB-1.1}] [list [expr {$yB-1.3}] -98.0]
riser -35.0 -100.0 [expr {$yB+1.5}] [list [expr {$yB+1.3}] -99.8]

# bias resistors: three load strips in series, the last two split, and the three reference strips
set yR -93.0
set rload [gen sky130_fd_pr__res_high_po_5p73 w 5.73 l 12.85 nx 3]
set r4 [gen sky130_fd_pr__res_high_po_5p73 w 5.73 l 8.92 nx 1]
set r5 [gen sky130_fd_pr__res_high_po_5p73 w 5.73 l 2.49 nx 1]
set rref [gen sky130_fd_pr__res_high_po_0p69 w 0.69 l 24.4 nx 1]
place $rload 24.0 $yR
place $r4 38.0 $yR
place $r5 46.0 $yR
foreach x {53.0 58.0 62.0} { place $rref $x $yR }
# rc1 at the bottom of strips 1 and 2, rc2 at the top of 2 and 3, rc3 from strip 3 to rc4
R metal1 17.79 [expr {$yR-8.2}] 24.0 [expr {$yR-7.7}]
R metal1 24.0 [expr {$yR+7.7}] 30.21 [expr {$yR+8.2}]
R metal1 32.0 -99.8 36.0 -99.1
# repg between rc4 and rc5
R metal1 40.0 -88.5 44.3 -88.0
R metal1 43.5 -90.0 44.3 -88.0
riser 43.9 -118.2 -89.55 {-118.0}
V12 43.9 -89.75
# cmref from rc5
R metal1 45.8 -96.0 46.2 -99.04
V1 46.0 -99.2
# reference strips: rgtop to gen, rgtop_b to rgmid, rgmid to gen_b
foreach x {53.0 58.0 62.0} { V12 $x -79.8 }
riser 53.0 -121.9 -79.8 {-121.7}
riser 58.0 -124.9 -79.8 {-124.7}
riser 62.0 -100.0 -79.8 {-99.8}
R metal1 52.8 -106.0 53.2 -102.64
V1 53.0 -102.8
R metal1 58.0 -106.6 62.0 -105.6
riser 55.5 -103.0 [expr {$yG-1.1}] [list [expr {$yG-1.3}] -102.8]
R metal2 7.6 [expr {$yG-1.6}] 55.75 [expr {$yG-1.0}]

# vdd spine
R metal4 49.75 -149.85 50.25 [expr {$yL+8.22}]
V12 10.0 [expr {$yL+7.97}]
R metal3 10.0 [expr {$yL+7.72}] 50.25 [expr {$yL+8.22}]
V3 50.0 [expr {$yL+7.97}]
V14 17.79 [expr {$yR+7.42}]
R metal4 17.79 [expr {$yR+7.17}] 50.0 [expr {$yR+7.67}]
foreach y {-120.3 -149.6} {
    R metal1 -23.0 [expr {$y-0.175}] 50.0 [expr {$y+0.175}]
    V14 50.0 $y
}

# centre tap divider: seven strips in series, vdd at strip 1, vcm between strips 2 and 3
set ydiv -138.0
set rdiv [gen sky130_fd_pr__res_high_po_2p85 w 2.85 l 7.355 nx 7]
place $rdiv 20.0 $ydiv
foreach k {0 1 2 3 4 5} {
    set x1 [expr {10.01 + 3.33*$k}]
    set yj [expr {$k % 2 == 0 ? $ydiv-4.9 : $ydiv+4.9}]
    R metal1 $x1 [expr {$yj-0.25}] [expr {$x1+3.33}] [expr {$yj+0.25}]
}
V14 10.01 [expr {$ydiv+4.68}]
R metal4 10.01 [expr {$ydiv+4.43}] 50.0 [expr {$ydiv+4.93}]
ptap 26.0 34.0 -146.2
R metal1 29.79 -146.2 30.19 [expr {$ydiv-4.9}]

# vcm: the left centre-tap bar down to the divider and the decap
V12 -39.0 [expr {$yTerm-18.1}]
R metal3 -39.25 -159.0 -38.75 [expr {$yTerm-18.1}]
R metal3 -39.25 -131.25 15.0 -130.75
R metal3 14.75 -133.05 15.25 -130.75
V12 15.0 [expr {$ydiv+4.9}]

# centre-tap decap, twelve plates; top plates to vcm above, bottom plates to vss below
set yDec -190.0
set decap [gen sky130_fd_pr__cap_mim_m3_1 w 28.7 l 28.7 nx 6 ny 2]
place $decap 0 $yDec
foreach k {0 1 2 3 4 5} {
    set xt [expr {-80.13 + 31.76*$k}]
    R metal4 [expr {$xt-0.26}] [expr {$yDec+30.0}] [expr {$xt+0.26}] [expr {$yDec+31.7}]
    set xb [expr {-64.38 + 31.76*$k}]
    R metal4 [expr {$xb-0.26}] [expr {$yDec-32.3}] [expr {$xb+0.26}] [expr {$yDec-30.0}]
    V14 $xb [expr {$yDec-32.0}]
}
R metal4 -80.5 [expr {$yDec+30.7}] 79.0 [expr {$yDec+31.7}]
R metal4 -64.7 [expr {$yDec-32.3}] 94.7 [expr {$yDec-31.0}]
V3 -39.0 [expr {$yDec+31.2}]
ptap -66.0 96.0 [expr {$yDec-32.0}]

# nbias hold capacitor, bottom plate to the vss strip under the nfets
set nbcap [gen sky130_fd_pr__cap_mim_m3_1 w 16 l 16]
place $nbcap -85.0 -100.0 h
V3 -64.0 -100.0
R metal4 -76.7 -100.25 -64.0 -99.75
R metal1 -95.0 -118.975 -77.0 -118.625
V14 -93.67 -118.8
R metal4 -93.91 -118.8 -93.43 -108.0

# vss: every tap strip joined in metal, core and tails to the bias row, the nfets, the divider and the decap
R metal1 -34.6 -81.6 -34.0 -77.2
R metal1 -50.2 -97.2 -49.8 -88.5
R metal1 -73.8 -118.8 -73.4 -97.2
R metal1 -98.0 -118.975 -95.0 -118.625
V12 -97.5 -118.8
R metal3 -97.75 [expr {$yDec-32.0}] -97.25 -118.8
R metal1 -98.0 [expr {$yDec-32.175}] -66.0 [expr {$yDec-31.825}]
V12 -97.5 [expr {$yDec-32.0}]
V1 30.0 -146.2
R metal2 29.8 -152.2 30.2 -146.2
R metal2 -97.75 -152.2 30.2 -151.8
V2 -97.5 -152.0

# ---------------------------------------------------------------- ports
proc pin {name layer x y} {
    box values [U [expr {$x-0.1}]] [U [expr {$y-0.1}]] [U [expr {$x+0.1}]] [U [expr {$y+0.1}]]
    label $name c $layer
    port make
}
pin inp metal1 -45.0 $yTerm
pin inn metal1 45.0 $yTerm
pin ep metal2 -20.0 $yOutp
pin en metal2 -20.0 $yOutn
pin iref metal3 -70.0 -110.0
pin pd metal3 -66.0 -130.0
pin cal_en metal3 -58.0 -130.0
pin cmref metal2 0.0 -99.2
pin nbias metal3 -64.0 -110.0
pin vdd metal4 50.0 0.0
pin vss metal1 -60.0 -118.8

select top cell
gds write $out/afe.gds
quit -noprompt
