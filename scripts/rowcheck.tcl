# Row checks (tclsh): the row template's numbers against the README's, and the drawn rows of each
# .mag against them. Every check raises a Tcl error
# naming the file and what is wrong; a missing file or an unparsed line is an error too.

namespace eval rowcheck {
    variable TOL 0.0005   ;# um; every number here lies on the 0.005 um grid
}

proc rowcheck::read_file {path} {
    if {![file exists $path]} { error "rowcheck: $path is missing" }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# A number in um from TEXT by the regular expression RE (one capture per number), or an error.
proc rowcheck::grab {path row re} {
    set vals [regexp -inline $re $row]
    if {[llength $vals] < 2} { error "rowcheck: $path: cannot read the row '$row'" }
    set out {}
    foreach v [lrange $vals 1 end] {
        if {![string is double -strict $v]} { error "rowcheck: $path: '$v' is not a number in '$row'" }
        lappend out $v
    }
    return $out
}

# The README's table of row conventions: returns a dict of numbers in um.
proc rowcheck::readme_numbers {path} {
    set text [read_file $path]
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^\|\s*([^|]+?)\s*\|\s*([^|]+?)\s*\|$} $line -> key val]} {
            dict set rows $key $val
        }
    }
    set want {
        {cell height}       {^([0-9.]+) um$}                                        {height}
        {site}              {^CoreSite, ([0-9.]+) um}                               {site}
        {Metal1 rails}      {^([0-9.]+) um wide, centred on y = ([-0-9.]+) \(VSS\) and y = ([0-9.]+) um \(VDD\)} {rail_w rail_vss rail_vdd}
        {NWell edge}        {^NWell from y = ([0-9.]+) um to y = ([0-9.]+) um, ([0-9.]+) um past both side edges} {nw_y1 nw_y2 nw_ext}
        {ptap1 under VSS}   {^P\+ Activ from y = ([-0-9.]+) um to ([-0-9.]+) um, full width}  {ptap_y1 ptap_y2}
        {ntap1 under VDD}   {^N\+ Activ from y = ([0-9.]+) um to ([0-9.]+) um, full width}   {ntap_y1 ntap_y2}
        {tap contacts}      {^Cont ([0-9.]+) um square, one on every site centre \(x = ([0-9.]+) um \+ k x ([0-9.]+) um\)} {cont cont_x0 cont_pitch}
        {column slice width} {^([0-9]+) sites, ([0-9.]+) um$}                       {slice_sites slice_um}
    }
    set out {}
    foreach {key re names} $want {
        if {![dict exists $rows $key]} { error "rowcheck: $path: the row '$key' is missing" }
        set vals [grab $path [dict get $rows $key] $re]
        foreach n $names v $vals { dict set out $n $v }
    }
    return $out
}

# The same numbers from the template's variables (layout/template.tcl sourced in this interpreter).
proc rowcheck::template_numbers {} {
    foreach v {SITE HEIGHT RAIL_HW TAP_HH CONT NW_Y1 NW_Y2 NW_EXT} {
        if {![info exists ::serac::$v]} { error "rowcheck: the template has no variable $v" }
    }
    set u 0.005
    set H $::serac::HEIGHT
    return [dict create \
        height      [expr {$H * $u}] \
        site        [expr {$::serac::SITE * $u}] \
        rail_w      [expr {2 * $::serac::RAIL_HW * $u}] \
        rail_vss    0.0 \
        rail_vdd    [expr {$H * $u}] \
        nw_y1       [expr {$::serac::NW_Y1 * $u}] \
        nw_y2       [expr {$::serac::NW_Y2 * $u}] \
        nw_ext      [expr {$::serac::NW_EXT * $u}] \
        ptap_y1     [expr {-$::serac::TAP_HH * $u}] \
        ptap_y2     [expr {$::serac::TAP_HH * $u}] \
        ntap_y1     [expr {($H - $::serac::TAP_HH) * $u}] \
        ntap_y2     [expr {($H + $::serac::TAP_HH) * $u}] \
        cont        [expr {$::serac::CONT * $u}] \
        cont_x0     [expr {$::serac::SITE / 2 * $u}] \
        cont_pitch  [expr {$::serac::SITE * $u}]]
}

# Every key of A also in B, equal within TOL; an error lists each difference.
proc rowcheck::compare {what a b} {
    variable TOL
    set bad {}
    dict for {k v} $a {
        if {![dict exists $b $k]} { lappend bad "$k missing"; continue }
        set w [dict get $b $k]
        if {abs($v - $w) > $TOL} { lappend bad "$k $v against $w" }
    }
    if {[llength $bad]} { error "rowcheck: $what: [join $bad {; }]" }
    return ok
}

# The slice width is a whole number of sites.
proc rowcheck::slice {nums} {
    variable TOL
    set n [dict get $nums slice_sites]
    set w [dict get $nums slice_um]
    if {abs($n * [dict get $nums site] - $w) > $TOL} {
        error "rowcheck: slice of $n sites is [expr {$n * [dict get $nums site]}] um, not $w um"
    }
    return ok
}

