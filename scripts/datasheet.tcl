#!/usr/bin/env tclsh
# usage: tclsh -encoding utf-8 scripts/datasheet.tcl -run "CI run of 1a471e4" [-from build/signoff] [-out doc]

package require csv
package require json

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # benches whose level is not read from their netlist
    variable fixed_levels {
        model model
        trimmodel model
        agree {model against the extracted core}
        rtl logic
        flow logic
    }

    variable units {uA µA uV µV}
    variable target_mv 500.0
}

source [file join $datasheet::root measure measure.tcl]

# toml subset: tables, arrays of tables, strings, numbers, booleans, one-line arrays and inline tables
proc datasheet::read_toml {path} {
    if {![file readable $path]} {
        return -code error "datasheet: cannot read $path"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel

    set document {}
    set current {}
    set place {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$path line $number"
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z0-9_-]+)\s*\]\]\s*(#.*)?$} $line -> name]} {
            datasheet::store_table document $place $current
            set place [list array $name]
            set current {}
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_-]+)\s*\]\s*(#.*)?$} $line -> name]} {
            datasheet::store_table document $place $current
            if {[dict exists $document $name]} {
                return -code error "datasheet: $where: table \[$name\] is defined twice"
            }
            set place [list table $name]
            set current {}
            continue
        }
        if {[string index $line 0] eq "\["} {
            return -code error "datasheet: $where: unsupported table header: $line"
        }
        lassign [datasheet::toml_pair $line 0 $where] key value next
        set rest [string trim [string range $line $next end]]
        if {$rest ne "" && [string index $rest 0] ne "#"} {
            return -code error "datasheet: $where: text after the value: $rest"
        }
        if {$place eq ""} {
            if {[dict exists $document $key]} {
                return -code error "datasheet: $where: key $key is given twice"
            }
            dict set document $key $value
        } else {
            if {[dict exists $current $key]} {
                return -code error "datasheet: $where: key $key is given twice"
            }
            dict set current $key $value
        }
    }
    datasheet::store_table document $place $current
    return $document
}

proc datasheet::store_table {documentName place table} {
    upvar 1 $documentName document
    if {$place eq ""} {
        return
    }
    lassign $place kind name
    if {$kind eq "table"} {
        dict set document $name $table
    } else {
        dict lappend document $name $table
    }
}

proc datasheet::toml_pair {text index where} {
    set index [datasheet::skip_space $text $index]
    if {[string index $text $index] eq "\""} {
        lassign [datasheet::toml_string $text $index $where] key index
    } elseif {[regexp -start $index -indices {\A[A-Za-z0-9_-]+} $text range]} {
        set key [string range $text {*}$range]
        set index [expr {[lindex $range 1] + 1}]
    } else {
        return -code error "datasheet: $where: expected a key at: [string range $text $index end]"
    }
    set index [datasheet::skip_space $text $index]
    if {[string index $text $index] ne "="} {
        return -code error "datasheet: $where: expected '=' after $key (dotted keys are not read)"
    }
    lassign [datasheet::toml_value $text [expr {$index + 1}] $where] value index
    return [list $key $value $index]
}

proc datasheet::skip_space {text index} {
    while {[string index $text $index] in {" " "\t"}} {
        incr index
    }
    return $index
}

proc datasheet::toml_string {text index where} {
    set quote [string index $text $index]
    set value ""
    incr index
    set length [string length $text]
    while {$index < $length} {
        set char [string index $text $index]
        if {$char eq $quote} {
            return [list $value [expr {$index + 1}]]
        }
        if {$char eq "\\" && $quote eq "\""} {
            incr index
            set escaped [string index $text $index]
            switch -- $escaped {
                n {append value \n}
                t {append value \t}
                \" {append value \"}
                \\ {append value \\}
                u {
                    set hex [string range $text [expr {$index + 1}] [expr {$index + 4}]]
                    if {![regexp {^[0-9A-Fa-f]{4}$} $hex]} {
                        return -code error "datasheet: $where: bad \\u escape"
                    }
                    append value [format %c [scan $hex %x]]
                    incr index 4
                }
                default {
                    return -code error "datasheet: $where: unknown escape \\$escaped"
                }
            }
        } else {
            append value $char
        }
        incr index
    }
    return -code error "datasheet: $where: unterminated string"
}

