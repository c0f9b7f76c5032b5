# fits of the model's laws and the agreement figure

namespace eval model_fit {}

# least squares of y against the columns of rows, by the normal equations
proc model_fit::solve {rows values} {
    set count [llength [lindex $rows 0]]
    if {[llength $rows] < $count} {
        error "fewer points ([llength $rows]) than unknowns ($count)"
    }
    set matrix {}
    for {set i 0} {$i < $count} {incr i} {
        set line {}
        for {set j 0} {$j < $count} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line $sum
        }
        set sum 0.0
        foreach row $rows value $values {
            set sum [expr {$sum + [lindex $row $i] * $value}]
        }
        lappend line $sum
        lappend matrix $line
    }

    # Gauss-Jordan with partial pivoting
    for {set column 0} {$column < $count} {incr column} {
        set pivot $column
        for {set i $column} {$i < $count} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "singular fit"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        set lead [lindex $matrix $column $column]
        set scaled {}
        foreach value [lindex $matrix $column] {
            lappend scaled [expr {$value / $lead}]
        }
        lset matrix $column $scaled
        for {set i 0} {$i < $count} {incr i} {
            if {$i == $column} {
                continue
            }
            set factor [lindex $matrix $i $column]
            set line {}
            foreach value [lindex $matrix $i] top $scaled {
                lappend line [expr {$value - $factor * $top}]
            }
            lset matrix $i $line
        }
    }
    set result {}
    foreach line $matrix {
        lappend result [lindex $line end]
    }
    return $result
}

proc model_fit::residual {rows values solution} {
    set worst 0.0
    foreach row $rows value $values {
        set model 0.0
        foreach x $row c $solution {
            set model [expr {$model + $x * $c}]
        }
        set worst [expr {max($worst, abs($model - $value))}]
    }
    return $worst
}

# PR = pr_at_1na + slope ln((iph + dark) / 1 nA), the dark current from a log grid
proc model_fit::receptor {points} {
    if {[llength $points] < 4} {
        error "receptor fit needs four points or more"
    }
    set best {}
    set dark_grid [list 0.0]
    for {set step 0} {$step <= 48} {incr step} {
        lappend dark_grid [expr {1e-14 * 10 ** ($step / 12.0)}]
    }
    foreach dark $dark_grid {
        set rows {}
        set values {}
        foreach point $points {
            lassign $point current level
            lappend rows [list 1.0 [expr {log(($current + $dark) / 1e-9)}]]
            lappend values $level
        }
        set solution [solve $rows $values]
        set error [residual $rows $values $solution]
        if {$best eq "" || $error < [dict get $best residual_v]} {
            set best [dict create pr_at_1na_v [lindex $solution 0] pr_slope_v [lindex $solution 1] \
                          dark_a $dark residual_v $error]
        }
    }
    return $best
}

# weight of a point in the fits, the inverse of its allowance in the agreement
proc model_fit::weight {level} {
    expr {1.0 / max(0.1 * abs($level), 1e-3)}
}

# INT - VMID = V_0 of the axis + amplitude tanh(kappa d / 2 U_T); for each kappa
# the rest is linear, and kappa is found by golden section in 0.1 to 2. Each
# point is weighted by the inverse of its allowance, so the fit meets the 1 mV
# near zero gradient as well as the 10 % at the ends. A kappa at either end of
# its range is flagged: the law does not fit, and the agreement will say so.
proc model_fit::difference {points thermal_voltage} {
    if {[llength $points] < 6} {
        error "difference fit needs six points or more"
    }
    set low 0.1
    set high 2.0
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a [expr {$high - $ratio * ($high - $low)}]
    set b [expr {$low + $ratio * ($high - $low)}]
    set fa [difference_at $points $thermal_voltage $a]
    set fb [difference_at $points $thermal_voltage $b]
    for {set step 0} {$step < 60} {incr step} {
        if {[dict get $fa cost] < [dict get $fb cost]} {
            set high $b
            set b $a
            set fb $fa
            set a [expr {$high - $ratio * ($high - $low)}]
            set fa [difference_at $points $thermal_voltage $a]
        } else {
            set low $a
            set a $b
            set fa $fb
            set b [expr {$low + $ratio * ($high - $low)}]
            set fb [difference_at $points $thermal_voltage $b]
        }
    }
    set best [expr {[dict get $fa cost] < [dict get $fb cost] ? $fa : $fb}]
    dict set best at_edge [expr {abs([dict get $best kappa] - 0.1) < 1e-3 || abs([dict get $best kappa] - 2.0) < 1e-3}]
    dict unset best cost
    return $best
}

