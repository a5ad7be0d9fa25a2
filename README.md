# RebandRing

RebandRing is a three-stage ring VCO hard macro on SKY130, the local oscillator of a duty-cycled 2.4 GHz sensor radio. Each inverter drives the next stage through a transmission gate set by VCTRL, in parallel with a res_generic_po that bounds the interstage resistance when the gate is off. The NMOS sources of the three inverters share a TAIL node with no capacitor, held by tail legs in their linear region, and a 3-bit band code selects how many legs conduct. A bias mirror sets the gate voltage of every leg (VBN) from a replica of two leg branches in series that carries the bench current. A CMOS buffer, AC-coupled to the ring and self-biased at its own threshold, drives the 20 fF divider input. The macro runs from 1.62 to 1.98 V over -40 to 85 C.

This is milestone 0.2, part 2. The ring core and the band bank are drawn as one layout, vco_core, by a gdstk script, clean in Magic and KLayout DRC and in LVS, and every row of the macro is signed off with vco_core replaced by its capacitance-only extraction. The bias mirror and the output buffer are still schematics. The extracted core runs about a quarter slower than the schematic with its wire estimates, so the coverage rows are open (section 5).

## 1. Block diagram

The signal flow is shown below. vco_core, the ring core with its band bank, is the drawn part (layout/vco_core.py, picture in doc/vco_core_layout.png).

```
 IBIAS   EN          BAND[2:0]               VCTRL (10 kohm source)
   |      |              |                     |
 +-v------v-----+  VBN +=v=============+       |
 | bias_mirror  |----->| band_bank     |       |      vco_core, drawn:
 | replica,     |  VBC | base 10 units,|       |      the double-lined
 | cascode, kick|      | units 1, 2, 4 |       |      blocks
 +--------------+      +======+========+       |
                              | TAIL           |
                       +======v================v==+
                       | ring_core                |
                       | 3 x inverter -> TG||poly |
                       | gate driver, holders,    |
                       | buffer copies            |
                       +============+=============+
                                    | TAP
                            +-------v-------+
                            | output_buffer |----> OUT (20 fF)
                            +---------------+
```

The pins are listed in the following table.

| Pin       | Type   | Function                                          |
|-----------|--------|---------------------------------------------------|
| VDD       | supply | 1.62 to 1.98 V                                    |
| VSS       | ground | substrate and ground                              |
| EN        | input  | high runs the VCO, low is power-down              |
| BAND0..2  | input  | band code, BAND2 most significant                 |
| VCTRL     | input  | tuning voltage, 0.2 to 1.6 V through 10 kohm      |
| IBIAS     | input  | 20 uA sunk, cut when EN is low                    |
| OUT       | output | LO to the divider input                           |

The blocks are sized as follows.

| Block         | Main devices                                                                      |
|---------------|-----------------------------------------------------------------------------------|
| ring_core     | inverters N 4.5 um (low threshold), P three fingers of 4.5 um, L 0.15 um; gate N 1.2 um, P 3.6 um; poly 0.98 kohm; holders equal to the gate |
| band_bank     | unit of 2 legs of 0.6/0.3 um, each with two series switches; base 10 units, bands 1, 2 and 4 units |
| bias_mirror   | replica of two leg branches in series at about 0.28 V, cascode at VBC, start-up kick ended on a level, a timer behind it |
| output_buffer | 2 x 2 um MIM coupling, self-biased low-threshold first inverter, tapered stages   |

## 2. Commands

The main job runs the sign-off on every configuration and prints the open items:

    make signoff

The tests run pytest on the measurement code and then the same sign-off, as CI does:

    make check

`make layout` draws vco_core into build/gds/vco_core.gds, and `make signoff` runs it first. `make pictures` renders doc/vco_core_layout.png from that file with KLayout's Python module ($PYTHON_EXE).

