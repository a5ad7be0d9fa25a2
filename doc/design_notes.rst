==========================
RebandRing design notes
==========================

Each entry below is a failure met while the first cut was designed, with its
cause and the fix that was built. Figures are from the schematic with
estimated wire loads and no mismatch, at typical unless a corner is named.
Each figure names its run. A development run is a deck or sweep script kept
outside the repository and run by hand on 2026-12-25 while the block was
designed. CI does not repeat it, so its figures are a record, not a check.

1. Ring core
============

1.1 VCTRL barely moves the frequency at a fixed tail current
------------------------------------------------------------

The reviewed architecture sized the window from f = G_M/(2N·C_G·(1 + G_M·R_V)),
which holds for a ring on a fixed supply. With a decoupled TAIL fed by
saturated legs, the mean ring current is fixed by the band, and in steady
state f·Q = I_TAIL, where Q is the charge the ring moves per period. The
interstage resistance changes Q only through the TAIL level, the crowbar
charge and the swing of the next gate, and these partly cancel. A slower
interstage network lowers TAIL, which raises the swing and the charge, so
most of the delay change is absorbed by TAIL and the frequency hardly moves.

Four attempts are recorded, at typical. Runs 1, 2 and 4 are development runs
of the ring with its gate drivers and the buffer on TAP, fed by an ideal tail
sink (runs 1 and 2) or by the band bank (run 4). Run 3 is ``make sizing`` on
the tables of ``make tables`` at commit 22fbc04.

.. table:: Attempts on the tuning window.

   ======  ===============================================  ===============================  ==========================================
   Run     Interstage network                               Window f(1.6 V)/f(0.2 V)         Result
   ======  ===============================================  ===============================  ==========================================
   1       poly 2.4 kohm, gate 0.84/1.68 um, ideal 150 uA   0.99 to 1.01                     tunes by under 1%, ring tops out at 1.5 GHz
   2       poly 4.7 to 12 kohm, gate 1/2 um, ideal 150 uA   1.08 to 1.16 above VCTRL 1.1 V   ring stops with the gate off, f 1.2 to 1.4 GHz
   3       poly 0.66 kohm, gate 0.42/0.84 um, band bank     0.979 to 0.987 (make sizing)     reaches 2.45 GHz in band 6, slope negative
   4       poly 1.6 kohm, gate 1.5/3 um, band bank          0.97 to 0.98 (bands 3 and 7)     slope negative, band 7 falls to 1.98 GHz
   ======  ===============================================  ===============================  ==========================================

Run 3 is the netlist as built, because it is the only one of the four that
reaches the typical frequency row. The cause is in the architecture, so the
tuning rows (kvco, coverage and overlap) stay pending with their best figures
until the ring is reworked. Note that the same law explains DR-6: the band
current sets the frequency and TAIL follows.

1.2 The ring cannot reach 2.45 GHz with TAIL at 0.25 V or above
-----------------------------------------------------------------

With the buffer-input dummies on stages 1 and 2 (about 14.5 fF effective
each) the three-stage ring topped out at 1.5 to 2.0 GHz with 400 uA in the
top band (development runs of the whole macro, band sweep at VCTRL 0.2 and
1.6 V). Cause: each inverter drives its dummy, the poly and the next
gate, and with TAIL at 0.3 V both devices see only 1.5 V of swing. Fix: the
interstage resistance was cut to 0.66 kohm, the gate to 0.42/0.84 um, the
inverter to 5.0/3.0 um, and the base leg raised from three to five units
(200 to 480 uA). Band 6 then gives 2.435 GHz at 0.9 V with TAIL at 0.177 V
in the wake-up testbench of the CI run of commit 11beb99, below the 0.25 V that the architecture budgets for the legs (DR-6).

1.3 Gate drivers held the gates fully on
----------------------------------------

The first driver had a standing current branch (0.42/4 um at EN) feeding the
PMOS replica. It drew about 25 uA and put VCP at 0.48 V even at VCTRL = 0,
so the transmission gates were fully on across the whole range (development
run of the ring core, VCTRL swept at a fixed TAIL of 0.35 V). Fix: the
standing branch was removed, and the low-threshold input device with 24 kohm
of degeneration now moves VCP from 1.22 V at 0.2 V to 0.49 V at 1.6 V.

1.4 Poly resistance formula
---------------------------

The ring comment first gave 0.5 kohm for the 0.35 x 4 um poly. The kit
model divides by (w - 0.056), not (w + 0.056), and ngspice gives 656 ohm
(development run of the resistor alone, typical).
The comment was corrected.

2. Bias mirror and band bank
============================

Figures in 2.1 to 2.5 are development runs of the mirror testbench with the
earlier three-unit base leg (``signoff sim`` with a development configuration
and ``--schematic``). Section 5 gives the same testbench on the committed
netlist.

2.1 Unit ratio 1.011 to 1.025 with a half-width reference
---------------------------------------------------------

The kit shifts the threshold with drawn width, so a device of width W and
one of W/2 do not mirror 2:1. Fix: each unit is two copies of the reference
half-leg, and the ratio is 0.998 to 0.999 at every corner.

2.2 IBIAS starved at slow_cold
------------------------------

The bench PMOS mirror (8/2 um) delivered only 9.6 uA at ss, -40 C. Fix:
bench devices 20/1 um. A standard-threshold cut switch, whose source sits at
VBN (0.77 V), was then almost off from body effect. Fix: the cut switch is a
low-threshold device (nfet_01v8_lvt 4/0.5 um).

2.3 Power-down leakage of the kick device
-----------------------------------------

The kick PMOS at L = 0.15 um leaked about 48 nA/um at fast_hot, giving
155 nA for the bias mirror. Fix: L = 0.5 um, 38 nA.

