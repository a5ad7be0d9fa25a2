==========================
RebandRing design notes
==========================

These notes record how the voltage-mode ring of milestone 0.2 was sized, the
failures met on the way with their causes and fixes, and the rows still
missed. Sections 1 to 7 give figures from the schematic with estimated wire
loads, made on commit e100c7e, and section 9 gives those of the drawn core,
from its capacitance-only extraction. Each figure
names its run, as listed in section 4 of the README: *trials* and *tables*
are the design tables, *sign-off run* is ``signoff run`` of the committed
project, *corner run*, *mismatch run*, *buffer run* and *crossings run* are
``signoff sim`` runs of the committed blocks, and *development run* is a
scratch deck or an earlier version of a testbench, run on 2026-12-25. CI
does not repeat a development run, so its figures are a record, not a
check.

Section 8 keeps the notes of milestone 0.1, whose current-fed tail was
replaced.

1. Measured law
===============

1.1 Both ends of coverage
-------------------------

Coverage asks for band 7 at VCTRL 1.6 V to reach 2.55 GHz at slow_cold and
for band 0 at 0.2 V to come down to 2.35 GHz at fast_hot. The trial rings of
the table below were run at both ends with the gate fully off or fully on
(trials). The top frequency is band 7's tail of 80 legs at slow_cold with the
gate on, and the fast_hot columns are weak tails of 3, 6 and 12 legs, where
band 0 must lie.

.. table:: Trial rings, slow_cold top and fast_hot weak tails (trials).

   =============  ===========  =================  ======================  ======================
   Trial          Top, GHz     Window slow_cold   3 legs: f off, window   6 legs: f off, window
   =============  ===========  =================  ======================  ======================
   speed_first    2.800        1.031              2.255, 0.919            3.366, 0.941
   tune_first     2.335        1.197              2.101, 0.961            2.862, 1.044
   big_gate       2.322        1.304              1.930, 0.909            2.642, 1.019
   holders_half   2.519        1.083              1.853, 1.019            2.797, 1.036
   holders_full   2.349        1.115              1.620, 1.093            2.465, 1.105
   holders_wide   2.107        1.243              1.002, 1.111            1.613, 1.130
   =============  ===========  =================  ======================  ======================


The speed-first point (0.6/1.8 um gate, 1 kohm of poly) reaches 2.8 GHz at
slow_cold, but every weak band at fast_hot falls as the gate turns on. The
tune-first point (2.3 kohm) rises in the 6 and 12 leg bands, still falls with
3 legs, and tops out at 2.3 GHz. The conflict of DR-34 is confirmed.

The fall has two causes, both measured. The gate's channel charge appears on
both nodes as it turns on, and a weak band, whose falling edges are limited by
the tail's current, slows in proportion. At slow_cold the gate conducts
poorly near mid-swing, where the next inverter switches. The interstage table
(tables, interstage.csv) gives the small-signal resistance at half of VDD
as 1158 ohm at both 0.2 and 1.6 V at slow_cold, so the gate never conducts
there, against 1158 falling to 670 ohm at a quarter of VDD. Neither
half of the gate is above threshold between about 0.8 and 1.0 V at 1.62 V and
-40 C. The gate therefore speeds up strong bands through its large-signal
conduction only, and r stays near 0.5 at slow_cold.

1.2 Attempt to break the conflict: channel charge holders
---------------------------------------------------------

Each ring node was given an NMOS gated by VCP and a PMOS gated by VCN, equal
to the gate's halves, as DR-34 proposed. Their channels vanish as the gate's
appear, so the total channel charge on a node falls as VCTRL rises. With half
sized holders the weak bands become flat, and with full-sized holders every
band at every corner rises with VCTRL (holders_full, windows of
1.093 to 1.130 at fast_hot). This breaks the tuning half of the
conflict, and it is built. It costs speed, because the holders add their
junction and overlap charge when the gate is on: 2.80 GHz became 2.35 GHz at
slow_cold (trials). The speed half of the conflict stays.

1.3 Sizing
----------

The ring was then sized on the real cells with holders, the light buffer copy
and the replica tail (tables, ring_tail.csv and ring_law.csv; ``make sizing``
prints the plan's quantities against their targets). Larger inverters (N 4.5,
P 13.5 um) cut the share of the fixed loads, and a 0.98 kohm poly with a
1.2/3.6 um gate gave the best top at slow_cold whose band 0 still came down to
2.3 GHz at fast_hot and whose bands overlap at every corner. The corners set
the sizes as follows.

.. table:: Which corner sets each size.

   ===================  ==========================  ===========================================================
   Size                 Set at                      By
   ===================  ==========================  ===========================================================
   inverters, gate      slow_cold                   top frequency of band 7 at 1.6 V
   poly, 0.98 kohm      fast_hot and typical        band 0 at 0.2 V below 2.35 GHz, band nearest 2.45 GHz at
                                                    0.9 V above 2.35 GHz at typical
   holders              fast_hot                    rising law in band 0
   unit n = 2, B = 6    slow_cold                   overlap of bands 0 and 1
   leg 0.6/0.3 um       slow_hot crossing           VBN within VDD at 1.62 V and 85 C
   XRES in the bias     fast_hot                    band 0 at 0.2 V below 2.35 GHz
   ===================  ==========================  ===========================================================

The ``make sizing`` print of that run is kept in section 7.

1.4 coverage_high at slow_cold is out of reach
----------------------------------------------

No design found meets both ends. The bands must reach 2.55 GHz at slow_cold
and 2.35 GHz at fast_hot, so f(slow_cold, band 7, 1.6 V) over f(fast_hot,
band 0, 0.2 V) must be at least 1.085. Every sized design that keeps the
bands overlapping at the three corners gives about 0.8 to 0.9 (the attempts
below), because a fixed setting moves by about 1.8 between the two corners
while the bands and the window together span only about 1.4 at one corner
(mismatch run, nominal corners). The three recorded
attempts, each with the best top at slow_cold that still met band 0 at
fast_hot and the overlap at every corner:

.. table:: Attempts on coverage_high at slow_cold.

   ======  ==============================================================  ======================  =============================
   Run     Design                                                          Top at slow_cold, GHz   Source
   ======  ==============================================================  ======================  =============================
   1       no holders, gate 0.6/1.8 um, poly 2.3 kohm (tune_first)         2.34, weak bands fall   trials
                                                                           at fast_hot
   2       holders, 2.5/7.5 um inverters, 1.5 fF buffer copy, search       1.97                    development run, 48 designs
           over gate 0.42 to 0.84 um and poly 1 to 2.3 kohm
   3       holders, 4.5/13.5 um inverters, 5.5 fF buffer copy, search      1.98                    development run, 24 designs
           over gate and poly
   4       run 3 built, with drivers, bias and bank                        1.821                   mismatch run
   ======  ==============================================================  ======================  =============================

The row stays pending with its best figure. Without holders the top reaches
2.8 GHz (trials), but then the weak bands at fast_hot fall with VCTRL, which fails
kvco, band_overlap and coverage_low instead. Holders are kept because they
lose one row where the alternative loses three.

2. Ring core
============

2.1 Gate driver
---------------

The first driver used 96 um PMOS mirrors. At a control current of a few
microamps their gate node charged in tens of nanoseconds, and a VCTRL step
from 0.2 to 0.6 V took 40 ns to settle (tables, a ring_law run that failed
its settling check). Fix: 32 um mirrors. A mirror left with no current below
the transconductor's threshold then turned off in weak inversion, and VCP
crept up for more than 50 ns after VCTRL fell from 1.6 to 0.2 V (development
run), which failed the tuning testbench's settling check. Fix: a trickle of a
few microamps through eight long devices in series, which lifts VCN at
0.2 V to 0.07 to 0.27 V, where the gate does not yet conduct (tables,
interstage.csv).

The transconductor starts at its threshold, about 0.45 V, and runs out of
headroom near 1.2 V, so the law is flat from 0.2 to 0.45 V and VCN ends
0.16 V below VDD at slow_cold (tables, interstage.csv), short of the 0.1 V that RebandRing architecture
(section 3) asks. The gate therefore does not start to conduct at 0.2 V. A
complementary input pair would cover the whole range. It was not built,
because kvco is met with margin and coverage is not set by the window.

2.2 Power-down state
--------------------

The asymmetric state of the architecture (stage 1's output pulled low, TAP
held high, TAIL released) conducts. Stage 1's NMOS, gated by TAP, and stage
3's NMOS, gated by stage 2's high output, join the low and the high node
through the shared TAIL. In an odd ring with a shared tail every state with
one output held low does this. Fix: all three outputs are pulled high by
identical devices, TAIL floats up behind the NMOS and no path conducts. TAP's
pull-up is released only once TAIL has fallen below about 1.2 V, so stages 1
and 2 move first and the ring starts from one edge. wake_up covers it at
every corner. start_up counts the first full-swing cycle at OUT, which comes
before the ring runs (section 5 of the README).

