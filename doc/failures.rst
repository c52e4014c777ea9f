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

On the matched core of section 1.6, whose vbp node carries about 20 pF of
gate, the leakage start is slower. The fault now leaves the channel's
reference outside its band for the whole 400 us at every corner
(``signoff run``, extracted core), in the channel and in the core alone.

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

The reset described here was rebuilt later, because its nodes were held
only by leakage in DC (section 1.5) and its release left a residual at
1 s (section 1.9).

1.5 Operating points at a low gmin
----------------------------------

ngspice's default gmin (1e-12 S) across the pseudo-resistor's junctions
capped its simulated resistance near 1e12 Ohm, so f_L, the DC state of x and
every recovery were the simulator's. At 1e-16 the operating point at
ss_1v6_0c failed every stepping method and landed on a reversed supply
current, and at 0 C it still moved the output (0.6199 V, f_L 1.17 mHz).
Every deck now runs at gmin 1e-18, where the figures no longer move
(0.6064 V and 0.65 mHz, against 0.6066 V and 0.66 mHz at 1e-20).

The cause was the power-up reset. Its gate, diode chain, timer and switch
wells were held only by leakage in DC. Removing the reset made ss converge,
which pinned the cause. The reset was rebuilt so that every node is held by
a conducting device in DC (section 1.9). Two further failures were met on
the way.

- An nfet_01v8 of W = 0.42 um with L of 19.9 or 20 um gives NaN in the
  operating point at ss, even at the default gmin. The reset's long devices
  use L = 10 um.
- Tying the switch's middle node to ref amplified the OTA's offset, because
  the off switch from x to ref conducts about as much as the
  pseudo-resistor.

A second channel in the startup bench, solved from the zero-current state,
still left the ss_1v6_0c operating point without a solution, and ngspice
fell back to a transient operating point that landed on the dead state with
a reversed supply current in the second channel. That check moved to the
core alone (core_startup.sp), and the channel's startup bench now holds one
channel, whose operating point converges at every corner and in all 30
samples at ss_1v6_0c. In the full sign-off run on the extracted core, the
operating points of the ac, loop, noise and psrr benches at ss_1v6_0c and
0 C, and of one ac sample there, still print "Dynamic gmin stepping failed"
before true gmin stepping converges to the biased state, with 4.28 uA of
supply current. Seven of the 282 ac and offset runs print a singular matrix
in the first Newton attempt, at nodes of the reference or the OTA's
cascodes, and converge after gmin stepping with the biased state. These
warnings are accepted, and a run whose stepping ends in an abort still
fails.

1.6 Reference mismatch moved f_H out of band
--------------------------------------------

Over 30 fixed-seed samples at tt the tail current of the first circuit had
a sigma of 11.7% of its mean (bias bench), and f_H at ss_1v6_0c and 0 C
reached down to 2.39 kHz at 3 sigma (ac bench), below the 3 kHz limit. The
spread sat in I_P itself. M1 and the PMOS mirror units were 4 um2 devices,
and the mirror ran near gm/ID 10, so V_R1 (about 72 mV) and VREF moved with
each device's threshold.

The core was rebuilt from two unit devices, an NMOS unit of W = 16 um,
L = 2 um for M1, M2, MA, MB and MS, and a PMOS unit of W = 8 um, L = 20 um
for every branch of the mirror, the tail and the bias branches. MR1 and MC
became stacks of three devices of W = 3 um. ``make mismatch-budget`` gives
each device's share, and the largest is the mirror diode xp2 at 2.1%. The
tail current's sigma fell to 2.54% on the schematic and 2.10% on the
extracted core, and the lowest 3-sigma f_H on the extracted core rose to
3.76 kHz at ss_1v6_0c and 70 C (``signoff run``).

The variants below were tried on the way. Each was simulated over the same
30 seeds on the schematic, and none was kept.

==================================  =======  ===========  =====================  ======================
variant                             sigma    gate area    process / P and T      reason not kept
==================================  =======  ===========  =====================  ======================
NMOS unit 8/2, MR1 and MC in two    2.74%    3641 um2     4.14% / 8.60%          larger sigma
NMOS unit 16/2, MR1 and MC in two   2.59%    4153 um2     4.16% / 8.97%          I_tail 1.94 uA
MS of 3 units, MB of 40             2.54%    4970 um2     3.28% / 7.79%          no gain for the area
PMOS unit 10/20                     2.46%    4938 um2     not run                little gain for 640 um2
PMOS unit 6/20                      2.62%    3658 um2     not run                larger sigma
==================================  =======  ===========  =====================  ======================

A lower gm/ID in the mirror was not taken, because at the kit's longest L
of 20 um it raises VDSAT, and at ss_1v6_0c and 0 C the tail unit and its
cascode share only 0.48 V. A larger MR1 overdrive was not taken either,
because a flat VREF holds VREF near VTH0 and so the overdrive near 0.27 V.
That is why the VREF and MR1 term stays at 1.8%, above the 1.5% that the
plan gave it.

The stretch target of 10% over process and 0 to 70 C was tried again on the
new sizes. The first circuit gave 11.4%. The sizes above give 7.36% on the
schematic and 7.36% on the extracted core (1.896 uA at ss_1v6_0c and 0 C to
2.162 uA at ff_2v0_70c and 70 C, against 2.013 uA at tt), so the target is
met. Part of the first circuit's spread came from M2 being one wide device
against a narrow M1, because the kit scales each device's corner threshold
shift by its width. Drawn as equal units, M1 and M2 shift together.

1.7 Startup bench misread under mismatch
----------------------------------------

The startup bench judged the ramped channel against the operating point of a
second instance. Each instance draws its own mismatch, so 30 samples at
ss_1v6_0c read up to 400 us while each channel settled in about 8 us. The
ramped channel is now judged against its own operating point, taken with
the ramp source at its DC value, and that point is checked separately to
be the biased one (supply current above 1.5 uA and vref above 0.5 V). The
30 samples at ss_1v6_0c then read 7.9 to 8.7 us on the first circuit.

The bench of the core alone (core_startup.sp) first drained the tail into a
0 V ammeter, which put about 1 V more across the tail cascode than the OTA
does. The tail now feeds a copy of the OTA's input pair with its gates at
0.6 V, so the tail sits at 0.99 V at tt as in the channel, and the core
settles in 34.5 us at tt and 42.0 us at ff_2v0_70c.