`make tables` writes the gm/ID, inverter-delay, ring-with-tail, tuning-law, replica and interstage-resistance tables under build/tables, and `make sizing` prints the band plan that those tables predict against its targets. `make trials` runs the bare trial rings at both ends of coverage, `make bias` gives the spread of VBN, the leg conductance and the start-up kick over 30 fixed-seed mismatch samples at five corners (design notes 9.12), `make extracted` runs the resizing trials on copies of the extracted core (design notes 9.8), and `make crossings` runs each block's short testbenches at the crossing corners. None of these six is part of CI.

## 3. Sign-off tool

The project needs `signoff`, the sign-off command installed on the build machine, together with ngspice and the SKY130 PDK under $PDK_ROOT. Its last line decides the result: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which is the state of this milestone. CI fails on SIGNOFF FAIL or SIGNOFF ERROR. Two configurations are signed off: signoff/rebandring.toml holds every row of the specification, and signoff/vco_core.toml holds the drawn core alone, with its DRC, LVS and extraction and one row, the top frequency on an ideal bias. signoff drives Magic, netgen and KLayout for these checks. The layout script needs gdstk, which .ci/run installs with pip.

## 4. Runs

Every figure in this README and in doc/ names one of the runs below. The CI run, the core run, the drawn crossings run, the row run, the bias spread runs and the extracted trials were made on 2026-12-26, the others on 2026-12-25. The CI run gives the figures of the drawn core with ten base units and the two-branch replica, the CI run of d420e85 those with eight base units and one replica branch, and the CI run of c8bee11 those of the first drawing with six, quoted in section 9 of the design notes. The runs on commit e100c7e are those of milestone 0.2 part 1, on the schematic with wire estimates, quoted in sections 1 to 7 of the design notes and sections 1 to 3 of the design review.

| Run                  | Command                                                                                                                   |
|----------------------|---------------------------------------------------------------------------------------------------------------------------|
| CI run               | `.ci/run` on a clean clone of commit 51f17a1 with an empty HOME: pytest, then `signoff run` of signoff/rebandring.toml (the extracted core) and of signoff/vco_core.toml |
| core run             | the `signoff run signoff/vco_core.toml` part of the CI run: DRC, LVS, extraction, top_frequency and the layout fault      |
| CI run of d420e85    | the same on commit d420e85, eight base units and one replica branch; its core run is the core run of d420e85              |
| CI run of c8bee11    | the same on commit c8bee11, six base units; its core run is the core run of c8bee11                                       |
| row run of 603519f   | `signoff sim signoff/rebandring.toml edges --corner slow_cold,fast_hot --at temp=-40 --at vdd=1.98 --samples 5` on commit 603519f, the design of d420e85 with the row band_overlap_mismatch_cold_high_supply |
| bias spread runs     | `make bias` on commit 4a34020 and on 17d8d6d with rebandring/bias.py and rebandring/tables.py of 4a34020 |
| schematic edges run  | `signoff sim signoff/rebandring.toml edges --corner typical,slow_cold,fast_hot --samples 0 --schematic` on commit c8bee11, the drawn core's netlist with no wire load |
| sign-off run         | `signoff run signoff/rebandring.toml` on commit e100c7e, schematic                                                        |
| corner run           | `signoff sim signoff/rebandring.toml edges wakeup power powerdown mirror --corner typical,slow_cold,fast_hot --samples 0` on commit e100c7e |
| mismatch run         | `signoff sim signoff/rebandring.toml edges --corner typical,slow_cold,fast_hot --samples 5` on commit e100c7e             |
| buffer run           | `signoff sim signoff/rebandring.toml buffer --corner typical,slow_cold,fast_hot --samples 0` on commit e100c7e            |
| drawn crossings run  | the command of `make crossings` with `-j 8` on commit 51f17a1, the drawn core with ten base units; the drawn crossings run of d420e85 is `make crossings` with eight |
| crossings run        | `make crossings` on commit e100c7e                                                                                        |
| tables, trials       | `make tables`, `make sizing` and `make trials` on commit e100c7e                                                          |
| extracted trials     | `make extracted` on commit 05f5b5d, the drawn core with eight base units                                                  |