proc datasheet::toml_value {text index where} {
    set index [datasheet::skip_space $text $index]
    set char [string index $text $index]
    if {$char in {\" '}} {
        return [datasheet::toml_string $text $index $where]
    }
    if {$char eq "\["} {
        set items {}
        incr index
        while 1 {
            set index [datasheet::skip_space $text $index]
            if {[string index $text $index] eq "\]"} {
                return [list $items [expr {$index + 1}]]
            }
            if {$index >= [string length $text]} {
                return -code error "datasheet: $where: unterminated array (arrays must close on their line)"
            }
            lassign [datasheet::toml_value $text $index $where] item index
            lappend items $item
            set index [datasheet::skip_space $text $index]
            set char [string index $text $index]
            if {$char eq ","} {
                incr index
            } elseif {$char ne "\]"} {
                return -code error "datasheet: $where: expected ',' or '\]' in an array"
            }
        }
    }
    if {$char eq "\{"} {
        set table {}
        incr index
        set index [datasheet::skip_space $text $index]
        if {[string index $text $index] eq "\}"} {
            return [list $table [expr {$index + 1}]]
        }
        while 1 {
            lassign [datasheet::toml_pair $text $index $where] key value index
            if {[dict exists $table $key]} {
                return -code error "datasheet: $where: key $key is given twice"
            }
            dict set table $key $value
            set index [datasheet::skip_space $text $index]
            set char [string index $text $index]
            incr index
            if {$char eq "\}"} {
                return [list $table $index]
            }
            if {$char ne ","} {
                return -code error "datasheet: $where: expected ',' or '\}' in an inline table"
            }
        }
    }
    if {[regexp -start $index -indices {\A(true|false)\M} $text range]} {
        return [list [string range $text {*}$range] [expr {[lindex $range 1] + 1}]]
    }
    if {[regexp -start $index -indices {\A[+-]?[0-9][0-9_]*(\.[0-9][0-9_]*)?([eE][+-]?[0-9]+)?} $text range]} {
        set word [string map {_ ""} [string range $text {*}$range]]
        return [list [expr {$word + 0}] [expr {[lindex $range 1] + 1}]]
    }
    return -code error "datasheet: $where: cannot read a value at: [string range $text $index end]"
}

# rows of a sign-off configuration: the included limits first, then its own
proc datasheet::read_config {path} {
    variable root
    set config [datasheet::read_toml $path]
    set corners {}
    set settings {}
    set rows {}
    set includes [expr {[dict exists $config include] ? [dict get $config include] : {}}]
    set sources {}
    foreach include $includes {
        lappend sources [list [datasheet::read_toml [file join $root $include]] 0]
    }
    lappend sources [list $config 1]
    foreach source $sources {
        lassign $source document own
        if {[dict exists $document corner]} {
            foreach corner [dict get $document corner] {
                lappend corners [dict get $corner name] [dict get $corner process]
                lappend settings [dict get $corner name] $corner
            }
        }
        if {![dict exists $document spec]} {
            continue
        }
        foreach entry [dict get $document spec] {
            lappend rows [datasheet::spec_row $entry $own $path]
        }
    }
    if {[llength $corners] == 0} {
        return -code error "datasheet: $path and its includes name no corner"
    }
    if {[llength $rows] == 0} {
        return -code error "datasheet: $path and its includes hold no \[\[spec\]\] row"
    }
    return [dict create corners $corners settings $settings rows $rows]
}

proc datasheet::spec_row {entry own path} {
    foreach key {name figure} {
        if {![dict exists $entry $key]} {
            return -code error "datasheet: a \[\[spec\]\] row of $path has no $key"
        }
    }
    set row [dict create name [dict get $entry name] figure [dict get $entry figure] own $own \
        min {} max {} unit "" stretch 0 samples 0 corners {} at {} statistic worst about ""]
    foreach key {min max} {
        if {[dict exists $entry $key]} {
            set bar [dict get $entry $key]
            if {![string is double -strict $bar]} {
                return -code error "datasheet: row [dict get $row name]: $key is not a number"
            }
            dict set row $key $bar
        }
    }
    foreach key {unit samples corners at statistic about} {
        if {[dict exists $entry $key]} {
            dict set row $key [dict get $entry $key]
        }
    }
    if {[dict exists $entry stretch]} {
        dict set row stretch [expr {[dict get $entry stretch] eq "true"}]
    }
    dict set row bench [lindex [split [dict get $row figure] .] 0]
    return $row
}

proc datasheet::expected_corners {row corners} {
    if {[llength [dict get $row corners]]} {
        return [dict get $row corners]
    }
    if {[dict get $row samples] > 0} {
        dict for {name process} $corners {
            if {$process eq "tt"} {
                return [list $name]
            }
        }
    }
    return [dict keys $corners]
}

# where: "slow", "slow temp=70", "tt sample 3", "tt, sigma/mean of 8 samples"
proc datasheet::parse_where {where} {
    if {![regexp {^([A-Za-z0-9_.+-]+)(.*)$} $where -> corner rest]} {
        return -code error "datasheet: cannot read the place '$where'"
    }
    set result [dict create corner $corner conditions {} sample 0 statistic ""]
    set rest [string trim $rest]
    if {[string index $rest 0] eq ","} {
        dict set result statistic [string trim [string range $rest 1 end]]
        return $result
    }
    set words [regexp -all -inline {\S+} $rest]
    while {[llength $words]} {
        set words [lassign $words word]
        if {$word eq "sample" && [string is integer -strict [lindex $words 0]]} {
            set words [lassign $words sample]
            dict set result sample $sample
        } elseif {[regexp {^([A-Za-z_]\w*)=(\S+)$} $word -> name value]} {
            dict lappend result conditions $name $value
        } else {
            return -code error "datasheet: cannot read '$word' in the place '$where'"
        }
    }
    return $result
}

proc datasheet::is_finite {word} {
    if {![string is double -strict $word] || [catch {expr {abs($word) <= 1.7976931348623157e308}} finite]} {
        return 0
    }
    return $finite
}

proc datasheet::read_values {path} {
    if {![file exists $path]} {
        return -code error "datasheet: no values file $path (run signoff first)"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    set lines [split [string trimright $text \n] \n]
    if {[string trimright [lindex $lines 0] \r] ne "row,where,value,unit,netlist"} {
        return -code error "datasheet: $path does not begin with row,where,value,unit,netlist"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line \r]
        if {$line eq ""} {
            continue
        }
        if {![csv::iscomplete $line]} {
            return -code error "datasheet: $path line $number: unbalanced quotes"
        }
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            return -code error "datasheet: $path line $number: [llength $fields] fields, not 5"
        }
        lassign $fields name where value unit netlist
        if {$name eq ""} {
            return -code error "datasheet: $path line $number: no row name"
        }
        if {![datasheet::is_finite $value]} {
            return -code error "datasheet: $path line $number: '$value' is not a finite number"
        }
        set entry [datasheet::parse_where $where]
        dict set entry row $name
        dict set entry where $where
        dict set entry value $value
        dict set entry unit $unit
        dict set entry netlist $netlist
        lappend values $entry
    }
    if {[llength $values] == 0} {
        return -code error "datasheet: $path holds no figures"
    }
    return $values
}

