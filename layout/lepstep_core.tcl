# device sizes that the netlist may still move
set xreref1_w 6
set xreref1_l 0.66
set xreref2_w 6
set xreref2_l 1.21
set xct_w 6.29
set xct_l 6.29
set xctune_w 6.74
set xctune_l 6.74
set xcout_w 13.66
set xcout_l 13.66
set xrload_w 2.6
set xrload_l 1.4
set xrout_w 10
set xrout_l 0.69
set xtune_w 20
set xrcouple_w 10
set xrcouple_l 0.885
set xrtune_w 10
set xrtune_l 2.04
set xrsense1_l 59.74
set xrsense2_l 32.17
set xrref1_l 75.83
set xrref2_l 16.08
set xrdeg1_l 25.25
set xrdeg2_l 25.25
set xrdrivec_l 33.7
set xrdrivet_l 33.7
set xrdriveo_l 64

gds readonly true
gds read build/layout/lepstep_pcells.gds
cellname create lepstep_core
load lepstep_core

# drawing helpers, in um from the current group origin
set origin_x 0
set origin_y 0

proc origin {x y} {
    global origin_x origin_y
    set origin_x $x
    set origin_y $y
}

proc rect {layer x1 y1 x2 y2} {
    global origin_x origin_y
    set left [expr {min($x1, $x2) + $origin_x}]
    set right [expr {max($x1, $x2) + $origin_x}]
    set bottom [expr {min($y1, $y2) + $origin_y}]
    set top [expr {max($y1, $y2) + $origin_y}]
    box $left $bottom $right $top
    paint $layer
}

proc place {cell name x y {orientation 0}} {
    global origin_x origin_y
    set x [expr {$x + $origin_x}]
    set y [expr {$y + $origin_y}]
    box $x $y $x $y
    if {$orientation == 0} {
        getcell $cell child 0 0 parent $x $y
    } else {
        getcell $cell $orientation child 0 0 parent $x $y
    }
    identify $name
}

# via stack from metal level bottom to top (6 is TopMetal1, 7 TopMetal2); the lower cuts
# sit 60 nm inside the metal, since magic leaves 5 nm that the via enclosure rules refuse
proc stack {bottom top x1 y1 x2 y2} {
    for {set level $bottom} {$level < $top} {incr level} {
        if {$level < 5} {
            rect metal$level $x1 $y1 $x2 $y2
            rect metal[expr {$level + 1}] $x1 $y1 $x2 $y2
            rect via$level [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
        } elseif {$level == 5} {
            rect via5 [expr {$x1 + 0.32}] [expr {$y1 + 0.32}] [expr {$x2 - 0.32}] [expr {$y2 - 0.32}]
            rect metal6 $x1 $y1 $x2 $y2
        } else {
            rect via6 $x1 $y1 $x2 $y2
        }
    }
}

# kit mos pcell with its sources (even strips) on a bus beside a tap row and its drains
# (odd strips) on a bus beyond the gate; dir 1 has the gate above the channel, -1 below.
# well none leaves the tap row out, to be drawn apart
proc mos {cell name x y fingers pitch length width dir {well psub}} {
    place $cell $name $x $y [expr {$dir > 0 ? 0 : "v"}]
    set active [expr {$x + 0.34 + ($fingers - 1) * $pitch + $length + 0.27}]
    set bar [expr {$y + $dir * ($width + 0.18)}]
    rect poly [expr {$x + 0.34}] $bar [expr {$active - 0.27}] [expr {$bar + $dir * 0.3}]
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set left [expr {$x + 0.07 + $strip * $pitch}]
        if {$strip % 2 == 0} {
            rect metal1 $left [expr {$y - $dir * 0.7}] [expr {$left + 0.16}] $y
        } else {
            rect metal1 $left [expr {$y + $dir * $width}] [expr {$left + 0.16}] [expr {$bar + $dir * 0.75}]
        }
    }
    set last [expr {$x + 0.07 + ($fingers - 1 + $fingers % 2) * $pitch + 0.16}]
    rect metal1 [expr {$x + 0.07 + $pitch}] [expr {$bar + $dir * 0.75}] $last [expr {$bar + $dir * 1.25}]
    rect metal1 [expr {$x - 0.2}] [expr {$y - $dir * 0.7}] [expr {$active + 0.2}] [expr {$y - $dir * 1.7}]
    if {$well == "nwell"} {
        rect nsd $x [expr {$y - $dir * 1.05}] $active [expr {$y - $dir * 1.55}]
        rect nsc [expr {$x + 0.17}] [expr {$y - $dir * 1.22}] [expr {$active - 0.17}] [expr {$y - $dir * 1.38}]
    } elseif {$well == "psub"} {
        rect psd $x [expr {$y - $dir * 1.05}] $active [expr {$y - $dir * 1.55}]
        rect psc [expr {$x + 0.17}] [expr {$y - $dir * 1.22}] [expr {$active - 0.17}] [expr {$y - $dir * 1.38}]
    }
}

# gate contact at the west end of a row's poly bar
proc gate {x bar dir} {
    rect poly [expr {$x - 0.8}] [expr {$bar - $dir * 0.05}] [expr {$x + 0.4}] [expr {$bar + $dir * 0.35}]
    rect pc [expr {$x - 0.68}] [expr {$bar + $dir * 0.07}] [expr {$x - 0.52}] [expr {$bar + $dir * 0.23}]
    rect metal1 [expr {$x - 0.8}] [expr {$bar - $dir * 0.05}] [expr {$x - 0.4}] [expr {$bar + $dir * 0.35}]
}

# segments of a folded driver resistor, counted as layout/pcells.py counts them
proc folds {length} {
    return [expr {2 * int(ceil($length / 32.2))}]
}

# substrate tie along a ring or row, contacts 0.12 um inside its edges
proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}

proc name {text layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $text c $layer
}

proc pin {text layer x1 y1 x2 y2} {
    name $text $layer $x1 $y1 $x2 $y2
    port make
}

# an hbt emitter bar on Metal2 up to TopMetal2, with TopMetal1 wide enough for TopVia2
proc emitter {x1 y1 x2 y2} {
    stack 2 5 $x1 $y1 $x2 $y2
    stack 5 7 $x1 [expr {$y1 - 0.18}] $x2 [expr {$y2 + 0.18}]
}

