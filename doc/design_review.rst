===========================
RebandRing design review
===========================

The architecture was reviewed against the specification before any design
work, and again after milestone 0.1, whose tuning law failed. Each finding
was shown with a failing case, and the architecture was fixed. The findings
and their numbers are those of RebandRing design review of the architecture.
The tables
below give, for each finding, the case, its severity, the fix as built and
the run or test that covers it with its result. The runs are those of
section 4 of the README. Sections 1 to 3 quote the schematic runs of commit
e100c7e, and section 4 the drawn core. A result marked pending is open in
signoff/pending or is covered by a later milestone.

1. Findings on the first plan
=============================

The first twelve findings were made on the plan of milestone 0.1. Several of
their fixes were replaced when the ring became voltage-mode (DR-13), and the
table gives each fix as it now stands.

.. table:: Findings DR-1 to DR-12.

   ======  ============================================  =========  ============================================  ====================================================
   ID      Failing case                                  Severity   Fix as built                                  Covered by, result
   ======  ============================================  =========  ============================================  ====================================================
   DR-1    Kvco 1.3 to 2.7 GHz/V where bands cross 2.35  blocking   Voltage-mode ring and gate driver (DR-13,     sign-off run, kvco 0.626 GHz/V at typical and 0.629
           GHz                                                      DR-14), Kvco read from 25 mV steps (DR-28)    GHz/V at fast_hot, met; no band in the ISM band at
                                                                                                                  slow_cold, pending with coverage_high
   DR-2    Span short and off-centre                     major      n = 2, B = 6 from the ring-with-tail table    corner run, coverage met at typical and fast_hot;
                                                                    (DR-26)                                       coverage_high 1.82 GHz at slow_cold, pending
   DR-3    Power-down state conducts through a poly      blocking   Every ring output pulled high, TAIL floats    corner run, power_down 0.125 uA at fast_hot, met
           link                                                     behind the NMOS, every static path gated
                                                                    (B-1)
   DR-4    Buffer cannot switch on TAP at fast_hot       blocking   MIM-coupled self-biased first inverter,       corner run, duty 49.7 to 53.1%, swing 98.1 to 99.0%,
                                                                    copies on stages 1 and 2                      met
   DR-5    Gate halves do not track                      major      VCN and VCP from one control current through  tables (interstage.csv), VCN and VCP at each corner
                                                                    equal mirrors
   DR-6    TAIL collapses at slow_cold in the top bands  major      Linear tail legs at a replica VBN (DR-13)     sign-off run, VBN minus threshold minus TAIL peak at
                                                                                                                  least 0.088 V
   DR-7    TAIL ripple takes the legs out of saturation  major      Superseded: the legs are linear and TAIL has  sign-off run, TAIL peak per band printed
                                                                    no capacitor (DR-13)
   DR-8    Reference diode lacks the unit switch drop    major      The replica leg has copies of both series     corner run, mirror: each unit 0.987 to 1.000 of n x
                                                                    switches of a leg                             IBIAS, met
   DR-9    measure.py accepts a truncated record         major      Intended stop, bands and steps checked        pytest cases for cut and truncated records, pass
   DR-10   CI time half the real figure                  major      CPU time per testbench recorded; tuning       README section 6, CPU time per run and CI wall time
                                                                    steps sized by their measured settling
   DR-11   Start-up budget summed to the limit           minor      Level-terminated kick, the ring does not      corner run, wake_up 16.1 to 21.0 ns, met
                                                                    wait for the bias
   DR-12   Bias settling stated in the wrong unit        minor      Superseded by DR-29: no ripple budget, at     corner run, ripple printed by the wakeup testbench
                                                                    most 0.2 pF on VBN
   ======  ============================================  =========  ============================================  ====================================================


2. Findings on milestone 0.1 and on the revised plan
====================================================

DR-13 to DR-25 were found by reading milestone 0.1 and running it again, and
DR-26 to DR-34 by arithmetic on the revised plan and by trial rings.

