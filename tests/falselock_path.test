# ==============================================================================
# falselock_path.test  Tests of the false-lock path study's maps and capacitor listing
# ==============================================================================
# studies/falselock_path.tcl: the R2 map of the ring, the averaging over its group, and
# the 'caps' form's differences on made-up extractions whose answers are known.

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require heamix
source [file join $root tests helpers.tcl]
source [file join $root studies falselock_path.tcl]

test flpath-1.1 {R2 takes each stage two on, and stage 2 and 3 back to 0 and 1 with P and N exchanged} -body {
    set m [path::map R2]
    lmap n {OUT0P OUT1P OUT2P OUT3P OUT0N S0 S3 GT1 X02 G4P OUTP OUTQP D1N} { path::image $m $n }
} -result {OUT2P OUT3P OUT0N OUT1N OUT2N S2 S1 GT3 X02 G4P OUTQP OUTN D3N}
test flpath-1.2 {R2 four times over is the identity on the ring} -body {
    set m [path::map R2]
    set m4 [path::compose $m [path::compose $m [path::compose $m $m]]]
    lmap n {OUT0P OUT1N OUT2P OUT3N S2 GT3} { path::image $m4 $n }
} -result {OUT0P OUT1N OUT2P OUT3N S2 GT3}
test flpath-1.3 {averaged over the four images, 3 and 2 fF to VSS become 1.25 fF on each of the orbit's four nodes} -body {
    set avg [path::average {OUT0N VSS 3e-15 OUT2N VSS 2e-15} [path::group sym4]]
    set out {}
    foreach {a b v} $avg { lappend out [lindex [lsort [list $a $b]] 0] [format %.3g [expr {1e15 * $v}]] }
    lsort -stride 2 $out
} -result {OUT0N 1.25 OUT0P 1.25 OUT2N 1.25 OUT2P 1.25}

set small [file join $root tests cases r2_caps_small.sp]
set listing {*OUT2N   VSS       2.00     OUT0P   VSS       0.00      2.00
OUT0N   VSS       3.00     OUT2N   VSS       2.00      1.00
OUT1P   S3        0.50     OUT3P   S1        0.00      0.50
root of the sum of squares of the differences: 3.81 fF*}
test flpath-2.1 {caps: the largest excess first, over whole orbits with absent capacitors as 0} -body {
    format %.4f [expr {1e15 * [path::asymmetry $small 12]}]
} -output $listing -match glob -result [format %.4f [expr {sqrt(14.5)}]]
test flpath-2.2 {caps: the same listing with the file's lines in the other order} -body {
    set f [makeFile [join [lreverse [split [string trim [viewFile $small]] \n]] \n] r2_caps_reversed.sp]
    format %.4f [expr {1e15 * [path::asymmetry $f 12]}]
} -cleanup {
    removeFile r2_caps_reversed.sp
} -output $listing -match glob -result [format %.4f [expr {sqrt(14.5)}]]
test flpath-2.3 {caps: equal capacitors over an orbit (the VDD ones) are not listed; count 1 lists one} -body {
    path::asymmetry $small 1
} -output {capacitor*
OUT2N   VSS       2.00     OUT0P   VSS       0.00      2.00
root*} -match glob -result *
test flpath-2.4 {caps: a missing file fails in one line} -body {
    path::asymmetry [file join $root tests cases no_such_extraction.sp] 3
} -returnCodes error -result {heamix: falselock_path: cannot read '*no_such_extraction.sp'} -match glob
test flpath-2.5 {caps: a garbled value fails, naming the word} -body {
    path::asymmetry [file join $root tests cases r2_caps_garbled.sp] 3
} -returnCodes error -match glob -result {*3e-1x5*}
test flpath-2.5.empty {caps: a netlist with no capacitor fails, naming the file} -body {
    set f [makeFile "* no capacitor here\nR1 a b 1k" r2_caps_none.sp]
    path::asymmetry $f 3
} -cleanup {
    removeFile r2_caps_none.sp
} -returnCodes error -match glob -result {heamix: falselock_path: '*r2_caps_none.sp' holds no capacitor}
test flpath-2.5.short {caps: a capacitor line without its value fails, naming its line} -body {
    set f [makeFile "* short line\nC1 out0n VSS 1f\nC2 out2n VSS" r2_caps_short.sp]
    path::asymmetry $f 3
} -cleanup {
    removeFile r2_caps_short.sp
} -returnCodes error -match glob -result {heamix: falselock_path: '*r2_caps_short.sp' line 3: a capacitor needs two nets and a value*}
test flpath-2.6 {caps: a count that is not a whole number above 0 fails, naming the word} -body {
    path::main [list caps $small 0x]
} -returnCodes error -result {heamix: falselock_path: count '0x' is not a whole number above 0}
test flpath-2.7 {caps: no extraction named fails with the usage line} -body {
    path::main caps
} -returnCodes error -match glob -result {heamix: usage: tclsh studies/falselock_path.tcl caps EXTRACTED*}

