# netlist of the drawn first integrator for simulation, from the GDS as written: capacitance only,
# every coupling kept, and the fingers of each transistor merged into one instance with M, since
# each instance costs the modulator transient a model evaluation at every timepoint.
# run by magic in batch from build/layout, after integrator1.tcl.

drc off
if {[catch {
    gds read integrator1.gds
    load integrator1
    flatten -noports integrator1_flat
    load integrator1_flat
    cellname delete integrator1
    cellname rename integrator1_flat integrator1
    select top cell
    extract do local
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice merge aggressive
    ext2spice cthresh 0
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice -o integrator1_extracted.spice

    # magic writes the elements in an order that changes from run to run, and the order moves the
    # simulator's rounding, which a 1-bit loop's spectrum shows: sort them and number them afresh
    set file [open integrator1_extracted.spice]
    set lines [split [string trimright [read $file] "\n"] "\n"]
    close $file
    set head {}
    set elements {}
    set tail {}
    foreach line $lines {
        if {[regexp {^[XCR]} $line] && $tail eq {}} {
            lappend elements [list [string index $line 0] [join [lrange [split $line] 1 end]]]
        } elseif {$elements eq {} && $tail eq {}} {
            lappend head $line
        } elseif {[regexp {^[XCR+]} $line]} {
            error "unexpected element or continuation line in the extracted netlist: $line"
        } else {
            lappend tail $line
        }
    }
    if {$elements eq {}} {
        error "no element in the extracted netlist"
    }
    set file [open integrator1_extracted.spice w]
    puts $file [join $head "\n"]
    set count [dict create X 0 C 0 R 0]
    foreach element [lsort -index 1 [lsort -index 0 $elements]] {
        lassign $element kind rest
        puts $file "$kind[dict get $count $kind] $rest"
        dict incr count $kind
    }
    puts $file [join $tail "\n"]
    close $file
} problem]} {
    puts stderr "extraction failed: $problem"
    exit 1
}
quit -noprompt
