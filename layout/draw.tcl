# Draws one cell, named in DRAWN_CELL, and writes its GDS one folder up
set here [file dirname [file normalize [info script]]]
set cell $env(DRAWN_CELL)

source [file join $here $cell.tcl]

load $cell
select top cell
gds write [file join .. $cell.gds]
quit -noprompt
