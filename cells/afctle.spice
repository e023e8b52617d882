* afctle: PMOS-input Cherry-Hooper CTLE with asynchronous offset feedback

.subckt afctle VDD VSS inp inn outp outn y yb afen pol vs0 vs1 fd0 fd1 fd2 fd3 fd4 rstb ib

* Every device carries the fingers that the layout draws (nf), since the kit bins its
* models by finger width. The copies of ib, pm and kg have their reference's finger width.

* bias
Xbias ib ib VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=1 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74  $ 4.5 um fingers, the unit of every device on ib; 20 uA at 1.1 uA/um, gm/ID 10 at tt (L 1), so the tails saturate at 0.2 V

* input stage with split tails
Xt1a sa ib VDD VDD sky130_fd_pr__pfet_01v8 w=135 l=1 nf=30 ad=19.575 as=20.88 pd=143.7 ps=153.28  $ 150 uA at the diode density, L 1 for matching
Xt1b sb ib VDD VDD sky130_fd_pr__pfet_01v8 w=135 l=1 nf=30 ad=19.575 as=20.88 pd=143.7 ps=153.28  $ matched to Xt1a
Xm1a xa inp sa VDD sky130_fd_pr__pfet_01v8 w=30 l=0.25 nf=8 ad=4.35 as=5.4375 pd=32.32 ps=40.4  $ gm/ID 9 at tt: 150 uA at 5 uA/um, L 0.25 keeps the input capacitance low
Xm1b xb inn sb VDD sky130_fd_pr__pfet_01v8 w=30 l=0.25 nf=8 ad=4.35 as=5.4375 pd=32.32 ps=40.4  $ matched to Xm1a
Xrs sa sb VSS sky130_fd_pr__res_high_po w=1 l=20  $ 6.9 k for 0 dB at DC, zero and pole 15 dB apart
Xcs sa sb sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 103 fF, which gives back the peaking that the drawn outputs take
Xr1a xa VSS VSS sky130_fd_pr__res_high_po w=4 l=17  $ 1.5 k puts the stage-2 gates near 0.3 V, 68 um2 for matching
Xr1b xb VSS VSS sky130_fd_pr__res_high_po w=4 l=17  $ matched to Xr1a

* second stage with shunt feedback
Xt2 s2 ib VDD VDD sky130_fd_pr__pfet_01v8 w=540 l=1 nf=120 ad=78.3 as=79.605 pd=574.8 ps=584.38  $ 600 uA at the diode density, 560 uA at its own VSD
Xm2a outp xa s2 VDD sky130_fd_pr__pfet_01v8 w=48 l=0.35 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06  $ gm/ID 7 at tt: 300 uA, L 0.35 for a threshold that keeps it saturated
Xm2b outn xb s2 VDD sky130_fd_pr__pfet_01v8 w=48 l=0.35 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06  $ matched to Xm2a
Xrfa outp xa VSS sky130_fd_pr__res_high_po w=1 l=30  $ 10.1 k sets the transimpedance
Xrfb outn xb VSS sky130_fd_pr__res_high_po w=1 l=30  $ matched to Xrfa

* output common mode
Xsa outp ncm VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ about 200 uA, L 2 for gm/ID near 6 and 40 um2, so it matches
Xsb outn ncm VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ matched to Xsa
Xrla outp cm VSS sky130_fd_pr__res_high_po w=0.35 l=10  $ 10 k, a light differential load
Xrlb outn cm VSS sky130_fd_pr__res_high_po w=0.35 l=10  $ matched to Xrla
Xrr1 VDD vref VSS sky130_fd_pr__res_high_po w=0.35 l=86  $ 81 k over 100 k, 0.554 VDD at 10 uA
Xrr2 vref vlow VSS sky130_fd_pr__res_high_po w=0.35 l=69  $ lower leg
Xrr3 vlow VSS VSS sky130_fd_pr__res_high_po w=0.35 l=38  $ taps 0.2 VDD for the offset reference
Xct ct nos VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ 40 uA, enough for 400 uA of sink
Xca cmd cm ct VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ error pair, gm/ID 12 at tt
Xcb VDD vref ct VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matched to Xca
Xcp cmd cmd VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror, L 1
Xcm ncm cmd VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror, L 1
Xcn ncm ncm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1:10 to the sinks

