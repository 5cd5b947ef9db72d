* ---------------------------------------------------------------------------
* phasegen.spice   Double-edge toggle phase generator with pre-drivers
* ---------------------------------------------------------------------------

.subckt phasegen VIN VSS CLK FIRE_HV P1 P1B P2 P2B

* ---- Clock input ----

* CLK itself clocks the latches and the output mux, and one inverter gives
* ckb, so a skip edge charges only ckb from VIN. CLK carries 2.7 um of gate,
* less than the 3 um of the two-stage buffer that this replaced.
XCKI1n      ckb     CLK     VSS     VSS  sg13_hv_nmos w=0.3u   l=0.45u ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ minimum, six minimum gates of load
XCKI1p      ckb     CLK     VIN     VIN  sg13_hv_pmos w=0.6u   l=0.4u  ng=1  as=0.204p ad=0.204p ps=1.88u  pd=1.88u

* ---- Toggle stage ----

* FIRE_HV buffer
XFI1n       fireb   FIRE_HV VSS     VSS  sg13_hv_nmos w=0.5u   l=0.45u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XFI1p       fireb   FIRE_HV VIN     VIN  sg13_hv_pmos w=1u     l=0.4u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XFI2n       fire    fireb   VSS     VSS  sg13_hv_nmos w=0.5u   l=0.45u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XFI2p       fire    fireb   VIN     VIN  sg13_hv_pmos w=1u     l=0.4u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* Next state, phib when firing and phi when skipping, minimum gates
XMXFn       dnext   fire    phib    VSS  sg13_hv_nmos w=0.5u   l=0.45u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMXFp       dnext   fireb   phib    VIN  sg13_hv_pmos w=0.5u   l=0.4u  ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMXSn       dnext   fireb   phi     VSS  sg13_hv_nmos w=0.5u   l=0.45u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMXSp       dnext   fire    phi     VIN  sg13_hv_pmos w=0.5u   l=0.4u  ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* The state is sampled straight at both clock edges by two latches and a
* clock-steered output, so a skip edge switches only ckb and the
* transmission-gate gates, with no delay chain or edge pulse. The new phi
* reaches dnext through the mux, two inverters and the next-state gate, well
* after the latch that sampled it has closed.

* Rising-edge latch, open while CLK is low. Minimum clocked gates and
* keeper, forward inverter sized to drive the mux and the keeper.
XLRn        r1      ckb     dnext   VSS  sg13_hv_nmos w=0.3u   l=0.45u ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XLRp        r1      CLK     dnext   VIN  sg13_hv_pmos w=0.3u   l=0.4u  ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XLRIn       r2      r1      VSS     VSS  sg13_hv_nmos w=0.5u   l=0.45u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XLRIp       r2      r1      VIN     VIN  sg13_hv_pmos w=1u     l=0.4u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XLRFn       r1f     r2      VSS     VSS  sg13_hv_nmos w=0.3u   l=0.45u ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XLRFp       r1f     r2      VIN     VIN  sg13_hv_pmos w=0.3u   l=0.4u  ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XLRKn       r1      CLK     r1f     VSS  sg13_hv_nmos w=0.3u   l=0.45u ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XLRKp       r1      ckb     r1f     VIN  sg13_hv_pmos w=0.3u   l=0.4u  ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* Falling-edge latch, open while CLK is high, sized as the other
XLFn        f1      CLK     dnext   VSS  sg13_hv_nmos w=0.3u   l=0.45u ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XLFp        f1      ckb     dnext   VIN  sg13_hv_pmos w=0.3u   l=0.4u  ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XLFIn       f2      f1      VSS     VSS  sg13_hv_nmos w=0.5u   l=0.45u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XLFIp       f2      f1      VIN     VIN  sg13_hv_pmos w=1u     l=0.4u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XLFFn       f1f     f2      VSS     VSS  sg13_hv_nmos w=0.3u   l=0.45u ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XLFFp       f1f     f2      VIN     VIN  sg13_hv_pmos w=0.3u   l=0.4u  ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XLFKn       f1      ckb     f1f     VSS  sg13_hv_nmos w=0.3u   l=0.45u ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XLFKp       f1      CLK     f1f     VIN  sg13_hv_pmos w=0.3u   l=0.4u  ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* Output, the rising-edge latch while CLK is high and the other while low.
* Both hold the same level on a skip edge. Minimum gates, since s1 drives a
* single inverter.
XOMRn       s1      CLK     r2      VSS  sg13_hv_nmos w=0.3u   l=0.45u ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XOMRp       s1      ckb     r2      VIN  sg13_hv_pmos w=0.3u   l=0.4u  ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XOMFn       s1      ckb     f2      VSS  sg13_hv_nmos w=0.3u   l=0.45u ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XOMFp       s1      CLK     f2      VIN  sg13_hv_pmos w=0.3u   l=0.4u  ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* phi is the state bit
XSIn        phi     s1      VSS     VSS  sg13_hv_nmos w=0.5u   l=0.45u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XSIp        phi     s1      VIN     VIN  sg13_hv_pmos w=1u     l=0.4u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XSFn        phib    phi     VSS     VSS  sg13_hv_nmos w=0.5u   l=0.45u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XSFp        phib    phi     VIN     VIN  sg13_hv_pmos w=1u     l=0.4u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ---- Break-before-make ----