# input stage: the q1 halves share the ring on their axis, xq1 flipped so that both
# collectors face it; q2 flipped so that its collector faces the interstage capacitor
origin 48 87
place npn13G2_nx10 xq1b 0 -3.33
place npn13G2_nx10 xq1 0 3.33 v
place npn13G2_nx10 xq2 24 0 v
place cmim_18 xcin -30 -27
place npn13G2_nx2 xqref1 0 -9.54
place rsil_reref1 xreref1 7 -16

# q1 collectors joined between the halves, on to the cascode emitter
rect metal1 -0.925 -2.31 17.575 2.31
rect via1 11 -0.6 17.4 0.6
rect metal2 11 -0.77 25 0.77
name xinput_q1c metal2 19.5 -0.77 21.5 0.77

# shared emitter strap, one connection for each q1 half
rect metal7 -1.5 -4.8 17.6 4.8
rect metal7 -48 -2.5 -1.5 2.5
pin e1 metal7 -48 -2.5 -45 2.5
emitter -0.9 2.56 17.55 4.115 ;# xq1
emitter -0.9 -4.115 17.55 -2.56 ;# xq1b

# base feed, equal lengths from the centre of the bar to both halves
rect metal1 -6 4.35 -0.975 4.59
rect metal1 -6 -4.59 -0.975 -4.35
rect metal1 -6 -4.59 -4.8 4.59
stack 1 5 -7.8 -1 -4.8 1
name vb1 metal1 -6 -1 -4.8 1

# dc block, lg on its top plate
rect metal6 -36 -22 -29.5 -14
stack 6 7 -35.5 -21.5 -31.5 -14.5
rect metal7 -48 -22 -31 -14
pin lg metal7 -48 -22 -45 -14
rect metal5 -13 -10 -6.4 -8
rect metal5 -8.4 -10 -6.4 1

# cascode collector down to the interstage capacitor, and up to c1 on the north edge
rect metal1 28 -5.4 36 -1.02
stack 1 6 28 -5.4 36 -3.6
rect metal6 28 -9 36 -3.6
stack 6 7 29.5 -7.5 34.5 -3.8
rect metal7 29.5 -7.5 34.5 53
pin c1 metal7 29.5 50 34.5 53

# cascode base up to its capacitor and resistor; the bar's top edge stays 0.22 um below the
# standby sink's source strip, the Metal1 space beside a wide line over a long run (M1.e)
rect metal1 23.025 1.02 41.625 4.96
stack 1 6 24 3.3 41 4.96
rect metal6 24 3.3 41 12
rect metal1 23.1 4.96 24.1 13
rect metal1 16 12.6 24.1 13
name xinput_cb metal1 23.1 6 24.1 8
place cmim_26 xccb 18.5 11
place rsil_1x28 xrcb 16 13
rect metal1 16 41.07 17 43
stack 1 6 15.5 43 18 48.5
rect metal6 15.5 43 18 53

# c1 load resistor, at the foot of the c1 wire
place rppd_3p5x3 xrc1 32 42
rect metal1 32 39.3 35.5 41.87
stack 1 7 31.6 39.3 34.4 41.5
rect metal1 32 45.13 35.5 47
stack 1 6 31 45.5 35 48.5
rect metal6 31 45.5 35 53

# input stage reference: collector and base up between q1 and q2, emitter to its resistor
rect metal1 2.7 -8.52 19 -8.08
stack 1 3 18.4 -8.6 19 -8
rect metal3 18.4 -8.6 19 11.6
name xbias_ref1 metal1 3.5 -8.52 6 -8.08
rect metal1 2.8 -10.8 20.2 -10.56
stack 1 3 19.6 -10.9 20.2 -10.3
rect metal3 19.6 -10.9 20.2 14.2
name xbias_base1 metal1 10 -10.8 12 -10.56
rect metal2 2.7 -10.3 9 -9.6
rect metal2 7 [expr {min(-10.3, -16 + $xreref1_l + 0.02)}] 9 [expr {max(-9.6, -16 + $xreref1_l + 0.38)}]
rect via1 7.1 [expr {-16 + $xreref1_l + 0.1}] [expr {6.9 + min($xreref1_w, 2)}] [expr {-16 + $xreref1_l + 0.3}]
name xbias_eref1 metal2 4 -10.3 6 -9.6
rect metal1 7.5 -17 10 -16.07
stack 1 5 7.5 -18 10 -17

# vb1 isolation resistor, north of q1
place rsil_0p5x27_s4 xriso1 -6 10.9 90
rect metal1 -7.8 8 -6.07 8.5
stack 1 3 -7.8 7.9 -7 8.6
rect metal3 -7.8 0.5 -7 8.6
rect metal1 -7.8 10.4 -6.07 10.9
stack 1 3 -7.8 10.3 -7 11
rect metal3 -7.8 10.3 19 11

# ring ties: q1 on its east side, q2 on its east side, both to the ground spine
# magic reports that these ties and the pcell rings under them disagree on pSD; the
# written gds passes the kit's deck
ptap 19.3 -5.8 19.8 5.8
rect metal1 19.3 -6.8 19.8 5.8
rect metal1 19.3 -6.8 22 -6
stack 1 5 21 -6.8 22 -6
rect metal5 8 -6.8 46.5 -6
rect metal5 7.5 -18 10 -6
ptap 43.3 -3.2 43.8 2.7
rect metal1 43.3 -3.2 46.5 2.7
stack 1 5 44.5 -3.2 46.5 2.7

# interstage
origin 74 63
place cmim_12 xcc 0 0
rect metal6 2 2 4.5 15.5
rect metal5 5 -0.6 16.6 0.6

# output stage: the q3 row and the q4 row share a ring row
origin 98 51
place npn13G2_nx10 xq3 0 0
place npn13G2_nx10 xq3b 22.45 0
place npn13G2_nx2 xqref2 44.9 0
place npn13G2_nx10 xq4 0 6.21
place npn13G2_nx10 xq4b 22.45 6.21
place npn13G2_nx10 xq4c 44.9 6.21

