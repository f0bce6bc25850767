Design failures
===============

Each entry is a fault that a bench or a test showed in the project's own
design, with its cause and the fix that went in.

Pair B gain 0.6 % low
---------------------

The first ``bitblock_dc`` run with the transistor clock generator gave a
residue slope of 1.988 for pair B and 1.996 for pair A, against 0.15 % at
most. The OTA had settled and its virtual-ground error was some 25 uV, so
the loss was charge, not gain.

At each rising edge every amplify switch opened at once. The bottom-plate
switches of the amplifying pair let go first, and their injection reached
the OTA input through that pair while its top plates were still on the
input. About 10 mV of differential charge was then left on the OTA input,
and the next pair took it into its sample when its top plates closed.

The clock generator now has a second blank, ``nbl``, started by the
delayed clock ``d2`` about 2 ns after the first. The top-plate lines
(``a_ta``, ``b_ta``, ``clr``) keep the early blank and the bottom-plate
lines take the late one, so the OTA input is cut off first. In a run of
``bitblock_dc`` at typical outside sign-off, pair B's cycle-2 output moved
from 0.39763 V to 0.39998 V for a 0.20002 V input.

Branch report stopped on resistors
----------------------------------

``scripts/branches.tcl`` read every block of ngspice's ``show all : ids``
and stopped on the resistors and sources, whose currents ngspice prints as
question marks, so a listing of the whole core gave no report. Values made
of question marks are now left out, and any other value that is not a
number is still an error.
