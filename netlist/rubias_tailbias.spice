* ============================================================================
* rubias_tailbias.spice - tail current mirror and cascode biases
* ============================================================================
.subckt rubias_tailbias vdd vss vbp tail vbpc vbn vbnc

* ---------------------------------------------------------------- tail source
* Ten copies of the core's mirror unit give 10 x I_P. The percentage is
* each unit's share of the tail current's sigma over mean at tt.
xmt1   ts   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference unit, 0.09%
xmt2   ts   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference unit, 0.09%
xmt3   ts   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference unit, 0.09%
xmt4   ts   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference unit, 0.09%
xmt5   ts   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference unit, 0.09%
xmt6   ts   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference unit, 0.09%
xmt7   ts   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference unit, 0.09%
xmt8   ts   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference unit, 0.09%
xmt9   ts   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference unit, 0.09%
xmt10  ts   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference unit, 0.09%

* ---------------------------------------------------------------- tail cascode
xmtc   tail vbpc ts   vdd  sky130_fd_pr__pfet_01v8_lvt w=42 l=2 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ gm/ID 16, density of the load cascodes

* ---------------------------------------------------------------- vbn branch
* The replicas keep the sinks' finger width, so that the narrow-width
* threshold shift cannot skew the 7.5:1 ratio.
xmbn   vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference unit, 0.01%
xmdn1  vbn  vbn  nn1  vss  sky130_fd_pr__nfet_01v8 w=3.34 l=20 nf=2 ad=0.4843 as=0.9686 pd=3.92 ps=7.84 $ sink replica, 2 of its 15 fingers
xmdn2  nn1  vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=3.34 l=20 nf=2 ad=0.4843 as=0.9686 pd=3.92 ps=7.84 $ stack

* ---------------------------------------------------------------- vbnc branch
xmbc   vbnc vbp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference unit, 0.00%
xmdnc1 vbnc vbnc nc1  vss  sky130_fd_pr__nfet_01v8 w=1.15 l=20 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 $ VGS of the cascodes plus 0.19 V at ss, 2 in series
xmdnc2 nc1  vbnc vss  vss  sky130_fd_pr__nfet_01v8 w=1.15 l=20 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 $ stack

* ---------------------------------------------------------------- vbpc branch
xmdp   vbpc vbpc vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VSG of the cascodes plus 0.33 V
xmsp1  vbpc vbn  ns1  vss  sky130_fd_pr__nfet_01v8 w=3.34 l=20 nf=2 ad=0.4843 as=0.9686 pd=3.92 ps=7.84 $ sink replica, I_P
xmsp2  ns1  vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=3.34 l=20 nf=2 ad=0.4843 as=0.9686 pd=3.92 ps=7.84 $ stack

.ends rubias_tailbias
