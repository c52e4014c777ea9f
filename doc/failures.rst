.. ===========================================================================
.. failures.rst - design failures met, with cause and fix
.. ===========================================================================

==========================
Rubias design failures
==========================

1 Failures
==========

Each failure met while the channel was designed is listed with its cause and
its fix. Figures name the bench and corner that showed them, all on the
schematic.


1.1 Reference stack sink carried the output branch
--------------------------------------------------

The first closed-loop sweep of rubias_vref gave VREF = 1.27 V and a supply
current of 2.4 uA at tt. The sink xms at node nb was one unit, so it carried
only the current of the output device xmc, and the source follower xmb was
starved (0.2 pA), which left nb at 0.46 V. The sink was made two units, so
that it takes I_P from each of xmb and xmc, and nb fell to 0.13 V.

1.2 Reference current a third of its target
-------------------------------------------

With the sink fixed, the core ran at I_P = 0.075 uA and VREF fell by
0.55 mV/K. The length of the triode resistor xmr1 was searched for 0.2 uA at
each candidate stack, and the density step of xmb and the length of xmc for
a flat VREF. The search settled on xmb at 20 units, xmc at W = 1 um,
L = 12 um, and xmr1 at W = 1 um, L = 19 um, which give +3 uV/K at tt
(``make vref-sweep``).

1.3 Start-up fault that the reference survived
----------------------------------------------

The start-up fault was first planted as the sense gate on vbp. The startup
bench still settled, in 21 us at tt and 120 us at ss_1v6_0c, so the fault
did not fail its row. The core leaves its zero-current state on junction and
subthreshold leakage alone, because at vdd near 0.7 V the sense device on vbp
is still off and the chain turns the kick device on. The fault was moved to
the sense gate on vdd, which keeps the kick device off at every vref. The
core then starts from leakage only, in 36 us at tt and 389 us at
ss_1v6_0c, so the fault fails reference_settling at ss_1v6_0c alone. At tt
and ff the row cannot see a dead start-up, and the op from the dead state
also finds the biased point there.

1.4 Output held at the rail after power-up at ss_1v6_0c
-------------------------------------------------------

The channel bench at ss_1v6_0c gives -8.3 dB, because the output sits at the
1.6 V rail for the whole 50 ms run. After the supply ramp, x starts near 0 V
and must be charged to about 0.6 V (12 pC on 21 pF) through the
pseudo-resistor. At ss and 0 C the pair passes only about 20 pA with 1 V
across it, so x is still at 0.54 V at 48 ms.

A power-up reset was added inside rubias_ota. An NMOS switch holds x on out
while the bias settles, so the OTA charges Cin as a follower, and a timer
charged from a scaled copy of I_P releases it 90 to 160 us after power-up.
The channel bench then gives 39.88 dB at ss_1v6_0c. The steps that failed on
the way are listed below.

- A switch from x to ref left the output 150 mV low, because with both OTA
  inputs shorted the output went to a rail and Cf held that step at release.
- A single switch with its body on vss leaked through ngspice's gmin
  (1e-12 S across its junction from x to vss), which the pseudo-resistor
  turned into 548 mV of output offset at tt. The switch bodies were moved
  into isolated p-wells tied to the switch's own nodes.
- A switch opened within one time step of the bench put about 50 fC on x
  through numerical ringing, so the output ended 0.25 V high or at a rail
  depending on the step. The gate is now bled by a diode chain whose current
  falls as 1/t, and the switch opens over milliseconds.
- One isolated device with its body on out rectified the output swing
  (0.045 dB of gain and -17 mV at ff). Back-to-back pairs replaced it.
- One back-to-back pair brought the x-to-out resistance down to 3.6e11 Ohm
  at ff_2v0_70c through its junctions. A second pair in series raised it to
  4.9e11 Ohm.
- Without the timer, the release started before x had settled at ff
  (0.611 V at 50 us, 43 mV of output error), so the timer was kept.

1.5 Operating point needs true gmin stepping at ss_1v6_0c
---------------------------------------------------------

With the power-up reset in place, every operating point at ss_1v6_0c prints
"Dynamic gmin stepping failed" before true gmin stepping converges. The
reset's gate, timer and switch nodes are held only by leakage in DC, which
leaves the matrix badly conditioned in the cold, slow corner. The operating
points still converge to the biased state (the startup bench's op from the
dead state agrees with the biased one), so the warning is accepted, and the
crossing run fails only on an abort.
