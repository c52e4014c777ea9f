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
current netlists.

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
     - ac bench at ss_1v6_0c printing V(tail) and VDS - VDSAT, since
       the bias rows run at 1.8 V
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
     - the two [[fault]] entries of the channel configuration
     - yes
   * - DR6
     - a start-up that acts only during the ramp leaves the zero-current
       state as a valid operating point for the row benches
     - moderate
     - the start-up conducts in DC whenever vref is low, and the row benches
       use no .nodeset
     - startup bench, including an operating point from the dead state
     - yes
   * - DR7
     - NMOS sinks of 160 um2 and a weak pseudo-resistor put the noise at
       8.5 uVrms against 8
     - moderate
     - least gate areas of 400 um2 (pair) and 1000 um2 (sinks), and R above
       3e11 Ohm at ff_2v0_70c
     - noise bench at every corner
     - yes
   * - DR8
     - a series voltage source at the 400 MOhm OTA output reads about 100
       times the true loop gain
     - moderate
     - loop gain by current injection at the OTA output
     - loop bench, whose crossover must sit near f_H
     - yes
   * - SR1
     - the bias and ac rows bind the extracted core, but no bench includes
       an extracted netlist, so a layout that shifts the subthreshold ratio
       can move the tail current by 20% unseen
     - serious
     - once rubias_bias is drawn, the build extracts it and the bias and ac
       benches simulate that netlist, failing when it is missing
     - not built yet, listed in signoff/pending as extracted_core_benches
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

A yes in the run column means that the covering bench ran in
``signoff run signoff/rubias.toml`` on the schematic of this commit. Its
figures are in the README's result table. SR1 needs the drawn core and
has not run.
