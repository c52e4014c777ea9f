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

The channel holds five blocks. The bias core is drawn and extracted, and
the amplifier, the feedback network and the restore are schematics with
estimated wire loads and junction areas. The sequencer is SystemVerilog,
co-simulated through d_cosim.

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
amplifier         rubias_ota             folded cascode, pfet_01v8_lvt input pair
feedback network  rubias_feedback        Cin (100 MIM units), Cf (1 unit), pseudo-resistor, CL
restore           rubias_restore         T-switch, tracking release, window, oscillator
sequencer         rubias_seq             HOLD, TRACK, QUALIFY and IDLE, counted
================  =====================  ================================================

The mid-band gain is Cin/Cf. The upper corner is beta*gm1/(2*pi*C_out),
where beta = Cf/(Cin + Cf + Cp) and C_out is the whole load at out, so it
follows the tail current. The lower corner is set by Cf and the
conductance from x to out, that of the pseudo-resistor and the restore's
idle switch, which rises steeply with temperature.

5 Electrical characteristics
============================

The table below holds the specification's rows on the amplifier; the
restore's are in section 7. Each figure is marked by its source:

- extracted: transistor simulation with the extracted bias core and the
  other blocks as schematics (the amplifier and feedback network before
  the restore, in R1 to R5; with the restore, in R10), or of the extracted
  core alone (R2),
- schematic: transistor simulation with every block as a schematic,
- model: the Python model of section 8, fed by block simulations at the
  same corner.

Unless noted, the figures come from the ``signoff run
signoff/rubias.toml`` of ``.ci/run`` on a clean clone of commit 1a1d4d5
(run R10), which simulates the extracted bias core with the amplifier, the
feedback network and the restore as schematics. Its verdict was SIGNOFF
OPEN: every failed item is in signoff/pending, namely signal_shift (section
7.2) and bandwidth_mismatch, whose 3 sigma was not computed because 5 of the
ac bench's 270 mismatch runs, all at 0 C, ended with no operating point (Rubias
design failures, section 1.23). Signoff's own table marks every row of this
configuration "schematic", because the configuration is of kind models,
although its benches simulate the extracted bias core. The worst figure is
taken over the three sign-off corners and, where the row asks for them,
over 0, 27 and 70 C. Mismatch figures are over 30 fixed-seed samples.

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
     - 2.014 uA
     - 3.2% (1.949 uA at ss_1v6_0c, 2.079 uA at ff_2v0_70c)
     - sigma/mean 2.10% at tt
     - extracted, R10
   * - tail current, process and 0 to 70 C (stretch)
     - within 10%
     - 2.014 uA
     - 7.4% (1.896 uA at ss_1v6_0c and 0 C, 2.162 uA at ff_2v0_70c and 70 C)
     -
     - extracted, R10
   * - upper -3 dB bandwidth
     - 3 to 8 kHz
     - 4.69 kHz
     - 3.99 kHz at ss_1v6_0c and 70 C, highest 5.55 kHz at ff_2v0_70c
       and 0 C
     - not measured in R10 (see above); 3 sigma band 4.44 to 5.01 kHz at
       tt in R1, before the restore
     - extracted, R10
   * - gain at 100 Hz
     - 39.5 to 40.5 dB
     - 39.90 dB
     - 39.90 dB at ss_1v6_0c
     - sigma 0.004 dB at tt (R3)
     - extracted, R10
   * - input-referred noise, 1 Hz to 1 kHz, from .noise
     - below 8 uVrms
     - 3.96 uVrms
     - 4.02 uVrms at ff_2v0_70c
     -
     - extracted, R10
   * - output offset from ref
     - within 20 mV at 3 sigma, tt
     - -3.51 to 9.67 mV at 3 sigma
     - tt only
     - 30 samples
     - extracted, R10
   * - supply rejection at 100 Hz, input-referred
     - at least 40 dB
     - 70.0 dB
     - 69.0 dB at ff_2v0_70c
     -
     - extracted, R10
   * - supply power
     - below 20 uW at tt
     - 8.56 uW
     - tt only
     -
     - extracted, R10
   * - gain in transient, 1 mV at 100 Hz
     - 39.5 to 40.5 dB
     - 39.84 dB
     - 39.76 dB at ff_2v0_70c
     -
     - extracted, R10
   * - phase margin with load
     - at least 55 deg
     - 89.8 deg
     - 89.7 deg at ff_2v0_70c
     -
     - extracted, R10
   * - reference settling after a 10 us supply ramp, in the channel
     - within 200 us
     - 42.1 us
     - 43.2 us at ff_2v0_70c
     -
     - extracted, R10
   * - reference settling, bias core alone
     - within 200 us
     - 34.5 us
     - 42.0 us at ff_2v0_70c
     -
     - extracted, R2
   * - model against transistors, upper bandwidth
     - within 15%
     - 0.91%
     - 0.93% at ss_1v6_0c
     -
     - model, R10
   * - model against .noise, integrated noise (stretch)
     - within 1 dB
     - 0.05 dB
     - 0.05 dB at ff_2v0_70c
     -
     - model, R10

