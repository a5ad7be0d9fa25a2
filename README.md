# RebandRing

RebandRing is a three-stage ring VCO hard macro on SKY130, the local oscillator of a duty-cycled 2.4 GHz sensor radio. Each inverter drives the next stage through a transmission gate set by VCTRL, in parallel with a res_generic_po that bounds the interstage resistance when the gate is off. The NMOS sources of the three inverters share a decoupled TAIL node, and a 3-bit band code selects how many cascoded 40 uA legs sink the tail current. A CMOS buffer, AC-coupled to the ring and self-biased at its own threshold, drives the 20 fF divider input. The macro runs from 1.62 to 1.98 V over -40 to 85 C.

This is milestone 0.1, the first cut: every block is hand-written SPICE on the kit's devices and is simulated as a schematic with estimated wire loads. Nothing is drawn yet.

## 1. Block diagram

The signal flow is shown below. vco_core is the ring core with its band bank, which will later be drawn as one layout.

```
 IBIAS   EN          BAND[2:0]               VCTRL (10 kohm source)
   |      |              |                     |
 +-v------v-----+  VBN +-v-------------+       |
 | bias_mirror  |----->| band_bank     |       |
 | cascode,     |  VBC | base 5 units, |       |
 | gate, kick   |----->| legs 1, 2, 4  |       |
 +--------------+      +------+--------+       |
                              | TAIL (1 pF)    |
                       +------v----------------v--+
                       | ring_core                |
                       | 3 x inverter -> TG||poly |
                       | gate drivers, dummies    |
                       +------------+-------------+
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

## 2. Results

The figures below come from the CI run of commit 11beb99 on a clean clone (`.ci/run`, which runs `signoff run signoff/rebandring.toml`), 2026-12-25. The netlists are schematics with estimated wire loads and no layout, so every figure is from the transistors on the schematic; none is from a model or an extracted layout.

| Row               | Limit            | typical  | slow_cold | fast_hot | Status  |
|-------------------|------------------|----------|-----------|----------|---------|
| typical_frequency | 2.35 to 2.55 GHz | 2.435    |           |          | met     |
| supply_power      | at most 4 mW     | 1.65     |           |          | met     |
| power_down        | at most 2 uA     |          |           | 0.071    | met     |
| wake_up           | at most 200 ns   | 19.4     | 30.6      | 27.2     | met     |
| start_up          | at most 50 ns    | 8.7      | 13.8      | 6.1      | met     |
| output_swing      | at least 90%     | 108.6    | 111.2     | 106.3    | met     |
| output_duty       | 40 to 60%        | 51.9     | 51.1      | 52.6     | met     |
| kvco              | at most 1.2 GHz/V| 0.59     | 0.18 (1)  | 1.63     | pending |
| coverage_low      | at most 2.35 GHz | 2.42     | 1.83      | 2.49     | pending |
| coverage_high     | at least 2.55 GHz| 2.42     | 1.84      | 2.53     | pending |
| band_overlap      | at least 3%      | -11.0    | -9.8      | -9.5     | pending |
| model_agreement   | at most 3%       |          |           |          | pending |

(1) No band reaches 2.35 GHz at slow_cold, so the steepest slope of the nearest band stands in.

The mismatch rows (five fixed-seed samples at each corner) give coverage_low 1.79 to 2.48 GHz, coverage_high 1.79 to 2.51 GHz and band_overlap -11.2 to -9.4%, all pending. The tuning rows are open because at a fixed tail current VCTRL moves the frequency by only about 2%, so adjacent bands leave gaps. The cause and the four recorded attempts are in doc/design_notes.rst, section 1.1, and every open item is listed in signoff/pending.

## 3. Commands

The main job runs the sign-off on every configuration and prints the open items:

    make signoff

The tests run pytest on the measurement code and then the same sign-off, exactly as CI does:

    make check

`make tables` writes the gm/ID, inverter-delay, ring-with-tail and conductance tables under build/tables, and `make sizing` prints the sizes and the band plan that those tables predict.

## 4. Sign-off tool

The project needs `signoff`, the sign-off command installed on the build machine, together with ngspice and the SKY130 PDK under $PDK_ROOT. Its last line decides the result: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which is the state of this milestone. CI fails on SIGNOFF FAIL or SIGNOFF ERROR.

## 5. Run time

Each bench run uses one ngspice thread. The times below are the wall time of each run in the CI run of commit 11beb99 on 8 cores, taken from the run folders, so runs that shared the machine are counted at their loaded speed.

| Bench     | Runs | Longest run | Total  |
|-----------|------|-------------|--------|
| edges     | 18   | 71 s        | 1142 s |
| tuning    | 3    | 155 s       | 448 s  |
| wakeup    | 3    | 147 s       | 401 s  |
| power     | 1    | 92 s        | 92 s   |
| powerdown | 1    | 47 s        | 47 s   |

The spec check of that run took 285 s, and the whole CI run, pytest included, took 300 s of wall time (printed by .ci/run on its last line).

## 6. Repository

| Path                 | Contents                                                   |
|----------------------|------------------------------------------------------------|
| cells/               | one subcircuit file per block, and the top level           |
| benches/             | ngspice testbenches, run by signoff                        |
| rebandring/          | measurement code, sizing tables and sizing report          |
| tests/               | pytest cases for the measurement code                      |
| signoff/             | sign-off configuration, locked limits and the open items   |
| doc/                 | design review table and design notes                       |