1.8 Layout of the bias core
---------------------------

- The first drawing failed licon.2 on the 1.115 um fingers of the vbn
  replicas. The row of contacts was centred off the 5 nm grid and each cut
  was snapped on its own, which left 0.165 um gaps. The row's offset is now
  snapped as a whole.
- LVS refused the schematic while rubias_bias still held its estimated
  wire loads, because they are ideal capacitors. They were removed once the
  channel switched to the extracted core.
- The schematic's vbn replicas are W = 2.227 um in two fingers, which is
  off the 5 nm grid. The layout draws 2 x 1.115 um, 0.13% wide, inside
  LVS's 1%.
- ngspice read ``<`` and ``&`` inside a ``let`` as output redirection, so the
  startup benches use ``lt``, ``gt`` and ``and``.

1.9 Output residual after power-up
----------------------------------

With the first reset and gmin at 1e-18, out sat 30.9 mV above its own
operating point 1 s after power-up at tt without signal, and 106.5 mV above
it with the 1 mV sine, because the release froze the charge on Cf. The
operating point at ss_1v6_0c did not converge. Three versions were run
through ``make powerup`` (2 s from power-up, residual as the mean of out
over the 10 ms before 1 s, minus the channel's own operating point).

==============================  ========  =========  ========  ========
version                         tt quiet  tt sine    ss quiet  ss sine
==============================  ========  =========  ========  ========
first reset                     +30.9 mV  +106.5 mV  op fails  op fails
single switch, rst pulled low   +27.1 mV  +11.5 mV   +35.1 mV  +44.6 mV
tracking release, kept          +3.3 mV   +11.6 mV   +3.1 mV   +26.5 mV
==============================  ========  =========  ========  ========

The kept version releases through a diode xdr that discharges rst into out
with a current of C*n*UT/t at every corner. The switch copies that current
at 1/18 of the diode's W/L, so its time constant with Cf grows in
proportion to t (about 1.4 t), and the electrode's 47 ms relaxation after Cin has charged bleeds
away instead of being frozen. A late timer (two pfet_01v8_hvt on the load
gate mg charging 1 pF with a few pA) then ties the reset to vss 0.1 to
0.2 s after power-up, and a keeper holds its node at vdd in DC.

The second version pulled rst to vss about 100 us after power-up. With the
channel bench's 20 us step, out sat at 0.29 to 0.35 V and the gain fell to
32 to 37 dB from charge injected in a single step. Without the hard-off the
tracking release left f_L at 11.7 Hz at ff. Putting the diode in the
switch's p-well forward-biased a junction (-12.7 mV at ff), and a switch of
L = 3 um left 39.60 dB of gain at ss (L = 9 um gives 39.83 dB).

The table above was made on the earlier bias core. On the matched core of
section 1.6 ``make powerup`` gives +2.5 mV (tt) and +10.3 mV (ss_1v6_0c)
without signal, and +10.9 mV and +33.9 mV with the sine. The residual with
the sine misses 20 mV at ss_1v6_0c, because charging Cin lifts the electrode
node by 0.26 mV through its 47 nF, which relaxes over 47 ms and shows 100
times larger at out. At 70 C the pseudo-resistor rectifies the 100 mV
output swing and the output sits about 42 mV low with the sine (ff_2v0_70c
and ss_1v6_70c, from the same deck), an effect of large signals that the
offset row cannot see.

1.10 Well leakage of the pseudo-resistor
----------------------------------------

The pseudo-resistor's shared n-well has a junction to the substrate, which
the first netlist left out. It is now the kit's n-well diode with an area of
5.0 um2 and a perimeter of 9.6 um, for a well of about 3.3 um by 1.5 um
around both devices and an n-tap. Its leakage is drawn from out through the
pseudo-resistor. Over 30 samples at tt the mean output offset is 0.83 mV at
27 C and 3.68 mV at 70 C (``make mismatch``), against 0.28 mV and about
2.5 mV without the diode.

1.11 Model bench read the OTA's gain and input capacitance wrong
-----------------------------------------------------------------

The model bench holds the OTA's output at 0.6 V with a DC-only loop back to
inp. With a loop capacitor of 1e9 F the loop was still closed at 0.01 Hz,
and A0 read 7% low. At 1e12 F, with the lowest point at 1 Hz, A0 from
gm1/g_out agrees with the directly simulated gain within 1.3%. The first
reading of Cp, with out free, counted the reset switch's drain junction
from x to out multiplied by A0, and would have swamped the pair's gate
capacitance. Cp is now taken at 1 kHz with out held at AC ground, and gives
0.48 pF at tt.

1.12 Junction noise missing from .noise
---------------------------------------

ngspice gives the MOS junctions no noise source. Most of the conductance
from x to out is junction conductance at zero bias: at ff_2v0_70c the
pseudo-resistor pair's drain junctions give 0.98 pS and the reset switch's
drain junction 1.86 pS, while the pair's channels give 0.05 pS. The channel's
.noise therefore counts only the n-well diode's shot noise (0.36 uVrms at
ff_2v0_70c), while 4kTG of the same 2.84 pS would give 2.05 uVrms. With that
term added, the input-referred noise at ff_2v0_70c would be about 4.1 uVrms
against the 3.54 uVrms of the noise row, 1.2 dB more and still within
8 uVrms. At tt and 27 C the term is 0.17 uVrms. There is no fix
in the simulator. The model bench prints the term (vn_pseudo_4ktg_uvrms)
beside its total, and the datasheet states both.

1.13 Model gain fault seen without the fault
--------------------------------------------

The planted fault on the model's gain runs ``make model-check`` and is
caught by the text that it prints. The first check printed "model gain"
whether the gain met 40 dB or not, so ``signoff run --release`` reported
that the command printed the fault's text without the fault, and the faults
check failed. The check now prints "model gain lies outside" only when the
gain misses, and a missing figure prints neither. Tests in
tests/test_model.py hold both cases.

1.14 Short en-low pulse left the reference dead
-----------------------------------------------

