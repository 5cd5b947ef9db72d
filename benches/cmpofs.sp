cmpofs: comparator and divider trip point by successive approximation
* ---------------------------------------------------------------------------
* cmpofs.sp   Output-referred comparator offset
* ---------------------------------------------------------------------------

* ---- Output level, set by the decisions ----
* VOUT starts at 1.2 V and moves after each strobe by a step that halves every
* time, up when the comparator found VFB below VREF and down otherwise. Eight
* steps from 16 mV search 1.2 V +/- 32 mV and leave the trip point within
* 0.125 mV of the last level. A part whose trip lies outside that range ends
* at an edge of it and reads about +/- 32 mV.
.param step0 = 16m
Bset    vset   0     V = 1.2 + v(acc)
Rout    vset   vout  0.5
* Part of the output capacitor that sits on VOUT in the converter, so that
* VOUT is not a sub-picosecond node behind 0.5 ohm.
Cout    vout   0     100p

* The level is the charge on 1 nF. Each step is a 3 ns current pulse whose
* sign follows the flip-flop (q at VOUT for high, 0 for low).
Bstep   0      acc   I = (2 * v(q) / v(vout) - 1) * v(step)
Cacc    acc    0     1n
Racc    acc    0     1G
Vstep   step   0     pwl(0 0
+                        67n 0  67.5n {step0/3}    70n {step0/3}    70.5n 0
+                       117n 0 117.5n {step0/6}   120n {step0/6}   120.5n 0
+                       167n 0 167.5n {step0/12}  170n {step0/12}  170.5n 0
+                       217n 0 217.5n {step0/24}  220n {step0/24}  220.5n 0
+                       267n 0 267.5n {step0/48}  270n {step0/48}  270.5n 0
+                       317n 0 317.5n {step0/96}  320n {step0/96}  320.5n 0
+                       367n 0 367.5n {step0/192} 370n {step0/192} 370.5n 0
+                       417n 0 417.5n {step0/384} 420n {step0/384} 420.5n 0)

* ---- Strobe ----
* CLK pulse every 50 ns, 4 ns wide, buffered in the VOUT domain. The first
* strobe is not used. A step ends 40 ns before the next strobe, which leaves
* the divider and the preamplifier settled.
Vclk    clksrc 0     pulse(0 1.2 10n 1n 1n 3n 50n)
Rclk    clksrc clkin 50
Cwin    clkin  0     10f
Xinv1   clkb   clkin vout  0  sg13g2_inv_1
Xinv2   clkp   clkb  vout  0  sg13g2_inv_1
Cwclk   clkp   0     10f

* ---- Reference ----
Vref    refsrc 0     0.96
Rref    refsrc vref  10k

* ---- Divider, comparator and flip-flop load ----
* The flip-flop samples DEC at the fall of CLKP, as the controller does.
Xdiv    vout   vfb   0     divider
Xcmp    vout   0     clkp  vfb  vref  dec  cmp
Xff     q      qn    clkb  dec  vout  vout  0  sg13g2_dfrbp_1
Cwdec   dec    0     3f

.ic v(acc)=0
.tran 0.1n 430n 0 1n
.save v(acc) v(q)

* ---- Figures ----
.meas tran vout_trip find v(vset) at=430n
.meas tran offset_mv param='(vout_trip-1.2)*1000'

.end