2.3 Mirror leakage in power-down
--------------------------------

The driver's low-threshold PMOS mirrors leaked 19 uA at fast_hot with their
sources on VDD (development run of the powerdown testbench). Fix: a 64/0.18
um switch cuts their common source, 0.125 uA after the fix (sign-off run).

2.4 Buffer copies
-----------------

signoff requires every cell to hold the subcircuits it uses, so ring_core
cannot instantiate the buffer's input network from output_buffer.spice. The
dummies are a device-for-device copy (ring_dummy), and tests/test_cells.py
fails when the two differ.

3. Band bank and bias
=====================

3.1 Legs leaked through the band switches
-----------------------------------------

With a band pin high in power-down the band switches stay on, TAIL floats up
and legs at VBN = 0 with L = 0.3 um leak. The macro drew 19 uA at fast_hot
(development run of the powerdown testbench). Fix: every leg has a second
switch on EN, and the replica and the detector have the same pair, so the
units still match the replica.

3.2 Leg device
--------------

The 0.7/0.5 um leg of the first cut needs a VGS above VDD to carry 20 uA at
0.1 V at slow_hot (ss, 1.62 V, 85 C, development run). Fix: 0.6/0.3 um, VBN
1.22 V there (crossings run, mirror).

3.3 Conductance follows the poly, not IBIAS
-------------------------------------------

VBC is a cascode diode over a poly resistor, so the replica drain sits at
IBIAS times XRES and the leg conductance follows 1/XRES: the drain is
0.105 V at fast_hot and 0.130 V at slow_cold (corner run, mirror). At
fast_hot the low resistor corner made the legs 6% stronger, and band 0 rose
to 2.44 GHz (development run). XRES was lengthened from 44 to 50 um, which
brought band 0 to 2.324 GHz there (mismatch run). Section 9.12 replaces the
single replica branch with two in series over 128 um of XRES.

3.4 Bias mirror
---------------

The first bias mirror took VBN from a flipped voltage follower, because a
PMOS source into VBN had too little headroom with the 0.7/0.5 um leg. Its
integrating node overshot VBN by 34 to 157 mV (development runs of the
mirror testbench, as are the figures below). With the lower VBN of the
0.6/0.3 um leg the plain form of the architecture works: VBN on the cascode
drain, fed by a self-cascoded PMOS copy of IBIAS. The kick compares a leg
against a poly reference under cascodes on VBC and fades out on level, so it
ends below the final VBN with no overshoot (corner run, mirror).
Other failures met there: an on/off kick always overshot by its comparator
delay, a detector that needed the mirror settled read low while VBC rose,
switching the detector off dipped VBC by 16 to 46 mV until its cascodes were
isolated first, and low-threshold kick devices leaked so the kick never ended
at fast_hot.

3.5 Mismatch of the bias
------------------------

Every unit takes its gate voltage from one replica loop, so a mismatch there
moves every band together. In the mirror testbench with five fixed-seed
samples at typical (development run), the current of the base legs spreads
by 6% sigma, the replica drain by 13 mV sigma about 0.12 V, and the bench's
own IBIAS mirror by 2.7%. Overlap holds because the bands move together, but
band 0 at 0.2 V at fast_hot, the setting that the tail limits most, spreads
by 4% sigma (mismatch run), and coverage_low has only 1.2% of margin there.
Section 6.2 gives the attempts, and section 9.12 the bias as now built.

4. Output buffer
================

4.1 Input load above 1.5 fF
---------------------------

The input network presents 4.40 fF at slow_cold, 4.24 fF at typical and
3.85 fF at fast_hot (buffer run), against the 1.5 fF that DR-33 asks. Three
attempts were made (development runs of benches/buffer.sp).
A generic poly feedback line loads GATE like a transmission line, about
84 uS and 5.5 fF at 2.45 GHz whatever its length, which gave 6.1 fF. A
res_high_po line and a first stage of minimum low-threshold devices gave
4.4 fF. A replica bias, an NMOS-only input and a line from the first stage's
output were lighter but lost the duty at slow_cold. The floor is set by the
smallest MIM the kit's generator draws (2 x 2 um, 11 fF at slow_cold), the
bottom-plate and wire estimates (0.9 fF alone) and one minimum inverter
(1.8 fF with an ideal bias). The copies cost the ring about 8% of its speed
at slow_cold (development run), which section 1.4 includes. The figure stays in
signoff/pending. The feedback time constant is 1.12 ns at slow_cold with the
resistors high (buffer run), within the 3 ns that DR-20 allows.

4.2 Other buffer failures
-------------------------

These were found in development runs of benches/buffer.sp. Feedback from the
first inverter's output left that stage a gain near 1, so a separate bias
finger drives the line. Standard devices at their threshold
carry 0.33 uA at slow_cold, so the small-signal stages are low-threshold. A
feedback switch at mid-rail measured 3.7 Mohm at slow_cold, so footers and
pull-ups gate power-down instead. Stages sized by ratio sat 180 mV off
centre, so each stage is a repeat of the first.

5. Testbenches and measurement
==============================

5.1 Settling after a step
-------------------------

The edges and tuning testbenches read windows that were still moving after a
band change or a VCTRL step (halves differing by 0.10 to 0.22%, development
run). Causes: the driver's slow recovery from below its threshold (section
2.1) and the bias settling after the enable edge. Fixes: the trickle, the
first window moved to 100 ns after enable, and a settle time of 25 ns for
every step of edges and tuning, and 6 ns for the fine steps.

With 25 ns on every one of its 64 coarse steps the tuning testbench ran for
more than 20 minutes at typical and fast_hot, and was stopped by its time-out
(a corner run before this change). The settling of every coarse step was then
read from the typical and slow_cold records. Taking as settled a window of
8 ns whose halves agree within 0.05% and whose mean is within 0.1% of the
step's final frequency, a band change (VCTRL from 1.6 to 0.2 V) needs 12 to
16 ns, the steps to 0.4 and 0.6 V need up to 10 ns, and the rest 2 to 6 ns.
The first band after enable needs more, because the bias still moves by
0.5% for about 30 ns. The coarse steps now wait 20 ns after a band change,
14 ns below 0.6 V and 10 ns elsewhere, and the first step starts 100 ns
after enable. This cut the coarse pass from 2.11 to 1.30 us of running.

The fine pass then failed at fast_hot, where the first fine step of band 0,
read 60 ns after enable, still moved by 0.13% (development run).
Each fine run now reads its first step 120 ns after enable, as the coarse
pass does. A shorter wait between fine steps was tried on the records of
that run: with 4 ns the halves of the slowest window (band 0 at 0.35 V at
fast_hot) differ by 0.062%, and with 6 ns by 0.029%, so the fine steps keep
6 ns for margin against the 0.1% limit, and read over 4 ns instead of 5 ns
(0.056% at most on the same records).

The edges testbench was shortened the same way. Its records (corner run)
show that every step settles within 16 ns, except the first, band 0 at
0.2 V, which needs 19 ns at slow_cold. With steps of 28 ns (20 ns of settling
and an 8 ns window) from 100 ns after enable, the first window of one
slow_cold sample still moved by 0.104% (development run), because
the bias is still settling there. The first step now starts 120 ns after
enable, and every run of the mismatch run settles.

5.2 Time step and accuracy
--------------------------

The testbenches bound the step by the truncation error with ``trtol=1``.
The ngspice default of 7 read a ring period at typical 2.5% long against a
run with a 2 ps step limit, and ``trtol=1`` reads it 0.3% long (development
run, 20 periods in band 7 at 0.9 V). Every frequency in these notes therefore
reads about 0.3% low. ``trtol=1`` takes about 75 time points per nanosecond
of running ring, which sets the CPU time of every testbench.

5.3 Other testbench failures
----------------------------

These were found in development runs. A fixed 10 ps step made 1 us of idle
power-down cost as much as running, so
the testbenches use ``trtol=1`` with a 1 ns step limit, except powerdown,
where 1 ns steps rang on the supply current by 13 uA and it keeps 50 ps.
``alter`` refuses a staircase of 1,000 numbers, so the fine pass runs once
per band. The output load inverter of 3.0/1.5 um took 13 fF of gate charge
per volt, so it is 4.6/2.3 um (20 fF). The measurement code took no span when
no chain held 2.45 GHz, which voided coverage_low at slow_cold although its
figure is well defined. It now takes the nearest chain and prints
``chain_holds_channel``.

