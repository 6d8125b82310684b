# Cell template check

namespace eval template {
    # Set template sizes, in 0.005 um
    variable site 92
    variable height 816
    variable wellBottom 476
    variable wellTop 854
    variable wellOverhang 38
    variable implantGrow 25
    variable nDiffusionTop 408
    variable pDiffusionBottom 512
    variable trackPitch 68
    variable landingHalf 17
    variable freeTracks {1 2 3 4 5 7 8 9 10}
    variable minimumTracks 2
    variable rails {PHIB {-48 48} VGND {416 468} PHI {768 864}}
    variable tapCell tl_tap_1

    # List sky130A types, canonical name first
    variable kitTypes {
        {dnwell dnw} {isosubstrate isosub} {photodiode photo}
        {nwell nw} {pwell pw} {rpw rpwell} {obswell} {pbase npn} {nbase pnp}
        {nmos ntransistor nfet} {scnmos scntransistor scnfet} {npd npdfet sramnfet}
        {npass npassfet srampassfet} {pmos ptransistor pfet} {scpmos scptransistor scpfet}
        {scpmoshvt scpfethvt} {ppu ppufet srampfet} {nnmos nntransistor nnfet}
        {mvnmos mvntransistor mvnfet} {mvpmos mvptransistor mvpfet}
        {mvnnmos mvnntransistor mvnnfet} {mvnmosesd mvntransistoresd mvnfetesd}
        {mvpmosesd mvptransistoresd mvpfetesd} {varactor varact var}
        {mvvaractor mvvaract mvvar} {pmoslvt pfetlvt} {pmosmvt pfetmvt} {pmoshvt pfethvt}
        {nmoslvt nfetlvt} {varactorhvt varacthvt varhvt} {nsonos sonos}
        {sramnvar corenvar corenvaractor} {srampvar corepvar corepvaractor}
        {fomfill} {ndiff ndiffusion ndif} {pdiff pdiffusion pdif}
        {mvndiff mvndiffusion mvndif} {mvpdiff mvpdiffusion mvpdif}
        {ndiffc ndcontact ndc} {pdiffc pdcontact pdc} {mvndiffc mvndcontact mvndc}
        {mvpdiffc mvpdcontact mvpdc} {psubdiff psubstratepdiff ppdiff ppd psd ptap}
        {nsubdiff nsubstratendiff nndiff nnd nsd ntap}
        {mvpsubdiff mvpsubstratepdiff mvppdiff mvppd mvpsd mvptap}
        {mvnsubdiff mvnsubstratendiff mvnndiff mvnnd mvnsd mvntap}
        {psubdiffcont psubstratepcontact psc ptapc} {nsubdiffcont nsubstratencontact nsc ntapc}
        {mvpsubdiffcont mvpsubstratepcontact mvpsc mvptapc}
        {mvnsubdiffcont mvnsubstratencontact mvnsc mvntapc}
        {extdrain ed} {obsactive} {mvobsactive} {poly p polysilicon}
        {polycont pc pcontact polycut polyc} {xpolycontact xpolyc xpc} {polyfill}
        {npolyres npres mrp1} {ppolyres ppres xhrpoly} {xpolyres xpres xres uhrpoly}
        {ndiffres rnd rdn rndiff} {pdiffres rpd rdp rpdiff} {mvndiffres mvrnd mvrdn mvrndiff}
        {mvpdiffres mvrpd mvrdp mvrpdiff} {rmp} {pdiode pdi} {ndiode ndi} {nndiode nndi}
        {pdiodec pdic} {ndiodec ndic} {nndiodec nndic} {mvpdiode mvpdi} {mvndiode mvndi}
        {mvpdiodec mvpdic} {mvndiodec mvndic} {pdiodelvt pdilvt} {pdiodehvt pdihvt}
        {ndiodelvt ndilvt} {pdiodelvtc pdilvtc} {pdiodehvtc pdihvtc} {ndiodelvtc ndilvtc}
        {locali li1 li} {corelocali coreli1 coreli} {rlocali rli1 rli}
        {viali vial mcon m1c v0} {obsli1 obsli} {obsli1c obsmcon} {lifill}
        {metal1 m1 met1} {rmetal1 rm1 rmet1} {via1 m2contact m2cut m2c via v v1}
        {obsm1} {m1fill} {metal2 m2 met2} {rmetal2 rm2 rmet2} {via2 m3contact m3cut m3c v2}
        {obsm2} {m2fill} {metal3 m3 met3} {rmetal3 rm3 rmet3} {obsm3} {via3 v3} {m3fill}
        {mimcap mim capm} {mimcapcontact mimcapc mimcc capmc} {metal4 m4 met4}
        {rmetal4 rm4 rmet4} {obsm4} {via4 v4} {m4fill} {mimcap2 mim2 capm2}
        {mimcap2contact mimcap2c mim2cc capm2c} {metal5 m5 met5} {rm5 rmetal5 rmet5}
        {obsm5} {m5fill} {mrdlcontact mrdlc pi1} {metalrdl mrdl metrdl rdl} {obsmrdl}
        {pi2} {ubm} {glass} {fillblock} {comment} {obscomment}
    }

