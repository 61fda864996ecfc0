# Recomputes the paper's class-A SC relations by hand and checks prawn::eqn.
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc near {x want tol} {
    expr {abs($x - $want) <= $tol}
}

# The two checks the planted-fault test re-runs in a child interpreter:
# they must be plain scripts so both interpreters evaluate the same predicate.
set check(gmid) {expr {abs([prawn::eqn::gmid_weak 1.5 300] - 25.8) <= 0.1}}
set check(ktc)  {expr {abs(sqrt([prawn::eqn::ktc_noise 1e-12 300]) - 64.4e-6) <= 0.1e-6}}

# kT at 300 K: 1.380649e-23 * 300 = 4.1419e-21 J.
test eqn-kT-1 {kT at 300 K} -body {
    near [prawn::eqn::kT] 4.14195e-21 1e-25
} -result 1

# sqrt(4.1419e-21 / 1e-12) = sqrt(4.1419e-9) = 64.36 uV rms.
test eqn-ktc-1 {kT/C noise of 1 pF is about 64.4 uV rms} -body {
    eval $check(ktc)
} -result 1

# Spec row: 0.2 mV rms -> C = 4.1419e-21 / (0.2e-3)^2 = 103.5 fF.
test eqn-ktc-2 {capacitor for 0.2 mV rms} -body {
    near [prawn::eqn::cap_for_noise 0.2e-3] 103.55e-15 0.05e-15
} -result 1

# An op-amp noise factor scales C linearly: beta = 5 -> 517.7 fF.
test eqn-ktc-3 {noise factor scales the capacitor} -body {
    near [prawn::eqn::cap_for_noise 0.2e-3 300 5] 517.74e-15 0.1e-15
} -result 1

# Eq. 2: (61.96 - 1.76) / 6.02 = 60.20 / 6.02 = 10 exactly.
test eqn-enob-1 {ENOB of 61.96 dB is 10 bit} -body {
    near [prawn::eqn::enob 61.96] 10.0 1e-9
} -result 1

# Inverse: 6.02 * 10 + 1.76 = 61.96 dB.
test eqn-enob-2 {SNDR of 10 bit is 61.96 dB} -body {
    near [prawn::eqn::sndr_db 10] 61.96 1e-9
} -result 1

# Eq. 1: 1 mW / (50 MS/s * 2^10) = 1e-3 / 5.12e10 = 19.53 fJ/step.
test eqn-fom-1 {FOM of a hand example} -body {
    near [prawn::eqn::fom 1e-3 50e6 10] 19.531e-15 0.001e-15
} -result 1

# [15]: 0.92 mW / (50 MS/s * 52 fJ) = 353.8 steps; log2(353.8) = 8.467 bit.
test eqn-fom-2 {ENOB back from P, fs and FOM} -body {
    near [prawn::eqn::enob_from_fom 0.92e-3 50e6 52e-15] 8.467 0.001
} -result 1

# 60 dB = 1e6; 4 * 4.1419e-21 * 1e6 = 1.6568e-14 J.
test eqn-pfs-1 {(P/fs)min at 60 dB} -body {
    near [prawn::eqn::pfs_min 60] 1.6568e-14 0.0001e-14
} -result 1

# 6.02 dB more SNR: 10^(0.602) = 3.9994, the paper's 4x.
test eqn-pfs-2 {6 dB of SNR costs 4x P/fs} -body {
    near [expr {[prawn::eqn::pfs_min 66.02] / [prawn::eqn::pfs_min 60]}] 4.0 0.01
} -result 1

# One octave: 10 log10 2 = 3.0103 dB; 3.0103 / 6.02 = 0.5000 bit.
test eqn-osr-1 {an octave of oversampling gains half a bit} -body {
    near [prawn::eqn::oversampling_gain_bits 2] 0.5 0.001
} -result 1

# Four octaves (OSR 16): 12.04 dB = 2 bit.
test eqn-osr-2 {OSR 16 gains two bits} -body {
    near [prawn::eqn::oversampling_gain_bits 16] 2.0 0.001
} -result 1

# kT/q = 25.852 mV; n kT/q = 38.78 mV; 1 / 38.78 mV = 25.79 S/A.
test eqn-gmid-1 {weak-inversion gm/ID is about 25.8 S/A at 300 K} -body {
    eval $check(gmid)
} -result 1

# Square law at VGS - Vt = 200 mV (the paper's older-process bias): 10 S/A.
test eqn-gmid-2 {square-law gm/ID} -body {
    near [prawn::eqn::gmid_square 0.2] 10.0 1e-12
} -result 1

# n = q / (gm/ID kT) undoes gmid_weak.
test eqn-gmid-3 {slope factor back from gm/ID} -body {
    near [prawn::eqn::n_from_gmid [prawn::eqn::gmid_weak 1.5]] 1.5 1e-12
} -result 1

# Brief's 20 MS/s stage: 50 * 20 MHz = 1 GHz.
test eqn-ft-1 {f_T is 50 fs} -body {
    near [prawn::eqn::ft_required 20e6] 1e9 1
} -result 1

