# ----------------------------------------------------------------------------
# ota_core.tcl    drawn RFC amplifier core with its CMFB
# ----------------------------------------------------------------------------
# Run from the output folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ota_core.tcl

# ----------------------------------------------------------------------------
# Drawing rules used below
# ----------------------------------------------------------------------------
# Seen from the centre of its Activ, the kit's generator puts the source and
# drain strips (Metal1, 0.26 um wide) l + 0.38 um apart, ending 0.07 um
# inside the Activ, and the gate pads 0.14 um to 0.30 um outside it on the
# contacted side. Gate bars reach 0.42 um outside it.
set strip_half   0.13
set strip_in     0.07
set pad_out      0.14
set bar_far      0.42
set activ_end    0.15
set unit_gap     0.40
set track_w      0.36
set column_w     0.36
set tap_h        1.00

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pitch {l} {
    return [expr {$l + 0.38}]
}

proc strip_x {cx l nf k} {
    return [expr {$cx + ($k - $nf / 2.0) * [pitch $l]}]
}

proc finger_x {cx l nf k} {
    return [expr {$cx + ($k + 0.5 - $nf / 2.0) * [pitch $l]}]
}

# Fingers of each unit of a device with ng fingers
proc fingers {ng {units 1}} {
    if {$ng % $units} {
        error "$ng fingers do not split into $units equal units"
    }
    return [expr {$ng / $units}]
}

proc strip_end {w} { return [expr {$w / 2.0 - $::strip_in}] }
proc pad_in {w}    { return [expr {$w / 2.0 + $::pad_out}] }
proc bar_out {w}   { return [expr {$w / 2.0 + $::bar_far}] }

proc activ_width {l nf} {
    return [expr {$nf * [pitch $l] + 2 * $::activ_end}]
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
}

# Via1 and Via2 on a gate bar, landing on a Metal3 column
proc bar_stack {x y} {
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.12}] [expr {$x + 0.15}] [expr {$y + 0.12}]
    rect m2   [expr {$x - 0.20}] [expr {$y - 0.20}] [expr {$x + 0.20}] [expr {$y + 0.20}]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc track {x1 x2 y} {
    set half [expr {$::track_w / 2.0}]
    rect m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Each column is noted with its net where the caller knows it
set column_net {}
proc column {x y1 y2} {
    set half [expr {$::column_w / 2.0}]
    rect m3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    lappend ::columns [list $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] $::column_net]
}

proc pin {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# One transistor from the kit's generator, placed by the centre of its Activ
proc device {name type w l nf cx cy side} {
    set topc [expr {$side eq "top"}]
    set botc [expr {$side eq "bottom"}]
    set cell [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf \
                  viasrc 0 viadrn 0 viagate 0 doports 0 topc $topc botc $botc]
    set oy [expr {$cy + 0.095 * ($topc - $botc)}]
    box [um $cx] [um $oy] [um $cx] [um $oy]
    getcell $cell child 0 0 parent [um $cx] [um $oy]
    identify $name
}

# Substrate or well tie: a contact row on a 1 um diffusion, Metal1 and Metal2
proc tie {diff cont x1 x2 y} {
    set half [expr {$::tap_h / 2.0}]
    rect $diff $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    rect $cont [expr {$x1 + 0.2}] [expr {$y - 0.08}] [expr {$x2 - 0.2}] [expr {$y + 0.08}]
    rect m1 [expr {$x1 + 0.15}] [expr {$y - 0.15}] [expr {$x2 - 0.15}] [expr {$y + 0.15}]
    track $x1 $x2 $y
    for {set x [expr {$x1 + 0.6}]} {$x < $x2 - 0.5} {set x [expr {$x + 1.5}]} {
        via1 $x $y
    }
}

# A row of transistors side by side. Each unit is {name gate drain source
# side ?l nf? ?w slot shift?}, taking the row's l, nf and finger width w
# unless it gives its own. A unit named DUMMY* has every terminal on its
# source and its gate tied to the outer strip on the side given by its drain
# field (left or right). Odd strips are drains and even strips sources. A
# unit takes a slot at least as wide as its Activ, with the Activ shifted
# from the middle of the slot by shift. Tracks map nets to Metal2 tracks over
# the Activ, as offsets from its centre. Gate bars of a run with mixed finger
# widths sit at the level of the widest, and the narrower pads reach them.
proc unit_row {type w l nf cx cy units tracks {gap {}}} {
    if {$gap eq ""} { set gap $::unit_gap }
    set row_w $w
    set total [expr {-$gap}]
    foreach unit $units {
        lassign [lrange $unit 5 8] ul unf uw slot
        if {$ul eq ""} { set ul $l; set unf $nf }
        if {$slot eq ""} { set slot 0 }
        set total [expr {$total + max([activ_width $ul $unf], $slot) + $gap}]
    }
    set left [expr {$cx - $total / 2.0}]
    set bars [dict create]
    set pads [dict create]
    set bar_w [dict create]
    set runs 0

    set x $left
    foreach unit $units {
        lassign $unit name gate drain source side ul unf w slot shift
        if {$ul eq ""} { set ul $l; set unf $nf }
        if {$w eq ""} { set w $row_w }
        if {$slot eq ""} { set slot 0 }
        if {$shift eq ""} { set shift 0 }
        set aw [activ_width $ul $unf]
        set slot [expr {max($aw, $slot)}]
        set ux [expr {$x + $slot / 2.0 + $shift}]
        set x [expr {$x + $slot + $gap}]
        device $name $type $w $ul $unf $ux $cy $side
        set dummy [string match DUMMY* $name]

        # Strips to tracks
        for {set k 0} {$k <= $unf} {incr k} {
            set net [expr {($k % 2 && !$dummy) ? $drain : $source}]
            if {![dict exists $tracks $net]} continue
            foreach offset [dict get $tracks $net] {
                if {abs($offset) > [strip_end $w] - 0.15} {
                    error "$name: a track $offset um from the centre misses its $w um strips"
                }
                via1 [strip_x $ux $ul $unf $k] [expr {$cy + $offset}]
            }
        }

        # Gate pads gathered into bars, one for each run of a gate net on a side
        set gate_net [expr {$dummy ? $name : $gate}]
        if {![info exists last($side)] || $last($side) ne $gate_net} {
            set last($side) $gate_net
            set run($side) [incr runs]
        }
        set key "$gate_net $run($side) $side"
        set half_pad [expr {$ul / 2.0 - 0.02}]
        for {set k 0} {$k < $unf} {incr k} {
            set fx [finger_x $ux $ul $unf $k]
            dict lappend bars $key [expr {$fx - $half_pad}] [expr {$fx + $half_pad}]
            dict lappend pads $key [list [expr {$fx - $half_pad}] [expr {$fx + $half_pad}] $w]
        }
        if {![dict exists $bar_w $key] || [dict get $bar_w $key] < $w} { dict set bar_w $key $w }

        # Dummy gate to its outer strip
        if {$dummy} {
            set sx [strip_x $ux $ul $unf [expr {$drain eq "left" ? 0 : $unf}]]
            set sign [expr {$side eq "top" ? 1 : -1}]
            set y1 [expr {$cy + $sign * ([strip_end $w] - 0.2)}]
            set y2 [expr {$cy + $sign * [bar_out $w]}]
            rect m1 [expr {$sx - $::strip_half}] [expr {min($y1, $y2)}] \
                    [expr {$sx + $::strip_half}] [expr {max($y1, $y2)}]
            dict lappend bars $key [expr {$sx - $::strip_half}] [expr {$sx + $::strip_half}]
        }
    }

    # Gate bars, left to the caller on fingers under 0.3 um
    if {$row_w < 0.3} { set bars {} }
    dict for {key spans} $bars {
        set side [lindex $key end]
        set sign [expr {$side eq "top" ? 1 : -1}]
        set widest [dict get $bar_w $key]
        set y1 [expr {$cy + $sign * [pad_in $widest]}]
        set y2 [expr {$cy + $sign * [bar_out $widest]}]
        rect m1 [tcl::mathfunc::min {*}$spans] [expr {min($y1, $y2)}] \
                [tcl::mathfunc::max {*}$spans] [expr {max($y1, $y2)}]
        foreach pad [dict get $pads $key] {
            lassign $pad px1 px2 pw
            if {$pw == $widest} continue
            set y1 [expr {$cy + $sign * [pad_in $pw]}]
            rect m1 $px1 [expr {min($y1, $y2)}] $px2 [expr {max($y1, $y2)}]
        }
    }

    # Tracks
    set x1 [expr {$left + $::activ_end - $::strip_half}]
    set x2 [expr {$left + $total - $::activ_end + $::strip_half}]
    dict for {net offsets} $tracks {
        foreach offset $offsets {
            track $x1 $x2 [expr {$cy + $offset}]
        }
    }
    return [list $left [expr {$left + $total}]]
}

# Metal3 column through via2 landings and gate bar stacks
proc riser {x vias {stacks {}}} {
    set ys [concat $vias $stacks]
    column $x [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    foreach y $vias { via2 $x $y }
    foreach y $stacks { bar_stack $x $y }
}

# Absolute heights of the tracks of a net in a row
proc tracks_of {cy tracks net} {
    set ys {}
    foreach offset [dict get $tracks $net] { lappend ys [expr {$cy + $offset}] }
    return $ys
}

# Via1, Metal2 pad and Via2 on a source or drain strip
proc strip_stack {x y} {
    via1 $x $y
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.22}] [expr {$x + 0.18}] [expr {$y + 0.22}]
    via2 $x $y
}

# Metal3 to Metal5 through Via3 and Via4
proc stack_m5 {x y} {
    rect via3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m4   [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# A MIM capacitor from the kit's generator, placed by its centre. Its bottom
# plate (Metal5) reaches 0.6 um beyond the MIM and its top plate
# (TopMetal1) stops 0.2 um inside it.
proc mim {name w cx cy} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $w doports 0]
    box [um $cx] [um $cy] [um $cx] [um $cy]
    getcell $cell child 0 0 parent [um $cx] [um $cy]
    identify $name
}

# A p+ poly resistor from the kit's generator, placed by its centre with its
# body along x, its terminals at the two ends and no guard ring
proc poly_resistor_flat {name w l cx cy} {
    set cell [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0 guard 0 doports 0]
    box [um $cx] [um $cy] [um $cx] [um $cy]
    getcell $cell 90 child 0 0 parent [um $cx] [um $cy]
    identify $name
}

proc bar_y {cy side w} {
    set sign [expr {$side eq "top" ? 1 : -1}]
    return [expr {$cy + $sign * ([pad_in $w] + [bar_out $w]) / 2.0}]
}

# Value of a SPICE parameter in um
proc in_um {value} {
    if {[regexp {^([-0-9.e]+)u$} $value -> number]} { return $number }
    if {[regexp {^([-0-9.e]+)n$} $value -> number]} { return [expr {$number / 1000.0}] }
    return $value
}

# Instances of one subcircuit of a SPICE file, each as a dict of its model,
# its nets and its parameters in um
proc read_subckt {path subckt} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text "\n"] {
        set line [regsub {\$.*} $line ""]
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set parts [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $subckt}]
            continue
        }
        if {$first eq ".ends"} { set inside 0 }
        if {!$inside || [string index $first 0] eq "."} continue
        set entry [dict create ng 1]
        set nets {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(.+)$} $word -> key value]} {
                dict set entry $key [in_um $value]
            } else {
                lappend nets $word
            }
        }
        dict set entry model [lindex $nets end]
        dict set entry nets [lrange $nets 0 end-1]
        dict set parts [lindex $words 0] $entry
    }
    return $parts
}