# Rectangles of a .mag by layer, in um: dict layer -> list of {x1 y1 x2 y2}; the FIXED_BBOX too.
proc rowcheck::mag_rects {path} {
    set text [read_file $path]
    set scale 0.01
    set layer ""
    set rects {}
    set bbox ""
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[regexp {^magscale ([0-9]+) ([0-9]+)$} $line -> a b]} {
            set scale [expr {0.01 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> layer]} {
        } elseif {[regexp {^rect (-?[0-9]+) (-?[0-9]+) (-?[0-9]+) (-?[0-9]+)$} $line -> x1 y1 x2 y2]} {
            if {$layer eq ""} { error "rowcheck: $path:$n: a rect outside a layer section" }
            dict lappend rects $layer [list $x1 $y1 $x2 $y2]
        } elseif {[regexp {^string FIXED_BBOX (-?[0-9]+) (-?[0-9]+) (-?[0-9]+) (-?[0-9]+)$} $line -> x1 y1 x2 y2]} {
            set bbox [list $x1 $y1 $x2 $y2]
        } elseif {[regexp {^rect } $line]} {
            error "rowcheck: $path:$n: cannot read '$line'"
        }
    }
    if {$bbox eq ""} { error "rowcheck: $path has no FIXED_BBOX" }
    set out {}
    dict for {l rs} $rects {
        foreach r $rs {
            set um {}
            foreach v $r { lappend um [expr {$v * $scale}] }
            dict lappend out $l $um
        }
    }
    set b {}
    foreach v $bbox { lappend b [expr {$v * $scale}] }
    return [list $out $b]
}

# Fail where LAYERS leave a hole in BOX: on every row of the 0.005 um grid, the x intervals of
# the rects that cross that row must cover the box from side to side.
proc rowcheck::cover_box {path what rects layers box} {
    lassign $box x1 y1 x2 y2
    set s 0.005
    set all {}
    foreach l $layers {
        if {[dict exists $rects $l]} { lappend all {*}[dict get $rects $l] }
    }
    for {set y [expr {$y1 + $s / 2}]} {$y < $y2} {set y [expr {$y + $s}]} {
        set iv {}
        foreach r $all {
            lassign $r a b c d
            if {$y >= $b && $y <= $d} { lappend iv [list $a $c] }
        }
        set reach $x1
        foreach i [lsort -real -index 0 $iv] {
            lassign $i a c
            if {$a > $reach + 1e-9} break
            if {$c > $reach} { set reach $c }
        }
        if {$reach < $x2 - 1e-9} {
            error "rowcheck: $path: $what has a hole at ([format %.3f $reach], [format %.3f $y]) um"
        }
    }
}

# The drawn row of a cell: outline, rails, taps, tap contacts and NWell as the numbers say.
proc rowcheck::mag_row {path nums} {
    variable TOL
    lassign [mag_rects $path] rects bbox
    lassign $bbox bx1 by1 W H
    if {abs($bx1) > $TOL || abs($by1) > $TOL || abs($H - [dict get $nums height]) > $TOL} {
        error "rowcheck: $path: FIXED_BBOX $bbox is not 0 0 W [dict get $nums height]"
    }
    set site [dict get $nums site]
    set ns [expr {round($W / $site)}]
    if {$ns < 1 || abs($ns * $site - $W) > $TOL} {
        error "rowcheck: $path: width $W um is not a whole number of $site um sites"
    }
    # One tap contact on every site centre, in each tap, and no other.
    set c [dict get $nums cont]
    foreach {type yc} [list psubdiffcont 0.0 nsubdiffcont $H] {
        set want {}
        for {set k 0} {$k < $ns} {incr k} {
            set xc [expr {[dict get $nums cont_x0] + $k * [dict get $nums cont_pitch]}]
            lappend want [format "%.3f %.3f %.3f %.3f" [expr {$xc - $c / 2}] [expr {$yc - $c / 2}] [expr {$xc + $c / 2}] [expr {$yc + $c / 2}]]
        }
        set have {}
        if {[dict exists $rects $type]} {
            foreach r [dict get $rects $type] { lappend have [format "%.3f %.3f %.3f %.3f" {*}$r] }
        }
        if {[lsort $want] ne [lsort $have]} {
            error "rowcheck: $path: $type at {[lsort $have]}, not at {[lsort $want]}"
        }
    }
    set hw [expr {[dict get $nums rail_w] / 2}]
    # Metal1 rails; contacts under them carry Metal1 too.
    cover_box $path "the VSS rail" $rects {metal1 psubdiffcont nsubdiffcont} \
        [list 0 [expr {-$hw}] $W $hw]
    cover_box $path "the VDD rail" $rects {metal1 psubdiffcont nsubdiffcont} \
        [list 0 [expr {$H - $hw}] $W [expr {$H + $hw}]]
    # Taps.
    cover_box $path "ptap1" $rects {psubdiff psubdiffcont} \
        [list 0 [dict get $nums ptap_y1] $W [dict get $nums ptap_y2]]
    cover_box $path "ntap1" $rects {nsubdiff nsubdiffcont} \
        [list 0 [dict get $nums ntap_y1] $W [dict get $nums ntap_y2]]
    # NWell: one rect, from nw_y1 to nw_y2, nw_ext past both sides.
    set e [dict get $nums nw_ext]
    set want [format "%.3f %.3f %.3f %.3f" [expr {-$e}] [dict get $nums nw_y1] [expr {$W + $e}] [dict get $nums nw_y2]]
    set have {}
    if {[dict exists $rects nwell]} {
        foreach r [dict get $rects nwell] { lappend have [format "%.3f %.3f %.3f %.3f" {*}$r] }
    }
    if {$have ne [list $want]} { error "rowcheck: $path: NWell {$have}, not {$want}" }
    return $ns
}
