# Trip bench hold study tests

source [file join [file dirname [info script]] setup.tcl]
source [file join $project_root analysis hold_study.tcl]

# Write signoff sim lines for every point, with the given trips of one point
#
# Every other point gets trips that agree across the three holds.
proc printed {moved_bench moved_vih moved_vil} {
    set lines {}
    foreach bench {trip_half trip trip_twice} {
        foreach corner {fs_rhigh ss_rhigh} {
            foreach vdd {2.0 3.7 5.5} {
                set vih 0.99418
                set vil 0.96998
                if {$bench eq $moved_bench && $corner eq "ss_rhigh" && $vdd eq "2.0"} {
                    set vih $moved_vih
                    set vil $moved_vil
                }
                lappend lines "$bench $corner temp=-40.0 vdd=$vdd: ramp_rise=1.006,\
                    ramp_fall=0.956, vih=$vih, vil=$vil, hysteresis=24.2"
            }
        }
    }
    return [join $lines \n]
}

proc misses {text} {
    return [lindex [hold::judge [hold::figures $text]] 1]
}

test hold-agree {trips that agree at every hold give no miss and twelve rows} -body {
    set judged [hold::judge [hold::figures [printed trip 0.99418 0.96998]]]
    list [llength [lindex $judged 0]] [lindex $judged 1]
} -result {12 0}

test hold-twice-inside {twice the hold moving a trip by 0.045 mV is no miss} -body {
    misses [printed trip_twice 0.994225 0.96998]
} -result 0

test hold-twice-past-up {twice the hold moving the rising trip up by 0.055 mV is a miss} -body {
    misses [printed trip_twice 0.994235 0.96998]
} -result 1

test hold-twice-past-down {twice the hold moving the falling trip down by 0.055 mV is a miss} -body {
    misses [printed trip_twice 0.99418 0.969925]
} -result 1

test hold-half-not-judged {half the hold may move a trip by more, since only doubling is held to the limit} -body {
    misses [printed trip_half 0.99518 0.96998]
} -result 0

test hold-missing-point {a point that one bench did not print fails} -body {
    set text [join [lrange [split [printed trip 0.99418 0.96998] \n] 1 end] \n]
    catch {hold::judge [hold::figures $text]} message
    set message
} -result {hold: no vih from trip_half at fs_rhigh, -40 C, 2.0 V}

test hold-garbled-figure {a figure that is not a number fails} -body {
    catch {hold::figures "trip fs_rhigh temp=-40.0 vdd=2.0: vih=abc, vil=0.97"} message
    set message
} -result {hold: cannot read 'vih=abc' in: trip fs_rhigh temp=-40.0 vdd=2.0: vih=abc, vil=0.97}

test hold-no-output {an empty output fails on its first point} -body {
    catch {hold::judge [hold::figures ""]} message
    set message
} -result {hold: no vih from trip_half at fs_rhigh, -40 C, 2.0 V}

test hold-scaled {the hold is halved and doubled in the deck} -body {
    lassign [hold::scaled ".param v_from=0.5 t_step=0.5u t_trial=5u\n" 2] hold text
    list $hold [string trim $text]
} -result {5 {.param v_from=0.5 t_step=0.5u t_trial=10u}}

test hold-scaled-missing {a deck without its hold fails} -body {
    catch {hold::scaled ".param t_step=0.5u\n" 2} message
    set message
} -result {hold: the trip bench must set t_trial once, in us}

test hold-scaled-twice {a deck that sets the hold twice fails} -body {
    catch {hold::scaled ".param t_trial=5u\n.param t_trial=6u\n" 2} message
    set message
} -result {hold: the trip bench must set t_trial once, in us}

finish
