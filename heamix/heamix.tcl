# ==============================================================================
# heamix.tcl  Design dict, numbers and one-line errors
# ==============================================================================

namespace eval heamix {
    variable version 0.1
    variable format 1
    variable required {format name kit block ratio fin sizes bias}
    variable blocks {ilfd ringvco}
    variable ratios {2 4 8}
    # device roles of the divider cell, each with w, l, nf, m
    variable roles {M L C T RT CT I4 R4 C4 TR I4R BF BS}
    # roles drawn as the kit's MIM capacitor (w and l of the plate), not as a transistor:
    # the input couplings, whose value must not follow the input's DC level (the
    # project's design review, case SR2)
    variable caps {CT C4}
    # SPICE scale words, read without regard to case as SPICE reads them
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    variable units {Hz A V F s}
    variable number {[-+]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    # Ranges a design's values must lie in, so that a forgotten or doubled scale word
    # stops at the reader. fin: 0.1 GHz to 40 GHz, twice the paper's 20 GHz divider.
    # ibias: 1 uA to 3 mA, the specification's whole supply current. Fingers and
    # copies of a device: at most 64 each.
    variable range {fin {1e8 4e10 Hz} ibias {1e-6 3e-3 A}}
    variable count_max 64
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# ------------------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------------------

# Raised before anything is written, so a bad input leaves no file behind. kind, when
# given, is a second word of the error code that a caller may catch by (TRIM: a corner
# whose trim did not converge, reported and skipped while the other corners go on).
proc heamix::fail {msg {kind ""}} {
    return -code error -errorcode [concat HEAMIX $kind] "heamix: $msg"
}

# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

# A number, an optional SPICE scale word and an optional unit: 4e9, 4G, 4GHz, 3mA, 10fF.
# A lone 'M' is refused: SPICE reads it as milli, where 4MHz usually means mega.
# As in SPICE, a scale word is read before a unit, so 10F is 10 fF.
proc heamix::value {word {what value} {unit ""}} {
    variable scales
    variable units
    variable number
    if {$unit ne "" && $unit ni $units} {
        fail "$what: unit '$unit' is not one of [join $units {, }]"
    }
    set form "a number with an optional scale word[expr {$unit eq "" ? "" : " and unit $unit"}]"
    if {![regexp "^($number)(\[A-Za-z\]*)\$" $word -> num tail]} {
        fail "$what '$word' is not $form"
    }
    regexp -nocase {^(meg|[tgkmunpf])?(.*)$} $tail -> scale rest
    if {$scale eq "M"} {
        fail "$what '$word': 'M' is milli in SPICE; write m for milli or meg for mega"
    }
    if {$rest ne "" && $rest ne $unit} {
        fail "$what '$word' is not $form"
    }
    set x [scan $num %g]
    if {$scale ne ""} { set x [expr {$x * [dict get $scales [string tolower $scale]]}] }
    if {$x != $x || abs($x) > 1e300} { fail "$what '$word' is out of range" }
    return $x
}

proc heamix::positive {word {what value} {unit ""}} {
    set x [value $word $what $unit]
    if {$x <= 0} { fail "$what '$word' must be positive" }
    return $x
}

# A count (fingers, copies): decimal digits with no leading zero, so that neither 0x10
# (hex to Tcl) nor 010 (octal to Tcl's expr, which the layout's arithmetic uses) is
# taken for another number.
proc heamix::whole {word what} {
    if {![regexp {^(0|[1-9][0-9]*)$} $word]} {
        fail "$what '$word' is not a whole number in decimal digits (no leading zero)"
    }
    scan $word %d n
    return $n
}

# Device sizes are plain numbers in um: a scale word would be read a million times too small.
proc heamix::microns {word {what size}} {
    variable number
    if {![regexp "^$number\$" $word]} { fail "$what '$word' is not a plain number of um" }
    set x [value $word $what]
    if {$x <= 0} { fail "$what '$word' is out of range" }
    return $x
}

# A command of the plan that is not built yet answers in one line, naming its row in
# signoff/pending; the step that builds it replaces the line.
proc heamix::unbuilt {what row} {
    fail "$what is not built yet (signoff/pending, row $row)"
}

proc heamix::sheet {args} { unbuilt heamix::sheet unbuilt:heamix_sheet }
# The SKY130 divider's Magic script is written by 'make layout' (heamix::layout::write).
proc heamix::layout {args} { unbuilt heamix::layout unbuilt:heamix_layout }

# ------------------------------------------------------------------------------
# Options
# ------------------------------------------------------------------------------

# '-name value' pairs over the defaults given; an unknown name or a name with no
# value is an error that names it.
proc heamix::options {words defaults} {
    set opt $defaults
    foreach {name val} $words {
        if {![dict exists $defaults $name]} {
            fail "unknown option '$name' (options: [join [dict keys $defaults] {, }])"
        }
        dict set opt $name $val
    }
    if {[llength $words] % 2} { fail "option '[lindex $words end]' has no value" }
    return $opt
}

# ------------------------------------------------------------------------------
# Kits
# ------------------------------------------------------------------------------

proc heamix::kit {name} {
    set ns ::heamix::kit::$name
    if {![regexp {^[a-z0-9]+$} $name] || ![namespace exists $ns]} {
        fail "unknown kit '$name' (kits: [join [kits] {, }])"
    }
    return [set ${ns}::facts]
}

proc heamix::kits {} {
    lmap ns [namespace children ::heamix::kit] { namespace tail $ns }
}

# ------------------------------------------------------------------------------
# Design dict
# ------------------------------------------------------------------------------

proc heamix::check {d {where design}} {
    variable format
    variable required
    variable blocks
    variable ratios
    if {[catch {dict size $d}]} { fail "$where: not a Tcl dict" }
    foreach key $required {
        if {![dict exists $d $key]} { fail "$where: missing key '$key'" }
    }
    if {[dict get $d format] ne $format} {
        fail "$where: format '[dict get $d format]' is not $format"
    }
    check_name [dict get $d name] $where
    if {[catch {kit [dict get $d kit]} facts]} { fail "$where: [string range $facts 8 end]" }
    if {[dict get $d block] ni $blocks} { fail "$where: unknown block '[dict get $d block]'" }
    if {[dict get $d ratio] ni $ratios} { fail "$where: unknown ratio '[dict get $d ratio]'" }
    within [dict get $d fin] "$where: fin" fin
    check_sizes [dict get $d sizes] $where $facts
    check_bias [dict get $d bias] $where $facts
    if {[dict exists $d edges]} { check_edges [dict get $d edges] $where $facts }
    if {[dict exists $d predicted]} { check_predicted [dict get $d predicted] [dict get $d bias] $where $facts }
    return $d
}

# A design's name names its run folders and files: one word of letters, digits and '_',
# starting with a letter (as heamix::size's -name), so that no name leads a folder out
# of build/ or reads as a number.
proc heamix::check_name {name where} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        fail "$where: name '$name' is not one word of letters, digits and '_' starting with a letter"
    }
}