# A transistor of the netlist as {type drain gate source bulk w l ng}
proc part {parts name} {
    if {![dict exists $parts $name]} { error "$name is not in the netlist" }
    set entry [dict get $parts $name]
    return [list [dict get $entry model] {*}[dict get $entry nets] \
                 [dict get $entry w] [dict get $entry l] [dict get $entry ng]]
}

# Side of a square MIM capacitor of the netlist
proc part_size {parts name} {
    lassign [part $parts $name] model top bottom w l
    if {$w != $l} { error "$name is not square" }
    return $w
}

set spice_dir [file join [file dirname [file dirname [file normalize [info script]]]] spice]

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Rows from the bottom: a VDD well with its tie and the booster loads,
# substrate tie, NMOS cascodes and boosters, substrate tie, the two 1:3
# mirrors side by side, the input pair in two rows with its TAIL well and
# tie, then the VDD well with the tail source, a tie, the PMOS cascodes in
# two rows, the PMOS sources in two rows, a tie and the PMOS switches of the
# CMFB, then a substrate tie, the NMOS switches, the CMFB's Metal2 channel
# and its capacitors. Rows in one well are 6 um apart.
load ota_core
set columns {}
set xc          30.0
set y_vddlow   -12.4
set y_load      -8.0
set y_ptap_low  -4.4
set y_cascode   -1.2
set y_ptap       2.0
set y_mirror     5.2
set y_pair2     11.4
set y_pair1     17.4
set y_tailtap   20.8
set y_tail      26.1
set y_vddtap    29.5
set y_pcas1     32.9
set y_pcas2     38.9
set y_source1   44.9
set y_source2   50.9
set y_vddtop    54.3
set y_pswitch   58.2
set y_ptap_top  62.2
set y_nswitch   65.2
set y_channel   68.4
set y_caps      79.5
set y_bottom    [expr {$y_vddlow - 1.5}]
set y_vbp_line  [expr {$y_load - 3.0}]
set y_vbpc_line [expr {$y_pcas2 + 3.8}]

# Metal2 lines of the CMFB channel, from the bottom
# from the bottom. The outputs have VCMFB between them and a quiet line on
# their other side.
set channel_nets {PH1B PH2B RSTB PH1 PH2 RST BOTAP BOTAN BOTBP BOTBN TOPA TOPB VCMO OUTP VCMFB OUTN VBCM}
proc channel_y {net} {
    return [expr {$::y_channel + 0.62 * [lsearch -exact $::channel_nets $net]}]
}

# Column from x down or up to the line of a net, through vias and stacks,
# noted so that each line spans only its own columns
proc to_channel {x net {vias {}} {stacks {}}} {
    riser $x [concat $vias [channel_y $net]] $stacks
    lappend ::channel_x($net) $x
}

# Metal3 columns, as offsets from the centre line (negative side shown)
set col_input    0.4
set col_vbnc     1.5
set col_vbp      1.5
set col_vbpc     3.0
set col_vss_in   3.5
set col_casgate  5.0
set col_mirror   6.0
set col_up       7.0
set col_fold     8.0
set col_out     10.0
set col_boost   19.0
set col_load    19.5
set col_vdd     13.0
set col_tail    15.0
set col_vss_out 16.0

# ----------------------------------------------------------------------------
# Input pair M1a M1b M2a M2b
# ----------------------------------------------------------------------------
# Two rows of units, ABCD DCBA over CDAB BADC, with A = M1a, B = M1b,
# C = M2a, D = M2b. Every device has two units in each row placed
# symmetrically about the centre line. The dummies are two fingers wide.
set pair_w      64.0
set pair_l      0.35
set pair_ng     16
set pair_units  4
set pair_unit_nf [fingers $pair_ng $pair_units]
set pair_finger  [expr {$pair_w / $pair_ng}]
set pair_tracks {FOLDN {1.55} MIRA {0.775} TAIL {0} MIRB {-0.775} FOLDP {-1.55}}
array set pair_unit {
    A {INP FOLDN TAIL top}
    B {INP MIRB  TAIL top}
    C {INN FOLDP TAIL bottom}
    D {INN MIRA  TAIL bottom}
}
array set pair_name {A XM1a B XM1b C XM2a D XM2b}

foreach {row y pattern} [list 1 $y_pair1 {A B C D D C B A} 2 $y_pair2 {C D A B B A D C}] {
    set units [list [list DUMMY_P${row}L TAIL left TAIL top]]
    set position 0
    foreach letter $pattern {
        lappend units [list $pair_name($letter)_${row}$position {*}$pair_unit($letter)]
        incr position
    }
    lappend units [list DUMMY_P${row}R TAIL right TAIL top]
    set pair_span [unit_row sg13_lv_pmos $pair_finger $pair_l $pair_unit_nf $xc $y $units $pair_tracks]
}

# ----------------------------------------------------------------------------
# Mirrors M3 and M4
# ----------------------------------------------------------------------------
# Each 1:3 mirror is one row of two-finger halves, a1 a2 a3 b b a3 a2 a1,
# with a dummy at either end.
set mirror_w      16.0
set mirror_l      0.3
set mirror_ng     4
set mirror_offset 11.2
set mirror_half_nf [fingers $mirror_ng 2]
set mirror_finger  [expr {$mirror_w / $mirror_ng}]

foreach {side sign diode out} {N -1 MIRA FOLDN P 1 MIRB FOLDP} {
    set unit_b [expr {$side eq "N" ? "XM3b" : "XM4b"}]
    set unit_a [expr {$side eq "N" ? "XM3a" : "XM4a"}]
    set units [list [list DUMMY_M${side}L VSS left VSS top]]
    foreach half {1 2} order {{1 2 3} {3 2 1}} {
        if {$half == 2} {
            lappend units [list ${unit_b}_1 $diode $diode VSS top]
            lappend units [list ${unit_b}_2 $diode $diode VSS top]
        }
        foreach n $order {
            lappend units [list ${unit_a}${n}_$half $diode $out VSS top]
        }
    }
    lappend units [list DUMMY_M${side}R VSS right VSS top]
    set mirror_tracks($side) [dict create VSS {1.55 -1.55} $out {0.62} $diode {-0.62}]
    set mirror_span($side) [unit_row sg13_lv_nmos $mirror_finger $mirror_l $mirror_half_nf \
        [expr {$xc + $sign * $mirror_offset}] $y_mirror $units $mirror_tracks($side)]
}

# ----------------------------------------------------------------------------
# Tail M0
# ----------------------------------------------------------------------------
set tail_w   144.0
set tail_l   0.5
set tail_ng  36
set tail_finger [expr {$tail_w / $tail_ng}]
set tail_tracks {VDD {1.55 0.31 -0.93} TAIL {0.93 -0.31 -1.55}}
set tail_span [unit_row sg13_lv_pmos $tail_finger $tail_l $tail_ng $xc $y_tail \
    [list [list XM0 VBP TAIL VDD top]] $tail_tracks]

# ----------------------------------------------------------------------------
# NMOS cascodes M5 M6 and boosters MB MC
# ----------------------------------------------------------------------------
# One row of two mirrored groups, M5 MB5 MC5 and MC6 MB6 M6, whose VBNC
# gates meet across the centre.
set ncas_w       36.0
set ncas_l       0.7
set ncas_ng      9
set booster_w    48.0
set booster_l    0.5
set booster_ng   12
set boostcas_w   4.0
set boostcas_l   0.5
set boostcas_ng  1
set ncas_finger  [expr {$ncas_w / $ncas_ng}]
if {$booster_w / $booster_ng != $ncas_finger || $boostcas_w / $boostcas_ng != $ncas_finger} {
    error "M5, MB5 and MC5 share a row and need one finger width"
}
set ncas_gap     1.5

foreach {side sign out fold boost cas} {N -1 OUTN FOLDN BOOSTN CASN P 1 OUTP FOLDP BOOSTP CASP} {
    set number [expr {$side eq "N" ? 5 : 6}]
    set units [list \
        [list XM$number  $boost $out   $fold top $ncas_l     $ncas_ng] \
        [list XMB$number $fold  $cas   VSS   top $booster_l  $booster_ng] \
        [list XMC$number VBNC   $boost $cas  top $boostcas_l $boostcas_ng]]
    if {$sign > 0} { set units [lreverse $units] }
    set cascode_tracks($side) [dict create $out {1.55} $fold {0.75} $boost {-0.05} $cas {-0.85} VSS {-1.55}]
    set width [expr {[activ_width $ncas_l $ncas_ng] + [activ_width $booster_l $booster_ng] \
                     + [activ_width $boostcas_l $boostcas_ng] + 2 * $unit_gap}]
    set cascode_span($side) [unit_row sg13_lv_nmos $ncas_finger 0 0 \
        [expr {$xc + $sign * ($ncas_gap + $width / 2.0)}] $y_cascode $units $cascode_tracks($side)]
}
set vbnc_reach [expr {$ncas_gap + [activ_width $boostcas_l $boostcas_ng] - $activ_end}]
rect m1 [expr {$xc - $vbnc_reach}] [expr {$y_cascode + [pad_in $ncas_finger]}] \
        [expr {$xc + $vbnc_reach}] [expr {$y_cascode + [bar_out $ncas_finger]}]

# ----------------------------------------------------------------------------
# PMOS cascodes M7 M8
# ----------------------------------------------------------------------------
# Two rows, M7 M8 over M8 M7, each device split into equal units.
set pcas_w      144.0
set pcas_l      1.0
set pcas_ng     36
set pcas_units  2
set pcas_unit_nf [fingers $pcas_ng $pcas_units]
set pcas_finger  [expr {$pcas_w / $pcas_ng}]
set pcas_tracks {UPN {1.55} OUTN {0.52} OUTP {-0.52} UPP {-1.55}}

foreach {row y pattern} [list 1 $y_pcas1 {7 8} 2 $y_pcas2 {8 7}] {
    set units {}
    foreach number $pattern {
        set side [expr {$number == 7 ? "N" : "P"}]
        lappend units [list XM${number}_$row VBPC OUT$side UP$side top]
    }
    set pcas_span [unit_row sg13_lv_pmos $pcas_finger $pcas_l $pcas_unit_nf $xc $y $units $pcas_tracks]
}

# ----------------------------------------------------------------------------
# PMOS sources M9 M10 and the diode MCD
# ----------------------------------------------------------------------------
# Two rows, M9 MCD M10 over M10 MCD M9, each device split into equal units,
# so that the diode sits between the devices it sets. All three share one
# gate bar (VG) in each row. The diode's fingers are narrower, so its drain
# strips reach the gate bar on Metal1 past its drawn-out gate pads. The VDD
# track runs on to the VDD columns.
set source_w      40.0
set source_l      0.35
set source_ng     16
set source_units  2
set source_unit_nf [fingers $source_ng $source_units]
set source_finger  [expr {$source_w / $source_ng}]
set diode_w       5.0
set diode_l       0.35
set diode_ng      8
set diode_unit_nf [fingers $diode_ng $source_units]
set diode_finger  [expr {$diode_w / $diode_ng}]
set source_tracks {UPN {0.62} VDD {0} UPP {-0.62}}

