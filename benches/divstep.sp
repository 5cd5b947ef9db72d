divstep: divider step response with comparator load
* ---------------------------------------------------------------------------
* divstep.sp   Divider response to a 26 mV VOUT step
* ---------------------------------------------------------------------------

* ---- Output step ----
* 26 mV with a 1 ns edge, ending at 101 ns
Vout   vsrc   0     pwl(0 {vcore} 100n {vcore} 101n {vcore+0.026})
Rout   vsrc   vout  0.5

* ---- Comparator load, held in reset ----
Vclkp  clkp   0     0
Vref   refsrc 0     0.96
Rref   refsrc vref  10k
Xdiv   vout   vfb   0     divider
Xcmp   vout   0     clkp  vfb  vref  dec  cmp
Cwdec  dec    0     3f

* ---- Static current at 1.26 V ----
Vhigh  vhigh  0     1.26
Xdivh  vhigh  vfbh  0     divider

.tran 0.05n 320n
.save v(vfb) i(vhigh)

* ---- Figures ----
.meas tran vfb0     find v(vfb) at=99n
.meas tran vfb2     find v(vfb) at=103n
.meas tran vfb202   find v(vfb) at=303n
.meas tran ihigh    avg i(vhigh) from=10n to=90n
.meas tran dvfb_2ns_mv    param='(vfb2-vfb0)*1000'
.meas tran dvfb_settle_mv param='(vfb202-vfb2)*1000'
.meas tran i_div_ua       param='-ihigh*1e6'

.end
