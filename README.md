# Rubias

Rubias is an ECG and EMG recording channel for SKY130 1.8 V devices. A
capacitively coupled amplifier gives 40 dB of gain from the electrode to the
output, and its upper -3 dB bandwidth stays within 3 to 8 kHz at every corner.
The amplifier is biased from a MOS-only reference that outputs the NMOS
threshold voltage extrapolated to 0 K (VTH0). The reference core current is a
multiple of the specific current, so the weak-inversion gm of the input pair
follows mobility only, and neither a threshold nor a poly sheet resistance.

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
             +-----------------------------------------------------------+
  in  -------+--| Cin |--+-- x ---------------- inn                      |
             |           +--| Cf |----------+                            |
             |           +--[pseudo-R]------+    rubias_ota       out ---+--- out
  ref -------+---------------------------------- inp  (folded     |      |
             |                                        cascode)    CL     |
             |     rubias_bias                          ^                |
             |     VTH0 reference + start-up            | tail vbpc      |
             |     + tail-bias generator ---------------+ vbn vbnc       |
             +-----------------------------------------------------------+
```

The reference is the beta-multiplier of "A Voltage Reference Circuit for
MOSFET Variation Compensation" (Ueno et al., 11th System LSI Workshop, 2007,
sections 6 to 9). Its resistor is the triode NMOS xmr1 with its gate at vref,
and a subthreshold gate-source stack adds the PTAT part that cancels the
threshold's slope. The core current I_P is mirrored ten times into the OTA
tail through a cascoded mirror. The start-up senses vref and pulls the
mirror gate low whenever vref is low, in DC as well as during a supply ramp.

The blocks and their ports are listed below. Each block is one SPICE
subcircuit in netlist/.

| block | subcircuit | ports |
|---|---|---|
| VTH0 reference | rubias_vref | vdd vss vref vbp |
| start-up | rubias_startup | vdd vss vref vbp |
| tail-bias generator | rubias_tailbias | vdd vss vbp tail vbpc vbn vbnc |
| bias core | rubias_bias | vdd vss vref tail vbpc vbn vbnc |
| OTA | rubias_ota | vdd vss inp inn out tail vbpc vbn vbnc |
| feedback network | rubias_feedback | vss in inn out |
| channel | rubias | vdd vss in ref out |

The reference was sized from closed-loop sweeps of rubias_vref over
temperature (`make vref-sweep`). At tt and 1.8 V it gives I_P = 0.21 uA and
VREF = 0.824 V, with 1.3 mV of VREF change from 0 to 70 C. The pseudo-resistor
is one back-to-back pair of minimum pfet_01v8 devices, not a stack of two to
four, because a stack would take seconds to bring x to its operating point
after power-up.

Even one pair passes only about 20 pA at ss and 0 C, which would leave the
output at a rail for hundreds of milliseconds after power-up. rubias_ota
therefore contains a power-up reset. An NMOS switch holds x on out while the
bias settles, so that the OTA charges Cin as a follower, and a timer charged
from a scaled copy of I_P releases it 90 to 160 us after power-up. The gate
is bled through a diode chain, so the switch opens over milliseconds and
adds no static current. The switch devices are the only NMOS whose bodies
are not on vss. They sit in isolated p-wells in a deep n-well on out, so that
no junction connects x to a supply rail.

## 2 Results

The table below gives each row of the specification with its limit, its
figure at tt_1v8_27c and its worst figure over the three sign-off corners.
Every figure comes from the schematic (no block is drawn yet). The tt
figures come from `signoff sim signoff/rubias.toml BENCH --corner
tt_1v8_27c`, and the worst figures from `signoff run signoff/rubias.toml`,
both on the netlists of this commit.

| row | limit | tt_1v8_27c | worst, where | bench |
|---|---|---|---|---|
| tail_current_tt | stretch, measured only | 2.021 uA | | bias |
| tail current spread over process | within 20% | | 6.6% | bias |
| tail current spread over process and 0 to 70 C | stretch, 10% | | 11.4% | bias |
| bandwidth | 3 to 8 kHz | 4.75 kHz | 3.88 kHz, ss_1v6_0c at 70 C | ac |
| gain | 39.5 to 40.5 dB | 39.96 dB | 39.96 dB, ss_1v6_0c | ac |
| noise | below 8 uVrms | 3.65 uVrms | 3.72 uVrms, ff_2v0_70c | noise |
| offset | within 20 mV at 3 sigma | 2.54 mV | tt only, 30 samples | offset |
| supply_rejection | at least 40 dB | 67.0 dB | 65.5 dB, ff_2v0_70c | psrr |
| power | below 20 uW | 8.58 uW | tt only | channel |
| function_typical | 39.5 to 40.5 dB | 39.90 dB | tt only | channel |
| function | 39.5 to 40.5 dB | 39.90 dB | 39.88 dB, ss_1v6_0c | channel |
| stability | at least 55 deg | 90.1 deg | 90.1 deg, ss_1v6_0c | loop |
| reference_settling | at most 200 us | 7.9 us | 8.2 us, ss_1v6_0c | startup |
| model_bandwidth | within 15% | not built | | model |
| model_noise | stretch, within 1 dB | not built | | model |

The shortest benches of the blocks were also run at the supply and
temperature crossings that the sign-off corners leave out (`make crossing`).
Their results are in doc/crossing.rst.

Rows that miss, and parts of the specification that are not built yet,
stand in signoff/pending with their figures and reasons. CI prints that list.

## 3 Use

Two commands do the whole set-up on a fresh machine and run the work.

| command | what it does |
|---|---|
| `make run` | the channel's transient at tt_1v8_27c, printing its 100 Hz gain (gain_tran_db) and supply power (power_uw) |
| `make test` | pytest of the measurement code, then `signoff run` on every configuration in signoff/ |

The sizing and sweep targets are run by hand and write only under build/.

| command | what it does |
|---|---|
| `make gmid` | gm/ID tables of nfet_01v8, pfet_01v8 and pfet_01v8_lvt at tt, ss and ff |
| `make sizes` | device sizes of the OTA and tail-bias generator from those tables |
| `make vref-sweep` | I_P, VREF and the overdrive of xmr1 over 0 to 70 C |

## 4 Tools

The project needs the tools below on the PATH. `make setup`, which both
main targets call, installs the Python packages of requirements.txt.

| tool | use |
|---|---|
| ngspice 45 | every simulation, with the SKY130 models under $PDK_ROOT |
| signoff | the sign-off command, which runs the benches at every corner and judges them against the locked limits |
| python3 | sizing scripts and measurement code, with numpy, spicelib and pytest |

Raw files are read with spicelib (`RawRead` in its ngspice dialect) rather
than a parser of the project's own. Because spicelib accepts a text file
without complaint, rubias/raw.py checks the plot name, variables and point
count after each read.

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that all that failed is on the pending list.
