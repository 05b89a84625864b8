# magcheck.tcl: input and output checks for the Magic batch scripts (gds.tcl, lef.tcl, pex.tcl).
#
# Plain Tcl: the unit tests source it under tclsh. Only magcheck::load_cell calls Magic commands,
# and only the Magic scripts call it.
# Every check raises a Tcl error whose message starts with the file it judged (and the line
# number, for a .mag line), so that the calling script can print it and exit 1.
#
#   magcheck::check_file PATH    strict line checker for one .mag file; returns a dict
#   magcheck::check_tree PATH    the same for PATH and every cell that its use lines name
#   magcheck::inputs SCRIPT EXT  reads CELL, SRC and OUT from the environment and checks them;
#                                CELL must be a cell of the project (cells/CELL/cell.tcl)
#   magcheck::row_size INFO      outline of a row cell from FIXED_BBOX, in nm; checks the site grid
#   magcheck::gds_scan / gds_normalise / check_gds / check_lef / check_spice   output checks

namespace eval magcheck {
    # The kit this project uses; a .mag of any other tech line is rejected.
    variable tech ihp-sg13g2
    # One lambda of the ihp-sg13g2 Magic tech in nm: a .mag without magscale stores lambda units
    # (rect 0 -22 144 22 is a 1.44 um rail in a file Magic 8.3.629 saved here), and
    # "magscale N D" makes one file unit N/D lambda.
    variable lambda_nm 10
    # CoreSite of the kit's sg13g2_stdcell.lef: SIZE 0.48 BY 3.78.
    variable site_w_nm 480
    variable row_h_nm 3780
    # Port uses, classes and shapes that Magic writes after "port <index> <dirs>".
    variable port_uses {signal analog power ground clock reset scan tieoff default}
    variable port_classes {input output tristate bidirectional feedthrough default}
    variable port_shapes {default abutment ring feedthrough}
    # Depth limit for subcells named by use lines (a loop of uses would never end).
    variable max_depth 8
    # The project's root (this file is scripts/magic/magcheck.tcl); a cell of the project has
    # cells/CELL/cell.tcl there, its function and pins.
    variable root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
}

# ---------------------------------------------------------------------------------------------
# The line checker.

proc magcheck::int? {s} {
    return [regexp {^-?[0-9]+$} $s]
}

proc magcheck::name? {s} {
    return [regexp {^[A-Za-z_][A-Za-z0-9_]*$} $s]
}

proc magcheck::bad {path lineno msg} {
    error "$path:$lineno: $msg"
}