.. table:: Findings DR-13 to DR-34.

   ======  ============================================  =========  ============================================  ====================================================
   ID      Failing case                                  Severity   Fix as built                                  Covered by, result
   ======  ============================================  =========  ============================================  ====================================================
   DR-13   A current-fed tail fixes f x Q, so VCTRL      blocking   Linear tail legs at a replica VBN, no TAIL    sign-off run, windows of 1.11 to 1.20 at the three
           cannot tune                                              capacitor, 0.98 kohm of poly per stage        corners and no falling step pair inside the ISM
                                                                                                                  band, met
   DR-14   The gate drivers leave the gate nearly off    blocking   Driver from one control current, VCN 0.07 to  tables (interstage.csv): at slow_cold the gate never
                                                                    1.46 V and VCP 1.55 to 0.04 V at slow_cold    conducts at mid-swing (1158 ohm at 0.2 and 1.6 V);
                                                                                                                  partly open, design notes 1.1 and B-5
   DR-15   Tuning read a settling transient              blocking   DC steps of 0.2 V, 25 mV near the ISM band,   sign-off run; pytest cases for a falling law and an
                                                                    each read once its window halves agree        unsettled step, pass
   DR-16   Edges read bands before they settled          major      Windows start 20 ns after each step and 140   mismatch run, every window of 18 runs settled;
                                                                    ns after enable, halves within 0.1%           pytest case for a moving window, pass
   DR-17   Supply power accepted any frequency           major      Power testbench fails outside 2.45 GHz +-     corner run, 2.73 mW in band 7 at 0.988 V, met;
                                                                    0.5%, prints band and VCTRL                   pytest case off frequency, pass
   DR-18   The kick ended on delay and overshot          major      Proportional kick that ends on level below    corner run, mirror: kick ends 13.1 to 15.9 ns after
                                                                    the final VBN                                 enable, no overshoot, met; 9 mV on VBC at one
                                                                                                                  crossing (design notes 6.3)
   DR-19   Bias ripple reported on VBN alone             moderate   wakeup prints VBN, VBC, VCN and VCP ripple    corner run, VBN 37 to 38 mV, VBC 0.8 to 0.9 mV, VCN
                                                                                                                  27 to 46 mV, VCP 57 to 86 mV
   DR-20   Poly values from the wrong width formula      moderate   Every poly comment from l/(w - 0.056);        buffer run, 1.01 ns at typical and 1.12 ns at
                                                                    buffer time constant printed                  slow_cold, met
   DR-21   Swing counted overshoot                       moderate   Swing from the settled levels                 pytest case with overshoot, pass; corner run 98.1 to
                                                                                                                  99.0%
   DR-22   Wake-up only from the operating point         minor      wakeup runs, holds power-down 1 us, then      corner run, wake_up 16.1 to 21.0 ns, met
                                                                    wakes
   DR-23   Measurement passed broken records             major      Rules of RebandRing architecture, section 6   pytest cases for each class, pass; no listed miss
   DR-24   Ring too slow at slow_cold                    major      Buffer copies as light as built (4.2 to 4.4   corner run, coverage_high 1.82 GHz at slow_cold,
                                                                    fF)                                           pending
   DR-25   Decks name the kit by path                    minor      No deck carries a model line                  pytest test_committed_deck_schedule, pass
   DR-26   The replica fixes a unit near 5 kohm          blocking   Unit of n = 2 devices equal to the replica,   tables and sizing print, m 1.33 to 1.40; output_duty
                                                                    B = 6, every device its own instance          53.1% at fast_hot, met
   DR-27   Slow_cold shrinks every source of range       blocking   Band 7 top at slow_cold and band 0 bottom at  corner run, ratio 1.82 / 2.32 = 0.78 against 1.085
                                                                    fast_hot budgeted first (design notes 1.4)    needed; coverage_high pending after three attempts
   DR-28   Kvco peaks at the band bottom, 0.2 V steps    blocking   25 mV steps between 2.3 and 2.6 GHz;          sign-off run, peak Kvco per band printed; kvco met
           hide it                                                  relative slope predicted at most 0.37 per     at typical and fast_hot
                                                                    volt
   DR-29   A 1 mV VBN ripple budget breaks wake-up       major      No ripple budget, VBN capacitance and kick    corner run, mirror: 0.072 to 0.075 pF on VBN,
                                                                    residual printed                              residual 0.2 mV below the final VBN at slow_cold,
                                                                                                                  met
   DR-30   Symmetric power-down state can start in-      major      Not as planned: every output pulled high,     sign-off run, wake_up met at every corner; the
           phase                                                    TAP released last by the TAIL level (B-1)     ring's start is read in section 4
   DR-31   IBIAS pin has no compliance at slow_cold      major      IBIAS enters an NMOS diode                    corner run, mirror: pin 0.86 V at slow_cold (at most
                                                                                                                  1.22 V), bench current within 0.2%, met
   DR-32   Where the gate turns on and what sets the     measured   Confirmed by the tables: the gate turns on    tables (interstage.csv, ring_law.csv)
           span                                                     above 0.45 V and, at slow_cold, never at
                                                                    mid-swing
   DR-33   Little speed at slow_cold, buffer copies      blocking   Inverters 4.5/13.5 um, 0.98 kohm poly,        corner run, 1.82 GHz at slow_cold, pending; buffer
           take it                                                  copies of 4.2 to 4.4 fF; the 1.5 fF budget    run, 4.40 fF at slow_cold, pending
                                                                    was missed
   DR-34   Speed at slow_cold and tuning at fast_hot     blocking   Channel charge holders built; the speed half  trials, design notes 1.2 and 1.4; coverage_high
           conflict                                                 stays open                                    pending
   ======  ============================================  =========  ============================================  ====================================================