5.4 Design scripts
------------------

The trial rings read their frequency from 8 to 16 ns after start, and nothing
checked that the window had settled. Read again with a window that must hold
its period within 0.2%, from 12 to 24 ns, the weak tails at fast_hot came out
up to 3% faster (trials), because TAIL was still settling. Fix: the trials and
the ring tables share one settled-frequency check, and the trials run 24 ns.
The windows and the conclusions of section 1 did not change. ``make sizing``
crashed at its second corner because a per-band variable reused the name of
the interstage table. Fix: the variable was renamed.

6. Corners, mismatch and crossings
==================================

6.1 Rows at the three corners
-----------------------------

Section 5 of the README gives every row at typical, slow_cold and fast_hot.
coverage_high misses at slow_cold (section 1.4). Because no band reaches
the ISM band there, the tuning testbench prints no kvco at slow_cold, and
that row stays pending with coverage_high. Kvco is 0.626 GHz/V at typical
and 0.629 GHz/V at fast_hot (sign-off run), read from 189 and 92 fine steps.
Every other row is met at the corners where the specification states it.

The tail legs keep VBN minus their threshold minus the TAIL peak at 0.094 V
at typical, 0.088 V at slow_cold and 0.098 V at fast_hot (sign-off run,
least over the bands), a little under the 0.1 V that the sizing table asks.
The legs stay in their linear region, and the shortfall is listed in
signoff/pending.

Other budgets of RebandRing architecture (section 5) were read from the same
runs. The bias draws 59.4 to 60.3 uA against 60 uA, VBN settles within 1 mV 17.6 ns
after enable at slow_cold against 40 ns, the IBIAS pin sits at 0.86 V at
slow_cold and VBN carries 0.072 to 0.075 pF (corner run, mirror). The supply
power of 2.73 mW (sign-off run) is over the 2.3 mW budget, though well
inside the 4 mW limit. VCN and VCP ripple by 27 to 46 mV and 57 to 86 mV
peak to peak while running (corner run), but their gain to frequency was not
measured, so the 0.1% budget is not yet judged. The VCTRL ripple at the pin
and the ring_core current were not measured. These are listed in
signoff/pending.

6.2 Mismatch
------------

The mismatch run takes five fixed-seed samples at each corner. The
worst sample of each row is given below.

.. table:: Worst sample per corner (mismatch run).

   ======================  ===========  ===========  ===========  =========
   Row                     typical      slow_cold    fast_hot     Limit
   ======================  ===========  ===========  ===========  =========
   coverage_low_mismatch   1.865 GHz    1.340 GHz    2.420 GHz    <= 2.35
   coverage_high_mismatch  2.493 GHz    1.779 GHz    3.231 GHz    >= 2.55
   band_overlap_mismatch   6.77%        5.69%        7.99%        >= 3
   ======================  ===========  ===========  ===========  =========

band_overlap_mismatch is met. coverage_high_mismatch misses at slow_cold in
every sample, as section 1.4 explains, and at typical in two samples, where
the nominal top has only 0.5% of margin. coverage_low_mismatch misses in
three samples at fast_hot (up to 2.42 GHz), for the reason of section 3.5.
Three attempts were recorded on it.

.. table:: Attempts on coverage_low_mismatch at fast_hot.

   ===  ==================================================  ================================================================
   Run  Change                                              Result
   ===  ==================================================  ================================================================
   1    XRES from 44 to 50 um (section 3.3), as built       band 0 at 0.2 V from 2.44 to 2.32 GHz nominal,
                                                            worst sample 2.42 GHz (mismatch run)
   2    Replica cascode and VBC diode each of four 2/1 um   replica drain spread unchanged (0.100 to 0.134 V), base leg
        devices, four times the area, to cut their offset   current spread from 6 to 9% sigma, VBN overshoot of 57 mV at
                                                            slow_cold (development run, mirror testbench with mismatch),
                                                            rejected
   3    XRES 54 um, every band lower                        worst sample 2.357 GHz, 2 of 5 still above 2.35 GHz at fast_hot,
                                                            and band 7 at typical falls to 2.531 GHz, which misses
                                                            coverage_high there (development run, edges), rejected
   ===  ==================================================  ================================================================


The row stays pending with its best figure, 2.420 GHz at fast_hot in the
design as built. It shares the cause of section 1.4: a shift of the bands
that covers the spread at fast_hot removes the top at typical, and the band
ratio cannot grow without losing the overlap at slow_cold.

6.3 Crossings
-------------

Each block's shortest testbenches were run once at the crossings of the
specification's ranges with ``make crossings`` (crossings run), which runs
edges, wakeup, powerdown, mirror and buffer at slow_hot (ss, 1.62 V, 85 C,
passives high), at fast_hot with 1.62 V (passives low), and at slow_cold and
fast_hot with the passives opposite the transistors. CI does not run it.

The figures are given below.

.. table:: Crossing corners (crossings run).

   ===============================  ============  =============  ===============  ===============
   Figure                           slow_hot      fast_hot,      slow_cold,       fast_hot,
                                                  1.62 V         passives low     passives high
   ===============================  ============  =============  ===============  ===============
   bands, GHz                       1.28 to 1.78  1.97 to 2.64   1.50 to 2.00     1.89 to 3.01
   least overlap, %                 8.98          7.17           5.01             4.89
   wake-up settling, ns             18.8          20.7           19.9             15.1
   frequency at 0.9 V, GHz          1.682         2.457          1.893            2.455
   swing, %                         98.5          97.2           98.2             98.5
   duty, %                          52.9          53.1           49.0             53.4
   power-down current, uA           0.027         0.102          0.024            0.125
   VBN, V                           1.224         1.198          1.205            1.094
   IBIAS pin, V                     0.78          0.73           0.86             0.73
   buffer input load, fF            4.49          3.84           3.75             4.61
   buffer bias time constant, ns    1.21          0.85           0.73             1.39
   ===============================  ============  =============  ===============  ===============

At the four crossings of this run, slow_hot, fast_hot at 1.62 V, and
slow_cold and fast_hot with the passives opposite the transistors, every
block works. The cold, high-supply crossings were not run. The failures and
what they became:

- The bands reach only 1.78 GHz at slow_hot and 2.00 GHz at slow_cold with
  the passives low, so coverage_high misses there as at slow_cold. They are
  the out-of-reach case of section 1.4 and are listed with it.
- At fast_hot with the passives high, VBC rises 9 mV and VBN 2.4 mV above
  their final values after the kick, where the other corners show no
  overshoot. The ring settles in 15.1 ns there, so this is listed as an
  exception and not mended.
- The buffer's input load stays above 1.5 fF at these four crossings
  (section 4.1).

7. Sizing print
===============

The print below is ``make sizing`` on the tables of this milestone (tables).