* offset reference
* The offset current is 0.2 VDD over a res_high_po resistor, so the offset
* voltage that it makes across the CTLE's resistive output holds over
* temperature and the resistor corners. A constant-gm current falls at -40 C
* while the CTLE's overshoot does not.
Xot ot ib VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=1 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16  $ 10 uA at the diode density
Xoa og vx ot VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9  $ near weak inversion for the tail's headroom at ss -40 C, 2.1 mV sigma
Xob od vlow ot VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9  $ matched to Xoa
Xom od od VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror, L 2 for output resistance
Xon og od VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matched to Xom
Xor pm og vx VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ lvt in weak inversion keeps og below the OTA's ceiling at ss -40 C
Xros vx VSS VSS sky130_fd_pr__res_high_po w=1 l=104  $ 36 k, 10 uA at 0.2 VDD
Xcog og VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 50 fF, the loop's dominant pole
Xpm pm pm VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=1 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16  $ 10 uA at the diode density
Xpn nos pm VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=1 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16  $ copies it
Xnos nos nos VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5 uA/um

* offset size
Xub os nos VSS VSS sky130_fd_pr__nfet_01v8 w=2.75 l=1 ad=0.7975 as=0.7975 pd=6.08 ps=6.08  $ 13.75 uA always on
Xu0 ov0 nos VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=1 ad=0.638 as=0.638 pd=4.98 ps=4.98  $ 11 uA with vs0
Xu1 ov1 nos VSS VSS sky130_fd_pr__nfet_01v8 w=4.95 l=1 ad=1.4355 as=1.4355 pd=10.48 ps=10.48  $ 24.75 uA with vs1
Xs0 os vs0 ov0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, static
Xs1 os vs1 ov1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, static
Xu3 ov3 nos VSS VSS sky130_fd_pr__nfet_01v8 w=17 l=1 nf=4 ad=2.465 as=3.6975 pd=18.16 ps=27.24  $ 85 uA more at vs = 3 only, the DQS hold
Xs3 os vsboth ov3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ switch, static
Xvsn vsnand vs0 vs1 VDD VSS afctle_nand2
Xvsa vsboth vsnand VDD VSS afctle_inv

* offset sign, enable and path, static
* fd = 0 takes the direct DFE pair, any other code the delayed one.
Xpi polb pol VDD VSS afctle_inv
Xai afenb afen VDD VSS afctle_inv
Xfi0 fdb0 fd0 VDD VSS afctle_inv
Xfi1 fdb1 fd1 VDD VSS afctle_inv
Xfi2 fdb2 fd2 VDD VSS afctle_inv
Xfi3 fdb3 fd3 VDD VSS afctle_inv
Xfi4 fdb4 fd4 VDD VSS afctle_inv
Xfz1 fzl fdb0 fdb1 fdb2 VDD VSS afctle_nand3
Xfz2 fzh fdb3 fdb4 VDD VSS afctle_nand2
Xfz fz fzl fzh VDD VSS afctle_nor2
Xfzi fzb fz VDD VSS afctle_inv
Xsf selfb afen pol fz VDD VSS afctle_nand3
Xse seleb afen pol fzb VDD VSS afctle_nand3
Xsh selhb afen polb VDD VSS afctle_nand2
Xsfi self selfb VDD VSS afctle_inv
Xsei sele seleb VDD VSS afctle_inv
Xshi selh selhb VDD VSS afctle_inv
Xpf osf self os VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ feeds the direct DFE pair, afen and pol high, fd = 0
Xpe ose sele os VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ feeds the delayed DFE pair, afen and pol high, fd > 0
Xph osh selh os VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ feeds the hold pair, afen high and pol low
Xpz VDD afenb os VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ dumps the offset current while afen is low

* offset pairs
* Each pair sinks the offset current from one output. Static switches in the
* tail pick the pair, or dump the current, so the loop has no mux in it.
Xdp outp q osf VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ DFE, favours 0 while y is high, a switch only
Xdn outn qb osf VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ DFE, favours 1 while y is low
Xep outp qd ose VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ delayed DFE, as Xdp
Xen outn qbd ose VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ delayed DFE, as Xdn
Xhp outp qb osh VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ hold, favours 0 while y is low
Xhn outn q osh VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ hold, favours 1 while y is high