foreach {row y pattern} [list 1 $y_source1 {9 D 10} 2 $y_source2 {10 D 9}] {
    set units {}
    set position 0
    foreach number $pattern {
        if {$number eq "D"} {
            lappend units [list XMCD_$row VG VG VDD top $diode_l $diode_unit_nf $diode_finger]
        } else {
            set side [expr {$number == 9 ? "N" : "P"}]
            lappend units [list XM${number}_$row$position VG UP$side VDD top]
        }
        incr position
    }
    set source_span [unit_row sg13_lv_pmos $source_finger $source_l $source_unit_nf $xc $y $units $source_tracks]
    foreach y_track [tracks_of $y $source_tracks VDD] {
        track [expr {$xc - $col_vdd - 0.3}] [expr {$xc + $col_vdd + 0.3}] $y_track
    }

    # Diode drains up to the gate bar
    set half_pad [expr {$diode_l / 2.0 - 0.02}]
    for {set k 1} {$k < $diode_unit_nf} {incr k 2} {
        set sx [strip_x $xc $diode_l $diode_unit_nf $k]
        set x1 [expr {[finger_x $xc $diode_l $diode_unit_nf [expr {$k - 1}]] - $half_pad}]
        set x2 [expr {[finger_x $xc $diode_l $diode_unit_nf $k] + $half_pad}]
        rect m1 [expr {$sx - $strip_half}] [expr {$y + [strip_end $diode_finger] - 0.2}] \
                [expr {$sx + $strip_half}] [expr {$y + [pad_in $diode_finger] + 0.1}]
        rect m1 $x1 [expr {$y + [pad_in $diode_finger]}] $x2 [expr {$y + [bar_out $source_finger]}]
    }
}

# ----------------------------------------------------------------------------
# Booster loads ML5 ML6
# ----------------------------------------------------------------------------
# Each load sits under its own booster, in a VDD well of its own, so that
# the booster output stays short. Its gate pads face away from the cascodes
# and meet VBP on a Metal2 line below, and its VDD tracks run on to the VDD
# column.
set load_w    8.0
set load_l    0.5
set load_ng   2
set load_finger [expr {$load_w / $load_ng}]

foreach {sign side} {-1 N 1 P} {
    set x [expr {$xc + $sign * $col_load}]
    set load_tracks($side) [dict create VDD {1.55 -1.55} BOOST$side {0}]
    set load_span($side) [unit_row sg13_lv_pmos $load_finger $load_l $load_ng $x $y_load \
        [list [list XML[expr {$side eq "N" ? 5 : 6}] VBP BOOST$side VDD bottom]] $load_tracks($side)]
    rect via1 [expr {$x - 0.15}] [expr {[bar_y $y_load bottom $load_finger] - 0.12}] \
              [expr {$x + 0.15}] [expr {[bar_y $y_load bottom $load_finger] + 0.12}]
    rect m2 [expr {$x - 0.2}] [expr {$y_vbp_line - 0.18}] [expr {$x + 0.2}] [expr {[bar_y $y_load bottom $load_finger] + 0.2}]
    set x_vdd [expr {$xc + $sign * $col_vdd}]
    foreach y_track [tracks_of $y_load $load_tracks($side) VDD] {
        track [expr {min($x, $x_vdd) - 0.2}] [expr {max($x, $x_vdd) + 0.2}] $y_track
    }
}
track [expr {$xc - $col_load - 0.2}] [expr {$xc + $col_load + 0.2}] $y_vbp_line

# ----------------------------------------------------------------------------
# Ties and wells
# ----------------------------------------------------------------------------
set pair_left  [lindex $pair_span 0]
set pair_right [lindex $pair_span 1]
set nmos_left  [expr {min([lindex $mirror_span(N) 0], [lindex $cascode_span(N) 0]) - 0.5}]
set nmos_right [expr {max([lindex $mirror_span(P) 1], [lindex $cascode_span(P) 1]) + 0.5}]
set vdd_left   [expr {min([lindex $tail_span 0], [lindex $pcas_span 0], [lindex $source_span 0]) - 0.3}]
set vdd_right  [expr {max([lindex $tail_span 1], [lindex $pcas_span 1], [lindex $source_span 1]) + 0.3}]
set load_left  [expr {[lindex $load_span(N) 0] - 0.3}]
set load_right [expr {[lindex $load_span(P) 1] + 0.3}]

tie psd psc $nmos_left $nmos_right $y_ptap_low
tie psd psc $nmos_left $nmos_right $y_ptap
tie nsd nsc [expr {$pair_left - 0.3}] [expr {$pair_right + 0.3}] $y_tailtap
tie nsd nsc $vdd_left $vdd_right $y_vddtap
tie nsd nsc $vdd_left $vdd_right $y_vddtop
tie nsd nsc $load_left $load_right $y_vddlow

rect nwell [expr {$pair_left - 0.8}] [expr {$y_pair2 - 2.8}] \
           [expr {$pair_right + 0.8}] [expr {$y_tailtap + 0.8}]
rect nwell [expr {$vdd_left - 0.5}] [expr {$y_tail - 2.7}] \
           [expr {$vdd_right + 0.5}] [expr {$y_pswitch + 3.1}]
rect nwell [expr {$load_left - 0.5}] [expr {$y_vddlow - 0.9}] \
           [expr {$load_right + 0.5}] [expr {$y_load + 2.7}]

# ----------------------------------------------------------------------------
# Metal3 columns
# ----------------------------------------------------------------------------
foreach {sign side fold diode} {-1 N FOLDN MIRA 1 P FOLDP MIRB} {
    set x [expr {$xc + $sign * $col_tail}]
    riser $x [concat [tracks_of $y_pair2 $pair_tracks TAIL] [tracks_of $y_pair1 $pair_tracks TAIL] \
                     $y_tailtap [tracks_of $y_tail $tail_tracks TAIL]]

    # VDD to the loads, the tail, the sources and the four ties
    set x [expr {$xc + $sign * $col_vdd}]
    riser $x [concat $y_vddlow [tracks_of $y_load $load_tracks($side) VDD] \
                     [tracks_of $y_tail $tail_tracks VDD] $y_vddtap \
                     [tracks_of $y_source1 $source_tracks VDD] \
                     [tracks_of $y_source2 $source_tracks VDD] $y_vddtop]

    # VSS to the mirror and booster sources and both substrate ties
    foreach offset [list $col_vss_out $col_vss_in] {
        set x [expr {$xc + $sign * $offset}]
        riser $x [concat $y_ptap_low [tracks_of $y_cascode $cascode_tracks($side) VSS] \
                         $y_ptap [tracks_of $y_mirror $mirror_tracks($side) VSS]]
    }

    # Folding node, mirror diode and booster input
    riser [expr {$xc + $sign * $col_fold}] \
        [concat [tracks_of $y_cascode $cascode_tracks($side) $fold] \
                [tracks_of $y_mirror $mirror_tracks($side) $fold] \
                [tracks_of $y_pair2 $pair_tracks $fold] [tracks_of $y_pair1 $pair_tracks $fold]]
    riser [expr {$xc + $sign * $col_mirror}] \
        [concat [tracks_of $y_mirror $mirror_tracks($side) $diode] \
                [tracks_of $y_pair2 $pair_tracks $diode] [tracks_of $y_pair1 $pair_tracks $diode]] \
        [bar_y $y_mirror top $mirror_finger]
    riser [expr {$xc + $sign * $col_casgate}] [tracks_of $y_cascode $cascode_tracks($side) $fold] \
        [bar_y $y_cascode top $ncas_finger]

    # Output, NMOS cascode drain to PMOS cascode drains
    set out_column($side) [expr {$xc + $sign * $col_out}]
    to_channel $out_column($side) OUT$side [concat [tracks_of $y_cascode $cascode_tracks($side) OUT$side] \
        [tracks_of $y_pcas1 $pcas_tracks OUT$side] [tracks_of $y_pcas2 $pcas_tracks OUT$side]]

    # Booster output, MC drain and ML drain to the cascode gate
    riser [expr {$xc + $sign * $col_boost}] \
        [concat [tracks_of $y_cascode $cascode_tracks($side) BOOST$side] \
                [tracks_of $y_load $load_tracks($side) BOOST$side]] \
        [bar_y $y_cascode top $ncas_finger]

    # Cascode source to source drain
    riser [expr {$xc + $sign * $col_up}] \
        [concat [tracks_of $y_pcas1 $pcas_tracks UP$side] [tracks_of $y_pcas2 $pcas_tracks UP$side] \
                [tracks_of $y_source1 $source_tracks UP$side] [tracks_of $y_source2 $source_tracks UP$side]]
}

# Inputs, VBNC and VBP leave at the bottom, between the mirrors and the cascodes
set x_inp  [expr {$xc - $col_input}]
set x_inn  [expr {$xc + $col_input}]
set x_vbnc [expr {$xc - $col_vbnc}]
column $x_inp $y_bottom [expr {[bar_y $y_pair1 top $pair_finger] + 0.2}]
column $x_inn $y_bottom [expr {[bar_y $y_pair1 bottom $pair_finger] + 0.2}]
foreach y [list $y_pair1 $y_pair2] {
    bar_stack $x_inp [bar_y $y top $pair_finger]
    bar_stack $x_inn [bar_y $y bottom $pair_finger]
}
column $x_vbnc $y_bottom [expr {[bar_y $y_cascode top $ncas_finger] + 0.2}]
bar_stack $x_vbnc [bar_y $y_cascode top $ncas_finger]
set x_vbp [expr {$xc + $col_vbp}]
column $x_vbp $y_bottom [expr {[bar_y $y_tail top $tail_finger] + 0.2}]
via2 $x_vbp $y_vbp_line
bar_stack $x_vbp [bar_y $y_tail top $tail_finger]

# VBPC leaves at the left edge on Metal2 between the cascodes and the sources
set x_vbpc  [expr {$xc - $col_vbpc}]
set x_vcmfb [expr {$xc + $col_vbpc}]
riser $x_vbpc $y_vbpc_line [list [bar_y $y_pcas1 top $pcas_finger] [bar_y $y_pcas2 top $pcas_finger]]
set x_vg    $x_vcmfb
set y_vg_line [expr {$y_vddtop - 0.9}]
riser $x_vg [list $y_vg_line] [list [bar_y $y_source1 top $source_finger] [bar_y $y_source2 top $source_finger]]

# ----------------------------------------------------------------------------
# Switched-capacitor CMFB
# ----------------------------------------------------------------------------
# Each switch is a transmission gate: its PMOS half sits in the VDD well
# with its gate pads below, its NMOS half straight above with its gate
# pads on top, so that one Metal3 column on each NMOS strip joins both halves
# and runs on to the net's Metal2 line in the channel above. Where the PMOS
# half has more fingers, the NMOS half is shifted onto its inner strips and
# the outer strip left over joins its twin on a Metal2 strap. Gates meet
# their lines through columns in the gaps of each run. The capacitors sit
# above the channel in three rows of matched pairs, mirrored about the
# centre line, with the shared top plates bridged on TopMetal1.
set sense_l         0.5
set sense_nmos_w    2.0
set sense_pmos_w    10.0
set sense_pmos_ng   2
set transfer_l      0.5
set transfer_nmos_l 0.13
set transfer_w      4.0
set refresh_l       1.0
set refresh_w       1.0
set switch_gap      1.0
set strap_offset    1.4
set sense_cap_w     8.1
set refresh_cap_w   11.5
set cap_gap         3.0

