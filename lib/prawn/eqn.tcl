# Class-A switched-capacitor relations of Murmann, "Trends in Low-Power,
# Digitally Assisted A/D Conversion" (sections 2.1, 3.1, 3.3, 4).
# SI units throughout; temperatures in kelvin, 300 K unless given.
package require Tcl 8.6
package require struct::matrix
package require report

namespace eval prawn::eqn {
    # Kept as variables, not literals, so a test can plant a wrong constant.
    variable k 1.380649e-23
    variable q 1.602176634e-19
    # Counter for uniquely named report objects.
    variable nrep 0
}

proc prawn::eqn::kT {{T 300.0}} {
    variable k
    expr {$k * $T}
}

# Sampled thermal noise, sec. 3.1: v_rms^2 = kT/C.
proc prawn::eqn::ktc_noise {C {T 300.0}} {
    expr {[kT $T] / double($C)}
}

# Inverse of kT/C; factor carries the op-amp excess noise (beta = 5..10, sec. 4).
proc prawn::eqn::cap_for_noise {vn_rms {T 300.0} {factor 1.0}} {
    expr {$factor * [kT $T] / (double($vn_rms) * $vn_rms)}
}

# Eq. (2).
proc prawn::eqn::enob {sndr_db} {
    expr {($sndr_db - 1.76) / 6.02}
}

# Eq. (2) solved for SNDR.
proc prawn::eqn::sndr_db {enob} {
    expr {6.02 * $enob + 1.76}
}

# Eq. (1).
proc prawn::eqn::fom {P fs enob} {
    expr {double($P) / ($fs * 2.0 ** $enob)}
}

# Eq. (1) solved for ENOB: how the paper's examples are given (P, fs, FOM).
proc prawn::eqn::enob_from_fom {P fs fom} {
    expr {log(double($P) / ($fs * $fom)) / log(2.0)}
}

proc prawn::eqn::snr_lin {snr_db} {
    expr {10.0 ** ($snr_db / 10.0)}
}

# Eq. (7): (P/fs)min = 4 kT SNR.
proc prawn::eqn::pfs_min {snr_db {T 300.0}} {
    expr {4.0 * [kT $T] * [snr_lin $snr_db]}
}

# Eq. (3) with ELSB = fullscale / 2^ENOB.
proc prawn::eqn::eq_in {Cin fullscale enob} {
    set steps [expr {2.0 ** $enob}]
    set elsb [expr {double($fullscale) / $steps}]
    expr {$Cin * $elsb * $elsb / $steps}
}

# Eq. (3) solved for full scale: E = Cin FS^2 / 2^(3 ENOB).
proc prawn::eqn::fullscale_for_eqin {Eq Cin enob} {
    expr {sqrt(double($Eq) * 2.0 ** (3.0 * $enob) / $Cin)}
}

# Sec. 3.1, square law: gm/ID = 2/(VGS - Vt).
proc prawn::eqn::gmid_square {vov} {
    expr {2.0 / $vov}
}

# Sec. 3.1, weak inversion: gm/ID = 1/(n kT/q), n ~ 1.5.
proc prawn::eqn::gmid_weak {{n 1.5} {T 300.0}} {
    variable q
    expr {$q / ($n * [kT $T])}
}

# Sec. 3.1 weak-inversion relation solved for the slope factor n.
proc prawn::eqn::n_from_gmid {gmid {T 300.0}} {
    variable q
    expr {$q / ($gmid * [kT $T])}
}

# Sec. 3.3: class-A SC circuits need f_T ~ 50 fs (ref. [29]).
proc prawn::eqn::ft_required {fs {ratio 50.0}} {
    expr {$ratio * $fs}
}

# Sec. 5.1: white noise spread over OSR times the band; filtering keeps 1/OSR.
proc prawn::eqn::oversampling_gain_db {osr} {
    expr {10.0 * log10($osr)}
}

# Sec. 5.1: half a bit per octave, via the 6.02 dB/bit of eq. (2).
proc prawn::eqn::oversampling_gain_bits {osr} {
    expr {[oversampling_gain_db $osr] / 6.02}
}

# Sec. 4: linear single-pole settling, error exp(-t/tau).
proc prawn::eqn::settling_ntau {eps} {
    expr {log(1.0 / $eps)}
}

proc prawn::eqn::settling_tau {t eps} {
    expr {double($t) / [settling_ntau $eps]}
}

proc prawn::eqn::settling_error {t tau} {
    expr {exp(-double($t) / $tau)}
}

# Sec. 4, ref. [39]: charge delivered to the load over charge drawn.
proc prawn::eqn::class_a_efficiency {Qload Isupply t} {
    expr {double($Qload) / ($Isupply * $t)}
}

