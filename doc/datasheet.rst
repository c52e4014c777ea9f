.. ===========================================================================
.. datasheet.rst - Rubias recording channel datasheet
.. ===========================================================================

==========================================
Rubias ECG and EMG recording channel
==========================================

1 Description
=============

Rubias is one recording channel for electrocardiogram and electromyogram
electrodes, built from the 1.8 V devices of the SKY130 PDK. A capacitively
coupled amplifier gives 40 dB of gain from the electrode to the output, with
a lower corner set by a MOS pseudo-resistor and an upper -3 dB corner held
within 3 to 8 kHz at every corner and over mismatch. The output rests at the
level of the reference input.

The amplifier's tail current comes from a MOS-only reference that outputs
the NMOS threshold voltage extrapolated to 0 K. Its core current is a
multiple of the specific current, so the weak-inversion gm of the input pair,
and with it the upper corner, follows mobility alone. A bias referred to a
poly resistor would also follow the sheet resistance. The channel has no
trim, and every offset figure below is untrimmed.

2 Pins
======

The channel is the subcircuit rubias in netlist/rubias.spice. Its pins are
listed below.

=====  =========  ==============================================================
pin    direction  function
=====  =========  ==============================================================
vdd    supply     1.6 to 2.0 V
vss    supply     ground, substrate
en     input      1.8 V logic, high to record, low to power down, never floating
in     input      electrode, AC coupled through Cin
ref    input      reference level, 0.6 V, sets the output's rest level
out    output     amplified signal, to drive up to 1 pF
=====  =========  ==============================================================

3 Operating conditions
======================

Every figure of this datasheet was simulated under the conditions below.
The electrode and reference feed are testbench models, and the electrode's
resistor is noiseless in the noise analysis.

=======================  ===========================================================
condition                value
=======================  ===========================================================
supply                   1.6 to 2.0 V
temperature              0 to 70 C
reference input          0.6 V through 100 kOhm
electrode                1 MOhm in parallel with 47 nF, in series with the input
output load              1 pF
sign-off corners         tt_1v8_27c, ss_1v6_0c (res and cap high), ff_2v0_70c (res and cap low)
temperature points       0, 27 and 70 C at each corner, where a row asks for them
=======================  ===========================================================

4 Block diagram
===============

The channel holds three blocks. The bias core is drawn and extracted, and
the amplifier and the feedback network are schematics with estimated wire
loads and junction areas.

::

                                  rubias
             +-----------------------------------------------------------+
  in  -------+--| Cin |--+-- x ---------------- inn                      |
             |           +--| Cf |----------+                            |
             |           +--[pseudo-R]------+    rubias_ota       out ---+--- out
  ref -------+---------------------------------- inp  (folded     |      |
             |                                        cascode)    CL     |
             |     rubias_bias (drawn)                  ^                |
             |     VTH0 reference + start-up            | tail vbpc      |
             |     + tail-bias generator ---------------+ vbn vbnc       |
             +-----------------------------------------------------------+

The blocks are listed below.

================  =====================  ================================================
block             subcircuit             contents
================  =====================  ================================================
bias core         rubias_bias            VTH0 reference, start-up, cascoded 10:1 tail mirror
amplifier         rubias_ota             folded cascode, pfet_01v8_lvt input pair, power-up reset
feedback network  rubias_feedback        Cin (100 MIM units), Cf (1 unit), pseudo-resistor, CL
================  =====================  ================================================

The mid-band gain is Cin/Cf. The upper corner is beta*gm1/(2*pi*C_out),
where beta = Cf/(Cin + Cf + Cp) and C_out is the whole load at out, so it
follows the tail current. The lower corner is set by Cf and the
conductance from x to out, that of the pseudo-resistor and the reset
switch, which rises steeply with temperature.

5 Electrical characteristics
============================

The table below holds every row of the specification. Each figure is marked
by its source:

