* ---------------------------------------------------------------------------
* lvlsh.spice   Level shifters, strobe pulse and supply supervisor
* ---------------------------------------------------------------------------

.subckt lvlsh VIN VOUT VSS CLK FIRE VREF CLKP FIRE_HV RSTN

* ---- Bias ----

* One 0.2 uA reference from VIN, mirrored by 1u/4u units. The supervisor runs
* from VIN so that it holds reset with VOUT anywhere from 0 V up.
xpb     pb     pb     VIN    VIN    sg13_hv_pmos w=1u    l=4u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u  $ long unit, mirror match
xrb     pb     VSS    VSS    rhigh  w=0.5u l=4000u b=0  $ 12 Mohm, 0.2 uA at tt
cwpb    pb     VSS    10f   $ wire estimate

* ---- Output divider ----

* Tap near 2/3 of VOUT for the overvoltage level. The top unit is 2.7 %
* short, which puts the level at 1.44 V with the comparator's offset, about
* 10 mV at the tap on the bench's slow ramp.
xrd1    VOUT   tap    VSS    rhigh  w=0.5u l=438u  b=0  $ 1.30 Mohm
xrd2    tap    mid    VSS    rhigh  w=0.5u l=450u  b=0  $ 1.33 Mohm, 0.3 uA at 1.2 V
xrd3    mid    VSS    VSS    rhigh  w=0.5u l=450u  b=0
cwtap   tap    VSS    5f    $ wire estimate

* Compensated tap. Without it the rhigh bodies held the tap about 60 ns
* behind VOUT on the 0.7 V/us climb of forced firing. The top capacitor is
* larger than the resistor ratio alone asks (2.08 times the bottom one),
* because the bodies of the lower resistors and the comparator gate also
* load the tap.
xctt    VOUT   tap    cap_cmim  w=17u   l=17u   $ 440 fF, trimmed for no tap lag at tt
xctb    tap    VSS    cap_cmim  w=10u   l=10u   $ 150 fF, above the tap's own 60 fF

* ---- Supervisor comparator ----

* VOUT itself against VREF, so V_on sits at VREF. PMOS inputs keep working
* with VOUT at 0 V.
xt1     t1     pb     VIN    VIN    sg13_hv_pmos w=2u    l=4u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u  $ 0.4 uA tail, two units
xi1     d1     VOUT   t1     t1     sg13_hv_pmos w=2u    l=2u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u  $ weak inversion, 3 mV sigma
xi2     x1     VREF   t1     t1     sg13_hv_pmos w=2u    l=2u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u  $ matches xi1
xm1     d1     d1     VSS    VSS    sg13_hv_nmos w=1u    l=2u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u  $ long, mirror match
xm2     x1     d1     VSS    VSS    sg13_hv_nmos w=1u    l=2u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u

* Hysteresis: extra input width on the VOUT side while reset is held.
xih     d1     VOUT   h1     t1     sg13_hv_pmos w=0.3u  l=2u    ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u  $ about 30 mV of hysteresis
xsh     h1     rel    t1     t1     sg13_hv_pmos w=0.5u  l=0.45u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u  $ switch, minimum

* Second stage pulls down hard on release and recovers slowly on brown-out.
xs1     y1     x1     VSS    VSS    sg13_hv_nmos w=0.5u  l=0.5u  ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u  $ small gate, fast x1
xl1     y1     pb     VIN    VIN    sg13_hv_pmos w=1u    l=4u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u  $ 0.2 uA load
xa1     rel    y1     VSS    VSS    sg13_hv_nmos w=0.3u  l=0.45u ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u  $ minimum logic
xa2     rel    y1     VIN    VIN    sg13_hv_pmos w=0.6u  l=0.45u ng=1 as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
xa3     rsth   rel    VSS    VSS    sg13_hv_nmos w=0.5u  l=0.45u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
xa4     rsth   rel    VIN    VIN    sg13_hv_pmos w=1u    l=0.45u ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u

* ---- Overvoltage comparator ----

