package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file normalize [file dirname [info script]]]
set root [file dirname $here]
set script [file join $root flow slice_gds.py]
set cell_script [file join $root flow cell_gds.tcl]
set cases [file join $here cases slice_gds]
set lefs [list [file join $root lef axtune_bit.lef] [file join $root lef axtune_tap_1.lef] \
    [file join $root lef axtune_einvn_1.lef] [file join $root lef axtune_mux2_1.lef]]

# SCRATCH FOLDER
close [file tempfile scratch axtune_slice_gds]
file delete $scratch
file mkdir $scratch

proc require {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

# CELL GDS
# Writes the cells' GDS from the committed views with the build's Magic script.
# That script reads the cells from build/mag under the working folder, so the
# views are copied to a build/mag folder in the scratch folder.
proc write_cell_gds {cells} {
    global root scratch cell_script env
    if {[auto_execok magic] eq ""} {
        error "magic is not on the PATH"
    }
    set rc [file join [require PDK_ROOT] sky130A libs.tech magic sky130A.magicrc]
    file mkdir [file join $scratch build mag]
    foreach cell $cells {
        file copy -force [file join $root mag $cell.mag] [file join $scratch build mag]
    }
    set folder [pwd]
    cd $scratch
    try {
        foreach cell $cells {
            set env(AXTUNE_CELL) $cell
            set env(AXTUNE_GDS_FOLDER) gds
            if {[catch {exec magic -dnull -noconsole -rcfile $rc $cell_script 2>@1} output]} {
                error "magic wrote no GDS of $cell: $output"
            }
        }
    } finally {
        unset -nocomplain env(AXTUNE_CELL) env(AXTUNE_GDS_FOLDER)
        cd $folder
    }
    return [file join $scratch gds]
}

# axtune_mux2_1 has a LEF but no GDS, for the case of a master without one.
set gds [write_cell_gds {axtune_tap_1 axtune_einvn_1}]
set technology_lef [file join [require PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]

# Runs the slice GDS script on a DEF with the technology LEF and the given
# cell LEF files, and returns its exit status, the lines that it printed and
# whether it wrote the output file.
proc slice_gds {def {cell_lefs ""}} {
    global script scratch gds technology_lef lefs
    if {$cell_lefs eq ""} {
        set cell_lefs $lefs
    }
    set output [file join $scratch run[incr ::run_count] slice.gds]
    set command [list [require PYTHON_EXE] $script $def $output $gds $technology_lef {*}$cell_lefs]
    set status 0
    if {[catch {exec {*}$command 2>@1} printed options]} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] ne "CHILDSTATUS"} {
            error "the slice GDS script did not run: $printed"
        }
        set status [lindex $error_code 2]
        regsub {\n?child process exited abnormally$} $printed {} printed
    }
    set printed [string map [list $output OUT_GDS $scratch SCRATCH] [string trim $printed]]
    return [list $status [split $printed \n] [file exists $output] $output]
}

# Lists the top cell's name, its instances and its labels in a written GDS.
proc gds_contents {path} {
    set program {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
print("top", top.name, " ".join(sorted(cell.name for cell in layout.each_cell())))
for instance in top.each_inst():
    print("instance", instance.property(61), instance.cell.name, instance.trans)
for layer in layout.layer_indexes():
    info = layout.get_info(layer)
    for shape in top.shapes(layer).each(db.Shapes.STexts):
        print("label", f"{info.layer}/{info.datatype}", shape.text_string, shape.text_pos)
}
    return [split [exec [require PYTHON_EXE] -c $program $path] \n]
}

# Lists the boxes on one layer and datatype of a written GDS's top cell.
proc gds_boxes {path layer datatype} {
    set program {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
for shape in top.shapes(layout.layer(int(sys.argv[2]), int(sys.argv[3]))).each(db.Shapes.SBoxes):
    print(shape.box)
}
    return [lsort [split [exec [require PYTHON_EXE] -c $program $path $layer $datatype] \n]]
}

proc case {name} {
    global cases
    return [file join $cases $name]
}

# ROUTED ROW

test slice-gds-routed-row "a routed row of three cells gives three instances and the pin's label" -body {
    lassign [slice_gds [case routed.def]] status lines written output
    list $status $lines $written [gds_contents $output]
} -result {0 {{slice gds: 3 instances, 1 pins, written OUT_GDS}} 1 {{top row3 axtune_einvn_1 axtune_tap_1 row3} {instance tap0 axtune_tap_1 r0 0,0} {instance inverter axtune_einvn_1 r0 460,0} {instance tap1 axtune_tap_1 r0 2760,0} {label 70/5 A 400,3060}}}

test slice-gds-flipped-row "a row in FS mirrors its cells within the row" -body {
    lassign [slice_gds [case flipped.def]] status lines written output
    list $status [lsearch -all -inline [gds_contents $output] instance*]
} -result {0 {{instance tap0 axtune_tap_1 m0 0,4080} {instance inverter axtune_einvn_1 m0 460,4080} {instance tap1 axtune_tap_1 m0 2760,4080}}}

test slice-gds-generated-via "a generated via of the VIAS section lands as its two cuts in the top cell" -body {
    lassign [slice_gds [case generated_via.def]] status lines written output
    list $status [lindex [gds_contents $output] 0] [gds_boxes $output 69 44]
} -result {0 {top row3 axtune_einvn_1 axtune_tap_1 row3} {{(1310,2960;1510,3160)} {(1710,2960;1910,3160)}}}

# BROKEN INPUTS

test slice-gds-missing-def "a missing DEF fails and writes nothing" -body {
    slice_gds [case no_such_slice.def]
} -match glob -result {1 {{slice gds: DEF */no_such_slice.def does not exist}} 0 *}

test slice-gds-no-gds "a component whose master has no GDS fails and writes nothing" -body {
    lassign [slice_gds [case no_gds.def]] status lines written
    list $status $lines $written
} -result {1 {{slice gds: component mux names master axtune_mux2_1, which has no GDS in SCRATCH/gds}} 0}

test slice-gds-unrouted "a DEF with no routed wires fails and writes nothing" -body {
    lassign [slice_gds [case unrouted.def]] status lines written
    list $status [string match "slice gds: DEF * has no routed wires" [lindex $lines 0]] [llength $lines] $written
} -result {1 1 1 0}

test slice-gds-boundary "a GDS cell whose boundary differs from its LEF SIZE fails" -body {
    set cell_lefs [list [file join $root lef axtune_bit.lef] [case wide_tap.lef] [file join $root lef axtune_einvn_1.lef]]
    lassign [slice_gds [case routed.def] $cell_lefs] status lines written
    list $status $lines $written
} -result {1 {{slice gds: GDS cell axtune_tap_1 has boundary (0,0;460,4080), its LEF SIZE gives (0,0;920,4080)}} 0}

file delete -force $scratch
cleanupTests