The first power-down opened only the kick's source. After a 10 us en-low
pulse the diode chain could not recharge ns in time, so the sense device
held the kick off while vref sat at the zero-current state: 380 us after en
rose vref was 0.073 V at ss_1v6_0c and 0.766 V at tt (scratch deck,
schematic core). A pfet_01v8 (xcs) now holds ns at vdd while en is low. The
chain still carries nothing then, and the kick fires as soon as en rises.
``signoff sim signoff/rubias_bias.toml wake`` gives 35.2 to 40.0 us of
settling after the pulse at the three corners (extracted core).

1.15 Output stage re-biased for the swing
-----------------------------------------

Three failures were met while the sinks moved to gm/ID 13 and the folding
nodes were lowered, all on the schematic.

- A high-gain servo from out to inn, used to hold out at 0.35 V for the
  headroom figures, converged at tt and ff to a second state with the pair
  fully steered, the cascode conducting backwards and inn at -0.1 to
  -0.4 V. out is now held by a source and inn is driven from that source's
  current, limited to +-20 mV.
- Placing the folding nodes at the simulated stack VDSAT (0.134 V at ss)
  plus 40 mV left the sinks 36 mV of margin and the OTA 79 dB of gain. They
  are placed at 2/(gm/ID) plus 40 mV, 0.192 V at ss_1v6_0c, which gives
  59 mV and 83 dB.
- One W = 0.6 um vbnc diode met the folding node at ss but left the sinks
  43 mV of margin and 81.4 dB at ff_2v0_70c. Two W = 1.15 um devices in
  series track the sinks better, with 56 mV and 83.2 dB there. The gm/ID
  tables put vbnc 35 to 40 mV below the simulation (narrow width and stack
  effects), so sizing/size_ota.py carries two correction constants measured
  in simulation.

1.16 Restore block not yet in the channel
-----------------------------------------

netlist/rubias_restore.spice holds a T-switch (two nfet_01v8 in a p-well
on mid, with mid tied to ref when idle), a hold timer and a done timer fed
from vbpc, a tracking release, and a window detector on x. The detector
watches x rather than out, because x leaves ref by more than microvolts
only when the loop is broken, so a subthreshold offset of n*UT*ln(10) on
each side separates overload from any signal. Three attempts were run with
a power-up deck (schematic, 0.4 s, no signal), and none holds at every
corner, so the channel still carries the reset inside rubias_ota.

- Done timer from four 10:1 mirrors of narrow units into wide diodes: done
  came 3.2 ms after power-up at tt instead of about 50 ms, and the
  electrode's relaxation froze 22 to 26 mV onto Cf. With a fifth stage and
  a longer output unit, done came at 137 ms at tt, 14 ms at ff_2v0_70c and
  not within 0.4 s at ss_1v6_0c. The narrow and wide units do not divide
  by ten in weak inversion, and the error compounds over the stages. Equal
  units in parallel are the next step.
- Wider switches (W = 0.84 um) left out 175 mV low at ff_2v0_70c 100 ms
  after power-up. The cause was not the channel charge. The tracking diode
  dumps the 2 pF gate node into out within 20 us at ff, faster than the
  OTA can sink while the switches are still half on. A long enable device
  (L = 15 um) and a weaker diode (W/L 0.21) gave +4.7 mV at ff_2v0_70c and
  -1.7 mV at tt 100 ms after power-up.
- At ss_1v6_0c the same netlist's operating point lands with out at
  0.07 V, and done never fires, so the block would break rows that the
  channel meets today.

The restore of sections 1.17 to 1.24, a counted sequence clocked by an
oscillator from I_P, replaced this block and the reset inside rubias_ota.

1.17 Icarus ran one analysis a session under d_cosim
----------------------------------------------------

The sequencer's first simulation view loaded Icarus through d_cosim
(simulation="ivlng"). An operating point followed by an ac analysis, as
every bench of the channel runs, stopped with "This VVP simulation has
already run", and a second instance of the view failed the same way. The
view now loads a Verilator model of a small wrapper (rtl/rubias_seq_cosim.v,
one input and one output vector), which ``make`` builds with ngspice's
vlnggen script into build/rubias_seq_cosim.so. An operating point, an ac
analysis and two transients separated by ``reset`` then ran in one deck,
each starting from IDLE. Icarus still runs the self-checking logic bench.

1.18 No reset edge at the start of a transient
----------------------------------------------

A transient that starts with rstn already low brings the logic no falling
edge, and with run low the oscillator gives no clock either, so the
registers kept the state of the operating point (IDLE) and power-up never
held x. Under Verilator an input held low from t = 0 was not taken as an
edge. The module's simulation-only ``initial`` block sets IDLE for the
operating point and then samples the level of rstn once, 1 ns in, entering
HOLD if it is low. Synthesis leaves the block out (``make seq`` fails if it
reaches the elaborated design).

1.19 Output walked during the release at 70 C
---------------------------------------------

In the first T-switch the out-side switch xs2 shared the gate g of the
x-side switch, so it closed gradually with the release. The middle node's
junction leakage (tens of femtoamperes at 70 C) was then drawn through xs1
from x, and out walked up by about 70 mV during TRACK (power-up deck, tt,
70 C, restore driven by PWL levels). xs2 is now driven by active, fully on
through HOLD and TRACK, so that leakage is drawn from out, and xs1 alone
sets the tracking conductance.

1.20 Operating-point offset at 0 C
----------------------------------

At 0 C the channel's operating point puts out above ref: 0.630 V at
ss_1v6_0c and 0.621 V at ff_2v0_70c's process and supply at 0 C (power-up
deck, restore driven by PWL levels, schematic bias). After power-up the
restore leaves out 28 and 19 mV below those operating points at 0.35 s, that
is near ref. The pair carries too little current at 0 C to hold x, and xs1's
zero-bias junction from x to its well, held at ref, multiplies the OTA's
offset by about 1 + R_pair/R_junction. The offset row (tt, 27 and 70 C)
does not see it. The drawn restore's leakage row will judge the junction.

1.21 Window latch on its balance point
--------------------------------------

