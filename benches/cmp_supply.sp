cmp_supply: comparator supply current and decision time at 40 MHz strobing
* ---------------------------------------------------------------------------
* cmp_supply.sp   Comparator strobe current and decision time
* ---------------------------------------------------------------------------

* ---- Supplies ----
* The comparator and its clock driver have separate sources, so that the
* comparator's own current is measured alone.
Vcmp   vsup   0     {vcore}
Rcmp   vsup   vout  0.5
Vdrv   vdsup  0     {vcore}
Rdrv   vdsup  vdrv  0.5

* ---- Strobe ----
* CLK pulse at each edge of 20 MHz, 4 ns wide, buffered in the VOUT domain
Vclk   clksrc 0     pulse(0 {vcore} 10n 1n 1n 3n 25n)
Rclk   clksrc clkin 50
Xinv1  clkb   clkin vdrv  0  sg13g2_inv_1
Xinv2  clkp   clkb  vdrv  0  sg13g2_inv_1
Cwclk  clkp   0     10f

* ---- Inputs ----
* The divider tap alternates 1 mV above and below VREF between strobes, so
* every decision flips and the SR latch toggles at each strobe.
Vref   refsrc 0     0.96
Rref   refsrc vref  10k
Vtap   tapsrc 0     pulse(1.19875 1.20125 22.5n 1n 1n 24n 50n)
Rtap   tapsrc vtap  0.5
Xdiv   vtap   vfb   0     divider

* ---- Comparator and flip-flop load ----
Xcmp   vout   0     clkp  vfb  vref  dec  cmp
Xff    q      qn    clkb  dec  vdrv  vdrv  0  sg13g2_dfrbp_1
Cwdec  dec    0     3f

.tran 0.05n 1.1u
.save v(clkp) v(dec) i(vcmp)

* ---- Figures ----
.meas tran icmp  avg i(vcmp) from=60n to=1060n
.meas tran tdr   trig v(clkp) val={vcore/2} rise=1 td=1000n targ v(dec) val={0.9*vcore} rise=1 td=1000n
.meas tran tdf   trig v(clkp) val={vcore/2} rise=1 td=1020n targ v(dec) val={0.1*vcore} fall=1 td=1020n
.meas tran i_cmp_ua param='-icmp*1e6'
.meas tran t_dec_ns param='max(tdr,tdf)*1e9'

.end
