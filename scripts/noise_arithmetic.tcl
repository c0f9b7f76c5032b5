# densities from ngspice .noise turned into rms figures

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval noise {
    variable boltzmann 1.380649e-23
}

# rows {frequency density} of a wrdata file, density per root hertz
proc noise::read_spectrum {path} {
    if {![file readable $path]} {
        error "missing spectrum $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set rows {}
    set number 0
    set previous 0.0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 2} {
            error "$path line $number: expected frequency and density, found '[string trim $line]'"
        }
        lassign $fields frequency density
        foreach value $fields {
            if {![measure::finite $value]} {
                error "$path line $number: '$value' is not a finite number"
            }
        }
        if {$frequency <= $previous} {
            error "$path line $number: frequency $frequency does not rise"
        }
        if {$density < 0} {
            error "$path line $number: negative density $density"
        }
        set previous $frequency
        lappend rows [list $frequency $density]
    }
    if {[llength $rows] < 2} {
        error "spectrum $path has fewer than two points"
    }
    return $rows
}

# integral of a power law through (f1, s1) and (f2, s2) from a to b, where s is
# a squared density; a straight line where either end is zero
proc noise::segment_integral {f1 s1 f2 s2 a b} {
    if {$s1 <= 0 || $s2 <= 0} {
        set slope [expr {($s2 - $s1) / ($f2 - $f1)}]
        set sa [expr {$s1 + $slope * ($a - $f1)}]
        set sb [expr {$s1 + $slope * ($b - $f1)}]
        return [expr {0.5 * ($sa + $sb) * ($b - $a)}]
    }
    set exponent [expr {log($s2 / $s1) / log($f2 / $f1)}]
    set start [expr {$s1 * pow($a / $f1, $exponent)}]
    if {abs($exponent + 1) < 1e-9} {
        return [expr {$start * $a * log($b / $a)}]
    }
    return [expr {$start * $a / ($exponent + 1) * (pow($b / $a, $exponent + 1) - 1)}]
}

# mean square over the spectrum's whole band
proc noise::band_variance {spectrum} {
    set total 0.0
    foreach first [lrange $spectrum 0 end-1] second [lrange $spectrum 1 end] {
        lassign $first f1 d1
        lassign $second f2 d2
        set total [expr {$total + [segment_integral $f1 [expr {$d1 * $d1}] $f2 [expr {$d2 * $d2}] $f1 $f2]}]
    }
    return $total
}

# Mean square of the average over a window of length T: the band weighted by
# sinc^2(pi f T). Well above 1/T the weight swings faster than the spectrum is
# sampled, so it is replaced there by its mean, 1 / (2 (pi f T)^2), and the last
# density is carried on from the end of the spectrum to infinity.
proc noise::window_variance {spectrum window} {
    if {![measure::finite $window] || $window <= 0} {
        error "window '$window' is not a positive length"
    }
    lassign [lindex $spectrum end] last_frequency last_density
    if {$last_frequency * $window < 8} {
        error "spectrum ends at $last_frequency Hz, short of 8 / T for a window of $window s"
    }
    set pi [expr {acos(-1)}]
    set steps 32
    set total 0.0
    foreach first [lrange $spectrum 0 end-1] second [lrange $spectrum 1 end] {
        lassign $first f1 d1
        lassign $second f2 d2
        set s1 [expr {$d1 * $d1}]
        set s2 [expr {$d2 * $d2}]
        set ratio [expr {pow($f2 / $f1, 1.0 / $steps)}]
        set a $f1
        for {set k 0} {$k < $steps} {incr k} {
            set b [expr {$k == $steps - 1 ? $f2 : $a * $ratio}]
            set middle [expr {sqrt($a * $b)}]
            set x [expr {$pi * $middle * $window}]
            if {$middle * $window > 8} {
                set weight [expr {0.5 / ($x * $x)}]
            } else {
                set weight [expr {pow(sin($x) / $x, 2)}]
            }
            set total [expr {$total + $weight * [segment_integral $f1 $s1 $f2 $s2 $a $b]}]
            set a $b
        }
    }
    set tail [expr {$last_density * $last_density / (2 * pow($pi * $window, 2) * $last_frequency)}]
    return [expr {$total + $tail}]
}

