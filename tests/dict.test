# The design dict reader (heamix::read, heamix::check) and SPICE numbers (heamix::value).
# Bad dicts are files in tests/cases/dict_*.dict; each one's first line says what is wrong.
package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require heamix

set cases [file join $root tests cases]
set design [file join $root designs ilfd4_sky130.dict]

# Read a dict file that must fail: returns the error, or "read: no error" if it was accepted.
proc read_error {path} {
    if {![catch {heamix::read $path} msg]} { return "read: no error" }
    return $msg
}

# An error in heamix's form: starts 'heamix:', one line, and names every word in $words.
# A scratch folder outside the repo, removed by the test's cleanup.
proc scratch {tag} {
    set dir /tmp/heamix-tests-[pid]-$tag
    file delete -force $dir
    file mkdir $dir
    return $dir
}

proc error_names {msg words} {
    if {![string match "heamix:*" $msg]} { return "not heamix form: $msg" }
    if {[string first \n $msg] >= 0} { return "more than one line: $msg" }
    foreach w $words {
        if {[string first $w $msg] < 0} { return "does not name '$w': $msg" }
    }
    return ok
}

proc case_error {name words} {
    set path [file join $::cases $name]
    error_names [read_error $path] [concat $words [list $path]]
}

test dict-1.1 {the committed design reads and holds every required key} -body {
    set d [heamix::read $design]
    lmap key $heamix::required { dict exists $d $key }
} -result {1 1 1 1 1 1 1 1}

test dict-1.2 {the required keys are the first form's keys} -body {
    set heamix::required
} -result {format name kit block ratio fin sizes bias}

test dict-1.3 {the committed design passes heamix::check unchanged} -body {
    set d [heamix::read $design]
    expr {[heamix::check $d] eq $d}
} -result 1

foreach key {format name kit block ratio fin sizes bias} {
    test dict-2.$key "missing key '$key' is a one-line error naming it and the file" -body {
        case_error dict_missing_$key.dict [list '$key']
    } -result ok
}

test dict-3.1 {unbalanced brace: garbled, names the file} -body {
    case_error dict_garbled_brace.dict {}
} -result ok

test dict-3.2 {plain prose: fails, names the file} -body {
    case_error dict_garbled_prose.dict {}
} -result ok

test dict-3.3 {a dict file holding only a comment fails} -body {
    case_error dict_empty.dict {}
} -result ok

test dict-3.4 {a file of zero bytes fails, naming the file} -setup {
    set dir [scratch dict-empty]
    set path [file join $dir zero.dict]
    close [open $path w]
} -body {
    error_names [read_error $path] [list $path]
} -cleanup {
    file delete -force $dir
} -result ok

test dict-3.5 {a missing file fails, naming the path} -body {
    case_error no_such_design.dict {}
} -result ok

# The kit's error comes from heamix::kit, which does not know the file; it names the kit.
test dict-4.1 {kit nokit fails naming it} -body {
    error_names [read_error [file join $cases dict_nokit.dict]] {'nokit'}
} -result ok

test dict-4.2 {an empty kit name is an unknown kit, in heamix's one-line form} -body {
    error_names [read_error [file join $cases dict_kit_empty.dict]] {kit}
} -result ok

test dict-4.3 {unknown block fails naming it} -body {
    case_error dict_block_mixer.dict {'mixer'}
} -result ok

test dict-4.4 {ratio 3 fails naming it} -body {
    case_error dict_ratio3.dict {ratio '3'}
} -result ok

test dict-4.5 {format version 2 fails naming it} -body {
    case_error dict_format2.dict {format '2'}
} -result ok

test dict-5.1 {a device missing from sizes fails naming it} -body {
    case_error dict_no_I4.dict {'I4'}
} -result ok

test dict-5.2 {a width of 0 is out of range} -body {
    case_error dict_I4_w_zero.dict {'I4' {out of range} "w '0'"}
} -result ok

test dict-5.3 {a negative length is out of range} -body {
    case_error dict_I4_l_negative.dict {'I4' {out of range} -0.15}
} -result ok

test dict-5.4 {a width 'abc' fails naming it} -body {
    error_names [read_error [file join $cases dict_I4_w_abc.dict]] {'abc' I4}
} -result ok

test dict-5.5 {a fraction of a device (m 1.5) is refused by check, in heamix's form} -body {
    set msg [read_error [file join $cases dict_I4_m_fraction.dict]]
    if {$msg eq "read: no error"} {
        # check let it through: the netlist is where it breaks.
        catch {heamix::netlist::spice [heamix::read [file join $cases dict_I4_m_fraction.dict]]} msg
    }
    error_names $msg {1.5}
} -result ok

test dict-6.1 {reading bad files writes nothing beside them} -setup {
    set dir [scratch dict-writes]
    foreach f [glob -directory $cases dict_*.dict] { file copy $f $dir }
    set before [lsort [glob -directory $dir *]]
    set casesbefore [lsort [glob -directory $cases *]]
} -body {
    foreach f $before { catch {heamix::read $f} }
    list [expr {[lsort [glob -directory $dir *]] eq $before}] \
        [expr {[lsort [glob -directory $cases *]] eq $casesbefore}]
} -cleanup {
    file delete -force $dir
} -result {1 1}

# SPICE numbers: compared to 1e-12 relative, since 60*1e-6 is not 60e-6 in binary.
proc near {a b} { expr {abs($a - $b) <= 1e-12 * max(abs($a), abs($b))} }

foreach {word want} {3m 0.003 4G 4e9 4e9 4e9 60u 60e-6 1meg 1e6} {
    test dict-7.$word "heamix::value $word is $want" -body {
        near [heamix::value $word] $want
    } -result 1
}

test dict-7.x4 {heamix::value x4 fails naming it} -body {
    catch {heamix::value x4} msg
    error_names $msg {'x4'}
} -result ok

cleanupTests
