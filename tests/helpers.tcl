# ==============================================================================
# helpers.tcl  Procs the test files share
# ==============================================================================
# Sourced by each test file after it sets ::root.

# A scratch folder under build/, removed by the test's cleanup.
proc scratch {tag} {
    set dir [file join $::root build tests $tag-[pid]]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# An error in heamix's form: starts 'heamix:', one line, and names every word in $words.
proc error_names {msg words} {
    if {![string match "heamix:*" $msg]} { return "not heamix form: $msg" }
    if {[string first \n $msg] >= 0} { return "more than one line: $msg" }
    foreach w $words {
        if {[string first $w $msg] < 0} { return "does not name '$w': $msg" }
    }
    return ok
}
