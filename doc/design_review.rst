===========================
RebandRing design review
===========================

The architecture was reviewed against the specification before any design work.
Each finding was shown with a failing case, and the architecture was fixed. The
table below gives, for each finding, the case, its severity, the fix as
built in the first cut, and the test or run that covers it with its result.
A result marked pending is covered by a later milestone or is still open in
signoff/pending. "CI run" is the CI run of commit 11beb99 on a clean clone,
and the mirror testbench results are the runs of commit 824ff3e in section 5
of the design notes.

1. Findings
===========

.. table:: Review findings and their status.

   =====  ===========================================================  ========  ===========================================================  ====================================================================
   ID     Failing case                                                 Severity  Fix as built                                                 Covered by, result
   =====  ===========================================================  ========  ===========================================================  ====================================================================
   DR-1   Kvco 1.3 to 2.7 GHz/V where bands cross 2.35 GHz             blocking  Swing-referenced drivers, degenerated VCTRL input, no        tuning bench, ``kvco`` row: open, the slope is negative at
                                                                                 standing branch (section 1.3 of the design notes)            typical (see the design notes, section 1.1); conductance sweep in
                                                                                                                                              ``make tables``
   DR-2   Span short and off-centre                                    major     B = 5 from the measured law, unit 40 uA                      edges bench, coverage rows: open, bands do not overlap
   DR-3   Park state conducts through a poly link                      blocking  TAIL pulled to VDD, TAP held, every node drifts high, TAP    powerdown 0.071 uA at fast_hot, start_up 6.1 to 13.8 ns
                                                                                 hold released by the TAIL level, every static path gated    (CI run), met
   DR-4   Buffer cannot switch on TAP at fast_hot                      blocking  MIM-coupled self-biased first inverter, same network as      wakeup duty 51.1 to 52.6%, swing 106 to 111% (CI run), met
                                                                                 dummies on stages 1 and 2
   DR-5   Gate halves do not track                                     major     VCP from a PMOS replica at VDD, VCN from an NMOS replica    conductance sweep at TAIL and at VDD in ``make tables``; tuning
                                                                                 on TAIL, both from one control current                       at slow_cold: open with ``kvco``
   DR-6   TAIL collapses at slow_cold in the top bands                 major     Unit sized from the ring-with-tail table; TAIL per band      TAIL 0.177 V in band 6 at typical, 0.061 V in band 7 at slow_cold
                                                                                 printed                                                      (CI run, wakeup), below 0.25 V, open
   DR-7   TAIL ripple takes the legs out of saturation                 major     1 pF MIM on TAIL                                             TAIL 0.173 to 0.181 V, 9 mV peak to peak, at typical
                                                                                                                                              (CI run, wakeup), met
   DR-8   Reference diode lacks the unit switch drop                   major     Reference is one unit half with its own switch copy          mirror bench with ``--schematic`` at each corner: every unit
                                                                                                                                              within 0.2% of twice IBIAS, met
   DR-9   measure.py accepts a truncated record                        major     Intended stop, bands and steps checked; final frequency      pytest cases (settle at full length passes, cut at 45% raises,
                                                                                 from the last 20%                                            tuning without band 7 raises): 61 pass (CI run)
   DR-10  CI time half the real figure                                 major     Edges bench carries the mismatch; tuning uses one ramp      README records each bench's run time; CI run 300 s wall
                                                                                 per band
   DR-11  Start-up budget summed to the limit                          minor     Level-terminated kick; ring does not wait for the bias       kick ends at 2.4 to 5.9 ns, start_up 6.1 to 13.8 ns (CI run), met
   DR-12  Bias settling stated in the wrong unit                       minor     VBN and VBC budgeted to 0.5 mV                               mirror testbench 18 to 22 ns; ripple 0.57 mV at typical and 1.4 mV at slow_cold (CI run, wakeup), open
   =====  ===========================================================  ========  ===========================================================  ====================================================================

2. Architecture change not yet reviewed
=======================================

Section 1.1 of the design notes shows that the tuning law of the architecture does
not hold with a decoupled tail fed by saturated legs. The ring will need a
changed architecture, and that change must be reviewed the same way before
it is built. Until then the tuning rows stay open.