# q3 collectors up to the three cascode emitters
rect metal1 17.5 1.02 21.55 1.46
rect via1 1.06 1.08 6.94 1.4
rect metal2 1 1.02 7 5.6
rect via1 23.51 1.08 29.39 1.4
rect metal2 23.45 1.02 29.45 5.6
rect via1 38.06 1.08 39.94 1.4
rect metal2 38 1.02 50.5 1.5
rect metal2 44.5 1.02 50.5 5.6
name xoutput_q3c metal2 2 2 6 3

# q3 emitters down to e2
emitter -0.9 -0.785 17.55 0.77
emitter 21.55 -0.785 40 0.77
rect metal7 -0.9 -1 40 1
rect metal7 19 -51 24 -1
pin e2 metal7 19 -51 24 -48

# q3 bases joined and fed from the west
rect metal1 17.6 -1.26 21.5 -1.02
rect metal1 -3.5 -1.26 -0.975 -1.02
rect metal1 -9.4 -1.6 -3.5 -0.7
stack 1 5 -9.4 -2 -7 -0.4
rect metal5 -9.4 -2 -7.4 12
name vb2 metal1 -6 -1.6 -4 -0.7

# cascode bases joined, down to their capacitor and resistor
rect metal1 17.6 4.95 21.5 5.19
rect metal1 40.05 4.95 43.95 5.19
rect metal1 -6.5 4.95 -0.975 5.19
stack 1 3 -6.5 4.3 -4.5 5.9
name xoutput_cb2 metal1 -4.4 4.95 -1.5 5.19

# cascode collectors out to c2 on the east edge
rect metal1 17.5 7.23 21.55 7.67
rect metal1 39.95 7.23 44 7.67
foreach x {0.1 18.5 41 60.4} {
    rect metal1 $x 7.23 [expr {$x + 2}] 9
    stack 1 7 $x 8 [expr {$x + 2}] 10.4
}
rect metal7 0.1 8 87 11
pin c2 metal7 84 8 87 11

# ring tie on the west side, above the cascode base feed
ptap -3.15 6.4 -2.65 9.5
rect metal1 -6 6.4 -2.65 8.5
stack 1 5 -6 6.5 -3.6 8.5

# output stage reference, its emitter resistor beside it
rect metal1 47.6 1.02 51.8 1.46
stack 1 3 51 1 51.8 1.5
rect metal3 51 -43 51.8 1.5
name xbias_ref2 metal1 48 1.02 50 1.46
rect metal1 47.7 -1.26 53.1 -1.02
stack 1 3 52.3 -1.3 53.1 -0.98
rect metal3 52.3 -45.2 53.1 -0.98
name xbias_base2 metal1 50 -1.26 51.5 -1.02
rect metal2 47.6 -0.5 58 0.2
place rsil_reref2 xreref2 56 -3.5
rect metal2 56 [expr {min(-0.5, -3.5 + $xreref2_l + 0.02)}] 58 [expr {max(0.2, -3.5 + $xreref2_l + 0.38)}]
rect via1 56.1 [expr {-3.5 + $xreref2_l + 0.1}] [expr {55.9 + min($xreref2_w, 2)}] [expr {-3.5 + $xreref2_l + 0.3}]
name xbias_eref2 metal2 48 -0.5 49.5 0.2
rect metal1 56.5 -4.5 59 -3.57
stack 1 5 56.5 -5.5 59 -4.5
rect metal5 56.5 -9 59 -4.5

# c2 tuning capacitors under the east end of the c2 bar
# both hang from the bar, so a resize moves only their lower and outer edges
origin 0 0
place cmim_tune xctune 163.8 [expr {56.8 - $xctune_l}]
place cmim_ct xct [expr {182.5 - $xct_w}] [expr {56.8 - $xct_l}]
rect metal6 165 [expr {56.8 - $xctune_l / 2}] 168 62
stack 6 7 165 59.3 168 61.7
rect metal6 [expr {181 - $xct_w / 2}] [expr {56.8 - $xct_l / 2}] [expr {184 - $xct_w / 2}] 62
stack 6 7 [expr {181 - $xct_w / 2}] 59.3 [expr {184 - $xct_w / 2}] 61.7

# tuning and coupling switches on one ground bus
set tune_fingers [expr {round($xtune_w / 4)}]
mos nmos_tune xtune 162.3 39.2 $tune_fingers 0.51 0.13 4 1 none
gate 162.3 43.38 1
mos nmos_16x4 xswitch 174.5 36.6 16 0.51 0.13 4 -1 none
gate 174.5 32.42 -1
rect metal1 162.1 37.3 183.2 38.5
ptap 162.3 37.65 183 38.15
stack 1 5 163.5 37.5 183.4 38.5

# the bus reaches vss at both ends: the east spine, and xcref2's bottom plate beside
# the tuning switch
rect metal5 162 37.5 163.5 38.5

# tuning series resistor from the drains up into the capacitor's bottom plate, the
# drain pad widened under its whole foot
place rppd_tune xrtune 162.3 45.93
rect metal1 162.88 44.13 [expr {162.3 + $xrtune_w}] 45.8
stack 1 2 162.9 44.2 [expr {162.2 + $xrtune_w}] 45.75
name xswitch_plate_switch metal2 166 44.2 168 45.75
set tune_head [expr {46.06 + $xrtune_l}]
rect metal1 162.32 $tune_head [expr {162.28 + $xrtune_w}] [expr {$tune_head + 1.8}]
stack 1 5 163.3 [expr {$tune_head + 0.1}] [expr {161.2 + $xrtune_w}] [expr {$tune_head + 1.8}]
rect metal5 163.3 [expr {$tune_head + 0.1}] [expr {161.2 + $xrtune_w}] [expr {57.3 - $xctune_l}]
name xswitch_plate metal5 164 [expr {$tune_head + 0.4}] 166 [expr {$tune_head + 1.4}]

