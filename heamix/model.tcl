# ==============================================================================
# model.tcl  Sizing model: operating point, f0 over VTUNE, start-up, lock ranges, current
# ==============================================================================
# The plan, sections 4.2 and 4.3. Every figure comes from the characterisation's
# tables (char.tcl) and the relations below; none from a transient. The relations
# are short procs of numbers, each with a hand calculation in tests/model.test; the
# operating point solves the cell's DC balance on the tables.

namespace eval heamix::model {
    variable stages 4
    # t_d = 0.69 R C: the time an RC node takes to cross half its swing (ln 2).
    variable ln2 0.69
    # Hard switching: the pair multiplies its tail current by a square wave at fo,
    # whose fundamental is 4/pi. A tail current i2 cos(2 wt) then gives an fo current
    # of (4/pi) (1/2) (1 - 1/3) i2 = 4/(3 pi) i2 (the first and third harmonics of the
    # square wave each meet 2 fo at fo); the plan's 2/pi counts the first only.
    variable c21 [expr {4.0 / (3.0 * acos(-1))}]
    variable osc [expr {4.0 / acos(-1)}]
    # Swing across a gate-to-drain capacitance against the node's own swing: the
    # cross-coupled device spans the stage's two antiphase outputs (2); a pair device
    # spans its gate and an output of the next stage, 45 degrees on and inverted, so
    # 135 degrees apart: |1 - exp(j 135 deg)| = 1.848.
    variable miller_cross 2.0
    variable miller_pair [expr {hypot(1 - cos(0.75 * acos(-1)), sin(0.75 * acos(-1)))}]
    # Each level solve: at most steps of false position, to tol of its span (1.8 uV of
    # VDD), far below a table's 50 mV step.
    variable steps 60
    variable tol 1e-6
    # VTUNE grid of the tuning curve, V.
    variable vt_step 0.05
}

# ------------------------------------------------------------------------------
# Relations (each tested against a hand calculation)
# ------------------------------------------------------------------------------

# Stage delay of an RC node, s.
proc heamix::model::delay {r c} {
    variable ln2
    expr {$ln2 * $r * $c}
}

# Free-running frequency of a ring of n stages, each of delay td: one period is 2 n td.
proc heamix::model::f0 {td {n 4}} { expr {1.0 / (2.0 * $n * $td)} }

# Small-signal stage gain g_m R, with R = 1/g_out; 0 when g_out is not positive (the
# stage latches and no g_m R applies).
proc heamix::model::gain {gm g_out} {
    if {$g_out <= 0} { return 0.0 }
    expr {$gm / $g_out}
}

# Output conductance of a stage side: the pair's and loads' gds, the triode load's
# conductance, less the cross-coupled pair's gm (a negative conductance across the outputs).
proc heamix::model::g_out {gds_m g_l gm_c gds_c} { expr {$gds_m + $g_l + $gds_c - $gm_c} }

# The least gain a ring of n stages needs to start: 1/cos(pi/n) (sqrt 2 for four).
proc heamix::model::gain_min {{n 4}} { expr {1.0 / cos(acos(-1) / $n)} }

# Ring factor per injected stage, 1/(2Q): each injected stage can add at most eta of
# phase, and the ring answers with its phase slope. A stage whose gain is well above
# sqrt 2 switches fully and acts as a delay t_d = pi/(n w0) whatever its RC: the ring's
# phase slope is n t_d = pi/w0, Q = pi/2 and K = 1/pi for any n. (A linear RC ring would
# have Q = (n/4) sin(2 pi/n), 1 for four stages.)
proc heamix::model::ring_factor {} { expr {1.0 / acos(-1)} }

# Half range, output side, as a fraction of f0 (Adler-type): K n_inj eta.
proc heamix::model::half_range {k n_inj eta} { expr {$k * $n_inj * $eta} }

# Lock range, span over centre on the input side, %: the half range twice.
proc heamix::model::range_pct {half} { expr {200.0 * $half} }

# Gate drive through a coupling capacitor onto a gate: each side of the differential
# drive is vinj/2, divided by the coupling against the gate's capacitance.
proc heamix::model::gate_drive {vinj c_couple c_gate} {
    expr {$vinj / 2.0 * $c_couple / ($c_couple + $c_gate)}
}

