* ============================================================================
* rubias_vref.spice - VTH0 reference, triode beta-multiplier core
* ============================================================================
* Sized from closed-loop sweeps of this block at tt, 1.8 V (make vref-sweep):
*   I_P           0.206 uA in xp1 at 27 C, 0.201 to 0.214 uA over 0 to 70 C
*   VREF          0.797 V, 0.83 mV peak to peak over 0 to 70 C
*   V_R1          70 mV across the MR1 stack at 27 C
*   MR1 overdrive 0.24 to 0.31 V over 0 to 70 C
* The percentage beside each device is its share of the tail current's
* sigma over mean at tt (make mismatch-budget), the figure it was sized for.
.subckt rubias_vref vdd vss pd pdb vref vbp

* ---------------------------------------------------------------- PMOS mirror
* One unit a branch, the same unit as the tail source and the bias branches.
* Long and wide, so each unit sits near gm/ID 11 with a threshold sigma of
* 0.86 mV. xp2 is the diode that every other unit is compared with, which
* makes it the largest single term.
xp1    n1   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ I_P into M1, 0.00%
xp2    vbp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror diode, 2.1%
xp3    na   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ I_P into MA, 0.29%
xp4    vref vbp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ I_P into MC, 0.92%

* ---------------------------------------------------------------- beta-multiplier
* V_R1 = VGS1 - VGS2 is PTAT through the 8:1 ratio of M2 to M1, drawn as
* eight units of M1. MR1 stays in triode with its gate at vref, so
* I_P = beta_R * (VREF - VTH) * V_R1.
xm1    n1   n1   vss  vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ NMOS unit, subthreshold at I_P, 0.00%
xm2    vbp  n1   nr   vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ M2 unit 1 of 8, 0.32% for all eight
xm2_2  vbp  n1   nr   vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ M2 unit
xm2_3  vbp  n1   nr   vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ M2 unit
xm2_4  vbp  n1   nr   vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ M2 unit
xm2_5  vbp  n1   nr   vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ M2 unit
xm2_6  vbp  n1   nr   vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ M2 unit
xm2_7  vbp  n1   nr   vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ M2 unit
xm2_8  vbp  n1   nr   vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ M2 unit

* MR1 needs 57 um of length for I_P, so it is three devices in series. The
* bench reads the top one, whose triode margin is the least of the three.
xmr1   nr   vref nr1  vss  sky130_fd_pr__nfet_01v8 w=3 l=19 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ triode resistor, top, 0.15%
xmr1b  nr1  vref nr2  vss  sky130_fd_pr__nfet_01v8 w=3 l=19 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ middle, 0.13%
xmr1c  nr2  vref vss  vss  sky130_fd_pr__nfet_01v8 w=3 l=19 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bottom, 0.11%

* ---------------------------------------------------------------- gate-source stack
* VREF = VGS_A - VGS_B + VGS_C. MB's 20:1 density step and MC's high
* density add the PTAT part that cancels the threshold's slope. MB and MS
* are units of MA, so nb sits at n*UT*ln(20), about 0.1 V.
xma    na   na   vss  vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ NMOS unit, 0.45%
xmb    vdd  na   nb   vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ MB unit 1 of 20, 0.10% for all twenty
xmb_2  vdd  na   nb   vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ MB unit
xmb_3  vdd  na   nb   vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ MB unit
xmb_4  vdd  na   nb   vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ MB unit
xmb_5  vdd  na   nb   vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ MB unit
xmb_6  vdd  na   nb   vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ MB unit
xmb_7  vdd  na   nb   vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ MB unit
xmb_8  vdd  na   nb   vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ MB unit
xmb_9  vdd  na   nb   vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ MB unit
xmb_10 vdd  na   nb   vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ MB unit
xmb_11 vdd  na   nb   vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ MB unit
xmb_12 vdd  na   nb   vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ MB unit
xmb_13 vdd  na   nb   vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ MB unit
xmb_14 vdd  na   nb   vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ MB unit
xmb_15 vdd  na   nb   vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ MB unit
xmb_16 vdd  na   nb   vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ MB unit
xmb_17 vdd  na   nb   vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ MB unit
xmb_18 vdd  na   nb   vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ MB unit
xmb_19 vdd  na   nb   vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ MB unit
xmb_20 vdd  na   nb   vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ MB unit
xms    nb   n1   vss  vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ MS unit 1 of 2, sinks MB and MC, 0.64% for both
xms_2  nb   n1   vss  vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ MS unit

* MC keeps its density (W/L of 0.1) in three devices in series for area.
* Their length trims the slope of VREF.
xmc    vref vref nc1  vss  sky130_fd_pr__nfet_01v8 w=3 l=10 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ near moderate inversion, top, 0.25%
xmcb   nc1  vref nc2  vss  sky130_fd_pr__nfet_01v8 w=3 l=10 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ middle, 0.15%
xmcc   nc2  vref nb   vss  sky130_fd_pr__nfet_01v8 w=3 l=10 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bottom, 0.12%

* ---------------------------------------------------------------- power-down clamps
* pd is high and pdb low while en is low. The clamps hold every branch at
* the zero-current state, and are long so that their leakage leaves I_P
* alone while en is high.
xcr    vref pd   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, long against leakage
xcn    n1   pd   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xcr
xca    na   pd   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xcr
xcp    vbp  pdb  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard threshold against leakage, wider for the sixteen mirror gates

.ends rubias_vref
