# DEMICA bit-block core: the OTA and the bit block around it
set here [file dirname [file normalize [info script]]]

source [file join $here ota.tcl]
source [file join $here bitblock.tcl]

foreach cell {ota bitblock} {
    load $cell
    select top cell
    gds write $cell.gds
}
quit -noprompt