# distance inside the limits, negative when missed; a row without limits ranks its largest first
proc datasheet::margin {row value} {
    set margins {}
    if {[dict get $row min] ne ""} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict get $row max] ne ""} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    if {[llength $margins] == 0} {
        return [expr {-$value}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

proc datasheet::worst {row entries} {
    set chosen {}
    foreach entry $entries {
        set margin [datasheet::margin $row [dict get $entry value]]
        if {$chosen eq "" || $margin < $least} {
            set chosen $entry
            set least $margin
        }
    }
    return $chosen
}

# worst entry at each corner
proc datasheet::corner_worst {row values} {
    set groups {}
    foreach entry $values {
        if {[dict get $entry row] eq [dict get $row name]} {
            dict lappend groups [dict get $entry corner] $entry
        }
    }
    set result {}
    dict for {corner entries} $groups {
        dict set result $corner [datasheet::worst $row $entries]
    }
    return $result
}

proc datasheet::has_limit {row} {
    return [expr {[dict get $row min] ne "" || [dict get $row max] ne ""}]
}

proc datasheet::status {row figures corners} {
    if {[dict size $figures] == 0} {
        return "no value"
    }
    foreach corner [datasheet::expected_corners $row $corners] {
        if {![dict exists $figures $corner]} {
            return "no value at $corner"
        }
    }
    if {![datasheet::has_limit $row]} {
        set word reported
    } else {
        set word met
        dict for {corner entry} $figures {
            if {[datasheet::margin $row [dict get $entry value]] < 0} {
                set word missed
            }
        }
    }
    if {[dict get $row stretch]} {
        return "stretch, $word"
    }
    return $word
}

# three significant digits, whole numbers from 100 up
proc datasheet::number_text {value} {
    set size [expr {abs($value)}]
    if {$size >= 100 || $size == 0} {
        return [format %.0f $value]
    }
    set decimals [expr {2 - int(floor(log10($size)))}]
    return [format %.${decimals}f $value]
}

proc datasheet::unit_text {unit} {
    variable units
    if {[dict exists $units $unit]} {
        return [dict get $units $unit]
    }
    return $unit
}

proc datasheet::with_unit {text unit} {
    set unit [datasheet::unit_text $unit]
    if {$unit eq ""} {
        return $text
    }
    return "$text $unit"
}

proc datasheet::limit_text {row} {
    set low [dict get $row min]
    set high [dict get $row max]
    set unit [dict get $row unit]
    if {$low ne "" && $high ne ""} {
        set text [datasheet::with_unit "[datasheet::bar_text $low] to [datasheet::bar_text $high]" $unit]
    } elseif {$low ne ""} {
        set text [datasheet::with_unit "≥ [datasheet::bar_text $low]" $unit]
    } elseif {$high ne ""} {
        set text [datasheet::with_unit "≤ [datasheet::bar_text $high]" $unit]
    } else {
        return none
    }
    if {[dict get $row statistic] ne "worst"} {
        set text "[string map {sigma σ} [dict get $row statistic]] $text"
    }
    return $text
}

proc datasheet::bar_text {value} {
    return [format %g $value]
}

proc datasheet::condition_text {conditions} {
    set words {}
    foreach {name value} $conditions {
        switch -- $name {
            temp {lappend words "$value C"}
            vdd {lappend words "$value V"}
            default {lappend words "$name $value"}
        }
    }
    return [join $words ", "]
}

proc datasheet::figure_text {row entry} {
    set text [datasheet::with_unit [datasheet::number_text [dict get $entry value]] [dict get $row unit]]
    if {[llength [dict get $entry conditions]]} {
        append text " ([datasheet::condition_text [dict get $entry conditions]])"
    }
    return $text
}

# how the row was sampled, from its figures
proc datasheet::sampling_text {row values} {
    set samples 0
    set statistic ""
    foreach entry $values {
        if {[dict get $entry row] ne [dict get $row name]} {
            continue
        }
        set samples [expr {max($samples, [dict get $entry sample])}]
        if {[dict get $entry statistic] ne ""} {
            set statistic [string map {sigma σ} [dict get $entry statistic]]
        }
    }
    if {$statistic ne ""} {
        return $statistic
    }
    if {$samples > 0} {
        return "worst of $samples seeds"
    }
    if {[dict get $row samples] > 0} {
        return "[dict get $row samples] seeds"
    }
    return ""
}

# level of a bench's runs: the header of each cell in the netlist signoff gave it
proc datasheet::bench_level {folder} {
    set netlists [glob -nocomplain -directory $folder */cells.spice]
    if {[llength $netlists] == 0} {
        return -code error "datasheet: no run of $folder holds a cells.spice"
    }
    set drawn 0
    set plain 0
    foreach path $netlists {
        set channel [open $path r]
        set lines [split [read $channel] \n]
        close $channel
        if {![string match "\\* The cells of bench *" [lindex $lines 0]]} {
            return -code error "datasheet: $path does not begin with its bench's cell list"
        }
        foreach line [lrange $lines 1 end] {
            if {[regexp {^\* (\w+)(, extracted by Magic)?$} $line -> cell extracted]} {
                if {$extracted ne ""} {
                    incr drawn
                } else {
                    incr plain
                }
            }
        }
    }
    if {$drawn + $plain == 0} {
        return -code error "datasheet: the runs in $folder name no cell"
    }
    if {$drawn == 0} {
        return schematic
    }
    if {$plain == 0} {
        return extracted
    }
    return "extracted core"
}

proc datasheet::row_level {row figures spec} {
    variable fixed_levels
    set bench [dict get $row bench]
    if {[dict exists $fixed_levels $bench]} {
        return [dict get $fixed_levels $bench]
    }
    # a row whose runs gave no value still has the level of its bench's netlists
    set folder [file join $spec $bench]
    if {[dict size $figures] || [llength [glob -nocomplain -directory $folder */cells.spice]]} {
        return [datasheet::bench_level $folder]
    }
    return unknown
}

# "name = number" lines of a post script or command bench
proc datasheet::read_figures {path} {
    if {![file exists $path]} {
        return -code error "datasheet: no log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![datasheet::is_finite $value]} {
                return -code error "datasheet: $path: $name is '$value', not a finite number"
            }
            dict set figures $name $value
        }
    }
    if {[dict size $figures] == 0} {
        return -code error "datasheet: $path holds no 'name = number' line"
    }
    return $figures
}

proc datasheet::compression_points {path} {
    set points {}
    dict for {name value} [datasheet::read_figures $path] {
        if {[regexp {^amp_(\d+)_mv$} $name -> input]} {
            lappend points [list $input $value]
        }
    }
    if {[llength $points] < 2} {
        return -code error "datasheet: $path holds fewer than two settled amplitudes"
    }
    return [lsort -integer -index 0 $points]
}