::


   ==============================================================================
   1. Band bank
   ==============================================================================
   base leg B = 6 units, band legs 1, 2 and 4 units, n = 2 leg devices a unit
   leg devices per band: 12, 14, 16, 18, 20, 22, 24, 26

   ==============================================================================
   2. Predicted bands, typical (1.8 V, 27 C)
   ==============================================================================
   VBN 1.257 V, leg threshold 0.577 V, interstage resistance at 1.6 V over 0.2 V 0.67

   band  legs  f 0.2 V GHz  f 1.6 V GHz  window   step  overlap %     m     k     r  slope /V  Kvco GHz/V  f 0.9 V GHz  TAIL peak V
   ----  ----  -----------  -----------  ------  -----  ---------  ----  ----  ----  --------  ----------  -----------  -----------
   0       12        1.879        2.185   1.163  1.039       11.3  1.36  0.38  0.35     0.322       0.625        2.092        0.453
   1       14        1.952        2.292   1.174  1.035       12.6  1.26  0.41  0.40     0.341       0.689        2.188        0.400
   2       16        2.020        2.393   1.184  1.021       14.8  1.18  0.44  0.43     0.359       0.752        2.279        0.354
   3       18        2.063        2.457   1.191  1.019       15.5  1.13  0.46  0.45     0.370       0.793        2.336        0.321
   4       20        2.103        2.518   1.197  1.012       16.7  1.08  0.48  0.46     0.282       0.610        2.361        0.292
   5       22        2.129        2.556   1.201  1.011       17.1  1.05  0.49  0.47     0.286       0.627        2.394        0.270
   6       24        2.153        2.592   1.204  1.010       17.5  1.02  0.50  0.48     0.291       0.644        2.425        0.251
   7       26        2.175        2.626   1.207                    1.00  0.50  0.49     0.295       0.660        2.454        0.233

   ==============================================================================
   2. Predicted bands, slow_cold (1.62 V, -40 C)
   ==============================================================================
   VBN 1.224 V, leg threshold 0.662 V, interstage resistance at 1.6 V over 0.2 V 0.76

   band  legs  f 0.2 V GHz  f 1.6 V GHz  window   step  overlap %     m     k     r  slope /V  Kvco GHz/V  f 0.9 V GHz  TAIL peak V
   ----  ----  -----------  -----------  ------  -----  ---------  ----  ----  ----  --------  ----------  -----------  -----------
   0       12        1.389        1.588   1.143  1.037        9.7  1.33  0.40  0.46     0.278       0.398        1.493        0.339
   1       14        1.440        1.660   1.152  1.033       10.9  1.24  0.43  0.49     0.294       0.437        1.555        0.300
   2       16        1.488        1.727   1.161  1.021       12.8  1.16  0.45  0.50     0.308       0.475        1.612        0.266
   3       18        1.519        1.771   1.166  1.019       13.5  1.12  0.47  0.52     0.318       0.500        1.649        0.241
   4       20        1.547        1.812   1.172  1.012       14.6  1.07  0.48  0.53     0.245       0.389        1.655        0.218
   5       22        1.565        1.839   1.175  1.011       15.0  1.05  0.49  0.53     0.249       0.401        1.676        0.202
   6       24        1.582        1.864   1.178  1.010       15.4  1.02  0.50  0.54     0.253       0.412        1.696        0.188
   7       26        1.598        1.887   1.181                    1.00  0.50  0.54     0.257       0.422        1.715        0.174

   ==============================================================================
   2. Predicted bands, fast_hot (1.98 V, 85 C)
   ==============================================================================
   VBN 1.260 V, leg threshold 0.503 V, interstage resistance at 1.6 V over 0.2 V 0.59

   band  legs  f 0.2 V GHz  f 1.6 V GHz  window   step  overlap %     m     k     r  slope /V  Kvco GHz/V  f 0.9 V GHz  TAIL peak V
   ----  ----  -----------  -----------  ------  -----  ---------  ----  ----  ----  --------  ----------  -----------  -----------
   0       12        2.352        2.737   1.164  1.043       11.0  1.40  0.33  0.26     0.265       0.654        2.668        0.615
   1       14        2.452        2.888   1.178  1.038       12.6  1.29  0.37  0.32     0.286       0.738        2.810        0.545
   2       16        2.546        3.033   1.191  1.022       15.3  1.19  0.40  0.36     0.305       0.821        2.945        0.484
   3       18        2.602        3.122   1.200  1.020       16.2  1.14  0.42  0.39     0.317       0.873        3.028        0.438
   4       20        2.655        3.206   1.208  1.012       17.6  1.08  0.45  0.41     0.313       0.912        3.079        0.397
   5       22        2.687        3.257   1.212  1.011       18.1  1.05  0.46  0.42     0.319       0.943        3.125        0.367
   6       24        2.717        3.305   1.216  1.010       18.5  1.03  0.47  0.43     0.325       0.972        3.169        0.340
   7       26        2.746        3.351   1.220                    1.00  0.48  0.44     0.330       1.000        3.210        0.315

   ==============================================================================
   3. Against the frequency plan
   ==============================================================================
   quantity                           corner        target          predicted  status
   ------------------------------  ---------  ------------  -----------------  ------
   band 7 at 1.6 V                 slow_cold   >= 2.75 GHz          1.887 GHz  missed
   band 0 at 0.2 V                  fast_hot   <= 2.20 GHz          2.352 GHz  missed
   driver ratio m, band 0            typical                             1.36
   k, band 7                         typical                             0.50
   r, band 7                         typical                             0.49
   window per band                   typical    1.1 to 1.6     1.163 to 1.207     met
   step between bands                typical                   1.010 to 1.039
   overlap of adjacent bands         typical        >= 6 %             11.3 %     met
   relative slope below 2.55 GHz     typical     <= 0.4 /V           0.370 /V     met
   Kvco inside 2.35 to 2.55 GHz      typical  0 to 1 GHz/V        0.594 GHz/V     met
   VBN - Vth - TAIL peak, band 0     typical      >= 0.1 V            0.226 V     met
   driver ratio m, band 0          slow_cold                             1.33
   k, band 7                       slow_cold                             0.50
   r, band 7                       slow_cold                             0.54
   window per band                 slow_cold    1.1 to 1.6     1.143 to 1.181     met
   step between bands              slow_cold                   1.010 to 1.037
   overlap of adjacent bands       slow_cold        >= 6 %              9.7 %     met
   relative slope below 2.55 GHz   slow_cold     <= 0.4 /V           0.318 /V     met
   Kvco inside 2.35 to 2.55 GHz    slow_cold  0 to 1 GHz/V            no band  missed
   VBN - Vth - TAIL peak, band 0   slow_cold      >= 0.1 V            0.223 V     met
   driver ratio m, band 0           fast_hot          >= 2               1.40  missed
   k, band 7                        fast_hot                             0.48
   r, band 7                        fast_hot                             0.44
   window per band                  fast_hot    1.1 to 1.6     1.164 to 1.220     met
   step between bands               fast_hot                   1.010 to 1.043
   overlap of adjacent bands        fast_hot        >= 6 %             11.0 %     met
   relative slope below 2.55 GHz    fast_hot     <= 0.4 /V           0.305 /V     met
   Kvco inside 2.35 to 2.55 GHz     fast_hot  0 to 1 GHz/V        0.654 GHz/V     met
   VBN - Vth - TAIL peak, band 0    fast_hot      >= 0.1 V            0.143 V     met
   band nearest 2.45 GHz at 0.9 V    typical   band 3 or 4  band 7, 2.454 GHz  missed

   Periods are interpolated in log(legs) from the ring on leg devices at the replica VBN.
   d is the period with each interstage network bridged by 1 ohm, a the rest at 0.2 V,
   r the interstage part at 1.6 V over a, m and k are d and a over band 7's d. Between
   0.2 and 1.6 V each band follows the measured law of the nearest leg count in
   ring_law.csv, scaled to its own ends.

8. Milestone 0.1
================

7.1 Ring core
-------------

7.1.1 VCTRL barely moves the frequency at a fixed tail current
..............................................................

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

7.1.2 The ring cannot reach 2.45 GHz with TAIL at 0.25 V or above
.................................................................

With the buffer-input dummies on stages 1 and 2 (about 14.5 fF effective
each) the three-stage ring topped out at 1.5 to 2.0 GHz with 400 uA in the
top band (development runs of the whole macro, band sweep at VCTRL 0.2 and
1.6 V). Cause: each inverter drives its dummy, the poly and the next
gate, and with TAIL at 0.3 V both devices see only 1.5 V of swing. Fix: the
interstage resistance was cut to 0.66 kohm, the gate to 0.42/0.84 um, the
inverter to 5.0/3.0 um, and the base leg raised from three to five units
(200 to 480 uA). Band 6 then gives 2.435 GHz at 0.9 V with TAIL at 0.177 V
in the wake-up testbench of the CI run of commit 11beb99, below the 0.25 V that the architecture budgets for the legs (DR-6).

7.1.3 Gate drivers held the gates fully on
..........................................

The first driver had a standing current branch (0.42/4 um at EN) feeding the
PMOS replica. It drew about 25 uA and put VCP at 0.48 V even at VCTRL = 0,
so the transmission gates were fully on across the whole range (development
run of the ring core, VCTRL swept at a fixed TAIL of 0.35 V). Fix: the
standing branch was removed, and the low-threshold input device with 24 kohm
of degeneration now moves VCP from 1.22 V at 0.2 V to 0.49 V at 1.6 V.

7.1.4 Poly resistance formula
.............................

The ring comment first gave 0.5 kohm for the 0.35 x 4 um poly. The kit
model divides by (w - 0.056), not (w + 0.056), and ngspice gives 656 ohm
(development run of the resistor alone, typical).
The comment was corrected.

7.2 Bias mirror and band bank
-----------------------------

Figures in 2.1 to 2.5 are development runs of the mirror testbench with the
earlier three-unit base leg (``signoff sim`` with a development configuration
and ``--schematic``). Section 5 gives the same testbench on the committed
netlist.

7.2.1 Unit ratio 1.011 to 1.025 with a half-width reference
...........................................................

The kit shifts the threshold with drawn width, so a device of width W and
one of W/2 do not mirror 2:1. Fix: each unit is two copies of the reference
half-leg, and the ratio is 0.998 to 0.999 at every corner.

7.2.2 IBIAS starved at slow_cold
................................