- extracted: transistor simulation with the extracted bias core and the
  amplifier and feedback network as schematics,
- schematic: transistor simulation with every block as a schematic,
- model: the Python model of section 8, fed by block simulations at the
  same corner.

Unless noted, the figures come from ``signoff run --release
signoff/rubias.toml`` on commit f68afb7 (run R1), which ended in SIGNOFF
PASS. Signoff's own table marks every row of this configuration
"schematic", because the configuration is of kind models, although its
benches simulate the extracted bias core. The worst figure is taken over
the three sign-off corners and, where the row asks for them, over 0, 27 and
70 C. Mismatch figures are over 30 fixed-seed samples.

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 24 16 12

   * - row
     - limit
     - tt_1v8_27c, 27 C
     - worst, where
     - mismatch spread
     - source, run
   * - tail current, process spread at 27 C and 1.8 V
     - within 20%
     - 2.013 uA
     - 3.2% (1.949 uA at ss_1v6_0c, 2.079 uA at ff_2v0_70c)
     - sigma/mean 2.10% at tt
     - extracted, R1
   * - tail current, process and 0 to 70 C (stretch)
     - within 10%
     - 2.013 uA
     - 7.4% (1.896 uA at ss_1v6_0c and 0 C, 2.162 uA at ff_2v0_70c and 70 C)
     -
     - extracted, R1
   * - upper -3 dB bandwidth
     - 3 to 8 kHz
     - 4.74 kHz
     - 4.00 kHz at ss_1v6_0c and 70 C, highest 5.62 kHz at ff_2v0_70c
       and 0 C
     - 3 sigma band 4.44 to 5.01 kHz at tt, widest 3.76 kHz (ss_1v6_0c,
       70 C) to 5.93 kHz (ff_2v0_70c, 0 C)
     - extracted, R1
   * - gain at 100 Hz
     - 39.5 to 40.5 dB
     - 39.94 dB
     - 39.94 dB at ss_1v6_0c
     - sigma 0.004 dB at tt (R3)
     - extracted, R1
   * - input-referred noise, 1 Hz to 1 kHz, from .noise
     - below 8 uVrms
     - 3.47 uVrms
     - 3.54 uVrms at ff_2v0_70c, about 4.1 uVrms with the junction noise
       that .noise omits (model, section 8.3)
     -
     - extracted, R1
   * - output offset from ref
     - within 20 mV at 3 sigma, tt
     - -1.36 to 3.01 mV at 3 sigma
     - tt only
     - 30 samples
     - extracted, R1
   * - supply rejection at 100 Hz, input-referred
     - at least 40 dB
     - 69.1 dB
     - 68.3 dB at ff_2v0_70c
     -
     - extracted, R1
   * - supply power
     - below 20 uW at tt
     - 8.37 uW
     - tt only
     -
     - extracted, R1
   * - gain in transient, 1 mV at 100 Hz
     - 39.5 to 40.5 dB
     - 39.88 dB
     - 39.82 dB at ss_1v6_0c
     -
     - extracted, R1
   * - phase margin with load
     - at least 55 deg
     - 90.2 deg
     - 90.2 deg at tt_1v8_27c
     -
     - extracted, R1
   * - reference settling after a 10 us supply ramp, in the channel
     - within 200 us
     - 40.5 us
     - 41.9 us at ff_2v0_70c
     -
     - extracted, R1
   * - reference settling, bias core alone
     - within 200 us
     - 34.5 us
     - 42.0 us at ff_2v0_70c
     -
     - extracted, R2
   * - model against transistors, upper bandwidth
     - within 15%
     - 0.39%
     - 0.39% at tt_1v8_27c
     -
     - model, R1
   * - model against .noise, integrated noise (stretch)
     - within 1 dB
     - 0.06 dB
     - 0.07 dB at ff_2v0_70c
     -
     - model, R1

The runs named in the table are listed below.