# points {axis d int_minus_vmid}, axis h or v
proc model_fit::difference_at {points thermal_voltage kappa} {
    set rows {}
    set values {}
    set plain_rows {}
    set plain_values {}
    foreach point $points {
        lassign $point axis difference level
        if {$axis ni {h v}} {
            error "difference point with axis '$axis'"
        }
        set shape [expr {tanh($kappa * $difference / (2.0 * $thermal_voltage))}]
        set weight [weight $level]
        lappend rows [list [expr {$weight * ($axis eq "h")}] [expr {$weight * ($axis eq "v")}] \
                          [expr {$weight * $shape}]]
        lappend values [expr {$weight * $level}]
        lappend plain_rows [list [expr {$axis eq "h"}] [expr {$axis eq "v"}] $shape]
        lappend plain_values $level
    }
    set solution [solve $rows $values]
    set cost 0.0
    foreach row $rows value $values {
        set model 0.0
        foreach x $row c $solution {
            set model [expr {$model + $x * $c}]
        }
        set cost [expr {$cost + ($model - $value) ** 2}]
    }
    lassign $solution v0_h v0_v amplitude
    return [dict create kappa $kappa v0_h_v $v0_h v0_v_v $v0_v amplitude_v $amplitude \
                cost $cost residual_v [residual $plain_rows $plain_values $solution]]
}

# GRAD - VMID = pedestal of the axis + gain (INT - VMID); points {axis int grad},
# weighted as the law
proc model_fit::hold {points} {
    set rows {}
    set values {}
    set plain_rows {}
    set plain_values {}
    foreach point $points {
        lassign $point axis level held
        if {$axis ni {h v}} {
            error "hold point with axis '$axis'"
        }
        set weight [weight $held]
        lappend rows [list [expr {$weight * ($axis eq "h")}] [expr {$weight * ($axis eq "v")}] \
                          [expr {$weight * $level}]]
        lappend values [expr {$weight * $held}]
        lappend plain_rows [list [expr {$axis eq "h"}] [expr {$axis eq "v"}] $level]
        lappend plain_values $held
    }
    set solution [solve $rows $values]
    lassign $solution pedestal_h pedestal_v gain
    return [dict create pedestal_h_v $pedestal_h pedestal_v_v $pedestal_v hold_gain $gain \
                residual_v [residual $plain_rows $plain_values $solution]]
}

# worst |model - transistors| / max(10 % of |transistors|, 1 mV) over pairs {model transistors}
proc model_fit::agreement {pairs} {
    if {[llength $pairs] == 0} {
        error "no point to compare"
    }
    set worst 0.0
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "comparison point '$pair' is not a pair"
        }
        lassign $pair model transistors
        if {![string is double -strict $model] || ![string is double -strict $transistors]} {
            error "comparison point '$pair' is not numeric"
        }
        set allowance [expr {max(0.1 * abs($transistors), 1e-3)}]
        set worst [expr {max($worst, abs($model - $transistors) / $allowance)}]
    }
    return $worst
}