The bench PMOS mirror (8/2 um) delivered only 9.6 uA at ss, -40 C. Fix:
bench devices 20/1 um. A standard-threshold cut switch, whose source sits at
VBN (0.77 V), was then almost off from body effect. Fix: the cut switch is a
low-threshold device (nfet_01v8_lvt 4/0.5 um).

7.2.3 Power-down leakage of the kick device
...........................................

The kick PMOS at L = 0.15 um leaked about 48 nA/um at fast_hot, giving
155 nA for the bias mirror. Fix: L = 0.5 um, 38 nA.

7.2.4 VBN and VBC settling with ringing
.......................................

VBN and VBC took 27 and 33 ns at slow_cold. After the kick, VBC sagged
because the PMOS mirror gate starts at VDD, and the starved input cascode
let IBIAS push VBN up. Fix: the mirror gate is pulled down during the kick,
and the VBC branch runs at 30 uA through a 1:3 mirror. Settling is now 16
and 20 ns at slow_cold. A larger source device (2 x 20/1 um) was tried for
headroom and reverted, because settling grew to 40 ns.

7.2.5 Legs slightly low at TAIL 0.25 V
......................................

At TAIL = 0.25 V the legs are 1.9% low at fast_hot (0.5% at slow_cold). The
source runs at gm/ID of 14 to 16. This stands, and is now dominated by the
lower TAIL of section 1.2.

7.2.6 VBN ripple above 0.5 mV in the running macro
..................................................

In the wake-up testbench of the CI run of commit 11beb99, VBN ripples by
0.57 mV at typical, 1.40 mV at slow_cold and 0.06 mV at fast_hot over the
last fifth of the record, so it never holds the 0.5 mV of DR-12 at the first
two corners. Cause: TAIL ripple couples into VBN through the legs, and at
slow_cold the legs sit in triode with TAIL at 0.06 V. It is not fixed yet.
The wake-up row is still met (30.6 ns at slow_cold), and the testbench
reports the ripple instead of a settling time.

7.3 Output buffer
-----------------

Figures are development runs of the buffer block testbench, with TAP
emulated by a source through 1 kohm.

7.3.1 Duty 64% and swing 89.6% at typical
.........................................

The lumped 15 fF estimate of the feedback poly loaded the first inverter's
output. Fix: the 25 kohm feedback is four strips with the substrate estimate
spread along it.

7.3.2 Power-down 246 nA at fast_hot
...................................

Devices that are off in power-down leak about 30 nA/um at L = 0.15 um at
ff, 85 C. Fix: those devices use L = 0.18 um, 2.2 nA.

7.3.3 slow_cold dead after the leakage fix
..........................................

The feedback switch at the inverter output saw the full swing, and its
unequal on-resistance rectified it, moving the bias 0.2 V off the threshold.
Fix: the switch sits at the middle of the feedback strip.

7.3.4 Duty 18 to 32% at slow_cold
.................................

The first inverter was too weak at ss, 1.62 V, -40 C. Fix: first inverter
5.0/1.5 um, and P/N ratios set stage by stage. A lighter input network
(20 fF coupling, 2.5/0.75 um) was tried to unload the ring and failed at
slow_cold, so it was reverted.

7.4 Benches
-----------

7.4.1 Band search state lost between runs
.........................................

In the wake-up and power benches every ``tran`` opens a new plot, and
vectors made with ``let`` after a run were not visible to the next command.
Fix: the search state is kept in the const plot and passed across runs in
shell variables.

7.4.2 Runs four times slower than needed
........................................

A 5 ps step bounded the maximum step, so every run kept 200 points per
period. Fix: 10 ps (50 ps in the power-down bench, which idles).

7.4.3 Sign-off voided the slow_cold tuning and wake-up figures
..............................................................

In the first whole sign-off run (commit 021bede) the measurement code raised
at slow_cold, so kvco, start_up, wake_up, output_swing and output_duty had no
figure there. Two causes. No band reaches 2.35 GHz at slow_cold, so the
tuning gain had no window to judge, and VBN never held 0.5 mV, which voided
the wake-up figures although VBN settling is only a diagnostic. Fix: when no
band reaches 2.35 to 2.55 GHz the steepest slope of the nearest band stands
in for the gain, with ``kvco_ism_windows`` printed as 0, and the wake-up
testbench reports ``vbn_ripple_mv`` and gives ``vbn_settle_ns`` only when
VBN holds 0.5 mV over the final fifth of the record. Both cases have tests.

7.4.4 Mirror testbench missed the new units
...........................................

The five-unit base leg added units 11 and 12, which the mirror testbench did
not read. Fix: the testbench prints all twelve ratios and takes its minimum
and maximum over them.

7.5 Mirror testbench record
---------------------------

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


9. Drawn core
=============

9.1 Floorplan
-------------

vco_core is drawn by layout/vco_core.py (``make layout``), which reads every
device size from cells/ring_core.spice and cells/band_bank.spice, so the
drawing follows the netlist and LVS checks the wiring. From the bottom, the
cell holds the band bank, the three ring stages, the buffer-input dummies'
couplings, an NMOS and a PMOS row with the gate driver, the power-down logic
and the dummies' PMOS, a row with the trickle chain and the dummies' NMOS,
and a row of poly resistors for the driver and the dummies. Outside the ring
stages, every row routes through met2 tracks beside it, one per net, and
met3 spines join the tracks of a net in different rows.

The band units stand in one row in common-centroid order (dummy, base 1 to
4, band 2, base 5, band 2, band 1, band 0, band 1, band 2, base 6, band 2,
base 7 to 10, dummy, with ten base units since section 9.12), so each
group's centroid is the row's centre, inside a closed substrate guard ring.
Each ring stage is a cell of its own, and the three are placed by the same
code 7.6 um apart. In a stage the NMOS
stand under the PMOS, and the drains and outputs cross the 3.9 um gap
between them in straight met1. The gap holds the stage's drain bus and the
three ring links in met2. Every link spans the three stages between a drain
bus and a VSS shield at the same spacing, so link k carries stage k's output
to stage k+1 over the same length for every k. The inverter's three PMOS
fingers and its NMOS share one gate poly, contacted once at the west end of
a bar under the fingers. TAIL is a 1 um met2 strap under the stages, joined
to the bank's TAIL strap by one 1 um met3 strap per stage. The dummies'
couplings sit over the stages, each on a met3 riser from its stage's drain
bus, and TAP has the same riser and top-plate wire, labelled where the
buffer's coupling attaches at the level above.