=====  ======================================================================
run    command and commit
=====  ======================================================================
R1     ``signoff run --release signoff/rubias.toml``, commit f68afb7
R2     ``signoff run --release signoff/rubias_bias.toml``, commit f68afb7
R3     ``make mismatch``, commit 3f006c0
R4     ``make powerup``, schematic, commit 414c99d
R5     ``make plots``, commit 03e00e7
=====  ======================================================================

5.1 Upper corner and tail current over temperature
---------------------------------------------------

The upper corner at every corner and temperature is listed below, without
mismatch and as the mean plus and minus 3 sigma of 30 fixed-seed samples
(extracted, R5).

============  ==========================  ==========================  ==========================
corner        0 C                         27 C                        70 C
============  ==========================  ==========================  ==========================
tt_1v8_27c    4.81 kHz (4.48 to 5.11)     4.74 kHz (4.44 to 5.01)     4.62 kHz (4.36 to 4.85)
ss_1v6_0c     4.12 kHz (3.81 to 4.40)     4.08 kHz (3.80 to 4.34)     4.00 kHz (3.76 to 4.22)
ff_2v0_70c    5.62 kHz (5.26 to 5.93)     5.50 kHz (5.19 to 5.79)     5.33 kHz (5.06 to 5.57)
============  ==========================  ==========================  ==========================

The tail current at 1.8 V follows the table below (extracted, R5). Over 30
mismatch samples at tt_1v8_27c and 27 C its mean is 2.008 uA and its sigma
2.10% of the mean.

============  ========  ========  ========
corner        0 C       27 C      70 C
============  ========  ========  ========
tt_1v8_27c    1.962 uA  2.014 uA  2.097 uA
ss_1v6_0c     1.896 uA  1.949 uA  2.033 uA
ff_2v0_70c    2.028 uA  2.079 uA  2.162 uA
============  ========  ========  ========

6 Lower corner
==============

The lower -3 dB corner has no limit of its own. It is set by Cf and the
conductance from x to out. Most of that conductance is the zero-bias
junction conductance of the pseudo-resistor pair and of the reset switch's
drain, and the reset switch gives about two thirds of it (model bench). It
grows about tenfold every 20 C. The mean over 30 fixed-seed samples at each corner is listed below
(extracted, R3).

============  ========  ========  ========
corner        0 C       27 C      70 C
============  ========  ========  ========
tt_1v8_27c    0.67 mHz  21.5 mHz  2.30 Hz
ss_1v6_0c     0.60 mHz  18.9 mHz  2.02 Hz
ff_2v0_70c    0.79 mHz  24.7 mHz  2.63 Hz
============  ========  ========  ========

7 Power-up
==========

The pseudo-resistor passes too little current to charge Cin after power-up,
so rubias_ota contains a power-up reset. An NMOS switch holds x on out while
the bias settles, and a timer charged from a scaled copy of the bias releases
it about 100 us after the supply ramp. The release tracks a diode current
that falls as 1/t, and a second timer turns the switch fully off 0.1 to 0.2 s
after power-up. The reset draws no static current.

The release leaves a residual on Cf that then decays with the
pseudo-resistor's time constant. The output's distance from its settled
value 1 s after power-up is listed below (schematic, R4).

============  ==========  ==================
corner        no signal   1 mV, 100 Hz sine
============  ==========  ==================
tt_1v8_27c    +2.5 mV     +10.9 mV
ss_1v6_0c     +10.3 mV    +33.9 mV
============  ==========  ==================

Without signal the residual stays within 20 mV. With a signal present during
power-up, charging Cin moves the electrode node, which relaxes through the
electrode's 47 ms time constant and appears 100 times larger at out, so the
residual at ss_1v6_0c is 33.9 mV.

7.1 Power-down and wake
-----------------------

