# ==============================================================================
# dict.test  Tests of the design dict reader and numbers
# ==============================================================================

# Each bad dict in tests/cases/dict_*.dict says in its first line what is wrong.
package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require heamix
source [file join $root tests helpers.tcl]

set cases [file join $root tests cases]
set design [file join $root designs ilfd4_sky130.dict]

# Read a dict file that must fail: returns the error, or "read: no error" if it was accepted.
proc read_error {path} {
    if {![catch {heamix::read $path} msg]} { return "read: no error" }
    return $msg
}

proc case_error {name words} {
    set path [file join $::cases $name]
    error_names [read_error $path] [concat $words [list $path]]
}

# The committed design's values, written here: a reader that drops, reorders or
# misreads a key fails these.
test dict-1.1 {the committed design reads with its written values} -body {
    set d [heamix::read $design]
    list [dict get $d format] [dict get $d name] [dict get $d kit] [dict get $d block] \
        [dict get $d ratio] [dict get $d fin] [dict get $d sizes I4] [dict get $d sizes RT] \
        [dict get $d bias ibias] [dict get $d bias trim] [dict get $d edges 4 ss_hot]
} -result {1 ilfd4_sky130 sky130 ilfd 4 4e9 {w 2    l 0.15 nf 16 m 1} {w 0.42 l 5    nf 1 m 1} 175e-6 {tt 0.6023 ss_hot 0.6306 ff_cold 0.5977} {lo 3.57e+09 hi 4.36e+09 a 0.0089}}

# A file written here, with comment lines and blank lines between keys, reads as the
# dict written in the test.
test dict-1.2 {a small design file reads to exactly the dict it holds} -setup {
    set dir [scratch dict-small]
    set path [file join $dir small.dict]
    set d [heamix::read $design]
    set f [open $path w]
    puts $f "# a design written by dict-1.2\n"
    foreach k {format name kit block ratio fin} { puts $f "$k [list [dict get $d $k]]" }
    puts $f "# sizes and bias as the committed design has them"
    puts $f "sizes [list [dict get $d sizes]]\nbias [list [dict get $d bias]]"
    close $f
} -body {
    set r [heamix::read $path]
    list [dict keys $r] [dict get $r fin] [dict get $r sizes M] [dict get $r bias input]
} -cleanup {
    file delete -force $dir
} -result {{format name kit block ratio fin sizes bias} 4e9 {w 2    l 0.15 nf 4 m 1} {dc 0.9 idle 1.8}}

# The input couplings are MIM plates: their sides lie within the kit's 2 to 30 um, not a
# finger's 0.42 to 100 um; a case at each bound and just past it.
foreach {tag role k v ok} {
    ct_w_min   CT w 2     1   ct_w_under CT w 1.99  0   c4_l_max   C4 l 30    1
    c4_l_over  C4 l 30.01 0   c4_w_finger C4 w 0.42 0
} {
    test dict-1.mim_$tag "MIM plate $role $k $v: [expr {$ok ? {read} : {refused, naming it}}]" -body {
        set d [heamix::read $design]
        dict set d sizes $role $k $v
        set r [catch {heamix::check $d} e]
        list $r [expr {$r ? [error_names $e [list $role '$v' {2 to 30}]] : "ok"}]
    } -result [list [expr {!$ok}] ok]
}

# check returns the dict it was given when it is good, and fails on one bad value.
test dict-1.3 {heamix::check passes a good dict through and stops a bad one} -body {
    set d [heamix::read $design]
    set bad $d
    dict set bad sizes I4 w 0.41
    list [dict get [heamix::check $d] sizes T] [catch {heamix::check $bad} e] [error_names $e {I4 '0.41'}]
} -result {{w 2    l 0.15 nf 8 m 1} 1 ok}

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

test dict-3.3 {a dict file holding only a comment fails, saying it is empty} -body {
    case_error dict_empty.dict {{is empty}}
} -result ok