The window's first latch was ratioed: a set and a reset device against a
keeper of L = 10 um. When inside fell within one 50 us time step, ngspice
landed held on the latch's balance point (0.69 V, 1.4 uA through both
inverters), and the trapezoidal rule held it there for the rest of the run,
so over rose at the inner threshold. With a 5 us step the same netlist
switched correctly. A latch of two static NOR gates failed the same way in
one of 30 mismatch samples at ss_1v6_0c: the floating nodes of the series
PMOS stacks let ngspice settle the latch in its other state within one
step. The kept latch is two NOR gates of the comparators' kind, NMOS inputs
against a unit load of about 1 nA, in which no node floats in any state:
over 30 samples at ss_1v6_0c the trip thresholds read 357.6 to 401.7 mV and
the release thresholds 110.5 to 141.0 mV from ref (window bench).

Runs outside signoff disagreed with signoff's own by 65 mV on the same
deck. signoff writes a .spiceinit with ngbehavior=hsa, which the kit's
models need; a debugging run must use it (SPICE_USERINIT_DIR set to the
run's spice folder).

1.22 Simulation time of the oscillator
--------------------------------------

With the window and the oscillator in the channel, a 0.22 s transient from
power-up took 177 s against 27 s without the oscillator (tt, 70 C, 20 us
steps, rusage of a copy of the swing deck): each of its edges cost about 36
time points and 200 Newton iterations of the whole channel, and the window
doubled the cost of each iteration. The overload bench's four steps and its
quiet run took more than signoff's 30 minutes. Making the ramp reset
current-limited, isolating the oscillator's bias and the Gear method did
not reduce the count. Two changes were kept: the oscillator runs at about
2 ms rather than 1 ms, with every count halved (N_h 2, N_t 100, N_q 32,
and 256 after three repeats), so the hold, release and qualifying times
are unchanged; and the overload bench runs once, judging recovery against
the output's mean in the 0.1 s before the first step, with 0.6 s windows.

Even so, the overload bench's three runs at tt took 20 to 40 minutes each
with the time step capped at 50 us, next to signoff's 30-minute limit, and
the swing bench's took several minutes at 20 us. The caps were raised, and
each raise was compared with the smaller cap on the same bench (signoff sim
at tt_1v8_27c, 0, 27 and 70 C, schematic):

- swing at 50 us: THD 0.076, 0.089 and 0.201% against 0.073, 0.087 and
  0.199% at 20 us, shift and restore count unchanged; kept. At 100 us the
  THD rose to 0.134, 0.149 and 0.214%, numerical distortion.
- overload at 500 us: recovery 60.3, 56.9 and 50.7 ms against 65.5, 65.4
  and 68.2 ms at 50 us, up to 25% apart; not kept.
- overload at 150 us: at 70 C the last step (50 mV back to 0) gave no
  restore and read 600 ms. Its waveform showed the window's latch dropping
  out in one time step when the trip comparator released, with q and qb
  swapping while inside was still low; the latch holds its state by static
  feedback, so that was a numerical event. The latch nodes carry a few
  femtocoulombs against ngspice's default charge tolerance (chgtol) of
  1e-14 C, so the step's error control never saw them. With chgtol = 1e-16
  the same run restored once a step and recovered within 70.3 ms (65 to 71
  ms over the four steps), and so did a copy with 100 fF on q and qb and
  the default tolerance.

chgtol = 1e-16 is now in the configuration's options, and the overload
bench runs at 150 us: 61.6, 62.3 and 73.0 ms at tt (0, 27, 70 C), one
restore a step, in 775 s for the three runs on a loaded machine. The swing
bench at 50 us with the new tolerance gave THD 0.076, 0.089 and 0.201% and
shifts of +3.84, +3.66 and +3.65 mV.

1.23 Operating point at 0 C with the window
-------------------------------------------

With the window in the channel, the operating point at 0 C failed its first
Newton solution, and then dynamic gmin stepping, true gmin stepping and
source stepping in turn, before ngspice fell back to a transient operating
point. Over 30 mismatch samples of the ac bench at tt and 0 C, 16 runs
ended with no operating point at all, and 13 of 30 at ss_1v6_0c, so the
bandwidth rows at 0 C failed. The window alone on the bias core converges
within 2 s for any level of out from -3 to +5 V, and without the window the
channel converged, so the failure came from the two together. A .nodeset of
out and x at 0.6 V, gmin = 1e-15, KLU, noopiter and masking the window's
over at the logic did not help; gmin = 1e-12 converged at once but to an
out of 0.92 V, the shunt's doing. Five causes were found, in this order:

- The sequencer's reset. ngspice's stepping takes the bias core, and with
  it rstn, down and up from one iteration to the next, and the bridge
  passed every edge to the logic. Holding the bridge's input constant let
  sample 15 at tt and 0 C converge in 7 s where it had failed. The
  simulation view now holds the logic's reset high for the first 2 ns and
  follows rstn after it.
- A least-width pfet_01v8 of L = 20 um in the ready detector. Sample 13
  solved to NaN on every node with W = 0.42 um and converged with 0.5 um,
  the kit hazard met before on an nfet_01v8 of the same size.
- ngspice's second pass. After the first analog solution the event-driven
  operating point calls the bridges, and where any output has changed it
  solves the analog part again: a Newton solution from the last one, and
  if that fails, all of gmin and source stepping from the start. For
  sample 10 at ss_1v6_0c the first pass converged and the second failed,
  145 s in all; with noopalter, which keeps the first pass, it took 20 s,
  with x within 0.3 uV of the two-pass result and out within 3.3 mV, the
  spread that the loop's gain puts on the solver's tolerance at x.
- The transient fallback. With the stepping failing, ngspice's transient
  operating point, 10 us from zero, "finished successfully" with x near
  0 V, out anywhere from 0.1 to 1.8 V and 8 to 26 uA of supply, or ran on
  for a quarter of an hour. The ac bench took such a point for a solution
  (gain -54 dB). The configuration now turns the fallback off, and the
  benches that judge an operating point check that x is within 20 mV of
  ref, besides hold, track, over and rstn.
- The skipped Newton solution. ngspice's default optran setting also sets
  noopiter, so every point went straight to gmin stepping, whose 16 decades
  to 1e-18 S took tens of seconds at 0 C and, depending on the iteration
  limit a step (itl2) and the step factor, failed on a different few
  samples each time (itl2 = 500 solved 6 of 9 failed samples and lost one
  that had solved). With the plain Newton solution tried first, 31 runs
  of the ac bench at tt and 0 C took 72 s against 16 minutes, and 4 of the
  60 samples at tt_1v8_27c and ss_1v6_0c failed; with gminfactor = 3 all
  four solved.

With these settings and a factor of 3 the whole ac bench (279 runs at the
three corners, signoff sim, schematic) took about 3 minutes on 8 cores, and
272 runs gave a figure; seven, all at 0 C, had no solution. Each of them
solves with one of several other step factors or iteration limits, but no
single setting tried solves every point: in the first whole CI run on
these settings (commit 3d30af0) the wake bench's operating point at
ss_1v6_0c, which every other setting tried solves, failed with 3; partial
runs of the ac bench with a factor of 5 failed on 7 of 148 runs, and with
10 and itl2 = 100 on 3 of 103, on other samples. A factor of 1.5 is kept:
4 of the ac bench's 279 runs (sample 28 at tt_1v8_27c, 3 and 27 at
ss_1v6_0c, 30 at ff_2v0_70c, all at 0 C) have no solution, and the wake,
startup, shutdown, channel, noise, psrr, loop and offset benches solve at
every corner. In the second whole CI run (commit ba3f070) the model
bench's OTA-alone deck at ff_2v0_70c then found the other solution of its
DC loop, whose unbounded controlled sources allow out at a rail with inp
far outside the supply; a nodeset of out, inp and the loop's filter now
starts it at the intended one, and the model bench solves at every corner
(signoff sim). The likely cause, not confirmed, is gmin stepping's path
through the window's thresholds, which moves with the mismatch. That part
stays open, and bandwidth_mismatch, which needs every sample, stays in
signoff/pending.

