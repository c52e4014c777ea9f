.. ===========================================================================
.. design_review.rst - findings of the plan's design review
.. ===========================================================================

=========================
Rubias design review
=========================

1 Findings
==========

The plan was read against the specification in independent passes that
worked concrete cases by hand from the kit's model cards. The table below
holds each finding with its failing case, its severity, the fix and the test
or run that covers it. The last column says whether that test has run on the
current netlists. XR1 and XR2 are this project's own findings on the signed-off
core, named SR1 and SR2 here before the review of the restore draft gave
those names to its own findings (SR1 to SR5 below); XR3 and XR4 are its
own findings on the datasheet and on the sequencer.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - run
   * - DR1
     - pfet_01v8 near 1.1 V threshold at ss and 0 C leaves the cascoded
       tail 0 to 0.1 V of headroom with the inputs at 0.6 V
     - serious
     - pfet_01v8_lvt for the input pair, tail source and cascode and every
       PMOS of the reference and start-up
     - ``make crossing``, which prints VDS - VDSAT of the tail source,
       its cascode, M2 and MS at ss_1v6_0c and at the crossings on the
       schematic core, because the extracted core cannot be probed by
       device
     - yes
   * - DR2
     - input pair's well on vdd couples 0.3 to 0.5 pF of gate-to-well
       capacitance into x, giving 32 dB of supply rejection
     - serious
     - the pair's n-well is tied to the tail node
     - psrr bench at every corner
     - yes
   * - DR3
     - the kit caps PMOS gm/ID near 20 S/A, so a CL sized for 25 uS puts
       f_H at 3.8 kHz at tt and 2.7 kHz at ss, 70 C
     - serious
     - CL sized from the simulated gm1 for 4.9 kHz at tt, with the whole
       spread stack carried
     - ac bench at the nine corner and temperature points
     - yes
   * - DR4
     - the hand equation for I_P gives 0.09 to 0.12 uA on nfet_01v8 instead
       of 0.2 uA, because of voff and body effect
     - serious
     - the core is sized from closed-loop sweeps at 0, 27 and 70 C, with
       the values recorded beside the sizes
     - ``make vref-sweep`` and the bias bench at every corner
     - yes
   * - DR5
     - faults planted in the bias core vanish once its layout replaces the
       schematic, and a dead start-up settles at once to 0 V
     - serious
     - faults are Cf drawn as two units and the start-up's sense gate on a
       wrong node, and settling is measured against the biased value
     - the three [[fault]] entries of the channel configuration, one of
       which fails on the model's gain (``make model-check``)
     - yes
   * - DR6
     - a start-up that acts only during the ramp leaves the zero-current
       state as a valid operating point for the row benches
     - moderate
     - the start-up conducts in DC whenever vref is low, and the row benches
       use no .nodeset
     - startup bench, and core_startup bench with an operating point from
       the dead state on the core alone
     - yes
   * - DR7
     - NMOS sinks of 160 um2 and a weak pseudo-resistor put the noise at
       8.5 uVrms against 8
     - moderate
     - least gate areas of 400 um2 (pair) and 1000 um2 (sinks), and R above
       3e11 Ohm at ff_2v0_70c
     - noise bench at every corner, and the model bench's breakdown by
       source
     - yes
   * - DR8
     - a series voltage source at the 400 MOhm OTA output reads about 100
       times the true loop gain
     - moderate
     - loop gain by current injection at the OTA output
     - loop bench, whose crossover must sit near f_H
     - yes
   * - XR1
     - the bias and ac rows bind the extracted core, but no bench includes
       an extracted netlist, so a layout that shifts the subthreshold ratio
       can move the tail current by 20% unseen
     - serious
     - rubias_bias is drawn, its estimated wire loads are gone, and every
       bench of the channel simulates its extraction
     - every bench of signoff/rubias.toml, and reference_settling on the
       core alone in signoff/rubias_bias.toml
     - yes
   * - XR2
     - .noise gives the MOS junctions no noise, yet junctions carry most of
       the conductance from x to out (2.84 pS at ff_2v0_70c), so the noise
       row reads about 1.2 dB low at ff_2v0_70c
     - moderate
     - none in the simulator. The model bench prints the junctions' 4kTG
       term beside its total, and the datasheet gives the noise with that
       term added
     - model bench at every corner (vn_pseudo_4ktg_uvrms)
     - yes
   * - XR3
     - the overload bench's 150 us step shortens the oscillator's period,
       so the datasheet gave recoveries at ff_2v0_70c below 31.5 periods
     - minor
     - those figures withdrawn; the datasheet gives the restore's start
       in periods
     - datasheet section 7.3
     - no run; documents only
   * - XR4
     - over, asynchronous, set two state bits at QUALIFY's last edge; code
       100 stopped the clock with hold high
     - serious
     - a two-flop synchroniser read by every decision; unused codes go to
       HOLD or IDLE
     - sequencer_logic
     - yes
   * - RV1
     - the reference's mismatch gives the tail current a sigma of 11.7%,
       and f_H falls to 2.39 kHz at 3 sigma at ss_1v6_0c and 0 C
     - serious
     - the core rebuilt from one NMOS and one PMOS unit device, sized from
       ``make mismatch-budget`` to 2.5% on the schematic
     - rows bandwidth_mismatch and tail_current_mismatch, and
       ``make mismatch``
     - yes
   * - RV2
     - the default gmin caps the pseudo-resistor near 1e12 Ohm, and at
       1e-16 the operating point at ss_1v6_0c fails and lands on a reversed
       supply current
     - serious
     - every deck at gmin 1e-18, and the reset rebuilt so that each of its
       nodes is held by a conducting device in DC
     - every bench at every corner under the lower gmin, and the ac
       bench's fl_hz
     - yes
   * - RV3
     - the power-up reset leaves out 35 mV above its settled value at 1 s
       at tt, which the offset row cannot see
     - serious
     - a tracking release through a diode that discharges the switch gate into
       out, and a late timer that turns the switch fully off after 0.1 to
       0.2 s
     - ``make powerup``, 2 s from power-up at tt and ss_1v6_0c, with and
       without the 1 mV sine
     - yes
   * - RV4
     - the pseudo-resistor's n-well junction to the substrate is missing,
       and its leakage moves the output by 8 mV at 70 C
     - moderate
     - the kit's n-well diode in rubias_feedback with the estimated well
       area and perimeter
     - the offset row at tt, and the offset at 70 C in ``make mismatch``
     - yes
   * - RV5
     - the startup bench judges the ramped channel against another
       instance, so under mismatch it reads up to 400 us
     - moderate
     - the ramped channel is judged against its own operating point, which
       is checked separately to be biased
     - startup bench, and its 30 samples at ss_1v6_0c in
       ``make mismatch``
     - yes
   * - RV6
     - ``make run`` fails on a fresh clone, because nothing builds the
       bias core's GDS that its bench simulates
     - serious
     - ``make run`` builds the layout first
     - .ci/run calls ``make run`` on its clean checkout
     - yes
   * - RV7
     - the reset switch's p-well on out makes a diode from out to x
       (0.26 pA at 0.2 V against the pseudo-resistor's 2 to 4 fA), so a
       2 mV sine gives 2.4% THD and moves the output's mean by 34 mV
     - serious
     - the reset leaves the OTA for rubias_restore, whose T-switch keeps
       every junction from x unbiased over the swing, and the sinks move to
       gm/ID near 13 so that the output reaches 0.35 V
     - rows input_range and signal_shift (swing bench)
     - yes: input_range met, signal_shift missed at 70 C (pending, see
       section 2)
   * - RV8
     - after a 50 mV electrode step the output stays saturated for more
       than 20 s at 27 C, because only the pseudo-resistor's femtoamperes
       recharge Cin
     - serious
     - a window detector referenced to ref fires the restore when out
       stays beyond the swing for a qualifying time timed from I_P
     - row overload_recovery (overload bench), and its planted fault
     - yes
   * - RV9
     - nothing powers the channel down
     - moderate
     - pin en, buffered in the vdd domain, turns off every branch of the
       bias core, and the restore holds x on out while it is low
     - rows shutdown_current, wake_settling and wake_function, and the
       planted fault of a branch that conducts in power-down
     - yes
   * - RV10
     - a window on x misses every electrode step that saturates out by
       less than about 90 mV: after +50 mV, out sits at 0.048 V while x is
       only 42 mV above ref
     - serious
     - the window watches out, referenced to ref, with trip thresholds
       between ref +- 0.30 and +- 0.45 V and release near ref +- 0.13 V,
       and a counted qualifying time; the overload bench adds a 50 mV step
       and back
     - overload_recovery, with 50 mV steps of either sign
     - yes
   * - RV11
     - delays of tens of milliseconds from picoampere currents moved from
       14 ms to beyond 0.4 s over corners
     - serious
     - every delay of a millisecond or more is a count of an oscillator
       biased from I_P, which rubias_seq starts and stops
     - every transient bench's check that the sequencer is idle by 0.35 s,
       and the seq bench
     - yes
   * - RV12
     - with the old reset, out rests 83 to 195 mV above ref 0.35 to 0.4 s
       after power-up, and ``make powerup`` fails on a net the channel does
       not hold
     - moderate
     - the restore replaces the old reset; ``make powerup`` probes the
       sequencer's hold and track and prints the residual at 0.35 s
     - ``make powerup``
     - no, not rerun on this netlist (section 2)
   * - SR1
     - benches that start from an operating point would see the sequencer
       in HOLD or unknown, and read a follower
     - serious
     - the simulation view is IDLE at an operating point, its reset acts on
       the level, and every such bench prints hold and track and voids
       itself if either is high
     - every row read from an operating point
     - yes
   * - SR2
     - no reset when en is high before the supply
     - serious
     - rstn is en AND ready, ready rising once vref is up
     - the swing bench, whose en is high from a DC source before the
       supply ramps, through its check of hold during power-up and of idle
       by 0.35 s
     - yes
   * - SR3
     - IDLE within 0.1 s and 2 mV of residue cannot both hold with the
       47 ms electrode
     - serious
     - HOLD at most 10 ms, TRACK at least 140 ms at the fast end with the
       1/t release, IDLE within 0.3 s
     - wake_function, the benches' idle check, ``make powerup``
     - yes, except ``make powerup`` (as RV12)
   * - SR4
     - after a negative step the output can fall back inside the window
       before the qualifying time ends
     - serious
     - hysteresis: over falls only within about ref +- 0.13 V
     - overload_recovery at 70 C, with each step's restore count
     - yes
   * - SR5
     - a middle node held at ref as the out-side switch's p-well would draw
       tens to hundreds of nA from ref when out saturates low
     - serious
     - the out-side switch sits in the substrate on vss; only the x-side
       switch keeps its well on the middle node
     - ref_draw (overload bench)
     - yes
   * - MR1
     - with out at 0.35 V the NMOS cascode has no voltage left, because
       vbnc puts the folding nodes near 0.35 V and the sinks at gm/ID 9
       need 0.22 to 0.25 V
     - serious
     - sinks near gm/ID 13, vbnc at the sinks' VDSAT plus 40 mV at
       ss_1v6_0c, and a headroom record at out = 0.35 V
     - input_range at ss_1v6_0c and 0 C, and ``make crossing``
     - yes
   * - MR2
     - a late timer on hvt leakage ends 0.5 to 0.9 s after power-up at
       0 C, so benches that start at 0.4 s read the power-up walk
     - serious
     - every stage of the restore timed from I_P and done within 0.1 s, and
       each new bench compared with its own quiet run, voided if the
       restore has not finished by 0.35 s
     - swing and overload benches at 0 C
     - yes
   * - MR3
     - rail-referenced thresholds miss the output that stalls near
       ref + 0.3 V after the pseudo-resistor's fast phase
     - serious
     - thresholds referenced to ref, and a qualifying time from I_P between
       a QRS peak and the overload row's 500 ms, with restores counted
     - overload_recovery at every corner, and its planted fault
     - yes
   * - MR4
     - the start-up's kick fights the power-down clamps, or stays blind
       after a short en-low pulse
     - serious
     - a series NMOS in the kick's source, and clamps on vref, n1, na, vbp
       and vbpc released together with it
     - shutdown_current, and wake_settling after 10 us and 10 ms en-low
       pulses at every corner
     - yes
   * - MR5
     - in a T-switch the x-side device sees x - ref, so a leakage bench that
       holds x and moves out is met trivially
     - serious
     - the restore's leakage row judges the conductance from x to every
       node but out and the current from out into x, at gmin 1e-18
     - restore_leakage once the restore is drawn (not drawn yet)
     - no
   * - none
     - a reading that the offset row needs 30 samples at every corner
     - no fault
     - a row with samples and no corners runs at the typical corner only,
       as the specification asks
     - offset bench, 30 samples at tt
     - yes

2 Runs
======

A yes in the run column means that the covering bench or make target ran
on the netlists of this commit. The benches ran in
``signoff run signoff/rubias.toml``, which simulates the extracted bias
core, and in ``signoff run signoff/rubias_bias.toml`` for the core alone.
Their figures are in the datasheet, doc/datasheet.rst, from the release
runs of both configurations on commit f68afb7. The recorded runs
(``make mismatch``, ``make powerup``, ``make crossing`` and
``make mismatch-budget``) wrote the figures quoted in the README and in
doc/mismatch.rst and doc/crossing.rst.

The fixes met their covering runs with these figures. RV1: the tail
current's sigma is 2.10% of its mean, and the lowest 3-sigma f_H is 3.76 kHz
at ss_1v6_0c and 70 C. RV2: every operating point converges at gmin 1e-18,
some at ss_1v6_0c and 0 C only after true gmin stepping. RV3: out is
2.5 mV (tt) and 10.3 mV (ss_1v6_0c) from its operating point at 1 s without
signal, and 10.9 mV and 33.9 mV with the 1 mV sine. RV4: the mean offset at
tt is 0.83 mV at 27 C and 3.68 mV at 70 C. RV5: the startup bench reads 39.2
to 40.6 us over 30 samples at ss_1v6_0c. XR2: the model bench prints the junctions'
4kTG term as 0.17 uVrms at tt_1v8_27c, 0.02 uVrms at ss_1v6_0c and
2.05 uVrms at ff_2v0_70c, against 3.54 uVrms from .noise at ff_2v0_70c.
