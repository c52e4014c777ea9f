* ============================================================================
* rubias_vref.spice - VTH0 reference, triode beta-multiplier core
* ============================================================================
* Sized from closed-loop sweeps of this block at tt, 1.8 V (make vref-sweep):
*   I_P          0.212 uA in xp1 at 27 C, 0.208 to 0.221 uA over 0 to 70 C
*   VREF         0.824 V, 1.3 mV peak to peak over 0 to 70 C
*   V_R1         72 mV across MR1 at 27 C
*   MR1 overdrive 0.26 to 0.33 V over 0 to 70 C
.subckt rubias_vref vdd vss vref vbp

* ---------------------------------------------------------------- PMOS mirror
* One unit a branch. The tail-bias generator repeats the same unit.
xp1  n1   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ I_P into M1, lvt for headroom at ss_1v6_0c
xp2  vbp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror diode on the M2 side
xp3  na   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ I_P into MA
xp4  vref vbp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ I_P into MC, the output branch

* ---------------------------------------------------------------- beta-multiplier
* V_R1 = VGS1 - VGS2 is PTAT through the 8:1 density ratio. MR1 stays in
* triode with its gate at vref, so I_P = beta_R * (VREF - VTH) * V_R1.
xm1  n1   n1   vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K1 unit, subthreshold at I_P
xm2  vbp  n1   nr   vss  sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ K2 = 8 K1, same finger width
xmr1 nr   vref vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=19 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode resistor, L sets I_P near 0.2 uA

* ---------------------------------------------------------------- gate-source stack
* VREF = VGS_A - VGS_B + VGS_C. MB's 20:1 density step and MC's high
* density add the PTAT part that cancels the threshold's slope.
xma  na   na   vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K1 unit
xmb  vdd  na   nb   vss  sky130_fd_pr__nfet_01v8 w=80 l=1 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38 $ 20 K1, sets dVREF/dT = 0 with MC
xms  nb   n1   vss  vss  sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2 K1, sinks MB and MC, VDS near 0.13 V
xmc  vref vref nb   vss  sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ near moderate inversion, L trims the slope

.ends rubias_vref