    # Read and drop the rects of Magic's own types, since they hold DRC bookkeeping, not mask data.
    variable magicTypes {checkpaint checksubcell error_p error_s error_ps}

    # Group the types by role
    variable nImplantTypes {
        nmos scnmos npd npass nnmos mvnmos mvnnmos mvnmosesd nmoslvt nsonos
        varactor mvvaractor varactorhvt sramnvar
        ndiff mvndiff ndiffc mvndiffc ndiffres mvndiffres
        ndiode ndiodec nndiode nndiodec mvndiode mvndiodec ndiodelvt ndiodelvtc
        nsubdiff nsubdiffcont mvnsubdiff mvnsubdiffcont
    }
    variable pImplantTypes {
        pmos scpmos scpmoshvt ppu mvpmos mvpmosesd pmoslvt pmosmvt pmoshvt srampvar
        pdiff mvpdiff pdiffc mvpdiffc pdiffres mvpdiffres
        pdiode pdiodec mvpdiode mvpdiodec pdiodelvt pdiodelvtc pdiodehvt pdiodehvtc
        psubdiff psubdiffcont mvpsubdiff mvpsubdiffcont
        ppolyres xpolyres xpolycontact
    }
    variable tapTypes {
        nsubdiff nsubdiffcont mvnsubdiff mvnsubdiffcont
        psubdiff psubdiffcont mvpsubdiff mvpsubdiffcont
    }
    variable polyResistorTypes {ppolyres xpolyres xpolycontact}
    variable stdcellTypes {scnmos scpmos scpmoshvt}
    variable metalTypes {metal1 viali via1}
    variable localTypes {
        locali viali polycont xpolycontact ndiffc pdiffc nsubdiffcont psubdiffcont
        mvndiffc mvpdiffc mvnsubdiffcont mvpsubdiffcont
        ndiodec nndiodec ndiodelvtc pdiodec pdiodelvtc pdiodehvtc mvndiodec mvpdiodec
    }

    # Refuse these types, since the rules do not model what they do to the n-well, li1 or metal1.
    variable refusedTypes {
        dnwell isosubstrate photodiode rpw obswell pbase nbase
        corelocali rlocali obsli1 obsli1c lifill rmetal1 obsm1 m1fill
    }

    variable typeName [dict create]
    foreach names $kitTypes {
        foreach name $names {
            dict set typeName $name [lindex $names 0]
        }
    }
    unset names name
}

# Format helpers

proc template::um {units} {
    set text [format %.4f [expr {$units * 0.005}]]
    set text [string trimright [string trimright $text 0] .]
    if {$text eq "-0"} {
        return 0
    }
    return $text
}

proc template::place {rect} {
    lassign $rect x1 y1 x2 y2
    return "x = [um $x1] to [um $x2], y = [um $y1] to [um $y2]"
}

proc template::finding {rule detail} {
    return [list $rule $detail]
}

# Rectangle helpers

proc template::overlapping {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {min($ax2, $bx2) > max($ax1, $bx1) && min($ay2, $by2) > max($ay1, $by1)}
}

# Join rects that share an edge, as Magic does. A shared corner alone does not connect.
proc template::touching {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set dy [expr {min($ay2, $by2) - max($ay1, $by1)}]
    expr {$dx >= 0 && $dy >= 0 && $dx + $dy > 0}
}

