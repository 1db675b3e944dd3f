# heamix: the design dict (read, check, write) and the one-line errors every command gives.
namespace eval heamix {
    variable version 0.1
    variable format 1
    # Keys the first form of a design dict must hold (architecture, section 3.2).
    variable required {format name kit block ratio fin sizes bias}
    variable blocks {ilfd ringvco}
    variable ratios {2 4 8}
    # Device roles of the divider cell: every one needs w, l, nf, m.
    variable roles {M L C T RT CT I4 R4 C4 TR I4R BF BS}
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# One-line error naming the word at fault; nothing is written before it is raised.
proc heamix::fail {msg} {
    return -code error -errorcode {HEAMIX} "heamix: $msg"
}

# A number with an optional SPICE suffix (3m, 4G, 4e9, 60u); the error names the word.
proc heamix::value {word {what value}} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?[a-z]*$} $word -> num suf]} {
        fail "$what '$word' is not a number"
    }
    if {$suf eq ""} { return [expr {double($num)}] }
    return [expr {$num * [dict get $scale [string tolower $suf]]}]
}

# The kits this machine has; anything else is an error naming the kit.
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

# Check a design dict: format version, every required key, and the values that later steps read.
proc heamix::check {d {where design}} {
    variable format
    variable required
    variable blocks
    variable ratios
    variable roles
    if {[catch {dict size $d}]} { fail "$where: not a Tcl dict" }
    foreach key $required {
        if {![dict exists $d $key]} { fail "$where: missing key '$key'" }
    }
    if {[dict get $d format] ne $format} {
        fail "$where: format '[dict get $d format]' is not $format"
    }
    kit [dict get $d kit]
    if {[dict get $d block] ni $blocks} { fail "$where: unknown block '[dict get $d block]'" }
    if {[dict get $d ratio] ni $ratios} { fail "$where: unknown ratio '[dict get $d ratio]'" }
    set fin [value [dict get $d fin] fin]
    if {$fin <= 0} { fail "$where: fin '[dict get $d fin]' is out of range" }
    set sizes [dict get $d sizes]
    if {[catch {dict size $sizes}]} { fail "$where: sizes is not a dict" }
    foreach role $roles {
        if {![dict exists $sizes $role]} { fail "$where: sizes has no device '$role'" }
        set dev [dict get $sizes $role]
        if {[catch {dict size $dev}]} { fail "$where: sizes of '$role' is not a dict" }
        foreach k {w l nf m} {
            if {![dict exists $dev $k]} { fail "$where: device '$role' has no '$k'" }
            set v [value [dict get $dev $k] "$role $k"]
            if {$v <= 0} { fail "$where: device '$role' $k '[dict get $dev $k]' is out of range" }
            # fingers and copies are counts: whole numbers only
            if {$k in {nf m} && ![string is integer -strict [dict get $dev $k]]} {
                fail "$where: device '$role' $k '[dict get $dev $k]' is not a whole number"
            }
        }
    }
    set bias [dict get $d bias]
    if {[catch {dict size $bias}]} { fail "$where: bias is not a dict" }
    foreach key {ibias vtune trim} {
        if {![dict exists $bias $key]} { fail "$where: bias has no '$key'" }
    }
    value [dict get $bias ibias] ibias
    return $d
}

# Read designs/NAME.dict (or any path): a garbled or incomplete file is a one-line error.
proc heamix::read {path} {
    if {![file readable $path]} { fail "no design file '$path'" }
    set f [open $path r]
    set text [::read $f]
    close $f
    # Comment lines start with '#'; the rest is one Tcl dict.
    set body [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    if {[catch {dict size $body}]} { fail "$path: garbled, not a Tcl dict" }
    check $body $path
}

# Write a file atomically: a temporary file beside it, then a rename.
proc heamix::write_file {path text} {
    file mkdir [file dirname $path]
    set tmp $path.tmp[pid]
    set f [open $tmp w]
    puts -nonewline $f $text
    close $f
    file rename -force $tmp $path
}
