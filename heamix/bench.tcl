# ==============================================================================
# bench.tcl  Lock bench of the divider: options, decks and runs of one point
# ==============================================================================
# The pass over a corner (trim, fin, band, false locks) is in lockpass.tcl.

namespace eval heamix::bench {
    # Counts of one lock transient, in output periods, sized by Adler from the
    # planned edge resolution r = 0.25 % of fin and the least half band the
    # specification allows, h = 7.5 % (a 15 % band). One step outside an edge the
    # output beats every 1/sqrt(2 h r) = 51.6 periods; one step inside it settles
    # with tau = 51.6 / (2 pi) = 8.2 periods.
    variable edge_step      0.0025
    variable half_band_min  0.075
    variable startup_cycles 10   ;# the kick grows to full swing (lock bench record, section 4)
    variable settle_cycles  42   ;# at least 5 tau
    # Above fin on the divide-by-4 input the ring acquires the lock slowly near the band's
    # edge, slipping a few cycles before it holds: on the second cell, from the bias settled
    # at fin, tt's 4.45 GHz read unlocked with 42 and 100 periods of settling and locked with
    # 200, and at every corner 200 periods read the upper edge where 1000 do; below fin the
    # edge is abrupt (the lock bench record, section 10, and doc/edge-settle.md). Points above
    # fin settle this many periods at each ratio (the divide-by-2 edges were not run
    # against long runs on the second cell, and keep 42), all but the stored-edge check's
    # inner points, which lie deep in the band and settle as below fin (on the second cell
    # they read locked with 42 periods at every corner; heamix::bench::band_settle).
    variable high_settle_cycles {4 200 2 42}
    variable window_cycles  78   ;# at least 1.5 beat periods, for detector 1
    variable fourier_cycles 52   ;# kp: at least one beat period, for detector 2
    # Largest time step: 10 ps decides as 5 ps does at half the cost (lock bench record,
    # section 4); 20 ps moved two divide-by-2 edges and every free-running f0 on the
    # second cell (section 12.3).
    variable tmax           10e-12
    # The simulator's options in every lock and free-running deck: KLU, ngspice's other
    # sparse matrix solver, in place of its default Sparse. It solves the same equations:
    # on a chase run of the sign-off pass it read the same output frequency to nine digits
    # at 14 % less CPU, and the whole sign-off run read every run as before (the lock bench
    # record, section 12).
    variable spice_options  {.options klu}
    # Start-up kick, a charge into OUT0P: 20 uA for 0.4 ns, about 8 fC. The
    # free-running bench proves start-up from balance; a lock run may start faster.
    variable kick           {20e-6 0.4e-9}
    # Short runs a false-lock chase is planned to take (falselock.tcl): a step to the
    # ring's frequency under the first drive, then secant steps.
    variable chase_planned  3
    # Each output port's load, the datasheet's.
    variable cload          10e-15
    # Peak differential drive when the caller names none: the specification's vinj.
    variable vinj           0.3
    variable cell           heamix_ilfd4
    # The lock runs read the cell's netlist with its parallel transistors merged and its
    # dummies left out (heamix::netlist::merge): on the signed-off cell's extraction, 184
    # transistor instances become 54, and a run takes about a third of the CPU (the lock
    # bench record, section 13). 0 runs the netlist as given.
    variable merge_parallel 1
    # The run at fin settles the slow bias of the driven path first, and every later
    # run of the corner starts from the means this run reads (.ic), and reads them again.
    # On the first cell the divide-by-4 gate bias settled with tau of about 200 ns after
    # the drive started (the project's design review, finding P1), and 1.6 mV left by 600
    # periods moved the ss_hot low edge by one step (finding P3), so it took 1000. On the
    # second cell, with MIM couplings (the redesign record, section 4), the divide-by-4
    # gates G4P and G4N rise about 15 mV with tau of about 100 ns, and 600 periods leave
    # under 0.2 mV at tt and ss_hot; the divide-by-2 gates GT0 and GT2 rise about 25 mV
    # with tau of about 110 ns at ss_hot, where 300 periods left 1.3 mV and 500 leave 0.1 mV.
    variable bias_settle_cycles {4 600 2 500}
    # The slow bias nodes of each ratio's driven path: the gates that its input's
    # coupling capacitors drive, each biased through a MOS pseudo-resistor.
    variable bias_nodes     {4 {G4P G4N} 2 {GT0 GT2}}
    # Each ratio's input pins, driven in its runs; the other ratio's sit idle.
    variable inputs         {4 {IN4P IN4N} 2 {IN2P IN2N}}
    # The -fin of a single point lies within this share of the design's input
    # frequency, so that a forgotten scale word stops before any run.
    variable fin_span       0.5
    # -wiring: the nodes that take stand-in capacitors (labelled in the cell, plan 1.3),
    # and the largest value, 1 pF, so that a forgotten scale word stops at the check
    variable wiring_nodes   {OUT0P OUT0N OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N S0 S1 S2 S3 X02 X13}
    variable wiring_max     1e-12
}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

