coign-gnss GPS L1 receive front end
====================================

coign-gnss converts the GPS L1 signal at 1575.42 MHz to differential I and Q outputs at a 4 MHz
low IF. A cascode LNA with inductive degeneration drives a common-gate/common-source balun, whose
differential output feeds two double-balanced Gilbert mixers. Each mixer's gm stage is biased
mostly by a PMOS bleed, so its switches carry no DC, and it delivers its IF current into the
virtual ground of a two-stage differential TIA. The TIA's switched rppd/MIM feedback sets the
conversion gain from a 4-bit code in steps of about 0.5 dB over more than 13 dB, and holds the IF
pole near 10 MHz at every code. A test mode measures every gain step with a tester current and
no RF source, and a power-down pin lets the receiver sleep between position fixes. A second LNA
mode for an active antenna, selected by LINEAR, steers part of the LNA's signal current into its
own supply pin. That lowers the gain ahead of the mixers by 9 to 10 dB (the table below) and
raises the IIP3.

The IP is built for IHP SG13G2 with 1.2 V devices only. Every analog block is drawn: the mixers
and TIAs with their feedback networks form the drawn core, iq_core (441.6 um by 288.0 um), and
the LNA core (120.0 um by 112.6 um), the balun core (111.8 um by 59.0 um) and the bias block
(61.2 um by 75.4 um) are drawn beside it. The inductors are lumped models with a Q of 10 that the
chip places outside the drawn blocks, with the RF pad and its ESD diodes.

.. image:: iq_core.png
   :width: 600
   :alt: The drawn core, iq_core: the I channel below and the Q channel above, each row holding
         the Gilbert mixer, the TIA amplifier and the feedback array; above the I mixer, the
         shared gm reference diode and its MIM at the midpoint of the gm ground line.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 25 10 65

   * - Pin
     - Direction
     - Function
   * - RFIN
     - in
     - Antenna input after the SAW filter. DC block, pad and ESD diodes on chip; matched to
       50 ohm through the external gate inductor.
   * - LOIP, LOIN, LOQP, LOQN
     - in
     - Quadrature LO at 1571.42 MHz, 0 V to VDD square waves with edges near 30 ps, from
       100 ohm per line. Q lags I by a quarter period. The LO is AC-coupled inside the mixers.
   * - IBIAS
     - in
     - 10 uA reference current sourced into the pin. Every bias current is mirrored from it.
       The pin sinks the reference to VSS in power-down too, so switch the reference off with EN;
       the power-down current of the table is that of the supply pins.
   * - EN
     - in
     - 1 for active or test mode, 0 for power-down.
   * - G3 to G0
     - in
     - Gain code, G3 the most significant bit, 0 the lowest gain.
   * - LINEAR
     - in
     - 0 for the low-noise mode (passive antenna), 1 for the high-IIP3 mode (active antenna).
       Ignored in test mode and power-down.
   * - TEST, TCLK
     - in
     - Test mode and the tester clock.
   * - ITEST
     - in
     - Tester current in test mode, 10 uA plus or minus 5 uA, sourced into the pin.
   * - IFIP, IFIN, IFQP, IFQN
     - out
     - Differential I and Q IF voltages at a common mode of about 0.32 V (VCM). The
       characteristics below are given for 1 pF per pin and 20 kohm across each pair.
   * - VDDLNA, VDDSTEER, VDDBAL, VDDMIX, VDDTIA, VDDBIAS, VDDD
     - supply
     - 1.2 V (1.08 V to 1.32 V), one pin per block: LNA, the LNA's steering device, balun,
       mixers, TIAs, bias and the sequencer logic. VDDSTEER carries the steered part of the LNA
       current with LINEAR high and only leakage with LINEAR low. Decouple it as VDDLNA, because
       it carries RF current.
   * - VSS
     - ground
     -

Modes
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - EN
     - TEST
     - LNA
     - Mixers and TIAs
     - LO
     - Code from
   * - Active, low-noise
     - 1
     - 0
     - on, all of its signal current into the tank
     - on
     - running
     - G3 to G0
   * - Active, high-IIP3 (LINEAR = 1)
     - 1
     - 0
     - on, about 5/8 of its current steered to VDDSTEER
     - on
     - running
     - G3 to G0
   * - Test
     - 1
     - 1
     - off
     - on, tester current injected
     - held static
     - the sequencer
   * - Power-down
     - 0
     - any
     - off
     - off
     - at its common mode
     - held at 0

