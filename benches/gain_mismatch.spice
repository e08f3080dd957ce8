* gain_mismatch: I/Q phase over mismatch, gain bench at reltol 1e-3
* ------------------------------------------------------------------
* gain_mismatch.spice   gain bench with a tighter reltol
* ------------------------------------------------------------------
* The gain bench's reltol of 3e-3 leaves an I/Q phase noise of up to a
* quarter degree, so the option is tightened here before its run.
.control
option reltol=1e-3
.endc

.include gain.spice