# Sizes of each kind of switch, {l nmos_w nmos_ng pmos_w pmos_ng ?nmos_l?}
array set switch_size [list \
    sense    [list $sense_l    $sense_nmos_w 1 $sense_pmos_w $sense_pmos_ng] \
    transfer [list $transfer_l $transfer_w   1 $transfer_w   1 $transfer_nmos_l] \
    refresh  [list $refresh_l  $refresh_w    1 $refresh_w    1]]

# Groups of switches, each {offset switches} and each switch {name gate
# source drain kind}, the PMOS gate being the complement of the NMOS gate. A
# run of one gate net holds one switch or three. The sense switches of a
# bank flank its transfer switch, their NMOS halves shifted towards it, so
# that each bank is mirrored about its transfer switch.
set switch_groups [list \
    [list -19.0 {
        {SA1P PH2 BOTAP OUTP sense} {SA2 PH2 TOPA VCMFB transfer} {SA1N PH2 BOTAN OUTN sense}
        {SB1P PH1 BOTBP OUTP sense} {SB2 PH1 TOPB VCMFB transfer} {SB1N PH1 BOTBN OUTN sense}}] \
    [list -3.5 {
        {RA1P PH1 BOTAP VCMO refresh} {RA2 PH1 TOPA VBCM refresh} {RA1N PH1 BOTAN VCMO refresh}}] \
    [list 16.5 {
        {RB1P PH2 BOTBP VCMO refresh} {RB2 PH2 TOPB VBCM refresh} {RB1N PH2 BOTBN VCMO refresh}
        {H1 RST VCMFB VBCM refresh}}]]
array set device_name {
    SA1P {XSA1NP XSA1PP} SA2 {XSA2N XSA2P} SA1N {XSA1NN XSA1PN}
    SB1P {XSB1NP XSB1PP} SB2 {XSB2N XSB2P} SB1N {XSB1NN XSB1PN}
    RA1P {XRA1NP XRA1PP} RA2 {XRA2N XRA2P} RA1N {XRA1NN XRA1PN}
    RB1P {XRB1NP XRB1PP} RB2 {XRB2N XRB2P} RB1N {XRB1NN XRB1PN}
    H1   {XMH1N XMH1P}
}

set switch_left  $xc
set switch_right $xc
foreach group $switch_groups {
    lassign $group offset switches
    set gx [expr {$xc + $offset}]
    set nmos {}
    set pmos {}
    set slots {}
    set nmos_widest 0
    set pmos_widest 0
    foreach switch $switches {
        lassign $switch name gate source drain kind
        lassign $device_name($name) nname pname
        lassign $switch_size($kind) l nmos_w nmos_nf pmos_w pmos_nf nmos_l
        if {$nmos_l eq ""} { set nmos_l $l }
        set nmos_finger [expr {$nmos_w / $nmos_nf}]
        set pmos_finger [expr {$pmos_w / $pmos_nf}]
        set slot [expr {max([activ_width $nmos_l $nmos_nf], [activ_width $l $pmos_nf])}]

        # PMOS strips under the NMOS strips, from the left
        set extra [expr {$pmos_nf - $nmos_nf}]
        set first_strip [expr {[string match *P $name] ? 0 : $extra}]
        set shift [expr {($first_strip - $extra / 2.0) * [pitch $l]}]
        set strip_net {}
        for {set k 0} {$k <= $pmos_nf} {incr k} { lappend strip_net [expr {$k % 2 ? $drain : $source}] }
        set nmos_source [lindex $strip_net $first_strip]
        set nmos_drain  [lindex $strip_net $first_strip+1]

        lappend nmos [list $nname $gate $nmos_drain $nmos_source top $nmos_l $nmos_nf $nmos_finger $slot $shift]
        lappend pmos [list $pname ${gate}B $drain $source bottom $l $pmos_nf $pmos_finger $slot 0]
        lappend slots [list $slot $l $nmos_nf $pmos_nf $nmos_finger $pmos_finger $shift $first_strip $strip_net $nmos_l]
        set nmos_widest [expr {max($nmos_widest, $nmos_finger)}]
        set pmos_widest [expr {max($pmos_widest, $pmos_finger)}]
    }
    set span [unit_row sg13_lv_nmos $nmos_widest 0 1 $gx $y_nswitch $nmos {} $switch_gap]
    unit_row sg13_lv_pmos $pmos_widest 0 1 $gx $y_pswitch $pmos {} $switch_gap
    set switch_left  [expr {min($switch_left, [lindex $span 0])}]
    set switch_right [expr {max($switch_right, [lindex $span 1])}]

    # Strips to their lines
    set count [llength $switches]
    set x_slot [lindex $span 0]
    set index 0
    foreach switch $switches item $slots {
        lassign $switch name gate source drain
        lassign $item slot l nmos_nf pmos_nf nmos_finger pmos_finger shift first_strip strip_net nmos_l
        set ux [expr {$x_slot + $slot / 2.0}]
        set x_slot [expr {$x_slot + $slot + $switch_gap}]
        for {set k 0} {$k <= $nmos_nf} {incr k} {
            set j [expr {$first_strip + $k}]
            set sx [strip_x $ux $l $pmos_nf $j]
            strip_stack $sx $y_pswitch
            strip_stack $sx $y_nswitch
            to_channel $sx [lindex $strip_net $j] [list $y_pswitch $y_nswitch]

            # A shorter NMOS half reaches the PMOS strip on Metal1
            set nx [strip_x [expr {$ux + $shift}] $nmos_l $nmos_nf $k]
            if {abs($nx - $sx) > 0.001} {
                rect m1 [expr {min($nx, $sx) - $strip_half}] [expr {$y_nswitch - 0.2}] \
                        [expr {max($nx, $sx) + $strip_half}] [expr {$y_nswitch + 0.2}]
            }
        }

        # PMOS strips beyond the NMOS half to their twin on a Metal2 strap
        for {set j 0} {$j <= $pmos_nf} {incr j} {
            if {$j >= $first_strip && $j <= $first_strip + $nmos_nf} continue
            set twin [expr {$j < $first_strip ? $first_strip + ($first_strip - $j) % 2 : $first_strip + $nmos_nf - ($j - $first_strip - $nmos_nf) % 2}]
            set y [expr {$y_pswitch + $strap_offset}]
            set x1 [strip_x $ux $l $pmos_nf $j]
            set x2 [strip_x $ux $l $pmos_nf $twin]
            via1 $x1 $y
            via1 $x2 $y
            track [expr {min($x1, $x2) - 0.18}] [expr {max($x1, $x2) + 0.18}] $y
        }

        # Gates: PMOS from the gap left of the last switch of a run, NMOS from
        # the gap right of the first, the bars of a lone switch drawn out
        set previous [expr {$index > 0 ? [lindex $switches $index-1 1] : ""}]
        set next [expr {$index < $count - 1 ? [lindex $switches $index+1 1] : ""}]
        set first [expr {$previous ne $gate}]
        set last [expr {$next ne $gate}]
        set left_gap [expr {$ux - $slot / 2.0 - $switch_gap / 2.0}]
        set right_gap [expr {$ux + $slot / 2.0 + $switch_gap / 2.0}]
        set half_pad [expr {$l / 2.0 - 0.02}]
        if {$last} {
            set y [bar_y $y_pswitch bottom $pmos_widest]
            if {$first} {
                rect m1 [expr {$left_gap - 0.2}] [expr {$y_pswitch - [bar_out $pmos_widest]}] \
                        [expr {[finger_x $ux $l $pmos_nf 0] - $half_pad}] [expr {$y_pswitch - [pad_in $pmos_widest]}]
            }
            to_channel $left_gap ${gate}B {} $y
        }
        if {$first} {
            set y [bar_y $y_nswitch top $nmos_widest]
            if {$last} {
                rect m1 [expr {[finger_x [expr {$ux + $shift}] $nmos_l $nmos_nf [expr {$nmos_nf - 1}]] + $nmos_l / 2.0 - 0.02}] \
                        [expr {$y_nswitch + [pad_in $nmos_widest]}] \
                        [expr {$right_gap + 0.2}] [expr {$y_nswitch + [bar_out $nmos_widest]}]
            }
            to_channel $right_gap $gate {} $y
        }
        incr index
    }
}
tie psd psc [expr {$switch_left - 0.3}] [expr {$switch_right + 0.3}] $y_ptap_top

# VSS to the switch tie, from the mirror row
set x_vss_top [expr {$xc + 9.0}]
riser $x_vss_top [list [lindex [tracks_of $y_mirror $mirror_tracks(P) VSS] 0] $y_ptap_top]

# VCMFB from the source gates

# Capacitors, bottom plates out to the sides beyond the switches and top
# plates down the middle
set tab_base [expr {max($xc - $switch_left, $switch_right - $xc) + 1.5}]
set y_row $y_caps
foreach {row size top bottom_n bottom_p drop} [list \
        1 $sense_cap_w   VCMFB OUTP  OUTN  0.0 \
        2 $refresh_cap_w TOPA  BOTAP BOTAN -0.8 \
        3 $refresh_cap_w TOPB  BOTBP BOTBN 0.8] {
    set plate [expr {$size + 1.2}]
    set y_row [expr {$y_row + $plate / 2.0}]
    set cap_names [dict get {1 {XCSP XCSN} 2 {XCAP XCAN} 3 {XCBP XCBN}} $row]
    foreach sign {-1 1} name $cap_names bottom [list $bottom_n $bottom_p] {
        set cx [expr {$xc + $sign * ($cap_gap / 2.0 + $plate / 2.0)}]
        mim $name $size $cx $y_row
        set x_tab [expr {$xc + $sign * ($tab_base + 0.8 * ($row - 1))}]
        rect m5 [expr {min($cx, $x_tab) - 0.3}] [expr {$y_row - 0.5}] \
                [expr {max($cx, $x_tab) + 0.3}] [expr {$y_row + 0.5}]
        stack_m5 $x_tab $y_row
        to_channel $x_tab $bottom
        column $x_tab [channel_y $bottom] [expr {$y_row + 0.25}]
    }

    # Shared top plate
    set x_drop [expr {$xc + $drop}]
    set reach [expr {$cap_gap / 2.0 + $plate / 2.0}]
    rect m6 [expr {$xc - $reach}] [expr {$y_row - 0.82}] [expr {$xc + $reach}] [expr {$y_row + 0.82}]
    rect m5 [expr {$x_drop - 0.41}] [expr {$y_row - 0.41}] [expr {$x_drop + 0.41}] [expr {$y_row + 0.41}]
    rect via5 [expr {$x_drop - 0.31}] [expr {$y_row - 0.31}] [expr {$x_drop + 0.31}] [expr {$y_row + 0.31}]
    stack_m5 $x_drop $y_row
    to_channel $x_drop $top
    column $x_drop [channel_y $top] [expr {$y_row + 0.25}]
    set y_row [expr {$y_row + $plate / 2.0 + 2.0}]
}

