# Rubias

Rubias is an ECG and EMG recording channel for SKY130 1.8 V devices. A
capacitively coupled amplifier gives 40 dB of gain from the electrode to the
output, and its upper -3 dB bandwidth stays within 3 to 8 kHz at every corner
and over fixed-seed mismatch. The amplifier is biased from a MOS-only
reference that outputs the NMOS threshold voltage extrapolated to 0 K (VTH0).
The reference core current is a multiple of the specific current, so the
weak-inversion gm of the input pair follows mobility only, and neither a
threshold nor a poly sheet resistance.

## 1 Design

The electrode drives the input capacitor Cin (100 MIM units) into the
summing node x, which is the inverting input of a folded-cascode OTA with a
pfet_01v8_lvt input pair. The feedback capacitor Cf (one unit of the same
drawing) and a back-to-back PMOS pseudo-resistor close the loop, so the
mid-band gain is Cin/Cf. The non-inverting input is the reference input ref,
and the output rests at its level. The load capacitor CL sets the upper
corner from the simulated gm of the input pair.

```
                                  rubias
             +-----------------------------------------------------------------+
  in  -------+--| Cin |--+-- x --------------------- inn                       |
             |           +--| Cf |----------+                                   |
             |           +--[pseudo-R]------+   rubias_ota           out ------+--- out
  ref -------+------------------------------------ inp  (folded       |        |
             |                                          cascode)      CL       |
             |     rubias_bias (drawn)                    ^                    |
  en  -------+---> VTH0 reference + start-up              | tail vbpc          |
             |     + tail-bias generator -----------------+ vbn vbnc           |
             |              | vref vbpc vbn                                    |
             |              v                                                  |
             |     rubias_restore: T-switch x<->out, tracking release,         |
             |     window on out, gated oscillator, en buffer, ready           |
             |        | rstn clk over        ^ hold track run                  |
             |        v                      |                                 |
             |     rubias_seq (SystemVerilog, co-simulated through d_cosim)    |
             +-----------------------------------------------------------------+
```

The reference is the beta-multiplier of "A Voltage Reference Circuit for
MOSFET Variation Compensation" (Ueno et al., 11th System LSI Workshop, 2007,
sections 6 to 9). Its resistor is a triode NMOS stack (MR1) with its gate at
vref, and a subthreshold gate-source stack adds the PTAT part that cancels
the threshold's slope. The core current I_P is mirrored ten times into the
OTA tail through a cascoded mirror. The start-up senses vref and pulls the
mirror gate low whenever vref is low, in DC as well as during a supply ramp.

The blocks and their ports are listed below. Each block is one SPICE
subcircuit in netlist/.

| block | subcircuit | ports |
|---|---|---|
| VTH0 reference | rubias_vref | vdd vss pd pdb vref vbp |
| start-up | rubias_startup | vdd vss pdb vref vbp |
| tail-bias generator | rubias_tailbias | vdd vss vbp tail vbpc vbn vbnc |
| bias core | rubias_bias | vdd vss en vref tail vbpc vbn vbnc |
| OTA | rubias_ota | vdd vss inp inn out tail vbpc vbn vbnc |
| feedback network | rubias_feedback | vss in inn out |
| restore (analog part) | rubias_restore | vdd vss en ref inn out vref vbpc vbn hold track run rstn clk over |
| output window | rubias_window | vdd vss sleep ref out vbpc runp idle over |
| gated oscillator | rubias_clock | vdd vss sleep run vref vbpc vbn clk |
| restore sequencer | rubias_seq (rtl/rubias_seq.sv; netlist/rubias_seq.spice is its d_cosim view) | vdd vss rstn clk over hold track run |
| channel | rubias | vdd vss en in ref out |

The restore's ports differ from the plan's table by vref and vbn: vref
tells the ready detector that the reference is up and is the oscillator's
threshold, and vbn sets the oscillator's ramp and comparator currents as a
count of unit fingers. The window and the oscillator are subcircuits of the
restore, each in its own file.

### 1.1 Bias core and matching

The reference sets the tail current, so its mismatch moves gm1 and f_H as
much as a process corner does. The core is therefore built from two unit
devices, so that every ratio is a count of equal units. The device sizes are
listed below.