# settled amplitude of each code, "code 1010 amplitude 525.78 mV"
proc datasheet::trim_points {path} {
    if {![file exists $path]} {
        return -code error "datasheet: no trim log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set amplitudes {}
    foreach line [split $text \n] {
        if {![string match "code *" $line]} {
            continue
        }
        if {![regexp {^code ([01]{4}) amplitude (\S+) mV$} $line -> bits amplitude] || ![datasheet::is_finite $amplitude]} {
            return -code error "datasheet: $path: cannot read '$line'"
        }
        set code [expr "0b$bits"]
        if {[dict exists $amplitudes $code]} {
            return -code error "datasheet: $path: code $bits is given twice"
        }
        dict set amplitudes $code $amplitude
    }
    if {[dict size $amplitudes] != 16} {
        return -code error "datasheet: $path holds [dict size $amplitudes] of the 16 codes"
    }
    set points {}
    foreach code [lsort -integer [dict keys $amplitudes]] {
        lappend points [list $code [dict get $amplitudes $code]]
    }
    return $points
}

# output noise of one corner: the deck prints the bands, the post script the blocks
proc datasheet::noise_bands {log} {
    set figures [datasheet::read_figures $log]
    set bands {}
    foreach name {vout_uvrms ecg_uvrms emg_uvrms} {
        if {![dict exists $figures $name]} {
            return -code error "datasheet: $log has no $name"
        }
        lappend bands [dict get $figures $name]
    }
    return $bands
}

# {block uvrms flicker_pct} largest first, the overall flicker share, and the contributor lines
proc datasheet::noise_blocks {path} {
    set figures [datasheet::read_figures $path]
    set blocks {}
    dict for {name value} $figures {
        if {![regexp {^block_(\w+)_uvrms$} $name -> block]} {
            continue
        }
        if {![dict exists $figures block_${block}_flicker_pct]} {
            return -code error "datasheet: $path gives no flicker share for block $block"
        }
        lappend blocks [list $block $value [dict get $figures block_${block}_flicker_pct]]
    }
    if {[llength $blocks] == 0} {
        return -code error "datasheet: $path names no block"
    }
    if {![dict exists $figures flicker_pct]} {
        return -code error "datasheet: $path has no flicker_pct"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set devices {}
    foreach line [split $text \n] {
        if {![string match "contributor *" $line]} {
            continue
        }
        if {![regexp {^contributor (\d+): (\S+) \(([\w.]+)\) (\S+) uV rms, (\S+) % of the power$} $line -> rank device kind rms share]
                || ![datasheet::is_finite $rms] || ![datasheet::is_finite $share]} {
            return -code error "datasheet: $path: cannot read '$line'"
        }
        lappend devices [list $device $kind $rms $share]
    }
    if {[llength $devices] == 0} {
        return -code error "datasheet: $path names no contributor"
    }
    return [list [lsort -real -decreasing -index 1 $blocks] [dict get $figures flicker_pct] $devices]
}

# settled peak, trough, amplitude and amplitude change of each input and front-end offset
proc datasheet::offset_points {path} {
    set figures [datasheet::read_figures $path]
    set points {}
    foreach input {100 250} {
        foreach offset {-20 0 20} word {m20 0 p20} {
            set point [list $input $offset]
            foreach name [list peak_${input}_${word}_mv trough_${input}_${word}_mv amp_${input}_${word}_mv] {
                if {![dict exists $figures $name]} {
                    return -code error "datasheet: $path has no $name"
                }
                lappend point [dict get $figures $name]
            }
            if {$offset == 0} {
                lappend point 0.0
            } elseif {[dict exists $figures amp_change_${input}_${word}_pct]} {
                lappend point [dict get $figures amp_change_${input}_${word}_pct]
            } else {
                return -code error "datasheet: $path has no amp_change_${input}_${word}_pct"
            }
            lappend points $point
        }
    }
    return $points
}

proc datasheet::spice_number {word} {
    if {![regexp -nocase {^([+-]?[0-9]*\.?[0-9]+(?:e[+-]?[0-9]+)?)(meg|[fpnumkgt])?} $word -> mantissa suffix]} {
        return -code error "datasheet: '$word' is not a SPICE number"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12} [string tolower $suffix]]
    return [expr {$mantissa * $scale}]
}

# input peak against time from the sine sources in series, and their frequency: every source
# shares one frequency and starts on a zero crossing, so the peaks add with their signs
proc datasheet::input_steps {deck} {
    if {![file exists $deck]} {
        return -code error "datasheet: no deck $deck"
    }
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    set sources {}
    set frequency ""
    foreach line [split $text \n] {
        if {![regexp -nocase {^v\S*\s+\S+\s+\S+\s+sin\s*\(([^)]*)\)} $line -> arguments]} {
            continue
        }
        set words [regexp -all -inline {\S+} $arguments]
        if {[llength $words] < 3} {
            return -code error "datasheet: $deck: cannot read '$line'"
        }
        lassign $words offset amplitude source_frequency delay
        if {$delay eq ""} {
            set delay 0
        }
        set source_frequency [datasheet::spice_number $source_frequency]
        if {$frequency eq ""} {
            set frequency $source_frequency
        } elseif {abs($source_frequency - $frequency) > 1e-9*$frequency} {
            return -code error "datasheet: $deck: the sine sources differ in frequency"
        }
        lappend sources [list [datasheet::spice_number $delay] [datasheet::spice_number $amplitude]]
    }
    if {[llength $sources] == 0} {
        return -code error "datasheet: $deck has no sine source"
    }
    set steps {}
    set peak 0.0
    foreach source [lsort -real -index 0 $sources] {
        lassign $source start amplitude
        set peak [expr {$peak + $amplitude}]
        if {[llength $steps] && [lindex $steps end 0] == $start} {
            lset steps end 1 [expr {abs($peak)}]
        } else {
            lappend steps [list $start [expr {abs($peak)}]]
        }
    }
    return [list $frequency $steps]
}

# least and greatest value in each bin of time; a bin that its samples span less than halfway
# (the lone last sample of a run) is dropped
proc datasheet::envelope {times values width} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        return -code error "datasheet: no waveform to bin"
    }
    set bins {}
    set current ""
    foreach time $times value $values {
        set index [expr {int(floor($time/$width))}]
        if {$index ne $current} {
            if {$current ne "" && $last - $first >= 0.5*$width} {
                lappend bins [list [expr {($current + 0.5)*$width}] $low $high]
            }
            set current $index
            set first $time
            set low $value
            set high $value
        } else {
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
        }
        set last $time
    }
    if {$last - $first >= 0.5*$width} {
        lappend bins [list [expr {($current + 0.5)*$width}] $low $high]
    }
    if {[llength $bins] == 0} {
        return -code error "datasheet: the waveform is shorter than one bin"
    }
    return $bins
}

proc datasheet::pending_rows {path} {
    if {![file exists $path]} {
        return -code error "datasheet: no pending list $path"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^(\S+)\s+(.+)$} $line -> key reason]} {
            lappend rows $key [string trim $reason]
        }
    }
    return $rows
}

proc datasheet::pending_reason {pending config row} {
    foreach {key reason} $pending {
        if {[string match $key "$config:spec:$row"]} {
            return $reason
        }
    }
    return ""
}

proc datasheet::verdict {path} {
    if {![file exists $path]} {
        return -code error "datasheet: no report $path"
    }
    set channel [open $path r]
    set report [json::json2dict [read $channel]]
    close $channel
    if {![dict exists $report verdict]} {
        return -code error "datasheet: $path has no verdict"
    }
    return [dict get $report verdict]
}

proc datasheet::write_file {path text} {
    set channel [open $path w]
    fconfigure $channel -encoding utf-8 -translation lf
    puts -nonewline $channel $text
    close $channel
}

proc datasheet::table_cell {text} {
    return [string map {| \\|} $text]
}