Two more attempts on sample 28 at tt_1v8_27c and 0 C (the ac deck of the
CI run, by hand): a nodeset of x and out at 0.6 V, and the same with vref
at 0.82 V and the tail at 0.99 V, near their solved values. Both failed
dynamic and true gmin stepping and source stepping as before. The
mismatch record (``make mismatch``) shows the same kind of failure in the
startup bench at ss_1v6_0c: 9 of its 30 samples have no operating point,
also with the trapezoidal rule (sample 1 by hand), so the Gear setting of
section 1.26 does not cause it.

1.24 Pseudo-resistor rectification of the 2.5 mV sine
-----------------------------------------------------

The swing bench at tt gave THD 0.05 to 0.28% and no restore, but the
output's mean moved by -29.7 mV at 70 C (-1.4 mV at 0 and 27 C) against the
quiet run. Probes of the well showed it swinging from 0.544 to 0.746 V with
a mean 43 mV above its quiet level: the out-side device of the pair
conducts as a junction diode one way and as an MOS diode the other, so it
pumps charge into the shared well, which the x-side device passes to x.
The attempts, all on the schematic, with the mean of out over 0.78 to 0.80 s
less its mean over 0.3 to 0.4 s from a run with the sine alone where the
swing bench was not run:

- one pair, no balance (swing bench): -29.7 mV at tt and 70 C;
- two pairs in series, two wells: -15.3 mV at tt and 70 C (sine run only);
- 6 fF from the well to out: -17.4 mV at tt and 70 C (sine run only);
- 12 fF from the well to out (kept, swing bench): +3.6 to +3.8 mV at
  tt_1v8_27c, +2.7, +2.4 and -5.2 mV at ff_2v0_70c (0, 27, 70 C) and +4.8,
  +4.7 and +13.0 mV at ss_1v6_0c.

The balance moves the mean by about 4 mV a femtofarad at tt and 70 C, and
the corners need different values, so no single capacitor meets the row
at ss_1v6_0c and ff_2v0_70c at 70 C together. signal_shift stays in
signoff/pending with the kept figures. THD (input_range) and the restore
count (swing_restores) are met at every point run.

1.25 Bench errors met while joining the restore
-----------------------------------------------

- The startup and wake benches read hold and track at their operating
  point without saving them, so every run voided itself; both save lines
  now hold v(xdut.hold) and v(xdut.track) (v(xramp.*) in startup).
- The first one-run overload bench called max() on a vector, which
  ngspice's control language does not have (vecmax), and echoed indexed
  vectors such as $&restores[0], which it cannot expand; each figure is
  now copied to a scalar first.
- The window and clock benches first left their block's netlist to the
  configuration's cells, but signoff writes only the cells that a deck
  instantiates, and these blocks are parts of rubias_restore, so each deck
  includes its own block's netlist.

1.26 Restore timing against the integration
-------------------------------------------

CI took 36 to 38 minutes. The overload bench's nine runs took 5 to 11
minutes each, and the planted window cut reran them two at a time for 16
minutes. rusage of the bench at tt_1v8_27c and 27 C (trapezoidal, 150 us
cap) counted 59,601 time points, 18,343 rejected ones and 533,608 Newton
iterations, 9 an accepted point; device evaluation took 314 of its 435 s.
ngspice prints "Reducing trtol to 1 for xspice 'A' devices": with the
sequencer's d_cosim in the channel, the truncation tolerance is cut from 7
to 1 for the whole circuit, so the option trtol had no effect, and the
control variable xtrtol is what sets it.