# coupling series resistor, its top head on the drain bus and its foot on tert
place rppd_couple xrcouple [expr {178.73 - $xrcouple_w / 2}] [expr {31.07 - $xrcouple_l}]
rect metal1 [expr {178.75 - $xrcouple_w / 2}] 27.4 [expr {178.71 + $xrcouple_w / 2}] [expr {30.94 - $xrcouple_l}]
name xswitch_tert_switch metal1 176 31.2 178 31.5
stack 1 7 174.5 27.4 182.6 29.6
rect metal7 174.5 27.4 185 29.6
rect metal7 180 27.4 185 32.2
pin tert metal7 182 29.2 185 32.2

# range pin on the east edge, its run west to the driver on Metal4 just north of the
# ground bus
rect metal7 180 40 185 42.1
stack 4 7 180.2 40 182.6 42.1
pin range metal7 182 40 185 42.1
rect metal4 180.2 38.76 180.6 40
rect metal4 123.2 38.76 180.6 39.16

# drive lines in from the driver on Metal2; drive_o climbs to the output gate resistor
# on Metal3 west of the ground bus
rect metal2 158 28.55 163.1 28.95
rect metal2 158 28.55 158.4 30.31
rect metal2 159 30.63 159.4 33.35
rect metal2 159 32.95 161.5 33.35
stack 2 3 155 29.29 155.5 29.79
rect metal3 155 29.29 155.4 35.6
rect metal3 155 35.2 162 35.6
rect metal3 161.6 35.2 162 60.4
rect metal3 161.6 59.7 167.1 60.4
stack 1 3 166.6 59.7 167.1 60.3

# tuning gate resistor, its far head on the gate contact
place rppd_0p5x9 xrtgate 161 33.4
stack 1 2 161 32.95 161.5 33.35
rect metal1 161.02 42.53 161.9 43.73
name xswitch_tgate metal1 161.02 42.53 161.48 42.83

# coupling gate resistor, its far head up to the gate contact
place rppd_0p5x9 xrgate 163.2 29 90
stack 1 2 162.6 28.55 163.1 28.95
rect metal1 172.33 28.52 172.63 32.47
rect metal1 172.33 32.07 174.1 32.47
name xswitch_gate metal1 172.33 29.5 172.63 31

# output switch at the sec pin
# its source is mo, so its tap row stands apart from the sec bus
mos nmos_20x4 xoutsw 169 65.1 20 0.51 0.13 4 1 none
gate 169 69.28 1
ptap 168.8 62.35 179.7 62.85
rect metal1 168.8 62.3 183.1 62.9
stack 1 5 181.2 62.3 183.1 62.9
foreach layer {metal1 metal2 metal3 metal4} {
    rect $layer 169 63.4 182.5 64.4
}
stack 1 4 169 63.4 179.5 64.4
rect metal1 180 63.4 182.5 66.8
stack 1 7 180 64.2 182.5 66.8
rect metal7 180 64.2 185 67.2
pin sec metal7 182 64.2 185 67.2
rect metal1 169.58 70.03 178.92 72.6
stack 1 6 170 70.4 178.5 72.6
name mo metal1 170 70.1 172 70.5

# output gate resistor, its far head on the gate contact
place rppd_0p5x9 xrogate 166.6 60.2
rect metal1 166.62 69.33 168.6 69.63
name xswitch_ogate metal1 167.2 69.33 168 69.63

# output resistor, sec at its foot and mo at its top
place rppd_out xrout [expr {165.29 - $xrout_l}] 72.6 90
set rout_foot [expr {72.62 - $xrout_w}]
rect metal2 [expr {164.66 - $xrout_l}] [expr {min(63.4, $rout_foot)}] [expr {165.16 - $xrout_l}] [expr {max(64.4, $rout_foot + 0.8)}]
stack 1 2 [expr {164.66 - $xrout_l}] $rout_foot [expr {165.16 - $xrout_l}] [expr {$rout_foot + 0.8}]
rect metal2 [expr {164.66 - $xrout_l}] 63.4 169.2 64.4
rect metal2 165.42 71.78 170.2 72.58
stack 1 2 165.42 71.78 165.92 72.58

# dc block over the switch
place cmim_out xcout 168.1 75.5
rect metal6 170 70.4 178.5 77.5
rect metal5 178 [expr {75 + $xcout_l}] 182.3 93
stack 5 7 178 90.6 182.5 93
rect metal7 178 90.6 185 93.6
pin out metal7 182 90.6 185 93.6

# plate bias between the c2 bar and the vcc rail
place rhigh_0p5x36 xrhalf1 97.6 78.6 90
place rhigh_0p5x36 xrhalf2 97.6 76.6 90
stack 1 7 95 77.9 97 80
rect metal7 94 77.9 97 80
rect metal1 95 78.12 97.45 78.58
stack 1 5 95 75.6 97 76.9
rect metal5 94 75.6 97 76.9
rect metal1 95 76.12 97.45 76.58
rect metal1 133.75 75.2 134.01 78.58
rect metal1 116.47 75.2 134.01 75.5
name xswitch_half metal1 125 75.2 127 75.5

# plate resistor just above the c2 bar, so that the long run is on half and the plate
# wire only drops past the bar's east end into the capacitor's bottom plate
place rppd_0p5x38 xrplate 116.9 63.6 90
rect metal1 116.47 63.12 116.77 75.5
stack 1 2 155 63.1 155.45 63.6
rect metal2 155 63.1 163.3 63.5
rect metal2 162.9 56 163.3 63.5
stack 2 5 162.8 56 163.7 57

# primary load on the last cascode collector tap
place rppd_load xrload [expr {160.6 - $xrload_w}] 62.6
rect metal1 158.4 61 160.4 62.47
stack 1 3 [expr {160.6 - $xrload_w}] [expr {62.73 + $xrload_l}] 160.6 [expr {64.93 + $xrload_l}]
stack 3 7 158 [expr {max(64.3, 62.73 + $xrload_l)}] 163.1 [expr {max(66.5, 64.93 + $xrload_l)}]
rect metal7 156 [expr {max(64.3, 62.73 + $xrload_l)}] 163.1 82.5