# The crossing window's share of a half period: the pair steers its tail current from one
# side to the other over a differential input of 2 I_T / gm (gm of one device at balance),
# crossed at the slope 2 pi fo A of an input of differential peak A.
proc heamix::model::crossing_duty {i_tail gm_m amp fo} {
    expr {2.0 * $fo * (2.0 * $i_tail / $gm_m) / (2.0 * acos(-1) * $fo * $amp)}
}

# A tail current moves the ring's phase only while the pair crosses, twice a period: its
# phase sensitivity is a train of pulses at 2 fo, each the crossing window wide. The pulse
# train's 4 fo component against its 2 fo component, sinc(2x)/sinc(x) with x = pi duty,
# is what a 4 fo tail current does against a 2 fo one.
proc heamix::model::pulse_ratio {duty} {
    set x [expr {acos(-1) * $duty}]
    if {$x < 1e-9} { return 1.0 }
    expr {(sin(2 * $x) / (2 * $x)) / (sin($x) / $x)}
}

# Injection ratio at fo: the injected fo current over the stage's own fo current,
# (4/pi) I_T for a tail current I_T switched hard.
proc heamix::model::eta {i_fo i_tail} {
    variable osc
    expr {$i_fo / ($osc * $i_tail)}
}

# c42: the share of a tail in the 4 fo current at X swings at 2 fo as its conductance
# from X (gm + gds, at its drain level S - X) swings between the S levels at the ring's
# crossing (g_bal) and with one side fully on (g_sw): share 1/2 + (dg / 2g) cos 2wt with
# dg = (g_sw - g_bal)/2, g = (g_sw + g_bal)/2, so the tail's 2 fo current is
# (g_sw - g_bal) / (2 (g_sw + g_bal)) of its 4 fo current.
proc heamix::model::c42 {g_sw g_bal} {
    if {$g_sw + $g_bal <= 0} { return 0.0 }
    expr {abs($g_sw - $g_bal) / (2.0 * ($g_sw + $g_bal))}
}

# Share of the divide-by-4 device's current that flows into the two tails at X, against
# its own drain conductance (it sits in triode): 2 g_T / (2 g_T + gds_I4).
proc heamix::model::x_share {g_t gds_i4} { expr {2.0 * $g_t / (2.0 * $g_t + $gds_i4)} }

# Ring node capacitance: the next pair's gate, the drains on the node, the other
# cross-coupled gate, the buffer's gate, the Miller excess of the overlaps and the wiring.
proc heamix::model::node_c {cgg_m cdd_m cdd_l cdd_c cgg_c cgg_bf miller wire} {
    expr {$cgg_m + $cdd_m + $cdd_l + $cdd_c + $cgg_c + $cgg_bf + $miller + $wire}
}

# Supply current: four tails, the reference current drawn from VDD, eight buffers.
proc heamix::model::idd {i_tail ibias i_buf} { expr {4.0 * $i_tail + $ibias + 8.0 * $i_buf} }

# ------------------------------------------------------------------------------
# Devices on the tables
# ------------------------------------------------------------------------------

# The kind of a role's finger: the kit's char kind of its type, width and length, or
# one line naming the role.
proc heamix::model::kind {facts role type dev} {
    dict for {k spec} [dict get $facts char kinds] {
        if {[dict get $spec type] eq $type && abs([dict get $spec w] - [dict get $dev w]) < 1e-9 \
                && abs([dict get $spec l] - [dict get $dev l]) < 1e-9} { return $k }
    }
    ::heamix::fail "model: device '$role' (w [dict get $dev w], l [dict get $dev l]) is no characterised kind of kit [dict get $facts name]"
}

# A quantity of one finger of a kind at source-referred levels (vgs, vds) and source
# above body vsb: the gate-and-drain table, scaled for the body kind by the body table's
# ratio at vsb to vsb 0 (the body effect), else read with vsb 0.
proc heamix::model::q {t k name vgs vds {vsb 0.0}} {
    set x [::heamix::char::at [dict get $t iv] ${k}_$name $vgs [expr {max($vds, 0.0)}]]
    if {$vsb <= 0 || $k ne [dict get $t body_kind]} { return $x }
    set b [dict get $t body]
    set b0 [::heamix::char::at $b ${k}_$name $vgs 0.0]
    if {abs($b0) < 1e-12} { return $x }
    expr {$x * [::heamix::char::at $b ${k}_$name $vgs $vsb] / $b0}
}