In active mode the code follows the gain pins directly. The IF outputs carry the wanted signal at
+4 MHz in I + jQ, because the Q outputs are crossed inside the core, so that a receiver forms
I + jQ and keeps the positive frequencies. The image of I + jQ at -4 MHz lies more than 50 dB down
without mismatch, and 40.4 dB down at the worst of 10 fixed mismatch samples at tt (see
`Mismatch and calibration`_).

LINEAR can change at any time in active mode. The LNA's bias and input match are the same in both
modes, and the rf bench allows 75 ns of settling after LINEAR rises.

When EN falls, every block current stops and every bias line is clamped. When EN rises at code 0,
every block current and both IF common modes reach 1 % of their final values within the wake-up
time of the table, with the LO held at its common mode. At code 15 the mixer trim servo settles
later, so start the LO and the RF 2 us after EN rises.

Electrical characteristics
--------------------------

The table lists each figure at the four sign-off corners: tt (typical transistors, 1.2 V, 27 C),
slow_cold (ss, 1.08 V, -40 C, wcs passives), slow_hot (ss, 1.08 V, 85 C, wcs passives) and
fast_hot (ff, 1.32 V, 85 C, bcs passives). The source column says what was simulated:
"transistors" is the whole front end with every drawn block from its extracted layout (fingers
merged, every extracted capacitor kept), the inductors, pad and ESD diodes from their schematic
levels, and wire estimates on the joins between the blocks; "model" is the Verilog-A
model with its parameters from block runs at the same corner. Conversion gain and noise figure are
referred to RFIN and leave out the SAW filter. The noise figure of the transistors is an estimate
from .noise (ngspice has no periodic noise analysis): the LO is frozen with one switch of each
pair on, the circuit noise at the switch input is folded from every odd LO harmonic
(times pi^2/8), the commutation resistor 1/(4 f_LO C_G) enters a 4 MHz run, and the result is a
per-channel double-sideband figure.

.. include:: characteristics.rst

Rows marked high-IIP3 are taken with LINEAR high. The LNA current change is that of VDDLNA plus
VDDSTEER over a sweep of both pins from 1.08 to 1.32 V with the LNA's bias current held, in both
modes, the larger of the two.

System noise figure with an active antenna
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An active antenna's gain G_a, net of its cable, divides the receiver's excess noise, so the
system noise figure is F_a + (F_rx - 1)/G_a. The table gives it for both modes at each corner
for an antenna noise figure of 1 dB.

.. include:: system_nf.rst

Supply current per pin
~~~~~~~~~~~~~~~~~~~~~~

The active current of each supply pin in both modes, with every supply pin at the same level,
code 15, EN high and the LO static (``make supply``, ``runs/supply_current.csv``, transistors,
typical corner):

.. include:: supply_current.rst

The LNA itself holds its current within 2.1 % over that range with its bias current fixed (the LNA
current change in the table above), because its cascode replica keeps M1's drain voltage
independent of the supply. On the chip its current still rises by 11.8 %, because the bias block's
LNA output current follows the supply, by about 9.5 % as the two runs put it. The TIAs' current rises by 31 % and the balun's by
22 %, so the total active current rises from 9.53 to 11.36 mA in the low-noise mode.

The specification's limits are: conversion gain at code 15 at least 30 dB, gain range at least
11 dB and monotonic, test-mode steps within 0.5 dB of the RF steps at codes 0 and 7 against code
15, noise figure at most 7 dB, wake-up at most 2 us, active current at most 12 mA at typical,
power-down current at most 10 uA at 85 C, fast corner and 1.32 V, and the model within 1 dB of the
transistors at code 7. S11 and IIP3 are stretch figures (at most -10 dB, at least -35 dBm).

At the crossings of the ranges that the sign-off corners leave out (fast and cold; slow and hot,
and slow and cold, with bcs passives; fast and hot at 1.08 V), every limit held on the design
before the LNA's cascoded bias replica (``runs/crossings.csv``, transistors); the crossings have
not been run again since. The noise figure was highest at slow and hot with bcs passives,
6.30 dB.

Typical curves
--------------

.. image:: datasheet_gain.png
   :width: 600
   :alt: Conversion gain against code at each corner from the model, with the transistors at
         codes 0, 7 and 15, and the test-mode transimpedance against code from the transistors.

