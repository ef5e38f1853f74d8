# coign-gnss

coign-gnss is a GPS L1 receive front end for IHP SG13G2, designed at transistor level. It takes
1575.42 MHz at its antenna pin and gives differential I and Q outputs at a 4 MHz low IF, with a
conversion gain set by a 4-bit code. A test mode lets a production tester measure every gain step
without an RF source, and a power-down pin lets a receiver sleep between position fixes.

```
                  VDDLNA      VDDBAL            VDDMIX              VDDTIA
RFIN --pad/ESD--[LNA]------[CG/CS balun]==RF==+==[Gilbert I]==>[TIA I]==> IFIP/IFIN
      Lg Ls Ld (Q = 10)                       |     ^ LOIP/LOIN   ^ code, VCM
                 |                            +==[Gilbert Q]==>[TIA Q]==> IFQP/IFQN
                 +--> VDDSTEER (LNALIN)             ^ LOQP/LOQN   ^ test injectors
IBIAS --[bias: mirrors, VCM, VB_LO, power-down, test injectors]--> every block   VDDBIAS
EN LINEAR GAIN[3:0] TEST TCLK --[sequencer]--> CODE[3:0] LNAON LNALIN TESTON      VDDD
```

A cascode LNA with inductive degeneration drives a common-gate/common-source balun. The
differential RF feeds two double-balanced Gilbert mixers whose gm stages are biased mostly by a
PMOS bleed, so that the switches carry no DC. Each mixer delivers its IF current into the virtual
ground of a two-stage differential TIA, whose switched rppd/MIM feedback sets the gain from
0.84 kohm (code 0) to 4 kohm (code 15) and holds the IF pole near 10 MHz at every code.

The LNA's cascode is split in two. The main device (110 um) feeds the tank, and a steering device
of 190 um, 1.73 times as wide, takes M1's drain to its own supply pin, VDDSTEER, when LNALIN is
high. In that
high-IIP3 mode, meant for an active antenna, about two thirds of the LNA's signal current goes
to VDDSTEER, so every stage after the input device sees a signal about 10 dB smaller. M1's bias,
the input match and the IF side do not change between the modes.

Every analog block is drawn. Both mixers and both TIAs with their feedback networks form the
drawn core, iq_core (441.6 um by 288.0 um). The LNA core (120.0 um by 112.6 um), the balun core
(111.8 um by 59.0 um) and the bias block (61.2 um by 75.4 um) are drawn leaves beside it.
`layout/draw.py` draws them all from the kit's PCells with hand-set wiring. The LNA and balun
levels, `circuit/lna.spice` and `circuit/balun.spice`, stay schematics: they hold the lumped
inductors (Q of 10), the RF pad and its ESD diodes around the drawn cores. The joins between the
drawn blocks carry wire estimates in `frontend_analog` until a drawn top places the blocks.

![The drawn core: the I channel below, the Q channel above; each row holds the Gilbert mixer,
the TIA amplifier and the feedback array; above the I mixer, the shared gm reference diode and its
MIM sit at the midpoint of the gm ground line](doc/iq_core.png)

| LNA core | Balun core | Bias |
| --- | --- | --- |
| ![LNA core: the MIMs around M1 with its replica finger, the interdigitated cascodes above it](doc/lna_core.png) | ![Balun core: CG and CS rows with the replica between them, the ABBA load stripes above, the MIMs around](doc/balun_core.png) | ![Bias: the PMOS mirror row around the master diode, the injector and NMOS mirror rows, the VCM MIM](doc/bias.png) |

In the LNA core, M1's 20 fingers of 5 um share their row with the bias replica, one more 5 um
finger with dummies at the row ends, so that the 1:20 ratio holds over corners. The main and
steering cascodes are interdigitated over M1 on one short drain bar, so that the split k = 1.73
holds. In the balun core, the CG and CS devices stand side by side with their replica between
them, and both 150 ohm loads are drawn as one interdigitated pair of stripes. In the bias block,
the PMOS mirror is one row of 8 um units around the master diode with dummies, with the I and Q
outputs placed symmetrically about it.

## Pins and modes

