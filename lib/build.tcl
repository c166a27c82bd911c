#!/usr/bin/env tclsh
# usage: tclsh lib/build.tcl cells/NAME.tcl OUTDIR
# Every parameter is checked before magic starts, and the layout is moved
# into OUTDIR only once magic has written all of it.

set here [file dirname [file normalize [info script]]]
source [file join $here drawing.tcl]

proc read_cell {path} {
    if {![file isfile $path]} {
        error "cell file $path does not exist"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set cell [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} words] || $words != 2} {
            error "$path:$number: expected 'key value', got '$line'"
        }
        lassign $line key value
        if {[dict exists $cell $key]} {
            error "$path:$number: $key is given twice"
        }
        dict set cell $key $value
    }
    if {![dict exists $cell generator]} {
        error "$path names no generator"
    }
    return $cell
}

proc build {path outdir} {
    global here
    set name [file rootname [file tail $path]]
    set cell [read_cell $path]
    set generator [dict get $cell generator]
    set parameters [dict remove $cell generator]
    set source [file join $here $generator.tcl]
    if {![regexp {^[a-z_]+$} $generator] || ![file isfile $source]} {
        error "$path: no generator '$generator' in lib/"
    }
    source $source
    set parameters [valdrin::${generator}_check $parameters]
    set kit [dict get $parameters kit]
    set rcfile [file join [valdrin::kit_path $kit] libs.tech magic $kit.magicrc]

    set work [file join [file dirname [file normalize $outdir]] .work-$name-[pid]]
    file delete -force $work
    file mkdir $work
    set script [file join $work draw.tcl]
    set handle [open $script w]
    puts $handle [list cd $work]
    puts $handle [list source $source]
    puts $handle "drc off"
    puts $handle [list load $name]
    puts $handle [list if "\[catch [list [list valdrin::${generator}_draw $parameters]] message\]" {
        puts "Error: $message"
        quit -noprompt
    }]
    puts $handle "select top cell"
    puts $handle [list save $name]
    puts $handle [list gds write $name]
    puts $handle "quit -noprompt"
    close $handle

    set ::env(PDK) $kit
    set status [catch {
        exec magic -dnull -noconsole -rcfile $rcfile $script </dev/null 2>@1
    } log]
    set wrote [expr {[file exists [file join $work $name.gds]] && [file exists [file join $work $name.mag]]}]
    if {$status || !$wrote || [regexp -line {^Error|error while} $log]} {
        file delete -force $work
        error "magic failed on $name:\n$log"
    }
    file mkdir $outdir
    foreach ext {mag gds} {
        file rename -force [file join $work $name.$ext] [file join $outdir $name.$ext]
    }
    file delete -force $work
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh lib/build.tcl cells/NAME.tcl OUTDIR"
        exit 2
    }
    if {[catch {build {*}$argv} message]} {
        puts stderr "build: $message"
        exit 1
    }
}