Conversion gain of the I channel against code (left: model lines, transistor points from the rf
bench) and the test-mode transimpedance of the I channel (right: testmode bench, transistors).

.. image:: datasheet_if_response.png
   :width: 600
   :alt: IF response of the model from 0.5 to 20 MHz at codes 0 and 15 and every corner.

IF response of I + jQ against 0.5 MHz, from the model (``runs/model_if_response.csv``). The pole
follows the rppd and MIM corners: it is lowest at the slow corners with wcs passives.

.. image:: datasheet_nf.png
   :width: 600
   :alt: Noise figure of the model against code at each corner, with the transistor estimate at
         code 15.

Noise figure against code from the model (``runs/model_codes.csv``), with the transistors'
estimate at code 15 (nf bench).

.. image:: datasheet_wakeup.png
   :width: 600
   :alt: Time for each block current and IF common mode to settle within 1 % after EN rises, at
         each corner.

Time from EN rising at code 0 until each block's supply current and each IF common mode stays
within 1 % of its final value (wakeup bench, transistors); the limit is 2 us.

.. image:: datasheet_linearity.png
   :width: 600
   :alt: Gain change against input level at codes 0 and 15 in both modes, and IIP3 against tone
         level at code 0 in both modes at each corner.

Left: change of the I + jQ gain against the level of one tone at LO + 4 MHz at codes 0 and 15 in
both modes (``make compression``, ``runs/compression.csv``, transistors, tt), with the model's
1 dB points (``runs/model_codes.csv``). At code 0 the mixers' gm stages set the compression, at
code 15 the TIAs' output swing. Right: IIP3 at code 0 against the level per tone, transistors
with the model beside them (``make iip3``, ``runs/iip3.csv`` and ``runs/iip3_linear.csv``).

The curves and the tables are made by ``scripts/datasheet.py`` from the records in ``runs/``.

Gain control
------------

The code sets the TIA feedback resistance to R_u/(19 - code), with R_u = 16 kohm, by removing
unit groups of the feedback array, and the feedback capacitance follows so that the IF pole stays
put. Each step is about 0.5 dB at the low codes and grows to about 1.9 dB from code 14 to 15.
The code pins can change at any time in active mode. The rf bench changes the code with 75 ns
of settling before each measured IF period, and its figures hold the test-mode tracking
within 0.2 dB at every corner; a shorter settling time was not simulated.

Test-mode procedure
-------------------

The tester measures every code's transimpedance with no RF and a static LO:

1. Hold the LO pins at their common mode (VDD/2) or leave them static at any level, and apply the
   10 uA reference to IBIAS.
2. Raise EN, then TEST. The LNA turns off, the mixer switches are set fully on and off by the
   bias block, and the tester current is injected into both TIAs.
3. Drive TCLK with a square wave (1 MHz in the benches; the logic is timed to 50 MHz). The
   sequencer holds code 0 from TEST rising until the second rising edge of TCLK, so code 0 owns
   the full period that starts at the first rising edge after TEST rises, whatever the TCLK level
   when TEST rose. Each rising edge after that advances the code by one, wrapping after 15.
4. Drive ITEST at 15 uA in the first half of each TCLK period and 5 uA in the second half.
5. In each period, read the differential output of each channel late in each half period, after
   it has settled (the benches average the last 60 % of each half). The transimpedance of the
   code is the difference of the two levels divided by 10 uA.
6. The step from each code to code 15 tracks the RF conversion gain step within 0.5 dB at codes 0
   and 7. The DC offset of each channel cancels in the difference.
7. Check the high-IIP3 mode by its steered current. Lower TEST with EN high, the LO static and no
   RF. With LINEAR high, the VDDSTEER current must be at least 1 mA; with LINEAR low, at most
   20 uA. A die with an open LINEAR path or a dead steering driver fails this step, because test
   mode itself ignores LINEAR.

Behavioural model
-----------------

