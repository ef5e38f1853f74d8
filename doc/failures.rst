Design failures
===============

Each entry is a failure met while the design was made and closed over corners, with its cause and
the fix that is now in the sources.

Circuits
--------

Gilbert bleed pull-up on the wrong phase
   The bleed gates sat at the supply with the cell enabled, so the gm nodes fell to 0.22 V.
   The pull-up PMOS was driven by the inverted enable. It is now driven by EN, so it conducts
   only in power-down.

Bleed replica off over corners
   The PMOS bleed diode is fed by an NMOS copy of the reference whose drain sits at 0.27 V at
   slow_cold and near 0.6 V at fast_hot, so the bleed current moved by 17 % over corners and
   the trim ran out of range at fast_hot. The trim device was widened to 12 um and the main
   bleed set to 15 units, so that the input common-mode loop balances the gm current from
   0.32 V (slow_cold) to 0.92 V (fast_hot) on VTRIM, in a DC run of the mixer alone made while
   it was sized.

VCM and VB_LO out of headroom at slow_cold
   The 20 uA stack of switch replica and VCM resistor left the feeding PMOS in triode at
   1.08 V, so VCM fell to 0.26 V. The PMOS mirror now runs at 2.5 uA/um for a lower Vdsat and
   the switches and their replica use L = 0.2 um for a lower threshold. VCM is 0.29 to 0.32 V
   and VB_LO at most 0.88 V over tt, slow_cold and fast_hot, in DC runs of the bias block alone
   made while it was sized.

LNA replica width
   A 0.57 um replica gave 4.55 mA in the input device instead of 3.5 mA, because this kit's
   narrow devices carry more current per width. The replica width was set by simulation.

LNA input headroom
   With the cascode at the input device's width, the input drain was only 0.49 V at tt. The
   cascode is 1.6 times wider, which leaves 0.18 V of VDS - Vdsat at slow_cold.

LNA wake-up slewing
   The 20 uA bias line charges the DC block, the extra gate capacitance and Cgs through the
   bias resistor, so the LNA current took about 600 ns to settle. The DC block went from 4 to
   3 pF and the CG gate decoupling from 2 to 1 pF.

Noise figure over its limit at slow_hot
   With 77 ohm balun loads the nf bench gave 7.24 dB at slow_hot, because the RF gain ahead of
   the mixer fell by 3.5 dB there and the mixer's gm pair, bleed and trim devices, which make
   about a third of the noise factor at tt, grew in proportion. The loads are now 100 ohm, which
   gives 2.2 dB more RF gain and 6.04 dB at slow_hot (nf bench, schematic).

TIA start-up latch
   The first operating point held both outputs at 1.09 V with the input pair starved: a high
   input common mode starved the tail, the output NMOS weakened and the fixed PMOS sources won.
   The PMOS output sources now copy the first-stage load current.

TIA output common-mode error
   A CMFB built as a chain of diodes had a DC loop gain near 2, because Rf ties the output
   common mode to the input common mode, which the trim loop holds. The control node is now
   high impedance with an R-C network, and the comparison uses copies of both pair currents.

TIA input common-mode offset
   The sense pair's drains sat at different voltages, and this kit's devices shift about 7 %
   per 150 mV of drain voltage even at L = 4 um. The trim-gate driver is now at L = 0.5 um with
   a gate voltage close to the mirror diode's.

TIA tail current at slow_cold
   At L = 0.25 um the tail lost a quarter of its current at its 0.19 V drain voltage. The tail
   devices are now at L = 0.5 um and half the current density.

Input common-mode loop too fast
   It first crossed at 18 to 23 MHz with 34 to 46 degrees of margin. Half the sense current, a
   2.4 pF dominant capacitor and a 1:4 trim copy bring it to 3 to 5 MHz with over 70 degrees.

