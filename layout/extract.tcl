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
} problem]} {
    puts stderr "extraction failed: $problem"
    exit 1
}
quit -noprompt