# ----------------------------------------------------------------------------
# Common-mode control MCR MCC MCT and its zero XCC XRZ
# ----------------------------------------------------------------------------
# Right of the upper VDD well at the height of the PMOS sources: the pair
# MCR (VCMR, drain VG) and MCC (VCMFB, drain VDD) in units of half their
# fingers in the order R C C R, the tail MCT straight below it with its gate
# pads at the bottom, and a substrate tie. The pair's sources leave its row
# downwards on a Metal1 comb, which the drains of MCT reach on Metal1, so
# CTAIL needs no via. VG runs on a Metal2 line above the sources to their
# gate column, and VCMR joins the two MCR units on a line above the VDD
# tie. The zero resistor XRZ stands right of the CMFB capacitors with XCC
# beside it.
set pair_cm_w   8.0
set pair_cm_l   0.5
set pair_cm_ng  8
set tail_cm_w   16.0
set tail_cm_l   1.0
set tail_cm_ng  8
set zero_cap_w  16.3
set zero_res_w  0.5
set zero_res_l  23.4
set pair_cm_finger [expr {$pair_cm_w / $pair_cm_ng}]
set tail_cm_finger [expr {$tail_cm_w / $tail_cm_ng}]

set x_cm    [expr {$vdd_right + 0.5 + 3.0 + [activ_width $tail_cm_l $tail_cm_ng] / 2.0}]
set y_cm    [expr {$y_source2 + 1.0}]
set y_cmt   [expr {$y_cm - 2.6}]
set y_cmtie [expr {$y_cmt - 2.5}]
set pair_cm_nf [fingers $pair_cm_ng 2]
set unit_cm [activ_width $pair_cm_l $pair_cm_nf]
set step_cm [expr {$unit_cm + $unit_gap}]
set x_mcr   [list [expr {$x_cm - 1.5 * $step_cm}] [expr {$x_cm + 1.5 * $step_cm}]]
foreach ux $x_mcr part {1 2} {
    unit_row sg13_lv_nmos $pair_cm_finger $pair_cm_l $pair_cm_nf $ux $y_cm \
        [list [list XMCR_$part VCMR VG CTAIL top]] {VG {0}}
}
unit_row sg13_lv_nmos $pair_cm_finger $pair_cm_l $pair_cm_nf $x_cm $y_cm \
    [list [list XMCC_1 VCMFB VDD CTAIL top] [list XMCC_2 VCMFB VDD CTAIL top]] {VDD {0}}
set x_mcc   [list [expr {$x_cm - 0.5 * $step_cm}] [expr {$x_cm + 0.5 * $step_cm}]]
set tail_cm_span [unit_row sg13_lv_nmos $tail_cm_finger $tail_cm_l $tail_cm_ng $x_cm $y_cmt \
    [list [list XMCT VBT CTAIL VSS bottom]] {VSS {0}}]

# CTAIL comb: pair sources down, tail drains up
set y_comb [expr {$y_cm - $pair_cm_finger / 2.0 - 0.55}]
set comb_reach [expr {max(2.0 * $step_cm - $unit_gap / 2.0 - $activ_end, [activ_width $tail_cm_l $tail_cm_ng] / 2.0 - $activ_end) + 0.2}]
rect m1 [expr {$x_cm - $comb_reach}] [expr {$y_comb - 0.15}] [expr {$x_cm + $comb_reach}] [expr {$y_comb + 0.15}]
foreach ux [concat $x_mcr $x_mcc] {
    for {set k 0} {$k <= $pair_cm_nf} {incr k 2} {
        set sx [strip_x $ux $pair_cm_l $pair_cm_nf $k]
        rect m1 [expr {$sx - $strip_half}] $y_comb [expr {$sx + $strip_half}] \
                [expr {$y_cm - [strip_end $pair_cm_finger] + 0.2}]
    }
}
for {set k 1} {$k < $tail_cm_ng} {incr k 2} {
    set sx [strip_x $x_cm $tail_cm_l $tail_cm_ng $k]
    rect m1 [expr {$sx - $strip_half}] [expr {$y_cmt + [strip_end $tail_cm_finger] - 0.2}] \
            [expr {$sx + $strip_half}] $y_comb
}

# Tie, VSS and VBT
tie psd psc [expr {[lindex $tail_cm_span 0] - 0.3}] [expr {[lindex $tail_cm_span 1] + 0.3}] $y_cmtie
track [expr {$x_vss_top - 0.2}] [lindex $tail_cm_span 0] $y_cmtie
via2 $x_vss_top $y_cmtie
set x_cm_vss [strip_x $x_cm $tail_cm_l $tail_cm_ng $tail_cm_ng]
riser $x_cm_vss [list $y_cmt $y_cmtie]
set x_vbt [finger_x $x_cm $tail_cm_l $tail_cm_ng 1]
column $x_vbt [expr {$y_cmtie + 0.6}] [expr {[bar_y $y_cmt bottom $tail_cm_finger] + 0.2}]
bar_stack $x_vbt [bar_y $y_cmt bottom $tail_cm_finger]

# VG to the sources' gate column, VDD to the upper well tie, VCMFB to its
# channel line, VCMR on a short column
set y_vcmr_line [expr {$y_vddtop + 0.9}]
set y_cm_bar [bar_y $y_cm top $pair_cm_finger]
foreach ux $x_mcr sign {-1 1} {
    set x_vg_drain [expr {$ux - $sign * 0.9}]
    riser $x_vg_drain [list $y_cm $y_vg_line]
    set x_vcmr [expr {$ux + $sign * 0.9}]
    riser $x_vcmr [list $y_vcmr_line] [list $y_cm_bar]
}
track [expr {$x_vg - 0.2}] [expr {$x_vg_drain + 0.2}] $y_vg_line
track [expr {[lindex $x_mcr 0] - 1.1}] [expr {$x_vcmr + 0.2}] $y_vcmr_line
set x_cm_vdd [expr {[lindex $x_mcc 0] - 0.9}]
riser $x_cm_vdd [list $y_cm $y_vddtop]
track [expr {$vdd_right - 0.5}] [expr {$x_cm_vdd + 0.2}] $y_vddtop
set x_vcmfb_cm [expr {[lindex $x_mcc 1] + 0.9}]
to_channel $x_vcmfb_cm VCMFB {} [list $y_cm_bar]

# Zero: XRZ upright beyond the CMFB capacitor columns, XCC to its right with
# its top plate taken to the resistor's upper end and its bottom plate down
# to the tie
set x_rz [expr {$xc + $tab_base + 1.6 + 2.5}]
set rz_reach [expr {$zero_res_l / 2.0 + 0.24}]
set y_rz [expr {[channel_y VBCM] + 1.5 + $rz_reach}]
set cell [magic::gencell_makecell sg13g2::rppd w $zero_res_w l $zero_res_l bar 0 guard 0 doports 0]
box [um $x_rz] [um $y_rz] [um $x_rz] [um $y_rz]
getcell $cell child 0 0 parent [um $x_rz] [um $y_rz]
identify XRZ
set y_rz_low  [expr {$y_rz - $rz_reach}]
set y_rz_high [expr {$y_rz + $rz_reach}]
rect m2 [expr {$x_rz - 0.25}] [expr {$y_rz_low - 0.25}] [expr {$x_rz + 0.25}] [expr {$y_rz_low + 0.25}]
to_channel $x_rz VCMFB [list $y_rz_low]

set zero_plate [expr {$zero_cap_w + 1.2}]
set x_zc [expr {$x_rz + 2.0 + $zero_plate / 2.0}]
set y_stack $y_rz_high
set y_zc [expr {$y_stack - 2.3 - $zero_cap_w / 2.0}]
mim XCC $zero_cap_w $x_zc $y_zc
set x_top [expr {$x_zc - 0.8}]
set x_bottom [expr {$x_zc + 0.8}]
rect m6 [expr {$x_top - 0.82}] [expr {$y_zc + $zero_cap_w / 2.0 - 2.0}] [expr {$x_top + 0.82}] [expr {$y_stack + 0.82}]
rect m5 [expr {$x_top - 0.41}] [expr {$y_stack - 0.41}] [expr {$x_top + 0.41}] [expr {$y_stack + 0.41}]
rect via5 [expr {$x_top - 0.31}] [expr {$y_stack - 0.31}] [expr {$x_top + 0.31}] [expr {$y_stack + 0.31}]
stack_m5 $x_top $y_stack
column $x_top [expr {$y_stack - 0.25}] [expr {$y_stack + 0.25}]
via2 $x_top $y_stack
rect m2 [expr {$x_rz - 0.25}] [expr {$y_stack - 0.25}] [expr {$x_top + 0.25}] [expr {$y_stack + 0.25}]
rect m5 [expr {$x_bottom - 0.3}] $y_zc [expr {$x_bottom + 0.3}] [expr {$y_stack + 0.3}]
stack_m5 $x_bottom $y_stack
column $x_bottom [expr {$y_cmtie - 0.2}] [expr {$y_stack + 0.25}]
via2 $x_bottom $y_cmtie
track [expr {[lindex $tail_cm_span 1]}] [expr {$x_bottom + 0.2}] $y_cmtie

# ----------------------------------------------------------------------------
# Input common-mode feedback
# ----------------------------------------------------------------------------
# Below the amplifier: the correction pair CICP CICN mirrored about the
# centre line, a row with gate pads below, a Metal2 channel for each row, a
# row with gate pads on top, the follower gate capacitors and the reset
# capacitor, the small capacitors of the sampler and integrator, and the
# preamplifier load. Every device meets its channel through Metal3 columns
# on its tracks or strips and its gate bar. Sizes and nets are read from the
# netlist.
set icm [read_subckt [file join $spice_dir icmfb.spice] icmfb]
set cic_gap 5.0

# Each row has a channel of its own with the nets that it uses. A net on
# both is bridged by a column beyond the right end of the rows. The held
# nodes and the preamplifier output lie next to their row, each between a
# VSS and a VDD line, and the clocks lie at the far side of each channel, so
# no held node runs beside a line that switches. A name such as VSS.2 is an
# extra line of its net, joined on the bridges.
set icm_quiet(upper) {VSS VR VDD X VSS.2 VL VDD.2 PA VSS.3}
set icm_quiet(lower) {VSS VH VDD VLH VSS.2 VR VDD.2 Q VSS.3 CS VDD.3 X VSS.4 VL VDD.4 PA VSS.5}
set icm_nets(upper) [concat $icm_quiet(upper) {INP VBP INN VSS.4 PT OT DO VICR VSS.5 FAST LREADY PH1 PH1B}]
set icm_nets(lower) [concat {PH1 PH1B PHS PHSB PHU PHUB RST LREADY FAST VSS.6 DR DL HM LM VIC VICR VBP XB} \
                            $icm_quiet(lower)]
set cic_w     [part_size $icm XCICP]
set cic_plate [expr {$cic_w + 1.2}]
set y_cic     [expr {$y_bottom - 1.2 - $cic_plate / 2.0}]