A development run is a scratch deck or an earlier version of the drawing or of a testbench. CI does not repeat it, so its figures are a record, not a check.

## 5. Results

The table gives every row of the specification at the three corners from the CI run, with the ring core and band bank simulated from the extraction of the drawn core and the bias mirror and buffer from their schematics. A row stated at one corner only shows its other corners in parentheses, for information. The mismatch rows give the worst of five fixed-seed samples at each corner. The last column gives the schematic figure of milestone 0.2 part 1 at its binding corner (mismatch run and sign-off run of commit e100c7e).

| Row                      | Limit              | typical  | slow_cold | fast_hot | Status                                          | Schematic, part 1 |
|--------------------------|--------------------|----------|-----------|----------|-------------------------------------------------|-------------------|
| coverage_low             | at most 2.35 GHz   | 1.564    | 1.121     | 2.032    | met                                             | 2.324 (fast_hot)  |
| coverage_high            | at least 2.55 GHz  | 1.988    | 1.402     | 2.610    | missed at typical and slow_cold, out of reach   | 2.562 (typical)   |
| band_overlap             | at least 3%        | 12.35    | 11.42     | 13.22    | met                                             | 4.92 (slow_cold)  |
| coverage_low_mismatch    | at most 2.35 GHz   | 1.606    | 1.155     | 2.082    | met                                             | 2.420 (fast_hot)  |
| coverage_high_mismatch   | at least 2.55 GHz  | 1.985    | 1.398     | 2.607    | missed at typical and slow_cold, out of reach   | 1.779 (slow_cold) |
| band_overlap_mismatch    | at least 3%        | 11.06    | 10.14     | 11.78    | met                                             | 5.69 (slow_cold)  |
| band_overlap_mismatch_cold_high_supply (3) | at least 3% |   | 11.56  | 7.46  | met                                |                   |
| kvco                     | at most 1.2 GHz/V  | none     | none      | 0.888    | met at fast_hot, no figure (1)                  | 0.629 (fast_hot)  |
| start_up                 | at most 50 ns      | 3.80     | 4.99      | 3.19     | met (4)                                         | 4.95 (slow_cold)  |
| wake_up                  | at most 200 ns     | 21.3     | 24.6      | 21.6     | met, nominal (5)                                | 21.0 (fast_hot)   |
| wake_up_fast (stretch)   | at most 100 ns     | 21.3     | 24.6      | 21.6     | met, nominal (5)                                | 21.0 (fast_hot)   |
| typical_frequency        | 2.35 to 2.55 GHz   | 1.864    | (1.269)   | (2.464)  | missed, out of reach                            | 2.409             |
| output_swing             | at least 90%       | 99.2     | 99.6      | 98.4     | met                                             | 98.1 (fast_hot)   |
| output_duty              | 40 to 60%          | 52.5     | 49.5      | 53.2     | met                                             | 53.1 (fast_hot)   |
| supply_power             | at most 4 mW       | none (2) |           |          | no figure, out of reach                         | 2.73              |
| power_down               | at most 2 uA       |          |           | 0.146    | met                                             | 0.125             |
| top_frequency (vco_core) | at least 2.6 GHz   | 1.982    | 1.399     | 2.599    | missed at every corner, out of reach (core run) |                   |
| model_agreement          | at most 3%         |          |           |          | milestone 0.3                                   |                   |
| phase_noise (stretch)    | at most -88 dBc/Hz |          |           |          | milestone 0.3                                   |                   |