# check_file PATH -> dict with keys
#   cell      the cell name, from the file name
#   scale     {N D} of the magscale line ({1 1} without one)
#   rects     number of rect lines
#   ports     list of {index name}, sorted by index, one entry per index
#   props     dict KEY -> VALUE (the rest of the string line)
#   uses      list of {cellname dir} for every use line (dir "" when the line gives none)
# Raises "PATH:LINE: message" for the first line that Magic would not write.
proc magcheck::check_file {path} {
    variable tech
    variable port_uses
    variable port_classes
    variable port_shapes
    if {![file exists $path]} {
        error "$path: no such file"
    }
    if {![file isfile $path]} {
        error "$path: not a regular file"
    }
    if {[file extension $path] ne ".mag"} {
        error "$path: not a .mag file"
    }
    set cell [file rootname [file tail $path]]
    if {![name? $cell]} {
        error "$path: cell name '$cell' is not a plain name"
    }
    set f [open $path r]
    fconfigure $f -translation binary
    set text [read $f]
    close $f
    if {$text eq ""} {
        error "$path:1: empty file"
    }
    if {[string index $text end] ne "\n"} {
        set n [llength [split $text "\n"]]
        bad $path $n "last line has no newline (file cut short?)"
    }
    set lines [split [string range $text 0 end-1] "\n"]

    set scale {1 1}
    set nrect 0
    set ports {}
    set portname [dict create]
    set props [dict create]
    set uses {}
    set seen_sections {}
    # state: head (after magic/tech), paint, use (inside a use block), labels, props, end
    set state head
    # order of parts: 0 header, 1 paint, 2 uses, 3 labels, 4 properties, 5 end
    set part 0
    set use_step ""
    set last_label ""
    set lineno 0
    foreach line $lines {
        incr lineno
        if {$state eq "end"} {
            bad $path $lineno "text after << end >>"
        }
        if {![regexp {^[!-~]+( +[!-~]+)*$} $line]} {
            if {$line eq ""} {
                bad $path $lineno "empty line"
            }
            bad $path $lineno "stray space, tab or non-ASCII character"
        }
        set w [regexp -all -inline {[^ ]+} $line]
        set key [lindex $w 0]
        set n [llength $w]

        # Header lines, in Magic's order: magic, tech, [magscale], [timestamp].
        if {$lineno == 1} {
            if {$line ne "magic"} {
                bad $path 1 "first line must be 'magic', got '$line'"
            }
            continue
        }
        if {$lineno == 2} {
            if {$key ne "tech" || $n != 2} {
                bad $path 2 "second line must be 'tech $tech', got '$line'"
            }
            if {[lindex $w 1] ne $tech} {
                bad $path 2 "tech '[lindex $w 1]' is not $tech"
            }
            continue
        }
        if {$state eq "head" && $key eq "magscale"} {
            if {$lineno != 3 || $n != 3 || ![regexp {^[1-9][0-9]*$} [lindex $w 1]]
                || ![regexp {^[1-9][0-9]*$} [lindex $w 2]]} {
                bad $path $lineno "bad magscale line '$line'"
            }
            set scale [lrange $w 1 2]
            continue
        }
        if {$state eq "head" && $key eq "timestamp"} {
            if {$n != 2 || ![regexp {^[0-9]+$} [lindex $w 1]]} {
                bad $path $lineno "bad timestamp line '$line'"
            }
            set state headdone
            continue
        }

        # Section headers.
        if {$key eq "<<"} {
            if {$state eq "use"} {
                bad $path $lineno "use block of [lindex $uses end 0] ends without its box line"
            }
            if {$n != 3 || [lindex $w 2] ne ">>" || ![name? [lindex $w 1]]} {
                bad $path $lineno "bad section header '$line'"
            }
            set sec [lindex $w 1]
            if {$sec in $seen_sections} {
                bad $path $lineno "section << $sec >> appears twice"
            }
            lappend seen_sections $sec
            switch -- $sec {
                labels     {set newpart 3; set state labels}
                properties {set newpart 4; set state props}
                end        {set newpart 5; set state end}
                elements   {bad $path $lineno "<< elements >> is not accepted in a cell source"}
                default    {set newpart 1; set state paint}
            }
            if {$newpart < $part} {
                bad $path $lineno "section << $sec >> out of order"
            }
            set part $newpart
            continue
        }

        # Subcell uses: use, [array], [timestamp], transform, box.
        if {$key eq "use"} {
            if {$state eq "use"} {
                bad $path $lineno "use block of [lindex $uses end 0] ends without its box line"
            }
            if {$part > 2} {
                bad $path $lineno "use line after labels or properties"
            }
            if {$n < 2 || $n > 4 || ![name? [lindex $w 1]]} {
                bad $path $lineno "bad use line '$line'"
            }
            set dir [expr {$n == 4 ? [lindex $w 3] : ""}]
            lappend uses [list [lindex $w 1] $dir]
            set part 2
            set state use
            set use_step use
            continue
        }
        if {$state eq "use"} {
            switch -- $key {
                array {
                    if {$use_step ne "use" || $n != 7} {
                        bad $path $lineno "bad or misplaced array line '$line'"
                    }
                    foreach v [lrange $w 1 end] {
                        if {![int? $v]} {bad $path $lineno "bad array line '$line'"}
                    }
                    set use_step array
                }
                timestamp {
                    if {$use_step ni {use array} || $n != 2 || ![regexp {^[0-9]+$} [lindex $w 1]]} {
                        bad $path $lineno "bad or misplaced timestamp line '$line'"
                    }
                    set use_step timestamp
                }
                transform {
                    if {$use_step ni {use array timestamp} || $n != 7} {
                        bad $path $lineno "bad or misplaced transform line '$line'"
                    }
                    foreach v [lrange $w 1 end] {
                        if {![int? $v]} {bad $path $lineno "bad transform line '$line'"}
                    }
                    set use_step transform
                }
                box {
                    if {$use_step ne "transform" || $n != 5} {
                        bad $path $lineno "bad or misplaced box line '$line'"
                    }
                    foreach v [lrange $w 1 end] {
                        if {![int? $v]} {bad $path $lineno "bad box line '$line'"}
                    }
                    set state uses
                    set use_step ""
                }
                default {
                    bad $path $lineno "line '$line' inside the use block of [lindex $uses end 0]"
                }
            }
            continue
        }

        switch -- $state {
            paint {
                if {$key ne "rect" || $n != 5} {
                    bad $path $lineno "expected 'rect x1 y1 x2 y2' in << [lindex $seen_sections end] >>, got '$line'"
                }
                lassign [lrange $w 1 4] x1 y1 x2 y2
                foreach v [list $x1 $y1 $x2 $y2] {
                    if {![int? $v]} {bad $path $lineno "non-integer coordinate in '$line'"}
                }
                if {$x1 >= $x2 || $y1 >= $y2} {
                    bad $path $lineno "empty or inverted rectangle '$line'"
                }
                incr nrect
            }
            labels {
                switch -- $key {
                    rlabel - flabel {
                        # rlabel layer [s] x1 y1 x2 y2 pos text
                        # flabel layer [s] x1 y1 x2 y2 pos font size rot offx offy text
                        set rest [lrange $w 2 end]
                        if {[lindex $rest 0] eq "s"} {set rest [lrange $rest 1 end]}
                        set want [expr {$key eq "rlabel" ? 6 : 11}]
                        if {![name? [lindex $w 1]] || [llength $rest] != $want} {
                            bad $path $lineno "bad $key line '$line'"
                        }
                        lassign $rest x1 y1 x2 y2 pos
                        foreach v [list $x1 $y1 $x2 $y2] {
                            if {![int? $v]} {bad $path $lineno "non-integer coordinate in '$line'"}
                        }
                        if {$x1 > $x2 || $y1 > $y2} {
                            bad $path $lineno "inverted label rectangle '$line'"
                        }
                        if {![regexp {^[0-8]$} $pos]} {
                            bad $path $lineno "label position '$pos' is not 0 to 8"
                        }
                        if {$key eq "flabel"} {
                            lassign [lrange $rest 5 9] font size rot ox oy
                            if {![regexp {^[A-Za-z][A-Za-z0-9_-]*$} $font]} {
                                bad $path $lineno "bad font name '$font'"
                            }
                            foreach v [list $size $rot $ox $oy] {
                                if {![int? $v]} {bad $path $lineno "bad flabel number in '$line'"}
                            }
                        }
                        set last_label [lindex $rest end]
                    }
                    port {
                        if {$last_label eq ""} {
                            bad $path $lineno "port line without a label line before it"
                        }
                        if {$n < 3 || $n > 6 || ![regexp {^[1-9][0-9]*$} [lindex $w 1]]
                            || ![regexp {^[nsew]{1,4}$} [lindex $w 2]]} {
                            bad $path $lineno "bad port line '$line'"
                        }
                        if {$n >= 4 && [lindex $w 3] ni $port_uses} {
                            bad $path $lineno "unknown port use '[lindex $w 3]'"
                        }
                        if {$n >= 5 && [lindex $w 4] ni $port_classes} {
                            bad $path $lineno "unknown port class '[lindex $w 4]'"
                        }
                        if {$n == 6 && [lindex $w 5] ni $port_shapes} {
                            bad $path $lineno "unknown port shape '[lindex $w 5]'"
                        }
                        set idx [lindex $w 1]
                        if {[dict exists $portname $idx]} {
                            if {[dict get $portname $idx] ne $last_label} {
                                bad $path $lineno "port $idx is both [dict get $portname $idx] and $last_label"
                            }
                        } else {
                            dict for {i nm} $portname {
                                if {$nm eq $last_label} {
                                    bad $path $lineno "label $last_label is both port $i and port $idx"
                                }
                            }
                            dict set portname $idx $last_label
                        }
                        set last_label ""
                    }
                    default {
                        bad $path $lineno "expected rlabel, flabel or port in << labels >>, got '$line'"
                    }
                }
            }
            props {
                if {$key ne "string" || $n < 3 || ![name? [lindex $w 1]]} {
                    bad $path $lineno "expected 'string KEY VALUE' in << properties >>, got '$line'"
                }
                set pkey [lindex $w 1]
                if {[dict exists $props $pkey]} {
                    bad $path $lineno "property $pkey set twice"
                }
                set val [lrange $w 2 end]
                if {$pkey eq "FIXED_BBOX"} {
                    if {[llength $val] != 4} {
                        bad $path $lineno "FIXED_BBOX needs 4 integers, got '$val'"
                    }
                    foreach v $val {
                        if {![int? $v]} {bad $path $lineno "FIXED_BBOX needs 4 integers, got '$val'"}
                    }
                    lassign $val x1 y1 x2 y2
                    if {$x1 >= $x2 || $y1 >= $y2} {
                        bad $path $lineno "FIXED_BBOX '$val' is empty or inverted"
                    }
                }
                dict set props $pkey [join $val " "]
            }
            default {
                bad $path $lineno "unexpected line '$line'"
            }
        }
    }
    if {$state ne "end"} {
        bad $path [expr {$lineno + 1}] "file ends without << end >>"
    }
    set plist {}
    foreach idx [lsort -integer [dict keys $portname]] {
        lappend plist [list $idx [dict get $portname $idx]]
    }
    return [dict create cell $cell scale $scale rects $nrect ports $plist props $props uses $uses]
}

