# coign-gnss

coign-gnss is a GPS L1 receive front end for IHP SG13G2, designed at transistor level. It takes
1575.42 MHz at its antenna pin and gives differential I and Q outputs at a 4 MHz low IF, with a
conversion gain set by a 4-bit code. A test mode lets a production tester measure every gain step
without an RF source, and a power-down pin lets a receiver sleep between position fixes.

```
                  VDDLNA      VDDBAL            VDDMIX              VDDTIA
RFIN --pad/ESD--[LNA]------[CG/CS balun]==RF==+==[Gilbert I]==>[TIA I]==> IFIP/IFIN
      Lg Ls Ld (Q = 10)                       |     ^ LOIP/LOIN   ^ code, VCM
                                              +==[Gilbert Q]==>[TIA Q]==> IFQP/IFQN
                                                    ^ LOQP/LOQN   ^ test injectors
IBIAS --[bias: mirrors, VCM, VB_LO, power-down, test injectors]--> every block   VDDBIAS
EN GAIN[3:0] TEST TCLK --[sequencer]--> CODE[3:0] LNAON TESTON                    VDDD
```

A cascode LNA with inductive degeneration drives a common-gate/common-source balun. The
differential RF feeds two double-balanced Gilbert mixers whose gm stages are biased mostly by a
PMOS bleed, so that the switches carry no DC. Each mixer delivers its IF current into the virtual
ground of a two-stage differential TIA, whose switched rppd/MIM feedback sets the gain from
0.84 kohm (code 0) to 4 kohm (code 15) and holds the IF pole near 10 MHz at every code.

Both mixers and both TIAs with their feedback networks form the drawn core, iq_core (441.6 um by
288.0 um), which `layout/draw.py` draws from the kit's PCells with hand-set wiring. The LNA, the
balun and the bias block stay schematics with estimated wire loads, and their inductors are
lumped models with a Q of 10.

![The drawn core: the I channel below, the Q channel above; each row holds the Gilbert mixer,
the TIA amplifier and the feedback array](doc/iq_core.png)

## Results

Figures from the schematic, with the kit's pre-layout junction estimates and estimated wire loads,
from the `signoff run signoff/frontend.toml` of `.ci/run` on a clean clone of the project. The tt
column is the typical corner (1.2 V, 27 C); the worst column is the worst over tt, slow_cold,
slow_hot and fast_hot, with its corner. Nothing here is from an extracted layout yet.

| Row | tt | Worst | Limit | Bench |
| --- | --- | --- | --- | --- |
| Gain of I + jQ at +4 MHz, code 15 (function) | 45.0 dB | 42.4 dB, slow_hot | at least 30 dB | rf |
| Conversion gain at code 15, lower of I and Q | 45.0 dB | 42.4 dB, slow_hot | at least 30 dB | rf |
| Test-mode gain range, code 0 to 15 | 13.44 dB | 13.41 dB, slow_hot | at least 11 dB | testmode |
| Smallest test-mode step | 0.471 dB | 0.471 dB | at least 0.01 dB | testmode |
| Range and smallest step, 10 mismatch samples at tt | 13.41 dB, 0.467 dB | | at least 11 dB, 0.01 dB | testmode |
| Test-mode step less RF step, code 0 | -0.28 dB | -0.36 dB, slow_hot | within 0.5 dB | rf |
| Test-mode step less RF step, code 7 | -0.14 dB | -0.25 dB, slow_hot | within 0.5 dB | rf |
| Noise figure, DSB estimate from .noise, code 15 | 4.31 dB | 6.04 dB, slow_hot | at most 7 dB | nf |
| Wake-up to 1 % of every block current and IF common mode | 0.41 us | 0.51 us, slow_cold | at most 2 us | wakeup |
| Active supply current | 10.2 mA | | at most 12 mA | rf |
| Power-down supply current | 0.02 uA | 0.95 uA, fast_hot | at most 10 uA | powerdown |
| Lowest phase margin of every TIA loop | 58.1 deg | 55.5 deg, slow_cold | at least 45 deg | stability |
| State after a supply ramp against an enable wake-up | 0.0 % | 0.0002 %, slow_cold | at most 1 % | startup |
| Sequencer bench failures and unknown outputs | 0, 0 | | 0 | sequencer |
| Sequencer setup and hold slack, slow and fast, 5 % derate | 5.04 ns, 0.137 ns | | at least 0 | flow |
| Sequencer routing and DRC violations | 0 | | 0 | flow |
| S11 at 1575.42 MHz (stretch) | -48.3 dB | -16.5 dB, fast_hot | at most -10 dB | sparam |
| IIP3 at code 0, tones at -45 dBm (stretch) | -15.6 dBm | tt only | at least -35 dBm | iip3 |
| Image of I + jQ below the wanted sideband (own row) | 42.6 dB | 42.6 dB, tt | at least 20 dB | rf |
| LNA input VDS - Vdsat (own row) | 0.35 V | 0.18 V, slow_cold | at least 0.05 V | lna_op |
| Mixer switch VGS - Vth, LO static outside test mode (own row) | 0.126 V | 0.121 V, slow_cold | at least 0.1 V | wakeup |
| Feedback Rf above R_u/(19 - code) (own row) | 1.27 % | 2.13 %, slow_hot | at most 3 % | tia_rf |

