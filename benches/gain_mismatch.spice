* gain_mismatch: I/Q phase over mismatch, gain bench at reltol 1e-3
* ------------------------------------------------------------------
* gain_mismatch.spice   gain bench with a tighter reltol
* ------------------------------------------------------------------
* Without mismatch, the gain bench's reltol of 3e-3 reads up to 0.5 deg
* of I/Q phase error and 1e-3 reads 0.012 deg, so the option is
* tightened here before the gain bench's run. With the extracted core
* the gain bench's 50 ps largest step left up to 0.9 deg of phase error
* at typical, and 5 ps read -0.098 deg, in agreement with the LO gate
* lines (note "I/Q phase error set by the gain bench's step").
.control
option reltol=1e-3
set largest_step = 5p
.endc

.include gain.spice
