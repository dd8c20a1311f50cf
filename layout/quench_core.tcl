# Quench core layout

# Devices from left to right, in five pairs of rows
# In each pair the nfets sit in the lower row and the pfets in the upper row.
# The drains and sources of both rows face the channel between them, and the
# gate contacts face outward. Each line gives the place, name, kind, w, l,
# drain, gate, source and body of a device. The place is a column of its own
# in the lower row (low) or in the upper row (high), or over the device on
# the line before, in the other row, with one poly gate across the channel
# and the contact facing down (v) or up (^). A capacitor gives its top plate
# as drain and its bottom plate as source. Every transistor is one finger, as
# in the schematic. Names are flat here, so the long hold-off block's devices
# take an L before their schematic names and its lowercase nets an l, to keep
# them apart from the recharge block's. The pull-down of the long block's
# window stands in a gap of the lower row under the precharge pfets, and its
# pull-up at the end of the upper row, so that no other device moves.
set pairs {
    {
        cascode {
            low  Mc    nlvt 6    0.15 ANODE VDD   VS      VS
        }
        keeper {
            low  Mk1   n    0.42 5    k1    VDD   k0      VSS
            v    Mk2   n    0.42 5    k1    VDD   k2      VSS
        }
        sink {
            low  Mqs   n    2    0.15 nq    SINKON VQ     VSS
            v    Mks   n    0.42 0.15 k0    SINKON VS     VSS
            low  Mq    n    0.42 2.3  VS    VBQ   nq      VSS
            low  Mh    n    0.42 0.5  VS    RCH   VQ      VSS
            high Mr    n    2.5  0.15 VS    RCH   nr      VSS
            high Mrs   n    2.5  0.15 nr    FB    VQ      VSS
        }
        discriminator {
            low  Mn1   nlvt 6    0.15 DETN  VS    VQ      VSS
            v    Mp1   p    1    0.15 DETN  VS    n1      VDD
            high Mp0   p    1    0.5  n1    VQ    VDD     VDD
            low  Mn3   nlvt 1    0.15 OUT   DETN  VQ      VSS
            v    Mp3   p    3    0.15 OUT   DETN  VDD     VDD
            low  Mn2   nlvt 1    0.15 DET   DETN  VQ      VSS
            v    Mp2   p    1    0.15 DET   DETN  VDD     VDD
        }
        latch {
            low  Mn12  n    1    0.15 HELDN DET   VQ      VSS
            v    Mp12  p    2    0.15 n12   DET   VDD     VDD
            low  Mn13  n    0.5  0.15 HELDN HELD  VQ      VSS
            ^    Mp13  p    2    0.15 HELDN HELD  n12     VDD
            high Mp15  p    0.42 0.5  n12   HELDN VDD     VDD
            low  Mn11  n    0.5  0.15 HELD  HELDN VQ      VSS
            v    Mp11  p    2    0.15 HELD  HELDN n10     VDD
        }
        busy {
            low  Mn54  n    2    0.15 BUSY  HELDN VQ      VSS
            v    Mp54  p    1    0.15 BUSY  HELDN VDD     VDD
        }
        wide {
            low  Mnw   n    8    0.15 nw    EXTENDB VQ    VSS
            low  Mp42  p    12   0.15 n42   EXTEND VDD    VDD
        }
    }
    {
        keeper {
            low  Mk4   n    0.42 5    k3    VDD   VQ      VSS
            v    Mk3   n    0.42 5    k3    VDD   k2      VSS
        }
        timer {
            low  Crch  cap  3.0  3.0  KRAMP -     VSS     -
            low  Mnk   n    0.42 2.0  KRAMP VDD   nk      VSS
            low  Mn30  n    0.5  0.15 KX    KRAMP VQ      VSS
            v    Mp30  p    2    0.15 KX    KRAMP VDD     VDD
            low  Mkc   n    0.42 0.3  nk    KRAMP nk      VSS
            high Mpk   p    2    0.15 KRAMP HXC   VDD     VDD
            high Mpl   p    1    0.15 KRAMP HELD  VDD     VDD
            low  Mn31  n    1    0.15 KX    EXTEND VQ     VSS
            low  Mnj   n    1    0.15 nk    HXC   nw      VSS
            ^    Mpj   p    0.42 0.15 nk    HXC   VDD     VDD
            high Mpw   p    1    0.15 nk    EXTENDB VDD   VDD
            low  Mtw   n    1    0.15 nw    STARTB VQ     VSS
        }
        gate {
            low  Mn41  n    1    0.15 RCH   KX    VQ      VSS
            ^    Mp40  p    2    0.15 n40   KX    n42     VDD
            low  Mn40  n    1    0.15 RCH   HXB   VQ      VSS
            v    Mp41  p    2    0.15 RCH   HXB   n40     VDD
            low  Mn42  n    0.5  0.15 RCH   EXTEND VQ     VSS
            v    Mt42  n    0.42 0.15 RCH   EXTEND n42    VSS
        }
    }
    {
        holdoff {
            high Mph   p    2    0.15 HOLD  HELD  VDD     VDD
            high Mpr   p    1    0.15 HOLD  HXB   VDD     VDD
            low  Mns   n    2    0.15 nramp HELD  VQ      VSS
            low  Mnh   n    2    0.15 nstarve HXB nramp   VSS
            low  Mst   n    2.5  0.9  HOLD  VBN   nstarve VSS
            low  Mn20  n    1    1    HX    HOLD  n20     VSS
            v    Mp20  p    2    0.5  HX    HOLD  VDD     VDD
            low  Ms20  n    1    0.15 n20   HXB   VQ      VSS
            low  Chold cap  1    1    HOLD  -     VSS     -
        }
        receiver {
            low  Mn22  n    0.5  0.15 HXC   HXB   VQ      VSS
            ^    Mp24  p    2    0.15 HXC   HXB   VDD     VDD
            high Mp22  p    1    0.15 HX    HXB   n22     VDD
            high Mpc   p    1    0.15 n22   BUSYN VDD     VDD
            low  Mn21  n    1    0.15 HXB   HX    VQ      VSS
            v    Mp23  p    2    0.15 HXB   HX    VDD     VDD
            low  Mn24  n    1    0.15 HX    BUSYN VQ      VSS
            low  Me2   n    1    0.15 HX    DET   ne      VSS
            low  Me1   n    1    0.15 ne    F     VQ      VSS
            low  Mex   n    1    0.15 ne    KX    VQ      VSS
        }
        reset {
            low  Mn10  n    1    0.15 HELD  KX    n11     VSS
            ^    Mp10  p    2    0.15 n10   KX    VDD     VDD
            low  Mn14  n    1    0.15 n11   DETB  VQ      VSS
            ^    Mp14  p    1    0.15 n10   DETB  VDD     VDD
            high Mt14  p    0.42 0.15 n11   DETB  HELD    VDD
            low  Mnd   n    0.42 0.15 DETB  DET   VQ      VSS
            v    Mpd   p    0.42 0.15 DETB  DET   VDD     VDD
        }
        flag {
            high Mfa   p    0.42 0.15 nfa   HXB   VDD     VDD
            low  Mfr   n    0.42 0.15 F     HXB   VQ      VSS
            high Mfb   p    1    0.15 F     DET   nfa     VDD
            low  Mkd   n    0.42 0.15 nkd   DET   VQ      VSS
            ^    Mtk   p    0.42 0.15 nkd   DET   F       VDD
            low  Mkn   n    0.42 0.15 F     FB    nkd     VSS
            ^    Mkp   p    0.42 0.5  F     FB    VDD     VDD
            low  Mfn   n    0.5  0.15 FB    F     VQ      VSS
            v    Mfp   p    0.5  0.15 FB    F     VDD     VDD
        }
        buffer {
            low  Mn50  n    1    0.15 BUSYN HELD  VQ      VSS
            ^    Mp50  p    1    0.15 BUSYN HELD  VDD     VDD
        }
    }
    {
        bits {
            low  LMn12 n    0.42 0.15 BIT1  CODE1 VQ      VSS
            v    LMp12 p    1    0.15 BIT1  CODE1 VDD     VDD
            low  LMn13 n    0.42 4    CODE1 BIT1  VQ      VSS
            ^    LMp13 p    0.42 0.5  CODE1 BIT1  VDD     VDD
            low  LMn14 n    0.42 0.15 BIT0  CODE0 VQ      VSS
            v    LMp14 p    1    0.15 BIT0  CODE0 VDD     VDD
            low  LMn15 n    0.42 4    CODE0 BIT0  VQ      VSS
            ^    LMp15 p    0.42 0.5  CODE0 BIT0  VDD     VDD
        }
        zero {
            low  LMn16 n    0.42 0.15 ZERO  BIT1  VQ      VSS
            v    LMp16 p    1    0.15 ln16  BIT1  VDD     VDD
            low  LMt16 n    0.42 0.15 ZERO  BIT1  ln16    VSS
            low  LMn17 n    0.42 0.15 ZERO  BIT0  VQ      VSS
            v    LMp17 p    1    0.15 ZERO  BIT0  ln16    VDD
        }
        sink {
            low  LMn19 n    0.42 0.15 NONZERO ZERO VQ    VSS
            v    LMp19 p    1    0.15 NONZERO ZERO VDD   VDD
            low  LMn18 n    1    0.15 SINKON NONZERO lnsk VSS
            v    LMp20 p    1    0.15 SINKON NONZERO VDD VDD
            low  LMn20 n    1    0.15 lnsk  BUSY  VQ      VSS
            v    LMp18 p    1    0.15 SINKON BUSY VDD    VDD
            low  LMt18 n    0.42 0.15 lnsk  ZERO  VQ      VSS
        }
        code {
            high LMpr1 p    0.42 0.3  CODE1 BUSY  VDD     VDD
            high LMpr0 p    0.42 0.3  CODE0 BUSY  VDD     VDD
            low  LMin1 n    1    0.15 lx1   HO1   VQ      VSS
            low  LMsr  n    0.42 0.7  lwindow VDD lnsd    VSS
            low  LMsd  n    0.42 0.15 lnsd  BUSY  VQ      VSS
            high LMin0 n    1    0.15 lx0   HO0   VQ      VSS
            low  LMhx1 n    2    0.15 ly1   lwindow lx1     VSS
            v    LMhx0 n    2    0.15 ly0   lwindow lx0     VSS
            low  LMev1 n    1    0.15 ln7   BUSY  ly1     VSS
            v    LMev0 n    1    0.15 ln9   BUSY  ly0     VSS
            low  LMcas1 n   2    0.15 CODE1 VDD   ln7     VSS
            v    LMcas0 n   2    0.15 CODE0 VDD   ln9     VSS
        }
        start {
            low  LMn22 n    0.42 0.15 START HXB   VQ      VSS
            v    LMp23 p    0.42 0.15 START HXB   ln22    VDD
            low  LMn23 n    0.42 0.15 START ZERO  VQ      VSS
            v    LMp22 p    0.42 0.15 ln22  ZERO  VDD     VDD
            low  LMt22 n    0.42 0.15 START ZERO  ln22    VSS
            low  LMn24 n    1    0.15 STARTB START VQ     VSS
            v    LMp24 p    2    0.15 STARTB START VDD    VDD
        }
        window {
            high LMsu  p    0.42 0.15 lwindow BUSY VDD    VDD
        }
    }
    {
        select {
            low  LMn25 n    0.42 0.15 THREEB BIT1 ln25    VSS
            v    LMp25 p    1    0.15 THREEB BIT1 VDD     VDD
            low  LMn26 n    0.42 0.15 ln25  BIT0  VQ      VSS
            v    LMp26 p    1    0.15 THREEB BIT0 VDD     VDD
            high LMt25 p    0.42 0.15 ln25  BIT0  THREEB  VDD
            low  LMn27 n    0.42 0.15 SELECT2B START ln27 VSS
            v    LMp27 p    0.42 0.15 SELECT2B START VDD  VDD
            low  LMn28 n    0.42 0.15 ln27  THREEB VQ     VSS
            v    LMp28 p    0.42 0.15 SELECT2B THREEB VDD VDD
            high LMt27 p    0.42 0.15 ln27  THREEB SELECT2B VDD
            low  LMn29 n    0.42 0.15 ONE   BIT1  VQ      VSS
            v    LMp29 p    0.42 0.15 ln29  BIT1  VDD     VDD
            low  LMt29 n    0.42 0.15 ONE   BIT1  ln29    VSS
            low  LMn30 n    0.42 0.15 ONE   CODE0 VQ      VSS
            v    LMp30 p    0.42 0.15 ONE   CODE0 ln29    VDD
            low  LMn31 n    0.42 0.15 SELECT1B START ln31 VSS
            v    LMp31 p    0.42 0.15 SELECT1B START VDD  VDD
            low  LMn32 n    0.42 0.15 ln31  ONE   VQ      VSS
            v    LMp32 p    0.42 0.15 SELECT1B ONE VDD    VDD
            high LMt31 p    0.42 0.15 ln31  ONE   SELECT1B VDD
        }
        ramp {
            high LMu1  p    1    2    ldrain1 VBP VDD     VDD
            high LMu2  p    1    2    ldrain2 VBP VDD     VDD
            high LMu3  p    1    2    ldrain3 VBP VDD     VDD
            high LMu4  p    1    2    ldrain3 VBP VDD     VDD
            high LMu5  p    1    2    ldrain3 VBP VDD     VDD
            low  LMrs  n    0.42 0.3  RAMP  STARTB VQ     VSS
            ^    LMw1  p    0.42 0.15 RAMP  STARTB ldrain1 VDD
            high LMw2  p    0.42 0.15 RAMP  SELECT2B ldrain2 VDD
            high LMw3  p    0.42 0.15 RAMP  SELECT1B ldrain3 VDD
            high Cramp cap  3.6  3.6  RAMP  -     VSS     -
            low  LMn41 n    0.42 4    RAMPB RAMP  VQ      VSS
            ^    LMp41 p    4    0.25 RAMPB RAMP  VDD     VDD
            high LMp42 p    0.42 1    RAMP  RAMPB VDD     VDD
            high LMpf  p    1    0.15 RAMPB START VDD     VDD
            low  LMn43 n    0.42 0.15 DONE  RAMPB VQ      VSS
            v    LMp43 p    1    0.15 DONE  RAMPB VDD     VDD
        }
        extend {
            low  LMn34 n    0.42 0.15 EXTEND ZERO  VQ     VSS
            v    LMp34 p    1    0.15 ln34  ZERO  VDD     VDD
            low  LMt34 n    0.42 0.15 EXTEND ZERO  ln34    VSS
            low  LMn36 n    1    0.15 EXTEND DONE VQ      VSS
            v    LMp36 p    1    0.15 EXTEND DONE ln34    VDD
            low  LMn37 n    1    0.15 EXTENDB EXTEND VQ   VSS
            v    LMp37 p    1    0.15 EXTENDB EXTEND VDD  VDD
        }
    }
}