With en low every branch of the bias core is off, and so is the OTA. out
is undefined in power-down, and the power-up reset runs again only from
the supply ramp, not from en. The figures below come from the shutdown and
wake benches at tt_1v8_27c (``signoff sim signoff/rubias.toml``, extracted
core, commit 470ca47), and their rows met at every corner in a whole
``signoff run`` on the same netlists.

=======================================================  =========
figure                                                   value
=======================================================  =========
supply current with en low                               15.6 pA
current into ref with en low                             2.6 pA
vref within 1% after en rises, worst of three wakes      30.2 us
100 Hz gain 30 to 50 ms after the last en rise           39.97 dB
=======================================================  =========

Input range, THD against amplitude and overload recovery are not given
here yet. The channel still carries the reset whose p-well clamps the
output above x, so these figures are open.

8 Model
=======

model/rubias_model.py computes the channel's gain, corners, offset and noise
from the figures of its blocks. The model bench (model/bench.py, bench
``model`` of the sign-off configuration) simulates the blocks at each corner
on the same netlists as every other bench, evaluates the model, and then
simulates the channel's ac and .noise at that corner to compare. The
channel's own results never feed the model.

8.1 Equations
-------------

The model's quantities are listed below, with the block simulation that
gives each input.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - quantity
     - equation
     - inputs, and where they come from
   * - feedback factor
     - beta = Cf/(Cin + Cf + Cp)
     - Cin and Cf from the MIM instances of the netlist and the PDK's MIM
       card at the corner, Cp from an AC run of rubias_ota alone
   * - open-loop gain
     - A0 = gm1/g_out
     - gm1 from an operating point of rubias_ota, g_out from an AC run with
       a current into out
   * - mid-band gain
     - (Cin/Cf)/(1 + 1/(beta*A0))
     -
   * - output load
     - C_out = CL + 1 pF + C_ota + Cf*(1 - beta)
     - CL from the netlist, C_ota from the same AC run
   * - upper corner
     - f_H = beta*gm1/(2*pi*C_out)
     -
   * - lower corner
     - f_L = G/(2*pi*Cf)
     - G from operating points of rubias_feedback and of the reset switch
       in rubias_ota
   * - output offset
     - 3 sigma of the input pair's, sinks' and loads' threshold mismatch,
       each referred to the input by its gm over gm1, times a DC gain of one
     - threshold sigma from the PDK's matching constants, device gm from
       the OTA's operating point
   * - input-referred noise
     - the OTA's density times abs(G + jw(Cin + Cf + Cp))^2/(w*Cin)^2, plus
       the reference feed's 4kTR through the same gain, plus the feedback
       network's noise current divided by (w*Cin)^2, integrated from 1 Hz
       to 1 kHz
     - OTA density from .noise on rubias_ota alone, fitted as
       S0 + K/f^alpha, and the feedback network's current from .noise on
       rubias_feedback alone

8.2 Model against transistors
-----------------------------

The table below compares the model with the transistors at each corner, at
the corner's own temperature (model and extracted, R1). The transistor
figures come from the model bench's own ac and .noise runs of the channel,
which match the ac and noise benches.

================================  ============  ============  ============
figure                            tt_1v8_27c    ss_1v6_0c     ff_2v0_70c
================================  ============  ============  ============
f_H, model                        4.722 kHz     4.106 kHz     5.318 kHz
f_H, transistors                  4.741 kHz     4.118 kHz     5.329 kHz
f_H error (limit 15%)             0.39%         0.28%         0.22%
noise, model                      3.450 uVrms   3.468 uVrms   3.515 uVrms
noise, .noise                     3.475 uVrms   3.487 uVrms   3.542 uVrms
noise error (stretch, 1 dB)       0.06 dB       0.05 dB       0.07 dB
gain, model                       39.96 dB      39.96 dB      39.95 dB
gain, transistors                 39.94 dB      39.94 dB      39.95 dB
f_L, model                        21.5 mHz      0.51 mHz      2.51 Hz
f_L, transistors                  21.5 mHz      0.58 mHz      2.63 Hz
offset at 3 sigma, model          2.45 mV       2.49 mV       2.42 mV
================================  ============  ============  ============

