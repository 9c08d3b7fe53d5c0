namespace eval gelda::batch {}

# WORKERS
# Each slice is a list of NAME FILES, where FILES maps file names to their text and holds
# NAME.sp. A slice runs on a worker of its own, in a fresh folder, one ngspice run at a time
# with one thread. Returns NAME -> folder and the list of workers that did not exit with 0.
proc gelda::batch::launch {folder slices} {
    foreach slice $slices {
        foreach {name files} $slice {
            if {![dict exists $files $name.sp]} {
                error "sample $name has no deck $name.sp"
            }
        }
    }
    file mkdir $folder
    set channels {}
    set index 0
    foreach slice $slices {
        set dir [file join $folder worker_$index]
        file delete -force $dir
        file mkdir $dir
        set names {}
        foreach {name files} $slice {
            dict for {file text} $files {
                write [file join $dir $file] $text
            }
            lappend names $name
        }
        set script "cd [list $dir] && for name in $names; do ngspice -b \$name.sp > \$name.log 2>&1 || exit 1; done"
        lappend channels [open |[list env OMP_NUM_THREADS=1 sh -c $script] r] $dir $names
        incr index
    }
    set folders [dict create]
    set failed {}
    foreach {channel dir names} $channels {
        if {[catch {close $channel} message]} {
            lappend failed "$dir: [string trim $message]"
        }
        foreach name $names {
            dict set folders $name $dir
        }
    }
    return [list $folders $failed]
}

# BATCH RUNS
# Runs named decks on a number of workers. A deck may write NAME.data beside its log. Returns
# NAME -> {log TEXT data TEXT}. Any exit other than 0, a deck whose log is missing or an error
# line in a log fails the whole batch.
proc gelda::batch::run {kit folder jobs workers} {
    if {![string is integer -strict $workers] || $workers < 1} {
        error "worker count must be a positive integer, got '$workers'"
    }
    if {[dict size $jobs] == 0} {
        error "no decks to run"
    }
    set spiceinit [gelda::kit::spiceinit $kit]
    set slices {}
    foreach names [gelda::prove::slices [dict keys $jobs] $workers] {
        set slice {}
        foreach name $names {
            set files [dict create $name.sp [dict get $jobs $name]]
            if {$spiceinit ne ""} {
                dict set files .spiceinit $spiceinit\n
            }
            lappend slice $name $files
        }
        lappend slices $slice
    }
    lassign [launch $folder $slices] folders failed
    set results [dict create]
    dict for {name dir} $folders {
        set record [dict create log {} data {}]
        foreach {key extension} {log log data data} {
            set path [file join $dir $name.$extension]
            if {[file exists $path]} {
                dict set record $key [slurp $path]
            } elseif {$key eq "log"} {
                lappend failed "$name left no log"
            }
        }
        foreach line [split [dict get $record log] \n] {
            if {[regexp {^\s*Error\M} $line]} {
                lappend failed "$name: [string trim $line]"
                break
            }
        }
        dict set results $name $record
    }
    if {[llength $failed]} {
        error "ngspice failed: [join $failed {; }]"
    }
    return $results
}

proc gelda::batch::write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc gelda::batch::slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# JSON RECORDS
# A JSON object as a dict. what names the file in the messages.
proc gelda::batch::json {path what} {
    package require json
    if {![file isfile $path]} {
        error "no $what $path"
    }
    set text [slurp $path]
    if {[string index [string trimleft $text] 0] ne "\{" || ![json::validate $text]
            || [catch {json::json2dict $text} value]} {
        error "$what $path is not JSON"
    }
    return $value
}

# DATA COLUMNS
# wrdata with wr_singlescale writes the scale and then each vector. Returns one list a row and
# fails on a short, non-numeric or empty table.
proc gelda::batch::columns {text count} {
    set rows {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "data row has [llength $fields] fields, expected $count: '$line'"
        }
        set row {}
        foreach value $fields {
            if {![string is double -strict $value] || [regexp -nocase {^[-+]?(nan|inf)} $value]} {
                error "data row is not numeric: '$line'"
            }
            lappend row [expr {double($value)}]
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "no data rows"
    }
    return $rows
}
