model_sense: comparator trip at VFB and the output domain's own draw
* ---------------------------------------------------------------------------
* model_sense.sp   Comparator offset at VFB and VOUT supply current
* ---------------------------------------------------------------------------

.param vhold = {0.96 * 5 / 4}
.param step0 = 12.8m

* ---- Held output and its domain ----
VHOLD   vout     0        {vhold}
VMSUP   vout     vsup     0
Xcout   vsup     0        cout
Xdiv    vsup     vfb_div  0     divider

* ---- VFB search ----
* VFB starts at VREF and moves after each strobe by a step that halves every
* time, up when the controller registered DEC high and down otherwise. Eight
* steps from 12.8 mV search +/- 25.6 mV and end within 0.1 mV of the trip.
Bset    vset     0        V = 0.96 + v(acc)
Rset    vset     vfb      1k
* Divider capacitance that sits on VFB in the converter
Cfb     vfb      0        5p
Bstep   0        acc      I = (2 * v(xctrl.low_last) / {vhold} - 1) * v(step)
Cacc    acc      0        1n
Racc    acc      0        1G
Vstep   step     0        pwl(0 0
+                            67n 0  67.5n {step0/3}    70n {step0/3}    70.5n 0
+                           117n 0 117.5n {step0/6}   120n {step0/6}   120.5n 0
+                           167n 0 167.5n {step0/12}  170n {step0/12}  170.5n 0
+                           217n 0 217.5n {step0/24}  220n {step0/24}  220.5n 0
+                           267n 0 267.5n {step0/48}  270n {step0/48}  270.5n 0
+                           317n 0 317.5n {step0/96}  320n {step0/96}  320.5n 0
+                           367n 0 367.5n {step0/192} 370n {step0/192} 370.5n 0
+                           417n 0 417.5n {step0/384} 420n {step0/384} 420.5n 0)

* ---- Strobe, 4 ns every 50 ns, buffered in the VOUT domain ----
Vclk    clksrc   0        pulse(0 {vhold} 10n 1n 1n 3n 50n)
Rclk    clksrc   clkin    50
Cwin    clkin    0        10f
Xinv1   clkb     clkin    vsup  0  sg13g2_inv_1
Xinv2   clkp     clkb     vsup  0  sg13g2_inv_1
Cwclk   clkp     0        10f

* ---- Reference ----
Vref    refsrc   0        0.96
Rref    refsrc   vref     10k
Cref    vref     0        2p

* ---- Comparator and controller ----
VRSTN   rstn     0        {vhold}
RFORCE  force    0        10k
Xcmp    vsup     0        clkp  vfb  vref  dec  cmp
Xctrl   vsup     0        clkp  rstn dec  force fire  ctrl

* ---- Output capacitor value, 100 pC from 1.19 V ----
Xcap    vc       0        cout
ICAP    0        vc       pwl(0 0 100n 0 100.5n 1m 200.5n 1m 201n 0)

.ic v(acc)=0 v(vc)=1.19
.save v(acc) v(xctrl.low_last) i(vmsup) v(vc)
.tran 0.1n 430n 0 0.5n

.control
run
meas tran vfb_trip find v(acc) at=430n
let offset_vfb = vfb_trip
meas tran qsup integ i(vmsup) from=30n to=430n
let iq_vout_sense = qsup / 400e-9
meas tran vc_before find v(vc) at=99n
meas tran vc_after find v(vc) at=220n
let cout = 100.5e-12 / (vc_after - vc_before)
print offset_vfb iq_vout_sense cout
.endc
.end