# A value within its stated range (variable range), in one line naming the key.
proc heamix::within {word what key} {
    variable range
    lassign [dict get $range $key] lo hi unit
    set x [positive $word $what $unit]
    if {$x < $lo || $x > $hi} {
        fail "$what '$word' is outside $lo to $hi $unit"
    }
    return $x
}

proc heamix::check_sizes {sizes where facts} {
    variable roles
    variable caps
    variable count_max
    if {[catch {dict size $sizes}]} { fail "$where: sizes is not a dict" }
    foreach role $roles {
        if {![dict exists $sizes $role]} { fail "$where: sizes has no device '$role'" }
        set dev [dict get $sizes $role]
        if {[catch {dict size $dev}]} { fail "$where: sizes of '$role' is not a dict" }
        foreach k {w l nf m} {
            if {![dict exists $dev $k]} { fail "$where: device '$role' has no '$k'" }
        }
        # each finger, or a capacitor's plate, within the kit's least and largest
        set lim [expr {$role in $caps ? [dict get $facts mim] : [dict create min [dict get $facts min] max [dict get $facts max]]}]
        foreach k {w l} {
            set x [microns [dict get $dev $k] "$where: device '$role' $k"]
            set lo [dict get $lim min $k]
            set hi [dict get $lim max $k]
            if {$x < $lo || $x > $hi} {
                fail "$where: device '$role' $k '[dict get $dev $k]' is outside the kit's $lo to $hi um"
            }
        }
        # fingers and copies are counts
        foreach k {nf m} {
            set word [dict get $dev $k]
            set n [whole $word "$where: device '$role' $k"]
            if {$n < 1 || $n > $count_max} {
                fail "$where: device '$role' $k '$word' is outside 1 to $count_max"
            }
        }
    }
}