# records "WORD ?INDEX? NAME VALUE NAME VALUE ..." of a log, with the names that
# each must carry; an index is kept under the name index
proc model_fit::records {text word names} {
    set found {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne $word} {
            continue
        }
        set record [dict create]
        set pairs [lrange $fields 1 end]
        if {[llength $pairs] % 2 != 0} {
            if {![string is integer -strict [lindex $pairs 0]]} {
                error "garbled $word record: $line"
            }
            dict set record index [lindex $pairs 0]
            set pairs [lrange $pairs 1 end]
        }
        foreach {name value} $pairs {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                error "garbled $word record: $line"
            }
            dict set record $name $value
        }
        foreach name $names {
            if {![dict exists $record $name]} {
                error "$word record without $name: $line"
            }
        }
        lappend found $record
    }
    if {[llength $found] == 0} {
        error "no $word record"
    }
    return $found
}

# delay that puts a sine of this frequency at the phase of its transfer, in [0, 1 / frequency)
proc model_fit::phase_delay {phase_deg frequency} {
    set turns [expr {-$phase_deg / 360.0}]
    set turns [expr {$turns - floor($turns)}]
    return [expr {$turns / $frequency}]
}

# the photocurrents of benches/model_cell.sp, frame by frame:
# {index left right up down settle}
proc model_fit::cell_patterns {} {
    set patterns {}
    set index 0
    lappend patterns [list $index 200e-12 200e-12 200e-12 200e-12 1]
    foreach level {200e-12 1e-9 5e-9} {
        foreach ratio {1 1.25 2 4} {
            incr index
            set root [expr {sqrt($ratio)}]
            lappend patterns [list $index [expr {$level / $root}] [expr {$level * $root}] \
                                  [expr {$level / $root}] [expr {$level * $root}] 0]
        }
    }
    # V at 1:1 after H at 4:1, 10:1 and 1:10
    foreach {left right} {1e-9 4e-9 1e-9 10e-9 10e-9 1e-9} {
        incr index
        lappend patterns [list $index $left $right 1e-9 1e-9 0]
    }
    return $patterns
}

# frames of the idle deck, each from the DC state, as {index left right up down settle}
proc model_fit::idle_patterns {} {
    set patterns {}
    set index 0
    foreach {left right up down} {
        100e-12 400e-12 100e-12 400e-12
        200e-12 200e-12 400e-12 100e-12
        5e-9 5e-9 2.5e-9 10e-9
        1e-9 1.12e-9 1.12e-9 1e-9
        10e-9 1e-9 1e-9 1e-9
    } {
        lappend patterns [list $index $left $right $up $down 0]
        incr index
    }
    return $patterns
}

# The whole-cell deck and cell_patterns each write the photocurrents of every
# frame, so the PR differences that the deck measured {index dh dv ...} are held
# to the ones that the receptor law {pr_slope_v dark_a} gives for the patterns:
# within 20 % or 2 mV, whichever is larger, with the sign of the pattern.
proc model_fit::check_patterns {patterns measured receptor} {
    foreach name {pr_slope_v dark_a} {
        if {![dict exists $receptor $name]} {
            error "receptor fit without $name"
        }
    }
    if {[llength $patterns] != [llength $measured]} {
        error "[llength $measured] measured frames for [llength $patterns] patterns"
    }
    set slope [dict get $receptor pr_slope_v]
    set dark [dict get $receptor dark_a]
    foreach pattern $patterns record $measured {
        lassign $pattern index left right up down
        if {![dict exists $record index] || [dict get $record index] != $index} {
            error "measured frame [expr {[dict exists $record index] ? [dict get $record index] : {without index}}] where pattern $index stands"
        }
        foreach {name high low} [list dh $right $left dv $up $down] {
            set expected [expr {$slope * log(($high + $dark) / ($low + $dark))}]
            set value [dict get $record $name]
            if {abs($value - $expected) > max(0.2 * abs($expected), 2e-3)} {
                error "frame $index: $name $value V where its pattern gives $expected V"
            }
        }
    }
}

# small-signal gain from the PR difference to the held gradient, from the figures
# of a parameters file: the integrator's slope at zero times the hold's gain
proc model_fit::gain {parameters integration} {
    foreach name {int_rate_v_per_s kappa ut_v hold_gain} {
        if {![dict exists $parameters $name]} {
            error "parameters without $name"
        }
    }
    expr {[dict get $parameters int_rate_v_per_s] * $integration * [dict get $parameters kappa]
          / (2.0 * [dict get $parameters ut_v]) * [dict get $parameters hold_gain]}
}

