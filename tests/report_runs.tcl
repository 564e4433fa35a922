# A new folder holding an empty placed and listed run.
proc report_folder {} {
    global scratch
    set folder [file join $scratch report[incr ::run_count]]
    file mkdir [file join $folder placed] [file join $folder listed]
    return $folder
}

# Runs the block-report command of a block description on the two runs of
# a report folder and returns its exit status, what it printed with the
# folder named RUN, and the report's lines or 'no report'.
proc run_report {folder description} {
    global root lef_folder
    set report [file join $folder block.report]
    set command [list [info nameofexecutable] [file join $root axtune axtune.tcl] block-report \
        $description $lef_folder [file join $folder placed] [file join $folder listed] $report]
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] ne "CHILDSTATUS"} {
            error "the block-report command did not run: $output"
        }
        set status [lindex $error_code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set lines "no report"
    if {[file exists $report]} {
        set channel [open $report r]
        set lines [split [string trimright [read $channel] \n] \n]
        close $channel
    }
    return [list $status [string map [list $folder RUN] $output] $lines]
}