| device | unit | count |
|---|---|---|
| PMOS mirror (4 reference branches, 10 tail units, 2 bias branches) | pfet_01v8_lvt W = 8 um, L = 20 um | 16 |
| M1, M2, MA, MB, MS | nfet_01v8 W = 16 um, L = 2 um | 1, 8, 1, 20, 2 |
| MR1 (triode resistor) | nfet_01v8 W = 3 um, L = 19 um in series | 3 |
| MC | nfet_01v8 W = 3 um, L = 10 um in series | 3 |

`make mismatch-budget` gives each device's share of the tail current's
sigma, from the kit's matching constants and a 1 mV gate-offset sensitivity
run. The mirror diode xp2 is the largest term (2.1%), and the root-sum-square
of all terms is 2.55% against 2.54% from 30 fixed-seed samples of the same
schematic. At tt and 1.8 V, I_P is 0.206 uA and VREF is 0.797 V, which moves
0.83 mV from 0 to 70 C (`make vref-sweep`).

rubias_bias is drawn by layout/rubias_bias.py, a gdstk script that
`make layout` runs into build/gds/rubias_bias.gds. M1, the eight units of M2
and the two of MS share one common-centroid row, MA and the twenty units of
MB another, and the sixteen PMOS units form one common-centroid array of four
rows. Every row ends in shorted dummies. The core measures 18 524 um2
(0.019 mm2) with its power-down devices (`signoff run
signoff/rubias_bias.toml`). Every bench of the channel simulates its extracted netlist,
with 1.65 pF of wiring capacitance, while the OTA and the feedback network
stay schematic with estimated wire loads.

### 1.2 Power-down

en is a 1.8 V logic input from the chip, high for recording and low for
power-down, and must never float. It drives only two inverters of
pfet_01v8 and nfet_01v8, one in the bias core and one in the restore, whose
pfet stays off with its gate at 1.8 V and vdd at 2.0 V. With en low, the start-up's kick opens through a
series NMOS, ns is preset to vdd, vref, n1 and na are clamped to vss, vbp
and vbpc to vdd, and vbn and vbnc to vss, so every branch of the channel is
off. out is undefined while en is low. When en rises the clamps and the
kick release together and the reference starts as at power-up, and the
restore passes through HOLD and TRACK once vref is up. The figures below
are single `signoff sim signoff/rubias.toml` runs at tt_1v8_27c with the
extracted core and the schematic restore (datasheet, run S1).

| mode | figure | tt_1v8_27c |
|---|---|---|
| en low | supply current (shutdown bench) | 30.4 pA |
| en rising | vref within 1%, worst of three wakes (wake bench) | 33.5 us |
| en rising | 100 Hz gain 30 to 50 ms after the last rise (wake bench) | 39.87 dB |

Before the window and the oscillator joined the channel, the shutdown and
wake rows met their limits at every corner in a whole `signoff run
signoff/rubias.toml` on the netlists of commit 470ca47 (15.6 pA, 30.2 us,
39.97 dB at tt).

### 1.3 Pseudo-resistor

The pseudo-resistor is one back-to-back pair of minimum pfet_01v8 devices
whose shared n-well sits on their common source. The lower corner f_L runs
from below 1 mHz at 0 C to a few hertz at 70 C, and most of the conductance
from x to out is junction conductance at zero bias, not channel
conductance. ngspice's default gmin would cap the resistance near 1e12 Ohm,
so every deck runs with gmin = 1e-18 from the configuration's [spice]
options. The well's junction to the substrate is in rubias_feedback as the
kit's n-well diode (5.0 um2, 9.6 um of edge). Its leakage is drawn from out
and raises the output offset at 70 C. The kit's combined library has no
card for that diode, so models/ps2nw_mult.spice sets its two junction
multipliers to the tt values, which scale only its capacitance. A 12 fF
MIM unit from the well to out makes the well follow out by a little over
half, so that the pair's two devices share the output swing: with the well
held only by its capacitance to vss, a 2.5 mV sine at 70 C moved the
output's mean by -30 mV. The balance does not hold at every corner (section
2, signal_shift).

### 1.4 Restore and sequencer

The pair passes too little current to charge Cin after power-up or to bring
the output back from an electrode step, so rubias_restore holds and
releases x, and rubias_seq, the channel's only logic, times it by counting
cycles of a gated oscillator.

