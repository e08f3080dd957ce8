.. ------------------------------------------------------------------
.. ready-error-regression.rst   output error at ready after the changes
.. ------------------------------------------------------------------

=================================================
Output error at ready after the circuit changes
=================================================

1 What failed
=============

The CI run of commit c6f1aa2 read function_ready_settled, the I and Q
output error at ready against the settled output, at 11.4 mV (slow_cold),
14.3 mV (typical, samples 13.1 and 14.0 mV) and 19.6 mV (fast_hot),
against its 10 mV row. The first whole circuit read 5.0 to 7.9 mV. Gain,
hold offset and wake-up in the same runs are met, and active power at
typical rose from 10.6 to 12.0 mW.

2 Cause
=======

The measurement, not the settling. The error was the output's value at
the instant of ready against the tone and mean fitted over the reception
window, and the outputs carry an LO ripple of about 50 mV peak to peak at
typical (fit residual 9.6 to 20.4 mV rms over the five runs). One sample
of that ripple was read as the error. The records of that CI run, read
again with each side averaged over whole LO periods about ready, give:

============ ====================== ======================
Run          Error at the instant   Mean of 4 LO periods
============ ====================== ======================
typical      10.7 / 15.6 mV (I/Q)   0.46 / 0.93 mV
sample 1     10.3 / 15.0 mV         0.02 / 0.27 mV
slow_cold    10.3 / 3.6 mV          0.10 / 0.27 mV
fast_hot     10.3 / 21.1 mV         0.55 / 0.16 mV
============ ====================== ======================

The settling of the release kick that the row is for (review item R2)
is a baseband error, and it is well inside the row. The records of the
first circuit were not kept, so it was not measured whether the ripple
grew with the skewed final drivers and the extracted core. The AC-coupled NMOS gates of the TIA first stage were
the first suspect, and the averaged figures show no tail from them at
ready.

3 Fix
=====

meas/function.tcl averages the output and the fitted tone and mean over
four LO periods centred on ready, and prints the ripple (the fit's rms
residual, worse of I and Q) as ripple_rms_mv. The bench writes the LO
frequency into its stimulus file. A tcltest record with a 25 mV and a
10 mV ripple on settled outputs must read no error, and the records with
a 20 mV and a 10 mV tail still read 5.73 and 2.87 mV.