# check_tree PATH: checks PATH and, through its use lines, each subcell's .mag (in the folder
# that the use line names, relative to the parent, or else beside the parent).
# Returns the dict of the top file, with one more key: cells, the names of every cell in the tree.
proc magcheck::check_tree {path {depth 0} {above {}}} {
    variable max_depth
    if {$depth > $max_depth} {
        error "$path: subcells nested deeper than $max_depth levels"
    }
    set info [check_file $path]
    set cell [dict get $info cell]
    if {$cell in $above} {
        error "$path: cell $cell uses itself through [join $above { and }]"
    }
    set cells [list $cell]
    foreach u [dict get $info uses] {
        lassign $u child dir
        if {$child in $cells} continue
        if {$child eq $cell} {
            error "$path: cell $cell uses itself"
        }
        set cpath [file join [file dirname $path] $dir $child.mag]
        if {![file exists $cpath]} {
            error "$path: subcell $child has no file $cpath"
        }
        set sub [check_tree $cpath [expr {$depth + 1}] [linsert $above end $cell]]
        foreach c [dict get $sub cells] {
            if {$c ni $cells} {lappend cells $c}
        }
    }
    dict set info cells $cells
    return $info
}

# ---------------------------------------------------------------------------------------------
# Inputs of a script, from the environment.