# The root of f(x) = 0 over lo..hi for f rising (sense 1) or falling (-1), by false
# position with the Illinois halving (a bracket always held), to tol of the span; the
# end held when f keeps one sign over the span.
proc heamix::model::solve {f lo hi {sense 1}} {
    variable steps
    variable tol
    set fa [expr {$sense * [{*}$f $lo]}]
    if {$fa >= 0} { return $lo }
    set fb [expr {$sense * [{*}$f $hi]}]
    if {$fb <= 0} { return $hi }
    set a $lo
    set b $hi
    set eps [expr {$tol * ($hi - $lo)}]
    set side 0
    set last ""
    for {set i 0} {$i < $steps} {incr i} {
        set m [expr {($a * $fb - $b * $fa) / ($fb - $fa)}]
        if {$m <= $a || $m >= $b} { set m [expr {($a + $b) / 2.0}] }
        if {$last ne "" && abs($m - $last) < $eps} { return $m }
        set last $m
        set fm [expr {$sense * [{*}$f $m]}]
        if {$fm == 0} { return $m }
        if {$fm > 0} {
            set b $m
            set fb $fm
            if {$side == 1} { set fa [expr {$fa / 2.0}] }
            set side 1
        } else {
            set a $m
            set fa $fm
            if {$side == -1} { set fb [expr {$fb / 2.0}] }
            set side -1
        }
        if {$b - $a < $eps} { return [expr {($a + $b) / 2.0}] }
    }
    return $last
}

# ------------------------------------------------------------------------------
# Operating point at balance
# ------------------------------------------------------------------------------

# What the operating point needs of a design: {vdd wire roles {ROLE {k N}} ibias}.
proc heamix::model::design {facts sizes ibias} {
    set types {M n L p C p T n I4 n TR n I4R n BF n BS n}
    set roles {}
    dict for {role type} $types {
        set dev [dict get $sizes $role]
        dict set roles $role [list [kind $facts $role $type $dev] [expr {[dict get $dev nf] * [dict get $dev m]}]]
    }
    dict create vdd [dict get $facts vdd] wire [dict get $facts size wire_ring] roles $roles ibias $ibias
}

proc heamix::model::role_id {t d role vgs vds {vsb 0.0}} {
    lassign [dict get $d roles $role] k n
    expr {$n * [q $t $k id $vgs $vds $vsb]}
}

proc heamix::model::role_q {t d role name vgs vds {vsb 0.0}} {
    lassign [dict get $d roles $role] k n
    expr {$n * [q $t $k $name $vgs $vds $vsb]}
}

# The reference: IBIAS into the diode TR over I4R. Returns {vb vxr}: the bias line
# (the tails' and divide-by-4 devices' gate level) and the node between the two.
proc heamix::model::reference {t d} {
    set vdd [dict get $d vdd]
    set ib [dict get $d ibias]
    set vb [solve [list apply {{t d ib v} {
        set vxr [::heamix::model::solve [list apply {{t d ib v x} {
            expr {[::heamix::model::role_id $t $d I4R $v $x] - $ib}
        }} $t $d $ib $v] 0.0 $v]
        expr {[::heamix::model::role_id $t $d TR [expr {$v - $vxr}] [expr {$v - $vxr}] $vxr] - $ib}
    }} $t $d $ib] 0.0 $vdd]
    set vxr [solve [list apply {{t d ib v x} {
        expr {[::heamix::model::role_id $t $d I4R $v $x] - $ib}
    }} $t $d $ib $vb] 0.0 $vb]
    list $vb $vxr
}

# The stage's levels at a tail current it: {vcm vs vx}. vcm: both sides' loads carry
# it/2 (the triode load at VSG = VDD - vt, the cross-coupled load as a diode at
# balance); vs: the pair carries it/2 with its body below S; vx: the divide-by-4 device
# carries two tails.
proc heamix::model::levels {t d vb vt it} {
    set vdd [dict get $d vdd]
    set vsd [solve [list apply {{t d vdd vt it x} {
        expr {[::heamix::model::role_id $t $d L [expr {$vdd - $vt}] $x] + [::heamix::model::role_id $t $d C $x $x] - $it / 2.0}
    }} $t $d $vdd $vt $it] 0.0 $vdd]
    set vcm [expr {$vdd - $vsd}]
    set vs [solve [list apply {{t d vcm it s} {
        expr {[::heamix::model::role_id $t $d M [expr {$vcm - $s}] [expr {$vcm - $s}] $s] - $it / 2.0}
    }} $t $d $vcm $it] 0.0 $vcm -1]
    set vx [solve [list apply {{t d vb it x} {
        expr {[::heamix::model::role_id $t $d I4 $vb $x] - 2.0 * $it}
    }} $t $d $vb $it] 0.0 $vdd]
    list $vcm $vs $vx
}

