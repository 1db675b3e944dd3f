# ==============================================================================
# schematic.test  Tests of heamix::schematic: the xschem views, their netlist, the testbench
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require heamix
source [file join $root tests helpers.tcl]
testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

set design [heamix::read [file join $root designs ilfd4_sky130.dict]]
set views {heamix_ilfd4.sch heamix_ilfd4.sym heamix_ilfd4_stage.sch heamix_ilfd4_stage.sym
    tb_heamix_ilfd4_lock.sch xschemrc}

# The files under dir, from dir.
proc files_under {dir} {
    if {![file isdirectory $dir]} { return {} }
    lsort [lmap f [glob -nocomplain -directory $dir -tails *] { set f }]
}

# Device lines of a SPICE text as {name d g s b model w l m} (a capacitor: {name top
# bottom - - model w l m}), with the subcircuits of the project's own expanded: an
# instance X0 of a subcircuit takes its devices' nets through its pins, and each device
# inside is named by its own name, an underscore and the instance's number (XM1 in X0
# reads XM1_0), as the netlist writer names the devices of stage 0. Comments, dot lines
# other than .subckt and .ends, and continuation lines are not read: a device line must
# hold all its words.
proc flat_devices {text top} {
    set subs {}
    set cur ""
    foreach line [split $text \n] {
        if {$line eq "" || [string match {\**} $line]} continue
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
            set cur $name
            dict set subs $name pins $pins
            dict set subs $name lines {}
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} { set cur ""; continue }
        if {$cur ne "" && ![string match .* $line]} { dict with subs $cur { lappend lines $line } }
    }
    expand $subs $top [dict get $subs $top pins] ""
}

proc expand {subs cell nets suffix} {
    set map {}
    foreach p [dict get $subs $cell pins] n $nets { dict set map $p $n }
    set out {}
    foreach line [dict get $subs $cell lines] {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        set params [lsearch -all -inline -glob $words *=*]
        set pos [lsearch -all -inline -not -glob $words *=*]
        set model [lindex $pos end]
        set conn [lmap n [lrange $pos 1 end-1] { expr {[dict exists $map $n] ? [dict get $map $n] : $n} }]
        if {[dict exists $subs $model]} {
            lappend out {*}[expand $subs $model $conn _[string range $name 1 end]]
            continue
        }
        set p {}
        foreach kv $params { lassign [split $kv =] k v; dict set p [string tolower $k] $v }
        if {[llength $conn] == 2} { lappend conn - - }
        lappend out [list [string toupper $name$suffix] {*}$conn $model \
            [format %g [dict get $p w]] [format %g [dict get $p l]] [format %g [dict get $p m]]]
    }
    return $out
}