# inputs SCRIPT EXT -> dict cell src out info
#   CELL (required), SRC (default cells/$CELL/$CELL.mag), OUT (default build/EXT).
proc magcheck::inputs {script ext} {
    global env
    if {![info exists env(CELL)] || $env(CELL) eq ""} {
        error "CELL is not set: $script takes the cell name from the environment variable CELL"
    }
    set cell $env(CELL)
    if {![name? $cell]} {
        error "CELL '$cell' is not a plain cell name"
    }
    if {[info exists env(SRC)] && $env(SRC) ne ""} {
        set src $env(SRC)
    } else {
        set src [file join cells $cell $cell.mag]
    }
    if {![file exists $src]} {
        error "$src: no such file (cell $cell)"
    }
    set name [file rootname [file tail $src]]
    if {$name ne $cell} {
        error "$src: holds cell '$name', not CELL '$cell'"
    }
    variable root
    if {![file isfile [file join $root cells $cell cell.tcl]]} {
        error "$src: cell '$cell' is not a cell of the project (no cells/$cell/cell.tcl)"
    }
    set info [check_tree $src]
    if {[llength [dict get $info ports]] == 0} {
        error "$src: no port labels"
    }
    if {[info exists env(OUT)] && $env(OUT) ne ""} {
        set out $env(OUT)
    } else {
        set out [file join build $ext]
    }
    file mkdir $out
    return [dict create cell $cell src $src out $out info $info]
}