The restore's rows (input_range, signal_shift, overload_recovery,
swing_restores, ref_draw, the power-down and wake rows and the sequencer's)
are in section 7. The offset's 3 sigma grew from -1.36 to 3.01 mV in R1 to
-3.51 to 9.67 mV (mean 3.1 mV, sigma 2.2 mV). The cause has not been
separated; the restore's switches on x and the 12 fF balance capacitor on
the pseudo-resistor's well are what changed at x since R1.

The runs named in the table are listed below.

=====  ======================================================================
run    command and commit
=====  ======================================================================
R1     ``signoff run --release signoff/rubias.toml``, commit f68afb7
R2     ``signoff run --release signoff/rubias_bias.toml``, commit f68afb7
R3     ``make mismatch``, commit 3f006c0
R4     ``make powerup``, schematic, commit 414c99d
R5     ``make plots``, commit 03e00e7
R6     ``.ci/run`` (``signoff run signoff/rubias.toml``), commit c9e7c97
R8     ``make mismatch``, commit 0d060ef
R9     ``make plots``, commit e22e53c
R10    ``.ci/run`` (``signoff run signoff/rubias.toml``), commit 1a1d4d5
R11    ``make mismatch``, commit 1a1d4d5
R12    ``make mismatch``, commit 64ebcd1
=====  ======================================================================

R8 and R9 ran on the netlists of R6 with the Gear integration that was
tried for the configuration and dropped (Rubias design failures, section
1.26). The figures taken from R9 here (the upper corners and the tail
current) come from operating points and ac analyses, which the
integration does not touch, or from the bias bench's 1 ms transient. R11
replaces R8's record, and R12 repeats it on the sequencer with its
synchroniser: its figures of the ac, offset, bias and startup benches
equal R11's to the printed digit, but for the least startup time (40.99
against 41.00 us), and section 7 takes the restore's from it.

5.1 Upper corner and tail current over temperature
---------------------------------------------------

The upper corner at every corner and temperature is listed below, without
mismatch and as the mean minus and plus 3 sigma of the fixed-seed samples
(extracted, R9; at 0 C, 29, 28 and 29 of the 30 samples at tt_1v8_27c,
ss_1v6_0c and ff_2v0_70c, the others having no operating point).

============  ==========================  ==========================  ==========================
corner        0 C                         27 C                        70 C
============  ==========================  ==========================  ==========================
tt_1v8_27c    4.76 kHz (4.43 to 5.06)     4.69 kHz (4.40 to 4.96)     4.60 kHz (4.35 to 4.83)
ss_1v6_0c     4.08 kHz (3.78 to 4.36)     4.05 kHz (3.78 to 4.29)     3.99 kHz (3.75 to 4.20)
ff_2v0_70c    5.55 kHz (5.20 to 5.88)     5.45 kHz (5.14 to 5.73)     5.31 kHz (5.04 to 5.56)
============  ==========================  ==========================  ==========================