xt2     t2     pb     VIN    VIN    sg13_hv_pmos w=1u    l=4u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u  $ 0.2 uA tail
xi3     d2     tap    t2     t2     sg13_hv_pmos w=2u    l=2u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u  $ as xi1
xi4     x2     VREF   t2     t2     sg13_hv_pmos w=2u    l=2u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
xm3     d2     d2     VSS    VSS    sg13_hv_nmos w=1u    l=2u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xm4     x2     d2     VSS    VSS    sg13_hv_nmos w=1u    l=2u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xs2     y2     x2     VSS    VSS    sg13_hv_nmos w=0.5u  l=0.5u  ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u  $ small gate, fast x2
xl2     y2     pb     VIN    VIN    sg13_hv_pmos w=1u    l=4u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u  $ load, off in normal use
xb1     ov     y2     VSS    VSS    sg13_hv_nmos w=0.3u  l=0.45u ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xb2     ov     y2     VIN    VIN    sg13_hv_pmos w=0.6u  l=0.45u ng=1 as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u

* ---- Reset to the output domain ----

xr1     rp     rsth   VSS    VSS    sg13_hv_nmos w=0.5u  l=0.45u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u  $ 3 V gate, strong
xr2     rp     rsth   VOUT   VOUT   sg13_hv_pmos w=2u    l=0.45u ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u  $ on at V_on, ss_cold
xr3     rpb    rp     VSS    VSS    sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u  $ small buffer, few reset pins
xr4     rpb    rp     VOUT   VOUT   sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
xr5     RSTN   rpb    VSS    VSS    sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
xr6     RSTN   rpb    VOUT   VOUT   sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u

* ---- Up-shifter ----

* Five long-channel stages and two buffers hold FIRE_HV for 6 ns after the
* CLK edge at the fast corners. The settling budget at ss_cold absorbs the
* same delay.
xf1     fd1    FIRE   VSS    VSS    sg13_lv_nmos w=0.3u  l=1.1u  ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u  $ about 0.6 ns a stage
xf2     fd1    FIRE   VOUT   VOUT   sg13_lv_pmos w=0.6u  l=1.1u  ng=1 as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
xf3     fd2    fd1    VSS    VSS    sg13_lv_nmos w=0.3u  l=1.1u  ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xf4     fd2    fd1    VOUT   VOUT   sg13_lv_pmos w=0.6u  l=1.1u  ng=1 as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
xf5     fd3    fd2    VSS    VSS    sg13_lv_nmos w=0.3u  l=1.1u  ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xf6     fd3    fd2    VOUT   VOUT   sg13_lv_pmos w=0.6u  l=1.1u  ng=1 as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
xf7     fd4    fd3    VSS    VSS    sg13_lv_nmos w=0.3u  l=1.1u  ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xf8     fd4    fd3    VOUT   VOUT   sg13_lv_pmos w=0.6u  l=1.1u  ng=1 as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
xf9     fd5    fd4    VSS    VSS    sg13_lv_nmos w=0.3u  l=1.1u  ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xf10    fd5    fd4    VOUT   VOUT   sg13_lv_pmos w=0.6u  l=1.1u  ng=1 as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
xf11    fired  fd5    VSS    VSS    sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u  $ drives 4u hv gate
xf12    fired  fd5    VOUT   VOUT   sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xf13    fireb  fired  VSS    VSS    sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
xf14    fireb  fired  VOUT   VOUT   sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u

xn1     ln     fired  VSS    VSS    sg13_hv_nmos w=4u    l=0.45u ng=1 as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u  $ beats xp1 from V_on at ss_cold
xn2     lp     fireb  s2     VSS    sg13_hv_nmos w=4u    l=0.45u ng=1 as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u  $ as xn1
xn4     s2     rel    VSS    VSS    sg13_hv_nmos w=4u    l=0.45u ng=1 as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u  $ cuts the skip side during reset
xp1     ln     lp     VIN    VIN    sg13_hv_pmos w=0.3u  l=1.5u  ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u  $ weak latch
xp2     lp     ln     VIN    VIN    sg13_hv_pmos w=0.3u  l=1.5u  ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u

* Preset to fire while reset is held.
xn3     ln     rsth   VSS    VSS    sg13_hv_nmos w=1u    l=0.45u ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u  $ 3 V gate, beats xp1 easily