# heamix::bench lock $d -ratio 4|2 ?-fin F? ?-corners tt|all|{tt ...}? ?-netlist FILE?
#                        ?-vinj 0.3? ?-dir DIR? ?-jobs N? ?-long DICTFILE?
# With -fin, the one point at F (its bias settled first); without it, the pass of
# each corner: trim, fin, band and false locks (lockpass.tcl). -long ignores the
# stored edges and writes the measured edges and trims into DICTFILE. Bare, it
# prints its kinds and options.
proc heamix::bench {args} {
    if {![llength $args]} {
        puts [bench::usage]
        return
    }
    set args [lassign $args what]
    switch -- $what {
        lock    {
            if {![llength $args]} { fail "bench lock needs a design dict: heamix::bench lock \$d -ratio 4" }
            return [bench::lock {*}$args]
        }
        freerun {
            if {![llength $args]} { fail "bench freerun needs a design dict: heamix::bench freerun \$d" }
            return [bench::freerun {*}$args]
        }
        supply - falselock - sens {
            unbuilt "bench $what" unbuilt:heamix_bench
        }
        default { fail "unknown bench '$what' (benches: [join [bench::kinds] {, }])" }
    }
}

proc heamix::bench::kinds {} { list lock freerun supply falselock sens }

proc heamix::bench::usage {} {
    join {
        "heamix::bench KIND DICT ?-option value ...?"
        "  lock       the lock bench: -ratio 4 or 2 (required): the band on the divide-by-4 or the"
        "             divide-by-2 input, at one output frequency and one trim per corner"
        "             -fin F        the one settled point at F instead of the pass"
        "             -corners C    tt (default), all, or a list of the kit's corners"
        "             -netlist FILE the cell's netlist (default: the extraction, else the schematic)"
        "             -vinj V       peak differential drive (default 0.3)"
        "             -dir DIR      run folders (default build/bench/NAME/lockR/NETLIST)"
        "             -jobs N       ngspice runs at once (default: the core count)"
        "             -long FILE    write the measured trims and edges into FILE"
        "             -wiring {NODE C ...} stand-in capacitors from inner nodes to ground"
        "  freerun    the ring free-running from balance at each corner's stored trim: f0, swing,"
        "             phase error, supply current, start-up gain (-corners, -netlist, -dir, -jobs, -wiring)"
        "  supply, falselock, sens: not built yet (signoff/pending, row unbuilt:heamix_bench)"
    } \n
}