3. Changes made while building
==============================

The blocks depart from the revised plan where it failed in simulation. These
changes were checked by the testbenches, but they have not had the
independent review that an architecture change needs, so
architecture_review stays in signoff/pending.

.. table:: Departures from the plan, found while building.

   ======  ============================================  =========  ============================================  ====================================================
   ID      Failing case                                  Severity   Change                                        Covered by, result
   ======  ============================================  =========  ============================================  ====================================================
   B-1     The asymmetric power-down state of DR-30      major      Every output pulled high, TAP released by     corner run, power_down and wake_up met
           conducts through the shared TAIL                         the TAIL level
   B-2     Weak bands fall as the gate turns on (DR-34)  blocking   Channel charge holders on every ring node     sign-off run, every band rises
   B-3     A band pin high in power-down leaks through   major      A second series switch on EN in every leg     corner run, power_down 0.125 uA at fast_hot
           its legs                                                 and in the replica
   B-4     The driver mirrors leak 19 uA at fast_hot in  major      A supply switch on the mirrors                corner run, power_down; planted fault
           power-down (development run)                                                                           driver_supply_switch_always_on
   B-5     The driver does not reach the rails (DR-14)   moderate   Kept: the law is flat below 0.45 V and VCN    tables; kvco met, coverage not set by the window
                                                                    stops 0.16 V below VDD
   B-6     The replica drain follows XRES, not IBIAS     moderate   XRES sized at fast_hot for band 0             corner run, mirror: 0.105 to 0.130 V
   B-7     Bias mismatch moves band 0 at fast_hot by 4%  major      None found; three attempts in design notes    mismatch run, coverage_low_mismatch 2.42 GHz,
           sigma                                                    6.2                                           pending
   B-8     ring_core cannot instantiate the buffer       minor      A device-for-device copy, compared by a test  pytest test_cells.py, pass
           input network
   B-9     The plan feeds every driver from the bias     minor      Transconductor on VCTRL with its own poly     tables (interstage.csv), VCN and VCP at each corner;
           mirror; the built driver takes no reference              degeneration, so VCN and VCP follow the       not yet reviewed
           current                                                  poly, not IBIAS
   B-10    On the drawn core, bands 0 and 1 overlap by   major      Base of eight units instead of six (design    CI run, band_overlap 7.86% at slow_cold, 6.70% in
           2.94% at slow_cold (CI run of c8bee11)                   notes 9.10)                                   the worst mismatch sample
   B-11    Bands 0 and 1 overlap by 1.13% under          major      Ten base units, two-branch replica, feed      CI run, band_overlap_mismatch_cold_high_supply
           mismatch at ff, 1.98 V, -40 C (row run of                PMOS 4/0.7 um (design notes 9.12)             7.46%, met
           603519f)
   ======  ============================================  =========  ============================================  ====================================================



4. Findings that concern the layout
===================================

The drawn core (milestone 0.2, part 2) is where the findings on wire load,
matching and bias capacitance are tested, and where the drawing itself
departed from the plan. The table gives each with the run on the extracted
core.