# row_size INFO -> {width_nm height_nm}; checks that FIXED_BBOX starts at 0 0, is one row high
# and a whole number of sites wide. INFO is the dict of check_file.
proc magcheck::row_size {info src} {
    variable lambda_nm
    variable site_w_nm
    variable row_h_nm
    set props [dict get $info props]
    if {![dict exists $props FIXED_BBOX]} {
        error "$src: no FIXED_BBOX property (the row template sets it)"
    }
    lassign [dict get $props FIXED_BBOX] x1 y1 x2 y2
    lassign [dict get $info scale] sn sd
    if {$x1 != 0 || $y1 != 0} {
        error "$src: FIXED_BBOX '$x1 $y1 $x2 $y2' does not start at 0 0"
    }
    # width_nm = units * lambda_nm * sn / sd, exact in integers
    set wnum [expr {($x2 - $x1) * $lambda_nm * $sn}]
    set hnum [expr {($y2 - $y1) * $lambda_nm * $sn}]
    if {$wnum % $sd != 0 || $hnum % $sd != 0} {
        error "$src: FIXED_BBOX '$x1 $y1 $x2 $y2' is off the 1 nm grid"
    }
    set w [expr {$wnum / $sd}]
    set h [expr {$hnum / $sd}]
    if {$h != $row_h_nm} {
        error "$src: FIXED_BBOX height [nm2um $h] um is not the row height [nm2um $row_h_nm] um"
    }
    if {$w % $site_w_nm != 0} {
        error "$src: FIXED_BBOX width [nm2um $w] um is not a whole number of [nm2um $site_w_nm] um sites"
    }
    return [list $w $h]
}

proc magcheck::nm2um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

# ---------------------------------------------------------------------------------------------
# Output checks.

proc magcheck::nonempty {path} {
    if {![file exists $path]} {
        error "$path: was not written"
    }
    if {[file size $path] == 0} {
        error "$path: is empty"
    }
}

# gds_scan PATH -> dict structs (list of structure names), elements (dict name -> count of
# BOUNDARY, PATH, SREF, AREF, BOX records), boundaries (total), size.
# Raises on a record that runs past the end, a bad first record or no ENDLIB at the end.
proc magcheck::gds_scan {path} {
    nonempty $path
    set f [open $path rb]
    set data [read $f]
    close $f
    set len [string length $data]
    set pos 0
    set structs {}
    set elements [dict create]
    set nb 0
    set cur ""
    set first 1
    set ended 0
    while {$pos < $len} {
        if {$ended} {
            error "$path: [expr {$len - $pos}] bytes after ENDLIB"
        }
        if {$pos + 4 > $len} {
            error "$path: record header cut short at byte $pos"
        }
        binary scan $data @${pos}Sucu rlen rtype
        if {$rlen < 4 || $rlen % 2 != 0 || $pos + $rlen > $len} {
            error "$path: bad record length $rlen at byte $pos"
        }
        if {$first && $rtype != 0x00} {
            error "$path: does not start with a GDSII HEADER record"
        }
        set first 0
        switch -- $rtype {
            4 {set ended 1}
            6 {
                set cur [string trimright [string range $data [expr {$pos + 4}] [expr {$pos + $rlen - 1}]] "\0"]
                lappend structs $cur
                dict set elements $cur 0
            }
            7 {set cur ""}
            8 - 9 - 10 - 11 - 45 {
                if {$cur eq ""} {
                    error "$path: element outside a structure at byte $pos"
                }
                dict incr elements $cur
                if {$rtype == 8} {incr nb}
            }
        }
        incr pos $rlen
    }
    if {!$ended} {
        error "$path: no ENDLIB record (file cut short?)"
    }
    return [dict create structs $structs elements $elements boundaries $nb size $len]
}