proc heamix::bench::lock {d args} {
    variable vinj
    set d [::heamix::check $d]
    set opt [::heamix::options $args [dict create -ratio "" -fin "" \
        -corners tt -netlist "" -vinj $vinj -dir "" -jobs "" -long "" -wiring ""]]
    set ratio [dict get $opt -ratio]
    if {$ratio eq ""} { ::heamix::fail "bench lock needs -ratio" }
    if {$ratio ni {4 2}} {
        ::heamix::fail "bench lock -ratio '$ratio': the lock benches are -ratio 4 and -ratio 2 (the divide-by-8 bench comes with the ilfd8 release, signoff/pending, row unbuilt:ilfd8_sky130)"
    }
    set facts [::heamix::kit [dict get $d kit]]
    set fin [check_fin [dict get $opt -fin] [expr {$ratio * [design_fo $d]}]]
    set long [dict get $opt -long]
    if {$long ne "" && $fin ne ""} { ::heamix::fail "bench lock: -long searches the band; it takes no -fin" }
    if {$long ne "" && [file exists $long] && ![file writable $long]} {
        ::heamix::fail "bench lock -long: '$long' is not writable"
    }
    set vdd [dict get $facts vdd]
    set v [::heamix::positive [dict get $opt -vinj] "-vinj" V]
    if {$v > $vdd} { ::heamix::fail "-vinj '[dict get $opt -vinj]' is more than VDD, $vdd V" }
    set jobs [::heamix::spice::jobs [dict get $opt -jobs]]
    set corners [check_corners [dict get $opt -corners] $facts]
    set plan [netlist_plan $d [dict get $opt -netlist] [dict get $opt -wiring]]
    set dir [dict get $opt -dir]
    if {$dir eq ""} {
        set dir [file join $::heamix::root build bench [dict get $d name] lock$ratio [dict get $plan source]]
    }
    ::heamix::writable_dir $dir -dir
    # by full path: ngspice runs in each run folder, where a relative path would not resolve
    set dir [file normalize $dir]
    # Everything is checked before the first file is written.
    ::heamix::spice::need
    set ctxs {}
    foreach c $corners {
        ::heamix::spice::header [dict get $d kit] $c
        set ctx [context $d $c $vdd $ratio $v]
        dict set ctx wiring [dict get $plan wiring]
        if {$fin ne "" && [dict get $ctx trim] eq ""} {
            ::heamix::fail "design [dict get $d name] has no measured VTUNE trim for corner '$c'[expr {[dict get $ctx trim_start] eq "" ? "" : " (only the model's prediction)"}]; the point at -fin runs at a stored trim: run the pass without -fin, or its long form (-long FILE), first"
        }
        dict set ctx jobs $jobs
        dict set ctx tclsh 1
        lappend ctxs $ctx
    }
    set netlist [place_netlist $d $dir $plan]
    set out {}
    set failed {}
    foreach c $corners ctx $ctxs {
        set ctx [attach $ctx [dict get $d kit] $dir $netlist]
        if {$fin ne ""} {
            dict set ctx dir [file join $dir [format "%s_fin%.4fGHz" $c [expr {$fin / 1e9}]]]
            progress_start $ctx {1 "1 run planned"}
            set p [settle $ctx $fin]
            puts [summary $c $fin $p [dict get $p folder]]
        } else {
            dict set ctx dir [file join $dir $c]
            set use_stored [expr {$long eq ""}]
            progress_start $ctx [planned_runs $ctx $use_stored]
            # A corner whose trim did not converge reports nothing; the others go on.
            if {[trim_failed {pass $ctx $use_stored} p]} {
                lappend failed $c
                continue
            }
            puts [figure_lines $p]
        }
        lappend out $c $p
    }
    if {$long ne "" && [llength $out]} { write_long $d $long $ratio $out }
    if {[llength $failed]} { fail_trims $failed }
    return $out
}

# Runs script in the caller; a trim that did not converge (error code HEAMIX TRIM) is
# printed as its one line and returns 1, anything else as it came. The script's result
# goes into the caller's variable var.
proc heamix::bench::trim_failed {script var} {
    upvar 1 $var result
    if {![catch {uplevel 1 $script} result opts]} { return 0 }
    if {[dict get $opts -errorcode] ne {HEAMIX TRIM}} { return -options $opts $result }
    puts $result
    flush stdout
    return 1
}

# After every corner: the corners whose trim did not converge, in one line.
proc heamix::bench::fail_trims {corners} {
    ::heamix::fail "the trim did not converge at [join $corners {, }]: nothing is reported from\
        [expr {[llength $corners] == 1 ? "that corner" : "those corners"}] (each corner's line above)" TRIM
}

# -fin: "" for the pass, else a frequency within fin_span of the design's input
# frequency for this ratio, so that a forgotten scale word stops here.
proc heamix::bench::check_fin {word design_fin} {
    variable fin_span
    if {$word eq ""} { return "" }
    set f [::heamix::positive $word "-fin" Hz]
    set lo [expr {(1 - $fin_span) * $design_fin}]
    set hi [expr {(1 + $fin_span) * $design_fin}]
    if {$f < $lo || $f > $hi} {
        ::heamix::fail [format "-fin '%s' is %.6g Hz, outside %.4g to %.4g GHz (within %g %% of the design's %.4g GHz)" \
            $word $f [expr {$lo / 1e9}] [expr {$hi / 1e9}] [expr {100 * $fin_span}] [expr {$design_fin / 1e9}]]
    }
    return $f
}

# -wiring: stand-in capacitors from the cell's labelled inner nodes to ground, written
# into each run's deck beside the cell (never into the cell's netlist): {NODE C ...},
# each node once, each value a capacitance above 0 and at most wiring_max.
proc heamix::bench::check_wiring {words} {
    variable wiring_nodes
    variable wiring_max
    if {$words eq ""} { return {} }
    if {[catch {llength $words} n] || $n % 2} {
        ::heamix::fail "-wiring '$words' is not a list of node and capacitance pairs"
    }
    set out {}
    foreach {node c} $words {
        set u [string toupper $node]
        if {$u ni $wiring_nodes} {
            ::heamix::fail "-wiring: '$node' is not a labelled inner node of the cell ([join $wiring_nodes {, }])"
        }
        if {[dict exists $out $u]} { ::heamix::fail "-wiring names '$node' twice" }
        set x [::heamix::positive $c "-wiring $node" F]
        if {$x > $wiring_max} { ::heamix::fail "-wiring $node '$c' is more than [format %g $wiring_max] F" }
        dict set out $u $x
    }
    return $out
}

# -corners: 'all', or a non-empty list of the kit's corners, each once.
proc heamix::bench::check_corners {words facts} {
    set known [dict keys [dict get $facts corners]]
    if {$words eq "all"} { return $known }
    if {[catch {llength $words} n] || $n == 0} {
        ::heamix::fail "-corners '$words' names no corner (corners: all, [join $known {, }])"
    }
    set seen {}
    foreach c $words {
        if {$c ni $known} { ::heamix::fail "unknown corner '$c' (corners: all, [join $known {, }])" }
        if {$c in $seen} { ::heamix::fail "-corners names '$c' twice" }
        lappend seen $c
    }
    return $words
}

# The netlist a run reads, and where it comes from: the file given; else the
# extraction when 'make extract' has built it from this dict's layout (the record beside
# it holds the dict's drawn key: heamix::drawn_key); else the schematic netlist written
# from the dict (netlist ""). Returns {netlist source why}: source names the run folder,
# why says why an extraction on disk was passed over ("" when it was not).
proc heamix::bench::choose_netlist {d given} {
    if {$given ne ""} {
        cell_netlist $given
        if {[file normalize $given] eq [extraction]} { return [list $given extracted ""] }
        set tag [file rootname [file tail $given]]
        return [list $given [file tail [file dirname [file normalize $given]]]_$tag ""]
    }
    set ext [extraction]
    if {![file readable $ext]} { return [list "" schematic ""] }
    set rec [::heamix::read_drawn [drawn_record]]
    if {$rec ne "" && [dict get $rec drawn] eq [::heamix::drawn_key $d]} { return [list $ext extracted ""] }
    set why [expr {$rec eq "" ? "has no record of the dict its layout was drawn from"
        : "was drawn from design '[dict get $rec name]', whose kit or sizes differ from this dict's"}]
    list "" schematic "the extraction [::heamix::shown_path $ext] $why"
}

# The netlist and the stand-in wiring of a bench: {netlist source why wiring dict_wiring}.
# -wiring when given; else, on the schematic netlist written from the dict, the dict's own
# wiring estimate (predicted wiring, from heamix::size), so that a sized dict runs as typed.
proc heamix::bench::netlist_plan {d given words} {
    lassign [choose_netlist $d $given] netlist source why
    set wiring [check_wiring $words]
    set own 0
    if {![llength $wiring] && $netlist eq "" && [dict exists $d predicted wiring]} {
        set wiring [check_wiring [dict get $d predicted wiring]]
        set own 1
    }
    if {[llength $wiring]} { append source _wiring }
    dict create netlist $netlist source $source why $why wiring $wiring dict_wiring $own
}

# The first files of a bench's runs: the folder, and the schematic netlist written
# from the dict when the plan has none, with the line that says what runs and why.
# Returns the netlist the runs read.
proc heamix::bench::place_netlist {d dir plan} {
    variable cell
    set netlist [dict get $plan netlist]
    if {$netlist eq ""} { schematic_line $plan }
    ::heamix::make_dir $dir -dir
    if {$netlist eq ""} {
        set netlist [file join $dir $cell.spice]
        ::heamix::write_file $netlist [::heamix::netlist::spice $d]
    }
    return $netlist
}

# Where 'make extract' writes the cell's extracted netlist, and the record of the dict
# its layout was drawn from.
proc heamix::bench::extraction {} {
    variable cell
    file join $::heamix::root build extracted $cell.spice
}

proc heamix::bench::drawn_record {} {
    return [file rootname [extraction]].drawn
}

# One line: the schematic netlist runs, why not an extraction, and what wiring it carries.
proc heamix::bench::schematic_line {plan} {
    set why [dict get $plan why]
    if {$why eq ""} { set why "no extraction ([::heamix::shown_path [extraction]])" }
    if {[dict get $plan dict_wiring]} {
        set c [lsort -unique [lmap {n v} [dict get $plan wiring] { format %.3g [expr {$v * 1e15}] }]]
        puts "note: $why: running the schematic netlist written from this dict, with the dict's\
            wiring estimate (predicted wiring, [join $c {, }] fF on each of\
            [join [dict keys [dict get $plan wiring]] {, }]) as stand-in capacitors to ground"
    } elseif {[llength [dict get $plan wiring]]} {
        puts "note: $why: running the schematic netlist written from this dict, with the -wiring stand-ins"
    } else {
        warn_schematic $why
    }
    flush stdout
}

proc heamix::bench::warn_schematic {{why ""}} {
    if {$why eq ""} { set why "no extraction ([::heamix::shown_path [extraction]])" }
    puts "warning: $why: running the schematic netlist, which lacks the ring nodes' wiring (16 to 17 fF\
        each on the signed-off cell), so the ring runs fast and fin may not lock; 'make extract' builds\
        the extraction of designs/ilfd4_sky130.dict, and -wiring adds stand-ins"
    flush stdout
}

# The design's output frequency fo = fin / ratio, its fin read as a number: a dict
# may write fin with a scale word and unit (4G, 4GHz).
proc heamix::bench::design_fo {d} {
    expr {[::heamix::value [dict get $d fin] fin Hz] / [dict get $d ratio]}
}

# What one corner's runs need from the design: levels, trim, current, the stored
# edges of the bench's ratio.
proc heamix::bench::context {d corner vdd ratio vinj} {
    set bias [dict get $d bias]
    if {![dict exists $bias input]} {
        ::heamix::fail "design [dict get $d name] states no input levels (bias input dc and idle)"
    }
    set vt [dict get $bias vtune]
    set ctx [dict create corner $corner vdd $vdd ratio $ratio vinj $vinj \
        fo [design_fo $d] \
        vtune_lo [::heamix::value [dict get $vt lo] "vtune lo" V] \
        vtune_hi [::heamix::value [dict get $vt hi] "vtune hi" V] \
        ibias [::heamix::value [dict get $bias ibias] ibias A] \
        vin_dc [::heamix::value [dict get $bias input dc] "input dc" V] \
        vidle [::heamix::value [dict get $bias input idle] "input idle" V] \
        trim "" trim_start "" stored {} asym 0.0 jobs 1 tclsh 0 wiring {}]
    if {[dict exists $bias trim $corner]} {
        dict set ctx trim [::heamix::value [dict get $bias trim $corner] trim V]
    }
    # The model's trim (heamix::size) is where a trim search starts, never a measured trim.
    if {[dict exists $d predicted trim $corner]} {
        dict set ctx trim_start [::heamix::value [dict get $d predicted trim $corner] "predicted trim" V]
    }
    if {[dict exists $d edges $ratio $corner]} {
        dict set ctx stored [dict filter [dict get $d edges $ratio $corner] key lo hi]
    }
    # One trim serves every ratio of the cell (DR3): its target shift is the
    # design ratio's band asymmetry, whichever input the bench drives.
    set own [dict get $d ratio]
    if {[dict exists $d edges $own $corner a]} { dict set ctx asym [dict get $d edges $own $corner a] }
    return $ctx
}

# The corner's header, written into dir, and the netlist, both by full path: the
# netlist's merged copy in dir (merged_netlist).
proc heamix::bench::attach {ctx kit dir netlist} {
    set ctx [merged_netlist $ctx $kit $dir $netlist]
    set hdr [file join $dir header_[dict get $ctx corner].spice]
    ::heamix::write_file $hdr [::heamix::spice::header $kit [dict get $ctx corner]]
    dict set ctx header [file normalize $hdr]
    return $ctx
}

# A netlist's text, when it is a readable file that defines the cell's subcircuit; else
# one line naming the file. choose_netlist asks it of a given -netlist before any file of
# the bench is written.
proc heamix::bench::cell_netlist {path} {
    variable cell
    if {![file isfile $path] || ![file readable $path]} { ::heamix::fail "no netlist '$path'" }
    set f [open $path r]
    set text [::read $f]
    close $f
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" $text]} {
        ::heamix::fail "netlist '[file tail $path]' defines no subcircuit $cell"
    }
    return $text
}