# gnuplot scripts
proc datasheet::gnuplot {folder name script} {
    set path [file join $folder $name.gp]
    datasheet::write_file $path $script
    set here [pwd]
    cd $folder
    set failed [catch {exec gnuplot $name.gp 2>@1} message]
    cd $here
    if {$failed} {
        return -code error "datasheet: gnuplot failed on $path: $message"
    }
    if {![file exists [file join $folder $name.png]] || [file size [file join $folder $name.png]] == 0} {
        return -code error "datasheet: gnuplot wrote no $name.png"
    }
}

proc datasheet::terminal {name title} {
    return "set terminal pngcairo size 640,400 font 'sans,9'\nset output '$name.png'\nset title \"[string map {\" '} $title]\" noenhanced\nset grid lc rgb '#dddddd'\nset key noenhanced\n"
}

proc datasheet::write_points {path series} {
    set text ""
    foreach points $series {
        foreach point $points {
            append text [join $point " "] \n
        }
        append text \n\n
    }
    datasheet::write_file $path $text
}

proc datasheet::plot_main {folder run level bins steps} {
    set band {}
    foreach bin $bins {
        lassign $bin time low high
        lappend band [list [expr {1e3*$time}] [expr {1e3*$low}] [expr {1e3*$high}]]
    }
    set stop [expr {[lindex $bins end 0] + 0.5*([lindex $bins end 0] - [lindex $bins end-1 0])}]
    set input {}
    foreach step $steps {
        lappend input [list [expr {1e3*[lindex $step 0]}] [expr {1e3*[lindex $step 1]}]]
    }
    lappend input [list [expr {1e3*$stop}] [lindex $input end 1]]
    datasheet::write_points [file join $folder main_band.dat] [list $band]
    datasheet::write_points [file join $folder main_input.dat] [list $input]
    set script [datasheet::terminal datasheet_main "make sim transient at tt, $run ($level)"]
    append script "set xlabel 'time (ms)'\nset ylabel 'mV from VCM'\nset xrange \[0:[expr {1e3*$stop}]\]\n"
    append script "set yrange \[-800:800\]\nset key bottom right\n"
    append script "plot 'main_band.dat' using 1:2:3 with filledcurves lc rgb '#7fa7d4' title 'VOUT - VCM', \\\n"
    append script "  'main_input.dat' using 1:2 with steps lw 2 lc rgb '#c0392b' title 'VIN peak', \\\n"
    append script "  '' using 1:(-\$2) with steps lw 2 lc rgb '#c0392b' notitle, \\\n"
    append script "  $datasheet::target_mv with lines dt 2 lc rgb '#333333' title '500 mV target'\n"
    datasheet::gnuplot $folder datasheet_main $script
}

proc datasheet::plot_series {folder name title xlabel ylabel xrange series labels extra} {
    datasheet::write_points [file join $folder $name.dat] $series
    set script [datasheet::terminal $name $title]
    append script "set xlabel '$xlabel'\nset ylabel '$ylabel'\nset xrange \[$xrange\]\nset key top left\n$extra"
    set parts {}
    set index 0
    foreach label $labels {
        set marker [lindex {"pt 7 ps 1.3" "pt 4 ps 1.1" "pt 2 ps 0.9"} [expr {$index % 3}]]
        lappend parts "'$name.dat' index $index using 1:2 with linespoints $marker lw 1.5 title '$label'"
        incr index
    }
    lappend parts "$datasheet::target_mv with lines dt 2 lc rgb '#333333' title '500 mV target'"
    append script "plot [join $parts ", \\\n  "]\n"
    datasheet::gnuplot $folder $name $script
}

proc datasheet::parse_options {arguments} {
    variable root
    set options [dict create -run "" -from [file join $root build signoff] -out [file join $root doc]]
    if {[llength $arguments] % 2} {
        return -code error "datasheet: options come in pairs: -run NAME \[-from FOLDER\] \[-out FOLDER\]"
    }
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            return -code error "datasheet: unknown option $name"
        }
        dict set options $name $value
    }
    if {[string trim [dict get $options -run]] eq ""} {
        return -code error "datasheet: name the sign-off run that the figures come from, e.g. -run \"CI run of 1a471e4\" (make datasheet RUN=...)"
    }
    return $options
}

# one configuration's results table
proc datasheet::results_table {name config values spec pending} {
    set corners [dict get $config corners]
    set header "| Row | Bench | Limit |"
    set rule "|---|---|---|"
    foreach corner [dict keys $corners] {
        append header " $corner |"
        append rule "---|"
    }
    append header " Level | Status |"
    append rule "---|---|"
    set lines [list $header $rule]
    set missing {}
    foreach row [dict get $config rows] {
        set figures [datasheet::corner_worst $row $values]
        set status [datasheet::status $row $figures $corners]
        set level [datasheet::row_level $row $figures $spec]
        set label [dict get $row name]
        if {[dict get $row own]} {
            append label " (own row)"
        }
        set bench [dict get $row bench]
        if {[set sampling [datasheet::sampling_text $row $values]] ne ""} {
            append bench ", $sampling"
        }
        set cells [list $label $bench [datasheet::limit_text $row]]
        set expected [datasheet::expected_corners $row $corners]
        foreach corner [dict keys $corners] {
            if {[dict exists $figures $corner]} {
                lappend cells [datasheet::figure_text $row [dict get $figures $corner]]
            } elseif {$corner in $expected} {
                lappend cells "no value"
            } else {
                lappend cells ""
            }
        }
        lappend cells $level $status
        lappend lines "| [join [lmap cell $cells {datasheet::table_cell $cell}] { | }] |"
        if {[string match "no value*" $status]} {
            lappend missing [list [dict get $row name] [dict get $row bench] $level \
                [datasheet::pending_reason $pending $name [dict get $row name]]]
        }
    }
    foreach entry $values {
        set known 0
        foreach row [dict get $config rows] {
            if {[dict get $row name] eq [dict get $entry row]} {
                set known 1
            }
        }
        if {!$known} {
            return -code error "datasheet: the values of $name hold row [dict get $entry row], which the configuration lacks"
        }
    }
    return [list [join $lines \n] $missing]
}

# transistor releases written by scripts/release_check.tcl: corner,temp,release_ms,...
proc datasheet::read_releases {path} {
    if {![file exists $path]} {
        return -code error "datasheet: no transistor releases $path (make release-check)"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set source ""
    set releases {}
    set header 0
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^# generated by \S+ \([^)]*\) from (.*)$} $line -> source]} {
            continue
        }
        if {$line eq "corner,temp,release_ms,peak_180_mv,peak_300_mv"} {
            set header 1
            continue
        }
        set fields [split $line ,]
        if {!$header || [llength $fields] != 5} {
            return -code error "datasheet: $path line $number: '$line' is not a release line"
        }
        lassign $fields corner temp release
        if {![string is integer -strict $temp] || ![datasheet::is_finite $release]} {
            return -code error "datasheet: $path line $number: '$line' is not a release line"
        }
        dict set releases "$corner $temp" $release
    }
    if {$source eq "" || [dict size $releases] == 0} {
        return -code error "datasheet: $path names no source or holds no release"
    }
    return [list $source $releases]
}

