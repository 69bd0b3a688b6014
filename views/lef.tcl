# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc views/lef.tcl GDS FOLDER CELL... </dev/null

# PORTS, in the order of each cell's ports in the sign-off configuration
set ORDER [dict create \
    esilro {VDD VSS G1 G2} \
    esilro_core {D1 D2 G1 G2 VSS}]
# Uses of the supplies, every other port analog
set USE [dict create VDD power VSS ground]

# Magic types that carry each metal, from the contact section of its sky130A technology
set CARRIERS [dict create \
    metal1 {metal1 rmetal1 mcon via1} \
    metal2 {metal2 rmetal2 via1 via2} \
    metal3 {metal3 rmetal3 via2 via3} \
    metal4 {metal4 rmetal4 via3 via4 mimcapcontact} \
    metal5 {metal5 rmetal5 via4 mimcap2contact mrdlcontact}]


proc fail {message} {
    puts stderr "lef.tcl: $message"
    exit 1
}


# GEOMETRY

proc saved {path} {
    # Rectangles and labels of a saved cell in internal units, the rectangles of every type together
    # A saved cell is in lambda unless it gives a magscale.
    lassign [tech lambda] lambda_numerator lambda_denominator
    set scale [expr {double($lambda_denominator) / $lambda_numerator}]
    set section ""
    set areas {}
    set labels {}
    set stream [open $path]
    foreach line [split [read $stream] "\n"] {
        set words [split [string trim $line]]
        switch -glob -- $line {
            "magscale *" {
                lassign $words _ numerator denominator
                set scale [expr {double($numerator) * $lambda_denominator / ($denominator * $lambda_numerator)}]
            }
            "<< * >>" {
                set section [lindex $words 1]
            }
            "rect *" {
                if {$section ne "checkpaint"} {
                    lappend areas [lmap value [lrange $words 1 4] {expr {round($value * $scale)}}]
                }
            }
            "flabel *" - "rlabel *" {
                # flabel LAYER [s] X0 Y0 X1 Y1 ... TEXT, rlabel LAYER X0 Y0 X1 Y1 POSITION TEXT
                set first [expr {[lindex $words 2] eq "s" ? 3 : 2}]
                set corners [lrange $words $first [expr {$first + 3}]]
                lappend labels [list [lindex $words end] [lindex $words 1] \
                    {*}[lmap value $corners {expr {round($value * $scale)}}]]
            }
        }
    }
    close $stream
    return [list $areas $labels]
}

proc flatten_metal {cell metal} {
    # A scratch cell with the cell's own paint of the metal and its contacts, all as the metal itself
    # Contacts break a metal into separate types, so Magic's region search would stop at every via row.
    # Each select save logs a Magic error on the selection's timestamp, which does no harm.
    global CARRIERS SCRATCH
    set scratch "${cell}_$metal"
    if {[cellname list exists $scratch] ne "0"} {
        return $scratch
    }
    load $cell
    select top cell
    select clear
    select area [join [dict get $CARRIERS $metal] ,]
    select save [file join $SCRATCH $scratch]
    select clear

    # The selection holds the carriers alone, so every paint section becomes the metal
    set stream [open [file join $SCRATCH $scratch.mag]]
    set text [read $stream]
    close $stream
    set stream [open [file join $SCRATCH $scratch.mag] w]
    foreach line [split [string trimright $text "\n"] "\n"] {
        if {[string match "<< * >>" $line] && [lindex $line 1] ni {checkpaint labels properties end}} {
            set line "<< $metal >>"
        }
        puts $stream $line
    }
    close $stream
    return $scratch
}

proc own_metal {cell name metal x y} {
    # Rectangles of the cell's own metal joined to the label on that metal alone
    global SCRATCH
    set scratch [flatten_metal $cell $metal]
    load [file join $SCRATCH $scratch]
    box values $x $y $x $y
    select clear
    select region $metal
    select save [file join $SCRATCH "${cell}_$name"]
    select clear
    set found [lindex [saved [file join $SCRATCH "${cell}_$name.mag"]] 0]
    set under 0
    foreach area $found {
        lassign $area x0 y0 x1 y1
        if {$x0 <= $x && $x <= $x1 && $y0 <= $y && $y <= $y1} {
            set under 1
        }
    }
    if {!$under} {
        fail "$cell: no $metal under the label $name"
    }
    load $cell
    return $found
}


# PINS

proc label_of {cell name} {
    # Layer and point of the port's one label in the cell itself
    global SCRATCH
    load $cell
    select top cell
    select clear
    select area labels
    select save [file join $SCRATCH "${cell}_labels"]
    select clear
    set found [lsearch -all -inline -index 0 -exact [lindex [saved [file join $SCRATCH "${cell}_labels.mag"]] 1] $name]
    if {[llength $found] != 1} {
        fail "$cell: [llength $found] labels $name, where the port needs one"
    }
    lassign [lindex $found 0] _ layer x0 y0 x1 y1
    return [list $layer [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
}

proc write_lef {cell folder} {
    global ORDER USE CARRIERS
    if {![dict exists $ORDER $cell]} {
        fail "no port order for cell $cell"
    }
    if {[cellname list exists $cell] eq "0"} {
        fail "the GDS has no cell $cell"
    }

    # Labels and their metal
    set pins {}
    foreach name [dict get $ORDER $cell] {
        lassign [label_of $cell $name] metal x y
        if {![dict exists $CARRIERS $metal]} {
            fail "$cell: the label $name is on $metal, which is no metal"
        }
        lappend pins $name $metal $x $y [own_metal $cell $name $metal $x $y]
    }

    # A point label would give a pin of no area, so the port gets one label on each rectangle of its metal
    load $cell
    foreach {name metal x y areas} $pins {
        box values $x $y $x $y
        erase labels
    }
    set index 0
    foreach {name metal x y areas} $pins {
        incr index
        foreach area $areas {
            box values {*}$area
            label $name c $metal
            port make $index
        }
        port $name class inout
        port $name use [expr {[dict exists $USE $name] ? [dict get $USE $name] : "analog"}]
    }

    # With -pinonly the pins are the labels' areas alone and every other shape is obstruction
    select top cell
    set path [file join $folder $cell.lef]
    file delete $path
    lef write $path -pinonly
    if {![file exists $path]} {
        fail "$cell: Magic wrote no LEF"
    }
    puts "lef.tcl: wrote $path"
}


# MAIN
# Magic reads stdin after an error in its script and then exits with 0, so every error ends the run here

if {[catch {
    set arguments [lrange $argv [expr {[lsearch -exact $argv [info script]] + 1}] end]
    if {[llength $arguments] < 3} {
        fail "usage: lef.tcl GDS FOLDER CELL..."
    }
    lassign $arguments gds folder
    if {![file isfile $gds]} {
        fail "no GDS file at $gds"
    }
    if {[tech name] ne "sky130A"} {
        fail "Magic has the technology [tech name] and not sky130A, so it was given no kit rc file"
    }
    set SCRATCH [file join $folder magic]
    file mkdir $folder $SCRATCH
    units internal
    gds read $gds
    foreach cell [lrange $arguments 2 end] {
        write_lef $cell $folder
    }
} message]} {
    fail $message
}
quit -noprompt