# The netlist that the runs of ctx read: with merge_parallel, the cell's netlist with its
# parallel transistors merged (heamix::netlist::merge), written into dir as
# <cell>_merged.spice; else the netlist as given. netlist_from names the netlist given,
# for the decks' comment and the first progress line, and merge_note the counts, which
# progress_start prints under that line.
proc heamix::bench::merged_netlist {ctx kit dir netlist} {
    variable merge_parallel
    variable cell
    set netlist [file normalize $netlist]
    dict set ctx netlist $netlist
    dict set ctx netlist_from $netlist
    if {!$merge_parallel} { return $ctx }
    set text [cell_netlist $netlist]
    set facts [::heamix::kit $kit]
    set m [::heamix::netlist::merge $text [list [dict get $facts nfet] [dict get $facts pfet]]]
    set out [file normalize [file join $dir ${cell}_merged.spice]]
    ::heamix::write_file $out "* Written by heamix::bench from [file tail $netlist] with its parallel transistors merged\
        (heamix::netlist::merge); do not edit.\n[dict get $m text]\n"
    dict set ctx merge_note [format "merged: the netlist's %d transistor instances run as %d in %s (%d dummies with every terminal on one net left out, %d as written)" \
        [dict get $m transistors] [dict get $m instances] [file tail $out] [dict get $m dropped] [dict get $m as_written]]
    dict set ctx netlist $out
    return $ctx
}

# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------

# A point: the drive fin on the ratio's input (vinj 0: free-running), judged at
# ratio; window and kp in output periods; kick delay in s; ic, {NODE volts ...}
# of the cell's inner nodes at the start.
proc heamix::bench::point {tag fin ratio args} {
    variable settle_cycles
    variable window_cycles
    variable fourier_cycles
    dict merge [dict create tag $tag fin $fin ratio $ratio vinj "" settle $settle_cycles \
        window $window_cycles kp $fourier_cycles kick_delay 0 ic {} vtune ""] $args
}

# Runs points at once, each in its own folder under the corner's; returns their
# results in order, each from point_result with 'folder', and tallies them.
proc heamix::bench::runs {ctx pts} {
    variable tally
    set folders {}
    foreach pt $pts {
        dict incr tally transients
        set f [file join [dict get $ctx dir] [format "%02d_%s" [dict get $tally transients] [dict get $pt tag]]]
        prepare $f $ctx $pt
        lappend folders $f
    }
    ::heamix::spice::run $folders [dict get $ctx jobs] [namespace current]::progress_line
    set out {}
    foreach f $folders pt $pts {
        set p [point_result $f]
        dict set p folder $f
        dict set tally cpu [expr {[dict get $tally cpu] + [dict get $p cpu]}]
        dict set tally drift [expr {max([dict get $tally drift], [drift_mv [dict get $pt ic] [dict get $p bias]])}]
        lappend out $p
    }
    return $out
}