The tail current at 1.8 V follows the table below (extracted, R9). Over 30
mismatch samples at tt_1v8_27c and 27 C its mean is 2.007 uA and its sigma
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
conductance from x to out, which is the pseudo-resistor pair's, most of it
the zero-bias junction conductance of the pair's drains (model bench); the
idle restore's switches add no path from x to out. It grows about tenfold
every 20 C. The mean over the fixed-seed samples at each corner is listed
below (extracted, R11; at 0 C, 29, 29 and 27 of the 30 samples, the others
having no operating point, as in the bandwidth_mismatch row).

============  =========  =========  =========
corner        0 C        27 C       70 C
============  =========  =========  =========
tt_1v8_27c    0.209 mHz  6.51 mHz   0.725 Hz
ss_1v6_0c     0.185 mHz  5.71 mHz   0.637 Hz
ff_2v0_70c    0.236 mHz  7.51 mHz   0.834 Hz
============  =========  =========  =========

7 Restore, signal range and power-down
======================================

The figures of this section come from ``signoff sim signoff/rubias.toml
BENCH --corner CORNER`` runs of the schematic restore with the extracted
bias core, run one bench at a time. Run S1 used earlier netlists with
earlier simulator settings (swing at 20 us steps, overload at 50 us,
ngspice's default charge tolerance); its figures stand below only where
the later changes do not reach them (the window's thresholds). Run S3 is
the overload, swing, window, wake and shutdown benches on the netlists and
benches of commit 1a1d4d5, with the configuration's settings (50 us steps
for the swing, 150 us and the Gear method for the overload, chgtol =
1e-16; Rubias design failures, sections 1.22 and 1.28), where the window's
latch is held by ten units and cannot fall while the sequencer qualifies a
step. Run S4 is the overload bench (with copies at 10 mV steps and with
the planted window cut), and the swing, clock, wake, channel and startup
benches, with the same settings on the netlists and benches of commit
64ebcd1, where the sequencer reads over through a two-flop synchroniser
(Rubias design failures, section 1.29) and the oscillator drives the 27 fF
of its 15 flip-flops. The model does not cover the restore.

7.1 Restore
-----------

The pseudo-resistor passes too little current to charge Cin after power-up
or to bring the output back after an electrode step, so rubias_restore
holds x on out and releases it, and rubias_seq counts the time of each
phase in cycles of a gated oscillator (README, section 1.4). The oscillator
and the window, each alone on the bias core (clock and window benches,
the oscillator with the sequencer's 27 fF clock load), give the period
and running current of run S4 and the thresholds of run S1 (the window's
thresholds of run S3 follow the table):

==========  ====  ========  =======  =================  =================
corner      temp  period    running  trip, + and -      release, + and -
==========  ====  ========  =======  =================  =================
tt_1v8_27c  0 C   1.960 ms  74.9 nA  +383.7, -375.1 mV  +127.2, -125.1 mV
tt_1v8_27c  27 C  1.940 ms  76.5 nA  +385.2, -375.6 mV  +127.4, -124.5 mV
tt_1v8_27c  70 C  1.922 ms  79.7 nA  +390.9, -380.5 mV  +129.3, -126.0 mV
ss_1v6_0c   0 C   2.353 ms  68.9 nA  +376.5, -380.3 mV  +124.5, -126.9 mV
ss_1v6_0c   70 C  2.295 ms  73.5 nA  +385.2, -385.2 mV  +127.2, -127.5 mV
ff_2v0_70c  0 C   1.625 ms  82.2 nA  +390.3, -370.0 mV  +129.5, -122.7 mV
ff_2v0_70c  70 C  1.602 ms  89.0 nA  +396.0, -376.1 mV  +131.1, -124.5 mV
==========  ====  ========  =======  =================  =================

Over 30 fixed-seed mismatch samples at ss_1v6_0c and 0 C (R12), the trip
thresholds read 359.0 to 400.6 mV above ref (sigma 9.3 mV) and 361.8 to
397.4 mV below it (sigma 9.5 mV), and the release thresholds 112.5 to
135.1 mV above (sigma 5.2 mV) and 110.6 to 139.3 mV below (sigma 7.6 mV).
The thresholds of run S3 (window bench, tt_1v8_27c at 27 C) are +385.6,
-375.6, +127.4 and -123.9 mV, within 0.6 mV of S1's. In S3 the window
draws 47.0, 40.8 and 53.6 nA at tt_1v8_27c, ss_1v6_0c and ff_2v0_70c at
the corners' own temperatures, of which the latch's loads of ten units
take about 10 nA. In S4 the oscillator draws at most 31 pA while stopped
(ff_2v0_70c and 70 C), its duty is 50%, and its edges take 13 to 325 ns
from 10 to 90%.

The phases are counts of that period, so their times follow it: at the
periods above, HOLD (2 cycles, 1.5 after a reset, since the oscillator's
first edge comes half a period after it starts) lasts 2.4 to 4.7 ms, and
TRACK (100 cycles) 160 to 235 ms. A restore begins at the 34th edge after
over rises (two edges for the synchroniser, then QUALIFY's 32), 33.5
periods or 53.7 to 78.8 ms, the time for which out, once beyond a trip
threshold, must stay beyond the release threshold on that side. Once out
is back within it, QUALIFY ends at the third edge.

7.2 Signal range
----------------

A 100 Hz sine at the electrode from 0.4 s after power-up (swing bench),
with THD over the last period at 0.8 s and the shift of the output's mean
against the same run without the sine:

====================  ====  ======  ==========  ========
corner and amplitude  temp  THD     mean shift  restores
====================  ====  ======  ==========  ========
tt_1v8_27c, 1 mV      0 C   0.025%  +0.59 mV    0
tt_1v8_27c, 1 mV      27 C  0.021%  +0.69 mV    0
tt_1v8_27c, 1 mV      70 C  0.090%  +3.28 mV    0
tt_1v8_27c, 2.5 mV    0 C   0.074%  +3.84 mV    0
tt_1v8_27c, 2.5 mV    27 C  0.090%  +3.66 mV    0
tt_1v8_27c, 2.5 mV    70 C  0.200%  +3.63 mV    0
tt_1v8_27c, 4 mV      0 C   1.36%   +10.56 mV   0
tt_1v8_27c, 4 mV      27 C  2.32%   +5.18 mV    0
tt_1v8_27c, 4 mV      70 C  4.67%   -15.43 mV   0
ss_1v6_0c, 2.5 mV     0 C   0.079%  +4.81 mV    0
ss_1v6_0c, 2.5 mV     27 C  0.088%  +4.75 mV    0
ss_1v6_0c, 2.5 mV     70 C  0.184%  +13.04 mV   0
ff_2v0_70c, 2.5 mV    0 C   0.070%  +2.71 mV    0
ff_2v0_70c, 2.5 mV    27 C  0.087%  +2.38 mV    0
ff_2v0_70c, 2.5 mV    70 C  0.219%  -5.21 mV    0
====================  ====  ======  ==========  ========

All rows come from run S4. Over 30 fixed-seed mismatch samples at
ss_1v6_0c and 0 C (R12), the 2.5 mV sine read 0.076 to 0.085% of THD and
+4.71 to +4.89 mV of shift with no restore in 29 samples; in the 30th the
window's latch set within one simulator step as out crossed a release
threshold in IDLE, with no trip, and a restore followed (0.28% and
+75.2 mV; Rubias design failures, section 1.30). At 4 mV the output's peaks (391 and 388 mV from
ref at 0 and 27 C) reach the window's trip threshold, but out passes back
through the release band every half period, so QUALIFY never completes and
no restore fires; at 70 C they stay at 379 mV, below it. The 4 mV rows
are beyond the input_range row's 2.5 mV, and their THD and shift say
what a user sees there. The mean shift at 70 C misses the signal_shift row
at ss_1v6_0c and ff_2v0_70c: the pseudo-resistor rectifies the output
swing (Rubias design failures, section 1.24).

The output rests at ref, 0.6 V, which leaves about 0.25 V of linear swing
below it at ss_1v6_0c and 0 C, where the output stage reaches down to about
0.35 V. At the gain of 100 that is the 2.5 mV of the input_range row; the
clinical 5 mV range of an ECG front end would need a lower gain or a rest
level nearer mid-supply.

7.3 Overload recovery
---------------------

The overload bench steps the electrode by 300 mV at 0.4 s and back at
1.0 s, then by 50 mV at 1.6 s and back at 2.2 s, and reads, for each step,
the time after which out stays within 20 mV of its rest level (its mean in
the 0.1 s before the first step). Each of the four steps fired exactly one
restore at every point below. The table gives the longest recovery of the
four steps at 0, 27 and 70 C, and the largest 10 ms average of the current
from ref over the three temperatures.

==========  =========  =========  =========  ========
corner      0 C        27 C       70 C       from ref
==========  =========  =========  =========  ========
tt_1v8_27c  63.2 ms    61.6 ms    63.7 ms    33.9 pA
ss_1v6_0c   75.5 ms    73.6 ms    71.2 ms    31.5 pA
ff_2v0_70c  withdrawn  withdrawn  withdrawn  35.7 pA
==========  =========  =========  =========  ========

The bench's 150 us time step shortens the oscillator's period in the whole
channel, so its recovery figures read short, most at ff_2v0_70c, whose
figures are withdrawn. HOLD begins at the 34th clock edge after over rises
with the oscillator stopped, 33.5 periods, which at the periods of the
clock bench in S4 (2.323 ms at ss_1v6_0c and 1.612 ms at ff_2v0_70c at 27
C, the others in section 7.1) is 65.7, 65.0 and 64.4 ms at tt_1v8_27c,
78.8, 77.8 and 76.9 ms at ss_1v6_0c and 54.5, 54.0 and 53.7 ms at
ff_2v0_70c (0, 27 and 70 C). The table is from run S4. At each point the
four steps lie within about 3 ms of one another, since the time to a
restore is a count of the oscillator's period whatever the step (section
7.1). Over 30 fixed-seed mismatch samples at ss_1v6_0c and 0 C (R12),
every step fired exactly one restore, the longest step read 67 to 76 ms
(sigma 2 ms), and ref gave 30 to 32 pA.

The same bench with 10 mV steps (tt_1v8_27c, S4) drove the output beyond
the window on each step, fired one restore each, and recovered within
61.5 to 63.8 ms at 0, 27 and 70 C, with at most 0.4 pA from ref. With
the window's output cut (planted fault overload_window_cut, S4) every
point at tt_1v8_27c read 600 ms, the whole window, against the 500 ms
row.

7.4 Power-down and wake
-----------------------

With en low every branch of the bias core is off, and so are the OTA, the
window and the oscillator, and the sequencer is held in HOLD. out is
undefined in power-down. When en rises the reference starts as at power-up,
and once vref is up the sequencer passes through HOLD and TRACK.

========================================================  =========
figure (tt_1v8_27c)                                       value
========================================================  =========
supply current with en low (S3)                           31.2 pA
current into ref with en low (S3)                         2.6 pA
vref within 1% after en rises, worst of three wakes (S4)  32.5 us
100 Hz gain 30 to 50 ms after the last en rise (S4)       39.87 dB
========================================================  =========

At the other corners, R10 gives 6.9 pA with en low at ss_1v6_0c and
763 pA at ff_2v0_70c, and S4 gives 30.5 and 38.4 us and 39.85 and
39.78 dB after en rises.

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
     - G from an operating point of rubias_feedback with the idle
       restore beside it; the restore's switch on x, which ties x to ref,
       enters only the junction noise of section 8.3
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
restore gate, 1 plate of 22 um      484 um2        netlist
oscillator, 2 plates of 22.5 um     1 013 um2      netlist
balance, 1 plate of 2.3 um          5 um2          netlist
==================================  =============  ===========================

The amplifier, the feedback network and the restore are not drawn, nor is the
channel's top level. Their figures come from schematics with estimated wire
loads (10 to 30 fF a node) and junction areas from the planned finger
geometry, and the area of the whole channel is not known yet.

10 Typical curves
=================

The curves below are drawn by ``make plots`` (sweeps/plots.py) from fresh
``signoff sim`` runs on commit e22e53c (extracted, R9). Each picture names its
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