The drawing departs from the plan in three places, each written beside the
device in the netlist. Each stage's interstage resistor is drawn in its own
stage cell, as two 3 um strips in series hanging from the gap, and not with
the other two in one array with dummies: an array had to be reached by
tracks across the stages, which cost the most capacitance in the first
attempt of section 9.2, while in its own cell every resistor has the same
neighbours and the same short wiring. Long resistors are strips in series
(the driver's loads ten of 16.7 um, its degeneration four of 9.5 um, the
dummies' 32 um strips two of 16 um), which LVS merges into the netlist's one
device. The large transistors are fingers, each an instance of its own: the
ring PMOS three of 4.5 um, the driver's supply switch eight of 8 um, its
mirrors four of 8 um each and its NMOS two of 8 um. Where fingers share a
strip, the netlist gives each finger half of it in ad, as, pd and ps.

The cell measured 11,057 um2 in this drawing (core run of c8bee11) and
measures 13,781 um2 with ten base units (core run), against the 5,000 um2
that the plan budgets, and stays in the budgets row of signoff/pending.

9.2 Extraction takes a quarter of the ring's speed
---------------------------------------------------

The schematic carried an estimate of 2 fF of wire on each ring node, and
DR-33 asked for 1.5 fF. The drawn ring carries several times that, and the
stage wiring was drawn three times. The table gives band 7 at VCTRL 1.6 V
on an ideal bias: development runs of the core testbench for the first two
drawings, and the core run of c8bee11 for the third, as built.

.. table:: Wiring capacitance on the ring nodes and the top frequency, per drawing.

   ======================================  ==============  ==============  ============
   Drawing                                 links (fF)      drains (fF)     top (GHz)
   ======================================  ==============  ==============  ============
   1, channel rows, full-width tracks      39.0 to 39.7    25.1 to 27.4    1.08
   2, channel rows, tracks cut to stubs    19.8 to 25.4    17.5 to 19.7    1.43
   3, stacked stage cells, links in gap    9.40 to 9.60    11.04 to 11.63  1.89
   ======================================  ==============  ==============  ============

In the first drawing every ring net ran in four channels joined by spines
across both rows, and adjacent ring tracks coupled to each other. Shortening
the tracks halved the load but left the link from stage 3 back to stage 1
twice as long as the others, 28% apart. The stacked cells of the third
drawing, as built, bring the links to 2% of each other and each node to a
quarter of the first drawing. About 70% of a link's wiring is coupling to
the other links and to the drain buses in the gap, and the largest part of a
drain's, about 30%, is coupling to the VDD strips between the PMOS fingers
(development run of the third drawing).

Even so, each node carries about 10 fF of wire, about a quarter of its total
load, and the whole window moves down by about a quarter: at typical the
bands span 1.335 to 1.898 GHz (CI run of c8bee11) against 1.788 to 2.562 GHz on the
schematic with estimates. coverage_high fails at every corner, and at
fast_hot it falls short by 1.1% (band 7 at 1.6 V, 2.521 GHz).

9.3 Resizing tried against the extracted loads
----------------------------------------------

Before any netlist changed for good, the drawn core was resized in place and
run on the core testbench and on the same deck with band 0 at 0.2 V
(development runs). coverage needs band 7 at 1.6 V at typical above about
1.1 times band 0 at 0.2 V at fast_hot.

.. table:: Top at typical and bottom at fast_hot, extracted core, GHz.

   ====================================  =========  ===========  =======
   Change                                 top        bottom       ratio
   ====================================  =========  ===========  =======
   as drawn                              1.892      1.749        1.08
   gate and holders twice as wide        1.623      1.362        1.19
   gate and holders half as wide         2.043      2.034        1.00
   ring PMOS 9 um instead of 13.5 um     1.888      1.791        1.05
   VBN 0.13 V higher                     1.960                   
   VBN 0.28 V higher                     2.003                   
   gate halved and poly 9 um             1.794      1.780        1.01
   ====================================  =========  ===========  =======

The tail and the inverter barely move the top: stronger legs and a smaller
PMOS change it by 1 to 6%. The top is set by the gate's own resistance and
capacitance together with the holders, which double the gate's capacitance,
so a wider gate widens the window and slows the ring, and a narrower one does
the opposite. No change tried meets both ends, and none was kept. The next
step is to take the extracted loads, about 10 fF on each node, into the
ring-with-tail table and redo the frequency plan of architecture section 4
before resizing (frequency_plan stays pending). The holders, which fixed the
falling law of DR-34 on the schematic, are the first suspect.

9.4 Schematic to extraction, per band and corner
-------------------------------------------------

The table gives, for each band, the shift of its frequency at VCTRL 0.2 and
1.6 V from the schematic without wire estimates (schematic edges run) to the
extracted core (CI run of c8bee11). The netlist LVS compares has no wire-load
capacitors, so this shift is the whole wiring.

.. table:: Extracted band ends in GHz (CI run of c8bee11), with the shift from the schematic without wire estimates (schematic edges run).

   ====  ==============  ==============  ===============  ===============  ==============  ==============
   band  typical 0.2 V   typical 1.6 V   slow_cold 0.2 V  slow_cold 1.6 V  fast_hot 0.2 V  fast_hot 1.6 V
   ====  ==============  ==============  ===============  ===============  ==============  ==============
   0     1.335 (-35.8%)  1.475 (-37.7%)  0.935 (-38.6%)   1.021 (-40.1%)   1.775 (-33.9%)  1.983 (-35.9%)
   1     1.416 (-35.4%)  1.586 (-37.4%)  0.991 (-38.2%)   1.096 (-39.8%)   1.875 (-33.6%)  2.127 (-35.6%)
   2     1.476 (-35.2%)  1.671 (-37.1%)  1.034 (-37.9%)   1.154 (-39.5%)   1.949 (-33.4%)  2.237 (-35.4%)
   3     1.521 (-35.0%)  1.737 (-36.9%)  1.068 (-37.7%)   1.201 (-39.3%)   2.005 (-33.2%)  2.321 (-35.2%)
   4     1.557 (-34.9%)  1.790 (-36.8%)  1.095 (-37.5%)   1.238 (-39.0%)   2.048 (-33.1%)  2.388 (-35.0%)
   5     1.586 (-34.7%)  1.833 (-36.6%)  1.116 (-37.4%)   1.269 (-38.9%)   2.083 (-33.0%)  2.441 (-34.9%)
   6     1.610 (-34.6%)  1.868 (-36.5%)  1.135 (-37.3%)   1.296 (-38.7%)   2.111 (-33.0%)  2.485 (-34.8%)
   7     1.630 (-34.6%)  1.898 (-36.4%)  1.150 (-37.2%)   1.318 (-38.6%)   2.134 (-32.9%)  2.521 (-34.7%)
   ====  ==============  ==============  ===============  ===============  ==============  ==============

The core run of c8bee11 reports 625.5 fF of wiring capacitance in all of vco_core,
of which each ring link carries 9.40 to 9.60 fF, each drain 11.04 to 11.63 fF, TAIL
33.6 fF and VBN 27.8 fF.

9.5 Testbench windows on the extracted core
-------------------------------------------

On the extracted core band 0 at 0.2 V runs at 0.93 GHz at slow_cold, and in
the second drawing it ran below 0.75 GHz, where a 4 ns half window holds two
periods and measure.py rightly refused it. After a band change the slow_cold
windows also moved by 0.103 to 0.107%, just over the 0.1% settling test, and
a 12 ns window right after enable at slow_cold moved by 0.136% (development
runs). The edges testbench now reads 12 ns windows after 24 ns of settling,
in 36 ns steps from 140 ns after enable. The tuning testbench reads 10 ns
coarse windows from 150 ns after enable, with 26 ns of settling after a band
change. Both then settle in every run at slow_cold, with and without
mismatch (development runs).

9.6 Planted layout fault
------------------------

tests/faults/dummy_unit_gate_on_vbn.patch makes the layout script draw the
gates of the two row-end dummy units to the VBN track instead of VSS, an
error this row could really carry, since the dummies are the only units
whose gates leave VBN. The vco_core configuration rebuilds the layout on the
patched copy and lvs catches it (core run of c8bee11). The circuit fault of milestone
0.2 part 1 now patches the netlist and the layout script together, because
the sign-off simulates the drawn core, and power_down still catches it (CI
run).

9.7 Failures while drawing
--------------------------

Each of these was found by DRC or LVS on a development drawing and fixed in
the script before the core run of c8bee11.

- Implants drawn per device left 0.02 um gaps between neighbours (nsdm.1
  and psdm.1). Fix: one implant per row, and low-threshold implant bridged
  across the gap between two such devices.
- The met3 spines carried no via2 where they were narrower than 0.4 um, so
  every bias line was open between rows. Fix: at least one via2 on every
  crossing of the spine's own track.
- Series strips of different lengths were joined at the pad of the second
  strip only, which left the dummies' feedback chains open. Fix: a joint
  that runs along the gap between the two strips to both pads.
- The west end of the inverter's gate bar lay 0.07 um from the pull-up's
  gate (poly.2), and the staggered gate contacts of the transmission gates
  were 0.24 um apart in NPC (npc.2). Fix: the bar 0.15 um lower, and the
  contacts staggered by 0.7 um.
- The extracted netlist names inner nets flat (xring_vcn for xring.vcn), so
  the wake-up testbench lost its VCN and VCP probes. Fix: the testbench
  probes the extracted names, and the crossings configuration also runs the
  drawn core.

9.8 Frequency plan against the extracted loads
----------------------------------------------

The resizing of section 9.3 was repeated on the extraction itself (``make
extracted``, rebandring/extracted.py), on the core as built with eight base
units. Each trial edits a copy of the extracted netlist that the core
testbench ran at a corner, so the drawn wiring stays while the holders, the
gate, the inverters, the poly and the number of base units change. The
wiring factor scales every extracted capacitor on a ring node and stands for
a redrawn stage. The inverter trials also raise VBN by 0.2 V, so that the
tail keeps its share of the period. The table gives the top at typical and
slow_cold, band 0 at both ends of VCTRL at fast_hot, the overlap of band 0 at
1.6 V with band 1 at 0.2 V at fast_hot, where the step between them is
largest, and the reach, which is the top at typical over band 0 at 0.2 V at
fast_hot. Coverage at typical and fast_hot together needs a reach of at
least 2.55 / 2.35 = 1.085 (extracted trials).

.. table:: Resizing trials on the extracted core, GHz (extracted trials).

   ==============================  ==========  ============  ==============  ==============  ===========  =====
   Trial                           typical, 7  slow_cold, 7  fast_hot, 0     fast_hot, 0     overlap 0-1  reach
                                                             0.2 V           1.6 V           fast_hot
   ==============================  ==========  ============  ==============  ==============  ===========  =====
   as drawn                        1.939       1.348         1.920           2.227           12.8%        1.010
   no wire on the ring nodes       2.554       1.797         2.480           2.928           14.8%        1.030
   ring wire 0.6                   2.145       1.497         2.110           2.462           13.5%        1.016
   holders half                    2.146       1.504         2.216           2.453           7.7%         0.968
   no holders                      2.403       1.699         2.632           2.730           1.2%         0.913
   gate and holders 0.7            2.049       1.429         2.114           2.372           9.2%         0.969
   base of 4 units                 1.826       1.263         1.426           1.568           -2.6%        1.281
   inverters 1.5                   2.128       1.509         2.073           2.486           17.5%        1.027
   whole stage 1.5, poly 0.67      2.024       1.428         1.842           2.334           24.0%        1.098
   wire 0.6, holders half          2.403       1.692         2.476           2.742           7.9%         0.970
   wire 0.6, no holders            2.730       1.944         3.004           3.091           0.5%         0.909
   wire 0.4, holders half          2.556       1.806         2.630           2.913           8.0%         0.972
   wire 0.6, base 4                2.022       1.403         1.569           1.736           -2.0%        1.288
   wire 0.6, holders half, base 4  2.267       1.589         1.863           1.944           -7.2%        1.217
   wire 0.6, gate 0.7, holders     2.364       1.659         2.006           2.078           -7.8%        1.179
   0.35, base 4
   wire 0.4, gate 0.7, holders     2.528       1.781         2.145           2.223           -7.6%        1.179
   0.35, base 4
   wire 0.6, no holders, base 4    2.579       1.829         2.299           2.208           -14.0%       1.122
   ==============================  ==========  ============  ==============  ==============  ===========  =====

Even with no wire at all on the ring nodes, which no drawing can reach, the
top at typical is only 2.55 GHz. Four trials reach 2.55 GHz at typical.
Three of them speed up every band alike, so band 0 at fast_hot rises above
2.35 GHz as well and their reach stays between 0.91 and 1.03. The fourth,
with no holders and a base of four units, reaches 1.12, but its band 0 falls
with VCTRL at fast_hot and misses band 1 by 14%, which is the conflict of
DR-34 again. Smaller holders or a smaller gate lower the reach, because they
narrow band 0's window at fast_hot, and a base of four units raises it to
1.18 to 1.29 but opens a gap between bands 0 and 1. The only trial with both
a reach above 1.085 and the bands overlapping is the whole stage scaled by
1.5, whose top is 2.02 GHz at typical and whose VBN is 0.2 V higher than the
bias mirror gives. No trial comes within 23% of 2.55 GHz at slow_cold.

The rows of the top end therefore stay pending as out of reach with this
ring on the drawn core, after three attempts on the extracted core. The
table gives each with its best top at typical and slow_cold among the
designs that keep band 0 at fast_hot below 2.35 GHz and the bands
overlapping there.

.. table:: Attempts on coverage_high and top_frequency, extracted core.

   ======  ==========================================================  ================  ==========================
   Run     Attempt                                                     Best top, GHz     Source
   ======  ==========================================================  ================  ==========================
   1       three drawings of the stage wiring (section 9.2)            1.89 and 1.31     core run of c8bee11
   2       gate, holders, PMOS and VBN resized in place (section 9.3)  2.04 at typical,  development runs
                                                                       band 0 flat at
                                                                       fast_hot
   3       trials of this section                                      2.15 and 1.51     extracted trials
   ======  ==========================================================  ================  ==========================

None of the trials was built. The core with eight base units reached
1.939, 1.348 and 2.567 GHz at typical, slow_cold and fast_hot (core run of
d420e85), and with the ten of section 9.12 it reaches 1.982, 1.399 and
2.599 GHz (core run), the best figures of top_frequency. The same cause
leaves typical_frequency (1.864 GHz, CI run) and supply_power (no figure)
open, and kvco without a figure at typical and
slow_cold, since no band reaches the ISM band there.

The trials met three failures of their own. The extraction names a leg's
drain and source in either order, so a first cut that looked for TAIL as the
drain found only half of the legs and dropped too few units. It now takes
either side. The core testbench reads 40 periods between 40 and 80 ns, which
no band 0 at slow_cold completes below 1 GHz, so the trials read no band 0
at slow_cold and rely on the edges testbench for that corner. Finally,
signoff sim exits with 1 while top_frequency is missed, which stopped ``make
extracted`` before the trials, so the target ignores that status, and the
trials refuse a corner whose run left no netlist or a testbench that lacks a
line they edit.

9.9 Run time of the tuning testbench
------------------------------------

The tuning testbench at fast_hot took 1404 s in the CI run of c8bee11, most
of it in the 25 mV steps of the five bands that come near the ISM band, each
read in turn after its own short power-down. The testbench now runs as a
command (rebandring/tuning.py): one ngspice run does the coarse pass and
writes the step table, then each band with fine steps runs in an ngspice of
its own, and rebandring.measure reads the records as before. The seven fine
runs at fast_hot run side by side after the coarse pass, which took 601 s,
and together took 205 s, so the whole testbench took 806 s (CI run of
d420e85). Run
on the drawing of c8bee11, the split testbench gave exactly the figures of
that drawing's single deck (kvco 0.751 GHz/V and start_up 3.15 ns at
fast_hot, development run against the CI run of c8bee11).