# model release of the release row against the transistors', corner by corner and temperature
proc datasheet::release_table {values releases} {
    set model {}
    foreach entry $values {
        if {[dict get $entry row] ne "release"} continue
        set conditions [dict get $entry conditions]
        if {![dict exists $conditions temp]} {
            return -code error "datasheet: a release figure at [dict get $entry where] has no temperature"
        }
        dict set model "[dict get $entry corner] [dict get $conditions temp]" [dict get $entry value]
    }
    set lines [list "| Corner | Temperature | Model | Transistors |" "|---|---|---|---|"]
    foreach key [dict keys $releases] {
        lassign $key corner temp
        set modelled [expr {[dict exists $model $key] ? "[datasheet::number_text [dict get $model $key]] ms" : "not run"}]
        lappend lines "| $corner | $temp C | $modelled | [datasheet::number_text [dict get $releases $key]] ms |"
    }
    return [join $lines \n]
}

proc datasheet::main {arguments} {
    variable root
    set options [datasheet::parse_options $arguments]
    set run [dict get $options -run]
    set from [dict get $options -from]
    set out [dict get $options -out]

    if {[auto_execok gnuplot] eq ""} {
        return -code error "datasheet: gnuplot is not installed (Debian package gnuplot-nox)"
    }
    if {![file isdirectory $out]} {
        return -code error "datasheet: no output folder $out"
    }

    # sign-off results
    set pending [datasheet::pending_rows [file join $root signoff pending]]
    set tables {}
    set missing {}
    set verdicts {}
    foreach name {nosval nosval_core nosval_crossing} {
        set config [datasheet::read_config [file join $root signoff $name.toml]]
        set spec [file join $from $name spec]
        set values [datasheet::read_values [file join $spec values.csv]]
        lappend verdicts $name [datasheet::verdict [file join $from $name report.json]]
        lassign [datasheet::results_table $name $config $values $spec $pending] table lacking
        lappend tables $name $table
        lappend missing {*}$lacking
        if {$name eq "nosval"} {
            set corners [dict get $config corners]
            set corner_words [datasheet::corner_text [dict get $config settings]]
        }
    }
    set spec [file join $from nosval spec]
    lassign [datasheet::read_releases [file join $root doc release_transistors.csv]] release_source releases
    set release_table [datasheet::release_table [datasheet::read_values [file join $spec values.csv]] $releases]

    # main bench capture and its deck
    set main_run [file join $spec main tt]
    lassign [measure::read_wrdata [file join $main_run main.txt] 2] times vout vcm
    lassign [datasheet::input_steps [file join $main_run run.sp]] frequency steps
    set bins [datasheet::envelope $times [measure::difference $vout $vcm] [expr {1.0/$frequency}]]
    set main_figures [datasheet::read_figures [file join $main_run post.log]]
    foreach figure {amp_180_mv amp_300_mv amp_180_after_mv attack_ms release_ms} {
        if {![dict exists $main_figures $figure]} {
            return -code error "datasheet: $main_run/post.log has no $figure"
        }
    }
    set main_level [datasheet::bench_level [file join $spec main]]

    # compression and trim steps at each corner
    set compression {}
    set trim {}
    foreach corner [dict keys $corners] {
        lappend compression [datasheet::compression_points [file join $spec comp $corner post.log]]
        lappend trim [datasheet::trim_points [file join $spec trimstep $corner command.log]]
    }
    set comp_level [datasheet::bench_level [file join $spec comp]]
    set trim_level [datasheet::bench_level [file join $spec trimstep]]

    # noise at each corner, its contributors and the front-end offset at tt
    set noise {}
    foreach corner [dict keys $corners] {
        lappend noise $corner [datasheet::noise_bands [file join $spec noise $corner run.log]]
    }
    set sections [datasheet::noise_text $run [datasheet::bench_level [file join $spec noise]] $noise \
        [datasheet::noise_blocks [file join $spec noise tt post.log]]]
    append sections [datasheet::offset_text $run [datasheet::bench_level [file join $spec offset]] \
        [datasheet::offset_points [file join $spec offset tt post.log]]]

    if {[catch {exec git -C $root log -1 --format=%h -- doc/core.png} core_commit] || $core_commit eq ""} {
        return -code error "datasheet: git cannot date doc/core.png: $core_commit"
    }

    # plots, staged before anything in the output folder changes
    set stage [file join $root build datasheet]
    file delete -force $stage
    file mkdir $stage
    datasheet::plot_main $stage $run $main_level $bins $steps
    datasheet::plot_series $stage datasheet_compression "compression at every corner, $run ($comp_level)" \
        "input peak (mV)" "settled output amplitude (mV)" "50:450" $compression [dict keys $corners] ""
    datasheet::plot_series $stage datasheet_trim "trim steps at every corner, $run ($trim_level)" \
        "trim code" "settled output amplitude (mV)" "-0.5:15.5" $trim [dict keys $corners] \
        "set xtics 0,1,15\nset key bottom right\n"

    set text [datasheet::document $run $corner_words $verdicts $tables $missing $pending $main_figures $steps \
        [list main $main_level comp $comp_level trimstep $trim_level] $core_commit \
        [list $release_source $release_table] $sections]
    foreach name {datasheet_main datasheet_compression datasheet_trim} {
        file copy -force [file join $stage $name.png] [file join $out $name.png]
    }
    datasheet::write_file [file join $out datasheet.md] $text
    puts "datasheet: wrote [file join $out datasheet.md] and three plots from the $run"
}