# north side: input stage reference capacitors over its compensation resistor
origin 0 0
place cmim_36p5 xcref1 4 97.5
place cmim_18 xcbypass1 44.5 97.5
place rsil_0p5x27_s40 xrref1 6 101
rect metal6 40.2 105 45 109
rect metal6 48 93 56 98.5
stack 3 6 48 93 56 95.4
rect metal3 48 95 49 98
rect metal3 4.6 97.3 41 98
rect metal1 37.22 97.3 37.68 100.93
stack 1 3 36.9 97.3 38 98
rect metal3 5.5 100.6 68.2 101.2
stack 1 3 5.5 100 6.48 100.93
stack 3 5 50 100.6 53 102.6
rect metal5 10 134 30 140

# north side: supply decoupling over a tied ground plane
# the top plates stop 3 um short of the vcc rail, since each reaches vcc through
# its damping resistor below it
place cmim_40 xdec1 95 93.5
place cmim_40 xdec2 136.5 93.5
rect metal5 135.5 92.9 136 134.1
rect metal5 94.4 134 177.1 136.5
foreach y {100 105 110 115 120 125 130} {
    rect metal1 97 $y 178 [expr {$y + 3}]
    ptap 97 [expr {$y + 1.25}] 178 [expr {$y + 1.75}]
    foreach x {100 120 140 160 175} {
        stack 1 5 $x $y [expr {$x + 2}] [expr {$y + 3}]
    }
}

# damping resistors: top plate down to the far head, the near head to vcc on TopMetal2
foreach {resistor x} {xrdec1 105 xrdec2 140} {
    place rppd_20x2 $resistor $x 84
    rect metal1 [expr {$x + 1}] 86.13 [expr {$x + 19}] 89
    stack 1 6 [expr {$x + 1}] 87 [expr {$x + 19}] 89
    rect metal6 [expr {$x + 1}] 87 [expr {$x + 19}] 94.5
    rect metal1 [expr {$x + 1}] 80 [expr {$x + 19}] 83.87
    stack 1 7 [expr {$x + 1}] 80 [expr {$x + 19}] 82
}
rect metal7 92 79.5 159 82.5

# north rails, vcc on TopMetal1 over vss on Metal5
rect metal6 0 136 185 140
rect metal5 0 136 185 140
stack 6 7 104 136.5 114 140
pin vcc metal7 104 136.5 114 140

# supply spine between the stages, vcc on TopMetal2 over vss on Metal5
rect metal7 92 0 94.5 140
rect metal5 92 0 94.5 140
stack 6 7 92 0.2 94.5 3.8
stack 6 7 92 136.2 94.5 139.8

# the east spine steps 0.2 um in beside xcbypass2, whose wide plate asks for 0.6 um
rect metal5 183.2 0 185 26
rect metal5 183 26 185 140

# south side: supply decoupling over the bias multiplier
place cmim_40 xdec3 1.5 5.5
place cmim_40 xdec4 46 5.5
rect metal6 0 0 94.5 4
rect metal5 0 0 185 4
rect metal6 2 3 41 7
rect metal6 46.5 3 85.5 7
rect metal5 2 3 41 6
rect metal5 46.5 3 85.5 6
rect metal6 40 15 47.5 23
stack 1 6 42.6 17.2 44.9 20.8
foreach y {30 35 40} {
    rect metal1 2 $y 86 [expr {$y + 3}]
    ptap 2 [expr {$y + 1.25}] 86 [expr {$y + 1.75}]
    foreach x {15 55 65} {
        stack 1 5 $x $y [expr {$x + 2}] [expr {$y + 3}]
    }
}

# pmos multiplier, two rows: each leg's halves sit diagonally about the diode's halves
mos pmos_l1_26x4 xmleg1a 8 22 26 1.38 1 4 1 nwell
mos pmos_l1_5x4 xmdiodea 44.98 22 5 1.38 1 4 1 nwell
mos pmos_l1_25x4 xmleg2a 52.91 22 25 1.38 1 4 1 nwell
mos pmos_l1_26x4 xmleg2b 8 16 26 1.38 1 4 -1 nwell
mos pmos_l1_5x4 xmdiodeb 44.98 16 5 1.38 1 4 -1 nwell
mos pmos_l1_25x4 xmleg1b 52.91 16 25 1.38 1 4 -1 nwell
rect metal1 7.8 16.7 88.7 21.3
rect nwell 6.5 9.4 88.2 28.6

# leg gates bridged over the diode's bar, contacted at the west end
rect poly 43.54 26.18 43.84 27
rect poly 43.54 26.7 53.55 27
rect poly 53.25 26.18 53.55 27
rect poly 43.54 11 43.84 11.82
rect poly 43.54 11 53.55 11.3
rect poly 53.25 11 53.55 11.82
gate 8 26.18 1
gate 8 11.82 -1

# diode gates onto their own drains
rect pc 47.81 26.25 47.97 26.41
rect metal1 46.43 26.2 49.35 26.46
rect pc 47.81 11.59 47.97 11.75
rect metal1 46.43 11.54 49.35 11.8

# iref: diode drains, joined over the diode, out to the west edge
stack 1 2 47.5 26.93 50 27.43
stack 1 2 47.5 10.57 50 11.07
rect metal2 47.5 9.5 50 27.43
rect metal2 6 9.5 50.5 10
rect metal2 6 9.5 6.6 49
rect metal2 0.5 48 6.6 49
stack 2 7 0.5 48 3.5 51
pin iref metal7 0 48 3.5 51

# mirror: leg gate contacts up the west side to the standby devices
stack 1 2 7.1 26 7.7 26.7
stack 1 2 7.1 11.4 7.7 12.1
rect metal2 7.1 11.4 7.7 48.2
name xbias_mirror metal2 7.1 33 7.7 35

# mirror also leaves the east end of the upper row's bar, on Metal4 to the range driver
rect poly 87.37 26.18 88.6 26.48
rect poly 88.1 26.1 88.6 26.6
rect pc 88.27 26.27 88.43 26.43
stack 1 4 88.1 26.1 88.6 26.6
rect metal4 88.1 26.1 110.95 26.6

# ref1: leg drains up the west side to the input stage reference
stack 1 3 20 26.93 24 27.43
rect metal3 4.6 26.9 24 27.5
stack 1 3 70 10.57 74 11.07
rect metal3 70 7.4 74 11.07
rect metal3 4.6 7.4 74 8
rect metal3 4.6 7.4 5.2 98