# How a device of the netlist meets its columns: on two tracks over a
# finger of 1.3 um or more, on its strips down to 1 um, and below that on
# Metal1 strips drawn out of the Activ away from the gate pads. Returns the
# kind, the strip pitch, the offsets of the source, drain and gate columns
# from the centre, and the reach to the left and right.
proc icm_geometry {name} {
    lassign [part $::icm $name] type drain gate source bulk w l ng
    set finger [expr {$w / $ng}]
    set aw [activ_width $l $ng]
    if {$finger >= 1.3} {
        set columns {0.4 -0.4 1.2}
        set kind tracks
        set pitch [pitch $l]
    } else {
        if {$ng != 1} { error "$name: $ng fingers of $finger um" }
        set pitch [expr {$finger < 0.3 ? $l + 0.44 : $l + 0.38}]
        set half [expr {$pitch / 2.0}]
        if {$finger >= 1.0 && $pitch >= $::column_w + 0.24} {
            set kind strips
        } else {
            set kind drawn
            set half [expr {$half + 0.45}]
        }
        set columns [list [expr {-$half}] $half [expr {max(1.2, $half + ($kind eq "drawn" ? 1.24 : 0.62))}]]
        if {$kind eq "strips"} {
            # drain away from the gate column, so the gate runs beside its source
            set columns [list $half [expr {-$half}] [lindex $columns 2]]
        }
    }
    set left [expr {max(-[tcl::mathfunc::min {*}[lrange $columns 0 1]] + 0.2, $aw / 2.0)}]
    set right [expr {max([lindex $columns 2] + 0.2, $aw / 2.0)}]
    return [list $kind $pitch {*}$columns $left $right]
}

# Extra height that a row needs beside a device's fingers
proc icm_extra {name} {
    lassign [icm_geometry $name] kind
    return [expr {$kind eq "drawn" ? 1.7 : 0.0}]
}

# Devices of each row, whose tallest finger sets the row's distance to its
# tie and channel
set icm_rows(upper) {XMPRP XMPSP XMPSN XMPRN XMPT XMOT XMFP XMRP XMRD XMRN XMOR XMOX XMOD XMOL XMFN}
set icm_rows(lower) {XMFR XMFL XMFI XMSR XMSL XMHA XMHB XMLA XMLB XMSQ XMST XMDT XMSU XMDU XMSZ XMBX XMBR}
proc half_height {names} {
    set half 1.0
    foreach name $names {
        set entry [dict get $::icm $name]
        if {[dict get $entry model] eq "rppd"} {
            set half [expr {max($half, [dict get $entry l] / 2.0 + 0.6)}]
        } else {
            lassign [part $::icm $name] type drain gate source bulk w l ng
            set half [expr {max($half, $w / $ng / 2.0 + [icm_extra $name])}]
        }
    }
    return $half
}
set upper_half [half_height $icm_rows(upper)]
set lower_half [half_height $icm_rows(lower)]
set y_tie_up  [expr {$y_cic - $cic_plate / 2.0 - 1.2}]
set y_upper   [expr {$y_tie_up - 0.9 - $upper_half}]
set y_icm(upper) [expr {$y_upper - $upper_half - 1.2}]
set y_icm(lower) [expr {$y_icm(upper) - 0.62 * [llength $icm_nets(upper)] - 0.8}]
set icm_channel lower
proc icm_y {net {channel {}}} {
    if {$channel eq ""} { set channel $::icm_channel }
    set index [lsearch -exact $::icm_nets($channel) $net]
    if {$index < 0} { error "$net has no line in the $channel channel" }
    return [expr {$::y_icm($channel) - 0.62 * $index}]
}
proc to_icm {x net {vias {}} {stacks {}}} {
    set ::column_net $net
    riser $x [concat $vias [icm_y $net]] $stacks
    set ends [concat $vias $stacks]
    if {[llength $ends]} { partner_stub $x $net [lindex $ends 0] }
    lappend ::icm_x($::icm_channel,$net) $x
    set ::column_net {}
}

# INP and INN lie two lines apart, as do VH and VLH, so a column to the
# nearer line runs on without a via to the farther one. Both columns then
# pass the same neighbours over the same length.
set icm_partner {INP INN INN INP VH VLH VLH VH}
proc partner_stub {x net y_from} {
    if {![dict exists $::icm_partner $net]} { return }
    set own [icm_y $net]
    set other [icm_y [dict get $::icm_partner $net]]
    if {abs($other - $y_from) > abs($own - $y_from)} {
        column $x $own [expr {$other > $own ? $other + 0.2 : $other - 0.2}]
    }
}
set y_lower   [expr {[icm_y [lindex $icm_nets(lower) end] lower] - 1.2 - $lower_half}]
set y_tie_low [expr {$y_lower - 0.9 - $lower_half}]

# Tie and well around a span of devices
proc icm_tie {left right y tie_y type tie_net half_high x_column} {
    if {$type eq "sg13_lv_pmos"} {
        tie nsd nsc [expr {$left - 0.3}] [expr {$right + 0.3}] $tie_y
        rect nwell [expr {$left - 0.6}] [expr {min($y - $half_high, $tie_y - 0.5) - 0.6}] \
                   [expr {$right + 0.6}] [expr {max($y + $half_high, $tie_y + 0.5) + 0.6}]
    } else {
        tie psd psc [expr {$left - 0.3}] [expr {$right + 0.3}] $tie_y
    }
    to_icm $x_column $tie_net $tie_y
}

# Devices of the netlist side by side from x0 in direction dir, each alone
# with its columns, in a well or on a tie of the given net. Those listed in
# mirrored are drawn with their columns mirrored about their centre.
proc icm_group {names x0 dir y side tie_y tie_net {mirrored {}}} {
    set ::icm_channel [expr {$side eq "bottom" ? "upper" : "lower"}]
    set total 0.4
    foreach name $names {
        lassign [icm_geometry $name] kind pitch xs xd xg left right
        set total [expr {$total + $left + $right + 0.8}]
    }
    set total [expr {$total + 0.8}]
    set cursor [expr {$dir > 0 ? $x0 : $x0 - $total}]
    set group_left $cursor
    set cursor [expr {$cursor + 0.4}]
    set half_high 0
    set sign [expr {$side eq "top" ? 1 : -1}]
    foreach name $names {
        lassign [part $::icm $name] type drain gate source bulk w l ng
        if {$bulk ne $tie_net} {
            error "$name has its bulk on $bulk, not on $tie_net"
        }
        lassign [icm_geometry $name] kind pitch xs xd xg left right
        set mirror 1
        if {$name in $mirrored} {
            set mirror -1
            lassign [list [expr {-$xs}] [expr {-$xd}] [expr {-$xg}] $right $left] xs xd xg left right
        }
        set finger [expr {$w / $ng}]
        set cx [expr {$cursor + $left}]
        set cursor [expr {$cx + $right + 0.8}]
        set ::icm_cx($name) $cx
        set half_high [expr {max($half_high, $finger / 2.0)}]
        set unit [list [list $name $gate $drain $source $side]]
        switch $kind {
            tracks {
                set tracks [dict create $drain {0.4}]
                if {$source ne $drain} { dict set tracks $source {-0.4} }
                unit_row $type $finger $l $ng $cx $y $unit $tracks
                dict for {net offsets} $tracks {
                    track [expr {$cx - 0.7}] [expr {$cx + 0.7}] [expr {$y + $offsets}]
                }
                to_icm [expr {$cx + $xd}] $drain [expr {$y + 0.4}]
                if {$source ne $drain} { to_icm [expr {$cx + $xs}] $source [expr {$y - 0.4}] }
            }
            strips {
                unit_row $type $finger $l 1 $cx $y $unit {}
                foreach offset [list $xs $xd] net [list $source $drain] {
                    strip_stack [expr {$cx + $offset}] $y
                    to_icm [expr {$cx + $offset}] $net $y
                }
            }
            drawn {
                unit_row $type $finger $l 1 $cx $y $unit {}
                foreach k {0 1} offset [list $xs $xd] net [list $source $drain] {
                    set sx [expr {$cx + $mirror * ($k - 0.5) * $pitch}]
                    set x [expr {$cx + $offset}]
                    set y_out [expr {$y - $sign * ($finger / 2.0 + 0.55 + 0.8 * $k)}]
                    rect m1 [expr {$sx - $::strip_half}] [expr {min($y, $y_out - 0.2)}] \
                            [expr {$sx + $::strip_half}] [expr {max($y, $y_out + 0.2)}]
                    via1 $sx $y_out
                    rect m2 [expr {min($sx, $x) - 0.2}] [expr {$y_out - 0.22}] \
                            [expr {max($sx, $x) + 0.2}] [expr {$y_out + 0.22}]
                    to_icm $x $net $y_out
                }
            }
        }

        # Gate bar drawn out to its column
        if {$finger < 0.3} {
            set y1 [expr {$y + $sign * ($finger / 2.0 + 0.195)}]
            set y2 [expr {$y + $sign * ($finger / 2.0 + 0.595)}]
        } else {
            set y1 [expr {$y + $sign * [pad_in $finger]}]
            set y2 [expr {$y + $sign * [bar_out $finger]}]
        }
        rect m1 [expr {min($cx - 0.13, $cx + $xg - 0.2)}] [expr {min($y1, $y2)}] \
                [expr {max($cx + 0.13, $cx + $xg + 0.2)}] [expr {max($y1, $y2)}]
        to_icm [expr {$cx + $xg}] $gate {} [expr {($y1 + $y2) / 2.0}]
    }
    set right [expr {$cursor + 0.8}]
    icm_tie $group_left $right $y $tie_y $type $tie_net $half_high [expr {$cursor}]
    set ::icm_channel lower
    return [list $group_left $right]
}

# A matched pair of the netlist in one row, A B B A in units of half its
# fingers with a one-finger dummy at either end, sharing its source and well.
# The row ends at x0 in direction dir.
proc icm_pair {a b x0 dir y side tie_y} {
    set ::icm_channel [expr {$side eq "bottom" ? "upper" : "lower"}]
    lassign [part $::icm $a] type drain_a gate_a source bulk w l ng
    lassign [part $::icm $b] type_b drain_b gate_b source_b bulk_b w_b l_b ng_b
    if {$type ne $type_b || $w != $w_b || $l != $l_b || $ng != $ng_b || $source ne $source_b || $bulk ne $bulk_b} {
        error "$a and $b are not a matched pair with one source"
    }
    set nf [fingers $ng 2]
    set finger [expr {$w / $ng}]
    set tracks [dict create $drain_a {1.2} $drain_b {0.4} $source {-0.8}]
    set units [list [list DUMMY_${a}L $source left $source $side $l 1] \
                    [list ${a}_1 $gate_a $drain_a $source $side] \
                    [list ${b}_1 $gate_b $drain_b $source $side] \
                    [list ${b}_2 $gate_b $drain_b $source $side] \
                    [list ${a}_2 $gate_a $drain_a $source $side] \
                    [list DUMMY_${a}R $source right $source $side $l 1]]
    set aw [activ_width $l $nf]
    set dw [activ_width $l 1]
    set total [expr {4 * $aw + 2 * $dw + 5 * $::unit_gap}]
    set cx [expr {$x0 + $dir * ($total / 2.0 + 1.2)}]
    lassign [unit_row $type $finger $l $nf $cx $y $units $tracks] left right

    # Columns: gates at the middle of their units, drains between the A and
    # B units, the source on the centre and the tie at both ends, so that
    # every gate column has one drain and one source column beside it
    set step [expr {$aw + $::unit_gap}]
    set y_bar [bar_y $y $side $finger]
    foreach k {-1.5 1.5} { to_icm [expr {$cx + $k * $step}] $gate_a {} $y_bar }
    foreach k {-0.5 0.5} { to_icm [expr {$cx + $k * $step}] $gate_b {} $y_bar }
    to_icm [expr {$cx - $step}] $drain_a [expr {$y + 1.2}]
    to_icm [expr {$cx + $step}] $drain_b [expr {$y + 0.4}]
    to_icm $cx $source [expr {$y - 0.8}]
    icm_tie [expr {$left - 0.6}] [expr {$right + 0.6}] $y $tie_y $type $bulk \
        [expr {$finger / 2.0}] [expr {$cx - 2.0 * $step}]
    to_icm [expr {$cx + 2.0 * $step}] $bulk $tie_y
    set ::icm_channel lower
    return [list [expr {$left - 0.6}] [expr {$right + 0.6}]]
}