* comparator
* The pair works into diode loads, and two mirrors make c. A mirror-loaded
* pair would pull its own tail into triode whenever c is low, and its trip
* would then follow the output common mode.
Xpk kg pm VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=1 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16  $ 10 uA from the reference
Xkg kg kg VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ own tail diode, so the tail does not kick nos
Xkt kt kg VSS VSS sky130_fd_pr__nfet_01v8 w=320 l=0.5 nf=80 ad=46.4 as=47.56 pd=343.2 ps=351.78  $ 400 uA at 1.25 uA/um, which the extracted loop needs to turn within 0.8 UI, vdsat about 60 mV at ss -40 C, so it stays saturated with the strobe's common mode at 0.8 V
Xka kp outp kt VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.18 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74  $ lvt for the tail's headroom, 7.4 mV sigma, kept small because the outputs are the peaking node
Xkb kn outn kt VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.18 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74  $ matched to Xka
Xkp kp kp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ diode load, L 0.15 for a low VSG at ss -40 C
Xkq kn kn VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ matched to Xkp
Xko c kp VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9  $ pulls c up, twice Xkp
Xkm km kn VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ copies Xkq
Xkd km km VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ L 0.35 for output resistance, which holds c's balance within 0.07 V of the trip of Xqb
Xkl c km VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  $ pulls c down, twice Xkd
Xkz kp rstb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ turns Xko off in reset
Xkr c rstbar VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds c low in reset

* decision
* q and qb each come one drive stage after c, so the offset pairs steer
* about together on both edges.
Xrsi rstbar rstb VDD VSS afctle_inv
Xqb qb c VDD VSS afctle_invh
Xcbf cbf c VDD VSS afctle_invs
Xq q cbf VDD VSS afctle_invf

* feedback delay
* Each decision edge has its own ramp: ramp_rise falls after a rising
* decision, ramp_fall after a falling one. Both are the same NMOS discharge of
* the same capacitor bank from VDD to the same sense threshold, so the two
* edges take the same time at every code, corner and temperature. The sense
* output sets or clears qd and qbd, which then reset the ramp to VDD.
* rise_start is qb inverted, one gate later, which matches the later rising
* edge of qb on a falling decision.
Xfs rise_start qb VDD VSS afctle_inv
Xrr ramp_rise rise_start reset_rise sele VDD VSS afctle_ramp
Xrf ramp_fall qb reset_fall sele VDD VSS afctle_ramp
Xbr ramp_rise fdb0 fdb1 fdb2 fdb3 fdb4 VDD afctle_bank
Xbf ramp_fall fdb0 fdb1 fdb2 fdb3 fdb4 VDD afctle_bank
Xtr trip_rise ramp_rise VDD VSS afctle_sense
Xtf trip_fall ramp_fall VDD VSS afctle_sense
Xnr trip_rise_b trip_rise VDD VSS afctle_inv
Xnf trip_fall_b trip_fall VDD VSS afctle_inv

* delayed decision
* qd and qbd are driven only while a sense output is high, and the keepers
* hold them between. Each trip first turns off one side of the delayed pair
* and then turns on the other, after a falling decision as after a rising one.
Xqu qd trip_rise_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sets qd one gate after qbd falls
Xqn qd trip_fall VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clears qd
Xbu qbd trip_fall_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as Xqu
Xbn qbd trip_rise VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as Xqn
Xlq qd qbd VDD VSS afctle_keep
Xlb qbd qd VDD VSS afctle_keep
Xqi qd seleb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the delayed pair still, qd low, while the direct pair is selected
Xbi qbd sele VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ and qbd high, which agrees with a low decision when the code changes
Xir reset_rise qd VDD VSS afctle_invl
Xif reset_fall qbd VDD VSS afctle_invl

* outputs
Xy y qb VDD VSS afctle_inv2
Xyb yb y VDD VSS afctle_inv2
.ends afctle

.subckt afctle_inv y a VDD VSS
Xn y a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit drive
Xp y a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ balanced edges
.ends afctle_inv