The time from the 300 mV step to the restore, which is the 32 cycles of
QUALIFY and sets the recovery, moved with the method and the step cap (the
same bench to 1.0 s, rusage and the clock's edges saved):

==========================  ==========  ==========
integration, step cap       to restore  iterations
==========================  ==========  ==========
trapezoidal, 10 us          60.9 ms
trapezoidal, 20 us          61.5 ms
trapezoidal, 50 us          66.1 ms
trapezoidal, 150 us         56.0 ms
Gear, 10 us                 59.6 ms
Gear, 20 us                 60.6 ms
Gear, trtol 7, 20 us        60.9 ms
Gear, trtol 7, 30 us        60.6 ms
Gear, trtol 7, 50 us        59.6 ms
==========================  ==========  ==========

The whole bench (2.8 s) gave recover_ms 60.5 ms and 533,608 iterations
trapezoidal at 150 us, 66.1 ms and 551,877 at 50 us, 58.0 ms and 225,817
with Gear at 150 us, and with Gear and trtol 7: 53.8 ms and 157,380 at
150 us, 59.9 ms and 332,859 at 100 us, 59.5 ms and 367,725 at 75 us, and
59.7 ms and 235,929 at 50 us. Gear at a 400 us cap read 45.1 ms. The
trapezoidal figure at 50 us, which the first benches used, stood 8% above
the smaller steps; the one at 150 us, which CI used, 8% below.

The configuration was set to Gear and xtrtol = 7, with the overload bench
capped at 50 us (commit e30d95c). The looser truncation tolerance let
the window's latch drop out again, as in section 1.22: the same bench with
10 mV steps (signoff sim at tt_1v8_27c, on a copy with both step sizes set
to 10 mV) fired no restore on the second step at 70 C and read 600 ms.
Its waveform showed q falling and qb rising 15 ms after the step, when the
trip comparator released while out was still 0.36 V above ref, beyond the
release threshold, so inside was low and the latch should have held.
ngspice scales the charge tolerance by trtol, so chgtol = 1e-16 at trtol 7
is looser than it was at trtol 1. The same point with trtol 1, or with
trtol 7 and chgtol = 1e-17, held the latch and restored 63 ms after the
step, so chgtol went to 1e-17 (commit 219204b). With it, the bench at tt_1v8_27c restored once
on every step at 0, 27 and 70 C, and recovered within 60.0, 59.8 and
63.3 ms with the 300 and 50 mV steps and 60.0, 59.7 and 63.3 ms with
10 mV steps, three runs at a time in about 4 minutes. The clock bench
alone, at 5 us, read the same period as before (1.935 ms at tt_1v8_27c), and the swing
bench at 50 us gave THD 0.0887% and a shift of +3.63 mV against 0.089%
and +3.66 mV. At tt_1v8_27c the channel bench's gain (39.845 dB) and the
startup bench's settling (42.1 us) are unchanged, and the wake settling
(32.30 against 32.40 us) and the current with en low (30.5 against
30.3 pA) moved by under 1%. The window cut still ran its nine points two
at a time, each about 2 minutes with 58,000 points at the 50 us cap.

The mismatch record on these settings (30 samples at ss_1v6_0c and 0 C,
commit 219204b) then showed two more effects of the step on the blocks alone, neither
read by a row. The clock bench, capped at 5 us, gave periods of 1.74 to
2.49 ms and duties of 0.34 to 0.51, where the nominal point reads 2.354 ms
and 0.50: in 7 samples clk carried runt pulses of 0.1 us. Sample 22 ran
clean at 2.298, 2.298 and 2.296 ms with Gear at 0.5, 1 and 2 us, and
still carried them with the trapezoidal rule at 0.5 us; sample 4 ran clean
at 1 us (2.371 ms). The clock bench now caps its step at 1 us. The window
bench, capped at 50 us, read sample 2's upper release threshold at
370.2 mV, 5 mV inside its trip threshold: the latch dropped out when the
trip comparator released. At 20 and 10 us it read 120.9 mV, as the
trapezoidal rule did at 50 us, so the window bench now caps its step at
20 us. In the same record the overload bench restored once on every step
of all 30 samples.

The whole CI on these settings (.ci/run on a clean clone of commit
0d060ef, run alongside ``make mismatch``) then failed the function row:
the channel bench at ff_2v0_70c read 25.1 dB. Its waveform showed track
already high and hold low 0.1 ms into the supply ramp, with out at
0.13 V, so the power-up HOLD had ended within a tenth of a clock period,
and out stayed below ref through the 50 ms run. A copy of the same deck
with the trapezoidal rule, trtol 1 and chgtol = 1e-16 held, tracked and
read 39.76 dB, as CI did before, and so did copies with Gear at trtol 1
(39.757 dB with chgtol = 1e-16 and with 1e-17), so trtol 7 is what let the
hold end. The oscillator's edges at trtol 7 are the likely cause, as in the
clock bench's runt pulses, but that was not confirmed. Gear at trtol 1
with the 150 us cap (225,817 iterations and 58.0 ms for the whole overload
bench at tt_1v8_27c and 27 C, above) has not been run through CI. The configuration went back to the settings of section 1.22
(trapezoidal, trtol 1 under XSPICE, chgtol = 1e-16, overload capped at
150 us), which passed CI twice; the clock bench keeps its 1 us cap and its
own Gear option, and the window bench its 20 us cap, each a bench of one
block that no row reads. The restore's times in the channel benches
therefore keep the error of the table above (56.0 against 60.9 ms to the
first restore at tt_1v8_27c and 27 C), and CI its 36 to 38 minutes. The
mismatch record of commit 0d060ef is kept as written: its ac, offset and
bias figures do not depend on the integration, but its swing, overload,
startup, window and clock figures come from the Gear settings.

1.27 Overload bench time and the sequencer's reset at an operating point
------------------------------------------------------------------------

CI on commit b7cc204 passed in 2616 s, far from the 10 minutes that it
should take. signoff gives each planted fault an equal share of the cores,
so with six faults in rubias.toml each ran on one core, and the window cut
ran its nine overload points one after another. The overload bench is the
longest run of the spec stage too.

The bench now uses the Gear method (trtol stays 1, which XSPICE sets, and
chgtol 1e-16 as in the configuration); the clock bench already did. Single
ngspice runs at tt_1v8_27c and 27 C, on an otherwise idle machine unless
noted:

- the bench to 1.0 s (power-up, the 300 mV step and its restore), 150 us
  cap: 88 s with Gear and 173 s with the trapezoidal rule, both run side by
  side; the first restore after the step (hold above 0.9 V) came 57.9 and
  59.8 ms after it, against 58.4 and 61.0 ms with a 10 us cap (385 and
  391 s), so the cap moves the time by 0.5 ms with Gear and 1.1 ms with the
  trapezoidal rule, and the two methods differ by 2.5 ms at 10 us;
- the window cut (the planted fault) over the whole 2.8 s with Gear: 77,194
  Newton iterations, 24,597 time points, 66 s of analysis; the same deck
  to 1.0 s took 93,881 iterations with the trapezoidal rule and 49,451 with
  Gear;
- signoff sim of the whole bench at its three temperatures, with about
  twelve runs sharing the eight cores: 4.8 to 7.1 minutes a run with Gear
  where the trapezoidal rule took up to 9.7.

With Gear the bench read 58.0 to 60.1 ms at tt_1v8_27c and 66.9 to 71.0 ms
at ss_1v6_0c (0, 27 and 70 C), one restore on every step, against 61.6 to
73.0 and 75.6 to 77.6 ms with the trapezoidal rule (datasheet, run S2).

Starting the bench from its operating point, which would skip the restore
after power-up, was tried and dropped: ngspice's dynamic gmin stepping
failed at ff_2v0_70c and 0 C, and true gmin stepping took about 3 minutes,
longer than the restore that it saves. The first try showed a fault of the
sequencer's simulation view instead: with en high at the operating point,
hold rose 2 ns into the transient and the channel ran a whole restore.
ngspice's event printout showed the d_or gate that joined rstn with the
operating-point hold starting the transient at 0 and rising only after
its 1 ns delay, while both of its inputs were already 1, so the logic saw a
reset. The two are now joined by a behavioural source on the analog side,
whose bridge is right from the first time point. The new idle bench (20 ms
from the operating point with en high, tt_1v8_27c) reads no restore and
the old view one restore with out moved by 10 mV; it is the configuration's
own row idle_from_op, and the planted fault sequencer_reset_gate puts the
gate back. No other bench starts a transient from an operating point with
en high, so no figure of the channel moved: at tt_1v8_27c the channel bench
still reads 39.845 dB and the wake bench 33.8 us.

1.28 The window's latch reset within one simulator step
-------------------------------------------------------

The record runs on commit bd7202c (overload bench with the Gear method
and a 150 us cap) missed overload_recovery at tt_1v8_27c and 70 C: the 50 mV
step back at 2.2 s fired no restore, and out read 599.99 ms against the
500 ms row. The other three steps there, and every step at 0 and 27 C and
at ss_1v6_0c, restored once within 58 to 71 ms. A second signoff run of
the same deck, and the deck alone with signoff's start-up file (one
thread), gave the same miss; the deck alone on ngspice's default threads
missed the 300 mV step back instead, so the fault moves with rounding.

