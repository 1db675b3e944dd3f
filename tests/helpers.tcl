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

# A scratch folder that refuses new files, even to root: marked immutable (chattr +i,
# which ext4 and most Linux file systems take). A file system that cannot mark it makes
# the case fail, never pass. It lies under /tmp, not build/, so that a run stopped before
# its cleanup leaves no folder that 'make clean' cannot remove; unmark_dir undoes the mark
# before the folder is removed.
proc readonly_dir {tag} {
    set dir [file join /tmp heamix-tests-$tag-[pid]]
    catch {exec chattr -i $dir}
    file delete -force $dir
    file mkdir $dir
    exec chattr +i $dir
    return $dir
}

proc unmark_dir {dir} {
    catch {exec chattr -i $dir}
    file delete -force $dir
}
