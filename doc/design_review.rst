.. ------------------------------------------------------------------
.. design_review.rst   failing cases found in the plan and their fixes
.. ------------------------------------------------------------------

=======================================
pickup_mixer design review of the plan
=======================================

1 Findings
==========

Each finding below is a case that fails in the plan as first written,
worked by hand from the kit's model files, with its fix and the test or
run that covers it. The table lists the findings of the first reading of
the plan (R1 to R8) and of a second one (C1 to C4).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - Rf and Cf cross from one TIA half to the other, which is positive
       feedback for common mode (about +280 while parked). A weak
       resistive-sense loop loses and the outputs latch at a rail.
     - high
     - The first stage is a PMOS pair under a head source whose NMOS
       sinks are all driven by the resistive-sense loop, so the loop acts
       on the first stage and no fixed share can hold a latch. An NMOS
       tail has no headroom at a 0.7 V input common mode.
     - cm_loop: loop broken with the Rf and Cf paths inside, sign and
       size of the DC loop gain, margin, and a 50 mV kick settling
       within 10 mV in 200 ns, parked and running.
   * - R2
     - While parked, rf has no DC path and the coupling cap holds 0 V
       after power-up. At release 14 pC is pulled from the TIA inputs and
       ready rises on the same edge.
     - high
     - rf is held at vcm through 20 kohm of res_high_po, and ready rises
       two cycles after the LO is released.
     - function: LO and tone from before pd falls, rf from 0 V, the I
       and Q error at ready against the settled output (row
       function_ready_settled, 10 mV).
   * - R3
     - A truncating sign-magnitude search leaves a residual of up to one
       LSB, 9.2 mV worst case against the 8 mV limit.
     - medium
     - The DAC adds a half-LSB step in the sign's direction once the
       search is done, so the residual is within LSB/2. With the half
       LSB present in every comparison, as first planned, the residual
       still reached one LSB. The comparator is designed for 1.0 mV
       sigma.
     - Icarus search test, offset swept over the DAC range in 0.1 mV
       steps, residual within LSB/2, known answer at 1.9 LSB.
       Comparator bench at every corner.
   * - R4
     - .ac linearises where every switch is off, so a running-LO loop
       case repeats the parked one.
     - medium
     - The running case puts 4(Rs+Ron) in parallel with the input caps;
       a transient step backs it.
     - tia_loop: parked and running margins printed apart, the worse as
       phase_margin_deg; the pick is tested in both orders.
   * - R5
     - A reference that never starts sits at its final picoamps and reads
       0 ns as settled. Supply-ramp cases were missing.
     - medium
     - Settled is within 2% of the designed current at that corner, and
       no figure is printed unless the final current lies within 20% of
       it. Ramp cases run with pd low and high.
     - startup tests: a flat 1 pA trace fails, an 800 ns trace reads
       800 ns. startup runs pd release and 10 us and 1 ms ramps.
   * - R6
     - vdd ramps with pd low, the flops power up at random and may show
       ready with a random code, or hang.
     - medium
     - A power-on reset from the bias block is ORed with pd; unused
       states return to reset.
     - Icarus test from random register states. The recorded gate-level
       run of a vdd ramp with pd held low (make records, doc/vdd_ramp.rst)
       meets its rows at every corner. At ss, 1.71 V, 105 C with the
       passives high the power-on reset misses a 1 ms ramp, which stands
       in the pending list (note "Power-on reset missed on a slow ramp at
       ss, 105 C").
   * - R7
     - A mirror gate isolated by a pass switch keeps its active level on
       its capacitance for milliseconds after pd rises.
     - medium
     - Every bias line is driven to its off rail in power-down.
     - powerdown: the macro wakes, pd rises, idd averaged over whole LO
       periods 1.0 to 1.5 us later with LO and clock running.
   * - R8
     - A trim run with an LO tail costs about 3.6 minutes, and 60 runs
       take CI far past 30 minutes.
     - medium
     - trim ends after ready with the LO inputs low; the LO-running
       offset has its own bench, trim_lo, at typical.
     - CI prints the minutes of each bench.
   * - C1
     - On a first wake-up the TIA inputs start at 0 V. The NMOS pair of
       the first stage is then off, both outputs go low, Rf holds the
       inputs at 0 V and the common-mode loop cannot recover.
     - high
     - hold switches tie the TIA inputs to vcm through the 16-cycle
       settle step and open before the trim.
     - cm_loop: wake-up cases with the inputs at 0 V and at vdd, the
       output common-mode error after hold falls (row tia_wake).
   * - C2
     - pd held low while vdd ramps over 1 ms: por_n rises near 1.4 V, the
       trim runs there and its code is kept once vdd reaches 1.8 V.
     - medium
     - After a power-on reset the sequencer stays in reset until pd has
       been high and then falls. pd must stay high until vdd reaches
       1.71 V (datasheet, wake-up procedure).
     - Icarus sequence and random-state tests.
   * - C3
     - If the park has no effect, the trim with the LO inputs low still
       passes, while in use the switches chop during the trim and the
       residual reaches about 31 mV.
     - high
     - function measures the I and Q offsets in the Hold step, with LO
       and tone at the pins since before pd fell, on a fixed mismatch
       draw.
     - function: hold_offset_mv, at most 8 mV (row function_hold_offset,
       two fixed-seed samples at typical).
   * - C4
     - The start-up bench counted a current within 20% as settled, where
       the bias_startup row asks for 2%.
     - medium
     - settle_ns is the time after which the current stays within 2% of
       its designed value at that corner; the 20% test only rejects a
       wrong final state.
     - startup tests: a trace at 80% by 500 ns and 98% by 1500 ns reads
       1500 ns.

2 Review of the first whole circuit
===================================

The first whole circuit was read against its records and netlists, and
the findings below (D1 to D12) were repaired in the circuit, the benches
and the measurements. Each row names the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - D1
     - The TIA first stage was a PMOS pair whose NMOS sinks, set by the
       common-mode loop, carried the whole stage current and added noise
       with no gain. It was not inverter-based.
     - high
     - Stage 1 is complementary. The PMOS pair (400/0.7 lvt) sits under
       the head source, and an NMOS pair (240/0.5 lvt) over a tail
       source (166/0.5) driven by the common-mode loop, so the stage
       keeps its own common-mode rejection (R1). A DC-coupled NMOS pair
       leaves its tail under 50 mV at slow_cold, so its gates take the
       inputs through 5 pF, are biased from a replica that puts the tail
       near 0.3 V, and are precharged while hold is high.
     - noise (D6 method) 7.09, 5.77 and 8.54 dB at typical, slow_cold
       and fast_hot, against 15.30 dB for the first stage at typical
       (signoff sim noise, circuits of commits c52e42e and 7a61673).
       tia_loop, cm_loop, vcm_loop, gain and trim met at every corner on
       the new stage. function_ready_settled read 11.4 to 19.6 mV in the
       CI run of commit c6f1aa2; the instant at ready caught the LO
       ripple, and over four LO periods the same records read 0.16 to
       0.93 mV (note "Output error at ready after the circuit changes").
   * - D2
     - offset_trimmed passed with no trim at all: the untrimmed spread of
       the mismatch samples was already under the limit, so a dead DAC
       bit, swapped bits or a stuck search would have passed.
     - high
     - trim_inject draws a known offset of about +-20, +-45 and +-60 mV
       through a 20 kohm kit resistor into one input of each TIA (I and
       Q of opposite sign) and prints the code, the residual and the LSB
       of the run. Each DAC bit's units are one instance with mult,
       whose mismatch the kit scales by 1/sqrt(mult) (row G5).
     - Row trim_injected, at most 8 mV at every corner and every
       injected offset: 0.93, 1.03 and 0.39 mV at worst (typical,
       slow_cold, fast_hot; signoff sim trim_inject, circuit of commit
       873da8d). A stuck DAC bit fails the step check of D8.
   * - D3
     - Each final LO gate was high 53 to 55% of the period at the switch
       threshold, so the windows were 28 to 30% and adjacent paths
       conducted together for 71 to 114 ps, tying the I and Q TIA inputs
       together through rf.
     - high
     - The NAND pull-ups are 24 um and the final inverters 40/32, so
       each gate falls faster than it rises and is high 46 to 48% of the
       period. Windows are 21 to 23% with gaps of 40 to 90 ps, on the
       schematic and on the drawn core. The gain cost is about 1 dB.
     - Rows lo_window (at most 25%) and lo_overlap (at most 0 ps) at
       every corner from the lo_window bench; lo_window tests. The 48%
       and 52% duty cases are in the LO duty crossings.
   * - D4
     - The gain fit projected one period on a tone, so a 0.25 V ramp
       with no tone read 18.0 dB, and only I gated, so Q equal to I
       passed. function had the same fit.
     - medium
     - gain and function share one least-squares fit of offset, ramp
       and the tone's two phases over the window. A record fails when
       its tone is under 1 uV, when the fit residual exceeds half the
       tone's rms, or when Q does not lead I by 90 +-45 deg.
       conv_gain_db is the worse of I and Q, and both are printed.
     - gain and function tests: a ramp with no tone, Q equal to I and
       swapped I and Q fail; the known tone reads 19.0 and 18.0 dB
       within 0.05 dB, the worse picked in both orders.
   * - D5
     - iq_phase read 0 deg by symmetry with no mismatch, and the 0.002
       to 0.26 deg it printed was reltol noise.
     - medium
     - gain_mismatch runs the gain deck over three fixed mismatch draws
       at typical.
     - Row iq_phase_mismatch, at most 2 deg: 0.024, 0.221 and 0.111 deg,
       against 0.012 deg with no mismatch (signoff sim gain_mismatch
       --samples 3, circuit of commit 2069125, schematic core). With the
       extracted core and the new TIA stage the CI run of commit c6f1aa2
       read 0.17, 0.22 and 2.49 deg; see E5 for the cause and the fix.
   * - D6
     - The noise bench held only the I+ pair on, so the other input
       floated and most of the output noise was vcm and common-mode loop
       noise turned differential; the source was referred to the
       corner's temperature.
     - medium
     - Both inputs of each TIA see rf through 4(Rs+Ron), as in the
       running case of tia_loop. The source's share is taken at 290 K,
       and the figure is printed as an estimate from .noise.
     - noise at every corner; noise tests with a known 12.97 dB answer
       and missing or garbled inputs.
   * - D7
     - Input 1 dB compression at slow_cold computed near -18.9 dBm, under
       the -18 dBm row.
     - medium
     - None needed. On transistors the compression lies 6 dB or more
       above the row at every corner, so the output common mode and
       output stage were kept. The channel model fits its limiter to DC
       sweeps of the TIA at each corner, and is held against the record.
     - Compression record (make compression, circuit of commit
       05f367d): -10.17, -11.49 and -9.43 dBm at typical, slow_cold and
       fast_hot. Row ip1db from the model: -10.92, -10.41 and
       -11.05 dBm, and row model_gain_match 0.52, 0.26 and 0.74 dB
       (signoff sim model, commit 8804aec).
   * - D8
     - trim read only differential outputs, so a channel latched at a
       rail read 0 mV and passed.
     - medium
     - trim checks each channel's output common mode within 0.45 to
       0.95 V, and that the offset before plus the step of the final
       code (half LSB included) lands within 2 LSB of the offset after,
       with the LSB taken from the first trial of the same run.
     - trim tests: a flat record, a railed record and a record whose
       output misses its code's step (bit 3 dead) must fail.
   * - D9
     - The trim known-answer record stepped once, so a swapped cmp_clk
       edge, a wrong hold edge or a window 600 ns early all passed.
     - medium
     - New records hold a level of their own in each phase: settle, the
       offset before the sign decision, each cmp_clk high phase, each
       trial, the search result, the half LSB and after ready.
     - trim tests on those records: offsets before and after, the five
       trial levels, the LSB and the codes, in both orders of the worse
       channel.
   * - D10
     - The port order of the SPICE sequencer views was never checked;
       swapping ti4 and ti3 in the cosim view passed.
     - medium
     - The cosim and gates smoke decks drive the comparator pins with
       decisions 1 0 1 0 1 0 (I) and 0 0 1 0 1 0 (Q), which search to
       codes 101010 and 010101.
     - Smoke decks: all 12 code bits after each of the five trials and
       at the end, 144 levels. The ti4 and ti3 swap in the cosim view
       now fails 12 of them (scratch edit, reverted).
   * - D11
     - An unresolved comparator keeps its SR-latch state, so a dead zone
       read as offset in the comparator bench and as a full-scale code
       in the trim.
     - medium
     - Each trial of the comparator bench follows a 50 mV decision of
       the opposite sign, and the bench measures the decision time for
       1 mV past the trip point in both directions.
     - Row comparator_decision, at most 20 ns at every corner: 4.57,
       8.08 and 3.34 ns (signoff sim comparator, circuit of commit
       f93cb48). Icarus stuck_test records that a stuck comparator ends
       at full scale with ready high and no flag (RTL and gates).
   * - D12
     - CI took 67 to 73 minutes against a 30-minute aim; trim_lo and
       powerdown forced 100 ps steps through the whole run and trim_lo
       saved every node.
     - medium
     - KLU in the LO benches; trim_lo steps at 1 ns until the LO starts
       and saves only what it reads. The trim benches save only what
       they read, take KLU, reltol 3e-3 and a 2 ns limit, and end 150 ns
       after ready; trim_lo averages 40 LO periods. function lets pd
       fall at 20 ns, starts its window 230 ns after ready and takes a
       200 ps limit; the mismatch draws of the hold offset run a hold
       bench that ends 75 ns after the LO release. powerdown keeps
       100 ps, because the gate-level sequencer did not wake at
       slow_cold with 250 ps or 1 ns and skipped counts with 1 ns at
       reltol 1e-3, and it refuses a wake-up shorter than 33 clock
       cycles. It averages 43 LO periods centred
       where the 216 were. The configurations are signed off side by
       side, the tests run beside them, and the minutes of each bench
       are printed after a failed run too.
     - Minutes a run at typical, before and after: function 34.3 and
       23.6, trim_lo 8.8 and 4.0, powerdown 27.0 and 11.3 (single runs
       on a loaded machine, circuit of commit 2069125). The trim and
       trim_inject runs take a third of their CPU time with the same
       codes and wake-up and offsets within 0.03 mV (27 runs at the
       three corners, commits 82230a8 and 92f3f97). function at typical
       read 19.02 against 19.03 dB with the same hold offset and active
       power (scratch run of the new settings against the CI run of
       commit c6f1aa2); powerdown read 4.92 uA at fast_hot before and
       after. CI prints the minutes of each bench. The clean-clone CI
       run of commit 8678dcd took 54 minutes, still over the 45-minute
       aim: its runs took 408 CPU minutes on the loaded machine (function
       101, gain_mismatch 62 with its 5 ps step, trim 48, hold 46,
       trim_lo 45, powerdown 37, gain 29), so the cores stayed busy to
       the end. The clean-clone CI run of commit a19f3ff took 46.0
       minutes, with 339 CPU minutes of benches (function 75.8, trim_lo
       44.2, trim 43.6, gain_mismatch 43.0, powerdown 38.4, hold 26.3,
       gain 25.1). Two more cuts were tried and dropped. powerdown with
       a 1 ns limit and 100 ps breakpoint grids around each clock
       crossing had not finished after 17 minutes at slow_cold and
       fast_hot, against 13.2 minutes with the 100 ps limit, since
       ngspice cuts the step after each breakpoint to a tenth of the gap
       to the next. Ending function 100 ns earlier put its window 110 ns
       after ready, under the 200 ns that its measurement requires. The
       gain bench now settles 150 ns in place of 400 ns (see the gain
       bench's deck), which takes a quarter off gain and
       gain_mismatch. The clean-clone CI run of commit f39bd56, with the
       model, logic and flow benches added, passed in 60.2 minutes, with
       408 CPU minutes of benches (function 93.6, trim_lo 65.9,
       powerdown 49.6, trim 48.4, gain_mismatch 42.1, hold 34.9, gain
       21.0), and the planted faults ran after the last bench. function,
       trim_lo, powerdown and hold, whose decks did not change, took 23
       to 49% more CPU time than in the run of commit a19f3ff, made in
       an earlier session on this project's machine. Closed with G2:
       the clean-clone CI run of commit b0cf674 passed in 35.9 minutes.

The lesser remarks of the same reading were handled as follows. The
trim DAC's current sources were copies made with m, which share one
unscaled draw; each bit is now one instance with mult, whose draw the
kit scales by 1/sqrt(mult) (row G5). The
ideal comparator of the Icarus benches looks at its input 1 ns after
its clock edge instead of in the step where the flops move. An Icarus
case lets pd fall while the clock is high. tia_wake is read at the sign
decision, 62.5 ns after hold falls, instead of 200 ns. .ci/run refuses
an Icarus, yosys or ngspice that cannot run the benches, since Debian's
builds lack read_slang and Icarus 13. A printed figure is refused when
it is nan or inf (its guard could never fire before). The power-down
figure is still taken near 1.25 us after pd rises, now over 43 LO
periods. There the current still decays, with a time constant of about
3 us towards about 4.3 uA at fast_hot, so the figure (4.92 uA) is an
upper bound of the settled current (note "Power-down current after pd
rises").

3 Findings of the corner runs
=============================

The crossings, the supply-ramp record and the reruns of the first
whole circuit's figures found the cases below. Each row names the run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - E1
     - At four of the six crossings the start-up bench gave no figure:
       the reference follows its res_high_po corner (7.4 to 13.2 uA) and
       left the 20% band around a fixed 10 uA.
     - medium
     - The band is taken around the designed current at that corner,
       from an operating point with the supply steady and en high and
       the reference held conducting by a nodeset. A designed point more
       than 50% from 10 uA fails.
     - startup tests: 7.4 uA against 7.4 uA designed reads 800 ns,
       10 uA against 7.4 uA fails, an off-state operating point fails.
       Crossings record, start-up section: 99.6 to 184.2 ns at the six
       crossings (make crossings, circuit of commit a19f3ff).
   * - E2
     - On a 1 ms supply ramp at ss, 1.71 V, 105 C with the passives
       high, por_n follows vdd and never asserts; the reset latch sets
       at 0.44 V.
     - medium
     - The detector load is nfet_01v8_lvt, so it outleaks the diode in
       weak inversion and the detector stays low; qb's hold device is
       1 / 2; the latch leans to its reset state (q pull-up and qb
       pull-down 0.42 / 2, q pull-down 1 / 0.5); the output pulls down
       harder (note "Power-on reset missed on a slow ramp at ss,
       105 C").
     - startup at the three corners and six crossings (signoff sim
       records/records.toml startup, commit b10d38d): por_n low on
       every ramp, released at 1.256 to 1.564 V. A scratch deck of the
       reset alone with 20 mismatch seeds at eleven corners: low from
       at most 0.35 V on every ramp, released at 1.245 to 1.567 V.
   * - E3
     - After the pd pulse of the supply-ramp record the step counter
       skipped ahead (ready after 26 or 33 cycles at typical, never at
       slow_cold and fast_hot). With 1 ns steps a counter flop changed
       while its clock was steady.
     - medium
     - Breakpoints every 100 ps from 2 ns before to 8.4 ns after each
       clock crossing of the wake-up; the ramp keeps 1 ns. The
       power-down measurement refuses a wake-up shorter than 33 clock
       cycles, which a 1 ns step at reltol 1e-3 gave there too.
     - make records: ready and bias_en low through the ramp, hold 16
       cycles, ready on the 35th edge and the offset after ready, at
       every corner; powerdown test with a wake-up of 17.6 cycles.
   * - E4
     - function_ready_settled read one instant of the outputs, which
       carry an LO ripple of 9.6 to 20.4 mV rms, so it read 11.4 to
       19.6 mV where the baseband error was under 1 mV.
     - medium
     - The output and the fitted tone are averaged over four LO periods
       centred on ready; the ripple is printed as ripple_rms_mv.
     - function tests: a 25 mV and 10 mV ripple on settled outputs reads
       no error, 20 mV and 10 mV tails still read 5.73 and 2.87 mV.
   * - E5
     - iq_phase_mismatch read 2.49 deg in its third draw with the
       extracted core. About 0.9 deg was the gain bench's 50 ps largest
       step on the extracted core, the rest TIA mismatch and about
       0.4 deg of LO window skew, most of it from the 1 um input stages
       of lo_chain.
     - medium
     - lo_chain's NAND devices are 2 um and its first inverter 4/2,
       which halves the chain's skew for 0.03 mA. gain_mismatch took a
       10 ps largest step, within 0.01 deg and 0.02 dB of 5 ps on the
       same draw (note "I/Q phase error set by the gain bench's step");
       it now runs the gain bench's deck (row G5).
     - lo_window prints iq_skew_ps, with tests of both signs and both
       orders. iq_phase_mismatch read 0.172, 0.065 and 0.026 deg with
       the 50 ps step (signoff sim gain_mismatch --samples 3, commit
       5b5c90a); the third draw read 0.249 deg with a 5 ps step (note
       "I/Q phase error set by the gain bench's step").
   * - E6
     - Gain 14.85 dB at ss, 1.71 V, 105 C with low poly.
     - high
     - Rf 3.2 kohm, Cf 3.05 pF, DAC reference 32 units (note
       "Conversion gain short at ss, 105 C and 1.71 V, poly low").
     - Row conv_gain_crossing.

4 Findings of the model, the logic bench and the flow
=====================================================

The channel model, the logic bench and the sequencer's flow were built
against the circuit of the first three sections, and the cases below
were found on the way. Each row names the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - L1
     - The sequencer was tested in Icarus only around an ideal integer
       channel and an ideal comparator, so a search slip that shows
       against an analog channel (an LSB kept, a half LSB off, the
       comparator's offset, pd falling while clk is high) could pass.
     - medium
     - Real-number models of the trim DAC (currents from the
       schematic's units) and of the StrongARM comparator (decision
       4.57 ns after the clock edge, offsets of 0.2 LSB of opposite sign
       on I and Q), and the logic bench around two channel models:
       injected offsets over the DAC range with their codes and
       residuals, pd in every step, pd falling with clk high, stuck
       comparators. The reset test counts unknown outputs after reset.
     - Rows sequencer_bench and sequencer_reset (bench logic), fault
       search_lsb_kept, tests/logic/logic.test in make test.
   * - L2
     - The channel model computed its transimpedance only when the LO
       enable or the IF changed, so a channel whose LO never ran had no
       DC gain. The logic bench's probe channel read 0 ohm, and 123
       checks failed.
     - medium
     - The transimpedance is computed in an always_comb block, which
       also runs at time zero.
     - signoff sim logic, commit 8804aec: failures 0, reset_unknowns
       0, probe channel 2192.2 ohm against 2200 ohm designed.
   * - F1
     - The router's own DRC does not check the kit's npc.2 rule, which
       a conb_1 tie cell breaks beside some cells, so a route figure from
       the router alone would read clean on a GDS that the kit's deck
       rejects.
     - medium
     - Each tie cell keeps a free site on either side, and
       route_violations adds the faults of the platform's KLayout DRC
       deck on the final GDS to the router's markers, antenna nets and
       open nets.
     - Row sequencer_route, 0 (signoff sim flow, commit 8804aec); flow
       tests of each report, and of cut, garbled and missing reports.
   * - F2
     - Port delays taken from the ideal clock edge charge the clock
       tree's insertion delay to every port path once the tree is
       built, which hides or invents slack at the sequencer's pins.
     - low
     - Port delays count from the mean clock arrival at the registers
       once the tree is built, and the repair after the tree runs on
       the constraints read again.
     - Rows sequencer_setup_slack and sequencer_hold_slack, 8.64 and
       0.27 ns at the worse of the slow and fast corners (signoff sim
       flow, commit 8804aec).
   * - M1
     - A planted Rf at twice its length moved the model's input 1 dB
       compression only to -16.6 dBm at fast_hot, inside the -18 dBm
       row, so it could not serve as the model's planted fault.
     - low
     - The planted fault draws Rf 0.35 um wide in place of 2 um, which
       takes the compression to -26.1 dBm.
     - Fault tia_narrow_rf on row ip1db; scratch runs of the model
       bench at fast_hot on patched copies of commit 8804aec.

The flip-flop that arms the wake-up after power-on (armed) is clocked by
the falling edge of pd and cleared by por_n, and the flow does not time
it. Its data input is tied high, and por_n releases at 1.25 to 1.57 V,
before vdd reaches the 1.71 V at which pd may first fall, so only the
recovery of por_n against that edge bears on it. This is left as it is.

5 Review of the drawn core, the model, the logic and the flow
=============================================================

The circuit of commit dc37f2e was read after its landing: the extracted
netlist of mixer_core beside its Magic script, the records of a
clean-clone CI run and one run of the core_gain deck with the schematic
core. Its findings and their fixes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - G1
     - The drawn core was not symmetric between I and Q. Its metal3
       tracks ran side by side, so lo0 alone lay beside rf (19.7 fF
       against 0.5 to 1.5 fF), lo270 beside run (20.0 fF) and qn beside
       nothing but the edge (16.0 fF to vss against 4.6 to 5.0 fF). With
       no mismatch, the Q output carried -21 to -45 mV of DC in the gain
       bench, and offset_lo_running read 33.6 to 53.7 mV.
     - high
     - Every net of one phase (lo, g, outputs) runs between two vss
       shields, above or below the device rows, where it crosses only
       the full-height terminal lines, so each phase crosses the same
       lines and has the same neighbours. rf, run and the local nets run
       over the devices with shields beside rf. A vdd line closes the
       last group. The shields doubled the core's area (3203 to
       7053 um2).
     - Row core_phase_coupling: the largest difference between the
       phases over every relation of an lo, g or output net to rf, run,
       vdd, vss and the other phases' nets, 19.7 fF before and 0.45 fF
       after (coupling bench, commit c14b0aa), with tcltest cases and
       the planted fault lo90_beside_rf (39.3 fF in a patched copy).
       Rows gain_dc_term and core_dc_term, 3 mV at every corner: at most
       0.11 and 0.28 mV (gain and core_gain at each corner, layout of
       commit 369e68b, the gain bench at its new 20 ps largest step;
       at 50 ps the shielded core read 2.85 mV and 4.9 deg of I/Q phase
       error at typical, a step error). The extracted core loses 0.28 dB of tone against
       the schematic core at typical (18.91 against 19.19 dB, core_gain
       with and without --schematic). trim_lo at typical reads 1.3 to
       24.0 mV with I and Q of either sign (note "Output offset with the
       LO running").
   * - G2
     - CI took 60 minutes in the project's own run and 72.8 minutes in a
       clean-clone run, and the longest benches started late, since
       sign-off starts them in the order of the rows.
     - medium
     - The locked file lists the rows of the longest benches first.
       The function bench drives the LO pins with sines until 140 ns
       before lo_en releases the chains, and with the buffered pulses
       from then on, because the pulse edges set the steps through the
       whole trim while the gated chains pass nothing on (its run at
       typical took 1235 against 2034 s of CPU time and read 19.05
       against 19.04 dB). The hold bench keeps square edges through the
       trim, since its row is about the LO park. The drawn core's
       configuration runs on one core beside the channel's, which takes
       them all, so the two no longer ask for 16 processes on 8 cores.
       gates_smoke takes KLU (111 to 86 s).
     - Bench minutes printed by CI. The clean-clone CI run of commit f9eefad
       passed in 52.5 minutes with 357 bench-minutes (function 65.8,
       longest run 22.9, trim_lo 61.2, powerdown 51.1, trim 33.4,
       gain_mismatch 31.4, hold 27.1), and that of commit d6d1067 in
       50.4 minutes. The own rows' hold and gain_mismatch runs started
       about 31 minutes in, after every locked row's bench, and the
       planted faults ran 7.5 minutes after them, two jobs each. Then
       powerdown took a pulse clock through the wake-up and a 1 ns limit
       (0.507, 0.412 and 2.603 uA against 0.516, 0.413 and 2.614 uA, in
       3.3 to 3.8 CPU minutes a run against 12.3), hold pulses on the LO
       pins from 0.9 us (its two samples the same to 0.001 mV), trim_lo
       24 LO periods from 120 ns (its ten samples within 0.39 mV), the
       longest own rows first and the channel's configuration one job
       more than the cores, so that each planted fault runs three. The
       clean-clone CI run of commit b0cf674 passed in 35.9 minutes with
       296 bench-minutes (function 63.2, longest run 22.2, trim_lo 46.8,
       trim 36.8, gain_mismatch 32.1, hold 16.9, powerdown 14.5); the
       own rows' runs started 21.6 minutes in and the planted faults
       took 200 s. Closed.
   * - G3
     - The power-down current at fast_hot settled near 4.3 uA and read
       4.92 uA in the powerdown bench's window against 5 uA, a margin of
       14%, and it had never been broken down by device.
     - medium
     - Broken down at fast_hot (note "Power-down current by device"):
       the lvt PMOS head and tail sources leak almost nothing, since
       their drains sit at vdd. The leak is the TIA's stage-2 PMOS
       (543 nA each in the window), the TIA tail switches (197 nA each)
       and the comparators' standard-threshold PMOS devices. The tail
       switches and the comparators' PMOS devices that are off in
       power-down are hvt, and the comparator's clock driver is drawn at
       L 0.5 um, because as an hvt device it reshuffled the fixed
       mismatch draws.
     - Row pd_current_margin, 3.5 uA at fast_hot: 2.61 uA (signoff sim
       powerdown --corner fast_hot, commit b177bec). The short benches
       of the TIA, bias, vcm buffer and comparator at the three corners
       and the gain bench at typical and slow_cold stayed met
       (comparator_decision 5.17, 9.20 and 3.64 ns against 4.57, 8.08
       and 3.34 ns before).
   * - G4
     - The datasheet's plots were drawn by an 874-line PNG writer in Tcl
       with its own font, where the field uses gnuplot.
     - low
     - make plots draws the three plots with gnuplot scripts
       (scripts/*.gp, pngcairo) and stops before its first bench where
       gnuplot is missing; the README lists Debian's gnuplot-nox as a
       tool that only make plots needs, so the target does not install
       it. The table readers stay as a small Tcl script that also
       refuses a table without the columns a plot reads, because
       gnuplot only warns about a missing column and exits 0. The PNG
       writer and its test are gone.
     - make plots at commit 9dce89e (circuit of commit 7d8686c) drew
       the three plots, each naming its generator and that run;
       tests/meas/tables.test (14 cases). make plots was not run on a
       clean clone.
   * - G5
     - CI did not finish within its 120-minute limit on the project's CI
       machine, and the clean-clone run of commit c6de6ff took 107.4
       minutes here with 940 bench-minutes: the decks ran about 2.8
       times slower than when their comments were written, and the
       868.3 MHz rows and the crossings had been added since.
     - high
     - Each trim DAC bit, and its reference diode, is one instance with
       mult, whose mismatch the kit scales by 1/sqrt(mult), so each bit
       current keeps its spread and a macro run evaluates 176 fewer
       devices. gain_mismatch runs the gain bench's deck, hold sets
       trtol back to 7, and trim_lo averages 20 LO periods from 90 ns.
       The 868.3 MHz gain, I/Q phase and power rows read the model
       bench's transistor run of the whole macro in place of a gain
       run at 868.3 MHz. What was tried and left out (device bypass,
       trapezoidal steps, trtol 7 in function, trim and trim_lo) is in
       note "CI past its 120-minute limit".
     - Bench minutes printed by CI; the cases of that note. The
       clean-clone CI run of commit 16538b7 took 95.5 minutes with 746
       bench-minutes and 696 CPU-minutes, on a machine that ran the
       ngspice test awake_smoke in 121.3 s against 76.1 s in the run of
       commit c6de6ff, and it
       stopped the function runs at slow_cold and fast_hot at the
       bench's 60-minute time-out, which is now 120 minutes; every other
       row was met there. A whole CI run of the commit with the longer
       time-out was not made.
