# ==============================================================================
# spice.tcl  ngspice runs: headers, run folders and the job pool
# ==============================================================================

namespace eval heamix::spice {
    # Lines of ngspice's log that void a run. 'Error' covers bad netlists, unknown
    # models, failed vectors and the fourier command; the others are run aborts.
    variable fatal {^\s*Error|simulation\(s\) aborted|Timestep too small}
    # What the header's .spiceinit sets in tclsh; the sign-off command sets its own.
    variable init {
        set num_threads=1
        set ngbehavior=hsa
        set ng_nomodcheck
    }
}

# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------

# Models and temperature of one corner of a kit, for runs outside the sign-off
# command. The kit's process section is written out file by file, as the kit's corner
# library does, with the corner's res and cap parameters in place of the nominal ones
# (the sign-off command's headers do the same). The files are read through $PDK_ROOT.
proc heamix::spice::header {kit corner} {
    global env
    set facts [::heamix::kit $kit]
    set corners [dict get $facts corners]
    if {![dict exists $corners $corner]} {
        ::heamix::fail "unknown corner '$corner' of kit $kit (corners: [join [dict keys $corners] {, }])"
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        ::heamix::fail "PDK_ROOT is not set"
    }
    corner_header $kit $corner [dict get $corners $corner]
}

# The header of a corner given as {process P temp T res R cap C}: the kit's own corners
# and the corner-crossing study's (studies/corner_cross.tcl).
proc heamix::spice::corner_header {kit corner c} {
    global env
    set facts [::heamix::kit $kit]
    set lib [file join $env(PDK_ROOT) [dict get $facts models]]
    if {![file readable $lib]} { ::heamix::fail "no model library '$lib'" }
    set dir [file dirname $lib]
    foreach k {process temp res cap} {
        if {![dict exists $c $k]} { ::heamix::fail "corner $corner: no '$k'" }
    }
    if {[dict get $c res] ni {typical high low} || [dict get $c cap] ni {typical high low}} {
        ::heamix::fail "corner $corner: res '[dict get $c res]' and cap '[dict get $c cap]' must each be typical, high or low"
    }
    set p [dict get $c process]
    set r [dict get $c res]
    set k [dict get $c cap]
    set nom {typical nom high high low low}
    set lines [list "* heamix header: $kit $corner (process $p, res $r, cap $k)"]
    foreach v {MC_MM_SWITCH MC_PR_SWITCH} { lappend lines ".param $v=0" }
    foreach v {corner_factor process_mc_factor mismatch_factor} { lappend lines ".param $v=1" }
    set files [list continuous/parameters_fet_$p.spice \
        continuous/parameters_res_[dict get $nom $r].spice continuous/parameters_cap_[dict get $nom $k].spice]
    foreach m {global fet bjt diodes resistors capacitors} { lappend files continuous/models_$m.spice }
    lappend files corners/$p.spice corners/$p/specialized_cells.spice \
        rescap/res_${r}__cap_$k.spice rescap/res_${r}__cap_${k}__lin.spice
    foreach f $files {
        set path [file join $dir $f]
        if {![file readable $path]} { ::heamix::fail "corner $corner: no model file '$path'" }
        lappend lines ".include $path"
    }
    lappend lines ".temp [dict get $c temp]" ".option seed=1" ""
    join $lines \n
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# A run folder's .spiceinit: the lines of init, one a line, which spice::run hands to
# ngspice as its start-up file.
proc heamix::spice::write_init {f} {
    variable init
    ::heamix::write_file [file join $f .spiceinit] \
        [join [lmap l [split [string trim $init] \n] {string trim $l}] \n]\n
}

# The machine's cores, as the affinity mask gives them (taskset narrows it).
proc heamix::spice::cores {} {
    if {![catch {exec nproc} n] && [string is integer -strict $n] && $n > 0} { return $n }
    return 1
}

# The job count: the core count when none is given, else a positive whole number.
proc heamix::spice::jobs {jobs} {
    if {$jobs eq ""} { return [cores] }
    if {![regexp {^[1-9][0-9]*$} $jobs]} {
        ::heamix::fail "jobs '$jobs' is not a positive whole number"
    }
    scan $jobs %d
}

# ngspice on PATH, checked before a bench writes its first folder (as PDK_ROOT is):
# without it every run would fail with no log, naming none of this.
proc heamix::spice::need {} {
    if {[auto_execok ngspice] eq ""} {
        ::heamix::fail "ngspice is not on PATH: the benches run it (ngspice-45 comes with the chip machine image)"
    }
}

# Runs deck.sp in each folder, one ngspice process each and at most $jobs at once;
# each writes ngspice.log beside its deck. Returns when all have ended. A folder
# with a .spiceinit gets it as ngspice's start-up file, and cpu.txt the run's CPU
# seconds (cpu_seconds reads it). A run that exits non-zero
# or logs an error fails, with a one-line error naming its folder, after all end.
# ended, when given, is a command prefix called with each folder and "" (or why
# the run is void) as the run ends, for progress lines.
proc heamix::spice::run {folders {jobs ""} {ended ""}} {
    variable pool
    set jobs [jobs $jobs]
    need
    foreach f $folders {
        if {![file readable [file join $f deck.sp]]} { ::heamix::fail "$f: no deck.sp" }
    }
    set pool [dict create queue $folders running 0 errors {} ended $ended]
    while {[llength [dict get $pool queue]] || [dict get $pool running]} {
        while {[dict get $pool running] < $jobs && [llength [dict get $pool queue]]} {
            set f [lindex [dict get $pool queue] 0]
            dict set pool queue [lrange [dict get $pool queue] 1 end]
            start $f
        }
        vwait [namespace current]::pool
    }
    set errors [dict get $pool errors]
    if {[llength $errors]} {
        set more [expr {[llength $errors] > 1 ? " (and [expr {[llength $errors] - 1}] more runs)" : ""}]
        ::heamix::fail "[lindex $errors 0]$more"
    }
}

proc heamix::spice::start {f} {
    variable pool
    # A log left by an earlier run would be read as this one's if ngspice cannot start.
    file delete [file join $f ngspice.log]
    # The shell's 'times' after ngspice ends gives the CPU its child took, user and system,
    # into cpu.txt: ngspice's own analysis time counts the time it waited for a core.
    file delete [file join $f cpu.txt]
    set cmd [list sh -c {cd "$1" || exit 1; ngspice -b -o ngspice.log deck.sp; s=$?; times > cpu.txt; exit $s} \
        sh [file normalize $f]]
    if {[file exists [file join $f .spiceinit]]} {
        set cmd [linsert $cmd 0 env SPICE_USERINIT_DIR=[file normalize $f]]
    }
    # ngspice's banner comes on stdout and is read and dropped; its log is the file.
    set ch [open |[concat $cmd [list 2>@1]] r]
    fconfigure $ch -blocking 0
    fileevent $ch readable [list [namespace current]::done $ch $f]
    dict incr pool running
}

proc heamix::spice::done {ch f} {
    variable pool
    ::read $ch
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set status [catch {close $ch}]
    set why [check $f $status]
    if {$why ne ""} { dict lappend pool errors "ngspice run in $f failed: $why" }
    set ended [dict get $pool ended]
    if {$ended ne ""} { {*}$ended $f $why }
    dict incr pool running -1
}

# Why a finished run is void, or "" when it is not.
proc heamix::spice::check {f status} {
    variable fatal
    set log [file join $f ngspice.log]
    if {![file exists $log]} { return "no ngspice.log" }
    set fh [open $log r]
    set lines [split [::read $fh] \n]
    close $fh
    set hit [lsearch -inline -regexp $lines $fatal]
    if {$hit ne ""} { return [string trim $hit] }
    if {$status} { return "ngspice exited non-zero" }
    return ""
}

# The CPU seconds of a finished run, user and system, from the cpu.txt that run wrote:
# the second line of the shell's 'times', its children's, as 'XmY.YYYs XmY.YYYs'. A
# missing file or a garbled line fails, naming the file: a run's cost is never read as
# zero.
proc heamix::spice::cpu_seconds {f} {
    set path [file join $f cpu.txt]
    if {![file readable $path]} { ::heamix::fail "no CPU time file '$path'" }
    set fh [open $path r]
    set lines [split [string trim [::read $fh]] \n]
    close $fh
    set re {^(\d+)m(\d+(?:\.\d+)?)s (\d+)m(\d+(?:\.\d+)?)s$}
    if {[llength $lines] != 2 || ![regexp $re [string trim [lindex $lines 1]] -> um us sm ss]} {
        ::heamix::fail "$path: not the two lines of the shell's 'times' (XmY.YYYs XmY.YYYs)"
    }
    expr {60 * $um + $us + 60 * $sm + $ss}
}