The model's block inputs at tt_1v8_27c are gm1 = 18.74 uS, A0 = 87.2 dB,
Cin = 20.60 pF, Cf = 206.0 fF, Cp = 0.477 pF, C_out = 6.11 pF and a
conductance of 27.8 fS from x to out. The OTA's input-referred density fits
a white floor of 51.2 nV/rtHz and a flicker term of 769 nV/rtHz at 1 Hz with
a slope of 0.86. The model's offset assumes no systematic part, and the
30 samples of the offset row give 2.19 mV at 3 sigma about a mean of
0.83 mV.

8.3 Noise by source
-------------------

The model's breakdown of the input-referred noise from 1 Hz to 1 kHz is
listed below (model, R1).

================================  ============  ============
source                            tt_1v8_27c    ff_2v0_70c
================================  ============  ============
input pair flicker                1.81 uVrms    1.80 uVrms
NMOS sink flicker                 1.95 uVrms    1.89 uVrms
PMOS load flicker                 0.47 uVrms    0.44 uVrms
OTA thermal                       1.68 uVrms    1.78 uVrms
cascodes and bias core            0.06 uVrms    0.06 uVrms
feedback network (.noise)         0.005 uVrms   0.36 uVrms
100 kOhm reference feed           1.33 uVrms    1.43 uVrms
total                             3.45 uVrms    3.51 uVrms
================================  ============  ============

ngspice gives the MOS junctions no noise source, yet most of the conductance
from x to out is junction conductance at zero bias, mainly the reset
switch's drain junction to its p-well on out and the pseudo-resistor pair's
drain junctions. Their thermal noise, 4kTG of that conductance, is
0.17 uVrms at tt_1v8_27c and 2.05 uVrms at ff_2v0_70c (model). It is missing
from .noise and from the noise row, so the physical noise at ff_2v0_70c is
estimated at about 4.1 uVrms, against 3.54 uVrms from .noise and the
specification's 8 uVrms.

9 Area
======

The bias core is drawn by layout/rubias_bias.py. Its area and the areas of
the channel's MIM capacitors are listed below.

==================================  =============  ===========================
item                                area           source
==================================  =============  ===========================
rubias_bias, drawn                  18 524 um2     signoff run, 470ca47
Cin, 100 plates of 10 x 10 um       10 000 um2     netlist
Cf, 1 plate of 10 x 10 um           100 um2        netlist
CL, 4 plates of 24.35 x 24.35 um    2 372 um2      netlist
power-up reset, 5 plates of 22 um   2 420 um2      netlist
==================================  =============  ===========================

The amplifier and the feedback network are not drawn, and neither is the
channel's top level. Their figures come from schematics with estimated wire
loads (10 to 30 fF a node) and junction areas from the planned finger
geometry, and the area of the whole channel is not known yet.

10 Typical curves
=================

The curves below are drawn by ``make plots`` (sweeps/plots.py) from fresh
``signoff sim`` runs on commit 03e00e7 (extracted, R5). Each picture names its
commands in its footer.

.. figure:: plots/gain.png

   Closed-loop gain from the electrode to out at each corner, at the
   corner's own temperature.

.. figure:: plots/noise.png

   Input-referred noise density at tt_1v8_27c, 27 C, with the electrode's
   resistor noiseless.

.. figure:: plots/bandwidth.png

   Upper -3 dB corner at every corner and temperature, with the mean and
   3 sigma of 30 fixed-seed mismatch samples.

.. figure:: plots/tail_current.png

   Tail current over process at 27 C, over temperature, and over 30
   mismatch samples at tt_1v8_27c, all at 1.8 V.

.. figure:: plots/layout.png

   The drawn bias core, without cuts and implants.