9.10 Band overlap at slow_cold: eight base units
------------------------------------------------

On the drawn core with six base units, bands 0 and 1 overlapped by 2.94% at
slow_cold (CI run of c8bee11) and one mismatch sample by 1.52%. Going from
band 0 to band 1 adds one unit to six, a step of 6.0% at slow_cold, while
band 0's window there was only 9.2%. The base now has eight units, so band 1
adds one unit to eight. The bank row grows by two units, placed in the
common-centroid order dummy, base 1 to 3, band 2, base 4, band 2, band 1,
band 0, band 1, band 2, base 5, band 2, base 6 to 8, dummy. The step from
band 0 to band 1 at slow_cold fell to 3.2%, band 0's window grew to 11.7%,
and the least overlap became 7.86% at slow_cold, 9.39% at typical and 10.97%
at fast_hot, with 6.70%, 7.78% and 9.00% in the worst mismatch samples (CI
run of d420e85). Band 7 gets two more units as well, and coverage_high was
then met at fast_hot (2.578 GHz). The stronger base also lowers TAIL in band 0, so VBN
minus the leg threshold minus the TAIL peak grew from 0.087 to 0.167 V at
slow_cold, above the 0.1 V of the sizing table. The cell grew to
12,419 um2 (core run of d420e85). Section 9.12 takes the base to ten
units.

9.11 Crossings on the drawn core
--------------------------------

``make crossings`` was run on the drawn core with ten base units and the
two-branch replica of section 9.12 (drawn crossings run), with the
testbenches and corners of section 6.3: slow_hot, fast_hot at 1.62 V, and
slow_cold and fast_hot with the passives opposite the transistors. The
cold, high-supply crossings are not in this run. The row
band_overlap_mismatch_cold_high_supply holds their band overlap in CI. The
table gives the figures.

.. table:: Crossing corners, extracted core (drawn crossings run; slow_hot bands from a development run).

   ===============================  ============  =============  ===============  ===============
   Figure                           slow_hot      fast_hot,      slow_cold,       fast_hot,
                                                  1.62 V         passives low     passives high
   ===============================  ============  =============  ===============  ===============
   bands, GHz                       1.09 to 1.37  1.69 to 2.07   1.25 to 1.51     1.79 to 2.43
   least overlap, %                 12.34         10.19          8.48             15.85
   wake-up settling, ns             26.0          24.8           24.8             19.2
   frequency at 0.9 V, GHz          1.299         2.007          1.418            2.321
   swing, %                         99.3          98.4           99.4             98.8
   duty, %                          52.4          52.5           49.0             53.5
   power-down current, uA           0.033         0.121          0.025            0.146
   VBN, V                           1.256         1.199          1.215            1.124
   VBN and VBC overshoot, mV        0 and 0       0 and 0        0 and 0          0 and 0
   buffer input load, fF            4.49          3.84           3.75             4.61
   ===============================  ============  =============  ===============  ===============

At the four crossings of this run, slow_hot, fast_hot at 1.62 V, and
slow_cold and fast_hot with the passives opposite the transistors, the bands
overlap by 8.48% or more, and every testbench gives its figures but the
edges testbench at slow_hot, below. coverage_high misses at all four, as at
slow_cold and typical, which is the out-of-reach case of section 9.8. VBN
and VBC no longer rise above their final values after the kick. With eight
base units and one replica branch, VBC overshot by 8.6 mV at fast_hot with
the passives high (drawn crossings run of d420e85).