# The operating point at VTUNE vt: the tail current where the tail T, at its gate vb and
# its drain S, carries what the levels assume; then the small-signal figures of a stage
# side, the ring node's capacitance and the buffers' current.
proc heamix::model::op {t d vt} {
    variable memo
    set key [list [dict get $t run] $d $vt]
    if {[info exists memo] && [dict exists $memo $key]} { return [dict get $memo $key] }
    set p [op_solve $t $d $vt]
    dict set memo $key $p
    return $p
}

proc heamix::model::op_solve {t d vt} {
    set vdd [dict get $d vdd]
    lassign [reference $t $d] vb vxr
    lassign [dict get $d roles T] kt nt
    set imax [expr {$nt * [q $t $kt id $vb $vdd]}]
    set it [solve [list apply {{t d vb vt i} {
        lassign [::heamix::model::levels $t $d $vb $vt $i] vcm vs vx
        expr {[::heamix::model::role_id $t $d T [expr {$vb - $vx}] [expr {$vs - $vx}] $vx] - $i}
    }} $t $d $vb $vt] 0.0 $imax -1]
    lassign [levels $t $d $vb $vt $it] vcm vs vx
    set vsd [expr {$vdd - $vcm}]
    set vgs_m [expr {$vcm - $vs}]
    set gm_m [role_q $t $d M gm $vgs_m $vgs_m $vs]
    set gds_m [role_q $t $d M gds $vgs_m $vgs_m $vs]
    set g_l [role_q $t $d L gds [expr {$vdd - $vt}] $vsd]
    set gm_c [role_q $t $d C gm $vsd $vsd]
    set gds_c [role_q $t $d C gds $vsd $vsd]
    set go [g_out $gds_m $g_l $gm_c $gds_c]
    # buffers: the follower BF from the ring node over the sink BS on the bias line
    set vbo [solve [list apply {{t d vb vcm vdd x} {
        expr {[::heamix::model::role_id $t $d BF [expr {$vcm - $x}] [expr {$vdd - $x}]] - [::heamix::model::role_id $t $d BS $vb $x]}
    }} $t $d $vb $vcm $vdd] 0.0 $vcm -1]
    set ibuf [role_id $t $d BS $vb $vbo]
    # ring node: the next stage's pair gate, the pair's and loads' drains, the other
    # cross-coupled device's gate, the buffer's gate and the wiring estimate, with the
    # gate-to-drain overlaps of the pair and the cross-coupled devices at their swing
    variable miller_cross
    variable miller_pair
    set cgd_m [role_q $t $d M cgd $vgs_m $vgs_m $vs]
    set cgd_c [role_q $t $d C cgd $vsd $vsd]
    set c_miller [expr {2.0 * ($miller_pair - 1) * $cgd_m + 2.0 * ($miller_cross - 1) * $cgd_c}]
    set c [node_c [role_q $t $d M cgg $vgs_m $vgs_m $vs] [role_q $t $d M cdd $vgs_m $vgs_m $vs] \
        [role_q $t $d L cdd [expr {$vdd - $vt}] $vsd] [role_q $t $d C cdd $vsd $vsd] \
        [role_q $t $d C cgg $vsd $vsd] [role_q $t $d BF cgg [expr {$vcm - $vbo}] [expr {$vdd - $vbo}]] \
        $c_miller [dict get $d wire]]
    set td [expr {$go > 0 ? [delay [expr {1.0 / $go}] $c] : 0.0}]
    dict create vt $vt vb $vb vxr $vxr it $it vcm $vcm vs $vs vx $vx \
        gm_m $gm_m gds_m $gds_m g_l $g_l gm_c $gm_c gds_c $gds_c g_out $go gain [gain $gm_m $go] \
        c_node $c c_miller $c_miller td $td f0 [expr {$td > 0 ? [f0 $td] : 0.0}] ibuf $ibuf \
        idd [idd $it [dict get $d ibias] $ibuf]
}