# Matching
# The hold-off ends when HOLD, discharged by Mst, crosses the trip of the
# receiver pair Mn20 and Mp20, which share one gate. Mst and Chold sit on
# either side of the pair and every gate runs in one direction, so the ramp
# and the trip share their gradients. Mst's ratio to the bias diode is set in
# bias_mirror. Crch, its receiver Mn30 and Mp30, and Mnk sit together in the
# same way. The long timer's current units LMu1 to LMu5, copies of the VBP
# diode, stand side by side in one row with their gates in one direction,
# and Cramp stands beside its receiver LMn41 and LMp41.

set ports {ANODE OUT BUSY HO1 HO0 VBN VBQ VBP VQ VDD VSS}
array set device {
    n    sky130_fd_pr__nfet_01v8
    nlvt sky130_fd_pr__nfet_01v8_lvt
    p    sky130_fd_pr__pfet_01v8
}

# Generator geometry, one finger
# With a gate contact on one side, the diffusion sits off the cell's origin,
# away from the contact.
array set below {n 0.155 nlvt 0.155 p 0.18}
array set gatepad {n 0.275 nlvt 0.275 p 0.32}
set contact 0.145

# Spacings
# A MIM capacitor keeps 1.34 um from unrelated metal3, so risers keep 1.6 um
# from each capacitor, and a capacitor stands far enough inside its row that
# the vias on the nearest track keep clear of it. Deep n-well keeps 4.5 um
# from any other n-well, and the pfets of the first pair start clear of it.
set pitch 0.47
set gap 0.3
set between_types 0.6
set tap_every 8.0
set deep_margin 1.6
set well_clearance 4.5
set capacitor_clearance 1.6
set plate_inset 1.3
set channel_gap 0.3
set channel_minimum 1.6

