# ==============================================================================
# spice.test  Tests of the ngspice runner
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require heamix
source [file join $root tests helpers.tcl]

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

# A run folder holding a deck of the given body, which ends in .end.
proc folder {dir name body} {
    set f [file join $dir $name]
    file mkdir $f
    set fh [open [file join $f deck.sp] w]
    puts $fh "* spice.test deck $name\n$body\n.end"
    close $fh
    return $f
}

set good {V1 a 0 1
R1 a 0 1k
.tran 1n 10n
.control
run
.endc}

# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------

foreach {corner process temp res cap} {
    tt tt 27 typical typical ss_hot ss 125 high high ff_cold ff -40 low low
} {
    test spice-1.$corner "header of $corner: the kit's $process models, res $res and cap $cap, .temp $temp" -body {
        set h [heamix::spice::header sky130 $corner]
        set n [expr {$res eq "typical" ? "nom" : $res}]
        list [regexp "\n\\.include \[^\n\]*/combined/continuous/parameters_fet_$process.spice\n" $h] \
            [regexp "\n\\.include \[^\n\]*/continuous/parameters_res_$n.spice\n" $h] \
            [regexp "\n\\.include \[^\n\]*/continuous/parameters_cap_$n.spice\n" $h] \
            [regexp "\n\\.include \[^\n\]*/rescap/res_${res}__cap_$cap.spice\n" $h] \
            [regexp "\n\\.include \[^\n\]*/corners/$process.spice\n" $h] \
            [regexp "\n\\.temp $temp\n" $h] [regexp {\n\.option seed=1\n} $h]
    } -result {1 1 1 1 1 1 1}
}
test spice-1.crossed {a crossed corner: slow transistors with low passives} -body {
    set h [heamix::spice::corner_header sky130 ss_low {process ss temp -40 res low cap low}]
    list [regexp {parameters_fet_ss.spice} $h] [regexp {parameters_cap_low.spice} $h] \
        [regexp {res_low__cap_low.spice} $h] [regexp {\n\.temp -40\n} $h]
} -result {1 1 1 1}
test spice-1.rescap {a res or cap word other than typical, high or low fails naming it} -body {
    list [catch {heamix::spice::corner_header sky130 x {process ss temp 0 res mid cap low}} e] \
        [error_names $e {mid}]
} -result {1 ok}
test spice-1.process {a process with no model file fails naming the file} -body {
    list [catch {heamix::spice::corner_header sky130 x {process zz temp 0 res low cap low}} e] \
        [error_names $e {parameters_fet_zz}]
} -result {1 ok}
test spice-1.missing {a corner without its temperature fails naming the word} -body {
    list [catch {heamix::spice::corner_header sky130 x {process ss res low cap low}} e] \
        [error_names $e {temp}]
} -result {1 ok}
test spice-1.corner {an unknown corner fails naming it} -body {
    list [catch {heamix::spice::header sky130 ss_cold} e] [error_names $e {ss_cold}]
} -result {1 ok}
test spice-1.nokit {an unknown kit fails naming it} -body {
    list [catch {heamix::spice::header nokit tt} e] [error_names $e {nokit}]
} -result {1 ok}
test spice-1.pdk_root {with PDK_ROOT unset the header fails} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    list [catch {heamix::spice::header sky130 tt} e] [error_names $e {PDK_ROOT}]
} -cleanup {
    set env(PDK_ROOT) $saved
} -result {1 ok}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# The core count follows the affinity mask, as taskset sets it for CI: one core, then two.
proc cores_under {mask} {
    exec taskset -c $mask tclsh << "lappend auto_path [list $::root]; package require heamix; puts \[heamix::spice::cores\]"
}
foreach {mask want} {0 1 0,1 2} {
    test spice-2.cores_$mask "under taskset -c $mask the core count is $want" -body {
        cores_under $mask
    } -result $want
}

test spice-2.two_jobs {three good decks on two jobs each leave a log} -constraints ngspice -body {
    set dir [scratch runs]
    set fs [lmap n {a b c} { folder $dir $n $good }]
    heamix::spice::run $fs 2
    lmap f $fs { file exists [file join $f ngspice.log] }
} -cleanup {
    file delete -force $dir
} -result {1 1 1}

test spice-2.unknown_model {an ngspice error fails the run, naming its folder and the error} -constraints ngspice -body {
    set dir [scratch err]
    set f [folder $dir bad "M1 d g 0 0 no_such_model w=1u l=1u\nV1 d 0 1\nV2 g 0 1\n.tran 1n 10n\n.control\nrun\n.endc"]
    list [catch {heamix::spice::run [list $f] 1} e] [error_names $e [list $f Error]]
} -cleanup {
    file delete -force $dir
} -result {1 ok}

# A square root of a negative number stops the transient half-way: a truncated run.
test spice-2.aborted {a transient that aborts fails the run, naming its folder} -constraints ngspice -body {
    set dir [scratch abort]
    set f [folder $dir abort "B1 o 0 v = sqrt(0.5n - time)*1e5\nR1 o 0 1k\n.tran 5p 1n\n.control\nrun\n.endc"]
    list [catch {heamix::spice::run [list $f] 1} e] [error_names $e [list $f]]
} -cleanup {
    file delete -force $dir
} -result {1 ok}

# The runner calls back as each run ends: every folder once, "" for a good run and the
# reason for a bad one.
test spice-2.ended {the ended callback gets each folder once, with the bad run's reason} -constraints ngspice -body {
    set dir [scratch ended]
    set a [folder $dir a $good]
    set b [folder $dir b "X1 a b nosub\n.tran 1n 10n\n.control\nrun\n.endc"]
    set ::heard {}
    catch {heamix::spice::run [list $a $b] 2 {apply {{f why} { lappend ::heard [file tail $f] [expr {$why ne ""}] }}}}
    lsort -stride 2 $::heard
} -cleanup {
    file delete -force $dir
} -result {a 0 b 1}

# One bad run among good ones: the pool ends every run, then fails naming the bad one.
test spice-2.one_bad {one bad deck of three fails the batch after all have run} -constraints ngspice -body {
    set dir [scratch mixed]
    set a [folder $dir a $good]
    set b [folder $dir b "X1 a b nosub\n.tran 1n 10n\n.control\nrun\n.endc"]
    set c [folder $dir c $good]
    list [catch {heamix::spice::run [list $a $b $c] 2} e] [error_names $e [list $b]] \
        [file exists [file join $c ngspice.log]]
} -cleanup {
    file delete -force $dir
} -result {1 ok 1}

test spice-2.no_deck {a folder with no deck.sp fails naming it, before any run} -body {
    set dir [scratch nodeck]
    list [catch {heamix::spice::run [list [file join $dir empty]] 1} e] [error_names $e {empty deck.sp}]
} -cleanup {
    file delete -force $dir
} -result {1 ok}

foreach jobs {0 two -1 0x10 010} {
    test spice-2.jobs_$jobs "jobs '$jobs' fails naming it" -body {
        list [catch {heamix::spice::run {} $jobs} e] [error_names $e [list '$jobs']]
    } -result {1 ok}
}

cleanupTests
