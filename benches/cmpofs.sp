cmpofs: comparator and divider trip point on a slow VOUT ramp
* ---------------------------------------------------------------------------
* cmpofs.sp   Output-referred comparator offset
* ---------------------------------------------------------------------------

* ---- Output ramp ----
* VOUT rises 1.18 to 1.22 V over 1 us, 1 mV a strobe at the output. A part
* whose trip lies outside the ramp gives no figure and fails the row. The
* 1 mV step adds 0.29 mV rms of rounding to a spread of several mV, and
* halves the run against 0.5 mV a strobe.
* It supplies the divider, the comparator and the strobe driver.
Vramp  vramp  0     pwl(0 1.18 0.1u 1.18 1.1u 1.22)
Rout   vramp  vout  0.5
* Part of the output capacitor that sits on VOUT in the converter, so that
* VOUT is not a sub-picosecond node behind 0.5 ohm. Some samples still stop
* in ngspice with it.
Cout   vout   0     100p

* ---- Strobe ----
* CLK pulse at each edge of 20 MHz, 4 ns wide, buffered in the VOUT domain
Vclk   clksrc 0     pulse(0 1.2 10n 1n 1n 3n 25n)
Rclk   clksrc clkin 50
Cwin   clkin  0     10f
Xinv1  clkb   clkin vout  0  sg13g2_inv_1
Xinv2  clkp   clkb  vout  0  sg13g2_inv_1
Cwclk  clkp   0     10f

* ---- Reference ----
Vref   refsrc 0     0.96
Rref   refsrc vref  10k

* ---- Divider, comparator and flip-flop load ----
Xdiv   vout   vfb   0     divider
Xcmp   vout   0     clkp  vfb  vref  dec  cmp
Xff    q      qn    clkb  dec  vout  vout  0  sg13g2_dfrbp_1
Cwdec  dec    0     3f

.tran 0.1n 1.15u 0 1n
.save v(vramp) v(q)

* ---- Figures ----
* The flip-flop samples DEC at the fall of CLKP, as the controller does, so
* its first falling Q marks the first low decision. The ramp moves about
* 0.2 mV between that strobe and the Q edge, which the figure keeps.
.meas tran vout_trip find v(vramp) when v(q)=0.6 fall=1 td=0.1u
* The trip lies between the last high strobe and the first low one, so half
* a strobe step (0.5 mV) is taken off.
.meas tran offset_mv param='(vout_trip-0.0005-1.2)*1000'

.end