.subckt afctle_inv2 y a VDD VSS
Xn y a VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ light on qb, and strong enough that y's fall keeps up with its rise
Xp y a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ balanced edges
.ends afctle_inv2

.subckt afctle_invf y a VDD VSS
Xn y a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt, loop delay at ss
Xp y a VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ balanced edges
.ends afctle_invf

.subckt afctle_invh y a VDD VSS
Xn y a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt, loop delay at ss
Xp y a VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ trip 0.75 to 0.95 V, near c's balance
.ends afctle_invh

.subckt afctle_invs y a VDD VSS
Xn y a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ light on c, yet fast enough into the drawn cbf and q
Xp y a VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ trip as afctle_invh
.ends afctle_invs

.subckt afctle_nand2 y a b VDD VSS
Xna y a m VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair
Xnb m b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair
Xpa y a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit
Xpb y b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit
.ends afctle_nand2

.subckt afctle_nand3 y a b c VDD VSS
Xna y a m1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ series stack
Xnb m1 b m2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ series stack
Xnc m2 c VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ series stack
Xpa y a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit
Xpb y b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit
Xpc y c VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit
.ends afctle_nand3

.subckt afctle_nor2 y a b VDD VSS
Xna y a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit
Xnb y b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit
Xpa m a VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series pair
Xpb y b m VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series pair
.ends afctle_nor2

.subckt afctle_invl y a VDD VSS
Xn y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ light, one gate load
Xp y a VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ balanced edges
.ends afctle_invl

.subckt afctle_ramp e start reset en VDD VSS
* The timing device sits at VSS, where body effect leaves its current alone.
Xd m1 start VSS VSS sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28  $ sets the fd step with the capacitor unit, 40 ps at ss
Xs m2 reset m1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ stops the ramp once the delayed decision has switched
Xe e en m2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ static, delayed pair selected
Xr e reset VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ resets the ramp after its trip, 0.45 ns time constant at fd = 31 at ss
Xa e start VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ holds the resting ramp against the lift of a bit switched off
Xi e en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds e at VDD while the direct pair is selected
.ends afctle_ramp

.subckt afctle_sense y a VDD VSS
Xn y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long and weak, so the trip sits near 1 V at every corner
Xp y a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sharp rising output once the ramp passes it
.ends afctle_sense

.subckt afctle_keep y a VDD VSS
Xn y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, the set and clear devices override it
Xp y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak
.ends afctle_keep

.subckt afctle_bank e fdb0 fdb1 fdb2 fdb3 fdb4 VDD
* Every bit is built of the same unit capacitor, so the bits keep their
* binary ratio whatever the corner's edge shrink. A set bit's bottom plate
* goes to VDD, where the ramp rests, so a code change at rest moves no charge.
* A clear bit's bottom plate floats, held near VDD by its switch's leakage, and
* follows e down by less than the ramp's swing, so it never leaves the rails.

Xc0 e p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5  $ 7.1 fF unit, 8.7 fF at high cap
Xs0 p0 fdb0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 0.84 um a unit, one time constant for every bit

Xc1_0 e p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xc1_1 e p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xs1 p1 fdb1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 0.84 um a unit

Xc2_0 e p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xc2_1 e p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xc2_2 e p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xc2_3 e p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xs2 p2 fdb2 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ 0.84 um a unit

Xc3_0 e p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xc3_1 e p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xc3_2 e p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xc3_3 e p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xc3_4 e p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xc3_5 e p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xc3_6 e p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xc3_7 e p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xs3 p3 fdb3 VDD VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=2 ad=0.9744 as=1.9488 pd=7.3 ps=14.6  $ 0.84 um a unit

Xc4_0 e p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xc4_1 e p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xc4_2 e p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xc4_3 e p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xc4_4 e p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xc4_5 e p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xc4_6 e p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xc4_7 e p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xc4_8 e p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xc4_9 e p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xc4_10 e p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xc4_11 e p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xc4_12 e p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xc4_13 e p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xc4_14 e p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xc4_15 e p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xs4 p4 fdb4 VDD VDD sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 nf=4 ad=1.9488 as=2.9232 pd=14.6 ps=21.9  $ 0.84 um a unit
.ends afctle_bank