The saved nodes of the window showed the cause. The step back drives out
to 1.75 V, the pseudo-resistor brings x back to ref within 1 ms, and out
relaxes towards ref while the window holds over high and the oscillator
runs through QUALIFY. 11.6 ms after the step, out passed back through the
trip threshold (0.986 V, 386 mV above ref), and in one time step of
1.5 us outside fell from 1.8 V to 0 while the latch went with it: q from
1.8 V to 0 and qb from 0 to 1.05 V. No current in the circuit does that:
q's three pull-downs are gated by inside, sleep and qb, all at 0 V
before the step. The latch's two stable states are both solutions of that
step, and its 5 fF nodes carry too little charge over a microsecond step
to hold Newton's iteration in the first. The sequencer saw over fall,
went back to IDLE, and out settled on the pseudo-resistor alone.

The same deck with the trapezoidal rule, run beside it, held the latch
through the crossing and restored every step at 0, 27 and 70 C (longest
step 62.1, 62.1 and 71.1 ms), in 320 s against Gear's 194 s, and the
overload bench went back to the trapezoidal rule (commit 2631a3d).

That did not cure it. On that commit the bench with 10 mV steps, at
tt_1v8_27c and 70 C, fired no restore on the step back at 1.0 s and on
the step at 1.6 s, and read 599.9 ms. Both times the latch fell within one
150 us step as out passed a trip threshold in QUALIFY, with inside at 0 V
before and after: q from 1.8 V to 0.32 V while outside fell, and from
1.8 V to 0 once outside had fallen. So the latch's state hung on the
step size with either rule. Two copies of that deck, run alone with
signoff's start-up file, each restored all four steps: one with 50 fF on
q and qb instead of the 5 fF wire estimate (a test of the cause only), and
one with the two loads of q and qb made ten units (10 nA) instead of
one. The Gear deck of the 50 mV miss with the ten-unit loads restored all
four steps as well. A latch held by 1 nA against nodes of a few fF has
almost no conductance to keep Newton's iteration in its basin, and the
same weakness would leave it open to coupling in silicon.

The latch's loads became ten units (commit 61afe70). The window draws
about 9 nA more while reset (q's load flows into inside's pull-down): 47.0,
40.8 and 53.6 nA at tt_1v8_27c, ss_1v6_0c and ff_2v0_70c in the window
bench. That was not enough. On that commit the overload bench with the
trapezoidal rule missed the 50 mV step back at ss_1v6_0c and 70 C, where
in one 13 us step, with outside already low and inside at 0 V, q fell from
1.6 V to 0.40 V and qb rose to 0.47 V; after it, q and over alternated
between about 0.2 mV and 0 from one time point to the next, the
trapezoidal rule's ringing. With Gear the same commit missed the 50 mV
step back at ff_2v0_70c and 70 C.

The fix that stands removes the second state while it matters. The
sequencer needs the latch's memory only in QUALIFY, or in IDLE once over
has risen and run with it; both are runp high with neither hold nor track
(idle). There two series nfets on runp and idle now hold qb low, so q is
not(inside) alone: over stays high until out comes within a release
threshold, as the latch kept it, and falls there, but no step can land in
a second state, since there is none. In HOLD and TRACK, and in IDLE before
over rises, the latch is as it was, and the sequencer's logic is
unchanged. The window bench ties runp and idle low and reads the same
thresholds (385.3 mV trip and 127.4 mV release above ref at tt_1v8_27c).

With the clamp, run side by side on one copy each: the overload bench
with Gear restored every step once at all nine corner and temperature
points, and so did the bench with 10 mV steps at tt_1v8_27c; the
longest steps read 57.9 to 60.2 ms at tt_1v8_27c, 67.0 to 71.0 ms at
ss_1v6_0c and 47.4 to 50.1 ms at ff_2v0_70c, each step within about 2 ms
of the others at its point. With the trapezoidal rule the same steps
scattered more (57.8 to 68.7 ms at tt_1v8_27c alone), and at ff_2v0_70c
and 0 C all four steps read 600 ms although each fired one restore: out
did not stay within 20 mV of its rest level. That was not looked into
further. The overload bench runs with Gear again, which also takes
about half the time.

