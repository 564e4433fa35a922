if {[catch {
    set cell $env(AXTUNE_CELL)
    set folder $env(AXTUNE_GDS_FOLDER)
    file mkdir $folder
    addpath build/mag
    load $cell -dereference
    select top cell
    gds write [file join $folder $cell.gds]
} message]} {
    puts stderr "cell gds: $message"
    exit 1
}
quit -noprompt