# Levels within 0 to the kit's VDD; a trim only for a corner the kit names.
proc heamix::check_bias {bias where facts} {
    set vdd [dict get $facts vdd]
    set corners [dict keys [dict get $facts corners]]
    if {[catch {dict size $bias}]} { fail "$where: bias is not a dict" }
    foreach key {ibias vtune trim} {
        if {![dict exists $bias $key]} { fail "$where: bias has no '$key'" }
    }
    within [dict get $bias ibias] "$where: ibias" ibias
    set vt [dict get $bias vtune]
    if {[catch {dict size $vt}] || ![dict exists $vt lo] || ![dict exists $vt hi]} {
        fail "$where: bias vtune is not a dict of lo and hi"
    }
    set lo [value [dict get $vt lo] "$where: vtune lo" V]
    set hi [value [dict get $vt hi] "$where: vtune hi" V]
    if {$lo < 0 || $hi > $vdd} {
        fail "$where: vtune range '$lo $hi' is not inside 0 to $vdd V"
    }
    if {$lo >= $hi} { fail "$where: vtune lo '$lo' is not below hi '$hi'" }
    # The inputs' DC level and the idle input's level, read by the benches.
    if {[dict exists $bias input]} {
        set in [dict get $bias input]
        if {[catch {dict size $in}] || ![dict exists $in dc] || ![dict exists $in idle]} {
            fail "$where: bias input is not a dict of dc and idle"
        }
        foreach k {dc idle} {
            set v [value [dict get $in $k] "$where: input $k" V]
            if {$v < 0 || $v > $vdd} {
                fail "$where: input $k '[dict get $in $k]' is not inside 0 to $vdd V"
            }
        }
    }
    set trim [dict get $bias trim]
    if {[catch {dict size $trim}]} { fail "$where: bias trim is not a dict" }
    foreach corner [dict keys $trim] {
        if {$corner ni $corners} { fail "$where: trim of unknown corner '$corner'" }
        set v [value [dict get $trim $corner] "$where: trim $corner" V]
        if {$v < $lo || $v > $hi} {
            fail "$where: trim $corner '[dict get $trim $corner]' is outside vtune $lo to $hi V"
        }
    }
}

# What the benches read of the model's predictions (heamix::size writes them): a trim per
# corner, where the bench starts its own trim search and which it never takes as measured,
# within the VTUNE range as a stored trim; the wiring estimate of the inner nodes, which a
# bench of the dict's schematic netlist adds as stand-in capacitors, as -wiring takes them.
proc heamix::check_predicted {pred bias where facts} {
    if {[catch {dict size $pred}]} { fail "$where: predicted is not a dict" }
    if {[dict exists $pred trim]} {
        set vt [dict get $bias vtune]
        set lo [value [dict get $vt lo] "$where: vtune lo" V]
        set hi [value [dict get $vt hi] "$where: vtune hi" V]
        set trim [dict get $pred trim]
        if {[catch {dict size $trim}]} { fail "$where: predicted trim is not a dict" }
        dict for {corner w} $trim {
            if {$corner ni [dict keys [dict get $facts corners]]} {
                fail "$where: predicted trim of unknown corner '$corner'"
            }
            set v [value $w "$where: predicted trim $corner" V]
            if {$v < $lo || $v > $hi} {
                fail "$where: predicted trim $corner '$w' is outside vtune $lo to $hi V"
            }
        }
    }
    if {[dict exists $pred wiring]} {
        if {[catch {::heamix::bench::check_wiring [dict get $pred wiring]} e]} {
            fail "$where: predicted wiring: [string range $e 8 end]"
        }
    }
}

# Stored lock edges from the bench's long form: {RATIO {CORNER {lo Hz hi Hz ?a x?}}}.
# They say only where the bench looks first.
proc heamix::check_edges {edges where facts} {
    variable ratios
    set corners [dict keys [dict get $facts corners]]
    if {[catch {dict size $edges}]} { fail "$where: edges is not a dict" }
    dict for {r per} $edges {
        if {$r ni $ratios} { fail "$where: edges of unknown ratio '$r'" }
        if {[catch {dict size $per}]} { fail "$where: edges of ratio $r is not a dict" }
        dict for {c e} $per {
            if {$c ni $corners} { fail "$where: edges of unknown corner '$c'" }
            if {[catch {dict size $e}] || ![dict exists $e lo] || ![dict exists $e hi]} {
                fail "$where: edges $r $c is not a dict of lo and hi"
            }
            set lo [within [dict get $e lo] "$where: edges $r $c lo" fin]
            set hi [within [dict get $e hi] "$where: edges $r $c hi" fin]
            if {$lo >= $hi} { fail "$where: edges $r $c lo '$lo' is not below hi '$hi'" }
            if {[dict exists $e a]} {
                set a [value [dict get $e a] "$where: edges $r $c a"]
                if {abs($a) >= 0.5} { fail "$where: edges $r $c a '$a' is out of range" }
            }
        }
    }
}