2.4 VBN and VBC settling with ringing
-------------------------------------

VBN and VBC took 27 and 33 ns at slow_cold. After the kick, VBC sagged
because the PMOS mirror gate starts at VDD, and the starved input cascode
let IBIAS push VBN up. Fix: the mirror gate is pulled down during the kick,
and the VBC branch runs at 30 uA through a 1:3 mirror. Settling is now 16
and 20 ns at slow_cold. A larger source device (2 x 20/1 um) was tried for
headroom and reverted, because settling grew to 40 ns.

2.5 Legs slightly low at TAIL 0.25 V
------------------------------------

At TAIL = 0.25 V the legs are 1.9% low at fast_hot (0.5% at slow_cold). The
source runs at gm/ID of 14 to 16. This stands, and is now dominated by the
lower TAIL of section 1.2.

2.6 VBN ripple above 0.5 mV in the running macro
-------------------------------------------------

In the wake-up testbench of the CI run of commit 11beb99, VBN ripples by
0.57 mV at typical, 1.40 mV at slow_cold and 0.06 mV at fast_hot over the
last fifth of the record, so it never holds the 0.5 mV of DR-12 at the first
two corners. Cause: TAIL ripple couples into VBN through the legs, and at
slow_cold the legs sit in triode with TAIL at 0.06 V. It is not fixed yet.
The wake-up row is still met (30.6 ns at slow_cold), and the testbench
reports the ripple instead of a settling time.

3. Output buffer
================

Figures are development runs of the buffer block testbench, with TAP
emulated by a source through 1 kohm.

3.1 Duty 64% and swing 89.6% at typical
---------------------------------------

The lumped 15 fF estimate of the feedback poly loaded the first inverter's
output. Fix: the 25 kohm feedback is four strips with the substrate estimate
spread along it.

3.2 Power-down 246 nA at fast_hot
---------------------------------

Devices that are off in power-down leak about 30 nA/um at L = 0.15 um at
ff, 85 C. Fix: those devices use L = 0.18 um, 2.2 nA.

3.3 slow_cold dead after the leakage fix
----------------------------------------

The feedback switch at the inverter output saw the full swing, and its
unequal on-resistance rectified it, moving the bias 0.2 V off the threshold.
Fix: the switch sits at the middle of the feedback strip.

3.4 Duty 18 to 32% at slow_cold
-------------------------------

The first inverter was too weak at ss, 1.62 V, -40 C. Fix: first inverter
5.0/1.5 um, and P/N ratios set stage by stage. A lighter input network
(20 fF coupling, 2.5/0.75 um) was tried to unload the ring and failed at
slow_cold, so it was reverted.

4. Benches
==========

4.1 Band search state lost between runs
---------------------------------------

In the wake-up and power benches every ``tran`` opens a new plot, and
vectors made with ``let`` after a run were not visible to the next command.
Fix: the search state is kept in the const plot and passed across runs in
shell variables.

4.2 Runs four times slower than needed
--------------------------------------

A 5 ps step bounded the maximum step, so every run kept 200 points per
period. Fix: 10 ps (50 ps in the power-down bench, which idles).

4.3 Sign-off voided the slow_cold tuning and wake-up figures
------------------------------------------------------------

In the first whole sign-off run (commit 021bede) the measurement code raised
at slow_cold, so kvco, start_up, wake_up, output_swing and output_duty had no
figure there. Two causes. No band reaches 2.35 GHz at slow_cold, so the
tuning gain had no window to judge, and VBN never held 0.5 mV, which voided
the wake-up figures although VBN settling is only a diagnostic. Fix: when no
band reaches 2.35 to 2.55 GHz the steepest slope of the nearest band stands
in for the gain, with ``kvco_ism_windows`` printed as 0, and the wake-up
testbench reports ``vbn_ripple_mv`` and gives ``vbn_settle_ns`` only when
VBN holds 0.5 mV over the final fifth of the record. Both cases have tests.

4.4 Mirror testbench missed the new units
-----------------------------------------

The five-unit base leg added units 11 and 12, which the mirror testbench did
not read. Fix: the testbench prints all twelve ratios and takes its minimum
and maximum over them.

5. Mirror testbench record
==========================

The mirror testbench holds TAIL at 0.4 V with every band on and prints each
unit's drain current over twice IBIAS (DR-8). It was run once at each corner
with ``signoff sim signoff/rebandring.toml mirror --corner CORNER
--schematic`` on commit 824ff3e, with the five-unit base leg. The table below
gives the results.

.. table:: Mirror testbench, schematic, no mismatch.

   ==============================  =========  ==========  =========
   Figure                          typical    slow_cold   fast_hot
   ==============================  =========  ==========  =========
   unit current over 2 IBIAS,      0.9986     0.9984      0.9985
   all twelve units
   VBN (V)                         0.722      0.770       0.681
   VBC (V)                         0.956      0.961       0.946
   bias mirror current (uA)        43.6       40.6        46.0
   kick end (ns)                   4.0        7.0         2.8
   VBN within 0.5 mV (ns)          19.3       18.1        21.7
   VBC within 0.5 mV (ns)          25.1       26.2        28.4
   power-down, both blocks (nA)    55.7       20.5        95.1
   ==============================  =========  ==========  =========

Every unit is within 0.2% of twice IBIAS, inside the 2% that DR-8 asks for.
The units read alike because the testbench runs without mismatch. In the
running macro VBN picks up ripple from TAIL through the legs, so the
wake-up testbench reports ``vbn_ripple_mv`` and gives ``vbn_settle_ns`` only
when VBN holds 0.5 mV over the final fifth of its record.