proc read_text {path} {
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

# ------------------------------------------------------------------------------
# Bad inputs: one line each, and nothing written
# ------------------------------------------------------------------------------

test schematic-1.no_dict {heamix::schematic with no dict: one line naming the dict} -body {
    list [catch {heamix::schematic} e] [error_names $e {dict}]
} -result {1 ok}

foreach {tag change words} {
    refused   {dict unset d sizes}          {sizes}
    nokit     {dict set d kit nokit}        {nokit}
    ringvco   {dict set d block ringvco}    {ringvco unbuilt:heamix_schematic}
    no_trim   {dict set d bias trim {}}     {tt trim}
} {
    test schematic-1.$tag "a dict with [lrange $change 1 end]: one line naming [join $words {, }], no file written" -body {
        set d $design
        eval $change
        set dir [file join $root build tests schematic-$tag-[pid]]
        set r [catch {heamix::schematic $d -dir $dir -netlist $dir/n.spice} e]
        list $r [error_names $e $words] [file exists $dir]
    } -result {1 ok 0}
}

test schematic-1.option {an unknown option: one line naming it} -body {
    set dir [file join $root build tests schematic-opt-[pid]]
    list [catch {heamix::schematic $design -dri $dir} e] [error_names $e {-dri}] [file exists $dir]
} -result {1 ok 0}

# A kit folder with the kit's xschem start-up file but none of its symbols, and one with
# neither: each is one line naming what is missing.
test schematic-1.no_symbols {PDK_ROOT without the kit's device symbols: one line naming the symbol} -setup {
    set fake [scratch fakepdk]
    set rcdir [file join $fake sky130A libs.tech xschem]
    file mkdir $rcdir
    close [open [file join $rcdir xschemrc] w]
    set keep $env(PDK_ROOT)
    set dir [file join $root build tests schematic-nosym-[pid]]
} -body {
    set env(PDK_ROOT) $fake
    set r [catch {heamix::schematic $design -dir $dir -netlist $dir/n.spice} e]
    list $r [error_names $e {nfet3_01v8.sym PDK_ROOT}] [file exists $dir]
} -cleanup {
    set env(PDK_ROOT) $keep
    file delete -force $fake
} -result {1 ok 0}

test schematic-1.no_rc {PDK_ROOT without the kit's xschem folder: one line naming its start-up file} -setup {
    set fake [scratch fakepdk2]
    set keep $env(PDK_ROOT)
    set dir [file join $root build tests schematic-norc-[pid]]
} -body {
    set env(PDK_ROOT) $fake
    set r [catch {heamix::schematic $design -dir $dir -netlist $dir/n.spice} e]
    list $r [error_names $e {xschemrc PDK_ROOT}] [file exists $dir]
} -cleanup {
    set env(PDK_ROOT) $keep
    file delete -force $fake
} -result {1 ok 0}

test schematic-1.no_xschem {xschem not on PATH: one line naming xschem, no file written} -setup {
    set keep $env(PATH)
    set empty [scratch nopath]
    set dir [file join $root build tests schematic-nox-[pid]]
} -body {
    set env(PATH) $empty
    catch {unset ::auto_execs}
    set r [catch {heamix::schematic $design -dir $dir -netlist $dir/n.spice} e]
    list $r [error_names $e {xschem PATH}] [file exists $dir]
} -cleanup {
    set env(PATH) $keep
    catch {unset ::auto_execs}
    file delete -force $empty
} -result {1 ok 0}

test schematic-1.dir_readonly {-dir that refuses files: one line naming it, nothing written} -setup {
    set ro [readonly_dir schematic]
    set net [scratch ronet]
} -body {
    set r [catch {heamix::schematic $design -dir [file join $ro views] -netlist $net/n.spice} e]
    list $r [error_names $e [list $ro]] [files_under $ro] [files_under $net]
} -cleanup {
    unmark_dir $ro
    file delete -force $net
} -result {1 ok {} {}}

test schematic-1.netlist_readonly {-netlist in a folder that refuses files: one line naming it, no view written} -setup {
    set ro [readonly_dir schnet]
    set dir [file join $root build tests schematic-ronet-[pid]]
} -body {
    set r [catch {heamix::schematic $design -dir $dir -netlist [file join $ro n.spice]} e]
    list $r [error_names $e [list $ro]] [file exists $dir]
} -cleanup {
    unmark_dir $ro
} -result {1 ok 0}

test schematic-1.dir_file {-dir naming a file: one line naming it} -setup {
    set s [scratch dirfile]
    close [open [file join $s plain] w]
} -body {
    list [catch {heamix::schematic $design -dir [file join $s plain] -netlist $s/n.spice} e] \
        [error_names $e {plain}] [files_under $s]
} -cleanup {
    file delete -force $s
} -result {1 ok plain}

# ------------------------------------------------------------------------------
# The views and the netlist of record
# ------------------------------------------------------------------------------

set vdir [scratch views]
set vnet [file join $vdir heamix_ilfd4.spice]
set written [heamix::schematic $design -dir $vdir -netlist $vnet]

test schematic-2.files {the stage, the divider, their symbols, the testbench, the xschemrc and the netlist} -body {
    list [lsort [lmap f $written { file tail $f }]] [files_under $vdir]
} -result [list [lsort [concat $views heamix_ilfd4.spice]] [lsort [concat $views heamix_ilfd4.spice]]]

test schematic-2.generated {each view says in its first lines that it is generated, by what, from which dict} -body {
    lmap f $views {
        set lines [split [read_text [file join $vdir $f]] \n]
        set i [expr {$f eq "xschemrc" ? 0 : 1}]
        expr {[string match "* Generated by heamix::schematic from the design dict ilfd4_sky130*" [lindex $lines $i]]
            && ($f eq "xschemrc" || [string match "v \{xschem version=*" [lindex $lines 0]])}
    }
} -result {1 1 1 1 1 1}

test schematic-2.ports {the divider's subcircuit and its symbol list the 12 ports in the netlist's order} -body {
    regexp -line {^\.subckt heamix_ilfd4 (.*)$} [read_text $vnet] -> subckt
    set sym [regexp -all -inline -line {^B 5 \S+ \S+ \S+ \S+ \{name=(\S+)} [read_text [file join $vdir heamix_ilfd4.sym]]]
    list [expr {$subckt eq [join $::heamix::netlist::ports]}] \
        [expr {[lmap {- p} $sym { set p }] eq $::heamix::netlist::ports}]
} -result {1 1}

test schematic-2.stages {the divider instances the stage four times, no m= on it} -body {
    set sch [read_text [file join $vdir heamix_ilfd4.sch]]
    set inst [regexp -all -inline -line {^C \{heamix_ilfd4_stage\.sym\} .*$} $sch]
    list [llength $inst] [llength [lsearch -all -glob $inst {* m=*}]] \
        [llength [regexp -all -inline -line {^X[0-3] .* heamix_ilfd4_stage$} [read_text $vnet]]]
} -result {4 0 4}

# The netlist of record, its stages expanded, holds the netlist writer's devices: each
# with its nets, model, finger width, length and multiplier.
test schematic-2.devices {xschem's netlist, stages expanded, has the netlist writer's 60 device lines} -body {
    set xs [lsort [flat_devices [read_text $vnet] heamix_ilfd4]]
    set nw [lsort [flat_devices [heamix::netlist::spice $design] heamix_ilfd4]]
    list [llength $xs] [expr {$xs eq $nw}]
} -result {60 1}

test schematic-2.kit_symbols {the sheets draw the kit's own symbols, named in the kit's file} -body {
    set sch [read_text [file join $vdir heamix_ilfd4_stage.sch]][read_text [file join $vdir heamix_ilfd4.sch]]
    lsort -unique [regexp -all -inline {sky130_fd_pr/[a-z0-9_]+\.sym} $sch]
} -result {sky130_fd_pr/cap_mim_m3_1.sym sky130_fd_pr/nfet3_01v8.sym sky130_fd_pr/pfet3_01v8.sym}

# A sheet that xschem cannot read into the divider's subcircuit (its text replaced by
# prose) is one line naming the netlist, never an empty or partial schematic of record.
test schematic-2.garbled_sheet {a garbled divider sheet: one line, no netlist left} -setup {
    set g [scratch garbled]
    foreach f $views { file copy [file join $vdir $f] [file join $g $f] }
    set f [open [file join $g heamix_ilfd4.sch] w]
    puts $f "this is not an xschem sheet"
    close $f
} -body {
    list [catch {heamix::schematic::netlist $g [file join $g out n.spice]} e] \
        [error_names $e [list heamix_ilfd4]] [file exists [file join $g out n.spice]]
} -cleanup {
    file delete -force $g
} -result {1 ok 0}

# ------------------------------------------------------------------------------
# A stage that differs, and a device joined otherwise
# ------------------------------------------------------------------------------

# As the planted fault load_swap does, stage 1's loads take the cross-coupled pair's
# size and its pair the loads': that stage gets a cell of its own, so that the schematic
# still holds every device as the netlist writer (and the layout) has it.
proc swap_stage1 {} {
    rename heamix::netlist::devices heamix::netlist::devices_kept
    proc heamix::netlist::devices {d} {
        lmap dev [heamix::netlist::devices_kept $d] {
            switch -glob -- [lindex $dev 0] {
                L?_1 { lreplace $dev 1 1 C }
                C?_1 { lreplace $dev 1 1 L }
                default { set dev }
            }
        }
    }
}
proc rejoin_m1_2 {} {
    rename heamix::netlist::devices heamix::netlist::devices_kept
    proc heamix::netlist::devices {d} {
        lmap dev [heamix::netlist::devices_kept $d] {
            expr {[lindex $dev 0] eq "M1_2" ? [lreplace $dev 5 5 S3] : $dev}
        }
    }
}
proc restore_devices {} {
    catch {rename heamix::netlist::devices {}}
    rename heamix::netlist::devices_kept heamix::netlist::devices
}

test schematic-3.stage_differs {stage 1 resized: a cell of its own, and the writer's devices still} -setup {
    swap_stage1
    set dir [scratch differs]
} -body {
    set files [heamix::schematic $design -dir $dir -netlist $dir/n.spice]
    set xs [lsort [flat_devices [read_text $dir/n.spice] heamix_ilfd4]]
    set nw [lsort [flat_devices [heamix::netlist::spice $design] heamix_ilfd4]]
    list [lsort [lmap f $files { expr {[string match *stage* $f] ? [file tail $f] : [continue]} }]] \
        [regexp -all -inline -line {^X[0-3] .* (heamix_ilfd4_stage\S*)$} [read_text $dir/n.spice]] \
        [expr {$xs eq $nw}]
} -cleanup {
    restore_devices
    file delete -force $dir
} -match glob -result {{heamix_ilfd4_stage.sch heamix_ilfd4_stage.sym heamix_ilfd4_stage_1.sch heamix_ilfd4_stage_1.sym} {{X0 * heamix_ilfd4_stage} heamix_ilfd4_stage {X1 * heamix_ilfd4_stage_1} heamix_ilfd4_stage_1 {X2 * heamix_ilfd4_stage} heamix_ilfd4_stage {X3 * heamix_ilfd4_stage} heamix_ilfd4_stage} 1}

test schematic-3.joined_otherwise {a stage device joined otherwise than the stage draws it: one line naming it} -setup {
    rejoin_m1_2
    set dir [file join $root build tests schematic-rejoin-[pid]]
} -body {
    list [catch {heamix::schematic $design -dir $dir -netlist $dir/n.spice} e] [error_names $e {M1_2 S3}] [file exists $dir]
} -cleanup {
    restore_devices
} -result {1 ok 0}

# ------------------------------------------------------------------------------
# The testbench: a second path to the point at fin
# ------------------------------------------------------------------------------

# xschem netlists the testbench as a user's simulation does (its simulation form), and
# ngspice runs it in its own folder with one thread; detector 1 reads its output. The
# divider inside the testbench's deck holds the same device lines as the netlist of record;
# heamix::bench lock runs its point at fin on that netlist with the same stand-in wiring.
# Both read the same window (tw, tend) and both read locked, at fout within 1e-6 of each
# other; an output one period off over the 78-period window would be 1.3e-2 apart.
test schematic-4.tb_point {the testbench's point at fin agrees with the bench's on the same netlist} -constraints ngspice -setup {
    set run [file join $vdir tb]
} -body {
    heamix::schematic::netlist $vdir [file join $run deck.sp] sim tb_heamix_ilfd4_lock.sch
    set deck [read_text [file join $run deck.sp]]
    set same [expr {[lsort [flat_devices $deck heamix_ilfd4]] eq [lsort [flat_devices [read_text $vnet] heamix_ilfd4]]}]
    heamix::spice::write_init $run
    heamix::spice::run [list $run] 1
    set r [heamix::detect::read [file join $run lock.out]]
    set tb [heamix::detect::period_phase $r]
    puts [format "testbench tt fin %.4f GHz: detector 1 %s (%s), fout %.6f GHz" [expr {[dict get $r fin] / 1e9}] \
        [expr {[dict get $tb locked] ? "locked" : "unlocked"}] [dict get $tb why] [expr {[dict get $tb fout] / 1e9}]]
    set tbv [heamix::schematic::tb_values $design]
    set out [heamix::bench lock $design -ratio 4 -fin [dict get $tbv pt fin] -netlist $vnet \
        -wiring [dict get $tbv wiring] -dir [file join $vdir bench]]
    set b [dict get $out tt]
    set rb [heamix::detect::read [file join [dict get $b folder] lock.out]]
    list $same [dict get $tb locked] [dict get $b d1 locked] \
        [expr {abs([dict get $tb fout] / [dict get $b d1 fout] - 1) < 1e-6}] \
        [expr {[dict get $r tw] == [dict get $rb tw] && [dict get $r tend] == [dict get $rb tend]}]
} -output * -match glob -result {1 1 1 1 1}

# The testbench's premises: it drives IN4 at the dict's fin, 0.3 V peak differential about
# 0.9 V, with IN2 idle at VDD, VTUNE at the dict's tt trim, and judges after the bench's
# 10 start-up and 600 settling periods.
test schematic-4.tb_premises {the testbench drives IN4 at fin, IN2 idle, VTUNE at the trim, window after 610 periods} -body {
    set tb [read_text [file join $vdir tb_heamix_ilfd4_lock.sch]]
    set tbv [heamix::schematic::tb_values $design]
    set fo [expr {[dict get $tbv pt fin] / 4}]
    list [regexp {name=V4P value="sin\(0.9 0.15 4000000000.0 0 0 0\)"} $tb] \
        [regexp {name=V4N value="sin\(0.9 0.15 4000000000.0 0 0 180\)"} $tb] \
        [regexp {name=V2P value="dc 1.8"} $tb] \
        [regexp {name=VTUNE value="0.6023"} $tb] \
        [format %.1f [expr {[lindex [regexp -inline {set window_start = \[format %c 34\]([0-9.e+-]+)} $tb] 1] * $fo}]]
} -result {1 1 1 1 610.0}

# ------------------------------------------------------------------------------
# Pictures
# ------------------------------------------------------------------------------

test schematic-5.svg {the stage, the divider and their symbols as SVG, each saying what made it} -body {
    set pics [heamix::schematic::svg $vdir [file join $vdir svg]]
    lmap p $pics {
        set t [read_text $p]
        list [file tail $p] [string match "<!-- Generated by heamix::schematic::svg*" $t] [string match "*<svg *" $t]
    }
} -result {{heamix_ilfd4_stage.svg 1 1} {heamix_ilfd4.svg 1 1} {heamix_ilfd4_stage.sym.svg 1 1} {heamix_ilfd4.sym.svg 1 1}}

test schematic-5.svg_no_sheet {svg of a folder without the sheets: one line naming the missing sheet} -setup {
    set s [scratch nosheet]
} -body {
    list [catch {heamix::schematic::svg $s [file join $s svg]} e] [error_names $e {heamix_ilfd4_stage.sch}] [files_under $s]
} -cleanup {
    file delete -force $s
} -result {1 ok {}}

file delete -force $vdir
cleanupTests