- T-switch. xs1 (x to mid, in its own p-well on mid) and xs2 (mid to out,
  in the substrate) hold x on out; while idle, xs3 ties mid to ref, so xs1
  sees only x - ref and no junction from x is biased by the swing.
- Tracking release. After HOLD the gate of xs1 discharges into out through
  a diode xdr with a current falling as 1/t, which xs1 copies, so the
  switch's time constant across Cf grows with time and the electrode's
  47 ms relaxation bleeds away instead of being frozen on Cf.
- Window. rubias_window compares out with ref through subthreshold
  source-follower chains in steps of n*UT*ln(K), which track temperature
  as the thresholds should. over rises beyond about ref +- 0.38 V and falls
  within about ref +- 0.13 V, and the window draws nothing from ref. A
  latch keeps over between the two; once the oscillator runs outside HOLD
  and TRACK (runp and idle high), two series nfets hold its second node
  low, so over is then out beyond a release threshold, with no second
  state for a simulator step to land in (Rubias design failures, 1.28).
- Oscillator. rubias_clock ramps two 1 pF MIM capacitors in turn on
  I_P/256 up to vref, a period of about 2 ms, and runs only while run is
  high.
- Sequencer. rtl/rubias_seq.sv has four states. over, asynchronous to
  the oscillator, reaches one flip-flop alone, and every decision reads
  the next one's copy, over_sync, two clock edges after over (a 1 that
  only one edge samples is held for two). Edges in HOLD sample nothing,
  since hold forces out there. run = hold or track or qualify
  or over or either copy, so the clock runs until every sampled over has
  been decided. The register's four unused codes leave at the next edge
  with run high, for HOLD (100, 110, 111) or IDLE (010).

| state | hold | track | run | left when |
|---|---|---|---|---|
| IDLE | 0 | 0 | over or a copy | over_sync is high at a clock edge (to QUALIFY) |
| QUALIFY | 0 | 0 | 1 | over_sync is low at an edge (to IDLE), or N_q = 32 cycles pass (to HOLD; 256 after three restores in a row) |
| HOLD | 1 | 0 | 1 | N_h = 2 cycles pass (to TRACK) |
| TRACK | 0 | 1 | 1 | N_t = 100 cycles pass (to IDLE), or over_sync is high (to QUALIFY) |

A restore therefore begins at the 34th clock edge after over rises, and
QUALIFY ends at the third edge after over falls. TRACK's first two edges
read the zeros that HOLD's edges sampled, so a persistent over leaves
TRACK at its third edge. `make seq` synthesises the module to 110
sky130_fd_sc_hd cells of 871 um2 in all, 15 of them flip-flops, with no
latch, through the OpenROAD flow's Yosys step (run on the netlists of the
commit that carries this sentence). In that netlist over drives two
gates, one before run's output gate and one before the first synchroniser
flip-flop, and nothing else.

rstn is en AND ready, where ready rises once vref is up, so the channel
passes through HOLD and TRACK after every power-up and every rise of en,
whether en rose before or after the supply. With en low, sleep clamps the
window's and the oscillator's bias, holds over and clk low and resets the
sequencer into HOLD. At an operating point the simulation view is in IDLE,
and a transient that starts there with en high stays in IDLE (idle bench,
row idle_from_op of the configuration).
The oscillator's period of 2 ms, rather than the plan's 1 ms with twice
the counts, gives the same hold, release and qualifying times with half the
edges that every transient of the channel must resolve (Rubias design
failures, section 1.22).

## 2 Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), holds the figures
that an integrator needs, with their plots, the model's comparison with the
transistors, the lower corner, the restore and the area. Unless noted, the
table below comes from the `signoff run signoff/rubias.toml` of `.ci/run`
on a clean clone of commit 1a1d4d5 (R10), which simulates the extracted bias
core with the OTA, the feedback network and the restore as schematics, and
ended in SIGNOFF OPEN: what failed is all in signoff/pending. Signoff's own
table marks these rows "schematic" because the configuration is of kind
models. The core-alone row comes from `signoff run --release
signoff/rubias_bias.toml` on commit f68afb7 (R2), and the gain's mismatch
sigma from `make mismatch` on commit 3f006c0 (R3); the restore's rows are
in the datasheet's section 7. On commit 64ebcd1, whose sequencer reads
over through a synchroniser, the channel and startup benches at the three
corners (`signoff sim`, run S4 of the datasheet) gave the table's
transient gain, power and reference settling to the printed digit.

