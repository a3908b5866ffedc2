# Ellsi lane and reference cells, each in a GDS of its own for the bus, from the .mag files that
# layout/ellsi_rx_core.tcl leaves

if {[catch {
    foreach cell {ellsi_lane ellsi_ref} {
        load $cell
        gds write $cell.gds
    }
} message]} {
    puts stderr "ellsi_cells: $message"
    exit 1
}
quit -noprompt