# The spectrum's table: X02's from the probe run of attempt 3's cell at tt, ratio 3, 300 mV
# (the redesign record, section 9.5), as ngspice wrote it.
set x02_table {Fourier analysis for v(x1.x02):
  No. Harmonics: 7, THD: 4116.59 %, Gridsize: 400, Interpolation Degree: 1

Harmonic Frequency         Magnitude         Phase             Norm. Mag         Norm. Phase      
-------- ---------         ---------         -----             ---------         -----------      
 0       0                 0.0696714635878   0                 0                 0                
 1       967342100.457     0.000555809785598 -71.760726983     1                 0                
 2       1934684200.91     0.00023159598292  16.0871873725     0.416682089666    87.8479143551    
 3       2902026301.37     0.0222100476897   158.954729501     39.9597996746     230.715456484    
 4       3869368401.83     0.003688638538    52.0772517785     6.63651240691     123.837978761    
 5       4836710502.28     0.00088637001964  164.772382888     1.59473626159     236.533109871    
 6       5804052602.74     0.00397257957502  -124.28745953     7.14737249677     -52.526732544    
}
test flpath-3.1 {fourier: the magnitudes of harmonics 0 to 6 of the named vector, in order} -body {
    set f [makeFile $x02_table spectrum_x02.out]
    lmap m [path::fourier $f v(x1.x02)] { format %.4g [expr {1e3 * $m}] }
} -cleanup {
    removeFile spectrum_x02.out
} -result {69.67 0.5558 0.2316 22.21 3.689 0.8864 3.973}
test flpath-3.2 {fourier: a table of another vector fails, naming the file} -body {
    set f [makeFile $x02_table spectrum_x02.out]
    path::fourier $f v(x1.x13)
} -cleanup {
    removeFile spectrum_x02.out
} -returnCodes error -match glob -result {heamix: *spectrum_x02.out: line 1 does not open the fourier table}
test flpath-3.3 {fourier: a garbled magnitude fails, naming its line} -body {
    set f [makeFile [string map {0.0222100476897 0.02221x0476897} $x02_table] spectrum_x02.out]
    path::fourier $f v(x1.x02)
} -cleanup {
    removeFile spectrum_x02.out
} -returnCodes error -match glob -result {heamix: *spectrum_x02.out: line 9 is not harmonic 3 of the fourier table*}
test flpath-3.4 {fourier: a missing table fails} -body {
    path::fourier [file join [temporaryDirectory] no_such_spectrum.out] v(x1.x02)
} -returnCodes error -match glob -result {heamix: falselock_path: no fourier table '*no_such_spectrum.out'}

test flpath-4.1 {an unknown variant fails in one line naming it, and no folder is made} -body {
    set dir [file join [temporaryDirectory] flpath_none]
    list [catch {path::main [list nosuch tt 3 0.3 $dir 1 [file join $root tests cases r2_caps_small.sp]]} e] $e [file exists $dir]
} -match glob -result {1 {heamix: falselock_path: unknown variant 'nosuch'*} 0}
test flpath-4.2 {a missing extraction fails in one line naming it, and no folder is made} -body {
    set dir [file join [temporaryDirectory] flpath_none]
    list [catch {path::main [list ext tt 3 0.3 $dir 1 [file join $root tests cases no_such_extraction.sp]]} e] $e [file exists $dir]
} -match glob -result {1 {heamix: falselock_path: cannot read '*no_such_extraction.sp'} 0}
test flpath-4.3 {ratio 4 is refused with the usage line} -body {
    path::main [list ext tt 4 0.3 [temporaryDirectory]]
} -returnCodes error -match glob -result {heamix: usage: *RATIO(3|5)*}

cleanupTests
