* ============================================================================
* rubias_clock.spice - gated relaxation oscillator for the restore
* ============================================================================
.subckt rubias_clock vdd vss sleep run vref vbpc vbn clk

* Two capacitors take turns ramping from vss to vref on I_P/256, each
* compared with vref, and a NAND latch swaps them, so the period is
* 2 * C * vref / (I_P/256) plus two comparator delays, about 2 ms. Every
* delay of the restore is a count of these periods, and a period of 2 ms
* rather than 1 ms halves the edges that each simulation of the channel
* must resolve, with the same hold, release and qualifying times.

* ---------------------------------------------------------------- enable
* go = run and not sleep
xrip  run_n  run    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xrin  run_n  run    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xgop1 gom    run_n  vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xgop2 go     sleep  gom   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xgon1 go     run_n  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xgon2 go     sleep  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size

* ---------------------------------------------------------------- ramp current
* Eight vbn fingers in series draw I_P/8 from four pfet units in parallel,
* and eight of the same units in series copy a thirty-second of that into
* each capacitor.
xbn1  bn1    vbn    vss   vss  sky130_fd_pr__nfet_01v8 w=1.67 l=20 ad=0.4843 as=0.4843 pd=3.92 ps=3.92 $ vbn finger, eight in series for I_P/8
xbn2  bn2    vbn    bn1   vss  sky130_fd_pr__nfet_01v8 w=1.67 l=20 ad=0.4843 as=0.4843 pd=3.92 ps=3.92 $ stack
xbn3  bn3    vbn    bn2   vss  sky130_fd_pr__nfet_01v8 w=1.67 l=20 ad=0.4843 as=0.4843 pd=3.92 ps=3.92 $ stack
xbn4  bn4    vbn    bn3   vss  sky130_fd_pr__nfet_01v8 w=1.67 l=20 ad=0.4843 as=0.4843 pd=3.92 ps=3.92 $ stack
xbn5  bn5    vbn    bn4   vss  sky130_fd_pr__nfet_01v8 w=1.67 l=20 ad=0.4843 as=0.4843 pd=3.92 ps=3.92 $ stack
xbn6  bn6    vbn    bn5   vss  sky130_fd_pr__nfet_01v8 w=1.67 l=20 ad=0.4843 as=0.4843 pd=3.92 ps=3.92 $ stack
xbn7  bn7    vbn    bn6   vss  sky130_fd_pr__nfet_01v8 w=1.67 l=20 ad=0.4843 as=0.4843 pd=3.92 ps=3.92 $ stack
xbn8  bn8    vbn    bn7   vss  sky130_fd_pr__nfet_01v8 w=1.67 l=20 ad=0.4843 as=0.4843 pd=3.92 ps=3.92 $ stack
xbns  pb     go     bn8   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size, its drop is below 1 mV

xpd1  pb     pb     vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the vbpc diode, four in parallel
xpd2  pb     pb     vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
xpd3  pb     pb     vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
xpd4  pb     pb     vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
xpbc  pb     go     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size, holds every copy off

xsa1  sa1    pb     vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit, eight in series for I_P/256
xsa2  sa2    pb     sa1   vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
xsa3  sa3    pb     sa2   vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
xsa4  sa4    pb     sa3   vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
xsa5  sa5    pb     sa4   vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
xsa6  sa6    pb     sa5   vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
xsa7  sa7    pb     sa6   vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
xsa8  ra     pb     sa7   vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
xsb1  sb1    pb     vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit, eight in series for I_P/256
xsb2  sb2    pb     sb1   vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
xsb3  sb3    pb     sb2   vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
xsb4  sb4    pb     sb3   vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
xsb5  sb5    pb     sb4   vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
xsb6  sb6    pb     sb5   vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
xsb7  sb7    pb     sb6   vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
xsb8  rb     pb     sb7   vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack

* ---------------------------------------------------------------- ramp capacitors
xca   ra     vss    sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ 1.03 pF, sets 2.0 ms at tt with the comparator delay
xcb   rb     vss    sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ matches xca

xrsa  ra     clra   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size, least charge onto the ramp
xrsb  rb     clrb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size, least charge onto the ramp