1.29 The sequencer decided on an unsynchronised over
----------------------------------------------------

over comes from the window and is asynchronous to the oscillator, yet it
reached the state register with no synchroniser. At QUALIFY's last
counted edge the next state was HOLD (101) with over high and IDLE (000)
with it low, so bits 2 and 0 both followed over at that one edge, and an
over falling within a flip-flop's setup and hold window, or within the
skew between the two bits' logic, could leave the unused code 100. There
hold was high, track low and run (state[0] or over) low, so the
oscillator stopped, hold kept the T-switch closed, out followed x and the
channel had unity gain, with out at ref and over low for good: only en
low freed it. Codes 010 and 110 stopped the clock the same way. The logic
bench changed over only between edges and never placed a code, the
d_cosim view samples over once for all flip-flops, and the timing
constraints gave over an input delay as if it were synchronous.

The logic bench now places the state register at each unused code with
over low and the clock stopped, and at 100 and at 001 just after
QUALIFY's last edge with over fallen before it, and requires IDLE with
the clock stopped, or HOLD and a whole restore, with run high until then.
On the module of commit bfcf01c, with the bench otherwise as it was,
these checks gave 4 failures: codes 100, 010 and 110 placed in IDLE, and
100 after QUALIFY's last edge, each with run low; 111 and 001 reached
IDLE.

The fix: over reaches one flip-flop, over_meta, and every decision reads
the next, over_sync. over_meta keeps a sampled 1 until over_sync has it,
so run never passes from one register to another on an edge. run is high
while any state bit, over or either copy is, and the unused codes go to
HOLD (100, 110, 111) or IDLE (010) at the next edge. The timing
constraints declare over asynchronous instead of giving it an input
delay. The bench's reference model decides on the two-edge copy, and the
bench also places every combination of the state register and both
synchroniser flip-flops, with over low and with over high until HOLD,
and requires IDLE with the clock stopped and run high until then. The
sweep holds the unused codes placed with over low, which the bench first
ran as checks of their own, on the old module.

The first cut sampled over in HOLD as well. The overload bench on it read
600 ms for every step at tt_1v8_27c and ss_1v6_0c at 27 C, with the rest
level 28.3 and 29.8 mV above ref. With over and the clock saved at
tt_1v8_27c and 27 C: during the power-up HOLD, over rose from 2.40 to
2.87 ms as the window settled, the edge that ended HOLD (2.78 ms) sampled
it, and TRACK read that copy at its second edge, left for QUALIFY and
went to IDLE with x unreleased. The old module read over itself at
TRACK's first edge, after it had fallen. HOLD's edges now sample nothing,
since hold forces out there; TRACK's first two edges read those zeros,
and a persistent over leaves TRACK at its third edge instead of its
first. The overload bench then restored every step once at all nine
points.

1.30 The window's latch set within one simulator step in IDLE
-------------------------------------------------------------

The mismatch record R12 (``make mismatch`` on commit 64ebcd1) gave one
restore during the 2.5 mV sine of the swing bench, in sample 9 of 30 at
ss_1v6_0c and 0 C, where that sample read 0.28% of THD and a shift of
75.2 mV; the other 29 read 0.076 to 0.085% and 4.71 to 4.89 mV with no
restore, as in R11. The sample's deck, rerun alone with the window's
nodes saved, showed the cause. With the sequencer in IDLE and the clock
stopped, out swung to 127 mV below ref, through the lower release
threshold, and in one time step of 19.8 us inside fell from 1.6 V to 0
while the latch went from reset to set: q from 0 to 1.41 V and qb from
1.6 V to 0, with outside at 0 V throughout. Nothing in the circuit sets
the latch without outside: q's pull-down on qb holds it low until qb
falls, and qb falls only on outside or q. It is the failure of section
1.28 in the state where the clamp does not act, IDLE before over rises.
Once over had risen, the oscillator ran and the clamp made over follow
out beyond a release threshold, which a 246 mV sine crosses every half
period; the clock's edges happened to sample over high for a whole
QUALIFY, and a restore followed.

The same deck with the sequencer of commit bfcf01c (its Verilator model
rebuilt, and the pin loads of that module, 23 and 46 fF) held the latch
through the same crossing, inside falling over two time points and q
staying at 0, and gave no restore. The logic does not reach the latch in
IDLE with the clock stopped, so the difference is the time steps that
the changed loads and events give, as in section 1.28, where the failure
moved with rounding. The latch still holds its state by 10 nA loads
against a few femtofarads in HOLD, TRACK and IDLE before over rises, and
no change of the analog circuit was made here: the record stands with
that sample's restore.

1.31 The overload bench's time step shortened the oscillator's period
---------------------------------------------------------------------

The overload bench caps its time step at 150 us, which shortens the
oscillator's period in the whole channel, so its recovery figures read
short, most at ff_2v0_70c (datasheet, section 7.3). A copy of the bench
with the 50 mV step at 0.4 s, run to 0.48 s at ff_2v0_70c and 70 C with
the clock saved, gave these periods in QUALIFY against the clock bench's
1.602 ms (run S4):

===============  ==================  ===================
step, method     period in QUALIFY   HOLD after the step
===============  ==================  ===================
150 us, Gear     1.349 to 1.350 ms   45.3 ms
20 us, Gear      1.566 to 1.599 ms   53.0 ms
5 us, Gear       1.597 to 1.602 ms   52.0 ms
===============  ==================  ===================

The bias lines (vbpc, vbn and vref) did not move from their values
before the step, so the shortening is the integration's. At 5 us one
clock pulse was a runt: the clock's latch went from one state towards
the other within one time step with its inputs steady (q from 2.0 to
0.63 V), clk fell to 0.21 V and rose again within about 10 ns, and the
sequencer counted one edge more, so HOLD began one period early. The
same copy run to 0.425 s with the trapezoidal rule gave 1.594 to
1.600 ms and no runt, and with Gear again the same runt. The full bench
with a 20 us cap, at 0, 27 and 70 C, gave periods 1 to 10% below the
clock bench's, so its figures do not replace the withdrawn ones.
