# ==============================================================================
# idle_inputs.tcl  Does an idle input's DC level move the other ratio's band?
# ==============================================================================
# tclsh studies/idle_inputs.tcl NETLIST DIR ?JOBS?
# For designs/ilfd4_sky130.dict on NETLIST at tt: the lock bench's pass of each
# ratio with the other ratio's input idle at 0 V and at VDD (the plan, section 1.3:
# an unused input may sit at any DC level; the design review, DR6). Every pass
# checks the dict's stored edges, so a band that moved shows as a failed check and
# is found by the grid and bisection. Prints each band and, per ratio, the move of
# each edge at 0 V from its place at VDD, in resolution steps (0.25 % of fin). Four
# passes, each in its own folder under DIR, run two at a time.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require heamix

lassign $argv netlist dir jobs
if {$netlist eq "" || $dir eq ""} {
    puts stderr "usage: tclsh studies/idle_inputs.tcl NETLIST DIR ?JOBS?"
    exit 1
}
if {$jobs eq ""} { set jobs 2 }
set d0 [heamix::read [file join $root designs ilfd4_sky130.dict]]
set vdd [dict get [heamix::kit [dict get $d0 kit]] vdd]
set fo [heamix::bench::design_fo $d0]

# Each pass in a child tclsh, two at once, so that the four take the time of two.
set passes {}
foreach ratio {4 2} {
    foreach idle [list 0 $vdd] {
        set tag div${ratio}_idle$idle
        set d $d0
        dict set d bias input idle $idle
        set f [file join $dir $tag]
        file mkdir $f
        set script [file join $f pass.tcl]
        heamix::write_file $script [join [list \
            [list lappend auto_path $root] "package require heamix" \
            [list set d $d] \
            "set r \[heamix::bench lock \$d [list -ratio $ratio -corners tt -netlist $netlist -dir $f -jobs $jobs]\]" \
            {puts "pass [list [dict get $r tt band] [dict get $r tt range_pct] [dict get $r tt transients]]"}] \n]\n
        lappend passes [list $tag $ratio $idle $f $script]
    }
}
set results {}
foreach {a b} $passes {
    set running {}
    foreach p [list $a $b] {
        if {$p eq ""} continue
        lassign $p tag ratio idle f script
        set log [file join $f pass.log]
        lappend running [list $p [open |[list sh -c {exec tclsh "$1" > "$2" 2>&1} sh $script $log] r]]
        puts "started $tag (IN[expr {$ratio == 4 ? 2 : 4}] idle at $idle V), log $log"
        flush stdout
    }
    foreach r $running {
        lassign $r p ch
        lassign $p tag ratio idle f script
        if {[catch {close $ch} e]} { heamix::fail "$tag failed: $e (log [file join $f pass.log])" }
        set fh [open [file join $f pass.log] r]
        set text [read $fh]
        close $fh
        if {![regexp -line {^pass (.*)$} $text -> res]} { heamix::fail "$tag: no 'pass' line in its log" }
        lassign $res band range n
        dict set results $tag [list ratio $ratio idle $idle band $band range $range n $n]
        if {[dict get $band empty]} {
            puts "$tag: fin does not lock, the band is empty ($n transients)"
            continue
        }
        puts [format "%s: %.4f to %.4f GHz, %.3f %%, %d transients (low edge: %s; high edge: %s)" $tag \
            [expr {[dict get $band lo] / 1e9}] [expr {[dict get $band hi] / 1e9}] $range $n \
            [dict get $band how lo] [dict get $band how hi]]
        flush stdout
    }
}

# The move of each edge between the two idle levels, in steps of 0.25 % of fin.
foreach ratio {4 2} {
    set b0 [dict get $results div${ratio}_idle0 band]
    set b1 [dict get $results div${ratio}_idle$vdd band]
    if {[dict get $b0 empty] || [dict get $b1 empty]} {
        puts "divide-by-$ratio band: empty at one idle level, a finding"
        continue
    }
    set step [expr {$heamix::band::resolution * $ratio * $fo}]
    set moves [lmap s {lo hi} { expr {([dict get $b0 $s] - [dict get $b1 $s]) / $step} }]
    set verdict [expr {max(abs([lindex $moves 0]), abs([lindex $moves 1])) > 1 + 1e-6
        ? "moved by more than one step: a finding" : "within one step"}]
    puts [format "divide-by-%d band with the other input idle at 0 V, against idle at %s V: low edge %+.1f steps, high edge %+.1f steps, %s" \
        $ratio $vdd {*}$moves $verdict]
}
