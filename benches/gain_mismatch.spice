* gain_mismatch: I/Q phase over mismatch, gain bench at reltol 1e-3
* ------------------------------------------------------------------
* gain_mismatch.spice   gain bench with a tighter reltol
* ------------------------------------------------------------------
* Without mismatch, the gain bench's reltol of 3e-3 reads up to 0.5 deg
* of I/Q phase error and 1e-3 reads 0.012 deg, so the option is
* tightened here before the gain bench's run.
.control
option reltol=1e-3
.endc

.include gain.spice