# ref2: leg drains up to a Metal4 run along the band's south edge
stack 1 4 75 26.93 79 27.43
rect metal4 75 26.93 79 45.8
stack 1 4 30 10.57 32 11.07
rect metal4 30 10.57 31 45.8
rect metal4 30 45.2 149.8 45.8

# standby devices between the multiplier's decoupling and xcin: the nmos row over the
# ground plane's top row, the pmos row and the pass device in one n-well above it
place pmos_10 xpass 8.6 47.6
place pmos_1 xoff 10.4 47.6
place pmos_1 xenp 12 47.6
place nmos_0p5 xenn 12 43.6
place nmos_1 xpd1 9.6 43.6
place nmos_1 xpd2 31.6 43.6
rect nwell 8.2 47 13.3 58
foreach x {9.6 12 31.6} {
    rect metal1 [expr {$x + 0.07}] 43 [expr {$x + 0.23}] 43.7
}

# pmos sources to a supply bus, fed up between the decoupling capacitors
rect metal1 10.98 48.5 11.14 49.3
rect metal1 12.07 48.5 12.23 49.3
rect metal1 9.8 49.2 44.3 50.2
rect nsd 9.9 49.45 13 49.95
rect nsc 10.07 49.62 12.83 49.78
stack 1 3 43.3 49.2 44.3 50.2
rect metal3 43.3 20.8 44.3 50.2

# pass device: iref on its west strip, mirror on its east strip with xoff's drain
rect metal1 6 48.5 8.83 48.9
stack 1 2 6 48.4 6.6 49
rect metal1 9.18 47.7 10.63 48.2
stack 1 2 9.5 47.7 10.1 48.2
rect metal2 7.1 47.7 10.1 48.2

# en on xoff's and the inverter's gates
rect poly 10.74 46.85 10.87 47.5
rect poly 12.34 44.2 12.47 47.5
rect poly 10.74 46.85 12.47 47.15
rect poly 11.33 46.8 11.83 47.3
rect pc 11.5 46.97 11.66 47.13
stack 1 2 11.33 46.8 11.83 47.3
rect metal2 11.33 46.8 11.83 54.6
rect metal2 0.5 54 11.83 54.6
stack 2 7 0.5 54 3.5 57
pin en metal7 0 54 3.5 57

# en_b from the inverter's drains to the pass and pull-down gates
rect metal1 12.58 44 12.74 47.7
stack 1 2 12.58 45.95 13.08 46.45
rect poly 8.94 46.2 9.07 47.5
rect poly 9.94 44.7 10.07 46.2
rect poly 31.94 44.7 32.07 46.2
foreach x {8.6 9.6 31.6} {
    rect poly [expr {$x + 0.15}] 45.95 [expr {$x + 0.65}] 46.45
    rect pc [expr {$x + 0.32}] 46.12 [expr {$x + 0.48}] 46.28
    stack 1 2 [expr {$x + 0.15}] 45.95 [expr {$x + 0.65}] 46.45
}
rect metal2 8.75 45.95 32.25 46.45
name xbias_en_b metal2 20 45.95 22 46.45

# pull-down drains onto the ref1 riser and the ref2 run
stack 1 3 10.18 43.9 10.7 44.4
rect metal3 4.6 43.9 10.7 44.4
rect metal1 32.18 44.5 32.34 45.7
stack 1 4 32.18 45.2 32.7 45.7

# standby sink north of q2, its drain in the gap between the q1 and q2 rings
# the channel sits as low as the source contact's Metal1 space to the cascode base bar
# (0.22 um, M1.e) allows, and the drain 1.21 um from q1's TRANS, to keep the q1c stub short
place nmos_l10_0p15 xsink 68.35 92.16
stack 1 2 68.35 92.06 68.85 92.56
rect metal2 68.35 87.7 68.85 92.56

# source and its tap onto q2's ring tie
rect metal1 78.8 92.18 92.3 92.68
ptap 80 92.18 82 92.68
rect metal1 91.5 89.5 92.3 92.68

# en_b from the bias block's run, up between the rings to the gate
rect metal2 32.25 45.95 70.75 46.45
stack 2 3 70.25 45.95 70.75 46.45
rect metal3 70.25 45.95 70.75 93.05
rect poly 70.25 92.5 70.75 93.05
rect pc 70.42 92.72 70.58 92.88
stack 1 3 70.25 92.55 70.75 93.05

# south side: cascode base capacitor over the vb2 isolation resistor
place cmim_26 xccb2 88 5.5
rect metal5 88 3 114 6
place rsil_0p5x27_s4 xriso2 92 44 180
rect metal1 89.12 44.07 89.58 49.1
rect metal1 91.52 44.07 91.98 45
stack 1 4 91.3 45 92.3 46
rect metal3 93 35 93.8 55.3
rect metal3 93 35 99 35.8
stack 3 6 96 32.6 99 35.8
rect metal6 96 30 99 35.8
place rsil_1x28 xrcb2 95 6
stack 1 3 95 34 96 35.8
rect metal1 88.2 5.6 95.98 6
rect metal1 88.2 5.6 88.7 21.3

# south side: output stage reference capacitors over its compensation resistor
place cmim_36p5 xcref2 125.5 5.5
place cmim_18 xcbypass2 164 5.5
place rsil_0p5x27_s40 xrref2 127 9
rect metal5 127 3 160 6
rect metal6 161.5 15 164.7 19
rect metal6 143 41 149.4 45.3
stack 3 6 143 43.7 149.4 45.3
stack 3 4 149 7.2 149.8 8
rect metal4 149 7.2 159.2 8
stack 1 4 158.22 7.2 159.2 8
rect metal1 158.22 7.2 158.68 8.93
rect metal3 126.5 5.8 166 6.4
stack 1 3 126.5 5.8 127.48 6.6
rect metal1 127.02 5.8 127.48 8.93
stack 3 5 164 5.8 166 7.8
stack 3 4 149 45.2 149.8 45.8

