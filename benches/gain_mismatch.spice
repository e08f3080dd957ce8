* gain_mismatch: I/Q phase over mismatch, the gain bench's deck
* ------------------------------------------------------------------
* gain_mismatch.spice   the gain bench with the mismatch draws
* ------------------------------------------------------------------
* The gain bench's reltol of 3e-3 and 20 ps largest step read the I/Q
* phase error of typical samples 1 and 2 as 0.032 and 0.233 deg, against
* 0.037 and 0.243 deg at reltol 1e-3 and a 10 ps step, in 19 against 30
* minutes a run (signoff sim gain_mismatch --corner typical --samples 2,
* circuit of commit f2f8b6d, against its clean-clone CI run of commit
* c6de6ff). The limit is 2 deg, so the tighter settings are not kept.
.include gain.spice