| Pin | Direction | Function |
| --- | --- | --- |
| RFIN | in | Antenna input after the SAW, matched to 50 ohm through the on-chip DC block and Lg |
| LOIP, LOIN, LOQP, LOQN | in | Quadrature LO at 1571.42 MHz, 0 to VDD square waves, AC-coupled in the mixers |
| IBIAS | in | 10 uA reference current sourced into the pin |
| EN | in | 1 for active, 0 for power-down |
| LINEAR | in | 0 for the low-noise mode (passive antenna), 1 for the high-IIP3 mode (active antenna); ignored in test mode and power-down |
| GAIN3 to GAIN0 | in | Gain code, 0 is the lowest gain |
| TEST, TCLK | in | Test mode and the tester clock |
| ITEST | in | Tester current in test mode, 10 uA +/- 5 uA |
| IFIP, IFIN, IFQP, IFQN | out | Differential I and Q IF voltages at the common mode VCM |
| VDDLNA, VDDSTEER, VDDBAL, VDDMIX, VDDTIA, VDDBIAS, VDDD | supply | 1.2 V (1.08 to 1.32 V), one pin per block; VDDSTEER takes the LNA's steered current in the high-IIP3 mode |
| VSS | ground | |

| Mode | EN | TEST | LINEAR | LNA | Mixers and TIAs | Code from |
| --- | --- | --- | --- | --- | --- | --- |
| Active, low-noise | 1 | 0 | 0 | on, all of M1's current into the tank | on | GAIN pins |
| Active, high-IIP3 | 1 | 0 | 1 | on, about 2/3 of M1's current to VDDSTEER | on | GAIN pins |
| Test | 1 | 1 | x | off | on, test injectors on | sequencer, one code per TCLK period |
| Power-down | 0 | x | x | off | off | held at 0 |

## Results

Figures from `signoff run signoff/frontend.toml` in the clean-clone `.ci/run` of commit f91ed3a,
which ended SIGNOFF OPEN: every row passed but three of the project's own, the high-IIP3 mode's
IIP3 and the model's IIP3 agreement in both modes, which stand in `signoff/pending`. Every figure
of that run is recorded per bench and corner in
`runs/signoff_frontend.csv` (`scripts/signoff_record.py`). Two of gilbert's coupling MIMs have
moved since, 0.2 and 0.3 um further from their neighbours (doc/failures.rst, Coupling MIM plates too close). In the
clean-clone `.ci/run` of 5ca96c1 that followed, with the same verdict and the same three rows
failing, 409 of the record's 1,330 nominal-corner figures changed, each by at most 0.05 or at
most 0.5 %, except at tt the IIP3 at code 0 (-17.35 and -8.17 dBm in the low-noise and high-IIP3
modes, from -17.21 and -8.03), the model's IIP3 above the transistors' (2.73 and 2.74 dB, from
2.61 and 2.59), the IIP3 at the balun level (-11.38 and -2.74 dBm, from -12.46 and -2.83), and the
image rejection, 66.40 dB at tt and 61.71 dB at worst (slow_cold), from 68.42 and 59.02 dB
(slow_hot). The tables and the datasheet's characteristics give the record of f91ed3a.
Every drawn block (gilbert, tia_amp, tia_feedback, lna_core, balun_core and bias) is simulated
from its extracted layout with merged fingers. The lumped inductors, the RF pad with its 80 fF estimate and the ESD diodes stay
schematic in the lna and balun levels, and the joins between the blocks carry the wire estimates
in `frontend_analog`, so signoff prints every chain row as met on the schematic. The co-simulated
sequencer in the rf and iip3 benches and the routed one in the others use the kit's standard
cells from their SPICE netlists. The model rows come from the Verilog-A model with its parameters
from block runs at the same corner. The tt column is the typical corner (1.2 V, 27 C); the worst
column is the worst over tt, slow_cold, slow_hot and fast_hot, with its corner.

