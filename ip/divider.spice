* ---------------------------------------------------------------------------
* divider.spice   Compensated 4/5 rhigh feedback divider
* ---------------------------------------------------------------------------

.subckt divider VOUT VFB VSS

* ---- Resistor string ----
* Five 300 kohm units of eight 37.5 kohm segments, w=2u l=52.8u each, for
* 0.84 uA at 1.26 V (tt) and about 0.15 % sigma a unit from 845 um2.
Xtop0  VOUT  t1    VSS  rhigh  w=2u  l=52.8u
Xtop1  t1    t2    VSS  rhigh  w=2u  l=52.8u
Xtop2  t2    t3    VSS  rhigh  w=2u  l=52.8u
Xtop3  t3    t4    VSS  rhigh  w=2u  l=52.8u
Xtop4  t4    t5    VSS  rhigh  w=2u  l=52.8u
Xtop5  t5    t6    VSS  rhigh  w=2u  l=52.8u
Xtop6  t6    t7    VSS  rhigh  w=2u  l=52.8u
Xtop7  t7    VFB   VSS  rhigh  w=2u  l=52.8u

Xbot00 VFB   b00   VSS  rhigh  w=2u  l=52.8u
Xbot01 b00   b01   VSS  rhigh  w=2u  l=52.8u
Xbot02 b01   b02   VSS  rhigh  w=2u  l=52.8u
Xbot03 b02   b03   VSS  rhigh  w=2u  l=52.8u
Xbot04 b03   b04   VSS  rhigh  w=2u  l=52.8u
Xbot05 b04   b05   VSS  rhigh  w=2u  l=52.8u
Xbot06 b05   b06   VSS  rhigh  w=2u  l=52.8u
Xbot07 b06   b07   VSS  rhigh  w=2u  l=52.8u

Xbot10 b07   b10   VSS  rhigh  w=2u  l=52.8u
Xbot11 b10   b11   VSS  rhigh  w=2u  l=52.8u
Xbot12 b11   b12   VSS  rhigh  w=2u  l=52.8u
Xbot13 b12   b13   VSS  rhigh  w=2u  l=52.8u
Xbot14 b13   b14   VSS  rhigh  w=2u  l=52.8u
Xbot15 b14   b15   VSS  rhigh  w=2u  l=52.8u
Xbot16 b15   b16   VSS  rhigh  w=2u  l=52.8u
Xbot17 b16   b17   VSS  rhigh  w=2u  l=52.8u

Xbot20 b17   b20   VSS  rhigh  w=2u  l=52.8u
Xbot21 b20   b21   VSS  rhigh  w=2u  l=52.8u
Xbot22 b21   b22   VSS  rhigh  w=2u  l=52.8u
Xbot23 b22   b23   VSS  rhigh  w=2u  l=52.8u
Xbot24 b23   b24   VSS  rhigh  w=2u  l=52.8u
Xbot25 b24   b25   VSS  rhigh  w=2u  l=52.8u
Xbot26 b25   b26   VSS  rhigh  w=2u  l=52.8u
Xbot27 b26   b27   VSS  rhigh  w=2u  l=52.8u

Xbot30 b27   b30   VSS  rhigh  w=2u  l=52.8u
Xbot31 b30   b31   VSS  rhigh  w=2u  l=52.8u
Xbot32 b31   b32   VSS  rhigh  w=2u  l=52.8u
Xbot33 b32   b33   VSS  rhigh  w=2u  l=52.8u
Xbot34 b33   b34   VSS  rhigh  w=2u  l=52.8u
Xbot35 b34   b35   VSS  rhigh  w=2u  l=52.8u
Xbot36 b35   b36   VSS  rhigh  w=2u  l=52.8u
Xbot37 b36   VSS   VSS  rhigh  w=2u  l=52.8u
* ---- Compensation ----
* C_top is four 1 pF units and C_bottom one unit trimmed down by the load on
* VFB (comparator gate, wire and string capacitance), so that R_top C_top
* equals R_bottom C_bottom and a fast step on VOUT lands on ratio at once.
Xctop0 VOUT  VFB   cap_cmim  w=25.8u  l=25.8u
Xctop1 VOUT  VFB   cap_cmim  w=25.8u  l=25.8u
Xctop2 VOUT  VFB   cap_cmim  w=25.8u  l=25.8u
Xctop3 VOUT  VFB   cap_cmim  w=25.8u  l=25.8u
Xcbot  VFB   VSS   cap_cmim  w=24.2u  l=24.2u

* ---- Wire estimate ----
Cwire  VFB   VSS   5f

.ends divider
