Design review
=============

The plan was reviewed twice before design work, by reading and hand calculation only, once more
after the first landing, when the core was to be drawn, again when the high-IIP3 mode was added,
and once more before the LNA, the balun and the bias block were drawn. Each finding below names
the case that failed, how serious it was, what changed, and the bench or run that now shows it.
Runs named "at tt" are ``signoff sim signoff/frontend.toml BENCH --corner tt``; "CI" means the
bench runs at every corner in ``signoff run``. Figures from before the layout are from the
schematic; the later tables say which figures come from the extracted leaves.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With the LO running, each gm node is commutated between the TIA inputs and acts as a
       resistor 1/(4 f_LO C_G) per side. Test mode reads static levels and never sees it, so the
       RF gain steps and the test-mode steps differ, worst at code 15.
     - serious
     - C_G held near 70 fF (63.9 fF at tt on the extracted mixer, from the nf bench's
       admittance), gm devices at L = 0.25 um, TIA differential loop crossing near 360 MHz at
       tt, and after R18 feedback units of 16 kohm and 1 pF.
     - The rf bench prints the RF and test-mode steps of codes 0, 7 and 15 side by side, and
       the rows track_code0 and track_code7 hold them (CI). The tia_zt bench prints the TIA's
       own loss from the commutation resistor per code; no row uses it (0.21 dB at code 15 and
       0.08 dB at code 0 at tt on the extracted TIA leaves, with the bench's C_G of 70 fF).
   * - R2
     - A current is within 1 % only when its gate is within about 1/600 of its power-down step,
       so the plan's RC count was short, and the gm current settled through three poles in
       series.
     - serious
     - Every block is biased by a 20 uA line in parallel from one PMOS mirror; the bleed is a
       replica of the gm bias, so the input common-mode loop only trims.
     - The wakeup bench prints the 1 % time of each block supply current and each IF common
       mode (row wakeup, CI).
   * - R3
     - The LNA input device at gm/ID 3.8 left VDS below Vdsat at slow_cold.
     - serious
     - Input device at gm/ID 8.7 (30 mS at 3.5 mA), cascode 1.6 times wider.
     - The lna_op bench prints VDS - Vdsat of both LNA devices; row lna_headroom of the
       project's own configuration holds it at 50 mV or more (CI).
   * - R4
     - With a static LO the switch gates sit at VB_LO, below threshold at slow_cold, so the
       gm nodes are cut from the TIA.
     - serious
     - Switches at L = 0.2 um for a lower threshold; VB_LO comes from a replica of the switch
       stacked on VCM (0.88 V at slow_cold in a DC run of the bias block alone made while it was
       sized; no committed bench prints VB_LO), below VDD - 0.15 V. In test mode the bias block
       drives the gate returns so that one switch of each pair is fully on.
     - The wakeup bench prints VGS - Vth of the four switches with the LO static outside test
       mode, and row static_switch_overdrive holds it at 0.1 V or more (0.12 V at slow_cold).
       The testmode bench prints the gm-drain voltages and the on and off switches' gate-source
       voltage and VGS - Vth in test mode (CI).
   * - R5
     - The noise table left out the CG stage's noise, the commutation resistor and the frozen
       switch state.
     - serious
     - CG stage biased through a lumped inductor; the gilbert cell exposes its LO gate returns,
       and the nf bench freezes one switch of each pair on and adds the commutation resistor
       in its IF run.
     - The nf bench prints each device's share, the frozen state, C_G and the commutation
       resistor with the estimate (row noise_figure, CI).
   * - R6
     - Long-L devices leak more in this kit, and an unstacked balun device alone could reach
       4 uA at fast_hot.
     - moderate
     - Short-L off devices in series in every block that sees the full supply, balun CS
       device cascoded.
     - The powerdown bench prints each supply pin's current (row supply_powerdown, CI).
   * - R7
     - The input common-mode loop gain followed Rf over a 4.75:1 range.
     - moderate
     - The sense pair's tail is switched with the code bits; the input common-mode crossover
       stays between 3.7 and 4.9 MHz over codes 0, 7 and 15 at tt (stability bench).
     - The stability bench prints the input common-mode margin at codes 0, 7 and 15 (row
       stability, CI).
   * - R8
     - A reset released asynchronously lets TEST rise inside the recovery window, so every code
       can arrive one period late.
     - moderate
     - Reset asserted asynchronously and released through two flops (see the second review,
       case S2, for the clock edges).
     - The sequencer bench has cases with TEST rising 0.1, 5 and 9.9 ns after a TCLK falling
       edge and EN rising mid-period (rows logic_bench and logic_reset, CI). The flow bench
       gives TEST and EN input delays against TCLK, so recovery and removal are timed at the
       slow and fast corners with a 5 % derate (rows logic_setup and logic_hold, CI).
   * - R9
     - One transient holding both the RF part and the 16 us test-mode part at the RF step.
     - moderate
     - The rf bench runs one transient whose LO stops after a fixed number of periods, so the
       16 us test-mode part that follows steps at up to 5 ns. Two transients in one deck did
       not work, because the co-simulated logic does not survive ngspice's reset.
     - Run times are recorded in the README.
   * - R10
     - VCM as IBIAS times rppd followed the resistor corner and starved the feedback switches.
     - moderate
     - VCM is 0.32 V nominal; a DC run of one rppd at the four corners, made while sizing, gave
       -9 % to +11 %, and the wakeup bench reads the IF common mode, which equals VCM, at 0.297 to
       0.321 V over the corners; so VCM stays within
       0.29 to 0.36 V. Unit switches are sized for 1.3 % of R_u.
     - The tia_rf bench prints each code's Rf against R_u/(19 - code); row feedback_switch_ron
       holds the excess under 3 % (CI).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - In test mode a static LO turns on all four switches, so the two TIA inputs are joined
       through two switches and an amplifier offset is multiplied by a noise gain near 80.
     - serious
     - The bias block drives the LOP gate return to the supply and the LON gate return to
       ground while TESTON is high, so each gm node reaches exactly one TIA input.
     - The testmode bench prints the on and off switch gate-source voltages (0.88 V and
       -0.32 V at tt).
   * - S2
     - With both release flops on the falling edge, code 0 lasts two periods when TEST rises
       while TCLK idles low.
     - serious
     - The first release flop is clocked on the rising edge and the second on the falling
       edge.
     - The sequencer bench enters test mode in both TCLK phases and with the clock stopped
       high and low (rows logic_bench, logic_reset).
   * - S3
     - The function rows pass when I and Q are not in quadrature, because the gain margin
       hides a 3 dB loss.
     - serious
     - The rf bench fits I + jQ at -4 MHz too and withholds gain_wanted_db when the image is
       less than 20 dB below the wanted sideband.
     - Row image_rejection of the project's own configuration (CI).
   * - S4
     - A stability bench that freezes the LO with all four switches on hides the margin of
       the loop in reception.
     - moderate
     - The stability bench uses the nf bench's freeze, one switch of each pair fully on, which
       is also the test-mode state after S1.
     - Row stability (CI).

Review after the first landing
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R11
     - The first landing's .ci/run took 238 CPU-minutes on the reviewers' machine, about 120
       minutes on 2 cores.
     - serious
     - The rf bench runs the LO for 1.0 us: one 100 ns lead, then one IF period of fit per
       code with 75 ns of settling after each change. The iip3 bench puts tones at IF 2 and
       6 MHz, so that in I + jQ every line is a multiple of 4 MHz and one 250 ns window
       separates the 10 MHz product; the product is referred back through the IF pole that the
       two tones measure. A test of the rf script on a signal through an 8 MHz pole shows the
       settled gains within 0.05 dB.
     - CPU time of each bench and of the whole .ci/run in the README.
   * - R12
     - Magic extracts each finger as a device, so the extracted leaves would simulate about
       2.4 times more devices.
     - serious
     - ``make extracted`` takes Magic's netlists from ``signoff extract`` and
       ``scripts/merge_fingers.py`` merges parallel fingers into one device with ng, keeping
       every capacitor. Both configurations sign off on these netlists (``extracted``).
     - pex and lvs of the leaves in signoff/core.toml. The testmode, wakeup, powerdown and
       startup benches run the routed sequencer netlist with the kit's standard cells; rf and iip3,
       whose transients run the LO, keep the RTL through d_cosim. The extracted rate, measured on a 400 ns
       transient of the core with 100 ns of LO at tt: 36 s on the schematic, 157 s extracted with
       ngspice's default solver and 44 s with KLU, which every transient deck now selects
       (README, Run time).
   * - R13
     - A model fault cannot move the model's agreement figure.
     - serious
     - The model bench runs the block simulations and the Verilog-A model only, with no chain
       transient, and prints the model's own gain per code, range, IF pole, NF and IIP3; row
       model_noise_figure of the project's own holds its NF at code 15 to 6 dB. The planted fault
       lna_bias_decimal gives the LNA's bias copy a tenth of its width: the model's NF at code 15
       moves from 3.80 to 8.02 dB at tt and from 5.35 to 10.93 dB at slow_hot (model bench). The rf
       bench keeps the agreement figure.
     - Fault lna_bias_decimal, caught by row model_noise_figure (CI).
   * - R14
     - Device-parameter probes fail on extracted netlists.
     - serious
     - The nf bench reads C_G from the admittance at the gm node with the switch outputs at AC
       ground; the wakeup and testmode benches read VGS - Vth from bench replicas of the
       switch held at the switch's own node voltages.
     - Every deck of the front end ran once on the extracted leaves at tt before the layout
       keys landed; the nf bench gives C_G = 63.9 fF at tt on the extracted mixer (CI) against
       58.8 fF on the schematic.
   * - R15
     - The joins between the leaves were in no GDS and the 1 ohm wires of iq_core could not be
       compared.
     - moderate
     - iq_core is drawn and instantiates the leaves directly, with plain connections. Its join
       estimates sit one level up in frontend_analog, on the virtual-ground nets that are
       iq_core's ports, because the kit's LVS refuses ideal elements in a drawn cell's schematic.
     - drc and lvs of iq_core and row core_transimpedance in signoff/core.toml.
   * - R16
     - NF of 6.80 dB at ss, 85 C, 1.08 V with bcs passives.
     - moderate
     - Balun loads of 150 ohm instead of 100 ohm raise the RF gain ahead of the mixer. The nf
       bench then referred the TIA noise with twice the transimpedance of the difference current,
       which put the TIA share four times too low (Design failures, TIA noise referred with
       twice the transimpedance). Corrected, the estimate is
       3.79 dB at tt and 5.41 dB at slow_hot, and 6.15 dB at that crossing: 0.15 dB over the aim
       and 0.85 dB under the specification's limit. The aim at that crossing stays open.
     - nf bench in runs/crossings.csv; row noise_figure (CI).
   * - R17
     - The stability bench rewrote tia_amp by device name.
     - moderate
     - tia_amp brings the common-mode control line out as CMO and CMG, which tia and iq_core
       join; the stability bench breaks the loop between them.
     - Row stability on the extracted leaves (CI).
   * - R18
     - track_code0 of -0.449 dB at ss, 85 C, 1.08 V with bcs passives.
     - serious
     - R_u = 16 kohm and C_u = 1 pF, unit switches of 12 um. The rf script's one-period fits
       lost their slope term, which had added up to 0.1 dB of error. On the extracted leaves
       track_code0 is -0.13 dB at tt, -0.19 dB at slow_hot (CI) and -0.17 dB at that crossing.
     - Rows tracking_margin_code0 and tracking_margin_code7 of the project's own hold every
       tracking figure within 0.35 dB (CI); rf bench in runs/crossings.csv (worst -0.175 dB, fast
       and hot at 1.08 V).

Review of the high-IIP3 mode
----------------------------

The second LNA mode was reviewed as a change to the architecture before it was built. The figures
below come from the extracted leaves with the LNA, balun and bias block from their schematics,
at tt unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R19
     - With both cascodes on, their channel noise no longer cancels at M1's drain, and every
       stage after M1 is referred to the pin through a smaller gain. With the steering device
       three times M2A's width the mode's NF reaches about 14.7 dB at slow_hot, over its 14 dB
       row.
     - serious
     - The nf bench ran with LNALIN high before k was frozen. At k = 2 (M2A 95 um) it gave
       9.96 dB at tt and 12.65 dB at slow_hot, but 14.12 dB at ss, 85 C, 1.08 V with bcs
       passives. The largest shares there are the mixers' gm pairs and bleeds, then M2A and the
       balun loads. M2A is now 110 um and the steering device 190 um (k = 1.73, a step of
       9.29 dB in the rf bench): 9.44 dB at tt, 12.05 dB at slow_hot and 13.48 dB at that
       crossing (Design failures, High-IIP3 noise figure at the slow-transistor, fast-passive
       crossing).
     - Row linear_noise_figure (CI); nf bench at the crossings in runs/crossings.csv.
   * - R20
     - A cascode split within today's 160 um raises M2A's VGS, which takes M1's headroom at
       slow_cold and costs the low-noise mode gain and NF.
     - serious
     - M2A is sized for its VGS rather than cut from the old device: at 110 um M1's drain sits
       34 mV under its level with the 160 um cascode at tt, and lna_in_vds_margin is 0.153 V at
       slow_cold in the low-noise mode (0.184 V before). The off steering device adds its
       overlap and junction capacitance at M1's drain. The low-noise mode's gain at code 15 is
       42.00 dB (42.13 dB before) and its NF 3.85 dB (3.79 dB before).
     - lna_op prints the headroom in both modes and row lna_headroom takes the worse (CI); rows
       gain_code15 and noise_figure (CI).
   * - R21
     - A second two-tone transient for the new mode would double the iip3 bench's CPU time.
     - moderate
     - One transient runs both modes at code 0: 250 ns in the low-noise mode at -40 dBm, then
       LINEAR rises and the tones step to -30 dBm, and 250 ns more after 75 ns of settling. At
       -30 dBm the product's slope to the next level up is 3.14 dB/dB (runs/iip3_linear.csv),
       and the mode's IIP3 there is -5.68 dBm. The transient takes 10.6 CPU-minutes against
       7.7 before.
     - Row linear_iip3_code0 (CI, tt); make iip3 with the high-IIP3 mode at tt; CPU time of the
       whole .ci/run in the README.
   * - R22
     - Test mode turns the LNA off and ignores LINEAR, so an open LINEAR path or a dead steering
       driver would pass every test without RF.
     - moderate
     - The steering device's drain has its own supply pin, VDDSTEER, decoupled on chip by 5 pF.
       In active mode without RF it draws 2.26 mA with LINEAR high and 0.2 nA with it low at tt
       (2.14 mA and 17 pA at slow_cold, 2.41 mA and 1.9 nA at fast_hot), a DC step that a
       tester reads.
     - Rows linear_steer_on and linear_steer_off on the lna_op bench (CI); planted fault
       steer_gate_on_lnaon, which drives the steering inverter from LNAON and is caught by
       linear_steer_off.

Before k was frozen, the iip3 bench measured where the low-noise mode's intercept comes from. It
fits the two tones and the product at 1573.42 plus 10 MHz at the balun's differential output as
well as at the IF. At tt with tones of -40 dBm, the LNA and balun together reach -11.72 dBm
referred to the pin, against -15.01 dBm for the whole chain at the IF. With the third-order terms
added in phase, the mixers and TIAs alone would sit near -12.3 dBm, so the two halves of the chain
share the intercept about equally. Both halves lie after the split, so both gain the mode's step,
and the balun-output figure rises to -2.87 dBm in the high-IIP3 mode at -30 dBm. M1 itself sets
neither figure. The balun-output fit is less reliable at low levels, where the LO's feedthrough
at the balun output is much larger than the products (-8.98 dBm at -40 dBm in the high-IIP3 mode,
from the same sweep).

Review of the drawn front end
-----------------------------

Drawing the LNA core, the balun core and the bias block was reviewed as a change to the
architecture before it was built. The figures below come from ``signoff sim`` on the commit that
first carried all three drawn leaves, with every drawn block from its extracted layout, unless a
schematic run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R23
     - The two planted circuit faults edit the LNA's and the bias block's schematics. Once those
       leaves are simulated from their extractions, a schematic patch changes nothing that runs,
       so neither fault would be caught.
     - serious
     - Each fault is drawn in both views: its patch edits the leaf's schematic and its layout
       script, and its [[fault]] entry runs ``make extracted``, which redraws, re-extracts and
       merges every drawn leaf (12 s). LVS of the patched layout matches the patched schematic,
       and the merged netlist carries the slip: the steering inverter's gates on LNAON, and
       XMO1 at w=7.2u. With the steering fault the VDDSTEER current with LINEAR low is 1970 to
       2466 uA over the corners against at most 1.3 nA without it.
     - Faults lna_bias_decimal (caught by model_noise_figure) and steer_gate_on_lnaon (caught by
       linear_steer_off), CI.
   * - R24
     - A bias replica of one of M1's 5 um fingers is a 1:20 device, so on the old 20 uA line M1
       would run near 0.4 mA.
     - serious
     - The replica is one 5 um finger in M1's row, with dummies at the row ends, and the bias
       block's LNA output XMO1 is nine of its 8 um units, 180 uA. At tt the LNA draws 3.47 mA
       (3.57 mA with the old 0.77 um replica), and the bias block 0.34 mA (0.17 mA). Over the
       corners the LNA current is 2.80, 2.97 and 4.17 mA at slow_cold, slow_hot and fast_hot,
       against 3.08, 3.14 and 4.05 mA before: the matched replica no longer offsets the
       drain-voltage difference between the diode and M1, whose drain sits lower at the slow
       corners. The noise figure at slow_hot moved from 5.50 to 5.65 dB on the schematic, and
       is 5.50 dB with every block extracted and Lg retuned (CI). The currents are the final
       VDDLNA currents of the wakeup bench at each corner, before and after.
     - lna_op and sparam on the extracted LNA core at every corner (CI); supply_active at tt
       (CI).
   * - R25
     - With one diode for both mixers, each gm pair's VGS is the shared node's voltage less its
       own source voltage, so a ground drop that reaches one pair's sources and not the other's
       unbalances I against Q; Magic extracts capacitance only, so the extracted core shows no
       such drop.
     - moderate
     - The gm pair's and the bleed replica's sources in each gilbert sit on a Metal2 bar over the
       pair, no longer on the tie ring, and climb to Metal5 in a stack over its middle (port
       VSSG). In iq_core a 3 um Metal5 line runs straight from the I stack to the Q stack; one
       Metal4 strap from its midpoint, the tee, to the VSS trunk is its only join to VSS, and
       it carries no TIA or logic return. The shared diode (2.68/0.25 um, two units, both
       20 uA currents) stands beside the tee in its own tie ring, its sources on the line, with
       a 0.5 pF MIM from the reference to the tee. Each branch is 71.5 um long, 2.10 ohm, plus
       0.73 ohm of cuts inside each mixer (its short Metal2 bar left out), a hand estimate at
       the kit's typical 88 mohm/sq and 9 ohm a cut that ``layout/iq_core.py`` writes beside the
       GDS;
       ``scripts/ground_line.py`` puts each branch between its mixer's sources and VSS in the
       extracted core that the mismatch bench simulates. The branches are equal by drawing, so
       only their currents' difference moves the pairs, as source degeneration. Over 10 fixed
       seeds at tt the image of I + jQ lies 40.37 to 66.41 dB down, against 27.82 to 49.53 dB
       with one diode per mixer on the core as it stood before (both ``make mismatch``,
       ``runs/mismatch.csv``); 43.48 to 69.12 dB on the schematic core (image bench, signoff sim
       --schematic, not recorded in runs/). Wake-up at tt and
       slow_cold: 0.377 and 0.511 us (wakeup bench, signoff sim), against 0.380 and 0.503 us in
       the CI record of 0d7e5a1.
     - ``make mismatch`` on the extracted core with the line's estimate; row iq_balance_image of
       the core configuration (CI): the image that the I/Q gain and phase ratio at 4 MHz with the
       LO frozen leaves, over the same 10 seeds, at least 35 dB. It gives 38.28 to 66.85 dB on
       this core and 26.56 to 45.98 dB on the core before (the iq_balance bench with its ports
       mapped to that core, signoff sim), and wherever it lay under 42 dB the LO-driven figure of
       the same seed lay at most 1.06 dB below it.
   * - R26
     - Without a port on the pad side of the DC block, the pad, the ESD diodes and the 80 fF pad
       estimate in the lna level connect to nothing, and LVS of the leaf alone still matches.
     - low
     - lna_core has the port RFIN on the DC block's top plate, joined to the pad in the lna
       level. The split of lna and balun into drawn cores and schematic levels alone, before
       any drawing, moved the rf bench's gains at tt by at most 0.005 dB (42.001 against
       42.002 dB at code 15); its image figure moved from 68.73 to 67.57 dB, a ratio near
       4e-4 that lies at the accuracy of the reltol 1e-3 transient.
     - rf and sparam on the extracted LNA core (CI); row lna_core_input_match of the core
       configuration.