# "name value" lines of a parameters file, # lines skipped, each name once
proc model_fit::read_parameters {text} {
    set parameters [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]
            || [string match -nocase *nan* [lindex $line 1]] || [string match -nocase *inf* [lindex $line 1]]} {
            error "garbled parameter line: $line"
        }
        if {[dict exists $parameters [lindex $line 0]]} {
            error "parameter [lindex $line 0] given twice"
        }
        dict set parameters [lindex $line 0] [lindex $line 1]
    }
    if {[dict size $parameters] == 0} {
        error "no parameter"
    }
    return $parameters
}

# worst held shift over the phases, either axis, divided by the gain
proc model_fit::worst_shift {records gain} {
    if {[llength $records] == 0} {
        error "no phase record"
    }
    set worst 0.0
    foreach record $records {
        foreach axis {h v} {
            set worst [expr {max($worst, abs([dict get $record shift_$axis]) / $gain)}]
        }
    }
    return $worst
}

# droop in V/s from the raw measures droop_span, droop_h and droop_v, the mean
# of both holds' change over the span
proc model_fit::droop {raw} {
    foreach name {droop_span droop_h droop_v} {
        if {![dict exists $raw $name]} {
            error "no raw measure $name"
        }
    }
    set span [dict get $raw droop_span]
    if {$span <= 0} {
        error "droop span $span is not positive"
    }
    expr {([dict get $raw droop_h] + [dict get $raw droop_v]) / 2.0 / $span}
}

# Every run of the edge deck {index fired end yes_h yes_v} must fire inside its
# own train of fine steps, which starts at START, at least 10 ns before the train
# ends, and leave both comparators decided, within a fifth of the supply of a
# rail. Returns the latest firing.
proc model_fit::check_runs {runs start supply} {
    if {[llength $runs] == 0} {
        error "no decision run"
    }
    set latest ""
    foreach run $runs {
        set index [dict get $run index]
        set fired [dict get $run fired]
        set end [dict get $run end]
        if {$fired <= $start || $fired > $end - 10e-9} {
            error "run $index fired at $fired, outside its fine steps from $start to $end"
        }
        foreach name {yes_h yes_v} {
            set level [dict get $run $name]
            if {$level > 0.2 * $supply && $level < 0.8 * $supply} {
                error "run $index left a comparator undecided ($name $level)"
            }
        }
        if {$latest eq "" || $fired > $latest} {
            set latest $fired
        }
    }
    return $latest
}

# The model under the sequencer RTL in Icarus over patterns {index left right up
# down settle}, with the own photoreceptor at 1 nA. Works in FOLDER and returns
# one record {index grad_h grad_v} a pattern.
proc model_fit::run_model {root folder parameters patterns} {
    if {![file readable $parameters]} {
        error "missing model parameters $parameters"
    }
    set lines [list 1e-9]
    foreach pattern $patterns {
        lappend lines [join [lrange $pattern 1 4] " "]
    }
    set path [file join $folder patterns.txt]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle

    set compiled [file join $folder agreement.vvp]
    set sources [list rtl/bobgrad_sequencer.sv model/bobgrad_model_parameters.sv \
                     model/bobgrad_receptor_model.sv model/bobgrad_model.sv model/bench/agreement_tb.sv]
    if {[catch {exec -ignorestderr iverilog -g2012 -o $compiled {*}[lmap source $sources {file join $root $source}]} output]} {
        error "iverilog: $output"
    }
    if {[catch {exec -ignorestderr vvp -n $compiled +model_parameters=[file normalize $parameters] +patterns=$path} output]} {
        error "vvp: $output"
    }
    set modelled [records $output frame {grad_h grad_v}]
    if {[llength $modelled] != [llength $patterns]} {
        error "the model gave [llength $modelled] frames for [llength $patterns] patterns"
    }
    return $modelled
}