| Row | tt | Worst | Limit | Bench |
| --- | --- | --- | --- | --- |
| Gain of I + jQ at +4 MHz, code 15 (function) | 42.2 dB | 39.8 dB, slow_hot | at least 30 dB | rf |
| Conversion gain at code 15, lower of I and Q | 42.2 dB | 39.8 dB, slow_hot | at least 30 dB | rf |
| Test-mode gain range, code 0 to 15 | 13.56 dB | 13.56 dB, fast_hot | at least 11 dB | testmode |
| Smallest test-mode step | 0.475 dB | 0.475 dB, slow_cold | at least 0.01 dB | testmode |
| Test-mode step less RF step, code 0 | -0.13 dB | -0.19 dB, slow_hot | within 0.5 dB (own row: 0.35 dB) | rf |
| Test-mode step less RF step, code 7 | -0.11 dB | -0.17 dB, slow_hot | within 0.5 dB (own row: 0.35 dB) | rf |
| Noise figure, DSB estimate from .noise, code 15 | 3.72 dB | 5.25 dB, slow_hot | at most 7 dB | nf |
| Wake-up to 1 % of every block current and IF common mode, both LNA modes, code 0 | 0.38 us | 0.53 us, slow_hot | at most 2 us | wakeup |
| Active supply current | 10.5 mA | | at most 12 mA | rf |
| Power-down supply current, LINEAR high | 0.03 uA | 1.34 uA, fast_hot | at most 10 uA | powerdown |
| Lowest phase margin of every TIA loop | 63.0 deg | 56.9 deg, slow_cold | at least 45 deg | stability |
| State after a supply ramp against an enable wake-up | 0.0 % | 0.0002 %, slow_cold | at most 1 % | startup |
| Model less transistors, conversion gain at code 7 | -0.12 dB | -0.24 dB, slow_cold | within 1 dB | rf |
| Sequencer bench failures and unknown outputs after reset, RTL and routed netlist | 0, 0 | | 0 | sequencer |
| S11 at 1575.42 MHz (stretch) | -26.5 dB | -14.3 dB, fast_hot | at most -10 dB | sparam |
| IIP3 at code 0, tones at -40 dBm (stretch) | -17.2 dBm | tt only | at least -35 dBm | iip3 |
| Image of I + jQ below the wanted sideband (own row) | 68.4 dB | 59.0 dB, slow_hot | at least 20 dB | rf |
| LNA input VDS - Vdsat, worse of both modes (own row) | 0.31 V | 0.14 V, slow_cold | at least 0.05 V | lna_op |
| Mixer switch VGS - Vth, LO static outside test mode (own row) | 0.126 V | 0.120 V, slow_cold | at least 0.1 V | wakeup |
| Feedback Rf above R_u/(19 - code) (own row) | 1.27 % | 2.13 %, slow_hot | at most 3 % | tia_rf |
| Noise figure of the model at code 15 (own row) | 3.82 dB | 5.31 dB, slow_hot |
| LNA current, 1.08 to 1.32 V on its supplies, against 1.2 V (own row) | 2.08 % | tt only; 5.60 % at fast_hot, printed | within 5 % | lna_op | at most 6 dB | model |

The test-mode figures over the 10 mismatch samples at tt, the sequencer's slack and its routing
violations were held by the same run; their figures are in `runs/signoff_frontend.csv` and the
report of that run, not in this table.

The high-IIP3 mode has rows of the project's own, from the same run. Its gain, step and model
agreement come from one more IF period at code 15 in the rf bench's transient, after LINEAR rises.

| Row of the high-IIP3 mode | tt | Worst | Limit | Bench |
| --- | --- | --- | --- | --- |
| Conversion gain at code 15, lower of I and Q | 32.8 dB | 30.2 dB, fast_hot | at least 24 dB | rf |
| Gain step at code 15, low-noise less high-IIP3 | 9.41 dB | 8.97 dB, slow_cold to 9.85 dB, fast_hot | 8 to 14 dB | rf |
| Model less transistors, conversion gain at code 15 | -0.14 dB | -0.31 dB, slow_cold | within 1 dB | rf |
| Noise figure, DSB estimate from .noise, code 15 | 9.17 dB | 11.69 dB, slow_hot | at most 14 dB | nf |
| S11 at 1575.42 MHz | -21.3 dB | -12.7 dB, fast_hot | at most -10 dB | sparam |
| IIP3 at code 0, tones at -30 dBm | -8.03 dBm, missed, pending | tt only | at least -8 dBm | iip3 |
| Model less transistors, IIP3 at code 0, low-noise and high-IIP3 | 2.61 and 2.59 dB, missed, pending | tt only | within 1 dB | iip3 |
| VDDSTEER current in active mode without RF, LINEAR high | 2.37 mA | 2.34 mA, slow_cold | at least 1 mA | lna_op |
| VDDSTEER current in active mode without RF, LINEAR low | 0.0001 uA | 0.0013 uA, fast_hot | at most 20 uA | lna_op |

The whole supply current at code 15 is 10.6 mA at tt in the high-IIP3 mode, 0.15 mA more than in
the low-noise mode, because M1's drain sits higher with both cascodes on (`make supply`). With the
cascoded bias replica, M1 draws 3.59 mA at tt, 3.55 mA at slow_cold and 3.84 mA at fast_hot
(lna_op, the CI run above), against 3.47, 2.80 and 4.17 mA with the diode replica in the CI run of 0d7e5a1
(doc/design_review.rst, R24, gives the runs of the earlier designs). The higher current at
slow_cold lowers M1's VDS margin there from 0.17 to 0.14 V, against the row's 0.05 V.