The model agreement row has no bench yet and stands in `signoff/pending`, with the drawn core, the
model, the routed sequencer in the test-mode benches, the remaining planted faults, the corner
crossings and the datasheet. The flow's violation count leaves out KLayout's global density and
coverage rules, which a block of 140 um cannot meet on its own and which the chip's fill meets.

The noise figure is an estimate: ngspice has no periodic noise analysis. The nf bench freezes the
LO with one switch of each pair on, folds all circuit noise at the switch input from every odd LO
harmonic (times pi^2/8), adds the commutation resistor 1/(4 f_LO C_G) per side in a 4 MHz run, and
compares with the double-sideband source noise. The figure is per channel.

`make iip3` ran the iip3 bench at every corner with tones at -50, -45 and -40 dBm
(`runs/iip3.csv`, schematic): every figure lies between -21.0 dBm (slow_cold, -50 dBm tones) and
-12.4 dBm (fast_hot, -40 dBm tones), against the stretch limit of -35 dBm. The spread over tone
levels is wider than a clean third-order product would give, because at -50 dBm the products are
near the accuracy of the reltol 1e-3 transient, so the lowest figure is the one to quote.

## Run time

On this 8-core machine the whole `.ci/run` took 19 minutes, of which the spec check of `signoff run`
took 18. The rf bench, the longest, took 14 to 18 minutes a corner with its four corners in
parallel (tt 15.1, slow_cold 15.0, slow_hot 14.4, fast_hot 17.6 minutes), and the iip3 bench 14
minutes at tt. An earlier run of the same benches, sharing the machine with other work, took 28
minutes in all and 22 to 27 minutes for each rf corner.
The LO edges set the rf bench's time step near 7 ps, so its RF part is kept to 1.2 us: the three
codes are each settled for 100 ns and fitted over one IF period.

## Set-up and use

The project needs the tools of the `chip` machine: ngspice 45 with the IHP SG13G2 kit under
`$PDK_ROOT`, Icarus Verilog, Magic, KLayout's Python module, Python 3 with the packages of
`requirements.txt` (gdstk among them), and the sign-off command `signoff`. Only a run whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

On a fresh machine, `make signoff` runs the main job and `make test` passes the tests; each
installs what it needs.

| Command | What it does |
| --- | --- |
| `make signoff` | installs the Python packages, builds the co-simulated sequencer, draws and extracts the core, and runs `signoff run signoff/frontend.toml` |
| `make test` | installs the Python packages and runs the pytest suite of the measurement code |
| `make layout` | draws gilbert, tia_amp, tia_feedback and iq_core into `build/gds/` |
| `make extracted` | takes Magic's netlists of the drawn cells from `signoff extract` and merges the fingers of each transistor into one device in `build/extracted/merged/` |
| `make tables` | rebuilds the gm/ID tables in `tables/` |
| `make iip3` | sweeps the two-tone level and corners, records `runs/iip3.csv` |
| `make crossings` | runs the short benches and the rf bench at the four crossings, records `runs/crossings.csv` |
| `make mismatch` | runs the core's image bench over 10 fixed mismatch seeds at tt, records `runs/mismatch.csv` |
| `make cpu` | runs each bench alone at its corners and records its CPU time in `runs/bench_cpu.csv` |

`.ci/run` installs what it uses, runs `make test`, builds the sequencer and the extracted core,
then runs `signoff run` on each configuration in `signoff/` and prints the pending list. The
configurations are `signoff/frontend.toml` (kind models, every row of the specification, with the
drawn leaves extracted) and `signoff/core.toml` (kind analog: DRC, LVS and extraction of the
three leaves and iq_core, one row of the project's own on each). `signoff/support/` holds the
configurations that the sweeps use; CI does not run them.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `circuit/` | one SPICE subcircuit a file: the leaf blocks and the levels above them |
| `rtl/`, `tb/` | the sequencer in SystemVerilog, its co-simulation wrapper and its Icarus bench |
| `flow/` | the sequencer's configuration and constraints for the kit's OpenROAD flow |
| `benches/` | ngspice decks, one per bench of the sign-off, and their bench library |
| `coign/` | measurement code that the benches' post scripts run |
| `layout/` | the gdstk layout script of the core: kit PCells, one module a drawn cell, the picture script |
| `tests/` | pytest tests; `tests/cases/` holds inputs written for them, `tests/faults/` the planted faults |
| `scripts/` | table generator, co-simulation build, sequencer bench runner, finger merging, sweeps |
| `tables/` | gm/ID tables generated by `scripts/gmid.py` |
| `signoff/` | the sign-off configurations, the locked limits, the pending list, and the sweeps' configurations in `support/` |
| `doc/` | design review, design failures, the picture of the core |
| `runs/` | recorded results of the longer sweeps |

## Design documents

- `doc/design_review.rst`: the findings of the plan's reviews and the bench that covers each.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