# The nearest x from x0 in direction dir where a Metal3 column from y1 to
# y2 keeps its spacing to every column drawn so far. A column of a held node
# also keeps two pitches from every column of a net that switches or swings.
set icm_held   {VH VLH VR Q CS X XB}
set icm_moving {DR DL VIC HM LM PH1 PH1B PHS PHSB PHU PHUB RST LREADY FAST}
proc free_x {x0 dir y1 y2 {net {}}} {
    set low [expr {min($y1, $y2) - 0.45}]
    set high [expr {max($y1, $y2) + 0.45}]
    set held [expr {$net in $::icm_held}]
    set x $x0
    for {set step 0} {$step < 2000} {incr step} {
        set clear 1
        foreach entry $::columns {
            lassign $entry xb yb1 yb2 other
            set apart [expr {$held && $other in $::icm_moving ? 1.24 : 0.62}]
            if {abs($x - $xb) < $apart && $low < $yb2 && $yb1 < $high} { set clear 0; break }
        }
        if {$clear} { return $x }
        set x [expr {$x + $dir * 0.1}]
    }
    error "no room for a column of $net near $x0"
}

# A MIM capacitor of the netlist whose plates are taken up to the lower
# channel on two columns beside its centre, the top plate through a
# TopMetal1 strap and the bottom plate through a Metal5 tab
proc icm_mim {name cx cy {outward -1} {x_top_from {}}} {
    lassign [part $::icm $name] model top_net bottom_net size
    set plate [expr {$size + 1.2}]
    mim $name $size $cx $cy
    set y_stack [expr {$cy + $size / 2.0 + 2.3}]
    set ::icm_channel lower
    set x_plate_top [expr {$cx + $outward * min(0.8, $size / 2.0 - 1.52)}]
    set x_plate_bottom [expr {$cx - $outward * 0.8}]
    if {$x_top_from eq ""} { set x_top_from $x_plate_top }
    set x_top [free_x $x_top_from $outward $y_stack [icm_y $top_net] $top_net]
    lappend ::columns [list $x_top $y_stack [icm_y $top_net] $top_net]
    set x_bottom [free_x $x_plate_bottom [expr {-$outward}] $y_stack [icm_y $bottom_net] $bottom_net]
    rect m6 [expr {$x_plate_top - 0.82}] [expr {$cy + $size / 2.0 - 2.0}] [expr {$x_plate_top + 0.82}] [expr {$y_stack + 0.82}]
    rect m6 [expr {min($x_top, $x_plate_top) - 0.82}] [expr {$y_stack - 0.82}] [expr {max($x_top, $x_plate_top) + 0.82}] [expr {$y_stack + 0.82}]
    rect m5 [expr {$x_top - 0.41}] [expr {$y_stack - 0.41}] [expr {$x_top + 0.41}] [expr {$y_stack + 0.41}]
    rect via5 [expr {$x_top - 0.31}] [expr {$y_stack - 0.31}] [expr {$x_top + 0.31}] [expr {$y_stack + 0.31}]
    rect m5 [expr {$x_plate_bottom - 0.3}] $cy [expr {$x_plate_bottom + 0.3}] [expr {$y_stack + 0.3}]
    rect m5 [expr {min($x_bottom, $x_plate_bottom) - 0.3}] [expr {$y_stack - 0.3}] [expr {max($x_bottom, $x_plate_bottom) + 0.3}] [expr {$y_stack + 0.3}]
    foreach x [list $x_top $x_bottom] net [list $top_net $bottom_net] {
        stack_m5 $x $y_stack
        to_icm $x $net
        set ::column_net $net
        column $x [icm_y $net] [expr {$y_stack - 0.25}]
        partner_stub $x $net $y_stack
        set ::column_net {}
    }
    return [expr {$cy - $plate / 2.0}]
}

# Correction pair: VIC on the top plates, bridged on TopMetal1 low in the gap
# and taken down through a Metal5 island on either side of the centre line.
# INP and INN reach the bottom plates on Metal5 tabs near the top and leave
# them near the bottom for the preamplifier, so the two input columns do not
# run side by side past the capacitors. Below the capacitors the columns
# stand in the mirrored order VIC INP VBP INN VIC, so that both inputs see
# the same neighbours.
if {[part_size $icm XCICN] != $cic_w} { error "XCICP and XCICN differ" }
lassign [part $icm XCICP] model vic_net
set y_tab [expr {$y_cic + $cic_w / 2.0 - 0.6}]
set y_exit [expr {$y_cic - $cic_w / 2.0 - 0.2}]
set col_exit 0.75
foreach sign {-1 1} name {XCICP XCICN} x_in [list $x_inp $x_inn] {
    set cx [expr {$xc + $sign * ($cic_gap / 2.0 + $cic_plate / 2.0)}]
    mim $name $cic_w $cx $y_cic
    lassign [part $icm $name] model top_net bottom_net
    if {$top_net ne $vic_net} { error "$name has its top plate on $top_net" }
    set edge [expr {$xc + $sign * ($cic_gap / 2.0 + 0.3)}]
    set x_exit [expr {$xc + $sign * $col_exit}]
    foreach y [list $y_tab $y_exit] x [list $x_in $x_exit] {
        rect m5 [expr {min($edge, $x - 0.25 * $sign)}] [expr {$y - 0.4}] \
                [expr {max($edge, $x - 0.25 * $sign)}] [expr {$y + 0.4}]
        stack_m5 $x $y
    }
    column $x_in [expr {$y_tab - 0.25}] $y_bottom
    set icm_channel upper
    to_icm $x_exit $bottom_net
    column $x_exit [icm_y $bottom_net] [expr {$y_exit + 0.25}]
    partner_stub $x_exit $bottom_net $y_exit
}
set y_vic [expr {$y_cic - $cic_w / 2.0 + 2.0}]
set reach [expr {$cic_gap / 2.0 + 3.0}]
rect m6 [expr {$xc - $reach}] [expr {$y_vic - 0.82}] [expr {$xc + $reach}] [expr {$y_vic + 0.82}]
set icm_channel lower
foreach sign {-1 1} {
    set x_vic [expr {$xc + $sign * 2.0 * $col_exit}]
    rect m5 [expr {$x_vic - 0.41}] [expr {$y_vic - 0.41}] [expr {$x_vic + 0.41}] [expr {$y_vic + 0.41}]
    rect via5 [expr {$x_vic - 0.31}] [expr {$y_vic - 0.31}] [expr {$x_vic + 0.31}] [expr {$y_vic + 0.31}]
    stack_m5 $x_vic $y_vic
    to_icm $x_vic $vic_net
    column $x_vic [icm_y $vic_net] [expr {$y_vic + 0.25}]
}

# VBP steps onto the centre line below the input tabs, then down to both
# channels
set y_jog [expr {$y_tab - 1.0}]
column $x_vbp $y_bottom [expr {$y_jog - 0.18}]
rect m3 [expr {$xc - 0.18}] [expr {$y_jog - 0.18}] [expr {$x_vbp + 0.18}] [expr {$y_jog + 0.18}]
set icm_channel upper
to_icm $xc VBP
set icm_channel lower
to_icm $xc VBP
column $xc [icm_y VBP] [expr {$y_jog + 0.18}]

# Upper row: the preamplifier in its PT well with the current sources and
# the READY inverter's PMOS in a VDD well on the left, the reset switches,
# the integrator's pair in its OT well and its NMOS mirror on the right
set span_pre   [icm_group {XMPRP XMPSP XMPSN XMPRN} [expr {$xc - 2.4}] -1 $y_upper bottom $y_tie_up PT]
set span_src   [icm_group {XMPT XMOT XMFP} [expr {[lindex $span_pre 0] - 3.0}] -1 $y_upper bottom $y_tie_up VDD]
set span_reset [icm_group {XMRP XMRD XMRN} [expr {$xc + 2.4}] 1 $y_upper bottom $y_tie_up VSS {XMRN}]
set span_int   [icm_group {XMOR XMOX} [expr {[lindex $span_reset 1] + 2.2}] 1 $y_upper bottom $y_tie_up OT]
set span_mir   [icm_group {XMOD XMOL XMFN} [expr {[lindex $span_int 1] + 2.2}] 1 $y_upper bottom $y_tie_up VSS]

# Lower row: the followers in their VIC well with the gate switches beside
# them on the left, the followers' current source in a VDD well, the phase
# switches, then the sampler and integrator switches on the right. The gate
# switches of VH and VLH are mirrored about their middle.
set span_follow [icm_pair XMFR XMFL [expr {$xc - 1.8}] -1 $y_lower top $y_tie_low]
set span_hold   [icm_group {XMHA XMHB XMLB XMLA} [expr {[lindex $span_follow 0] - 2.2}] -1 $y_lower top $y_tie_low VSS {XMLB XMLA}]
set span_supply [icm_group {XMFI} [expr {$xc + 1.8}] 1 $y_lower top $y_tie_low VDD]
set span_switch [icm_group {XMSR XMSL} [expr {[lindex $span_supply 1] + 2.2}] 1 $y_lower top $y_tie_low VSS]
set span_sample [icm_group {XMSQ XMST XMDT XMSU XMDU XMSZ XMBX XMBR} [expr {[lindex $span_switch 1] + 2.2}] 1 \
                     $y_lower top $y_tie_low VSS]
set icm_spans [concat $span_pre $span_src $span_reset $span_int $span_mir \
                      $span_follow $span_hold $span_supply $span_switch $span_sample]

# Gate capacitors of the followers under them, mirrored about the pair's
# centre with their top plate columns just beyond either end of the pair,
# and the reset capacitor on the right. All three have VSS on their bottom
# plates, so the columns of the capacitors below may pass under them.
set cap_gap   3.0
set y_mim_top [expr {$y_tie_low - 3.2}]
set gate_w [part_size $icm XCVH]
if {[part_size $icm XCVL] != $gate_w} { error "XCVH and XCVL differ" }
set x_follow [expr {([lindex $span_follow 0] + [lindex $span_follow 1]) / 2.0}]
set gate_pitch [expr {$gate_w + 1.2 + $cap_gap}]
set x_beside [expr {([lindex $span_follow 1] - [lindex $span_follow 0]) / 2.0 + 1.2}]
icm_mim XCVH [expr {$x_follow - $gate_pitch / 2.0}] [expr {$y_mim_top - $gate_w / 2.0}] -1 \
    [expr {$x_follow - $x_beside}]