One testbench fails at slow_hot. After VCTRL falls from 1.6 to 0.2 V, band
7 still drifts by 0.103% between the two halves of the edges testbench's
read window, which opens 24 ns after the step, against the 0.1% settling
test, so the testbench gives no figures there. The drift follows only the
falls of VCTRL, while after each rise the frequency holds within 0.02% from
4 ns on, which points at the gate driver's slow recovery below its
threshold (section 2.1). The core with eight base units passed the same
test there (drawn crossings run of d420e85). With 36 ns of
settling and 48 ns steps every window settles, and the bands are those of
the table (development run). This case is listed in signoff/pending
(crossing_vctrl_step_settling).

9.12 Band overlap under mismatch at 1.98 V and -40 C
-----------------------------------------------------

The mismatch rows ran at typical, slow_cold and fast_hot only. At the
cold, high-supply crossings of the specification's ranges, 1.98 V and
-40 C with fast transistors and passives low or slow transistors and
passives high, bands 0 and 1 overlapped by 3.16% and 4.22% nominally and
by 1.13% and 2.59% in the worst of the five fixed-seed samples (row run of
603519f). The row band_overlap_mismatch_cold_high_supply now holds the
edges testbench to the band_overlap limit there.

Two causes met. At -40 C and 1.98 V the inverters are at their strongest, so
the tail sets most of band 0's period, and with eight base units the step
from band 0 to band 1 was 5.7% against a window of 9.1% with fast
transistors (row run of 603519f, the run without mismatch). Second, every leg took
its gate voltage from one replica branch whose drain sat at 0.09 V, the
difference between the VBC diode's and the replica cascode's gate-source
voltages over the drop of XRES. The bias spread script (``make bias``,
rebandring/bias.py) gives the leg conductance over 30 fixed-seed samples.
The same measurement with the mismatch of every device but one group
removed, the bank's legs included (``mult`` set to 1e8 on the other
instances, which the kit's models use only in the mismatch term), split
the spread at ff, 1.98 V and -40 C as follows (development runs).

.. table:: Leg conductance spread from each device group alone, ff, 1.98 V and -40 C, one replica branch (development runs).

   ======================================  ===========
   Devices with mismatch                   Sigma
   ======================================  ===========
   lower PMOS of the VBN and VBC feeds     10.7%
   replica cascode XCAS1, XCAS2            5.4%
   replica leg XREP                        3.9%
   VBC diode XVBCD1, XVBCD2                3.6%
   XRES                                    1.8%
   NMOS input mirror and cut switch        1.3%
   ======================================  ===========

The feeds lead because the drain voltage is the drop of the VBC feed's
current in XRES, while the replica carries the VBN feed's current, so the
leg conductance follows the ratio of the two feeds, and each feed's offset
also moves the cascode gate-source voltage against a drain of only 0.09 V.

The fix has three parts. The base has ten units instead of eight (bank
row dummy, base 1 to 4, band 2, base 5, band 2, band 1, band 0, band 1,
band 2, base 6, band 2, base 7 to 10, dummy). The replica is two leg
branches in series, each a copy of a leg with its two switches, with XRES
lengthened from 50 to 128 um, so the drain is 0.28 V at typical and the
lower branch sees about 0.12 V as a leg in the bank does. The lower PMOS of
the feeds and the mirror diode are 4/0.7 um instead of 4/0.35 um. XRREF
went from 58 to 116 um, so the detector leg, which spans the whole replica
drain, still trips below the final VBN. The table gives the bias spread
script on both designs (bias spread runs).

.. table:: Bias over 30 fixed-seed samples, one replica branch and eight base units (17d8d6d) against the design as built (bias spread runs).

   ===============  ==================  ==================  ==================  ==================
   Corner           VBN sigma, mV       leg sigma           overshoot, mV       settling, ns
   ===============  ==================  ==================  ==================  ==================
   typical          51.9 / 16.9         9.07% / 2.86%       23.6 / 0.0          31.5 / 21.8
   slow_cold        34.8 / 16.2         8.74% / 3.44%       5.4 / 0.2           23.5 / 20.7
   fast_hot         71.2 / 20.5         9.34% / 2.84%       22.4 / 0.0          43.6 / 25.3
   ff, 1.98 V,      50.9 / 15.9         11.85% / 3.64%      33.3 / 5.2          24.9 / 15.5
   -40 C
   ss, 1.98 V,      35.3 / 16.5         9.02% / 3.57%       35.4 / 0.2          22.3 / 17.3
   -40 C
   ===============  ==================  ==================  ==================  ==================

The overshoot and the settling are the worst sample's: the peak of VBN
above its final value after the enable edge, and the last time VBN lies
more than 1 mV from it. The new replica moves the nominal leg conductance
by +2.3% at typical, +12.7% at slow_cold, -3.0% at fast_hot, and +2.2% and
+12.9% at the two cold, high-supply crossings, because the stack's drain
runs deeper into the triode region where the threshold is high. With both
changes band 0's step to band 1 is 2.9% against a window of 12.2% at ff,
1.98 V and -40 C without mismatch (development run of the edges testbench
on 51f17a1), and the row is met with 7.46% in the worst sample there and
11.56% with slow transistors (CI run).

Every other row holds where it held, and each figure of the top end rose.
In the CI run band_overlap_mismatch is 11.06, 10.14 and 11.78% at typical,
slow_cold and fast_hot, coverage_high 1.988, 1.402 and 2.610 GHz, its worst
samples 1.985, 1.398 and 2.607 GHz, and coverage_low_mismatch at fast_hot
2.082 GHz. top_frequency rose to 1.982, 1.399 and 2.599 GHz (core run).
Wake-up takes 21.3 to 24.6 ns, and VBN minus the leg threshold minus the
TAIL peak is 0.289 to 0.298 V over the three corners (CI run).

Two failures of the testbenches came with the change. The mirror testbench
still divided the base current by six units, left from before section
9.10, so base_leg_ratio read 1.33 on the eight-unit bank while the band
units read 0.99 (development run of the mirror testbench on 17d8d6d). It
now counts ten units and holds TAIL at the lower replica branch, and every
unit reads 0.986 to 0.999 of n times IBIAS (development run on 51f17a1).
The new row also lengthens CI to 2397 s, over the 30 minutes aimed at: its
five samples at fast_hot, 1.98 V and -40 C take 719 to 755 s each, twice
the other edges runs, and signoff starts them last, while the tuning
testbench at fast_hot now reads fine steps in all eight bands and takes
1501 s (CI run). No cure was tried, and ci_time is listed in
signoff/pending.

Four versions of the bias failed on the way, each on the kick, in the same
measurement over 30 samples (development runs):

- A replica of two chains of two leg branches, at the old drain of 0.1 V,
  kept the nominal conductance within 1.1% of the old design at every
  corner, but with the feeds unchanged VBN overshot by up to 86 mV in
  samples at ss, 1.98 V and -40 C. Raising XRREF to 62 and 66 um did not
  cure it.
- On that replica, lower feed devices of 8/0.7 um cut the conductance
  spread to 7.1% at ff, 1.98 V and -40 C, but slowed the mirror node, so
  VBC lagged while the kick charged VBN, and VBN still overshot by up to
  61 mV in samples. At 16/1.4 um the kick ended 31 to 39 ns after the
  enable edge instead of 12 to 16 ns.
- On that replica with 8/0.7 um feeds, a replica cascode and VBC diode of
  2/1 or 4/2 um, with or without the same change to the detector's
  cascodes, overshot by 29 to 373 mV without mismatch at its worst corner.
- The two-branch replica as built, with XRREF at 52 to 90 um, put the
  detector's level too close to the final VBN and overshot by 33 to 102 mV
  in samples at ff, 1.98 V and -40 C.

9.13 Figures read beyond their records
--------------------------------------

Three statements of the documents claimed more than their runs measured.

- start_up was given as the ring's start, in the results and in the design
  review (DR-30). The row counts the end of the first cycle at OUT that
  spans 10 to 90% of VDD, and OUT gives three or four such pulses before
  the ring runs. Cause: the row's name was read, not its records. Fix: the
  row's note in section 5 of the README gives the pulses and the time from
  which OUT runs continuously, read from the tuning and wake-up records of
  the CI run, and DR-30 takes the ring's run as its cover.
- The wake-up rows were given as met with no condition, although their
  testbench runs no mismatch sample and a detector leg that stays below its
  level leaves the kick to its timer. The timer's time had been stated in
  the bias mirror's comment with no run of the present detector behind it.
  Fix: the note beside the rows says that the figures are nominal and that
  such a sample is not shown, and the comment no longer gives a time.
- Sections 6.3 and 9.11 said that every block works at every crossing. Each
  crossings run covers four crossings and leaves out the cold, high-supply
  ones. Fix: both sentences name the four.