proc template::within {inner outer} {
    lassign $inner ix1 iy1 ix2 iy2
    lassign $outer ox1 oy1 ox2 oy2
    expr {$ix1 >= $ox1 && $iy1 >= $oy1 && $ix2 <= $ox2 && $iy2 <= $oy2}
}

proc template::bounds {rects} {
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach rect $rects {
        lassign $rect rx1 ry1 rx2 ry2
        set x1 [expr {min($x1, $rx1)}]
        set y1 [expr {min($y1, $ry1)}]
        set x2 [expr {max($x2, $rx2)}]
        set y2 [expr {max($y2, $ry2)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Find an uncovered corner of region
proc template::uncovered {region rects} {
    lassign $region rx1 ry1 rx2 ry2
    set xs [list $rx1 $rx2]
    set ys [list $ry1 $ry2]
    set clipped {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set x1 [expr {max($x1, $rx1)}]
        set y1 [expr {max($y1, $ry1)}]
        set x2 [expr {min($x2, $rx2)}]
        set y2 [expr {min($y2, $ry2)}]
        if {$x1 >= $x2 || $y1 >= $y2} {
            continue
        }
        lappend clipped [list $x1 $y1 $x2 $y2]
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]

    # Test each cell of the grid
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set left [lindex $xs $i]
        set right [lindex $xs $i+1]
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set bottom [lindex $ys $j]
            set top [lindex $ys $j+1]
            set covered 0
            foreach rect $clipped {
                lassign $rect x1 y1 x2 y2
                if {$x1 <= $left && $x2 >= $right && $y1 <= $bottom && $y2 >= $top} {
                    set covered 1
                    break
                }
            }
            if {!$covered} {
                return [list $left $bottom]
            }
        }
    }
    return {}
}

# Collect the rects joined to the seeds
proc template::piece {rects seeds} {
    set inside [dict create]
    foreach seed $seeds {
        dict set inside $seed 1
    }
    set queue $seeds
    while {[llength $queue]} {
        set queue [lassign $queue current]
        set rect [lindex $rects $current]
        set index 0
        foreach other $rects {
            if {![dict exists $inside $index] && [touching $rect $other]} {
                dict set inside $index 1
                lappend queue $index
            }
            incr index
        }
    }
    return [lmap index [lsort -integer [dict keys $inside]] {lindex $rects $index}]
}

# Compare shape edges with a box
proc template::edges {what actual expected} {
    set findings {}
    foreach position {0 1 2 3} name {left bottom right top} axis {x y x y} {
        set seen [lindex $actual $position]
        set wanted [lindex $expected $position]
        if {$seen != $wanted} {
            lappend findings "$what $name edge at $axis = [um $seen], expected [um $wanted]"
        }
    }
    return $findings
}

# Keep the furthest rect per key
proc template::worse {worst key reach rect} {
    if {![dict exists $worst $key]} {
        return [dict set worst $key [list $reach $rect 1]]
    }
    lassign [dict get $worst $key] best bestRect count
    incr count
    if {$reach > $best} {
        return [dict set worst $key [list $reach $rect $count]]
    }
    return [dict set worst $key [list $best $bestRect $count]]
}

proc template::counted {detail count} {
    if {$count > 1} {
        return "$detail (worst of $count rects)"
    }
    return $detail
}

# Layout reader

proc template::integer {word} {
    if {![regexp {^[-+]?[0-9]+$} $word]} {
        error "non-integer coordinate '$word'"
    }
    scan $word %d value
    return $value
}

proc template::scaled {words scale} {
    lmap word $words {expr {[integer $word] * $scale}}
}

proc template::resolve {name} {
    variable typeName
    if {[dict exists $typeName $name]} {
        return [dict get $typeName $name]
    }
    if {$name eq "space"} {
        return space
    }
    error "unknown layer '$name'"
}

proc template::readText {path} {
    set channel [open $path r]
    try {
        fconfigure $channel -encoding utf-8
        return [::read $channel]
    } finally {
        close $channel
    }
}

# Read a .mag file
proc template::parse {path} {
    variable magicTypes
    set paint [dict create]
    set labels {}
    set properties [dict create]
    set findings {}
    set layout [dict create paint {} labels {} properties {} scale 2 findings {}]

    if {![file exists $path]} {
        dict set layout findings [list [finding file "no such file $path"]]
        return $layout
    }
    if {[catch {readText $path} text]} {
        dict set layout findings [list [finding file "cannot read $path: $text"]]
        return $layout
    }
    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }

    # Read the header
    set number 0
    if {[string trim [lindex $lines 0]] ne "magic"} {
        dict set layout findings [list [finding syntax "line 1: not a Magic layout, the file must begin with 'magic'"]]
        return $layout
    }
    incr number
    if {![regexp {^tech\s+(\S+)\s*$} [lindex $lines 1] -> tech]} {
        dict set layout findings [list [finding syntax "line 2: no 'tech' line"]]
        return $layout
    }
    incr number
    if {$tech ne "sky130A"} {
        dict set layout findings [list [finding tech "layout is for tech $tech, not sky130A"]]
        return $layout
    }
    set scale 1
    set divisor 1
    if {[regexp {^magscale\s} [lindex $lines $number]]} {
        incr number
        if {![regexp {^magscale\s+([0-9]+)\s+([0-9]+)\s*$} [lindex $lines $number-1] -> scale divisor]
                || [integer $scale] <= 0 || [integer $divisor] <= 0} {
            dict set layout findings [list [finding syntax "line $number: malformed magscale line"]]
            return $layout
        }
    }

    # Double the coordinates when magscale is missing, since Magic leaves it out for a cell saved on the 0.01 um grid.
    set scale [integer $scale]
    set divisor [integer $divisor]
    if {(2 * $scale) % $divisor != 0} {
        dict set layout findings [list [finding syntax "line $number: magscale $scale $divisor does not fall on the 0.005 um grid"]]
        return $layout
    }
    set scale [expr {2 * $scale / $divisor}]
    dict set layout scale $scale
    if {[regexp {^timestamp\s} [lindex $lines $number]]} {
        incr number
        if {![regexp {^timestamp\s+([-+]?[0-9]+)\s*$} [lindex $lines $number-1]]} {
            dict set layout findings [list [finding syntax "line $number: malformed timestamp line"]]
            return $layout
        }
    }

    # Read the sections
    set section none
    set type {}
    set ended 0
    set lastLabel -1
    set syntaxCount 0
    set stopped 0
    foreach line [lrange $lines $number end] {
        incr number
        if {$syntaxCount >= 10} {
            lappend findings [finding syntax "line $number: further lines not read"]
            set stopped 1
            break
        }
        if {$ended} {
            if {[string trim $line] ne ""} {
                lappend findings [finding syntax "line $number: text after << end >>"]
                incr syntaxCount
            }
            continue
        }
        try {
            set words [regexp -all -inline {\S+} $line]
            set keyword [lindex $words 0]

            if {[regexp {^<<\s*(\S+)\s*>>\s*$} $line -> name]} {
                set lastLabel -1
                switch -- $name {
                    labels - properties {
                        set section $name
                    }
                    end {
                        set ended 1
                    }
                    elements {
                        error "<< elements >> is not used in a Tolas cell"
                    }
                    default {
                        set section ignored
                        if {$name ni $magicTypes} {
                            set type [resolve $name]
                            set section paint
                        }
                    }
                }
                continue
            }

            if {$keyword eq "use"} {
                lappend findings [finding subcell "line $number: subcell use [lindex $words 1]; a Tolas cell is flat"]
                set section use
                continue
            }

            switch -- $section {
                paint - ignored {
                    switch -- $keyword {
                        rect {
                            if {[llength $words] != 5} {
                                error "rect needs four coordinates"
                            }
                            set rect [scaled [lrange $words 1 4] $scale]
                            lassign $rect x1 y1 x2 y2
                            if {$x1 >= $x2 || $y1 >= $y2} {
                                error "empty rect [join [lrange $words 1 4]]"
                            }
                            if {$section eq "paint"} {
                                dict lappend paint $type $rect
                            }
                        }
                        tri {
                            error "non-Manhattan tri is not supported"
                        }
                        default {
                            if {![string match #* $keyword]} {
                                error "cannot read '$line'"
                            }
                        }
                    }
                }
                labels {
                    switch -- $keyword {
                        flabel - rlabel {
                            set layer [resolve [lindex $words 1]]
                            set first 2
                            if {[lindex $words 2] eq "s"} {
                                set first 3
                            }
                            set fields [expr {$keyword eq "flabel" ? 11 : 6}]
                            if {[llength $words] < $first + $fields} {
                                error "$keyword line is short"
                            }
                            set rect [scaled [lrange $words $first $first+3] $scale]
                            integer [lindex $words $first+4]
                            set skip [expr {$first + $fields - 1}]
                            regexp "^\\s*(?:\\S+\\s+){$skip}(.*\\S)" $line -> text
                        }
                        label {
                            if {[llength $words] < 6} {
                                error "label line is short"
                            }
                            set layer [resolve [lindex $words 1]]
                            lassign [scaled [lrange $words 2 3] $scale] x y
                            set rect [list $x $y $x $y]
                            integer [lindex $words 4]
                            regexp {^\s*(?:\S+\s+){5}(.*\S)} $line -> text
                        }
                        port {
                            if {$lastLabel < 0} {
                                error "port line without a label"
                            }
                            if {[llength $words] < 2} {
                                error "port line has no index"
                            }
                            integer [lindex $words 1]
                            lset labels $lastLabel 3 1
                            set lastLabel -1
                            continue
                        }
                        default {
                            error "cannot read '$line'"
                        }
                    }
                    lassign $rect x1 y1 x2 y2
                    if {$x1 > $x2 || $y1 > $y2} {
                        error "label rectangle is inverted"
                    }
                    lappend labels [list $text $layer $rect 0]
                    set lastLabel [expr {[llength $labels] - 1}]
                }
                properties {
                    if {![regexp {^(string|integer|double|dimension)\s+(\S+)(?:\s+(.*?))?\s*$} $line -> kind key value]} {
                        error "cannot read '$line'"
                    }
                    if {[dict exists $properties $key]} {
                        error "property $key given twice"
                    }
                    dict set properties $key $value
                }
                use {
                    if {$keyword ni {array timestamp transform box}} {
                        error "cannot read '$line'"
                    }
                }
                default {
                    error "cannot read '$line'"
                }
            }
        } on error message {
            lappend findings [finding syntax "line $number: $message"]
            incr syntaxCount
        }
    }
    if {!$ended && !$stopped} {
        lappend findings [finding syntax "line $number: file ends without << end >>, so it is truncated"]
    }

    dict set layout paint $paint
    dict set layout labels $labels
    dict set layout properties $properties
    dict set layout findings $findings
    return $layout
}

# Rule helpers

proc template::rectsOf {layout types} {
    set rects {}
    dict for {type typeRects} [dict get $layout paint] {
        if {$type in $types} {
            lappend rects {*}$typeRects
        }
    }
    return $rects
}

proc template::portLabels {layout} {
    lmap label [dict get $layout labels] {
        if {![lindex $label 3]} continue
        set label
    }
}

# Read a box property
proc template::boxes {layout key} {
    set properties [dict get $layout properties]
    if {![dict exists $properties $key]} {
        return {}
    }
    set words [regexp -all -inline {\S+} [dict get $properties $key]]
    if {[llength $words] % 4} {
        error "$key holds [llength $words] values, not groups of four"
    }
    set scale [dict get $layout scale]
    set boxes {}
    foreach {x1 y1 x2 y2} [scaled $words $scale] {
        if {$x1 >= $x2 || $y1 >= $y2} {
            error "$key has an empty box"
        }
        lappend boxes [list $x1 $y1 $x2 $y2]
    }
    return $boxes
}

# Rules

proc template::checkOutline {layout} {
    variable site
    variable height
    if {![dict exists [dict get $layout properties] FIXED_BBOX]} {
        return [list {} [list [finding outline "no FIXED_BBOX property, so Magic writes no prBoundary"]]]
    }
    if {[catch {boxes $layout FIXED_BBOX} boxes] || [llength $boxes] != 1} {
        return [list {} [list [finding outline "FIXED_BBOX '[dict get $layout properties FIXED_BBOX]' is not one box"]]]
    }
    set outline [lindex $boxes 0]
    lassign $outline x1 y1 x2 y2
    if {$x1 != 0 || $y1 != 0 || $y2 != $height} {
        return [list {} [list [finding outline "FIXED_BBOX is [place $outline], expected x = 0 to W, y = 0 to [um $height]"]]]
    }
    if {$x2 % $site} {
        return [list {} [list [finding width "width [um $x2] is not a whole number of [um $site] um sites"]]]
    }
    return [list $outline {}]
}

proc template::checkRails {layout width} {
    variable rails
    variable metalTypes
    set findings {}
    set metal [rectsOf $layout $metalTypes]
    set ports [portLabels $layout]
    dict for {net span} $rails {
        lassign $span bottom top
        set band [list 0 $bottom $width $top]

        # Find the metal1 piece over the band
        set seeds {}
        set index 0
        foreach rect $metal {
            if {[overlapping $rect $band]} {
                lappend seeds $index
            }
            incr index
        }
        if {![llength $seeds]} {
            lappend findings [finding rail "no metal1 for $net at [place $band]"]
        } else {
            set shape [bounds [piece $metal $seeds]]
            set mismatches [edges "$net metal1" $shape $band]
            foreach detail $mismatches {
                lappend findings [finding rail $detail]
            }
            if {![llength $mismatches]} {
                set gap [uncovered $band $metal]
                if {[llength $gap]} {
                    lassign $gap x y
                    lappend findings [finding rail "$net metal1 has a gap at x = [um $x], y = [um $y]"]
                }
            }
        }

        # Look for the port label
        set labelled 0
        foreach label $ports {
            lassign $label text layer rect
            if {$text ne $net || $layer ne "metal1"} {
                continue
            }
            if {[within $rect $band]} {
                set labelled 1
            } else {
                lappend findings [finding rail "$net port label on metal1 at [place $rect] lies outside the $net band"]
            }
        }
        if {!$labelled} {
            lappend findings [finding rail "no $net port label on metal1 inside [place $band]"]
        }
    }
    return $findings
}

proc template::checkWell {layout width} {
    variable wellBottom
    variable wellTop
    variable wellOverhang
    set target [list [expr {-$wellOverhang}] $wellBottom [expr {$width + $wellOverhang}] $wellTop]
    set wells [rectsOf $layout nwell]
    if {![llength $wells]} {
        return [list [finding nwell "no n-well, expected [place $target]"]]
    }
    set findings [lmap detail [edges n-well [bounds $wells] $target] {finding nwell $detail}]
    if {![llength $findings]} {
        set gap [uncovered $target $wells]
        if {[llength $gap]} {
            lassign $gap x y
            lappend findings [finding nwell "n-well has a gap at x = [um $x], y = [um $y]"]
        }
    }

    # Flag pwell over the target, since Magic writes nwell less pwell.
    foreach rect [rectsOf $layout pwell] {
        if {[overlapping $rect $target]} {
            lappend findings [finding nwell "pwell at [place $rect] cuts the n-well"]
        }
    }
    return $findings
}

proc template::checkImplants {layout cell outline} {
    variable nImplantTypes
    variable pImplantTypes
    variable tapTypes
    variable tapCell
    variable implantGrow
    variable wellBottom
    set findings {}
    set tapped [expr {$cell eq $tapCell && [llength $outline]}]

    # Grow each implant source
    set worst [dict create]
    dict for {type rects} [dict get $layout paint] {
        set exempt [expr {$tapped && $type in $tapTypes}]
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {$exempt && [within $rect $outline]} {
                continue
            }
            if {$type in $nImplantTypes && $y2 + $implantGrow > $wellBottom} {
                set worst [worse $worst "nsdm $type" [expr {$y2 + $implantGrow}] $rect]
            }
            if {$type in $pImplantTypes && $y1 - $implantGrow < $wellBottom} {
                set worst [worse $worst "psdm $type" [expr {$wellBottom - ($y1 - $implantGrow)}] $rect]
            }
        }
    }
    dict for {key record} $worst {
        lassign $key implant type
        lassign $record reach rect count
        if {$implant eq "nsdm"} {
            set detail "nsdm around $type at [place $rect] reaches y = [um $reach], above [um $wellBottom]"
        } else {
            set detail "psdm around $type at [place $rect] reaches y = [um [expr {$wellBottom - $reach}]], below [um $wellBottom]"
        }
        lappend findings [finding implant [counted $detail $count]]
    }

    # Place the hint boxes
    foreach key {MASKHINTS_NSDM MASKHINTS_PSDM} {
        if {[catch {boxes $layout $key} boxes]} {
            lappend findings [finding implant $boxes]
            continue
        }
        foreach box $boxes {
            lassign $box x1 y1 x2 y2
            if {$tapped && [within $box $outline]} {
                continue
            }
            if {$key eq "MASKHINTS_NSDM" && $y2 > $wellBottom} {
                lappend findings [finding implant "$key box at [place $box] reaches above y = [um $wellBottom]"]
            }
            if {$key eq "MASKHINTS_PSDM" && $y1 < $wellBottom} {
                lappend findings [finding implant "$key box at [place $box] reaches below y = [um $wellBottom]"]
            }
        }
    }
    return $findings
}

proc template::checkDiffusion {layout} {
    variable nImplantTypes
    variable pImplantTypes
    variable tapTypes
    variable polyResistorTypes
    variable nDiffusionTop
    variable pDiffusionBottom
    set worst [dict create]
    dict for {type rects} [dict get $layout paint] {
        if {$type in $tapTypes || $type in $polyResistorTypes} {
            continue
        }
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {$type in $nImplantTypes && $y2 > $nDiffusionTop} {
                set worst [worse $worst "n $type" $y2 $rect]
            }
            if {$type in $pImplantTypes && $y1 < $pDiffusionBottom} {
                set worst [worse $worst "p $type" [expr {-$y1}] $rect]
            }
        }
    }
    set findings {}
    dict for {key record} $worst {
        lassign $key side type
        lassign $record reach rect count
        if {$side eq "n"} {
            set detail "$type at [place $rect] reaches y = [um $reach], above [um $nDiffusionTop]"
        } else {
            set detail "$type at [place $rect] reaches y = [um [expr {-$reach}]], below [um $pDiffusionBottom]"
        }
        lappend findings [finding diffusion [counted $detail $count]]
    }
    return $findings
}