# Devices wider than this reach out of their row into its gate channel
set widest 2.5

proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc um {value} {
    return "[format %.3f [grid $value]]um"
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Run a strap from a terminal to a track, past the via on the far side
proc strap {layer x from to half start finish} {
    set direction [expr {$to > $from ? 1 : -1}]
    rect $layer [expr {$x - $half}] [expr {$from - $direction * $start}] \
        [expr {$x + $half}] [expr {$to + $direction * $finish}]
}

# Sort the devices into rows and columns
# Row 2k is the lower row of pair k, with its gate contacts down, and row
# 2k + 1 the upper row. Channel c lies below row c.
set count [expr {2 * [llength $pairs]}]
set columns {}
set pair 0
foreach regions $pairs {
    foreach {region items} $regions {
        foreach {placed name kind w l drain gate source body} $items {
            set lower [expr {2 * $pair}]
            if {$placed in {v ^}} {
                set partner [lindex $columns end 0]
                set row [expr {[dict get $where $partner] == $lower ? $lower + 1 : $lower}]
                set contact_row [expr {$placed eq "v" ? $lower : $lower + 1}]
                dict set pad $partner [expr {[dict get $where $partner] == $contact_row}]
                dict set pad $name [expr {$row == $contact_row}]
                lset columns end [list $partner $name]
            } else {
                set row [expr {$placed eq "low" ? $lower : $lower + 1}]
                dict set pad $name 1
                lappend columns [list $name]
            }
            dict set where $name $row
            dict set devices $name [list $kind $w $l $drain $gate $source $body $region]
            dict set pair_of $name $pair
        }
    }
    incr pair
}
for {set row 0} {$row < $count} {incr row} {
    set side($row) [expr {$row % 2 ? 1 : -1}]
    set gate_channel($row) [expr {$row % 2 ? $row + 1 : $row}]
    set diffusion_channel($row) [expr {$row % 2 ? $row : $row + 1}]
}

# Start an empty top cell
set output build/layout
file mkdir $output
drc off
snap internal
load quench_core -silent

# Generate each transistor in a scratch cell and measure it
# The reach of each cell from its origin toward its gate contact and away
# from it sets the row heights. The generator names a cell by a short hash of
# its parameters, and two sets can meet on one name, so a cell drawn twice
# stops the script.
load measure -silent
set index 0
set generated {}
dict for {name properties} $devices {
    lassign $properties kind w l drain gate source body region
    if {$kind eq "cap"} {
        continue
    }
    set row [dict get $where $name]
    set outward [dict get $pad $name]
    set options($name) [list w $w l $l nf 1 topc [expr {$outward && $side($row) > 0}] \
        botc [expr {$outward && $side($row) < 0}]]
    if {$region ne "cascode"} {
        lappend options($name) guard 0
    }
    set y [um [expr {20 * [incr index]}]]
    box values 0 $y 0 $y
    magic::gencell sky130::$device($kind) $name {*}$options($name)
    set cell($name) [instance list celldef $name]
    if {[dict exists $generated $cell($name)] && [dict get $generated $cell($name)] ne $options($name)} {
        error "$name and another device share the generator's cell $cell($name)"
    }
    dict set generated $cell($name) $options($name)
    select cell [getcell $cell($name) child 0 0 parent 100um $y]
    lassign [lmap value [box values] {expr {$value * 0.005}}] left bottom right top
    set bottom [expr {$bottom - 20 * $index}]
    set top [expr {$top - 20 * $index}]
    set outer($name) [expr {$side($row) > 0 ? $top : -$bottom}]
    set inner($name) [expr {$side($row) > 0 ? -$bottom : $top}]
    set size($name) [expr {$right - $left}]
    set offset($name) [expr {[dict get $pad $name] ? $below($kind) : 0.0}]
}
load quench_core -silent

# Arrange each pair from the left
# A tap strip starts every run of one kind in a row and follows every few
# microns. The two devices of a column share its centre.
proc half {name} {
    global devices
    lassign [dict get $devices $name] kind w l drain gate source body region
    if {$kind eq "cap"} {
        return [expr {0.5 * $w + 0.93}]
    }
    return [expr {0.5 * $l + ($region eq "cascode" ? 0.715 : 0.29)}]
}

set deep_right -100.0
foreach column $columns {
    set first [lindex $column 0]
    set pair [dict get $pair_of $first]
    set lower [expr {2 * $pair}]
    if {![info exists running($lower)]} {
        foreach row [list $lower [expr {$lower + 1}]] {
            set running($row) 0.0
            set kind_run($row) ""
            set last_tap($row) -100.0
            set placed_row($row) {}
        }
    }

    # Clear each device of its neighbours, the deep n-well and a tap strip
    set left -100.0
    foreach name $column {
        lassign [dict get $devices $name] kind w l drain gate source body region
        set row [dict get $where $name]
        set type [string index $kind 0]
        set x $running($row)
        if {$region eq "cascode" || $kind_run($row) eq "cascode"} {
            set x [expr {$x + $deep_margin + 0.4 + ($kind_run($row) eq "" ? 0 : $between_types)}]
        } elseif {$kind_run($row) ni [list "" $type c] && $type ne "c"} {
            set x [expr {$x + $between_types}]
        }
        if {$type eq "p" && $pair == 0} {
            set x [expr {max($x, $deep_right + $well_clearance + 0.5)}]
        }
        if {$type in {n p} && $region ne "cascode" && ($kind_run($row) ne $type || $x - $last_tap($row) > $tap_every)} {
            lappend placed_row($row) [list tap$name tap $x $name]
            set last_tap($row) $x
            set x [expr {$x + 0.17 + $gap}]
        }
        set running($row) $x
        set left [expr {max($left, $x + [half $name] - [half $first])}]
    }

    # Place the column
    set centre [expr {$left + [half $first]}]
    foreach name $column {
        lassign [dict get $devices $name] kind w l drain gate source body region
        set row [dict get $where $name]
        set x [expr {$centre - [half $name]}]
        lappend placed_row($row) [list $name $kind $x $name]
        set running($row) [expr {$x + 2 * [half $name] + $gap}]
        set kind_run($row) [expr {$region eq "cascode" ? "cascode" : [string index $kind 0]}]
        if {$region eq "cascode"} {
            set deep_right [expr {$centre + 0.5 * $size($name) + $deep_margin + 0.4}]
        }
    }
}

# List the terminals
# Each is net, kind, x, row and depth from the row's gate edge. Devices line
# up on the side of their drains, and taps span the diffusion of the device
# after them.
set terminals {}
set capacitors {}
for {set row 0} {$row < $count} {incr row} {
    set regular 0.0
    foreach entry $placed_row($row) {
        lassign $entry name kind
        lassign [dict get $devices [lindex $entry 3]] - w l - - - - region
        if {$kind ni {cap tap} && $region ne "cascode" && $w <= $widest} {
            set regular [expr {max($regular, $outer($name) + $inner($name))}]
        }
    }
    set row_height($row) $regular
    set overhangs($row) {}
    foreach entry $placed_row($row) {
        lassign $entry name kind x owner
        lassign [dict get $devices $owner] - w l drain gate source body region
        if {$kind eq "cap"} {
            set centre [expr {$x + 0.2 + 0.5 * $w}]
            lappend capacitors $name $row $x $w $l $centre
            lappend terminals $drain plate $centre $row [expr {$plate_inset - 1.6}]
            lappend terminals $source plate [expr {$x + $w + 1.6}] $row $plate_inset
            lappend overhangs($row) diffusion [expr {$plate_inset + 0.4 + $l - $regular}]
            continue
        }
        set origin_depth [expr {$regular - $inner($owner)}]
        set diffusion [expr {$origin_depth + $offset($owner)}]
        if {$kind eq "tap"} {
            set height [expr {max($w, 0.77)}]
            set taps($name) [list $x $row $diffusion $height [expr {[string index [lindex [dict get $devices $owner] 0] 0] eq "n" ? "psd psc" : "nsd nsc"}]]
            lappend terminals $body tap [expr {$x + 0.085}] $row [expr {$diffusion + 0.5 * $height - 0.2}]
            continue
        }
        set centre [expr {$x + [half $name]}]
        set spread [expr {$contact + 0.5 * $l}]
        set origin($name) [list $centre $row $origin_depth]
        set poly_end($name) [list $centre $row [expr {$diffusion + 0.5 * $w + 0.02}] $l]
        lappend terminals $drain diffusion [expr {$centre + $spread}] $row $diffusion
        lappend terminals $source diffusion [expr {$centre - $spread}] $row $diffusion
        if {[dict get $pad $name]} {
            lappend terminals $gate gate $centre $row [expr {$diffusion - 0.5 * $w - $gatepad($kind)}]
            if {$origin_depth < $outer($name)} {
                set far($gate_channel($row),$gate) [expr {$outer($name) - $origin_depth}]
            }
        }
        if {$region eq "cascode"} {
            set left [expr {$centre - 0.5 * $size($name)}]
            set deep [list [expr {$left - $deep_margin}] $row [expr {$left + $size($name) + $deep_margin}] \
                [expr {$origin_depth - $outer($name) - $deep_margin}] [expr {$regular + $deep_margin}]]
            lappend terminals $body ring [expr {$left + 0.265}] $row $diffusion
            lappend terminals VDD ring [expr {$left - $deep_margin + 0.57}] $row [expr {$regular + $deep_margin + 0.03}]
            lappend overhangs($row) diffusion [expr {$deep_margin + 0.43}] \
                gate [expr {$deep_margin + 0.43 + $outer($name) - $origin_depth}]
        } elseif {$origin_depth < $outer($name)} {
            lappend overhangs($row) gate [expr {$outer($name) - $origin_depth}]
        }
    }
}

# Collect each net's reach in each channel
foreach {net kind px row inset} $terminals {
    set channel [expr {$kind in {gate plate} ? $gate_channel($row) : $diffusion_channel($row)}]
    lappend reach($channel,$net) $px
    dict set channels $net $channel 1
    dict set sides $channel $net [expr {$channel == $row ? "above" : "below"}] 1
    if {$kind ne "plate"} {
        dict lappend candidates $net $px
    }
}

# Place a metal3 riser for each net in more than one channel
# A riser stands at or near one of its net's terminals, where it lengthens
# the tracks least and keeps clear of the other risers and of the capacitors.
# It lands on every channel that its net uses.
proc lengthening {x reaches} {
    set extra 0.0
    foreach points $reaches {
        set points [lsort -real $points]
        set extra [expr {$extra + max(0.0, [lindex $points 0] - $x) + max(0.0, $x - [lindex $points end])}]
    }
    return $extra
}

set obstacles {}
foreach {name row x w l centre} $capacitors {
    lappend obstacles [list $row [expr {$row + 1}] [expr {$x - $capacitor_clearance}] \
        [expr {$x + $w + 1.86 + $capacitor_clearance}]]
}
foreach net [lsort [dict keys $channels]] {
    set used [lsort -integer [dict keys [dict get $channels $net]]]
    if {[llength $used] < 2} {
        continue
    }
    set low [lindex $used 0]
    set high [lindex $used end]
    set reaches [lmap channel $used {set reach($channel,$net)}]
    set places {}
    foreach px [dict get $candidates $net] {
        for {set step -20} {$step <= 20} {incr step} {
            lappend places [grid [expr {$px + 0.7 * $step}]]
        }
    }
    set first [lindex [dict get $candidates $net] 0]
    set ranked [lmap px [lsort -real -unique $places] {list $px [expr {[lengthening $px $reaches] + 0.01 * abs($px - $first)}]}]
    set found ""
    foreach px [lmap item [lsort -real -index 1 $ranked] {lindex $item 0}] {
        set clear 1
        foreach obstacle $obstacles {
            lassign $obstacle bottom top left right
            if {$px + 0.17 > $left && $px - 0.17 < $right && $low <= $top && $bottom <= $high} {
                set clear 0
                break
            }
        }
        if {$clear} {
            set found $px
            break
        }
    }
    if {$found eq ""} {
        error "no clear place for the riser of $net"
    }
    set riser($net) [list $found $used]
    lappend obstacles [list $low $high [expr {$found - 0.64}] [expr {$found + 0.64}]]
    foreach channel $used {
        lappend reach($channel,$net) $found
    }
}

# Assign tracks, left edge first
# Nets whose reaches do not overlap share a track. The supplies take the
# tracks next to the rows and the timing nets the tracks after them, so that
# the straps of a drain and a source run side by side only briefly. A net
# listed in before under another net takes a lower track than that net, and
# the nets of such a group go in the order of their left ends only.
proc assign {spans before} {
    set pending [lmap span [lsort -real -index 1 $spans] {
        set net [lindex $span 0]
        list {*}$span [expr {[dict size $before] ? 0 : $net in {VDD VSS} ? 0 : $net in {HOLD KRAMP HELD HXC KX} ? 1 : 2}]
    }]
    set pending [lsort -integer -index 3 $pending]
    set ends {}
    set result {}
    while {[llength $pending]} {
        set waiting [lmap span $pending {lindex $span 0}]
        foreach span $pending {
            lassign $span net left right
            set lower [expr {[dict exists $before $net] ? [dict get $before $net] : {}}]
            if {![llength [lmap other $lower {expr {$other in $waiting ? $other : [continue]}}]]} {
                break
            }
            set net ""
        }
        if {$net eq ""} {
            error "no order of the tracks clears every strap"
        }
        set track 0
        foreach other $lower {
            set track [expr {max($track, [dict get $result $other] + 1)}]
        }
        while {$track < [llength $ends] && [lindex $ends $track] + 0.4 > $left} {
            incr track
        }
        if {$track >= [llength $ends]} {
            set track [llength $ends]
            lappend ends $right
        } else {
            lset ends $track $right
        }
        dict set result $net $track
        set pending [lsearch -inline -not -all -index 0 -exact $pending $net]
    }
    return [list $result [llength $ends]]
}

# Pack each channel from both sides
# A net that only the row below brings takes a track near that row, one that
# only the row above brings a track near the row above, and a net of both
# rows a track between them. Where straps from the two rows to two such nets
# pass close to each other, the net of the lower strap takes the lower track.
foreach key [array names reach] {
    lassign [split $key ,] channel net
    set points [lsort -real $reach($key)]
    set span($key) [list [expr {[lindex $points 0] - 0.2}] [expr {[lindex $points end] + 0.2}]]
    set group [lsort [dict keys [dict get $sides $channel $net]]]
    set group [expr {[llength $group] == 2 ? "both" : $group}]
    if {![info exists far($key)]} {
        lappend spans($channel,$group) [list $net {*}$span($key)]
    }
}
foreach {net kind px row inset} $terminals {
    set channel [expr {$kind in {gate plate} ? $gate_channel($row) : $diffusion_channel($row)}]
    lappend straps($channel,[expr {$row < $channel ? "below" : "above"}]) [list $px $net]
}
for {set channel 0} {$channel <= $count} {incr channel} {
    set before {}
    if {[info exists spans($channel,both)]} {
        set nets [lmap entry $spans($channel,both) {lindex $entry 0}]
        foreach lower $straps($channel,below) {
            foreach upper $straps($channel,above) {
                lassign $lower x low
                lassign $upper other high
                if {$low ne $high && $low in $nets && $high in $nets && abs($x - $other) < 0.45} {
                    dict lappend before $high $low
                }
            }
        }
    }
    foreach group {below both above} {
        set tracks($channel,$group) {}
        set tally($channel,$group) 0
        if {[info exists spans($channel,$group)]} {
            lassign [assign $spans($channel,$group) [expr {$group eq "both" ? $before : {}}]] \
                tracks($channel,$group) tally($channel,$group)
        }
    }
}

# Stack the channels and rows from the bottom
# A channel is high enough for its tracks and for what a row puts into it
# beyond the row's own height. The gate of a device taller than its row takes
# a track beyond the device.
set y 0.0
for {set channel 0} {$channel <= $count} {incr channel} {
    set total [expr {$tally($channel,below) + $tally($channel,both) + $tally($channel,above)}]
    set needed [expr {max($channel_minimum, 2 * $channel_gap + ($total - 1) * $pitch)}]
    if {$channel > 0 && $channel < $count} {
        foreach row [list [expr {$channel - 1}] $channel] {
            foreach {facing amount} $overhangs($row) {
                if {[set ${facing}_channel($row)] == $channel} {
                    set needed [expr {max($needed, $amount + 1.0)}]
                }
            }
        }
    }
    foreach key [array names far $channel,*] {
        set needed [expr {max($needed, $far($key) + 2 * $channel_gap + $total * $pitch)}]
    }
    set bottom $y
    set y [expr {$y + $needed}]
    foreach {net track} $tracks($channel,below) {
        set level($channel,$net) [expr {$bottom + $channel_gap + $track * $pitch}]
    }
    foreach {net track} $tracks($channel,both) {
        set level($channel,$net) [expr {$bottom + $channel_gap + ($tally($channel,below) + $track) * $pitch}]
    }
    foreach {net track} $tracks($channel,above) {
        set level($channel,$net) [expr {$y - $channel_gap - $track * $pitch}]
    }
    # A gate beyond a tall device also clears the tracks on its side
    foreach key [array names far $channel,*] {
        set net [lindex [split $key ,] 1]
        set reach_above [expr {max($far($key), $tally($channel,above) * $pitch)}]
        set reach_below [expr {max($far($key), ($tally($channel,below) + $tally($channel,both)) * $pitch)}]
        set level($key) [expr {[dict exists $sides $channel $net above] ? $y - $reach_above - $channel_gap : $bottom + $reach_below + $channel_gap}]
    }
    if {$channel < $count} {
        set gate_edge($channel) [expr {$side($channel) > 0 ? $y + $row_height($channel) : $y}]
        set y [expr {$y + $row_height($channel)}]
    }
}
proc at {row depth} {
    global gate_edge side
    return [expr {$gate_edge($row) - $side($row) * $depth}]
}

# Draw the transistors
puts "placing [array size origin] transistors in $count rows"
foreach name [array names origin] {
    lassign $origin($name) x row inset
    select cell [getcell $cell($name) child 0 0 parent [um $x] [um [at $row $inset]]]
    identify $name
}

# Draw the tap strips
# Each strip is drawn as a side of the kit's guard ring, with a contact to
# metal1 at its end toward the drains.
foreach name [array names taps] {
    lassign $taps($name) x row centre height layers
    lassign $layers diffusion cut
    set start [at $row [expr {$centre - 0.5 * $height}]]
    set finish [at $row [expr {$centre + 0.5 * $height}]]
    rect li $x $start [expr {$x + 0.17}] $finish
    rect $cut $x [expr {min($start, $finish) + 0.3}] [expr {$x + 0.17}] [expr {max($start, $finish) - 0.3}]
    rect $diffusion $x $start [expr {$x + 0.17}] $finish
}

# Join the gates of each column across its channel
foreach column $columns {
    if {[llength $column] == 2} {
        lassign $poly_end([lindex $column 0]) x row depth l
        lassign $poly_end([lindex $column 1]) - other other_depth other_l
        set half [expr {0.5 * min($l, $other_l, 0.5)}]
        rect poly [expr {$x - $half}] [at $row $depth] [expr {$x + $half}] [at $other $other_depth]
    }
}

# Cover the pfets of each row with one n-well up to the next nfet
for {set row 0} {$row < $count} {incr row} {
    set well {}
    foreach entry [concat $placed_row($row) {{- end - -}}] {
        lassign $entry name kind x owner
        if {$kind eq "cap"} {
            continue
        }
        if {$owner ne "-" && [string index [lindex [dict get $devices $owner] 0] 0] eq "p"} {
            set right [expr {$kind eq "tap" ? $x + 0.17 : $x + 2 * [half $name]}]
            set reaching [expr {$kind eq "tap" ? 0.0 : [lindex $origin($name) 2] - $outer($name)}]
            lassign [expr {$well eq "" ? [list $x $reaching] : [list [lindex $well 0] [lindex $well 2]]}] left shallowest
            set well [list $left $right [expr {min($shallowest, $reaching)}]]
        } elseif {$well ne ""} {
            lassign $well left right shallowest
            rect nwell [expr {$left - 0.2}] [at $row [expr {$shallowest - 0.02}]] \
                [expr {$right + 0.2}] [at $row [expr {$row_height($row) + 0.2}]]
            set well {}
        }
    }
}

# Draw the capacitors
# The top plate is reached on metal4 at a metal3 island 1.6 um off the
# plate's edge, and the bottom plate by metal3 off its contact column.
foreach {name row x w l centre} $capacitors {
    puts "placing $name"
    set edge [at $row $plate_inset]
    set bottom [expr {$side($row) > 0 ? $edge - $l - 0.4 : $edge}]
    box values [um $x] [um $bottom] [um $x] [um $bottom]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l wmin 1.0 lmin 1.0
    set island [at $row [expr {$plate_inset - 1.6}]]
    strap metal4 $centre [at $row [expr {$plate_inset + 0.2 + 0.5 * $l}]] $island 0.3 0 0.3
    via via3 $centre $island 0.16
    via metal3 $centre $island 0.25
}

# Isolate the cascode in deep n-well
# The kit's routine draws the n-well ring and its tap around the box. The tap
# is tied to VDD on the drains' side.
puts "drawing the deep n-well"
lassign $deep left row right start finish
rect dnwell $left [at $row $start] $right [at $row $finish]
sky130::deep_nwell_draw

# Check the metal1 straps against each other and against the pads
# The tracks are packed by heuristics, and a metal1 strap that passes over
# another net's via, or runs beside another net's strap, would short the two
# nets without any DRC error. Straps run from each terminal to its track.
set strap_list {}
foreach {net kind px row inset} $terminals {
    if {$kind ne "plate"} {
        set channel [expr {$kind eq "gate" ? $gate_channel($row) : $diffusion_channel($row)}]
        set half [expr {$kind eq "tap" ? 0.13 : 0.085}]
        lappend strap_list [list $net $px $level($channel,$net) [at $row $inset] $half]
    }
}
foreach strap $strap_list {
    lassign $strap net px y py half
    foreach other $strap_list {
        lassign $other name ox oy opy ohalf
        if {$name eq $net} {
            continue
        }
        if {abs($ox - $px) < 0.4 && $oy > min($y, $py) - 0.16 && $oy < max($y, $py) + 0.16} {
            error "the strap of $net at x = $px crosses the pad of $name at ($ox, $oy)"
        }
        if {abs($ox - $px) < $half + $ohalf + 0.14 && min($oy, $opy) < max($y, $py) && max($oy, $opy) > min($y, $py)} {
            error "the strap of $net at x = $px runs beside the strap of $name at x = $ox"
        }
    }
}

# Check the metal2 tracks of each channel against each other
foreach key [array names level] {
    lassign [split $key ,] channel net
    lassign $span($key) left right
    foreach other [array names level $channel,*] {
        if {$other eq $key} {
            continue
        }
        lassign $span($other) other_left other_right
        if {abs($level($other) - $level($key)) < 0.44 && $other_left < $right + 0.14 && $left < $other_right + 0.14} {
            error "the track of $net in channel $channel meets the track of [lindex [split $other ,] 1]"
        }
    }
}

# Draw the metal2 tracks
puts "drawing [array size level] tracks"
foreach key [array names level] {
    lassign $span($key) left right
    set y $level($key)
    rect metal2 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
}

# Strap every terminal to its track
# Drains, sources and taps reach their track on metal1 along the diffusion,
# so a channel may pass over a tall device. Gates go to theirs on metal1 and
# plates on metal3. Straps are narrower than their vias, to keep their
# overlap with the tracks they cross small.
foreach {net kind px row inset} $terminals {
    set py [at $row $inset]
    set channel [expr {$kind in {gate plate} ? $gate_channel($row) : $diffusion_channel($row)}]
    set y $level($channel,$net)
    switch $kind {
        plate {
            strap metal3 $px $py $y 0.2 0.2 0.21
            via via2 $px $y 0.14
            continue
        }
        diffusion {
            strap metal1 $px $py $y 0.085 0.13 0
        }
        gate {
            strap metal1 $px $py $y 0.085 0 0
        }
        default {
            via viali $px $py 0.085
            strap metal1 $px $py $y 0.13 0.145 0
        }
    }
    rect metal1 [expr {$px - 0.13}] [expr {$y - 0.16}] [expr {$px + 0.13}] [expr {$y + 0.16}]
    via via1 $px $y 0.13
    lappend pads($channel,$net) $px
}

# Merge the pads of a track that stand too close to be spaced
foreach key [array names pads] {
    set pads($key) [lsort -real $pads($key)]
    foreach left [lrange $pads($key) 0 end-1] right [lrange $pads($key) 1 end] {
        if {$right - $left < 0.45} {
            rect metal1 $left [expr {$level($key) - 0.16}] $right [expr {$level($key) + 0.16}]
        }
    }
}

# Join the channels
foreach net [array names riser] {
    lassign $riser($net) px used
    set low $level([lindex $used 0],$net)
    set high $level([lindex $used end],$net)
    strap metal3 $px $low $high 0.17 0.17 0.17
    foreach channel $used {
        via via2 $px $level($channel,$net) 0.14
    }
}

# Label the ports on their tracks
# A port that no device uses gets a pad of its own below the core.
foreach net $ports {
    if {![dict exists $channels $net]} {
        rect metal2 0 -0.7 0.6 -0.3
        box values [um 0.2] [um -0.6] [um 0.4] [um -0.4]
        label $net c metal2
        continue
    }
    set channel [lindex [lsort -integer [dict keys [dict get $channels $net]]] 0]
    set left [lindex $span($channel,$net) 0]
    set y $level($channel,$net)
    box values [um [expr {$left + 0.05}]] [um [expr {$y - 0.1}]] [um [expr {$left + 0.25}]] [um [expr {$y + 0.1}]]
    label $net c metal2
}

# Write the layout
select top cell
puts "writing $output/quench_core.gds"
gds write $output/quench_core.gds
quit -noprompt