# ------------------------------------------------------------------------------
# Lock ranges along the mixing path (plan 4.3)
# ------------------------------------------------------------------------------

# Divide-by-2: the drive on T0 and T2 through the coupling CT, the tails' 2 fo current
# mixed to fo by the pair (c21); two of the four stages injected.
proc heamix::model::lock2 {t d p vinj ct} {
    variable c21
    lassign [list [dict get $p vb] [dict get $p vx] [dict get $p vs]] vb vx vs
    set vgs [expr {$vb - $vx}]
    set vds [expr {$vs - $vx}]
    set gm_t [role_q $t $d T gm $vgs $vds $vx]
    set cg_t [role_q $t $d T cgg $vgs $vds $vx]
    set vg [gate_drive $vinj $ct $cg_t]
    set i2 [expr {$gm_t * $vg}]
    set e [eta [expr {$c21 * $i2}] [dict get $p it]]
    set half [half_range [ring_factor] 2 $e]
    dict create gm_t $gm_t cg_t $cg_t vg $vg i2 $i2 eta $e half $half range_pct [range_pct $half]
}

# Divide-by-4: the drive on I4P and I4N through C4, the share of the 4 fo current that
# enters the tails at X, its conversion to 2 fo by the tails' swing with S (c42), and
# the tail's 4 fo current itself, which moves the phase as a 2 fo one does times the
# crossing pulses' ratio; both then to fo by the pair (c21); all four stages injected.
proc heamix::model::lock4 {t d p vinj c4} {
    variable c21
    set vdd [dict get $d vdd]
    lassign [list [dict get $p vb] [dict get $p vx] [dict get $p vs] [dict get $p it] [dict get $p vt]] vb vx vs it vt
    set gm_i4 [role_q $t $d I4 gm $vb $vx]
    set gds_i4 [role_q $t $d I4 gds $vb $vx]
    set cg_i4 [role_q $t $d I4 cgg $vb $vx]
    set vg [gate_drive $vinj $c4 $cg_i4]
    set i4 [expr {$gm_i4 * $vg}]
    set vgs_t [expr {$vb - $vx}]
    set g_bal [expr {[role_q $t $d T gm $vgs_t [expr {$vs - $vx}] $vx] + [role_q $t $d T gds $vgs_t [expr {$vs - $vx}] $vx]}]
    # S with one side fully on: its gate at VDD (the off side's cross-coupled load pulls it
    # up), carrying the whole tail current, its drain at the balanced output level
    set vcm [dict get $p vcm]
    set s_sw [solve [list apply {{t d vdd vcm it s} {
        expr {[::heamix::model::role_id $t $d M [expr {$vdd - $s}] [expr {$vcm - $s}] $s] - $it}
    }} $t $d $vdd $vcm $it] 0.0 $vcm -1]
    set g_sw [expr {[role_q $t $d T gm $vgs_t [expr {$s_sw - $vx}] $vx] + [role_q $t $d T gds $vgs_t [expr {$s_sw - $vx}] $vx]}]
    set share [x_share $g_bal $gds_i4]
    set k42 [c42 $g_sw $g_bal]
    set i_tail4 [expr {$i4 * $share / 2.0}]
    set amp [expr {2.0 * ($vdd - $vcm)}]
    set duty [crossing_duty $it [dict get $p gm_m] $amp [expr {[dict get $p f0] > 0 ? [dict get $p f0] : 1.0}]]
    set r [pulse_ratio $duty]
    set i_s2 [expr {$k42 * $i_tail4}]
    set e [eta [expr {$c21 * ($r * $i_tail4 + $i_s2)}] $it]
    set half [half_range [ring_factor] 4 $e]
    dict create gm_i4 $gm_i4 gds_i4 $gds_i4 cg_i4 $cg_i4 vg $vg i4 $i4 share $share \
        s_sw $s_sw g_sw $g_sw g_bal $g_bal c42 $k42 i_s2 $i_s2 amp $amp duty $duty pulse $r \
        eta $e half $half range_pct [range_pct $half]
}
