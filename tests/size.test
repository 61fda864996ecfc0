# Sizing the first stage: each step checked against hand analysis.
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require fileutil

# The hand analysis below is written for an even noise split, one device's
# worth of op-amp noise excess (X = 2) and no GBW margin, so the figures can
# be followed on paper; the committed target moves these three knobs after
# simulation (see its comments), which the equations do not care about.
set t [prawn::size::readTarget [variant targets/adc10b20m.tcl hand.tcl {
    {^noise_split .*$} {noise_split 0.5}
    {^opamp_noise_excess .*$} {opamp_noise_excess 2.0}
    {^gbw_margin .*$} {gbw_margin 1.0}
    {^p2_factor .*$} {p2_factor 2.2}
}]]
set steps [prawn::size::analyse $t]
proc v {k} { prawn::size::value $::steps $k }

test size-ktc-1 {Cs+Cf from kT/C at 125 C, half the 0.2 mV budget} -body {
    # 2kT/(Cs+Cf) = 0.5*(0.2 mV)^2 at 398.15 K:
    # 2*1.380649e-23*398.15/2e-8 = 5.497e-13 F
    expr {abs([v csum]/5.497e-13 - 1) < 1e-3}
} -result 1

test size-ktc-2 {halving the noise costs four times the capacitor (kT/C)} -body {
    set t2 $t
    dict set t2 noise_split [expr {[dict get $t noise_split]/4.0}]
    # four times the capacitors need more than the 600 uA row allows, and
    # the sizing refuses that; the capacitor scaling is what is tested here
    dict set t2 spec [variant spec/stage1.spec bigbudget.spec {
        {^(\s+limit\s+)600e-6$} {\12e-3} {^(\s+brief_value\s+)600e-6$} {\12e-3}}]
    set s2 [prawn::size::analyse $t2]
    expr {abs([prawn::size::value $s2 csum]/[v csum] - 4) < 1e-9}
} -result 1

test size-match-1 {Cs from the kit's MIM matching for the 0.05 % gain-sigma row} -body {
    # sigma_gain = (sqrt2/2)*0.01/sqrt(A) = 5e-4  ->  A = (0.7071*0.01/5e-4)^2 = 200 um^2
    # at 1.5 fF/um^2: 300 fF, above the 274.9 fF of kT/C, so matching sets Cs
    list [format %.4g [v cmatch]] [format %.4g [v cs]] [expr {[v cs] == [v cf]}]
} -result {3e-13 3e-13 1}

test size-settle-1 {the linear settling leaves 0.5 LSB: exp(-t_lin/tau) = 2^-11} -body {
    # t_amp = 25 ns - 1 ns = 24 ns, 67 % linear (slew_fraction 0.33):
    # 24 ns x 0.67 = 16.08 ns; ln 2048 = 7.625
    list [format %.4g [v tlin]] [format %.4g [v ntau]] \
        [expr {abs([prawn::eqn::settling_error [v tlin] [v tau]]*2048 - 1) < 1e-9}]
} -result {1.608e-08 7.625 1}

test size-beta-1 {beta = Cf/(Cs+Cf+Cin) is below the ideal 1/2} -body {
    expr {[v beta] < 0.5 && abs([v beta] - [v cf]/([v cs]+[v cf]+[v cin])) < 1e-12}
} -result 1

test size-ft-1 {the inversion level gives f_T = 50 fs at the sizing corner} -body {
    # 20 MS/s * 50 = 1 GHz; not capped for this target
    expr {abs([v ft_in]/1e9-1) < 1e-3 && abs([v ft_out]/1e9-1) < 1e-3}
} -result 1

test size-gm-1 {gm1 = 2 pi GBW Cc and GBW >= both the settling need and the spec row} -body {
    set ok1 [expr {abs([v gm1]/(2*acos(-1)*[v gbw]*[v cc]) - 1) < 1e-9}]
    set ok2 [expr {[v gbw] >= [v gbw_settle] && [v gbw] >= 150e6}]
    list $ok1 $ok2
} -result {1 1}

test size-current-1 {the hand-sized current fits the spec row} -body {
    expr {[v itot] < 600e-6 && [v itot] > 0}
} -result 1

test size-fs-1 {twice the rate needs about twice the loop bandwidth and more current} -body {
    # at 40 MS/s the hand variant needs about 0.85 mA, above the 0.6 mA
    # row (an impossible target, size-fail tests): a spec whose current
    # budget is raised lets the equations be compared
    set text [fileutil::cat [prawn::util::root spec stage1.spec]]
    set text [string map [list "    limit      600e-6\n    unit       uA\n    sense      max\n    status     confirmed" \
        "    limit      1.2e-3\n    unit       uA\n    sense      max\n    status     revised"] $text]
    set sp [file join $::env(PRAWN_BUILD) cases bigbudget.spec]
    file mkdir [file dirname $sp]
    fileutil::writeFile $sp $text
    set t2 $t
    dict set t2 spec $sp
    dict set t2 fs 40e6
    set s2 [prawn::size::analyse $t2]
    # t_amp = 12.5-1 = 11.5 ns against 24 ns: f_u scales by 24/11.5 = 2.087
    # (GBW a little more, since the wider input pair lowers beta)
    list [format %.3f [expr {[prawn::size::value $s2 fu]/[v fu]}]] \
        [expr {[prawn::size::value $s2 gbw_settle]/[v gbw_settle] > 2.087}] \
        [expr {[prawn::size::value $s2 itot] > 1.5*[v itot]}]
} -result {2.087 1 1}

test size-eff-1 {class-A efficiency is a few percent, below the 1/N bound (paper sec. 4)} -body {
    expr {[v eta] < [v eta_bound] && [v eta] > 0.01 && [v eta] < 0.1}
} -result 1

test size-fom-1 {P/fs sits between (P/fs)min and the paper's ~300x asymptote} -body {
    expr {[v pfs_ratio] > 1 && [v pfs_ratio] < 400}
} -result 1

test size-fault-1 {planted fault: a wrong Boltzmann constant moves Cs off the hand value} -body {
    set k0 $prawn::eqn::k
    set prawn::eqn::k 1.38e-22
    catch {prawn::size::analyse $t} s2
    set prawn::eqn::k $k0
    # either the sizing now fails on the current budget, or Cs is 10x off
    expr {[string match *budget* $s2] || abs([prawn::size::value $s2 csum]/5.497e-13 - 1) > 1e-3}
} -result 1

test size-topo-1 {the tables decide the topology: a plain two-stage misses the gain row, cascodes reach it} -body {
    # NMOS gm/gds is 16-25 at these lengths (tables): the plain product
    # stays near 50 dB, far below 72 dB; a cascode multiplies the NMOS
    # output resistance by its own gm/gds (about 20)
    list [expr {[v a0_plain] < 72}] [expr {[v a0_cascoded] > 72}] [v cascodes]
} -result {1 1 1}

test size-topo-2 {planted fault: a gain row no cascoded two-stage reaches is refused in one line} -body {
    set t2 $t
    dict set t2 spec [variant spec/stage1.spec gain95.spec {
        {^(\s+limit\s+)72$} {\195}}]
    list [catch {prawn::size::analyse $t2} msg] [regexp {^impossible target: even with NMOS cascodes the DC gain is [0-9.]+ dB at ss, 125 C, below the 95 dB row$} $msg]
} -result {1 1}

cleanupTests