# voltage on C after a current of this spectrum is integrated for T
proc noise::integrator_variance {spectrum window capacitance} {
    if {![measure::finite $capacitance] || $capacitance <= 0} {
        error "capacitance '$capacitance' is not positive"
    }
    return [expr {pow($window / $capacitance, 2) * [window_variance $spectrum $window]}]
}

proc noise::ktc_variance {capacitance kelvin} {
    variable boltzmann
    if {![measure::finite $capacitance] || $capacitance <= 0} {
        error "capacitance '$capacitance' is not positive"
    }
    if {![measure::finite $kelvin] || $kelvin <= 0} {
        error "temperature '$kelvin' K is not positive"
    }
    return [expr {$boltzmann * $kelvin / $capacitance}]
}

# Sampled noise of one side of a comparator, referred to its input. The top
# plate is released first, leaving kT C_top of charge on it, and the bottom
# plate is released from its evaluation level later, with the top plate floating.
# The input reaches the top plate through C_coupling / C_top, and the bottom
# plate's own noise reaches it through the same ratio.
proc noise::plate_variance {top bottom coupling kelvin} {
    foreach value [list $top $bottom $coupling] {
        if {![measure::finite $value] || $value <= 0} {
            error "capacitance '$value' is not positive"
        }
    }
    if {$coupling > $top} {
        error "coupling $coupling exceeds the top plate's own capacitance $top"
    }
    set floating [expr {$bottom - $coupling * $coupling / $top}]
    if {$floating <= 0} {
        error "bottom plate capacitance $bottom leaves nothing with the top plate floating"
    }
    set top_part [expr {[ktc_variance $top $kelvin] * pow($top / $coupling, 2)}]
    return [expr {$top_part + [ktc_variance $floating $kelvin]}]
}

# The latch's pair integrates its current until the latch NMOS turn on and the
# outputs have fallen by the PMOS threshold; later noise is outgained.
proc noise::latch_integration_time {drain_capacitance n_threshold output_capacitance p_threshold current} {
    if {![measure::finite $current] || $current <= 0} {
        error "pair current '$current' is not positive"
    }
    set charge [expr {$drain_capacitance * abs($n_threshold) + $output_capacitance * abs($p_threshold)}]
    if {$charge <= 0} {
        error "no charge to integrate before the latch turns on"
    }
    return [expr {$charge / $current}]
}

# a figure at its node referred through a gain
proc noise::refer {sigma gain} {
    if {![measure::finite $gain] || $gain <= 0} {
        error "gain '$gain' is not positive"
    }
    return [expr {$sigma / $gain}]
}

proc noise::rss {values} {
    if {[llength $values] == 0} {
        error "nothing to add"
    }
    set sum 0.0
    foreach value $values {
        if {![measure::finite $value]} {
            error "'$value' is not a finite number"
        }
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum)}]
}

# ngspice keeps going after most errors, so its log is read for them
proc noise::check_log {text path} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|fatal|no such|not available|aborted|cannot|singular|timestep too small} $line]} {
            error "ngspice reported '[string trim $line]', see $path"
        }
    }
}

# A spectrum integrated here must match ngspice's own total over the band,
# which catches a file cut short or read in the wrong units.
proc noise::band_checked {path total} {
    set spectrum [read_spectrum $path]
    set ours [expr {sqrt([band_variance $spectrum])}]
    if {abs($ours - $total) > 0.02 * $total} {
        error "band of $path is $ours here and $total from ngspice"
    }
    return $spectrum
}

# named figures from an ngspice log, each printed once
proc noise::figures {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_.-]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $found $name]} {
            error "figure $name printed twice"
        }
        if {![measure::finite $value]} {
            error "figure $name is '$value', not a finite number"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "figure $name is missing"
        }
    }
    return $found
}