# ------------------------------------------------------------------------------
# Progress
# ------------------------------------------------------------------------------

# The first line of a corner's work, flushed: what runs (by default 'lock CORNER'),
# netlist, run folder, runs planned ({count words}).
proc heamix::bench::progress_start {ctx planned {what ""}} {
    variable progress
    if {$what eq ""} { set what "lock [dict get $ctx corner]" }
    set progress [dict create done 0 planned [lindex $planned 0]]
    set netlist [dict get $ctx netlist]
    if {[dict exists $ctx netlist_from]} { set netlist [dict get $ctx netlist_from] }
    puts [format "%s: netlist %s, runs in %s, %s" $what $netlist \
        [dict get $ctx dir] [lindex $planned 1]]
    if {[dict exists $ctx merge_note] && [dict get $ctx merge_note] ne ""} {
        puts "  [dict get $ctx merge_note]"
    }
    flush stdout
}

# A line as each lock run ends (the job pool's callback).
proc heamix::bench::progress_line {f why} { progress_report [namespace current]::said $f $why }

# A line as each run ends: its folder's name, what it read, and the count so far.
# say is the command prefix that words a finished run's folder.
proc heamix::bench::progress_report {say f why} {
    variable progress
    if {![info exists progress]} { set progress {done 0 planned ?} }
    dict incr progress done
    if {$why ne ""} {
        set said "void: $why"
    } elseif {[catch {{*}$say $f} said]} {
        set said "unread: $said"
    }
    puts [format "  run %s ended: %s (%d of %s)" [file tail $f] $said [dict get $progress done] \
        [dict get $progress planned]]
    flush stdout
}

# A finished lock point in words: its verdict and output frequency.
proc heamix::bench::said {f} {
    set p [point_result $f]
    format "%s, fout %.4f GHz" [verdict_words $p] [expr {[dict get $p fout] / 1e9}]
}

proc heamix::bench::verdict_words {p} {
    expr {[dict get $p locked] ? "locked" : ([dict get $p agree] ? "unlocked" : "detectors disagree")}
}

# Runs a corner's pass plans: {count words}. With the stored trim and edges the
# count is exact for the band; the false-lock chase of the divide-by-4 pass takes as
# many short runs as it needs (planned: chase_planned a ratio), and a ratio whose
# settled run at D is off takes a second round of judged runs.
proc heamix::bench::planned_runs {ctx use_stored} {
    variable chase_planned
    set fin [expr {[dict get $ctx ratio] * [dict get $ctx fo]}]
    lassign [::heamix::band::check_runs $fin [stored_in_use $ctx $use_stored]] checks sides
    # a side searched from fin: about 2 grid runs and 4 halvings; the false-lock
    # runs of the divide-by-4 pass: each ratio's chase and three judged runs
    set nr [llength $::heamix::falselock::ratios]
    set fl [expr {[dict get $ctx ratio] == 4 ? $nr * ($chase_planned + 3) : 0}]
    set n [expr {2 + $checks + 6 * (2 - $sides) + $fl}]
    set exact [expr {[dict get $ctx trim] ne "" && $sides == 2}]
    if {[dict get $ctx trim] eq ""} {
        incr n [expr {$::heamix::band::trim_steps - 1}]
    }
    if {$exact} {
        if {$fl} {
            return [list $n "$n runs planned (more if a stored edge fails; the false-lock chase and its\
                settled runs take as many as they need)"]
        }
        return [list $n "$n runs planned (more if a stored edge fails)"]
    }
    list $n "about $n runs planned (the trim and a search from fin take as many as they need)"
}

# The largest move of a started node over a run, in mV: its window mean (bias,
# {NODE volts}) against its start (ic); 0 for a run started from the DC point.
# A started node that the run did not read is an error.
proc heamix::bench::drift_mv {ic bias} {
    set worst 0.0
    dict for {node v0} $ic {
        if {![dict exists $bias $node]} { ::heamix::fail "bias node $node was started but not read" }
        set worst [expr {max($worst, 1e3 * abs([dict get $bias $node] - $v0))}]
    }
    return $worst
}

proc heamix::bench::reset_tally {} {
    variable tally
    set tally {transients 0 cpu 0.0 drift 0.0 disagreements 0}
}

# The point at fin with the driven path's bias settled first: a run of
# bias_settle_cycles more periods, judged on its last window.
proc heamix::bench::settle {ctx fin} {
    reset_tally
    lindex [runs $ctx [list [point fin $fin [dict get $ctx ratio] settle [bias_settle $ctx]]]] 0
}

# The settled run's extra periods for the bench's ratio.
proc heamix::bench::bias_settle {ctx} {
    variable bias_settle_cycles
    dict get $bias_settle_cycles [dict get $ctx ratio]
}