# gds_normalise PATH: Magic 8.3.629 writes the current time as the second date of BGNLIB and of
# each BGNSTR (two writes of one .mag a second apart differ in bytes 34 and 90 here); this copies
# the first date (the datestamp) over the second, so the file depends on the layout only.
proc magcheck::gds_normalise {path} {
    gds_scan $path
    set f [open $path rb]
    set data [read $f]
    close $f
    set len [string length $data]
    set pos 0
    set out ""
    while {$pos < $len} {
        binary scan $data @${pos}Sucu rlen rtype
        set rec [string range $data $pos [expr {$pos + $rlen - 1}]]
        if {($rtype == 0x01 || $rtype == 0x05) && $rlen == 28} {
            set rec "[string range $rec 0 15][string range $rec 4 15]"
        }
        append out $rec
        incr pos $rlen
    }
    set f [open $path wb]
    puts -nonewline $f $out
    close $f
}

proc magcheck::check_gds {path cell} {
    set g [gds_scan $path]
    if {$cell ni [dict get $g structs]} {
        error "$path: no structure named $cell (structures: [dict get $g structs])"
    }
    if {[dict get $g elements $cell] == 0} {
        error "$path: structure $cell holds no shape or cell reference"
    }
    if {[dict get $g boundaries] == 0} {
        error "$path: no BOUNDARY record in the library"
    }
    return $g
}

# check_lef PATH CELL WIDTH_NM HEIGHT_NM PORTNAMES PROPS
# One MACRO CELL with CLASS, SITE and SYMMETRY from the cell's LEF properties, SIZE equal to
# FIXED_BBOX, one PIN for each port name, each with at least one RECT, and END LIBRARY.
# Returns dict pins (name -> list of layers).
proc magcheck::check_lef {path cell w_nm h_nm portnames props} {
    nonempty $path
    set f [open $path r]
    set lines [split [read $f] "\n"]
    close $f
    set macros {}
    set size ""
    set class ""
    set site ""
    set sym ""
    set pins [dict create]
    set pin ""
    set rects 0
    set endlib 0
    set endmacro 0
    set layer ""
    set lineno 0
    foreach line $lines {
        incr lineno
        set w [regexp -all -inline {[^ \t]+} $line]
        switch -- [lindex $w 0] {
            MACRO {lappend macros [lindex $w 1]}
            SIZE {
                if {[llength $w] != 5 || [lindex $w 2] ne "BY"
                    || ![string is double -strict [lindex $w 1]]
                    || ![string is double -strict [lindex $w 3]]} {
                    error "$path:$lineno: bad SIZE line '$line'"
                }
                set size [list [lindex $w 1] [lindex $w 3]]
            }
            CLASS {if {$pin eq ""} {set class [lrange $w 1 end-1]}}
            SITE {set site [lrange $w 1 end-1]}
            SYMMETRY {set sym [lrange $w 1 end-1]}
            PIN {
                set pin [lindex $w 1]
                if {[dict exists $pins $pin]} {
                    error "$path:$lineno: PIN $pin appears twice"
                }
                dict set pins $pin {}
                set rects 0
            }
            LAYER {set layer [lindex $w 1]}
            RECT {
                if {$pin ne ""} {
                    incr rects
                    if {$layer ni [dict get $pins $pin]} {dict lappend pins $pin $layer}
                }
            }
            END {
                set what [lindex $w 1]
                if {$pin ne "" && $what eq $pin} {
                    if {$rects == 0} {error "$path:$lineno: PIN $pin has no RECT"}
                    set pin ""
                } elseif {$what eq $cell} {
                    set endmacro 1
                } elseif {$what eq "LIBRARY"} {
                    set endlib 1
                }
            }
        }
    }
    if {$macros ne [list $cell]} {
        error "$path: expected one MACRO $cell, found '$macros'"
    }
    if {$size eq ""} {
        error "$path: MACRO $cell has no SIZE"
    }
    if {!$endmacro || !$endlib} {
        error "$path: no END $cell or END LIBRARY (file cut short?)"
    }
    lassign $size sw sh
    if {round($sw * 1000) != $w_nm || round($sh * 1000) != $h_nm} {
        error "$path: SIZE $sw BY $sh differs from FIXED_BBOX [nm2um $w_nm] BY [nm2um $h_nm]"
    }
    foreach {key got} [list LEFclass $class LEFsite $site LEFsymmetry $sym] {
        if {![dict exists $props $key]} {
            error "$path: the cell has no $key property (the row template sets it)"
        }
        if {$got ne [dict get $props $key]} {
            error "$path: $key is '[dict get $props $key]' in the .mag but '$got' in the LEF"
        }
    }
    set want [lsort $portnames]
    set got [lsort [dict keys $pins]]
    if {$want ne $got} {
        error "$path: pins '$got' differ from the .mag ports '$want'"
    }
    return [dict create pins $pins size $size]
}