* FIRE_HV = latch and not overvoltage
xo1     on1    ln     VIN    VIN    sg13_hv_pmos w=2u    l=0.45u ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u  $ series pair, 10 fF in 0.3 ns
xo2     FIRE_HV ov     on1    VIN    sg13_hv_pmos w=2u    l=0.45u ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
xo3     FIRE_HV ln     VSS    VSS    sg13_hv_nmos w=0.6u  l=0.45u ng=1 as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
xo4     FIRE_HV ov     VSS    VSS    sg13_hv_nmos w=0.6u  l=0.45u ng=1 as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
cwfire  FIRE_HV VSS    5f    $ wire estimate

* ---- Clock down-shift and edge pulse ----

xc1     ckb    CLK    VSS    VSS    sg13_hv_nmos w=0.5u  l=0.45u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u  $ VIN gate drive
xc2     ckb    CLK    VOUT   VOUT   sg13_hv_pmos w=2u    l=0.45u ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u  $ Vgs only -VOUT
xc3     cka    ckb    VSS    VSS    sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u  $ small internal logic
xc4     cka    ckb    VOUT   VOUT   sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
xc5     ckn    cka    VSS    VSS    sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xc6     ckn    cka    VOUT   VOUT   sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u

* Pulse width from an RC and a long-channel chain in series. rhigh is slow
* when cold and the chain when hot, so the sum moves less than either. The
* RC node is sensed by a long-channel inverter. A short-channel one switched
* sharply on the slow ramp, which cost the simulator about ten time points
* at every clock edge.
xd1     dr     cka    VSS    VSS    sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xd2     dr     cka    VOUT   VOUT   sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
xrp     dr     dc     VSS    rhigh  w=0.5u l=15u  b=0  $ 45 kohm
xcp     dc     VSS    cap_cmim  w=5.8u l=5.8u  $ 50 fF
xd3     q1     dc     VSS    VSS    sg13_lv_nmos w=0.3u  l=1u    ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xd4     q1     dc     VOUT   VOUT   sg13_lv_pmos w=1.2u  l=1u    ng=1 as=0.408p  ad=0.408p  ps=3.08u   pd=3.08u  $ threshold near VOUT/2, equal pulses at both edges
xd5     q2     q1     VSS    VSS    sg13_lv_nmos w=0.3u  l=1u    ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u  $ about 0.5 ns a stage
xd6     q2     q1     VOUT   VOUT   sg13_lv_pmos w=0.6u  l=1u    ng=1 as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
xd7     dly    q2     VSS    VSS    sg13_lv_nmos w=0.3u  l=1u    ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xd8     dly    q2     VOUT   VOUT   sg13_lv_pmos w=0.6u  l=1u    ng=1 as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
xd9     dlyb   dly    VSS    VSS    sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xd10    dlyb   dly    VOUT   VOUT   sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u

* Pulse is cka xor dly, buffered
xg1     pn     cka    g1     VSS    sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u  $ two in series
xg2     g1     dlyb   VSS    VSS    sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
xg3     pn     ckn    g2     VSS    sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
xg4     g2     dly    VSS    VSS    sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
xg5     g3     cka    VOUT   VOUT   sg13_lv_pmos w=1.2u  l=0.13u ng=1 as=0.408p  ad=0.408p  ps=3.08u   pd=3.08u
xg6     g3     dlyb   VOUT   VOUT   sg13_lv_pmos w=1.2u  l=0.13u ng=1 as=0.408p  ad=0.408p  ps=3.08u   pd=3.08u
xg7     pn     ckn    g3     VOUT   sg13_lv_pmos w=1.2u  l=0.13u ng=1 as=0.408p  ad=0.408p  ps=3.08u   pd=3.08u
xg8     pn     dly    g3     VOUT   sg13_lv_pmos w=1.2u  l=0.13u ng=1 as=0.408p  ad=0.408p  ps=3.08u   pd=3.08u
xg9     CLKP   pn     VSS    VSS    sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u  $ 50 fF in 0.3 ns
xg10    CLKP   pn     VOUT   VOUT   sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
cwrstn  RSTN   VSS    5f    $ wire estimate

.ends lvlsh