.. table:: Findings tested on the drawn core, and layout departures.

   ======  ============================================  =========  ============================================  ====================================================
   ID      Failing case                                  Severity   Fix as built                                  Covered by, result
   ======  ============================================  =========  ============================================  ====================================================
   DR-33   Little speed at slow_cold, and extraction     blocking   Stacked stage cells with the links in the     core run, top_frequency 1.982, 1.399 and 2.599 GHz
           takes some back                                          gap, about 10 fF of wire per ring node        against 2.6 GHz; CI run, coverage_high missed at
                                                                                                                  typical and slow_cold; out of reach after three
                                                                                                                  attempts (design notes 9.8), pending
   DR-29   VBN capacitance at most 0.2 pF                major      Bank gates on one VBN track in the bank's     core run, 36.3 fF of wiring on VBN; CI run,
                                                                    own channel                                   wake_up 21.3 to 24.6 ns, met
   DR-30   Identical stages for a defined restart        major      Three stage cells placed by the same code,    core run of c8bee11, links 9.40 to 9.60 fF,
                                                                    links of equal length                         drains 11.04 to 11.63 fF; CI run, band 0 at 0.2 V:
                                                                                                                  OUT pulses three or four times, the ring runs
                                                                                                                  from 11.3 to 15.4 ns; wake_up met
   DR-26   Units alike so the band code scales           blocking   Units in one row in common-centroid order,    CI run, band_overlap 11.42% at slow_cold and
                                                                    dummies at both ends, guard ring; base of     7.46% in the worst mismatch sample at 1.98 V and
                                                                    ten units (design notes 9.12)                 -40 C, met
   L-1     An array of the three interstage resistors    moderate   Each stage's resistor in its own cell, two    core run, lvs met; design notes 9.1
           needs tracks across the stages                           strips in series with identical wiring
   L-2     The driver's 27.4 kohm loads are 167 um of    minor      Ten strips of 16.7 um in series, merged by    core run, lvs met
           poly                                                     LVS into the netlist's device
   L-3     A dummy unit drawn to VBN would match         major      Planted fault dummy_unit_gate_on_vbn          core run, faults, caught by lvs
           nothing in simulation, only in LVS
   ======  ============================================  =========  ============================================  ====================================================

5. Findings after milestone 0.2
===============================

The architecture was reviewed again on the drawn core. Its findings are
fixed in milestone 0.2 part 3, which brings the drawn core into the ISM band,
and in milestone 0.3 for the phase-noise estimate. None of their fixes is
built yet, and each stays open in signoff/pending. The last column gives the
test that the review names and where the design as built stands on it.

.. table:: Findings DR-35 to DR-44.

   ======  ============================================  =========  ============================================  ====================================================
   ID      Failing case                                  Severity   Fix as built                                  Covered by, result
   ======  ============================================  =========  ============================================  ====================================================
   DR-35   Wire takes a quarter of the top               blocking   Not built, milestone 0.2 part 3: at most 3    core run of c8bee11, 9.4 to 11.6 fF per ring node;
                                                                    fF of wire per ring node, short links         core run, top_frequency 1.982 to 2.599 GHz, pending
   DR-36   Channel charge holders take a fifth of the    blocking   Not built, milestone 0.2 part 3: holders      core run, top_frequency pending; CI run,
           top                                                      sized by channel area, least overlap          coverage_low 2.032 GHz and band_overlap 13.22% at
                                                                                                                  fast_hot, met
   DR-37   Buffer copies on stages 1 and 2 cost 7% of    major      Not built, milestone 0.2 part 3: copies and   core run, top_frequency pending; CI run, output_duty
           the top                                                  ring_dummy removed                            49.5 to 53.2%, met
   DR-38   The band plan spends its range on overlap     blocking   Not built, milestone 0.2 part 3: base set by  CI run, band_overlap 11.42 to 13.22%; frequency_plan
                                                                    the reach and the band 0 to 1 overlap         pending
   DR-39   Contact and gate poly resistance unseen       major      Not built, milestone 0.2 part 3: heads'       tuning and edges rows of the CI run, without it;
                                                                    contact resistance in each resistor's r       pending
   DR-40   The gate drive stops short of the rails       moderate   Not built, milestone 0.2 part 3: VCN and VCP  tables, VCN 0.16 V below VDD at slow_cold;
                                                                    within 0.05 V of the rails                    gate_drive_range pending
   DR-41   Band overlap read between frequency           major      Not built, milestone 0.2 part 3: overlap of   tests/cases out-of-order table still read in
           neighbours, not adjacent codes                           adjacent codes, an out-of-order code fails    frequency order; pending
   DR-42   OUT pulses before the ring runs               minor      Not built, milestone 0.2 part 3: OUT held     CI run, pulses counted in the start_up note of
                                                                    low until TAP runs, or the count stated       section 5 of the README; pending
   DR-43   VCN and VCP are noisy high-impedance nodes    major      Not built: decoupling in milestone 0.2 part   CI run, VCN and VCP ripple 38.2 and 51.4 mV at
                                                                    3, the noise estimate in milestone 0.3        typical; phase_noise milestone 0.3
   DR-44   Slow_cold coverage needs about 10% more       blocking   Open, milestone 0.2 part 3: typical and       CI run, band 7 at 1.6 V at slow_cold over band 0 at
           reach                                                    fast_hot first, then the slow_cold ratio      0.2 V at fast_hot 0.69 against 1.085; coverage_high
                                                                                                                  pending
   ======  ============================================  =========  ============================================  ====================================================