proc template::checkMarker {layout outline} {
    variable stdcellTypes
    if {[catch {boxes $layout MASKHINTS_STDCELL} boxes]} {
        return [list [finding marker $boxes]]
    }
    set findings {}
    foreach box $boxes {
        if {$box ne $outline} {
            lappend findings [finding marker "MASKHINTS_STDCELL box at [place $box] differs from the outline [place $outline]"]
        }
    }

    # Fail a cell with neither hint nor std-cell device. nmos and pmos make no areaid.standardc in Magic's GDS, so a cell built from them needs MASKHINTS_STDCELL.
    if {![llength $boxes] && ![llength [rectsOf $layout $stdcellTypes]]} {
        lappend findings [finding marker "no areaid.standardc: no scnmos, scpmos or scpmoshvt and no MASKHINTS_STDCELL"]
    }
    return $findings
}

proc template::trackY {track} {
    variable trackPitch
    expr {$trackPitch / 2 + $trackPitch * $track}
}

proc template::checkPins {layout width} {
    variable rails
    variable site
    variable localTypes
    variable metalTypes
    variable freeTracks
    variable minimumTracks
    variable landingHalf
    set findings {}
    set local [rectsOf $layout $localTypes]
    set metal [rectsOf $layout $metalTypes]

    # Group the signal port labels by name
    set pins [dict create]
    foreach label [portLabels $layout] {
        set text [lindex $label 0]
        if {![dict exists $rails $text]} {
            dict lappend pins $text $label
        }
    }

    dict for {name labels} $pins {
        set tracks {}
        set landed 0
        foreach label $labels {
            lassign $label text layer rect
            lassign $rect x1 y1 x2 y2

            # Fail a signal port label on any layer but locali, so that LEF shows each pin on li1 alone.
            if {$layer ne "locali"} {
                lappend findings [finding pin "$name port label on $layer at [place $rect]; signal pins are on locali"]
                continue
            }

            # Check the centre against the site grid
            set doubled [expr {$x1 + $x2}]
            if {$doubled % 2 || ($doubled / 2 - $site / 2) % $site || $doubled / 2 < 0 || $doubled / 2 > $width} {
                lappend findings [finding pin "$name label centred at x = [um [expr {$doubled / 2.0}]], not on 0.23 + 0.46 j"]
            }
            set centre [expr {$doubled / 2}]

            # Find the locali under the label
            set seeds {}
            set index 0
            foreach part $local {
                lassign $part px1 py1 px2 py2
                if {$px1 <= $x2 && $px2 >= $x1 && $py1 <= $y2 && $py2 >= $y1} {
                    lappend seeds $index
                }
                incr index
            }
            if {![llength $seeds]} {
                lappend findings [finding pin "$name label at [place $rect] has no locali under it"]
                continue
            }
            set landed 1
            set shape [piece $local $seeds]

            # Try a landing on each free track
            foreach track $freeTracks {
                set y [trackY $track]
                set square [list [expr {$centre - $landingHalf}] [expr {$y - $landingHalf}] \
                    [expr {$centre + $landingHalf}] [expr {$y + $landingHalf}]]
                if {[llength [uncovered $square $shape]]} {
                    continue
                }
                set blocked 0
                foreach wire $metal {
                    if {[overlapping $wire $square]} {
                        set blocked 1
                        break
                    }
                }
                if {!$blocked && $track ni $tracks} {
                    lappend tracks $track
                }
            }
        }
        if {$landed && [llength $tracks] < $minimumTracks} {
            set places [lmap track [lsort -integer $tracks] {um [trackY $track]}]
            if {[llength $places]} {
                set reach "free met1 tracks at y = [join $places {, }] only"
            } else {
                set reach "no free met1 track"
            }
            lappend findings [finding pin "$name is reachable from $reach, needs $minimumTracks"]
        }
    }
    return $findings
}

