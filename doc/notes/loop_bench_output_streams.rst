Loop Bench Read a Note Inside a Printed Value
=============================================

1 Failure
---------

The loop bench stopped at the slow and fast corners with a Python ValueError
while reading the pump balance run: the value "1.382867Note:" could not be read
as a number. At typical the same run had been read without a fault.

2 Cause
-------

The bench sent the standard output and standard error of ngspice to one log.
ngspice writes its operating point notes ("Starting dynamic gmin stepping") to
standard error while a printed line is still being written to standard
output, so a note could land inside a value. Where it lands depends on the
buffering of the two streams, so the fault came and went between corners.

3 Fix
-----

Each run writes its standard output to NAME.log and its standard error to
NAME.err. Figures are read from the log only, and both files are searched for
ngspice errors.