The drawn blocks are judged by `signoff run signoff/core.toml` in the same `.ci/run`, which ends
SIGNOFF PASS: DRC, LVS and extraction pass for gilbert, tia_amp, tia_feedback, lna_core,
balun_core, bias and iq_core, and each has a row of the project's own on its extracted netlist.
The kit's KLayout deck, which that DRC runs, missed the larger space beside a wide metal line
(the kit's rules M1.e, M1.f, Mn.e and Mn.f) between two lines that were both wide, in one-cell
runs of it made here, so `make layout` checks the wide part of each line on Metal1 to Metal5 of
the seven cells against every other line of its metal with `scripts/wide_space.py`, and fails on
a fault; the row kit_deck_wide_space in `signoff/pending` keeps the deck's gap open.

| Row of the drawn blocks | tt | Worst | Limit | Bench |
| --- | --- | --- | --- | --- |
| gm-node capacitance, devices and wiring, from the admittance at 1571.42 MHz | 63.2 fF | 64.4 fF, slow_hot | at most 80 fF | gm_node |
| Amplifier phase margin in a fixed code-0 feedback | 78.0 deg | 76.2 deg, fast_hot | at least 45 deg | amp_pm |
| Feedback Rf above R_u/(19 - code) | 1.27 % | 2.13 %, slow_hot | at most 3 % | tia_rf |
| Test-mode transimpedance at code 15, I and Q | 4.04 kohm | 3.79 to 4.29 kohm | 3.6 to 4.4 kohm | core_zt |
| Image left by the I/Q gain and phase ratio at 4 MHz, LO frozen, 10 mismatch seeds | 38.3 to 66.8 dB | tt only | at least 35 dB | iq_balance |
| S11 of the LNA level alone, low-noise mode | -28.7 dB | -14.4 dB, fast_hot | at most -10 dB | lna_s11 |
| S11 of the LNA level alone, high-IIP3 mode | -22.3 dB | -12.7 dB, fast_hot | at most -10 dB | lna_s11 |
| Balun OUTP over OUTN at 1575.42 MHz | -0.05 dB | 0.12 dB, slow_hot | within 0.5 dB | balun_balance |
| Balun phase of OUTP against OUTN, less 180 deg | 0.73 deg | 0.99 deg, slow_hot | within 5 deg | balun_balance |
| Largest error of the six block bias currents | 6.4 % | 14.5 %, fast_hot | at most 20 % | bias_out |

The bias block's outputs follow the supply and the corner: the LNA's 180 uA output gives 168 uA at
slow_cold and 204 uA at fast_hot, and each 20 uA output 18.8 to 22.9 uA, because the master NMOS
copy and the PMOS outputs see larger drain voltages than their diodes at the high supply. Every
row of the chain holds with these currents; the limit of 20 % guards the drawn block against a
missing unit or a wrong wire, not the mirror's accuracy.

Five planted faults run in CI, each a patch that the sign-off applies to a copy: swapped code
bits at the core level (caught by gain_monotonic), a tenth of the width in the bias block's LNA
output XMO1 (caught by the model's noise-figure row, whose model NF at code 15 moves from
3.73 to 8.83 dB at tt), the LNA's steering inverter driven from LNAON instead of
LNALIN (caught by linear_steer_off, whose VDDSTEER current with LINEAR low moves from about
0.1 nA to 2.37 mA at tt), the first release flop on the falling edge (caught by the sequencer bench
on the routed netlist) and a swapped gate in the drawn switch quad (caught by LVS of gilbert).
The two circuit faults in the LNA core and the bias block are drawn in both views: each patch
edits the leaf's schematic and its layout script, and its [[fault]] entry runs `make extracted`,
so that the slip reaches the extracted netlist that the benches simulate. The flow's violation
count leaves out KLayout's global density and coverage rules, which a block of 140 um cannot meet
on its own and which the chip's fill meets.

The datasheet, `doc/datasheet.rst`, gives the characteristics of both LNA modes at every corner
with the source of each figure, the pins and modes, the system noise figure behind an active
antenna of 15, 20 and 25 dB, the supply current of each pin at 1.08, 1.2 and 1.32 V, the
test-mode procedure with its VDDSTEER step and the main curves, which `scripts/datasheet.py`
draws from the records in `runs/`.

The noise figure is an estimate: ngspice has no periodic noise analysis. The nf bench freezes the
LO with one switch of each pair on, folds all circuit noise at the switch input from every odd LO
harmonic (times pi^2/8), adds the commutation resistor 1/(4 f_LO C_G) per side in a 4 MHz run,
with C_G taken from the admittance at the gm node, and compares with the double-sideband source
noise. The figure is per channel.

### Crossings, mismatch and linearity

`make crossings` ran every short bench and the rf bench once at the four crossings that CI does
not run (`runs/crossings.csv`): fast and cold (ff, -40 C, 1.32 V, bcs), slow and hot with bcs
passives (ss, 85 C, 1.08 V), slow and cold with bcs passives (ss, -40 C, 1.08 V), and fast and hot
at low supply (ff, 85 C, 1.08 V, wcs). With every block drawn, `scripts/crossings.py` ran testmode,
powerdown, wakeup, nf, startup, sparam, stability, lna_op, tia_zt and tia_rf there again, with
the shared gm reference, on commit 48d4b9e (its circuits are those of the CI run above; the
benches it ran differ from that run's only in comments and in sparam's file reader, moved into
coign.waveform). The rf lines of the record predate the
high-IIP3 mode and the drawn LNA, balun and bias. Every row holds there. The tightest figures are
the noise figure, 6.30 dB at slow and hot with bcs passives, the mode's noise figure, 13.44 dB at
the same crossing against its 14 dB row, the lowest phase margin, 54.8 deg at slow and cold with
bcs passives, the feedback switch excess, 2.61 % at slow and hot with bcs passives, and S11,
-14.0 dB (-12.7 dB in the high-IIP3 mode) at the same crossing. From the older rf lines, the
tracking is -0.175 dB at fast and hot at low supply and the conversion gain 36.8 dB at slow and
hot with bcs passives. The design review's aim of 6.0 dB for the noise figure at every corner and
crossing is missed at slow and hot with bcs passives by 0.30 dB; it stays in `signoff/pending`
with that figure.

`make mismatch` ran the core's image bench (iq_core extracted, LO running, code 15) over 10 fixed
mismatch seeds at tt (`runs/mismatch.csv`). Both mixers set their gm pairs from one shared
reference diode and return them on one symmetric ground line (doc/design_review.rst, R25), whose
hand-estimated resistance, 2.82 ohm a branch, is put into the extracted core for this bench: the
image of I + jQ lies 40.37 to 66.41 dB below the wanted sideband, against 27.82 to 49.53 dB with
one reference diode per mixer on the core before the change. The core configuration's row
iq_balance_image guards that balance in CI over the same 10 seeds, from the I/Q gain and phase
ratio at 4 MHz with the LO frozen (at least 35 dB; 38.3 dB at the worst seed). A receiver that
needs more image rejection than the lowest sample gives must calibrate the I/Q gain and phase in
its baseband. The testmode bench prints the
differential output offset and the lowest IF pin voltage at code 15. Without mismatch the offset
is -8.0 mV at tt and lies within 10 mV at every corner (CI run above) and crossing, where it stayed
under 3 mV with the LNA, balun and bias from their schematics; the cause in the drawn blocks was
not traced. Over the 10 samples that CI runs at tt it spans -53 to +80 mV, from the current
mismatch of the gm, bleed and injector devices, which the TIA sees as a DC input. Test mode reads
differences of settled levels, so the offset does not enter its figures. The lowest pin voltage
is 0.273 V over those samples and 0.237 V at slow and cold with bcs passives, about 0.09 V or
more above the output NMOS's saturation voltage, which a hand estimate puts at 0.10 to 0.15 V, so
no sample comes within 50 mV of clipping and no row holds it.

`make iip3` runs the iip3 bench at every corner with the low-noise tones from -55 to -30 dBm in
5 dB steps; the high-IIP3 window of the same transient runs 10 dB higher (`runs/iip3.csv`,
`runs/iip3_linear.csv`, every drawn leaf extracted, the model beside each run). The tones sit at IF
2 and 6 MHz; the bench reads the product at 10 MHz in I + jQ and refers it to the 6 MHz tone through
the IF pole that the two tones measure. The sweep records the slope of the product against the
tone level from each level to the next one up and flags every level whose slope is not 3 within
0.3 dB/dB, whose tone slope is not 1 within 0.3, or whose tones are compressed by 1 dB. The quoted
IIP3 of a corner is the mean over the levels that pass (`runs/iip3_summary.csv`,
`runs/iip3_linear_summary.csv`):

| Corner | Low-noise mode | High-IIP3 mode |
| --- | --- | --- |
| tt | -17.23 dBm (-45, -40 dBm) | -7.79 dBm (-35, -30 dBm) |
| slow_cold | -18.31 dBm (-40, -35 dBm) | -9.96 dBm (-45, -30 dBm) |
| slow_hot | -17.06 dBm (-35 dBm) | no level passes |
| fast_hot | -16.05 dBm (-40, -35 dBm) | -5.37 dBm (-35, -25 dBm) |

These figures are about 1.7 dB lower than the earlier records, because the intercept now takes the
IF pole's extra loss at the product off the ratio instead of adding it (doc/failures.rst). The
stretch limit is -35 dBm. At the typical corner the high-IIP3 mode's -8.03 dBm from the iip3
bench's -30 dBm tones misses its own -8 dBm row by 0.03 dB (-8.17 dBm in the CI run of 5ca96c1),
which stays in `signoff/pending`.
Below -45 dBm in the low-noise mode and -35 dBm in the high-IIP3 mode the products come within the
accuracy of the reltol 1e-3 transient. One run of the 24 failed: at slow_cold with -45 dBm tones
the model's deck wrote a time point twice, which the reader refuses, so that run gave no figure in
either mode; it stays in the records as a failure.

Beside each run the model takes the same tones in its own deck, with its compression fitted at the
corner. At tt, -40 dBm, it gives -14.60 dBm against the transistors' -17.21 dBm, and -5.45 against
-8.03 dBm in the high-IIP3 mode. Both agreement rows (within 1 dB) stay in `signoff/pending` after
three recorded fits (doc/failures.rst, Model IIP3 against the transistors).

`make compression` steps one tone at LO + 4 MHz through eight levels in one transient at codes 0
and 15 in both modes at tt (`runs/compression.csv`, `runs/compression_summary.csv`, extracted
leaves). The 1 dB compression points and the model's from `make records` (`runs/model_codes.csv`)
are:

| Code | Mode | Transistors | Model | Stage in the model |
| --- | --- | --- | --- | --- |
| 0 | low-noise | -23.43 dBm | -23.58 dBm | RF path |
| 0 | high-IIP3 | -14.34 dBm | -14.38 dBm | RF path |
| 15 | low-noise | -31.84 dBm | -29.91 dBm | TIA output swing |
| 15 | high-IIP3 | -22.57 dBm | -21.12 dBm | TIA output swing |

At code 0 the balun output's gain still rises slightly (0.24 dB at -27 dBm) while the IF gain
falls, and the wanted line stops near 0.71 V, so the mixers' gm stages set the compression there.
At code 15 the TIA's output swing sets it, near 1.25 V. The model follows at code 0 within 0.15 dB
but compresses 1.4 to 1.9 dB later at code 15, where its swing comes from a DC sweep; that item
stays in `signoff/pending`. The model records' IIP3 column comes from -50 dBm tones, where the
model's own products approach its transient's floor: at tt and code 0 it gives -18.91 dBm, against
-14.60 dBm from the same model at -40 dBm in the iip3 bench, so that column is not a figure to
design from; it stays in `signoff/pending` too.

The LNA's bias replica now copies M1's drain voltage as well as its gate voltage: a cascode finger
with its gate at VDDLNA, as M2A's is, holds the replica's drain at M1's VDS. With its bias current
held, the LNA's current (VDDLNA and VDDSTEER) moves 2.08 % from 1.08 to 1.32 V at tt, relative to
1.2 V (lna_op, own row lna_supply_current, at most 5 %), against 11 % with the diode replica
before. On the chip, `make supply` (`runs/supply_current.csv`, extracted leaves, tt) gives VDDLNA
3.539, 3.745 and 3.958 mA at 1.08, 1.2 and 1.32 V in the low-noise mode, 11.8 % over the range,
because the bias block's LNA output follows the supply; that stays in `signoff/pending`. The total
active current is 9.53, 10.46 and 11.36 mA in the low-noise mode and 9.69, 10.61 and 11.50 mA in
the high-IIP3 mode.

`make crossings` and `make cpu` were not run again on this design: `runs/crossings.csv` and
`runs/bench_cpu.csv` describe the design before the LNA's cascoded replica and the model's new
compression run.

## Run time

The last whole `.ci/run`, on a clean clone of commit 3e3b9a7 (the review of the wide-space check)
with HOME unset and no copy of the shared documents beside it, took 189.1 CPU-minutes (user + sys
of `time .ci/run`: 186.68 and 2.39 minutes) and 37.4 minutes on an 8-core AMD EPYC machine of
this kind with nothing else running, 5 % under the limit of 200 CPU-minutes. The same run of
commit 5ca96c1 (the coupling MIMs moved) an hour earlier on the same machine, whose benches
differ from it in nothing, took 292.5 CPU-minutes (289.52 and 3.00) and 53.5 minutes. Why the same
work cost half as much again was not measured, so the limit is not held with margin
(`signoff/pending`, ci_cpu_time). In both runs the tests passed (237), `make layout` found no
fault of space beside wide metal, the core configuration ended SIGNOFF PASS and the front end
SIGNOFF OPEN with the three rows of `signoff/pending` failing at the same three figures (under
Results).

The whole `.ci/run` on a clean clone of commit 328a875 (the datasheet corrections after
f91ed3a, documents only) with HOME unset and no copy of the shared documents beside it, took
346 CPU-minutes (user + sys of `time .ci/run`: 342.75 and 3.23 minutes) and 70.6 minutes on an
8-core 2.0 GHz machine of this kind with nothing else running. That is over the limit of
200 CPU-minutes; it stays in `signoff/pending` (ci_cpu_time). The tests passed (228), the core
configuration ended SIGNOFF PASS and the front end SIGNOFF OPEN with the same three failing rows
as the run of f91ed3a below; each of its 1,330 nominal-corner figures, read from the run's folder
as `scripts/signoff_record.py` reads them, equals that run's record (`runs/signoff_frontend.csv`),
so the benches did the same work. Where the extra time went was not measured: no bench was run
alone on this machine.

The whole `.ci/run` on a clean clone of commit f91ed3a, with a copy of the shared documents beside
it and HOME unset, took 172 CPU-minutes (user + sys of `time .ci/run`: 170.36 and 2.07 minutes)
and 33.1 minutes on an 8-core machine of this kind, with the machine otherwise idle. The core configuration
ended SIGNOFF PASS and the front end SIGNOFF OPEN, with only the three rows of `signoff/pending`
failing. The commits after it change documents, records, `signoff/pending` and the record
scripts' shared helpers (`coign/records.py`, `scripts/datasheet.py`), whose tests pass with `make test`. The iip3 bench
now makes the model's block and compression runs before its transient; run alone at tt with
`signoff sim` it took 16.1 minutes of one core, of which those runs took about 3. The
previous runs took 146 CPU-minutes (f5d6c45) and 181 CPU-minutes (37b3489, on a slower host) on
this kind of machine. The limit is 200 CPU-minutes, so that a 2-core machine with both cores busy
finishes CI within 100 minutes; this run took 86 minutes of two cores' time and leaves 14 % of margin.

Before that run, the rf chain transient was profiled (doc/failures.rst, Co-simulated sequencer in
the LO-driven transients): the sequencer's RTL in Icarus through d_cosim cost about 40 % more than
the XSPICE bridges alone, so the rf and iip3 benches now load the RTL compiled by Verilator. Run
alone at tt with `signoff sim`, the rf bench then took 21.5 CPU-minutes (24.4 with Icarus, both
with every block extracted) and the iip3 bench 10.2 CPU-minutes.

`make cpu` (`runs/bench_cpu.csv`) measured each bench on its own at the corners and samples of its
rows, on the sources of the run of 0d7e5a1; gm_node, core_zt and the new iq_balance were run again
on f5d6c45 (`scripts/bench_cpu.py gm_node core_zt iq_balance`). The exception is rf and iip3: their lines are those of an earlier release,
before the model and the high-IIP3 mode, and were not run again; the standalone figures above
stand for them. The rest of `.ci/run` is the planted faults, DRC, LVS and the builds.

| Configuration | Bench | CPU-minutes | Runs |
| --- | --- | --- | --- |
| frontend | rf | 71.08 | 4 corners; line from an earlier release, not run again (see below) |
| frontend | testmode | 21.99 | 4 corners and 10 mismatch samples |
| frontend | powerdown | 0.38 | 4 corners |
| frontend | wakeup | 2.59 | 4 corners |
| frontend | nf | 3.22 | 4 corners |
| frontend | startup | 2.13 | 4 corners |
| frontend | iip3 | 7.66 | tt; line from an earlier release, not run again (see below) |
| frontend | sparam | 0.09 | 4 corners |
| frontend | stability | 1.01 | 4 corners |
| frontend | sequencer | 0.02 | Icarus |
| frontend | flow | 0.96 | the sequencer through the kit's OpenROAD flow |
| frontend | model | 5.12 | 4 corners |
| frontend | lna_op | 0.05 | 4 corners |
| frontend | tia_zt | 0.24 | 4 corners, not run in CI since no row uses it |
| frontend | tia_rf | 0.09 | 4 corners |
| core | gm_node | 0.07 | 4 corners |
| core | amp_pm | 0.15 | 4 corners |
| core | tia_rf | 0.09 | 4 corners |
| core | core_zt | 0.65 | 4 corners |
| core | iq_balance | 0.30 | tt, 10 mismatch samples |
| core | lna_s11 | 0.08 | 4 corners |
| core | balun_balance | 0.04 | 4 corners |
| core | bias_out | 0.05 | 4 corners |

A transient with the LO running costs about 1 CPU-second per ns of LO on this machine. On the
extracted leaves, ngspice's default sparse solver was four times slower per iteration than on the
schematic, because of the coupling capacitors; every transient deck selects KLU.

## Set-up and use

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Magic, netgen, KLayout
with its Python module, Icarus Verilog, Verilator with g++, OpenVAF, the OpenROAD flow with its ihp-sg13g2 platform,
Python 3 with the packages of `requirements.txt` (gdstk among them), and the sign-off command
`signoff`. Only a run whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

On a fresh machine, `make signoff` runs the main job and `make test` passes the tests; each
installs what it needs.

| Command | What it does |
| --- | --- |
| `make signoff` | installs the Python packages, builds the co-simulated sequencer with Verilator, draws and extracts every drawn block, and runs `signoff run` on each configuration in `signoff/`, as CI does |
| `make test` | installs the Python packages and runs the pytest suite of the measurement code |
| `make layout` | draws gilbert, tia_amp, tia_feedback, lna_core, balun_core, bias and iq_core into `build/gds/` and checks the space beside their wide metal lines (`scripts/wide_space.py`) |
| `make extracted` | takes Magic's netlists of the drawn cells from `signoff extract` and merges the fingers of each transistor into one device in `build/extracted/merged/`; writes the core with its gm ground line's hand estimate into `build/extracted/line/` for the mismatch bench |
| `make tables` | rebuilds the gm/ID tables in `tables/` |
| `make routed` | runs the sequencer through the kit's OpenROAD flow in `build/routed/flow` and writes its routed netlist as SPICE with the kit's standard cells and the routed net capacitances (`build/routed/sequencer.spice`) and as Verilog |
| `make model` | compiles the Verilog-A model with OpenVAF into `build/model/frontend_analog.osdi` |
| `make records` | runs the model at every corner in both LNA modes, records gain, NF, IIP3 and 1 dB compression with its stage against code in `runs/model_codes.csv` and the IF response in `runs/model_if_response.csv` |
| `make iip3` | sweeps the two-tone level and corners on the transistors with the model beside them, records both LNA modes with the third-order slope of each level (`runs/iip3.csv`, `runs/iip3_linear.csv`) and the quoted IIP3 per corner (`runs/iip3_summary.csv`, `runs/iip3_linear_summary.csv`); `IIP3_ARGS="--corners tt"` narrows the corners |
| `make compression` | steps one tone through eight levels at codes 0 and 15 in both modes at tt on the transistors, records the gain change in `runs/compression.csv` and the 1 dB points in `runs/compression_summary.csv` |
| `make supply` | runs the front end at 1.08, 1.2 and 1.32 V at tt in both modes, records each supply pin's active current in `runs/supply_current.csv` |
| `make crossings` | runs the short benches and the rf bench at the four crossings, records `runs/crossings.csv` |
| `make mismatch LABEL="..."` | runs the core's image bench over 10 fixed mismatch seeds at tt on the extracted core with its ground line's estimate, records `runs/mismatch.csv` under the design's label and keeps the other designs' lines |
| `make cpu` | runs each bench alone at its corners and records its CPU time in `runs/bench_cpu.csv` |

`.ci/run` installs what it uses, runs `make test`, builds the sequencer and the extracted core,
then runs `signoff run` on each configuration in `signoff/` and prints the pending list. The
configurations are `signoff/frontend.toml` (kind models, every row of the specification, with the
drawn leaves extracted) and `signoff/core.toml` (kind analog: DRC, LVS and extraction of the
six leaves and iq_core, one row of the project's own on each). `signoff/support/` holds the
configurations that the sweeps use; CI does not run them.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `circuit/` | one SPICE subcircuit a file: the leaf blocks and the levels above them |
| `rtl/`, `tb/` | the sequencer in SystemVerilog, its co-simulation wrapper (compiled by Verilator) and its Icarus bench |
| `flow/` | the sequencer's configuration and constraints for the kit's OpenROAD flow |
| `benches/` | ngspice decks, one per bench of the sign-off, and their bench library |
| `coign/` | measurement code that the benches' post scripts and commands run, and the model's parameter extraction |
| `model/` | the Verilog-A model of the analog front end |
| `layout/` | the gdstk layout script of the core: kit PCells, one module a drawn cell, the picture script |
| `tests/` | pytest tests; `tests/cases/` holds inputs written for them, `tests/faults/` the planted faults |
| `scripts/` | table generator, co-simulation build, sequencer bench runner, finger merging, the check of space beside wide metal, sweeps |
| `tables/` | gm/ID tables generated by `scripts/gmid.py` |
| `signoff/` | the sign-off configurations, the locked limits, the pending list, and the sweeps' configurations in `support/` |
| `doc/` | datasheet with its curves, design review, design failures, the picture of the core |
| `runs/` | recorded results of the longer sweeps |

## Design documents

- `doc/datasheet.rst`: the datasheet, with pins, modes, electrical characteristics over the corners,
  the test-mode procedure and the model.
- `doc/design_review.rst`: the findings of the plan's reviews and the bench that covers each.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