# Writes one run folder: deck.sp, and in tclsh a .spiceinit with one thread.
proc heamix::bench::prepare {f ctx pt} {
    file mkdir $f
    file delete [file join $f lock.out] [file join $f bias.out]
    ::heamix::write_file [file join $f deck.sp] [deck $ctx $pt]
    if {[dict get $ctx tclsh]} {
        ::heamix::spice::write_init $f
    }
}

# The deck of one point: drive on the ratio's input, the other input idle, VTUNE
# at the corner's trim, a kick into OUT0P, then lock_measure.spice and the means
# of the driven path's slow bias nodes over the window.
proc heamix::bench::deck {ctx pt} {
    variable cell
    set q [deck_parts $ctx $pt]
    set measure [file join $::heamix::root heamix lock_measure.spice]
    set conn [lmap p $::heamix::netlist::ports { expr {$p eq "VSS" ? 0 : $p} }]
    set ic [dict get $q ic]
    subst {[dict get $q title]
* Written by heamix::bench; one run of heamix::bench lock.
.include [dict get $ctx header]
[netlist_comment $ctx].include [dict get $ctx netlist]

* supplies and bias; IBIAS is drawn from VDD, so the supply current includes it
VDD    VDD    0      [dict get $q vdd]
IBIAS  VDD    IBIAS  [dict get $q ibias]
VTUNE  VTUNE  0      [dict get $q vtune]

[dict get $q drive_note]
[dict get $q sources]
X1 $conn $cell
[wiring_lines [dict get $ctx wiring]]
* output load
CLP    OUTP   0      [dict get $q cload]
CLN    OUTN   0      [dict get $q cload]
CLQP   OUTQP  0      [dict get $q cload]
CLQN   OUTQN  0      [dict get $q cload]

[dict get $q kick_note]
[dict get $q kick]
[expr {$ic eq "" ? "" : "\n* the slow bias nodes start where the corner's settled run at fin left them\n.ic $ic\n"}]
[dict get $q tran]

.control
[dict get $q control]
.include $measure
echo "heamix bias means 1" > bias.out
[dict get $q means]echo "end" >> bias.out
rusage time tranpoints
.endc
.end
}
}

# The deck's line before the netlist's .include when the runs read a merged copy.
proc heamix::bench::netlist_comment {ctx} {
    if {![dict exists $ctx netlist_from] || [dict get $ctx netlist_from] eq [dict get $ctx netlist]} { return "" }
    return "* the cell: [dict get $ctx netlist_from], its parallel transistors merged (heamix::netlist::merge)\n"
}

# The pieces of one point's deck, as a dict of SPICE text: title, vdd, ibias, vtune,
# cload, drive_note and sources (the driven and idle inputs), kick_note and kick (the
# charge into OUT0P, through the cell instance X1), ic, tran, control (the lines of
# .control before lock_measure.spice) and means. The xschem testbench
# (heamix/schematic.tcl) draws the same sources and carries the same lines.
proc heamix::bench::deck_parts {ctx pt} {
    variable startup_cycles
    variable tmax
    variable spice_options
    variable kick
    variable cload
    variable cell
    variable bias_nodes
    variable inputs
    set fin [dict get $pt fin]
    set ratio [dict get $pt ratio]
    set fo [expr {$fin / $ratio}]
    set tw [expr {($startup_cycles + [dict get $pt settle]) / $fo}]
    set tend [expr {$tw + [dict get $pt window] / $fo}]
    set kp [dict get $pt kp]
    set vinj [expr {[dict get $pt vinj] eq "" ? [dict get $ctx vinj] : [dict get $pt vinj]}]
    set a [expr {$vinj / 2}]
    set vtune [expr {[dict get $pt vtune] eq "" ? [dict get $ctx trim] : [dict get $pt vtune]}]
    set dc [dict get $ctx vin_dc]
    set idle [dict get $ctx vidle]
    lassign $kick ik tk
    set td [dict get $pt kick_delay]
    # The bench's input carries the drive in every run of its pass, the false-lock
    # runs judged at ratio 3 and 5 included; the other input sits idle.
    set bench_ratio [dict get $ctx ratio]
    lassign [dict get $inputs $bench_ratio] dp dn
    set idle_pins [concat {*}[dict values [dict remove $inputs $bench_ratio]]]
    set sources ""
    foreach p [list $dp $dn] ph {0 180} {
        append sources [format "%-6s %-6s 0      sin(%s %s %s 0 0 %s)\n" V[string range $p 2 end] $p $dc $a $fin $ph]
    }
    foreach p $idle_pins {
        append sources [format "%-6s %-6s 0      dc %s\n" V[string range $p 2 end] $p $idle]
    }
    set means {}
    foreach n [dict get $bias_nodes $bench_ratio] {
        set m bias_[string tolower $n]
        append means "meas tran $m avg v(x1.[string tolower $n]) from=\$window_start to=\$window_end\n"
        append means "print $m >> bias.out\n"
    }
    set control [join [list \
        "set num_threads=1" \
        "run" \
        "let outd = v(outp) - v(outn)" \
        [expr {$vinj > 0 ? "let vdrive = v([string tolower $dp]) - v([string tolower $dn])" : "* no drive: a sine at fin stands as the reference of the phase reading\nlet vdrive = sin(2 * 3.141592653589793 * $fin * time)"}] \
        "let isup = -i(vdd)" \
        "let fin = $fin" \
        "let ratio = $ratio" \
        "let kp = $kp" \
        "set window_start = \"[format %.12e $tw]\"" \
        "set window_end = \"[format %.12e $tend]\"" \
        "set fourier_f = \"[format %.12e [expr {$fo / $kp}]]\"" \
        "set nfreqs = [expr {3 * $kp + 1}]" \
        "set fourgridsize = [expr {32 * $kp}]" \
        "set resfile = lock.out" \
        "set results_by = \"heamix::bench, [dict get $ctx corner], [dict get $pt tag], drive [format %.6g $fin] Hz\""] \n]
    dict create \
        title "* $cell lock point [dict get $pt tag], drive [format %.6g $fin] Hz judged at ratio $ratio, [dict get $ctx corner]" \
        vdd [dict get $ctx vdd] ibias [dict get $ctx ibias] vtune $vtune cload $cload \
        drive_note "* drive on $dp and $dn, $vinj V peak differential on $dc V; [join $idle_pins { and }] idle at $idle V" \
        sources $sources \
        kick_note "* start-up kick into OUT0P, about [format %.2g [expr {$ik * $tk * 1e15}]] fC, at [format %.6g $td] s" \
        kick "IKICK  0      x1.out0p  pulse(0 $ik $td 10p 10p $tk 1)" \
        ic [join [lmap {n v} [dict get $pt ic] { format "v(x1.%s)=%.6f" [string tolower $n] $v }]] \
        tran "$spice_options\n.tran $tmax $tend 0 $tmax" \
        control $control means $means
}

