# Extracts each cell and prints the device lines of its ext2spice netlist.
# Environment: MAG (folder holding the cells), CELLS (cell names)

cd $::env(MAG)
foreach cell $::env(CELLS) {
    load $cell -silent
    select top cell
    extract all
    ext2spice lvs
    ext2spice
    set channel [open $cell.spice]
    set devices [regexp -all -line -inline {^[MXmx]\S*\s.*$} [read $channel]]
    close $channel
    puts "extract_devices: $cell [llength $devices]"
}
quit -noprompt