(1) No band reaches the ISM band at typical or slow_cold, so no tuning gain is defined there. (2) The power testbench searches VCTRL for 2.45 GHz, which the extracted core does not reach at typical. (3) The row band_overlap_mismatch_cold_high_supply of signoff/rebandring.toml, the worst of five fixed-seed samples at 1.98 V and -40 C with the process and passives of slow_cold and fast_hot. (4) start_up runs from the enable edge to the end of the first cycle at OUT that spans 10 to 90% of VDD, in band 0 at VCTRL 0.2 V. That cycle is not the ring's: OUT gives four, three and four full-swing pulses, 1.7 to 4.3 ns apart, at typical, slow_cold and fast_hot, and runs continuously from 12.9, 15.4 and 11.3 ns after the enable edge (tuning records of the CI run). In the wake-up records of the CI run (band 7, VCTRL 0.9 V) TAP first rises through VDD/2 at 12.8, 14.5 and 11.3 ns. (5) The wake-up figures are nominal: the wakeup testbench runs no mismatch sample. The kick ends when its detector leg reaches the reference's level; in a sample whose detector leg stays below that level it ends on its timer, and wake-up then waits for the timer, which no run of this design has timed, so wake_up_fast is not shown for such a sample. In the 150 samples of the bias spread runs on the design as built, the bias mirror alone, the kick ended 11.6 to 21.4 ns after the enable edge, with VBN from 22 mV below to 1 mV above its final value; at slow_cold the worst sample ended it with VBN already at its final value.

The drawn core is clean in DRC (Magic's full rules and the kit's KLayout deck) and in LVS, and measures 13,781 um2 against the 5,000 um2 budget, with 657 fF of extracted wiring (core run). Its extraction puts 9.4 to 11.6 fF of wire on each ring node, against the 2 fF that the schematic estimated, and the bands move down by about a quarter (core run of c8bee11). Design notes, section 9, give the three drawings, the resizing tried on the extraction, and the shift of every band at every corner. "Out of reach" marks the rows that three recorded attempts on the extracted core did not restore (design notes 9.8). They stay in signoff/pending with their best figures, as do the other rows missed. The base of ten units and the replica of two leg branches in series hold band_overlap at 1.98 V and -40 C under mismatch and cut the spread of the leg conductance from 8.7 to 11.9% sigma to 2.8 to 3.6% over 30 samples (design notes 9.12, bias spread runs). The planted faults are caught: the layout fault by LVS, and the driver's supply switch tied on by power_down, both in the CI run.

## 6. Run time

Each ngspice run uses one thread. The table gives the wall time of each testbench run in the CI run, from its first file to its last, with up to eight runs sharing the 8 cores. The tuning testbench runs its coarse pass in one ngspice and then each band with fine steps in one of its own (design notes 9.9).

| Testbench | Runs | Longest run                          | Total   |
|-----------|------|--------------------------------------|---------|
| tuning    | 3    | 1501 s (fast_hot)                    | 2880 s  |
| edges     | 28   | 755 s (fast_hot at 1.98 V and -40 C) | 11310 s |
| wakeup    | 3    | 518 s (fast_hot)                     | 1379 s  |
| power     | 1    | 276 s (typical)                      | 276 s   |
| powerdown | 1    | 141 s (fast_hot)                     | 141 s   |

The CI run took 2397 s of wall time (printed by .ci/run on its last line), over the 30 minutes that the specification aims at, and ci_time is listed in signoff/pending. The spec check of signoff/rebandring.toml took 2243 s and its planted fault 110 s. Two things set the length. The five samples of band_overlap_mismatch_cold_high_supply at fast_hot and 1.98 V, -40 C take 719 to 755 s each, twice the other edges runs, and signoff starts them last, 1292 to 1508 s into the check. The tuning testbench at fast_hot now reads fine steps in all eight bands: its coarse pass took 895 s and its eight fine runs, side by side with the other testbenches, 599 s.

## 7. Repository

| Path        | Contents                                                            |
|-------------|---------------------------------------------------------------------|
| cells/      | one subcircuit file per block, and the top level                    |
| benches/    | ngspice testbenches, run by signoff, and the crossing corners       |
| rebandring/ | measurement code, tuning runner, design tables, sizing and trials   |
| tests/      | pytest cases for the measurement code and the cells, planted faults |
| signoff/    | sign-off configuration, locked limits and the open items            |
| layout/     | the gdstk script that draws vco_core, and the picture renderer      |
| doc/        | design review table, design notes and the layout picture            |