Output common-mode margin at slow_cold
   With 18 kohm in the output common-mode R-C network the loop crossed at 48 MHz at slow_cold
   with 45.5 degrees, just at the limit. 16 kohm gives 52 degrees there (stability bench,
   schematic). The crossover falls to 23 MHz at fast_hot, under the 25 MHz that the plan aimed
   at; the margin there is 98 degrees.

Image instead of the wanted sideband
   The first rf run put I + jQ at -4 MHz, 42.6 dB above +4 MHz: with the LO's Q phase lagging
   I by a quarter period, the Q channel's sign was reversed. The Q TIA's outputs are now crossed
   in the core.

Tracking margin at the slow-transistor, fast-passive crossing
   With R_u = 32 kohm the rf bench gave track_code0 = -0.449 dB at ss, 85 C, 1.08 V with bcs
   passives and -0.356 dB at slow_hot, against the aim of 0.35 dB. The commutation resistor
   costs code 15 more than code 0 because the TIA's loop gain at 4 MHz falls with Rf. The
   feedback units are now 16 kohm and 1 pF (the plan's fallback), with unit switches of
   12 um so that Ron stays near 1.5 % of R_u. The tia_zt bench at slow_hot gives a loss of
   0.28 dB at code 15 and 0.11 dB at code 0, against 0.49 and 0.15 dB before. The input
   common-mode sense capacitor went from 2.4 to 1.2 pF because that loop's gain halved with Rf.

Noise figure at the slow-transistor, fast-passive crossing
   With 100 ohm balun loads and R_u = 16 kohm the nf bench gave 6.72 dB at ss, 85 C, 1.08 V
   with bcs passives, where the RF gain ahead of the mixer falls to 10.6 mA/V (18.7 at tt).
   The loads are now 150 ohm, which gives 15.4 mA/V and 5.18 dB there, and 3.45 dB at tt
   (nf bench, schematic). The balun's pole stays above 5 GHz.

Differential margin at the slow-cold, fast-passive crossing
   With the 16 kohm units and the extracted leaves, the TIA's differential loop at code 0 had
   45.6 degrees at ss, -40 C, 1.08 V with bcs passives (stability bench, crossings run), just
   above the 45-degree row. The Miller nulling resistors went from one square to two (rppd
   1 um by 2 um), which puts their zero under the output pole: 56.3 degrees there on the
   schematic, with the crossover unchanged near 360 MHz.

High-IIP3 noise figure at the slow-transistor, fast-passive crossing
   The first cut of the split cascode had M2A at 95 um and the steering device at twice that
   (k = 2). With LNALIN high the nf bench gave 9.96 dB at tt and 12.65 dB at slow_hot, within
   the mode's 14 dB row, but 14.12 dB at ss, 85 C, 1.08 V with bcs passives. In that mode the
   mixers' gm pairs and bleeds and the balun's loads set most of the noise, referred to the pin
   through a gain some 10 dB lower. M2A is now 110 um and the steering device 190 um
   (k = 1.73), a step near 9.3 dB instead of 9.9 dB, which gives 9.44 dB at tt, 12.05 dB at
   slow_hot and 13.48 dB at that crossing (nf bench, extracted leaves). The wider M2A also
   gives back part of the low-noise mode's loss to the off device, 0.04 dB of gain at tt
   (balun_gain bench, schematic).

LNA input match on the extracted core
   With the LNA core drawn, the input reactance at 1575.42 MHz moved by about -9 ohm at every
   corner (S11 -22.0 dB at tt, -12.6 dB at fast_hot, and -11.3 dB at fast_hot in the high-IIP3
   mode, from -43.9, -16.7 and -14.0 dB on the schematic). The extracted devices carry
   pre_layout=0, which drops the kit's own parasitic estimates, and the drawn wiring adds its own
   capacitance, so the loop tuned on the schematic sat capacitive. Lg went from 17.6 to 18.1 nH.
   At 18.6 nH the worst S11 was -15.6 dB, but the noise figure at slow_hot rose by 0.15 dB, so
   the coil stays between the two.

Image rejection over mismatch from two reference diodes
   Each Gilbert cell set its gm current from its own 1.34 by 0.25 um diode, about 6.7 mV of
   threshold sigma against 1.7 mV for a gm device, fed by its own output of the bias block, so
   the I and Q gm currents differed by both. Over 10 fixed mismatch seeds at tt on the extracted
   core the image of I + jQ lay 27.82 to 49.53 dB down (``make mismatch`` on the core as it
   stood, 23.1 dB at worst in the record before the bias block was drawn). Both mixers now
   return their gm gates to one diode at the iq_core level, carrying both bias currents, and
   their gm sources to one symmetric ground line that joins VSS only at that diode: 40.37 to
   66.41 dB over the 10 seeds, with the line's hand-estimated resistance in the netlist.

Ground-line cuts on bare source strips
   The first draw of the gm ground line put its Via1 cuts straight on the gm devices' 0.16 um
   source strips, without a Metal1 landing, and KLayout's deck found 40 V1.c1 endcap errors in
   gilbert. Each cut now has its Metal1 landing, as the drain stacks do.

Coupling MIM plates too close
   The four coupling MIMs of gilbert stood 1.6 and 1.5 um apart, so their Metal5 bottom plates,
   each 0.6 um larger than its MIM on every side and over 10 um wide, were 0.4 and 0.3 um apart
   over runs of 19.2 and 13.2 um, against the kit's 0.6 um (Mn.f), in gilbert and twice in
   iq_core. The kit's KLayout deck that the sign-off's DRC runs passed them; in one-cell runs it
   reported Mn.f beside a narrow line but not between two wide ones. The MIMs now stand 1.8 um
   apart, which leaves 0.6 um of Metal5, and ``make layout`` checks the wide-line rules of
   Metal1 to Metal5 between any two lines (``scripts/wide_space.py``).

Benches and logic
-----------------

One-period fits with a slope term
   The rf bench fitted each code's IF tone with an offset and a slope over one IF period. Over
   one period the slope is not orthogonal to the sine, so a small step near the end of the
   last window moved the code-0 amplitude of I by 0.1 dB and I and Q differed by 0.26 dB. The
   fits over whole periods now have an offset only, which gives track_code0 = -0.118 dB at tt
   and -0.155 dB at the slow-transistor, fast-passive crossing from the same runs, with I and
   Q within 0.01 dB. The image rejection of the same fit rose from 44 to 62 dB at tt.

Extracted transients four times slower
   With the extracted leaves, a transient of the core took 157 s where the schematic took 36 s,
   with the same 8,800 time points and 27,500 iterations: the 1,600 coupling capacitors of
   each channel made ngspice's default sparse solver fill in. KLU took 44 s on the same
   extracted run, so every transient deck now selects it. The nf bench keeps the default
   solver, because KLU breaks .noise.

Operating point of the nf bench at slow_cold
   The AC ground for the gm-node admittance was first a 1 mohm resistor to a 1 F capacitor. At
   slow_cold the operating points of that run and of the IF run then failed gmin and source
   stepping and came from ngspice's transient fallback, with C_G read as 75.8 fF. A 1 ohm
   resistor, still small against the switch's 150 ohm, lets every operating point converge
   directly, and C_G reads 65.6 fF there (nf bench, extracted leaves).

Noise plots renumbered
   Adding an AC run for the gm-node capacitance before the first noise run renamed the second
   noise plot, so the nf bench failed with "no such plot named noise2". Each noise run is now
   written from the current plot right after the analysis.

Switch replicas on a port net
   The switch replicas in the wakeup and testmode benches first named the virtual ground as a
   net inside iq_core, which is a port there, so ngspice made a new floating node and the
   operating point failed. A port net takes the name of the level where it is internal
   (xdut.xana.itpi).

Stability bench on a stand-in bias
   The stability bench first fed the TIA and the mixer from ideal 20 uA sources and a fixed
   0.32 V VCM, which is not what the bias block gives at slow_cold (0.30 V). It now uses the
   bias block from the bench reference current; the lowest margin moved from 52.3 to 55.5
   degrees at slow_cold (stability bench, schematic).

Test-mode transient 100 times slower than expected
   The LO sources were pulses with equal levels in test mode, and ngspice still placed a
   breakpoint at every edge, which held the step near 16 ps. The LO period is now set to 1 s
   when the LO is static.

Co-simulated logic at the operating point
   The d_cosim outputs are 0 at the operating point, so the chain starts from power-down
   when a transient begins. The RF and LO now start at 0.5 us, after the bias has settled.

Late codes from d_cosim
   Codes arrived 1.1 ns after the TCLK edge because of d_cosim's default 1 ns output delay.
   The delay is set to 150 ps.

Intermodulation read from one tone at a time
   The first IIP3 figure, -34.5 dBm at tt, came from fitting each frequency on its own with an
   offset and a slope. Over the 1 us window the slope term breaks the tones' orthogonality, so
   the 55 mV tones leaked into the 1 MHz product and made it 5.1 mV instead of 0.06 mV. All
   four frequencies are now fitted together, which gives -15.2 dBm from the same run.

rf bench test-mode part after reset
   The rf bench first ran its test-mode part as a second transient after alterparam and reset.
   After reset, d_cosim reported "mismatched XSPICE/co-simulator input counts: 7/0" and the
   logic did not run. The bench now runs one transient: the LO (a fixed number of pulses) and
   the RF stop after the three RF codes, and test mode follows in the same run.

Icarus string case
   A case statement on strings gave "VVP ERROR: %cmp/u operand width mismatch" and still
   printed figures. The bench uses if/else on strings, and its run script fails on any
   "ERROR" in the log.

Device fT from cgg alone
   PSP's cgg leaves out the overlap capacitances, which put fT about 3.5 times too high at
   moderate inversion. The tables add cgsol and cgdol, checked against the gate current of an
   AC run.

Noise contributions counted twice
   ngspice lists each device's total noise and also its parts under the same name with a
   suffix. The noise script keeps only the totals and checks that they add up to the output
   noise.

TIA noise referred with twice the transimpedance
   The nf bench's IF run drove 1 A into one TIA input and 1 A out of the other, which is 2 A of
   difference current, and divided the TIA-side output noise by that transimpedance. The mixer
   output current H_rf is counted as difference current, so the TIA share of the noise factor
   came out four times too small: NF read 3.51 dB at tt and 4.84 dB at slow_hot. The test
   current is now 0.5 A each way, and the same runs give 3.79 and 5.41 dB (nf bench, extracted
   leaves).

Tone frequency written as an expression inside a B source
   The iip3 bench's first cut with both LNA modes drew its tones from B sources whose amplitude
   steps when LINEAR rises, with the frequency written as {flo+2e6} inside the expression.
   ngspice did not evaluate that as the parameter sum, so the sources gave a waveform that
   barely moved at 1573.42 MHz and the IF held no tones (iip3 bench at tt, -141 dBV at 6 MHz).
   The tone frequencies are now parameters of their own (ftone1, ftone2) that the B sources
   name, and a plain test deck showed them equal to an independent sine source.

Operating point of the wakeup bench at slow_cold
   With the steering device in the LNA, the wakeup bench's first operating point, taken in
   power-down with LINEAR low, failed at slow_cold and at ss, -40 C, 1.08 V with bcs passives:
   gmin and source stepping both gave up. The same deck converged with LINEAR high or without
   the steering device, and a node set on M1's drain did not help. The deck now allows 500
   Newton iterations for the operating point (itl1) in place of 100, and converges at every
   corner and crossing.

Operating points of the model's block runs under the bias fault
   With the steering device in the LNA, the planted fault that starves the LNA's bias
   (lna_bias_decimal) made the model bench's block runs fail at slow_cold: the operating point
   of one code's AC run and of the compression transient did not converge, so the row had no
   figure there and the fault check counted an error, not a catch (first clean-clone CI of the
   mode). 500 operating-point iterations did not help. The block runs now put 1 Tohm from every
   node to ground (rshunt), which converges at every corner with and without the fault and
   leaves the healthy figures as they were (model_nf_db 3.848 dB at tt, 3.251 dB at slow_cold).

Power-down operating points with the drawn leaves
   Once the bias block and the LNA and balun cores were simulated from their extractions, the
   power-down operating point of the powerdown bench, and of the wakeup bench's first run,
   failed at slow_cold with a singular matrix on the routed sequencer's internal clock nodes,
   which only leakage holds there. Gmin and source stepping both failed. Both decks now set
   rshunt=1e12, a 1 Tohm shunt at every node, with 500 operating-point iterations; the powerdown
   deck still failed with either alone when the model bench ran it at slow_cold. The shunts add
   about 0.7 nA to the power-down current (1.3369 against 1.3362 uA at fast_hot).

Co-simulated sequencer in the LO-driven transients
   With every leaf drawn, the clean-clone CI was estimated just over its CPU budget, so the rf
   chain transient was profiled. Its deck, cut at 1.0 us (500 ns before the LO and 500 ns with
   it, tt), took 9.5 CPU-minutes with the sequencer's RTL in Icarus through d_cosim, 6.9 with
   the same ADC and DAC bridges and buffers but no co-simulator, 7.0 with the RTL compiled by
   Verilator, 8.9 with the routed standard-cell netlist in its place, and 4.4 with the code pins
   wired straight to the bench's sources. d_cosim steps the co-simulator at every accepted
   analog time point, and Icarus runs in a thread of its own. The rf and iip3 benches now load
   the RTL compiled by Verilator (``make cosim``), which passes the co-simulation check of
   ``benches/seq_cosim.sp`` with no error in 41 samples. The bridges' own cost remains.

Two fault builds drawing at once
   The first clean-clone CI with every block drawn failed: signoff built the two drawn-leaf
   faults at the same time, each with ``make extracted``, and the kit's PCell library writes and
   removes a file of a fixed name in the temporary folder while it loads, so one build found its
   file gone and failed. ``layout/draw.py`` now gives the PCell generator a temporary folder of its
   own through TMPDIR.

Model
-----

Mixer transconductance with the TIA at RF
   The model's front-end transconductance was first read as the mixer output current into the
   TIA inputs, with the LO frozen. At 1575 MHz the TIA inputs are no ground, and part of the
   gm-node current stayed in C_G, so the model's gain at code 15 came out 0.64 dB under the
   transistors' at tt. The current is now read with the switch outputs at AC ground, as the
   commutating switches leave them, and the loss to C_G at the IF enters through the
   commutation resistor.

Feedback capacitance seen by the loop
   The feedback network measured alone, at the TIA's operating point, gave 4.45 pF at code 15,
   and with the one-pole amplifier it put the model's transimpedance at 4 MHz 0.14 dB under
   the TIA's. The model's capacitance per code is now the one that gives the TIA's measured
   transimpedance at 4 MHz with the network's resistance and the amplifier's gain and pole
   (4.02 pF at code 15, tt).

Amplifier gain that follows the code
   One amplifier gain for every code put the model's low-frequency transimpedance 0.12 dB high
   at code 0, because the feedback resistor loads the output stage (a gain of 41 at code 0 and
   77 at code 15, tt). The model takes the gain and pole per code.

Two-point AC sweep
   ngspice gives one frequency for `ac lin 2`, so the block runs first printed empty figures
   for the feedback network. They sweep three points and use the outer two.

Power-down current in the block runs
   A power-down transient appended to the model's block runs, after the LO returns had been
   forced for the frozen-LO runs, took over five CPU-minutes without finishing. The model now
   takes its power-down currents from the powerdown bench's own deck, run through the same
   header and cells.

Compression scale from rounding
   On a machine with numpy 2.4.6 and scipy 1.17.1, a block run without compression gave a gain
   ratio between its two tones a rounding error under 1, not at or above it, so the model took a
   compression scale of 382 kV in place of its bound, and the test of that case failed. A gain
   loss under 1e-6 is now taken as none, and requirements.txt pins every package to the
   versions that CI runs.

Compression read before the bias settles
   The model's compression was one tanh fitted to the RF path's gain at two amplitudes, each read
   6 ns after a step. At 12.5 mV on the pin that gain had lost 1.0 dB, but the bias lines settle
   within about 30 ns of a step (10 ns with the TIAs' trim loop held), after which the loss is
   0.34 dB. The model's 1 dB point at code 0 therefore lay at -27.66 dBm, where the transistors
   lose 0.25 dB. The compression now has its own run, which steps the tone through six levels with
   48 ns of settling at each, and the model compresses as v (1 + (v/v_x)^2)^(-p/2), fitted to the
   settled gains. Its 1 dB point at code 0 at tt is -23.58 dBm in the low-noise mode and
   -14.38 dBm in the high-IIP3 mode, against the transistors' -23.43 and -14.34 dBm
   (``make records``, ``make compression``).

Model IIP3 against the transistors
   Three fits of the model's compression were tried against the iip3 bench at tt, code 0. A tanh
   from two tones read 6 ns after each step (attempt 1) and the knee fitted to six such steps
   (attempt 2) put too much cubic term into the model; the knee fitted to the settled steps
   (attempt 3) puts too little. With the intercept referral corrected (next entry), attempt 3
   gives -14.60 dBm against the transistors' -17.21 dBm in the low-noise mode and -5.45 against
   -8.03 dBm in the high-IIP3 mode (iip3 bench at tt, transistors extracted, ``make iip3``). The transistors'
   single-tone compression at code 0 follows the settled fit within 0.3 dB, but their two-tone
   products are some 3 dB stronger than a memoryless stage with that compression gives, so no
   memoryless fit can follow both. The cause has not been traced. A model whose gain follows the
   envelope through the bias lines' settling is the next attempt. Both agreement rows stay in
   ``signoff/pending``.

Intermodulation product referred the wrong way through the IF pole
   The intercept added the IF pole's extra loss at the 10 MHz product to the output ratio instead
   of taking it off, so every IIP3 from the iip3 bench, ``make iip3`` and the model records read
   high by that loss, 1.7 dB at tt. It showed when the model's own two-tone IIP3 lay 1.8 dB above
   the intercept of its memoryless compression at the pin. The referral now takes the loss off,
   and a test drives a known cubic product through a 9.8 MHz pole. The transistors' IIP3 at code 0
   at tt is -17.21 dBm (was read as -15.51) and -8.03 dBm in the high-IIP3 mode (was read as
   -6.29), which misses that mode's -8 dBm row by 0.03 dB.

Model products near three times the LO
   The model compressed the pin voltage without any filtering, so its products near 3 LO reached
   the mixer, which a square LO converts with a third of its gain. The LNA's and balun's tuned
   loads remove them on the chip. The model now passes the compressed voltage through two
   second-order band-passes of Q 4 at 1575.42 MHz.

Model two-tone runs at the default tolerances
   Four runs of the same model card gave IIP3 figures 0.7 dB apart, because the products lie 50 to
   70 dB under the tones and reltol 1e-3 leaves errors at about -60 dB. The model's two-tone decks
   run at reltol 1e-6, which gives -14.60 dBm with the band-passes and -14.57 dBm without them from
   one deck (tt, code 0, -40 dBm tones).

Model records out of memory
   With the tight tolerances set for the whole records deck, each corner's ngspice kept every node
   of 400 transients and grew past 11 GB, and three corners were killed when the machine ran out of
   memory. The deck now saves only the IF nodes, drops each run's plot once its file is written,
   and tightens the tolerances for the two-tone runs alone.
