* ---------------------------------------------------------------------------
* divider.spice   Compensated 4/5 rhigh feedback divider
* ---------------------------------------------------------------------------

.subckt divider VOUT VFB VSS

* ---- Resistor string ----
* Five units of about 300 kohm, each one serpentine of eight 52.8 um legs
* (b=7), for 0.81 uA at 1.2 V (tt) and about 0.15 % sigma a unit from
* 845 um2. One instance a unit keeps the string at five model instances; the
* bends add the same length to every unit, so the ratio holds.
Xtop   VOUT  VFB   VSS  rhigh  w=2u  l=52.8u  b=7
Xbot0  VFB   b0    VSS  rhigh  w=2u  l=52.8u  b=7
Xbot1  b0    b1    VSS  rhigh  w=2u  l=52.8u  b=7
Xbot2  b1    b2    VSS  rhigh  w=2u  l=52.8u  b=7
Xbot3  b2    VSS   VSS  rhigh  w=2u  l=52.8u  b=7

* ---- Compensation ----
* C_top is four 1 pF units and C_bottom one unit, so that R_top C_top about
* equals R_bottom C_bottom and a fast step on VOUT lands near ratio at once.
* The string's own capacitance then pulls VFB down for about 100 ns, so
* C_bottom is trimmed to hold that drift within 0.5 mV at every corner, and
* VFB lands about 1 mV under ratio 2 ns after a 26 mV step. Xcbot has VSS
* on its top plate, so that VFB is the bottom plate of every unit and lies
* under VOUT or VSS.
Xctop0 VOUT  VFB   cap_cmim  w=25.8u  l=25.8u
Xctop1 VOUT  VFB   cap_cmim  w=25.8u  l=25.8u
Xctop2 VOUT  VFB   cap_cmim  w=25.8u  l=25.8u
Xctop3 VOUT  VFB   cap_cmim  w=25.8u  l=25.8u
Xcbot  VSS   VFB   cap_cmim  w=22u    l=25.8u

.ends divider