test dict-3.4 {a file of zero bytes fails, naming the file and saying it is empty} -setup {
    set dir [scratch dict-empty]
    set path [file join $dir zero.dict]
    close [open $path w]
} -body {
    error_names [read_error $path] [list $path {is empty}]
} -cleanup {
    file delete -force $dir
} -result ok

test dict-3.6 {a directory fails, naming it and saying it is a directory} -setup {
    set dir [scratch dict-dir]
} -body {
    error_names [read_error $dir] [list $dir {is a directory}]
} -cleanup {
    file delete -force $dir
} -result ok

test dict-3.5 {a missing file fails, naming the path} -body {
    case_error no_such_design.dict {}
} -result ok

test dict-4.1 {kit nokit fails naming it and the file} -body {
    case_error dict_nokit.dict {'nokit'}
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

# Counts are decimal digits with no leading zero (the fourth review's repairs, item 4):
# Tcl reads 0x10 as 16, and its expr reads 065 as octal 53, inside the 64-finger bound.
test dict-5.6 {a hex count (m 0x10) is refused, naming it} -body {
    case_error dict_I4_m_hex.dict {'I4' '0x10' decimal}
} -result ok

test dict-5.7 {a count with a leading zero (nf 065) is refused, naming it} -body {
    case_error dict_I4_nf_octal.dict {'I4' '065' {leading zero}}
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

# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

# compared to 1e-12 relative, since 60*1e-6 is not 60e-6 in binary
proc near {a b} { expr {abs($a - $b) <= 1e-12 * max(abs($a), abs($b))} }

# accepted forms: {word unit want}
foreach {word unit want} {
    4       {}  4
    4.5     {}  4.5
    4.      {}  4
    .5      {}  0.5
    +4      {}  4
    -4      {}  -4
    4e9     {}  4e9
    4E9     {}  4e9
    4e-3    {}  4e-3
    2t      {}  2e12
    4G      {}  4e9
    4g      {}  4e9
    1meg    {}  1e6
    1MEG    {}  1e6
    1Meg    {}  1e6
    2k      {}  2e3
    2K      {}  2e3
    3m      {}  3e-3
    60u     {}  60e-6
    60U     {}  60e-6
    5n      {}  5e-9
    5p      {}  5e-12
    10f     {}  1e-14
    10F     {}  1e-14
    4GHz    Hz  4e9
    4e9Hz   Hz  4e9
    4Hz     Hz  4
    4megHz  Hz  4e6
    4G      Hz  4e9
    3mA     A   3e-3
    250uA   A   250e-6
    1A      A   1
    1.2V    V   1.2
    360mV   V   0.36
    10fF    F   1e-14
    1pF     F   1e-12
    100ps   s   1e-10
    2s      s   2
    1e300   {}  1e300
} {
    test dict-7.ok.$word.$unit "heamix::value $word (unit '$unit') is $want" -body {
        near [heamix::value $word v $unit] $want
    } -result 1
}

# refused forms: {tag word unit words-the-error-names}
foreach {tag word unit names} {
    abc      4abc     {}  {'4abc'}
    e9x      4e9x     {}  {'4e9x'}
    dots     1.2.3    {}  {'1.2.3'}
    empty    {}       {}  {''}
    x4       x4       {}  {'x4'}
    space    {4 G}    {}  {'4 G'}
    unitnone 4GHz     {}  {'4GHz'}
    wrongu   4GV      Hz  {'4GV' Hz}
    hzcase   4Ghz     Hz  {'4Ghz'}
    MHz      4MHz     Hz  {'4MHz' milli}
    M        3M       {}  {'3M' milli}
    twoscale 4GG      Hz  {'4GG'}
    over     1e400    {}  {'1e400' range}
    justover 2e300    {}  {'2e300' range}
    overscl  1e300G   {}  {'1e300G' range}
    atto     1a       {}  {'1a'}
    badunit  4        W   {'W'}
} {
    test dict-7.bad.$tag "heamix::value '$word' (unit '$unit') is a one-line error" -body {
        if {![catch {heamix::value $word v $unit} msg]} { set msg "no error: $msg" }
        error_names $msg $names
    } -result ok
}

test dict-7.pos.neg {-4e9 where the value must be positive fails naming it} -body {
    catch {heamix::positive -4e9 fin Hz} msg
    error_names $msg {fin '-4e9' positive}
} -result ok

test dict-7.pos.zero {0 where the value must be positive fails} -body {
    catch {heamix::positive 0 fin Hz} msg
    error_names $msg {fin '0' positive}
} -result ok

test dict-7.pos.least {1f passes where the value must be positive} -body {
    near [heamix::positive 1f fin Hz] 1e-15
} -result 1

test dict-7.pos.garbled {4abc where the value must be positive fails as not a number} -body {
    catch {heamix::positive 4abc fin Hz} msg
    error_names $msg {fin '4abc' number}
} -result ok

foreach {tag word ok} {plain 2 1 dot .42 1 scale 2u 0 unit 2um 0 neg -2 0 zero 0 0 abc abc 0 over 1e400 0} {
    test dict-7.um.$tag "heamix::microns '$word' [expr {$ok ? "reads" : "fails"}]" -body {
        if {[catch {heamix::microns $word w} msg]} {
            error_names $msg [list '$word']
        } else {
            near $msg $word
        }
    } -result [expr {$ok ? 1 : "ok"}]
}

# ------------------------------------------------------------------------------
# Values in a dict
# ------------------------------------------------------------------------------

foreach {case names} {
    dict_fin_negative.dict    {fin '-4e9' positive}
    dict_fin_4abc.dict        {fin '4abc'}
    dict_I4_w_scale.dict      {'I4' '2u'}
    dict_trim_past_hi.dict    {ss_hot '1.81'}
    dict_vtune_past_vdd.dict  {vtune 1.81}
    dict_ibias_volts.dict     {ibias '250uV' A}
} {
    test dict-8.$case "$case fails naming [join $names {, }]" -body {
        case_error $case $names
    } -result ok
}

# Sizes against the kit's least and largest finger (w 0.42 to 100 um, l 0.15 to 100 um)
# and counts within 1 to 64, and fin and ibias within their stated ranges (0.1 to 40
# GHz, 1 uA to 3 mA): each just inside and just past. The name: one word of letters,
# digits and '_' from a letter (a name with '../' made a bench write its run folder
# outside the project; -1, 1u, '{' and '{}' read as names). The model's predicted trim
# (within the VTUNE range, a corner of the kit) and wiring (as -wiring takes it), which
# the benches read. {tag key-path value names}
foreach {tag path value names} {
    w_least     {sizes I4 w} 0.42   read:
    w_under     {sizes I4 w} 0.41   {I4 '0.41' 0.42}
    w_tenth     {sizes I4 w} 0.1    {I4 '0.1' 0.42}
    w_most      {sizes I4 w} 100    read:
    w_over      {sizes I4 w} 100.01 {I4 '100.01' 100}
    w_million   {sizes I4 w} 1e6    {I4 '1e6' 100}
    l_least     {sizes M l}  0.15   read:
    l_under     {sizes M l}  0.149  {M '0.149' 0.15}
    l_half      {sizes M l}  0.05   {M '0.05' 0.15}
    l_most      {sizes RT l} 100    read:
    l_over      {sizes RT l} 100.01 {RT '100.01' 100}
    nf_most     {sizes I4 nf} 64    read:
    nf_over     {sizes I4 nf} 65    {I4 nf '65' 64}
    m_over      {sizes BF m} 65     {BF m '65' 64}
    fin_least   {fin}        1e8    read:
    fin_under   {fin}        0.99e8 {fin '0.99e8' 1e8}
    fin_most    {fin}        40G    read:
    fin_over    {fin}        40.1G  {fin '40.1G' 4e10}
    fin_4e15    {fin}        4e15   {fin '4e15'}
    ibias_least {bias ibias} 1u     read:
    ibias_under {bias ibias} 0.99u  {ibias '0.99u' 1e-6}
    ibias_most  {bias ibias} 3mA    read:
    ibias_over  {bias ibias} 3.01m  {ibias '3.01m' 3e-3}
    ibias_amp   {bias ibias} 1      {ibias '1'}
    name_word   {name}       ilfd4_x2 read:
    name_escape {name}       ../../../escape {name '../../../escape'}
    name_minus  {name}       -1     {name '-1'}
    name_number {name}       1u     {name '1u'}
    name_empty  {name}       {}     {name ''}
    name_space  {name}       {a b}  {name 'a b'}
    name_brace  {name}       "\{"   {name}
    name_braces {name}       "\{\}" {name}
    ptrim_ok    {predicted trim tt} 0.6  read:
    ptrim_hi    {predicted trim tt} 1.81 {predicted trim tt '1.81'}
    ptrim_abc   {predicted trim tt} 0.6x {predicted trim tt '0.6x'}
    ptrim_where {predicted trim nowhere} 0.6 {predicted trim 'nowhere'}
    pwire_ok    {predicted wiring} {OUT0P 16.5f OUT0N 16.5f} read:
    pwire_node  {predicted wiring} {OUT9P 16.5f} {predicted wiring OUT9P}
    pwire_big   {predicted wiring} {OUT0P 2p} {predicted wiring OUT0P '2p'}
    pwire_odd   {predicted wiring} {OUT0P} {predicted wiring OUT0P}
} {
    test dict-8.range_$tag "[join $path] '$value': [expr {$names eq "read:" ? "reads" : "fails naming [join $names {, }]"}]" -body {
        set d [heamix::read $::design]
        dict set d {*}$path $value
        if {[catch {heamix::check $d} msg]} { set msg $msg } else { set msg "read: ok" }
        if {$names eq "read:"} { string match "read:*" $msg } else { error_names $msg $names }
    } -result [expr {$names eq "read:" ? 1 : "ok"}]
}

# The committed design with one key of its bias replaced, read back from a scratch file.
proc read_with_bias {tag key value} {
    set d [heamix::read $::design]
    dict set d bias $key $value
    set dir [scratch $tag]
    set path [file join $dir design.dict]
    set f [open $path w]
    puts $f $d
    close $f
    try {
        if {[catch {heamix::read $path} msg]} { return $msg }
        return "read: [dict get $msg bias $key]"
    } finally {
        file delete -force $dir
    }
}

# {tag key value words-the-error-names}; "read:" where the value must be accepted
foreach {tag key value names} {
    trim_at_ends    trim  {tt 1.8 ss_hot 0 ff_cold 0.36}   {read:}
    trim_below_lo   trim  {tt 0.36 ss_hot -0.01 ff_cold 0.36} {ss_hot '-0.01' outside}
    trim_corner     trim  {tt 0.36 ss 0.35}                {'ss'}
    trim_garbled    trim  {tt}                             {trim {not a dict}}
    trim_abc        trim  {tt 0.36abc}                     {tt '0.36abc'}
    vtune_lo_neg    vtune {lo -0.01 hi 1.8}                {vtune -0.01}
    vtune_equal     vtune {lo 0.5 hi 0.5}                  {vtune '0.5' below '0.5'}
    vtune_reversed  vtune {lo 1.0 hi 0.5}                  {vtune '1.0' below '0.5'}
    vtune_no_hi     vtune {lo 0}                           {vtune {lo and hi}}
    ibias_zero      ibias 0                                {ibias '0' positive}
    ibias_amps      ibias 250uA                            {read:}
    input_at_ends   input {dc 1.8 idle 0}                  {read:}
    input_dc_past   input {dc 1.81 idle 1.8}               {{input dc} '1.81' 1.8}
    input_idle_neg  input {dc 1.8 idle -0.01}              {{input idle} '-0.01'}
    input_no_idle   input {dc 1.8}                         {input {dc and idle}}
    input_garbled   input {dc 1.8V0 idle 1.8}              {{input dc} '1.8V0'}
} {
    test dict-8.bias.$tag "bias $key '$value': [expr {$names eq "read:" ? "reads" : "fails naming [join $names {, }]"}]" -body {
        set msg [read_with_bias $tag $key $value]
        if {$names eq "read:"} { string match "read:*" $msg } else { error_names $msg $names }
    } -result [expr {$names eq "read:" ? 1 : "ok"}]
}

# Stored lock edges, the bench's long form: {tag edges words-the-error-names}.
foreach {tag edges names} {
    edges_ok        {4 {tt {lo 3.77e9 hi 4.25e9 a 0.0012}}}    {read:}
    edges_ghz       {4 {tt {lo 3.77GHz hi 4.25G}}}             {read:}
    edges_ratio     {3 {tt {lo 3.77e9 hi 4.25e9}}}             {edges '3'}
    edges_corner    {4 {ss {lo 3.77e9 hi 4.25e9}}}             {edges 'ss'}
    edges_no_hi     {4 {tt {lo 3.77e9}}}                       {{edges 4 tt} {lo and hi}}
    edges_reversed  {4 {tt {lo 4.25e9 hi 3.77e9}}}             {{edges 4 tt} below}
    edges_equal     {4 {tt {lo 4e9 hi 4e9}}}                   {{edges 4 tt} below}
    edges_neg       {4 {tt {lo -3.77e9 hi 4.25e9}}}            {{edges 4 tt lo} '-3.77e9' positive}
    edges_abc       {4 {tt {lo 3.77e9 hi 4.25x}}}              {{edges 4 tt hi} '4.25x'}
    edges_a_past    {4 {tt {lo 3.77e9 hi 4.25e9 a 0.5}}}       {{edges 4 tt a} '0.5' range}
    edges_a_inside  {4 {tt {lo 3.77e9 hi 4.25e9 a -0.499}}}    {read:}
    edges_garbled   {4 {tt}}                                   {{edges of ratio 4} {not a dict}}
} {
    test dict-9.$tag "edges '$edges': [expr {$names eq "read:" ? "reads" : "fails naming [join $names {, }]"}]" -body {
        set d [heamix::read $design]
        dict set d edges $edges
        if {[catch {heamix::check $d} msg]} { set msg $msg } else { set msg "read: ok" }
        if {$names eq "read:"} { string match "read:*" $msg } else { error_names $msg $names }
    } -result [expr {$names eq "read:" ? 1 : "ok"}]
}

# Paths in the project's documents: from the root, or the file name alone outside it,
# also for a folder whose name only starts like the root's.
foreach {tag path want} {
    inside  {ROOT/build/extracted/heamix_ilfd4.spice} build/extracted/heamix_ilfd4.spice
    dotted  {ROOT/build/../cells/heamix_ilfd4.spice}  cells/heamix_ilfd4.spice
    outside {/nonexistent/x/cell.spice}               cell.spice
    lookalike {ROOTx/cell.spice}                      cell.spice
} {
    test dict-11.path_$tag "project_path of a path $tag the project" -body {
        heamix::project_path [string map [list ROOT $root] $path]
    } -result $want
}

# The long form writes the dict back in the design file's own layout.
test dict-10.format {format_dict gives the committed design's body, comment lines aside} -body {
    set f [open $design r]
    set text [read $f]
    close $f
    set body [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    expr {[heamix::format_dict [heamix::read $design]] eq $body}
} -result 1

test dict-10.round_trip {a dict with stored edges reads back equal after format_dict} -body {
    set d [heamix::read $design]
    dict set d edges {4 {tt {lo 3.77e9 hi 4.25e9 a 0.0012} ss_hot {lo 3.82e9 hi 4.19e9}}}
    set dir [scratch fmt]
    set path [file join $dir d.dict]
    heamix::write_file $path [heamix::format_dict $d]
    set r [heamix::read $path]
    list [expr {[heamix::format_dict $r] eq [heamix::format_dict $d]}] [dict get $r edges 4 ss_hot hi]
} -cleanup {
    file delete -force $dir
} -result {1 4.19e9}

cleanupTests
