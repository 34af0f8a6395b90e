package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts tolerance.tcl]
source -encoding utf-8 $script
set cases [file join $here cases]

proc case {name} {
    return [file join $::cases $name]
}

proc table {reference candidate} {
    set config [datasheet::read_config [case datasheet_config.toml]]
    return [tolerance::compare $config [datasheet::read_values [case $reference]] [datasheet::read_values [case $candidate]]]
}

# spread (at most 4): 1.0 leaves 3, a tenth 0.3, and 1.2 is inside; 3.0 leaves 1, and 3.2 is not.
# margin (at least 0): 8.0 allows 0.8. window (20 to 100 ms): 40 allows 2, and 43 is not inside.
# quiet has no limit: a tenth of 378 is 37.8.
test tolerance-known {moves and allowances of a known pair, in the reference's order} -body {
    lmap item [table tolerance_reference.csv tolerance_candidate.csv] {
        lassign $item name where value other move allowed within
        format "%s %s %.2f %.2f %d" $name $where $move $allowed $within
    }
} -result {{spread tt sample 1 0.20 0.30 1} {spread slow sample 1 0.20 0.10 0} {margin tt sample 1 0.50 0.80 1} {window tt temp=0 3.00 2.00 0} {quiet tt 22.00 37.80 1}}

test tolerance-swapped {the same pair in the other order judges from the other side's margin} -body {
    set config [datasheet::read_config [case datasheet_config.toml]]
    set reference [datasheet::read_values [case tolerance_candidate.csv]]
    set reference [lsearch -all -inline -not -regexp $reference {sample 2}]
    lmap item [tolerance::compare $config $reference [datasheet::read_values [case tolerance_reference.csv]]] {
        format %.2f [lindex $item 5]
    }
} -result {0.28 0.08 0.85 2.30 40.00}

test tolerance-count {the printed table counts the figures outside their tenth} -body {
    lindex [split [tolerance::rst [table tolerance_reference.csv tolerance_candidate.csv]] \n] end
} -result {5 figures, 2 moved by more than a tenth of their margin}

test tolerance-rows {the printed table has one line a figure between its rules, the move of the slow spread judged no} -body {
    set lines [split [tolerance::rst [table tolerance_reference.csv tolerance_candidate.csv]] \n]
    list [llength $lines] [regexp -inline {\S+$} [lindex $lines 4]] [lindex $lines 1 0]
} -result {11 no Row}

test tolerance-missing-place {a reference figure that the candidate lacks fails} -body {
    table tolerance_reference.csv tolerance_candidate_short.csv
} -returnCodes error -result {tolerance: the candidate has no figure for window at tt temp=0}

test tolerance-unknown-row {a reference row that the configuration lacks fails} -body {
    table tolerance_unknown_row.csv tolerance_candidate.csv
} -returnCodes error -match glob -result {*row 'nosuchrow' of the reference*}

test tolerance-missing-file {a missing values file fails} -body {
    exec tclsh $script [case datasheet_config.toml] [case tolerance_reference.csv] [case no_such_values.csv]
} -returnCodes error -match glob -result {*no values file*}

test tolerance-garbled-file {a values file with a text figure fails} -body {
    exec tclsh $script [case datasheet_config.toml] [case tolerance_reference.csv] [case datasheet_values_text.csv]
} -returnCodes error -match glob -result {*not a finite number*}

test tolerance-empty {an empty reference fails} -body {
    table datasheet_values_empty.csv tolerance_candidate.csv
} -returnCodes error -match glob -result {*holds no figures*}

cleanupTests