proc heamix::read {path} {
    if {![file exists $path]} { fail "no design file '$path'" }
    if {[file isdirectory $path]} { fail "design file '$path' is a directory" }
    if {![file readable $path]} { fail "design file '$path' is not readable" }
    set f [open $path r]
    set text [::read $f]
    close $f
    set body [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    if {[string trim $body] eq ""} { fail "design file '$path' is empty: it holds no dict" }
    if {[catch {dict size $body}]} { fail "$path: garbled, not a Tcl dict" }
    check $body $path
}

# A run folder from an option (-dir): made here, or one line naming it and why not.
proc heamix::make_dir {dir what} {
    writable_dir $dir $what
    if {[catch {file mkdir $dir} err]} {
        regexp {: ([^:]+)$} $err -> err
        fail "$what '$dir' cannot be made: $err"
    }
}

# A folder that files will be written into, checked before the first of them: it is a
# folder that takes files, or the nearest folder that exists above it does (the rest is
# made). A plain file in the way, or a folder that refuses a file (read-only, or marked
# immutable, which refuses even root), is one line naming the folder.
proc heamix::writable_dir {dir what} {
    set n [file normalize $dir]
    set at $n
    while {![file exists $at]} { set at [file dirname $at] }
    if {![file isdirectory $at]} {
        fail "$what '$dir' cannot be made: '$at' is a file, not a folder"
    }
    if {![file writable $at]} {
        fail "$what '$dir' is not writable[expr {$at eq $n ? "" : ": the folder '$at' refuses new files"}]"
    }
}

# The record of what a layout was drawn from, beside its Magic script; 'make extract' copies
# it beside the extraction, which the benches then run only for a dict of the same key.
proc heamix::write_drawn {d path} {
    write_file $path [join [list \
        "# Generated by heamix::layout::write from the design dict [dict get $d name]: the kit and sizes its layout was drawn from; do not edit, run 'make layout'." \
        "name [list [dict get $d name]]" "drawn [list [drawn_key $d]]"] \n]\n
}

# A drawn record read back: {name N drawn KEY}, or "" when the file is missing or is not
# such a record (then no dict owns the extraction beside it).
proc heamix::read_drawn {path} {
    if {![file readable $path]} { return "" }
    set f [open $path r]
    set text [::read $f]
    close $f
    set body [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    if {[catch {dict size $body}] || [dict size $body] != 2
            || ![dict exists $body name] || ![dict exists $body drawn]} { return "" }
    return $body
}

# A path as a console line names it: from the project's root inside it, whole outside it.
proc heamix::shown_path {path} {
    variable root
    set n [file normalize $path]
    if {[string first $root/ $n] == 0} { return [string range $n [string length $root/] end] }
    return $n
}

# What a layout and its extraction were drawn from: the kit and every device's size, each
# number in one form (so 2 and 2.0 read alike), in the roles' order. Two dicts with equal
# keys draw the same cell; the benches run an extraction only for a dict whose key it holds.
proc heamix::drawn_key {d} {
    variable roles
    set out [list kit [dict get $d kit]]
    foreach role $roles {
        set s [dict get $d sizes $role]
        lappend out $role [list w [format %.6g [microns [dict get $s w]]] l [format %.6g [microns [dict get $s l]]] \
            nf [whole [dict get $s nf] nf] m [whole [dict get $s m] m]]
    }
    return $out
}

# A temporary file beside the target, then a rename: a reader never sees half a file.
proc heamix::write_file {path text} {
    file mkdir [file dirname $path]
    set tmp $path.tmp[pid]
    set f [open $tmp w]
    puts -nonewline $f $text
    close $f
    file rename -force $tmp $path
}

# A path as the project's documents name it: from the project's root, or by its
# file name alone when it lies outside, so that no machine's folders are written.
proc heamix::project_path {path} {
    variable root
    set n [file normalize $path]
    if {[string first $root/ $n] == 0} { return [string range $n [string length $root/] end] }
    file tail $n
}

# The dict's text as the design files lay it out: one key a line, one device a
# line, the bias and stored edges one entry a line.
proc heamix::format_dict {d} {
    set lines {}
    dict for {k v} $d {
        switch -- $k {
            sizes {
                lappend lines "sizes \{"
                dict for {role dev} $v {
                    lappend lines [format "    %-3s {w %-4s l %-4s nf %s m %s}" $role \
                        [dict get $dev w] [dict get $dev l] [dict get $dev nf] [dict get $dev m]]
                }
                lappend lines "\}"
            }
            bias {
                lappend lines "bias \{"
                dict for {bk bv} $v { lappend lines "    $bk [list $bv]" }
                lappend lines "\}"
            }
            edges {
                lappend lines "edges \{"
                dict for {r per} $v {
                    lappend lines "    $r \{"
                    dict for {c e} $per { lappend lines "        $c [list $e]" }
                    lappend lines "    \}"
                }
                lappend lines "\}"
            }
            char - predicted - provenance {
                lappend lines "$k \{"
                dict for {a b} $v {
                    if {$k eq "char"} {
                        lappend lines "    $a \{"
                        dict for {x y} $b { lappend lines "        $x [list $y]" }
                        lappend lines "    \}"
                    } else {
                        lappend lines "    $a [list $b]"
                    }
                }
                lappend lines "\}"
            }
            default { lappend lines "$k [list $v]" }
        }
    }
    return [join $lines \n]\n
}