* A phase rises only after the other has fallen at its output pin and
* passed the feedback delay, which sets the dead time at the switches.
XNV1na      a1      phib    VSS     VSS  sg13_hv_nmos w=0.5u   l=0.45u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XNV1nb      a1      p2f     VSS     VSS  sg13_hv_nmos w=0.5u   l=0.45u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XNV1pa      a1      phib    nv1x    VIN  sg13_hv_pmos w=2u     l=0.4u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XNV1pb      nv1x    p2f     VIN     VIN  sg13_hv_pmos w=2u     l=0.4u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XNV2na      a2      phi     VSS     VSS  sg13_hv_nmos w=0.5u   l=0.45u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XNV2nb      a2      p1f     VSS     VSS  sg13_hv_nmos w=0.5u   l=0.45u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XNV2pa      a2      phi     nv2x    VIN  sg13_hv_pmos w=2u     l=0.4u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XNV2pb      nv2x    p1f     VIN     VIN  sg13_hv_pmos w=2u     l=0.4u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
* P1 feedback delay, long channels for about 2.4 ns at tt
XNF11n      p1fm    P1      VSS     VSS  sg13_hv_nmos w=0.5u   l=3u    ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XNF11p      p1fm    P1      VIN     VIN  sg13_hv_pmos w=1u     l=3u    ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XNF12n      p1f     p1fm    VSS     VSS  sg13_hv_nmos w=0.5u   l=3u    ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XNF12p      p1f     p1fm    VIN     VIN  sg13_hv_pmos w=1u     l=3u    ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
* P2 feedback delay, long channels for about 2.4 ns at tt
XNF21n      p2fm    P2      VSS     VSS  sg13_hv_nmos w=0.5u   l=3u    ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XNF21p      p2fm    P2      VIN     VIN  sg13_hv_pmos w=1u     l=3u    ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XNF22n      p2f     p2fm    VSS     VSS  sg13_hv_nmos w=0.5u   l=3u    ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XNF22p      p2f     p2fm    VIN     VIN  sg13_hv_pmos w=1u     l=3u    ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ---- Pre-drivers ----

* P1 and P1B, fanout about 4 into the final drivers
XPD11n      y1      a1      VSS     VSS  sg13_hv_nmos w=1u     l=0.45u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XPD11p      y1      a1      VIN     VIN  sg13_hv_pmos w=2u     l=0.4u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XPD12n      P1      y1      VSS     VSS  sg13_hv_nmos w=3u     l=0.45u ng=1  as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
XPD12p      P1      y1      VIN     VIN  sg13_hv_pmos w=6u     l=0.4u  ng=1  as=2.04p  ad=2.04p  ps=12.68u pd=12.68u
XPD13n      z1      y1      VSS     VSS  sg13_hv_nmos w=1u     l=0.45u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XPD13p      z1      y1      VIN     VIN  sg13_hv_pmos w=2u     l=0.4u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XPD14n      P1B     z1      VSS     VSS  sg13_hv_nmos w=3u     l=0.45u ng=1  as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
XPD14p      P1B     z1      VIN     VIN  sg13_hv_pmos w=6u     l=0.4u  ng=1  as=2.04p  ad=2.04p  ps=12.68u pd=12.68u

* P2 and P2B, fanout about 4 into the final drivers
XPD21n      y2      a2      VSS     VSS  sg13_hv_nmos w=1u     l=0.45u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XPD21p      y2      a2      VIN     VIN  sg13_hv_pmos w=2u     l=0.4u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XPD22n      P2      y2      VSS     VSS  sg13_hv_nmos w=3u     l=0.45u ng=1  as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
XPD22p      P2      y2      VIN     VIN  sg13_hv_pmos w=6u     l=0.4u  ng=1  as=2.04p  ad=2.04p  ps=12.68u pd=12.68u
XPD23n      z2      y2      VSS     VSS  sg13_hv_nmos w=1u     l=0.45u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XPD23p      z2      y2      VIN     VIN  sg13_hv_pmos w=2u     l=0.4u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XPD24n      P2B     z2      VSS     VSS  sg13_hv_nmos w=3u     l=0.45u ng=1  as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
XPD24p      P2B     z2      VIN     VIN  sg13_hv_pmos w=6u     l=0.4u  ng=1  as=2.04p  ad=2.04p  ps=12.68u pd=12.68u

.ends phasegen