proc datasheet::noise_text {run level noise contributors} {
    lassign $contributors blocks flicker devices
    set text "## Noise\n\n"
    append text [datasheet::paragraph "The noise bench regulates a DC input 0.2 V above VCM at code 1000
        and runs .noise from the input source to VOUT at an operating point that its post script
        checks: VOUT within 20 mV of VTGT and VC inside the corner's span for gains 1.25 to 5. The
        output noise below is from the $run on the [datasheet::level_phrase $level]. With a DC input
        the detector conducts all the time, so the loop holds down the noise of the signal path up
        to about 1 kHz, and the ECG and EMG bands are read in that state."]
    append text "| Corner | 1 Hz to 10 kHz | ECG band, 0.5 to 150 Hz | EMG band, 20 to 500 Hz |\n|---|---|---|---|\n"
    foreach {corner bands} $noise {
        append text "| $corner | [join [lmap band $bands {datasheet::with_unit [datasheet::number_text $band] uV}] { | }] |\n"
    }
    append text \n
    append text [datasheet::paragraph "At tt, [datasheet::number_text $flicker] % of the output noise
        power from 1 Hz to 10 kHz is flicker noise. Each block's share, from ngspice's noise
        contributions of its devices:"]
    append text "| Block | Output noise | Flicker share |\n|---|---|---|\n"
    foreach block $blocks {
        lassign $block name rms share
        append text "| $name | [datasheet::with_unit [datasheet::number_text $rms] uV] | [datasheet::number_text $share] % |\n"
    }
    append text \n
    append text [datasheet::paragraph "The largest single contributors at tt, named as in the
        extracted netlist of their block:"]
    append text "| Device | Kind | Output noise | Share of the power |\n|---|---|---|---|\n"
    foreach device $devices {
        lassign $device name kind rms share
        append text "| $name | $kind | [datasheet::with_unit [datasheet::number_text $rms] uV] | [datasheet::number_text $share] % |\n"
    }
    return "$text\n"
}

proc datasheet::offset_text {run level points} {
    set text "## Front-end offset\n\n"
    append text [datasheet::paragraph "The offset bench holds VIN 20 mV below, at and 20 mV above VCM
        at 100 and 250 mV peak input, code 1000, tt, starting from a preset hold state. The loop
        regulates the positive peak, so a DC difference at the input moves the amplitude (half the
        peak-to-peak) by about the path gain times the difference. Figures from the $run on the
        [datasheet::level_phrase $level], settled over the last 3 cycles of each plateau, with the
        change of the amplitude from the zero offset in % of 500 mV. The trim search reads the
        amplitude, so the code found takes out the macro's own output offset at 250 mV input, but not
        a DC difference that VIN brings after trim."]
    append text "| Input peak | VIN − VCM | Settled peak | Settled trough | Amplitude | Change |\n|---|---|---|---|---|---|\n"
    foreach point $points {
        lassign $point input offset peak trough amplitude change
        set cells [list "$input mV" [expr {$offset == 0 ? "0 mV" : [format "%+d mV" $offset]}]]
        foreach value [list $peak $trough $amplitude] {
            lappend cells "[format %.1f $value] mV"
        }
        lappend cells [expr {$offset == 0 ? "" : "[format %+.1f $change] %"}]
        append text "| [join $cells { | }] |\n"
    }
    append text \n
    if {[tcl::mathfunc::max {*}[lmap point $points {lindex $point 3}]] >= 590} {
        append text [datasheet::paragraph "A trough near 600 mV is VOUT clipped at ground."]
    }
    return $text
}

# markdown paragraph, wrapped
proc datasheet::paragraph {text {width 104}} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return "[join $lines \n]\n\n"
}

# "slow (ss, 1.71 V, 0 C, high resistors and capacitors)"
proc datasheet::corner_text {settings} {
    set words {}
    dict for {name corner} $settings {
        set parts [list [dict get $corner process]]
        foreach {key unit} {vdd V temp C} {
            if {[dict exists $corner $key]} {
                lappend parts "[dict get $corner $key] $unit"
            }
        }
        set res [expr {[dict exists $corner res] ? [dict get $corner res] : ""}]
        set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : ""}]
        if {$res ne "" && $res eq $cap} {
            lappend parts "$res resistors and capacitors"
        } else {
            if {$res ne ""} {
                lappend parts "$res resistors"
            }
            if {$cap ne ""} {
                lappend parts "$cap capacitors"
            }
        }
        lappend words "$name ([join $parts {, }])"
    }
    if {[llength $words] < 2} {
        return [lindex $words 0]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

proc datasheet::level_phrase {level} {
    if {$level eq "extracted"} {
        return "extracted layout"
    }
    return $level
}

proc datasheet::steps_text {steps} {
    set words {}
    foreach step [lrange $steps 1 end] {
        lassign $step start peak
        lappend words "to [format %.0f [expr {1e3*$peak}]] mV at [format %g [expr {1e3*$start}]] ms"
    }
    set text "The input starts at [format %.0f [expr {1e3*[lindex $steps 0 1]}]] mV peak"
    if {[llength $words]} {
        append text " and steps [join $words { and then }]"
    }
    return "$text."
}

proc datasheet::document {run corner_words verdicts tables missing pending main_figures steps levels core_commit release sections} {
    set text "# Nosval datasheet\n\n"
    append text [datasheet::paragraph "This file and its plots (doc/datasheet_*.png) are generated by
        scripts/datasheet.tcl (make datasheet) from the $run, and are rewritten at the next generation."]

    append text [datasheet::paragraph {Nosval is a trimmed automatic gain control hard macro on SKY130
        for the ECG and EMG channel of a wearable chip. It sits after the instrumentation amplifier and
        notch filter, takes 100 to 400 mV peak at 1 kHz and holds the output to the ADC at 500 mV peak
        around VCM. The ADC reference (VREF, 1.2 V) feeds a res_high_po divider that sets both the
        common mode (VREF/2) and the target, so the regulated peak is ratiometric to the ADC's full
        scale. A 4-bit trim register sets the target in steps of 6 mV (1.2 % of 500 mV), and a
        Tcl procedure finds the code on a tester.}]
    append text [datasheet::paragraph {The loop is proportional. A super-diode peak detector charges
        the hold node H, and a difference amplifier with a gain of 60 compares H with the trimmed
        target and drives the control input of a Gilbert-cell VGA. The 40 pF hold capacitor is placed
        between H and the control node (a Miller hold), so the 200 pA release sink gives a release of
        tens of milliseconds while the loop gain stays that of a proportional loop. The core of the
        signal path (the VGA, both converters and the divider) is drawn in Magic from the PDK's device
        generators.}]

    append text "## Ports\n\n"
    append text [string trim {
| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V | analog supply and ground |
| VIN | input | VCM ± 0.4 V | signal from the notch filter, DC level equal to VCM |
| VOUT | output | VCM ± 0.5 V regulated | signal to the ADC, at most 5 pF and no DC load |
| VCM | output | VREF/2 = 0.6 V | buffered common mode for the front end, at most 20 pF and ±1 µA, never decoupled |
| VREF | input | 1.2 V | ADC reference, loads the divider with at most 5 µA |
| IBIAS | input | 1 µA into the pin | bias current, sunk by a diode-connected NMOS |
| TRIM_D[3:0] | digital input | 0 / VDD | trim code |
| TRIM_LD | digital input | 0 / VDD | loads TRIM_D on its rising edge |
| RST_N | digital input | 0 / VDD | asserted low, resets the code to 1000, held low during the supply ramp |
| PD | digital input | 0 / VDD | power-down while high, the trim code and the held gain kept |
| HOLD | digital input | 0 / VDD | gain hold while high, raised before an artefact reaches VIN or within 20 µs of VOUT first passing its regulated crest |
    }] \n\n
    append text [datasheet::paragraph {While PD is high every bias current of the macro is zero, the
        divider string floats up to VREF, and VOUT and VCM are not driven, so the ADC and the front end
        must not rely on them. The trim code and the charge on the hold capacitor are kept, and the loop
        restarts near the gain that it had. While HOLD is high the detector and the release sink are
        stopped, and VOUT follows VIN at the held gain. HOLD must rise before the artefact reaches VIN
        or within 20 µs of VOUT first passing its regulated crest, which suits a pacemaker-pulse or
        stimulation-artefact signal from the chip's own logic. Lead-off and motion detectors are too
        slow. PD overrides HOLD, and a HOLD raised during start-up keeps the uncharged high-gain state
        until it falls. The Verilog-A model carries HOLD (it stops the detector current and the sink)
        and does not model power-down.}]

    append text "## Results\n\n"
    set words {}
    foreach {name verdict} $verdicts {
        lappend words "signoff/$name.toml ended SIGNOFF $verdict"
    }
    append text [datasheet::paragraph "Every figure below comes from the $run and is read from the
        spec/values.csv file that each configuration writes. The limits are the specification's rows
        and the project's own rows. In that run [join $words { and }]. The corners are $corner_words.
        A row with mismatch seeds gives the worst seed at each corner, which is the one furthest on the
        failing side of the limit. A blank cell is a corner at which the row is not judged, and a
        stretch row gates nothing. A row marked \"own row\" is the project's own, beyond the
        specification's."]
    append text [datasheet::paragraph {The level is read from the netlist that each run simulated.
        "Extracted core" means that the VGA, the converters and the divider ran from their extracted
        layouts (capacitance only) and the other blocks from the schematic, with junction areas and
        estimated wire loads. "Extracted" means that every cell of the bench ran from its extraction,
        and "schematic" that the bench holds none of the drawn blocks. "Model" is the Verilog-A model
        and "logic" the trim register's logic bench and flow.}]
    append text [dict get $tables nosval] \n\n
    append text [datasheet::paragraph {The drawn core has a configuration of its own, which checks DRC
        and LVS of the four drawn blocks and judges one row on each block alone.}]
    append text [dict get $tables nosval_core] \n\n
    append text [datasheet::paragraph {A third configuration judges the gain span, the lowest gain over
        VC, the loop gain and the compression at a crossing of the specification's ranges that the three
        corners do not hold: ff transistors with high resistors and capacitors, at 70 C and at 1.71 and
        1.89 V.}]
    append text [dict get $tables nosval_crossing] \n\n

    append text "## Rows without a figure\n\n"
    if {[llength $missing] == 0} {
        append text [datasheet::paragraph "Every row has a figure in the $run."]
    } else {
        append text [datasheet::paragraph "These rows have no figure in the $run. The reason is the one
            given in signoff/pending when this file was generated."]
        append text "| Row | Bench | Level | Reason |\n|---|---|---|---|\n"
        foreach entry $missing {
            lassign $entry name bench level reason
            if {$reason eq ""} {
                set reason "not listed in signoff/pending"
            }
            append text "| [join [lmap cell [list $name $bench $level $reason] {datasheet::table_cell $cell}] { | }] |\n"
        }
        append text \n
    }

    set others {}
    foreach {key reason} $pending {
        # skip the entry for this file, which is out of date once it is written
        if {[string match "*:spec:*" $key] || $key eq "datasheet"} {
            continue
        }
        lappend others "| [datasheet::table_cell $key] | [datasheet::table_cell $reason] |"
    }
    if {[llength $others]} {
        append text "## Open items\n\n"
        append text [datasheet::paragraph "Besides the rows above, signoff/pending held these items when
            this file was generated."]
        append text "| Item | Reason |\n|---|---|\n[join $others \n]\n\n"
    }

    lassign $release release_source release_table
    append text "## Release\n\n"
    append text [datasheet::paragraph "The release row is judged on the Verilog-A model, whose sink,
        hold-node leakage, detector and gain curve come from block benches at the same corner and
        temperature in the $run. The transistor column comes from make release-check ($release_source)
        at the same corners and temperatures."]
    append text "$release_table\n\n"
    append text $sections

    append text "## Plots\n\n"
    append text "!\[make sim transient\](datasheet_main.png)\n\n"
    append text [datasheet::paragraph "The main bench (make sim) at tt in the $run, on the
        [datasheet::level_phrase [dict get $levels main]]. [datasheet::steps_text $steps] The band is the output (VOUT − VCM) drawn as its least and
        greatest value in each cycle. The bench read a settled amplitude (half the peak-to-peak) of
        [format %.1f [dict get $main_figures amp_180_mv]] mV on the first 180 mV plateau,
        [format %.1f [dict get $main_figures amp_300_mv]] mV at 300 mV and
        [format %.1f [dict get $main_figures amp_180_after_mv]] mV after the return to 180 mV,
        an attack of [datasheet::number_text [dict get $main_figures attack_ms]] ms and a release of
        [datasheet::number_text [dict get $main_figures release_ms]] ms. The release row itself is
        judged on the model."]
    append text "!\[compression\](datasheet_compression.png)\n\n"
    append text [datasheet::paragraph "Settled output amplitude of the comp bench at 100, 250 and 400 mV
        input, code 1000, at each corner without mismatch, in the $run on the [datasheet::level_phrase [dict get $levels comp]]."]
    append text "!\[trim steps\](datasheet_trim.png)\n\n"
    append text [datasheet::paragraph "Settled output amplitude of the trimstep bench at each code, 250 mV
        input, at each corner, in the $run on the [datasheet::level_phrase [dict get $levels trimstep]]."]
    append text "!\[drawn core\](core.png)\n\n"
    append text [datasheet::paragraph "The four drawn blocks, plotted by doc/core_plot.py from the GDS
        that make layout writes. That plot is not regenerated with this file and was last drawn at
        commit $core_commit."]
    return [string trimright $text \n]\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
