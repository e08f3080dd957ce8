* gain_mismatch: I/Q phase over mismatch, gain bench at reltol 1e-3
* ------------------------------------------------------------------
* gain_mismatch.spice   gain bench with a tighter reltol
* ------------------------------------------------------------------
* Without mismatch, the gain bench's reltol of 3e-3 reads up to 0.5 deg
* of I/Q phase error and 1e-3 reads 0.012 deg, so the option is
* tightened here before the gain bench's run. With the extracted core
* the gain bench's 50 ps largest step left up to 0.9 deg of phase error
* at typical, and 5 ps read -0.098 deg, in agreement with the LO gate
* lines (note "I/Q phase error set by the gain bench's step"). On the
* typical sample 1 draw, 10 ps read 0.172 deg and 18.98/18.94 dB against
* 0.162 deg and 18.99/18.96 dB at 5 ps, with 60% of the CPU time; 20 ps
* lost 0.13 dB of gain (scratch copies of the CI run of commit 8678dcd).
.control
option reltol=1e-3
set largest_step = 10p
.endc

.include gain.spice