# Sec. 4, ref. [39]: eta <= 1/N for N settling time constants.
# A class-A stage settling a step dV linearly (no slewing) into C with
# tau = C/(beta gm) must supply the initial slope current I >= C dV/tau.
# It draws that bias for the whole phase, N tau, i.e. Q_drawn >= N C dV,
# while the load receives only C dV: eta = C dV / (I N tau) <= 1/N.
proc prawn::eqn::class_a_efficiency_bound {ntau} {
    expr {1.0 / $ntau}
}

# The paper's statements beside PRAWN's recomputation. kind "tested" rows are
# asserted in tests/eqn.test; "compared" rows lack an input (full scale).
proc prawn::eqn::paper {} {
    set rows {}

    set s 60.0
    set r [expr {[pfs_min [expr {$s + 6.02}]] / [pfs_min $s]}]
    lappend rows [dict create relation "eq. 6/7: +6 dB SNR" \
        paper "6 dB more SNR requires 4x P/fs" \
        recomputed [format "(P/fs)min(66.02 dB)/(P/fs)min(60 dB) = %.3f" $r] \
        kind tested]

    lappend rows [dict create relation "sec. 5.1: oversampling" \
        paper "1/2 bit per octave of oversampling" \
        recomputed [format "OSR 2: %.3f dB = %.3f bit" \
            [oversampling_gain_db 2] [oversampling_gain_bits 2]] \
        kind tested]

    lappend rows [dict create relation "sec. 3.1: weak-inversion gm/ID" \
        paper "gm/ID = 1/(n kT/q), n ~ 1.5 (brief: about 25.8 S/A)" \
        recomputed [format "%.2f S/A at 300 K, n = 1.5" [gmid_weak 1.5 300]] \
        kind tested]

    set e [enob 61.96]
    lappend rows [dict create relation "eq. 1, 2: ENOB and FOM" \
        paper "ENOB = (SNDR-1.76)/6.02; FOM = P/(fs 2^ENOB)" \
        recomputed [format "61.96 dB -> %.3f bit; 1 mW, 50 MS/s -> %.1f fJ/step" \
            $e [expr {[fom 1e-3 50e6 $e] * 1e15}]] \
        kind tested]

    lappend rows [dict create relation "eq. 7: (P/fs)min" \
        paper "(P/fs)min = 4 kT SNR" \
        recomputed [format "60 dB, 300 K: %.4g J" [pfs_min 60]] \
        kind tested]

    set N 10
    set b [class_a_efficiency_bound $N]
    lappend rows [dict create relation "sec. 4: class-A efficiency" \
        paper "~10 or more tau: efficiency only a few percent; ~20x penalty" \
        recomputed [format "bound 1/N at N = %d: %.0f %%, i.e. >= %.0fx; 5 %% (20x) lies within it" \
            $N [expr {100 * $b}] [expr {1 / $b}]] \
        kind tested]

    # Paper examples are given as P, fs, FOM: ENOB follows from eq. (1).
    foreach {name Cin P fs F Epaper} {
        "[15] SAR" 5.12e-12 0.92e-3 50e6 52e-15 1.1e-19
        "[16] pipeline" 90e-15 1.44e-3 50e6 119e-15 2e-21
    } {
        set e [enob_from_fom $P $fs $F]
        set fsv [fullscale_for_eqin $Epaper $Cin $e]
        lappend rows [dict create relation "eq. 3: E_Q,in $name" \
            paper [format "E_Q,in = %.2g J/step (Cin %s F, full scale not given)" \
                $Epaper [format %g $Cin]] \
            recomputed [format "ENOB %.2f from eq. 1; full scale %.3g V would give %.2g J/step" \
                $e $fsv [eq_in $Cin $fsv $e]] \
            kind compared]
    }
    return $rows
}

proc prawn::eqn::paper_report {} {
    if {"prawn_eqn" ni [::report::styles]} {
        ::report::defstyle prawn_eqn {} {
            data set [split "[string repeat "| " [columns]]|"]
            top set [split "[string repeat "+ - " [columns]]+"]
            bottom set [top get]
            topdata set [data get]
            topcapsep set [top get]
            top enable
            bottom enable
            topcapsep enable
            tcaption 1
        }
    }
    set m [::struct::matrix]
    $m add columns 3
    $m add row {relation paper PRAWN}
    foreach row [paper] {
        $m add row [list [dict get $row relation] [dict get $row paper] \
            "[dict get $row recomputed] ([dict get $row kind])"]
    }
    set r [::report::report [namespace current]::rep[incr [namespace current]::nrep] 3 style prawn_eqn]
    for {set c 0} {$c < 3} {incr c} { $r pad $c both " " }
    set text [$r printmatrix $m]
    $r destroy
    $m destroy
    return $text
}