| row | limit | tt_1v8_27c, 27 C | worst, where | mismatch spread | source, run |
|---|---|---|---|---|---|
| tail current, process spread at 27 C and 1.8 V | within 20% | 2.014 uA | 3.2% (1.949 uA at ss_1v6_0c, 2.079 uA at ff_2v0_70c) | sigma/mean 2.10% at tt | extracted, R10 |
| tail current, process and 0 to 70 C (stretch) | within 10% | 2.014 uA | 7.4% (1.896 uA at ss_1v6_0c and 0 C, 2.162 uA at ff_2v0_70c and 70 C) | | extracted, R10 |
| upper -3 dB bandwidth | 3 to 8 kHz | 4.69 kHz | 3.99 kHz at ss_1v6_0c and 70 C, highest 5.55 kHz at ff_2v0_70c and 0 C | not measured in R10: 5 of 270 mismatch runs at 0 C had no operating point | extracted, R10 |
| gain at 100 Hz | 39.5 to 40.5 dB | 39.90 dB | 39.90 dB at ss_1v6_0c | sigma 0.004 dB at tt (R3) | extracted, R10 |
| input-referred noise, 1 Hz to 1 kHz, from .noise | below 8 uVrms | 3.96 uVrms | 4.02 uVrms at ff_2v0_70c | | extracted, R10 |
| output offset from ref | within 20 mV at 3 sigma, tt | -3.51 to 9.67 mV at 3 sigma | tt only | 30 samples | extracted, R10 |
| supply rejection at 100 Hz, input-referred | at least 40 dB | 70.0 dB | 69.0 dB at ff_2v0_70c | | extracted, R10 |
| supply power | below 20 uW at tt | 8.56 uW | tt only | | extracted, R10 |
| gain in transient, 1 mV at 100 Hz | 39.5 to 40.5 dB | 39.84 dB | 39.76 dB at ff_2v0_70c | | extracted, R10 |
| phase margin with load | at least 55 deg | 89.8 deg | 89.7 deg at ff_2v0_70c | | extracted, R10 |
| reference settling after a 10 us supply ramp, in the channel | within 200 us | 42.1 us | 43.2 us at ff_2v0_70c | | extracted, R10 |
| reference settling, bias core alone | within 200 us | 34.5 us | 42.0 us at ff_2v0_70c | | extracted, R2 |
| model against transistors, upper bandwidth | within 15% | 0.91% | 0.93% at ss_1v6_0c | | model, R10 |
| model against .noise, integrated noise (stretch) | within 1 dB | 0.05 dB | 0.05 dB at ff_2v0_70c | | model, R10 |

The mismatch spread of every bench figure is in doc/mismatch.rst, written by
`make mismatch`. Its latest record (R12, commit 64ebcd1, 3076 s) ran the
netlists and settings of R10 with the sequencer's synchroniser: over 30
samples at ss_1v6_0c and 0 C each step of the overload bench fired
exactly one restore, the longest recovering in 67 to 76 ms, and the
2.5 mV sine fired none in 29 samples and one in the 30th, where the
window's latch set within one simulator step in IDLE with no trip (Rubias
design failures, section 1.30). The shortest benches
were also run on the schematic at the
supply and temperature crossings that the sign-off corners leave out, with
the saturation margins of the core's devices (`make crossing`, in
doc/crossing.rst). A row that misses, or a part of the specification that is
not built, stands in signoff/pending with its figure and reason, and CI
prints that list. It holds signal_shift, missed at 70 C at ss_1v6_0c and
ff_2v0_70c after four recorded attempts (Rubias design failures, section 1.24),
bandwidth_mismatch, which needs all 30 samples and lacks five at 0 C whose
operating point ngspice does not find (section 1.23 there), and the three
blocks not drawn yet.

## 3 Use

Two commands do the whole set-up on a fresh machine and run the work.