# check_spice PATH CELL PORTNAMES CELLS: a ".subckt CELL p1 p2 ..." line whose ports are
# PORTNAMES in this order, an .ends line, and no call of a cell of CELLS (the netlist is flat;
# the kit's MOS devices are subcircuits, so X lines that name a device model stay).
# Returns dict devices, resistors, capacitors (counts of element lines).
proc magcheck::check_spice {path cell portnames cells} {
    nonempty $path
    set f [open $path r]
    set lines [split [read $f] "\n"]
    close $f
    set sub ""
    set nsub 0
    set ends 0
    set counts [dict create devices 0 resistors 0 capacitors 0]
    set lineno 0
    foreach line $lines {
        incr lineno
        set w [regexp -all -inline {[^ \t]+} $line]
        set k [string tolower [string index [lindex $w 0] 0]]
        if {[string tolower [lindex $w 0]] eq ".subckt"} {
            incr nsub
            set sub $w
        } elseif {[string tolower [lindex $w 0]] eq ".ends"} {
            incr ends
        } elseif {$k eq "x"} {
            # the model is the last word before the first NAME=VALUE
            set model ""
            foreach word [lrange $w 1 end] {
                if {[string first = $word] >= 0} break
                set model $word
            }
            if {[string tolower $model] in [string tolower $cells]} {
                error "$path:$lineno: call of cell $model: the netlist is not flat"
            }
            dict incr counts devices
        } elseif {$k eq "m"} {
            dict incr counts devices
        } elseif {$k eq "r"} {
            dict incr counts resistors
        } elseif {$k eq "c"} {
            dict incr counts capacitors
        }
    }
    if {$nsub != 1 || $ends != 1} {
        error "$path: expected one .subckt and one .ends, found $nsub and $ends"
    }
    if {[lindex $sub 1] ne $cell} {
        error "$path: .subckt is '[lindex $sub 1]', not $cell"
    }
    if {[lrange $sub 2 end] ne $portnames} {
        error "$path: .subckt ports '[lrange $sub 2 end]' differ from the .mag port order '$portnames'"
    }
    return $counts
}

proc magcheck::portnames {info} {
    set names {}
    foreach p [dict get $info ports] {
        lappend names [lindex $p 1]
    }
    return $names
}

# ---------------------------------------------------------------------------------------------
# Inside Magic only.

# load_cell SRC CELL: loads SRC read-only and selects it; raises unless Magic names the cell CELL.
# The three views of one cell run in parallel under make -j, and Magic's file lock would open the
# second reader read-only and without its cell name; the scripts never write the .mag, so the
# lock is turned off.
proc magcheck::load_cell {src cell} {
    locking disable
    load [file normalize $src]
    if {[cellname list self] ne $cell} {
        error "$src: Magic loaded cell '[cellname list self]', not $cell"
    }
    select top cell
}