proc template::checkTypes {layout} {
    variable refusedTypes
    set findings {}
    foreach type [dict keys [dict get $layout paint]] {
        if {$type in $refusedTypes} {
            set first [lindex [dict get $layout paint $type] 0]
            lappend findings [finding layer "$type at [place $first] is not used in a Tolas cell"]
        }
    }
    return $findings
}

# Check one .mag file
proc template::check {path} {
    if {[catch {inspect $path} findings]} {
        return [list [finding internal "check stopped: $findings"]]
    }
    return $findings
}

proc template::inspect {path} {
    set cell [file rootname [file tail $path]]
    set layout [parse $path]
    set findings [dict get $layout findings]

    # Stop when the file could not be read, since the rules would judge partial geometry.
    foreach item $findings {
        if {[lindex $item 0] in {file syntax tech}} {
            return $findings
        }
    }

    # Apply the rules
    lappend findings {*}[checkTypes $layout]
    lassign [checkOutline $layout] outline outlineFindings
    lappend findings {*}$outlineFindings
    lappend findings {*}[checkImplants $layout $cell $outline]
    lappend findings {*}[checkDiffusion $layout]

    # Apply the rules that need the width
    if {[llength $outline]} {
        set width [lindex $outline 2]
        lappend findings {*}[checkRails $layout $width]
        lappend findings {*}[checkWell $layout $width]
        lappend findings {*}[checkMarker $layout $outline]
        lappend findings {*}[checkPins $layout $width]
    }
    return $findings
}

# Command line

proc template::main {arguments} {
    if {![llength $arguments] || [string match -* [lindex $arguments 0]]} {
        puts stderr "usage: tclsh check/template.tcl FILE.mag ..."
        return 2
    }
    set failed 0
    foreach path $arguments {
        set cell [file rootname [file tail $path]]
        set findings [check $path]
        if {![llength $findings]} {
            puts "$cell: pass"
            continue
        }
        incr failed
        foreach item $findings {
            puts "$cell: FAIL [lindex $item 0]: [lindex $item 1]"
        }
    }
    puts "template: [llength $arguments] cells, $failed failed"
    return [expr {$failed ? 1 : 0}]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    exit [template::main $::argv]
}