# range driver under xccb2, between the output stage's south capacitors: the dividers
# hang from y 22.4 with their terminals on top, the nmos row stands over them with its
# drains up and the pmos row over that with its drains down, so each drain link is one
# Metal1 strap across the channel; the rppd resistors lie in the free band to the north
origin 0 0

# dividers at 0.8 um within a resistor and 1.4 um between resistors, since a shorter
# resistor's far head must not sit beside a longer one's salicide block
set x 98.2
foreach {resistor cell} {xrref1 rhigh_ref1 xrref2 rhigh_ref2 xrsense2 rhigh_sense2 xrsense1 rhigh_sense1} {
    place $cell $resistor $x 22.4 v
    set first($resistor) $x
    set x [expr {$x + ([folds [set ${resistor}_l]] - 1) * 0.8}]
    set last($resistor) $x
    set x [expr {$x + 1.4}]
}

# gate generators by the sink's x, each replica 1.53 um west of its sink
set sinks {113.4 117.2 121}
lassign $sinks sinko sinkc sinkt
foreach {replica sink source} {xreplicao xsinko xsourceo xreplicac xsinkc xsourcec xreplicat xsinkt xsourcet} x $sinks {
    mos nmos_0p5 $replica [expr {$x - 1.53}] 25.2 1 0.51 0.13 0.5 1
    mos nmos_l1_1p3 $sink $x 25.2 1 1.38 1 1.3 1
    mos pmos_l1_4 $source $x 37 1 1.38 1 4 -1 nwell
}

# rest of the nmos row: the pair's diodes, and one bus with its tap under the whole row
mos nmos_l1_1 xnref 101.5 25.2 1 1.38 1 1 1
mos nmos_l1_1 xnsense 106.1 25.2 1 1.38 1 1 1
rect metal1 101.3 23.5 [expr {$sinkt + 1.81}] 24.5
ptap 101.5 23.65 [expr {$sinkt + 1.6}] 24.15

# rest of the pmos row: the reference switch, the pair and the tail, whose gate shares
# the sources' bar on mirror
mos pmos_1 xrefsw 100.2 37 1 0.51 0.13 1 -1 nwell
gate 100.2 35.82 -1
mos pmos_l0p5_5x4 xpref 101.8 37 4 0.88 0.5 5 -1 none
mos pmos_l0p5_5x4 xpsense 106.4 37 4 0.88 0.5 5 -1 none
mos pmos_l1_4 xtail 111 37 1 1.38 1 4 -1 nwell
set row_end [expr {$sinkt + 1.68}]
rect metal1 110.8 37.7 [expr {$row_end + 0.2}] 38.7
rect nsd 111 38.05 $row_end 38.55
rect nsc 111.17 38.22 [expr {$row_end - 0.17}] 38.38
rect nwell 99.85 31.6 [expr {$row_end + 0.42}] 38.9

# mirror onto the shared bar west of the tail
rect poly 110.45 32.52 [expr {$row_end - 0.34}] 32.82
rect pc 110.62 32.59 110.78 32.75
stack 1 4 110.45 32.3 110.95 32.8
rect metal4 110.45 26.1 110.95 32.8

# pair diodes: each gate contact in its bar, onto its drain, and the drain strapped up
# to its pmos drain bus
foreach x {101.5 106.1} {
    rect pc [expr {$x + 1}] 26.45 [expr {$x + 1.16}] 26.61
    rect metal1 [expr {$x + 0.95}] 26.4 [expr {$x + 1.61}] 26.66
    rect metal1 [expr {$x + 1.45}] 27.63 [expr {$x + 1.61}] 30.57
}

# each generator: the replica's gate on a poly pad over its bar, joined to its drain; the
# sink's gate contact in its bar, and its drain strapped up to its source's drain
foreach x $sinks {
    set replica [expr {$x - 1.53}]
    rect poly [expr {$replica + 0.24}] 25.88 [expr {$replica + 0.54}] 26.18
    rect pc [expr {$replica + 0.31}] 25.95 [expr {$replica + 0.47}] 26.11
    rect metal1 [expr {$replica + 0.26}] 25.9 [expr {$replica + 0.74}] 26.16
    rect pc [expr {$x + 0.67}] 26.75 [expr {$x + 0.83}] 26.91
    stack 1 2 [expr {$x + 0.5}] 26.6 [expr {$x + 1}] 27.1
    rect metal1 [expr {$x + 1.45}] 27.93 [expr {$x + 1.61}] 31.57
}

# xrdriveo hangs from the replica's drain to the sink's drain
place rhigh_driveo xrdriveo [expr {$sinko - 1.12}] 22.4 v
foreach x [list [expr {$sinko - 1.12}] [expr {$sinko + 1.28}]] top {27.13 27.93} {
    stack 1 2 $x 22.55 [expr {$x + 0.5}] 23.05
    rect metal2 $x 22.55 [expr {$x + 0.5}] $top
    stack 1 2 $x [expr {$top - 0.5}] [expr {$x + 0.5}] $top
}

# channel on Metal2: sense_drain to the output sink, ref_drain to the coupling and
# tuning sinks, then the three drive lines east
stack 1 2 107.38 28.05 107.88 28.55
rect metal2 107.38 28.15 [expr {$sinko + 1}] 28.45
rect metal2 [expr {$sinko + 0.5}] 26.6 [expr {$sinko + 1}] 28.45
stack 1 2 102.78 28.67 103.28 29.17
rect metal2 102.78 28.77 [expr {$sinkt + 1}] 29.07
foreach x [list $sinkc $sinkt] {
    rect metal2 [expr {$x + 0.5}] 26.6 [expr {$x + 1}] 29.07
}
foreach {line x y end} [list drive_o $sinko 29.39 155.5 drive_c $sinkc 30.01 158.4 drive_t $sinkt 30.63 159.4] {
    stack 1 3 [expr {$x + 1.28}] [expr {$y - 0.1}] [expr {$x + 1.78}] [expr {$y + 0.4}]
    rect metal2 [expr {$x + 1.28}] $y $end [expr {$y + 0.3}]
    name xswitch_$line metal2 140 $y 142 [expr {$y + 0.3}]
}