# The stand-in wiring capacitors of -wiring, or nothing.
proc heamix::bench::wiring_lines {wiring} {
    if {![llength $wiring]} { return "" }
    set lines [list "* stand-in wiring (-wiring), from the cell's inner nodes to ground"]
    dict for {n c} $wiring { lappend lines [format "CW_%-6s x1.%-6s 0      %.6g" $n [string tolower $n] $c] }
    return "[join $lines \n]\n"
}

# Both detectors on a finished run folder, with the bias means.
proc heamix::bench::point_result {f} {
    set r [::heamix::detect::read [file join $f lock.out]]
    set b [::heamix::detect::both $r]
    dict set b idd [dict get $r idd]
    dict set b fout [dict get $b d1 fout]
    dict set b cpu [cpu_seconds $f]
    dict set b fit [::heamix::falselock::output_frequency $r]
    dict set b bias [read_bias [file join $f bias.out]]
    return $b
}

# The bias means a run printed: {G4P volts ...}. A missing file or a line of no
# known form is an error naming the file.
proc heamix::bench::read_bias {path} {
    if {![file exists $path]} { ::heamix::fail "no bias file '$path'" }
    set fh [open $path r]
    set lines [split [string trim [::read $fh]] \n]
    close $fh
    if {[lindex $lines 0] ne "heamix bias means 1" || [lindex $lines end] ne "end"} {
        ::heamix::fail "$path: not a bias means file from a whole run"
    }
    set out {}
    foreach line [lrange $lines 1 end-1] {
        if {![regexp "^bias_(\\w+) = ($::heamix::number)\$" $line -> n v]} {
            ::heamix::fail "$path: line '$line' is not 'bias_NODE = number'"
        }
        dict set out [string toupper $n] [expr {double($v)}]
    }
    return $out
}

# The CPU seconds of a run, user and system (heamix::spice::cpu_seconds); a missing or
# garbled record fails, naming it.
proc heamix::bench::cpu_seconds {f} { ::heamix::spice::cpu_seconds $f }

# Two lines: the verdict with each detector's reading, then fout, idd and the run folder.
proc heamix::bench::summary {corner fin p f {what lock}} {
    set v [lmap k {d1 d2} { expr {[dict get $p $k locked] ? "locked" : "unlocked"} }]
    set verdict [verdict_words $p]
    set line1 [format "%s %s fin %.4f GHz: %s (period and phase %s: %s; fourier %s: %s)" \
        $what $corner [expr {$fin / 1e9}] $verdict \
        [lindex $v 0] [dict get $p d1 why] [lindex $v 1] [dict get $p d2 why]]
    set line2 [format "  fout %.6f GHz, idd %.3f mA, run %s" \
        [expr {[dict get $p fout] / 1e9}] [expr {[dict get $p idd] * 1e3}] $f]
    return $line1\n$line2
}