| command | what it does |
|---|---|
| `make run` | the channel's transient at tt_1v8_27c, printing its 100 Hz gain (gain_tran_db) and supply power (power_uw) |
| `make test` | pytest of the measurement, model and layout code, `make layout`, then `signoff run` on every configuration in signoff/ |

`.ci/run` checks the tools, then runs these two commands and prints
signoff/pending. On a clean clone of commit 1a1d4d5 (R10) with an empty
HOME, alone on the machine, it passed in 1150 s (19 minutes) on 8 cores:
`signoff run signoff/rubias.toml` ended in SIGNOFF OPEN, with only the rows
of signoff/pending failing, and `signoff run signoff/rubias_bias.toml` in
SIGNOFF PASS. Its spec stage took 653 s and its seven planted faults
458 s. The clean run on commit 17a80af, whose sequencer synchronises
over, ended with the same verdicts in 1646 s (spec stage 962 s, faults
636 s); why it took longer was not looked into. Earlier clean runs took 2293 s on commit c9e7c97 and 2616 s on
commit b7cc204, with the overload bench on the trapezoidal rule. That is
still about twice the 10 minutes that CI should take. Most of it is the
overload bench: a 2.8 s transient with the oscillator running must resolve
every edge (Rubias design failures, section 1.22), and signoff gives each
planted fault one of the eight cores, so the window cut runs its nine
overload points one after another. The Gear method halves the bench's time
against the trapezoidal rule (sections 1.27 and 1.28 there); it could be
used only once the window's latch had no second state while the sequencer
qualifies a step. The whole ac bench, 279 runs, takes about 3 minutes.

The targets below are run by hand. Each writes only under build/, except the
recorded runs, which rewrite their file in doc/.

| command | what it does |
|---|---|
| `make layout` | build/gds/rubias_bias.gds from layout/rubias_bias.py |
| `make seq` | build/rubias_seq_cosim.so, the Verilator model that the sequencer's d_cosim view loads, then the module's Yosys synthesis to sky130_fd_sc_hd through the OpenROAD flow, printing cells and area and failing on a latch |
| `make gmid` | gm/ID tables of nfet_01v8, pfet_01v8 and pfet_01v8_lvt at tt, ss and ff |
| `make sizes` | device sizes of the OTA and tail-bias generator from those tables |
| `make vref-sweep` | I_P, VREF and the overdrive of MR1 over 0 to 70 C |
| `make mismatch-budget` | each core device's share of the tail current's sigma |
| `make crossing` | the shortest benches at the supply and temperature crossings (doc/crossing.rst) |
| `make mismatch` | 30 fixed-seed samples of the bias, startup, ac, offset, swing, overload, window and clock benches (doc/mismatch.rst) |
| `make powerup` | the output residual 50 ms, 0.35 s, 1 s and 2 s after power-up |
| `make plots` | the datasheet's plots in doc/plots/, from fresh `signoff sim` runs |
| `make model-check` | the model bench at tt_1v8_27c, failing unless the model's gain is 40 dB within 0.5 dB |

## 4 Tools

The project needs the tools below on the PATH. `make setup`, which every
target calls, installs the Python packages of requirements.txt.

| tool | use |
|---|---|
| ngspice 45 | every simulation, with the SKY130 models under $PDK_ROOT |
| signoff | the sign-off command, which runs the benches at every corner, checks and extracts the drawn core, and judges the figures against the locked limits |
| Magic, netgen, KLayout | DRC, LVS and extraction of the drawn core, run by signoff |
| python3 | sizing scripts, measurement code, the channel model and the layout script, with numpy, spicelib, gdstk and pytest, and matplotlib for the plots |
| Verilator 5 | the sequencer's model for ngspice's d_cosim, built by ngspice's vlnggen script (`make`, any target that simulates the channel) |
| Icarus Verilog 13 | the sequencer's self-checking logic bench (seq bench) |
| Yosys and the OpenROAD flow ($FLOW_HOME) | the sequencer's synthesis to sky130_fd_sc_hd (`make seq`) |

Raw files are read with spicelib (`RawRead` in its ngspice dialect) rather
than a parser of the project's own. Because spicelib accepts a text file
without complaint, rubias/raw.py checks the plot name, variables and point
count after each read.

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that all that failed is on the pending list.