# 0.5 LSB at 10 bit: eps = 2^-11; ln 2048 = 7.625 tau.
test eqn-settle-1 {time constants to 0.5 LSB at 10 bit} -body {
    near [prawn::eqn::settling_ntau [expr {2.0 ** -11}]] 7.6246 0.0001
} -result 1

# 25 ns amplify phase (half of 20 MS/s): 25 / 7.6246 = 3.279 ns.
test eqn-settle-2 {tau allowed in a 25 ns phase} -body {
    near [prawn::eqn::settling_tau 25e-9 [expr {2.0 ** -11}]] 3.2789e-9 0.0001e-9
} -result 1

# Ten time constants: e^-10 = 4.540e-5.
test eqn-settle-3 {error after 10 tau} -body {
    near [prawn::eqn::settling_error 10e-9 1e-9] 4.540e-5 0.001e-5
} -result 1

# 1 pF stepped 0.5 V with tau = 1 ns: I = C dV / tau = 0.5 mA; over 10 ns
# it draws 5 pC while the load takes 0.5 pC: 0.1, equal to 1/N at N = 10.
test eqn-classa-1 {efficiency of a linearly settling class-A stage} -body {
    set C 1e-12; set dV 0.5; set tau 1e-9
    set I [expr {$C * $dV / $tau}]
    set eta [prawn::eqn::class_a_efficiency [expr {$C * $dV}] $I [expr {10 * $tau}]]
    list [near $eta 0.1 1e-12] [near $eta [prawn::eqn::class_a_efficiency_bound 10] 1e-12]
} -result {1 1}

# Paper: "a few percent" and a 20x penalty; both lie at or below 1/10.
test eqn-classa-2 {the paper's class-A figures sit within the bound} -body {
    expr {1.0 / 20 <= [prawn::eqn::class_a_efficiency_bound 10]}
} -result 1

# Eq. 3: ELSB = 1 V / 1024; 1 pF * (9.766e-4)^2 / 1024 = 9.313e-22 J.
test eqn-eqin-1 {E_Q,in of a hand example} -body {
    near [prawn::eqn::eq_in 1e-12 1.0 10] 9.3132e-22 0.0001e-22
} -result 1

test eqn-eqin-2 {full scale back from E_Q,in} -body {
    near [prawn::eqn::fullscale_for_eqin 9.3132e-22 1e-12 10] 1.0 1e-4
} -result 1

# [15]: 2^(3*8.467) = 4.43e7; 1.1e-19 * 4.43e7 / 5.12e-12 = 0.951 V^2 -> 0.976 V.
test eqn-eqin-3 {full scale that reproduces the paper's SAR figure} -body {
    set e [prawn::eqn::enob_from_fom 0.92e-3 50e6 52e-15]
    near [prawn::eqn::fullscale_for_eqin 1.1e-19 5.12e-12 $e] 0.976 0.002
} -result 1

test eqn-paper-1 {paper rows: six tested, two compared} -body {
    set kinds {}
    foreach row [prawn::eqn::paper] {
        lappend kinds [dict get $row kind]
        foreach key {relation paper recomputed} { dict get $row $key }
    }
    list [llength [lsearch -all $kinds tested]] [llength [lsearch -all $kinds compared]]
} -result {6 2}

test eqn-paper-2 {compared rows print the full scale they need} -body {
    set n 0
    foreach row [prawn::eqn::paper] {
        if {[dict get $row kind] eq "compared" &&
            [regexp {full scale [0-9.]+ V would give} [dict get $row recomputed]]} {
            incr n
        }
    }
    set n
} -result 2

test eqn-paper-3 {report lists every relation under a header} -body {
    set text [prawn::eqn::paper_report]
    set missing {}
    foreach row [prawn::eqn::paper] {
        if {[string first [dict get $row relation] $text] < 0} {
            lappend missing [dict get $row relation]
        }
    }
    list [regexp {relation\s*\|\s*paper\s*\|\s*PRAWN} $text] $missing
} -result {1 {}}

# Planted fault: Boltzmann's constant 10x too large (1.38e-22). Hand analysis:
# gm/ID drops to 2.58 S/A and kT/C noise rises sqrt(10)x to 203.5 uV, so the
# same predicates used above must now be false: the tests can fail.
test eqn-fault-1 {a wrong Boltzmann constant fails the gm/ID and kT/C checks} -setup {
    set child [interp create]
    $child eval [list set ::auto_path $::auto_path]
    $child eval [list source [file join $::prawnroot lib prawn eqn.tcl]]
} -body {
    set good [list [$child eval $check(gmid)] [$child eval $check(ktc)]]
    $child eval {set prawn::eqn::k 1.38e-22}
    list $good [$child eval $check(gmid)] [$child eval $check(ktc)]
} -cleanup {
    interp delete $child
} -result {{1 1} 0 0}

cleanupTests