* ---------------------------------------------------------------- comparators
* NMOS pairs against vref with lvt mirror loads. ta and tb stay high until
* their ramp passes vref, and are held high while go is low.
xtal1 tal1   vbn    vss   vss  sky130_fd_pr__nfet_01v8 w=1.67 l=20 ad=0.4843 as=0.4843 pd=3.92 ps=3.92 $ vbn finger, eight in series for I_P/8
xtal2 tal2   vbn    tal1  vss  sky130_fd_pr__nfet_01v8 w=1.67 l=20 ad=0.4843 as=0.4843 pd=3.92 ps=3.92 $ stack
xtal3 tal3   vbn    tal2  vss  sky130_fd_pr__nfet_01v8 w=1.67 l=20 ad=0.4843 as=0.4843 pd=3.92 ps=3.92 $ stack
xtal4 tal4   vbn    tal3  vss  sky130_fd_pr__nfet_01v8 w=1.67 l=20 ad=0.4843 as=0.4843 pd=3.92 ps=3.92 $ stack
xtal5 tal5   vbn    tal4  vss  sky130_fd_pr__nfet_01v8 w=1.67 l=20 ad=0.4843 as=0.4843 pd=3.92 ps=3.92 $ stack
xtal6 tal6   vbn    tal5  vss  sky130_fd_pr__nfet_01v8 w=1.67 l=20 ad=0.4843 as=0.4843 pd=3.92 ps=3.92 $ stack
xtal7 tal7   vbn    tal6  vss  sky130_fd_pr__nfet_01v8 w=1.67 l=20 ad=0.4843 as=0.4843 pd=3.92 ps=3.92 $ stack
xtal8 tal8   vbn    tal7  vss  sky130_fd_pr__nfet_01v8 w=1.67 l=20 ad=0.4843 as=0.4843 pd=3.92 ps=3.92 $ stack
xtas  tla    go     tal8  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xia   ta     ra     tla   vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate on the ramp, offset below 1% of vref
xiar  da     vref   tla   vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xia
xlad  da     da     vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt for headroom at ss_1v6_0c
xlao  ta     da     vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xlad
xtac  ta     go     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size

xtbl1 tbl1   vbn    vss   vss  sky130_fd_pr__nfet_01v8 w=1.67 l=20 ad=0.4843 as=0.4843 pd=3.92 ps=3.92 $ vbn finger, eight in series for I_P/8
xtbl2 tbl2   vbn    tbl1  vss  sky130_fd_pr__nfet_01v8 w=1.67 l=20 ad=0.4843 as=0.4843 pd=3.92 ps=3.92 $ stack
xtbl3 tbl3   vbn    tbl2  vss  sky130_fd_pr__nfet_01v8 w=1.67 l=20 ad=0.4843 as=0.4843 pd=3.92 ps=3.92 $ stack
xtbl4 tbl4   vbn    tbl3  vss  sky130_fd_pr__nfet_01v8 w=1.67 l=20 ad=0.4843 as=0.4843 pd=3.92 ps=3.92 $ stack
xtbl5 tbl5   vbn    tbl4  vss  sky130_fd_pr__nfet_01v8 w=1.67 l=20 ad=0.4843 as=0.4843 pd=3.92 ps=3.92 $ stack
xtbl6 tbl6   vbn    tbl5  vss  sky130_fd_pr__nfet_01v8 w=1.67 l=20 ad=0.4843 as=0.4843 pd=3.92 ps=3.92 $ stack
xtbl7 tbl7   vbn    tbl6  vss  sky130_fd_pr__nfet_01v8 w=1.67 l=20 ad=0.4843 as=0.4843 pd=3.92 ps=3.92 $ stack
xtbl8 tbl8   vbn    tbl7  vss  sky130_fd_pr__nfet_01v8 w=1.67 l=20 ad=0.4843 as=0.4843 pd=3.92 ps=3.92 $ stack
xtbs  tlb    go     tbl8  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xib   tb     rb     tlb   vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate on the ramp, offset below 1% of vref
xibr  db     vref   tlb   vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xib
xlbd  db     db     vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt for headroom at ss_1v6_0c
xlbo  tb     db     vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xlbd
xtbc  tb     go     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size

* ---------------------------------------------------------------- latch
* q = nand(ta, qb) and qb = nand(tb, q, go). go low forces qb high and q
* low, so ra charges first once go rises.
xqp1  q      ta     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xqp2  q      qb     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xqn1  q      ta     qm    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xqn2  qm     qb     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size

xbp1  qb     tb     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xbp2  qb     q      vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xbp3  qb     go     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xbn1q qb     tb     qbm1  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xbn2q qbm1   q      qbm2  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xbn3q qbm2   go     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size

* ---------------------------------------------------------------- capacitor resets
* Each reset waits for its latch node to pass a high threshold (a weak
* pull-down), so the comparator's trigger stays until the latch has
* flipped. Reset from the node in mid-swing took the trigger away first and
* left the latch at its balance point, which the simulator then held.
xqhp  qh     q      vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xqhn  qh     q      vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, switches above mid-supply
xbhp  qbh    qb     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xbhn  qbh    qb     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, switches above mid-supply

* clra = nand(go, qh), so go low holds ra at vss
xcap1 clra   go     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xcap2 clra   qh     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xcan1 clra   go     clram vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xcan2 clram  qh     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size

xcbp  clrb   qbh    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xcbn  clrb   qbh    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size

* ---------------------------------------------------------------- output
xop   clk    qh     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the bridge and the sequencer's inverter
xon   clk    qh     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pfet's width

.ends rubias_clock