icm_mim XCVL [expr {$x_follow + $gate_pitch / 2.0}] [expr {$y_mim_top - $gate_w / 2.0}] 1 \
    [expr {$x_follow + $x_beside}]
set reset_w [part_size $icm XCR]
set x_reset [expr {$x_follow + $gate_pitch / 2.0 + ($gate_w + $reset_w) / 2.0 + 1.2 + $cap_gap}]
icm_mim XCR $x_reset [expr {$y_mim_top - $reset_w / 2.0}] 1
set cap_left  [expr {$x_follow - $gate_pitch / 2.0 - $gate_w / 2.0 - 0.6}]
set cap_right [expr {$x_reset + $reset_w / 2.0 + 0.6}]

# Sampler and integrator capacitors in a second row: XCC, XCSS and XCHA
# under XCVL and XCHB under XCR, each group 5.2 um below the MIM above it
set y_below [expr {$y_mim_top - $gate_w}]
foreach {names x_group y_top} [list {XCC XCSS XCHA} [expr {$x_follow + $gate_pitch / 2.0}] \
                                        [expr {$y_mim_top - $gate_w - 5.2}] \
                                    {XCHB} $x_reset [expr {$y_mim_top - $reset_w - 5.2}]] {
    set width [expr {-$cap_gap}]
    foreach name $names { set width [expr {$width + [part_size $icm $name] + 1.2 + $cap_gap}] }
    set x_cap [expr {$x_group - $width / 2.0}]
    foreach name $names {
        set size [part_size $icm $name]
        set x_cap [expr {$x_cap + ($size + 1.2) / 2.0}]
        set y_below [expr {min($y_below, [icm_mim $name $x_cap [expr {$y_top - $size / 2.0}]])}]
        set x_cap [expr {$x_cap + ($size + 1.2) / 2.0 + $cap_gap}]
    }
}
lappend icm_spans $cap_left $cap_right

# Preamplifier load: the two rppd along x one above the other, joined on a
# Metal3 link beyond their right ends. The head and the VSS end are taken up
# on the left, under the VSS plate of XCVH.
set reach [expr {[dict get $icm XRA1 l] / 2.0 + 0.24}]
set y_row [expr {$y_below - 2.0}]
foreach name {XRA1 XRA2} flip {-1 1} {
    lassign [dict get $icm $name nets] net_a net_b bulk
    if {$bulk ne "VSS"} { error "$name has its bulk on $bulk" }
    if {[dict get $icm $name l] != [dict get $icm XRA1 l]} { error "$name differs from XRA1" }
    poly_resistor_flat $name [dict get $icm $name w] [dict get $icm $name l] $xc $y_row
    foreach net [list $net_a $net_b] end [list $flip [expr {-$flip}]] {
        lappend load_ends($net) [list [expr {$xc + $end * $reach}] $y_row $end]
    }
    set y_row [expr {$y_row - 1.8}]
}
set load_head [lindex [dict get $icm XRA1 nets] 0]
set icm_channel lower
set x_out [expr {$xc - $reach - 1.4}]
foreach net [list $load_head VSS [lindex [dict get $icm XRA1 nets] 1]] {
    set ends $load_ends($net)
    set ys {}
    foreach entry $ends { lappend ys [lindex $entry 1] }
    lassign [lindex $ends 0] x_end y_end end
    if {$net eq $load_head || $net eq "VSS"} {
        set x [free_x $x_out -1 [tcl::mathfunc::min {*}$ys] [icm_y $net]]
        set x_out [expr {$x - 0.8}]
    } else {
        set x [expr {$x_end + $end * 0.8}]
    }
    foreach entry $ends {
        lassign $entry x_end y_end
        rect m2 [expr {min($x_end, $x) - 0.2}] [expr {$y_end - 0.22}] \
                [expr {max($x_end, $x) + 0.2}] [expr {$y_end + 0.22}]
    }
    if {$net eq $load_head || $net eq "VSS"} {
        to_icm $x $net $ys
    } else {
        riser $x $ys
    }
}
lappend icm_spans [expr {$x_out + 0.6}] [expr {$xc + $reach + 1.4}]

# PH1, PH1B and RST from the CMFB channel, VDD and VSS from the amplifier's
# lower ties, on columns along the left edge
set x_link [expr {min($vdd_left - 0.5, $xc - $tab_base - 2.4, [tcl::mathfunc::min {*}$icm_spans]) - 1.0}]
foreach net {PH1 PH1B RST} offset {0.0 -0.8 -1.6} {
    set x [expr {$x_link + $offset}]
    set vias [list [channel_y $net]]
    if {$net in $icm_nets(upper)} {
        lappend vias [icm_y $net upper]
        lappend icm_x(upper,$net) $x
    }
    to_icm $x $net $vias
    lappend channel_x($net) $x
}
foreach net {VDD VSS} offset {-2.4 -3.2} y [list $y_vddlow $y_ptap_low] x_tie [list $load_left $nmos_left] {
    set x [expr {$x_link + $offset}]
    to_icm $x $net $y
    track [expr {$x - 0.2}] [expr {$x_tie + 1.0}] $y
}
set x_icm_edge [expr {$x_link - 4.0}]

# Bridges between the channels: the quiet group of the upper channel in the
# order of its lines, so that each held node's bridge runs between a VSS and
# a VDD bridge, then the other nets after a gap
proc net_of {line} { return [lindex [split $line .] 0] }
set x_bridge [expr {[tcl::mathfunc::max {*}$icm_spans] + 1.0}]
set bridged {}
foreach net $icm_nets(upper) {
    if {[info exists icm_x(upper,$net)] && [info exists icm_x(lower,$net)]
            && ![llength [lmap x $icm_x(upper,$net) {expr {$x in $icm_x(lower,$net) ? $x : [continue]}}]]} {
        lappend bridged $net
    }
}
set quiet_order [lmap line $icm_quiet(upper) {expr {[net_of $line] in $bridged ? [net_of $line] : [continue]}}]
set order $quiet_order
lappend order GAP
foreach net $bridged {
    if {$net ni $order} { lappend order $net }
}
foreach net $order {
    if {$net eq "GAP"} {
        set x_bridge [expr {$x_bridge + 0.8}]
        continue
    }
    set ys {}
    foreach channel {upper lower} {
        foreach line $icm_nets($channel) {
            if {[net_of $line] eq $net} { lappend ys [icm_y $line $channel] }
        }
    }
    riser $x_bridge $ys
    lappend icm_x(upper,$net) $x_bridge
    lappend icm_x(lower,$net) $x_bridge
    lappend bridge_x($net) $x_bridge
    set x_bridge [expr {$x_bridge + 0.8}]
}

# INP and INN span the same length, and the supply lines of each quiet group
# span the whole group
set quiet_right [tcl::mathfunc::max {*}[concat {*}[lmap net $quiet_order {set bridge_x($net)}]]]
set xs [concat $icm_x(upper,INP) $icm_x(upper,INN)]
foreach net {INP INN} {
    lappend icm_x(upper,$net) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}
foreach channel {upper lower} {
    set xs {}
    foreach line $icm_quiet($channel) {
        if {[net_of $line] in {VSS VDD} || ![info exists icm_x($channel,$line)]} continue
        lappend xs {*}$icm_x($channel,$line)
    }
    set quiet_left($channel) [expr {[tcl::mathfunc::min {*}$xs] - 1.0}]
    foreach net {VSS VDD} { lappend icm_x($channel,$net) $quiet_left($channel) $quiet_right }
}

# Channel lines, those of ports out to the left edge in the first channel
# that holds them
set icm_ports {VICR PHS PHSB PHU PHUB LREADY}
foreach channel {upper lower} {
    foreach net $icm_nets($channel) {
        if {$net ne [net_of $net]} {
            track $quiet_left($channel) [expr {$quiet_right + 0.3}] [icm_y $net $channel]
            continue
        }
        set edge [expr {$net in $icm_ports && ($channel eq "upper" || $net ni $icm_nets(upper))}]
        if {[info exists icm_x($channel,$net)]} {
            set x1 [expr {[tcl::mathfunc::min {*}$icm_x($channel,$net)] - 0.3}]
            set x2 [expr {[tcl::mathfunc::max {*}$icm_x($channel,$net)] + 0.3}]
        } elseif {$edge} {
            set x2 [expr {$x_icm_edge + 1.0}]
        } else {
            puts "UNUSED $net in the $channel channel"
            continue
        }
        if {$edge} {
            set x1 $x_icm_edge
            set port_y($net) [icm_y $net $channel]
        }
        track $x1 $x2 [icm_y $net $channel]
    }
}

# Channel lines, those of ports out to the left edge. OUTP and OUTN span the
# same length, so VCMFB between them sees both alike.
set outputs [concat $channel_x(OUTP) $channel_x(OUTN)]
foreach net {OUTP OUTN} { lappend channel_x($net) {*}$outputs }
set x_edge [expr {min($vdd_left - 0.5, $xc - $tab_base - 2.4)}]
set ports {PH1 PH1B PH2 PH2B RST RSTB VCMO VBCM}
foreach net $channel_nets {
    set x1 [expr {[tcl::mathfunc::min {*}$channel_x($net)] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$channel_x($net)] + 0.3}]
    if {$net in $ports} { set x1 [expr {min($x1, $x_edge)}] }
    track $x1 $x2 [channel_y $net]
}
track $x_edge [expr {$x_vbpc + 0.2}] $y_vbpc_line

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
pin VSS   metal2 [expr {$nmos_left + 1.0}] $y_ptap_low
pin VDD   metal2 [expr {$vdd_left + 1.0}] $y_vddtop
pin INP   metal3 $x_inp  [expr {$y_bottom + 0.2}]
pin INN   metal3 $x_inn  [expr {$y_bottom + 0.2}]
pin VBNC  metal3 $x_vbnc [expr {$y_bottom + 0.2}]
pin VBP   metal3 $x_vbp  [expr {$y_bottom + 0.2}]
pin VBPC  metal2 [expr {$x_edge + 0.3}] $y_vbpc_line
foreach net $ports {
    pin $net metal2 [expr {$x_edge + 0.3}] [channel_y $net]
}
foreach net $icm_ports {
    pin $net metal2 [expr {$x_icm_edge + 0.3}] $port_y($net)
}
pin VCMR  metal3 $x_vcmr $y_vcmr_line
pin VBT   metal3 $x_vbt [expr {$y_cmtie + 0.8}]
pin OUTN  metal3 $out_column(N) [expr {$y_ptap + 1.2}]
pin OUTP  metal3 $out_column(P) [expr {$y_ptap + 1.2}]

# Metal3 columns of different nets closer than the spacing rule
set count [llength $columns]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $columns $i] xa ya1 ya2
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $columns $j] xb yb1 yb2
        if {abs($xa - $xb) > 0.001 && abs($xa - $xb) < $column_w + 0.24 && $ya1 < $yb2 + 0.21 && $yb1 < $ya2 + 0.21} {
            puts "COLUMNS $xa $ya1 $ya2 and $xb $yb1 $yb2"
        }
    }
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
# Lower left corner to the origin
select top cell
select area
move to 0 0
select clear

writeall force ota_core {*}[cellname list children ota_core]
gds write ota_core.gds
quit -noprompt