# reftop, ref and sense up on Metal3 to the pmos row, clear of xccb2's Metal3 stub, and
# the grounded ends onto the nmos bus
stack 1 3 $first(xrref1) 22.55 [expr {$first(xrref1) + 0.5}] 23.05
rect metal3 $first(xrref1) 22.55 100.1 23.05
rect metal3 99.6 22.55 100.1 35
rect metal3 99.6 34.5 101.1 35
stack 1 3 100.6 34.5 101.1 35
rect metal1 $last(xrref1) 22.55 [expr {$first(xrref2) + 0.48}] 22.81
stack 1 3 $last(xrref1) 22.55 [expr {$last(xrref1) + 0.5}] 23.05
rect metal3 $last(xrref1) 22.55 [expr {$last(xrref1) + 0.5}] 31.8
rect metal3 [expr {min($last(xrref1), 103.35)}] 31.3 [expr {max($last(xrref1) + 0.5, 103.85)}] 31.8
name xswitch_ref metal3 $last(xrref1) 26 [expr {$last(xrref1) + 0.5}] 27
rect metal1 [expr {$last(xrref2) + 0.02}] 22.55 [expr {$first(xrsense2) + 0.48}] 23.6
stack 1 5 $last(xrref2) 23.5 [expr {$first(xrsense2) + 0.5}] 24.5
rect metal1 $last(xrsense2) 22.55 [expr {$first(xrsense1) + 0.48}] 22.81
stack 1 3 $first(xrsense1) 22.55 [expr {$first(xrsense1) + 0.5}] 23.05
rect metal3 $first(xrsense1) 22.55 [expr {$first(xrsense1) + 0.5}] 31.8
rect metal3 [expr {min($first(xrsense1), 107.95)}] 31.3 [expr {max($first(xrsense1) + 0.5, 108.45)}] 31.8
name xswitch_sense metal3 $first(xrsense1) 26 [expr {$first(xrsense1) + 0.5}] 27

# pair gates, contacted in their bars between the drain strips
foreach x {103.35 107.95} {
    rect pc [expr {$x + 0.17}] 31.59 [expr {$x + 0.33}] 31.75
    stack 1 3 $x 31.3 [expr {$x + 0.5}] 31.8
}

# range from the east run down past the rows on Metal4 and back along the array's top
set drop [expr {$row_end + 0.8}]
rect metal4 $drop 22.6 [expr {$drop + 0.4}] 39.16
rect metal4 $last(xrsense1) 22.6 [expr {$drop + 0.4}] 23
stack 1 4 $last(xrsense1) 22.55 [expr {$last(xrsense1) + 0.5}] 23.05

# degeneration resistors over the pmos row: sense_source and ref_source from their west
# heads down to the pair's source buses on Metal3, tail from the joined east heads. the
# two share one 0.8 um pitch, so they must keep one length
place rppd_deg2 xrdeg2 99.9 45.3 90
place rppd_deg1 xrdeg1 99.9 46.1 90
stack 1 3 99.27 44.8 99.77 45.3
rect metal3 99.37 39.3 99.67 45.3
rect metal3 99.37 39.3 102.1 39.6
rect metal3 101.6 38.2 102.1 39.6
stack 1 3 101.6 38.2 102.1 38.7
stack 1 3 99.27 45.6 99.77 46.1
rect metal3 99.27 45.6 100.29 46.1
rect metal3 99.99 40 100.29 46.1
rect metal3 99.99 40 107.1 40.3
rect metal3 106.6 38.2 107.1 40.3
stack 1 3 106.6 38.2 107.1 38.7
set deg_end [expr {99.9 + $xrdeg1_l}]
rect metal1 [expr {$deg_end + 0.13}] 44.82 [expr {$deg_end + 0.43}] 46.08
stack 1 3 [expr {$deg_end + 0.13}] 45.2 [expr {$deg_end + 0.63}] 45.7
rect metal3 112.28 45.3 [expr {$deg_end + 0.63}] 45.6
rect metal3 112.28 31.57 112.78 45.6
stack 1 3 112.28 31.57 112.78 32.07

# drive resistors of the coupling and tuning gates, lying east of the pmos row with both
# terminals at their west heads and, like the degeneration pair, one length for both;
# replicac and drive_c, replicat and drive_t climb to them on Metal3
place rppd_drivet_s4 xrdrivet 126 40.52 90
place rppd_drivec_s4 xrdrivec 126 43.72 90
foreach {x from to} [list [expr {$sinkc - 1.12}] 26.63 43.72 [expr {$sinkc + 1.28}] 29.91 41.32 \
        [expr {$sinkt - 1.12}] 26.63 40.52 [expr {$sinkt + 1.28}] 30.53 38.12] {
    rect metal3 [expr {$x + 0.1}] $from [expr {$x + 0.4}] [expr {$to - 0.1}]
    rect metal3 [expr {$x + 0.1}] [expr {$to - 0.4}] 125.87 [expr {$to - 0.1}]
    stack 1 3 125.37 [expr {$to - 0.5}] 125.87 $to
}
foreach x [list $sinkc $sinkt] {
    stack 1 3 [expr {$x - 1.12}] 26.63 [expr {$x - 0.62}] 27.13
}

# supply: a TopMetal2 branch from the spine, down to both pmos buses
rect metal7 92 41.8 103.5 44.6
stack 1 7 100.7 41.8 103.5 44.6
rect metal1 100.7 38.6 101.14 41.8
rect metal2 100.7 41.8 $row_end 42.2
foreach x {115.3 120.1} {
    rect metal2 $x 37.8 [expr {$x + 0.5}] 42.2
    stack 1 2 $x 37.8 [expr {$x + 0.5}] 38.6
}

# en_b from the bias block's run to the reference switch's gate
rect metal2 70.25 46.45 98.4 46.85
rect metal2 98 35.42 98.4 46.85
rect metal2 98 35.42 99.8 35.92
stack 1 2 99.3 35.42 99.8 35.92

# vss pin on the south edge
stack 5 7 170 0 178 3.5
pin vss metal7 170 0 178 3.5

select top cell
puts "core bbox [box values]"
gds write build/layout/lepstep_core.gds
quit -noprompt