``model/frontend_analog.va`` is a Verilog-A model of the analog front end with the ports of
``frontend_analog``. ``make model`` compiles it with OpenVAF into
``build/model/frontend_analog.osdi``, which ngspice loads with ``osdi``. The model is continuous
in time. The pin voltage v is compressed as v (1 + (v/v_x)^2)^(-p/2), whose cubic term
p v^3/(2 v_x^2) sets the IIP3 and whose power p sets how fast the gain falls through compression.
A band-pass at 1575.42 MHz with a Q of 4 stands for the LNA's and balun's tuned loads, so that the
compression's products near three times the LO do not fold onto the IF through the LO's third
harmonic. The front end's transconductance turns the result into the mixer current, multiplied by
tanh of each LO pair's voltage (2/pi of switching for a square LO). The current enters a
differential virtual-ground node that carries the shunt of the gm nodes, the commutation resistor
in active mode and the feedback network of the code, and a one-pole amplifier with the code's gain
closes the loop. The outputs clip softly at the TIA's output swing. Noise sources at the virtual
ground hold the folded RF noise, the commutation and feedback resistors and the amplifier, so that
.noise gives the model's own noise. LNALIN selects a second set of RF parameters. The tester
current, enable and the supply current of each pin in each mode are modelled too.

Every parameter comes from block runs at the corner (``benches/model_blocks.sp``): the front-end
transconductance with the switch outputs at AC ground, the gm-node capacitance, the feedback
network and the TIA per code, the noise of the RF and IF sides, the output swing and the supply
currents, in both LNA modes. The compression comes from its own run
(``benches/model_compression.sp``), which steps one tone through six levels with 48 ns for the
bias lines to settle at each, into the mixers' virtual grounds, and fits v_x and p to the settled
gains. Only the benches that drive the model into compression run it (the iip3 bench and
``make records``), because it costs about 2 CPU-minutes a corner; elsewhere the card leaves v_x
and p at their defaults. The model bench (``signoff sim signoff/frontend.toml model``) makes a
model card at any corner and prints the model's own figures. The rf bench runs the model beside
the transistors in its chain transient and prints their difference at code 7 and, in the
high-IIP3 mode, at code 15. The iip3 bench drives the model with the same tones and windows as the
transistors and prints their difference. ``make records`` records the model's gain, noise figure,
IIP3 and 1 dB compression against code in both modes, with the stage that sets the compression,
and its IF response at every corner.

The model does not hold the LO harmonics' own conversion, the image of a mismatched pair, DC
offsets, the LNA's input reactance (its input is a resistor), the bias lines' slow response to the
RF envelope or any noise in a transient.

Mismatch and calibration
------------------------

Over 10 fixed mismatch samples at tt, the image of I + jQ of the extracted core, with the
hand-estimated resistance of its gm ground line, lies 40.37 dB below the wanted sideband at the
worst sample and 66.41 dB at the best (``make mismatch``, core's image bench, ``runs/mismatch.csv``;
transistors, extracted). Both mixers share one gm reference, so the bias block's own mismatch no
longer unbalances I against Q. A receiver that needs more image rejection than the lowest sample
gives must calibrate the I/Q gain and phase in its baseband. The differential output offset at
code 15 spans -53 to +80 mV over the 10 fixed mismatch samples at tt of the testmode bench
(transistors, the run of the table above), against
-8.0 mV at tt and within 10 mV at every corner without mismatch. Test mode reads differences of
settled levels, so the offset does not enter its figures.

Not met
-------

Every binding row of the specification is met at the sign-off corners. These figures of the
project's own are not met (``signoff/pending``):

- The high-IIP3 mode's IIP3 at code 0 is -8.17 dBm at tt (iip3 bench, -30 dBm tones, transistors,
  clean-clone CI of 5ca96c1) against the -8 dBm aim.
- The model's IIP3 at code 0 lies 2.7 dB above the transistors' in both modes at tt (the same
  run), so the model's intermodulation is optimistic by that much. Its 1 dB compression at
  code 15 lies 1.9 dB (low-noise) and 1.4 dB (high-IIP3) above the transistors'.
- On the chip the LNA's current rises 11.8 % from 1.08 to 1.32 V at tt, because the bias block's
  output follows the supply.
- The design review's aim of 6.0 dB for the noise figure at every crossing is missed at slow and
  hot with bcs passives (6.30 dB against the specification's 7 dB, nf bench at the crossings,
  ``runs/crossings.csv``, on the design before the LNA's cascoded replica).

IIP3 figures at tone levels whose third-order slope is not 3 within 0.3 dB/dB are left out of the
quoted IIP3 (``runs/iip3_summary.csv``, ``runs/iip3_linear_summary.csv``); at slow_hot no level of
the high-IIP3 mode passes.
