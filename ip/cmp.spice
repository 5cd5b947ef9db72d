* ---------------------------------------------------------------------------
* cmp.spice   StrongARM comparator with SR latch
* ---------------------------------------------------------------------------

.subckt cmp VOUT VSS CLKP VFB VREF DEC

* ---- Preamplifier ----
* A static pair in front of the StrongARM keeps its kickback off VFB and VREF,
* whose source impedances differ, and keeps the large matched gates out of the
* strobe charge. Tail and loads are rhigh, so the load drop tracks over corners.
* 20 um2 a device, 0.9 mV threshold sigma
XMpa1   pfb   VFB   ptail VSS   sg13_lv_nmos  w=20u   l=1u    ng=1  as=6.8p  ad=6.8p  ps=40.68u  pd=40.68u
XMpa2   pref  VREF  ptail VSS   sg13_lv_nmos  w=20u   l=1u    ng=1  as=6.8p  ad=6.8p  ps=40.68u  pd=40.68u
* 700 kohm tail and 400 kohm loads. The load drop is 0.57 of the tail voltage,
* which keeps the pair saturated at ff_hot, where its Vgs is smallest.
Xrt0   ptail  rt1    VSS  rhigh  w=0.5u  l=15.3u
Xrt1   rt1    rt2    VSS  rhigh  w=0.5u  l=15.3u
Xrt2   rt2    rt3    VSS  rhigh  w=0.5u  l=15.3u
Xrt3   rt3    rt4    VSS  rhigh  w=0.5u  l=15.3u
Xrt4   rt4    rt5    VSS  rhigh  w=0.5u  l=15.3u
Xrt5   rt5    rt6    VSS  rhigh  w=0.5u  l=15.3u
Xrt6   rt6    rt7    VSS  rhigh  w=0.5u  l=15.3u
Xrt7   rt7    rt8    VSS  rhigh  w=0.5u  l=15.3u
Xrt8   rt8    rt9    VSS  rhigh  w=0.5u  l=15.3u
Xrt9   rt9    rt10   VSS  rhigh  w=0.5u  l=15.3u
Xrt10  rt10   rt11   VSS  rhigh  w=0.5u  l=15.3u
Xrt11  rt11   rt12   VSS  rhigh  w=0.5u  l=15.3u
Xrt12  rt12   rt13   VSS  rhigh  w=0.5u  l=15.3u
Xrt13  rt13   VSS    VSS  rhigh  w=0.5u  l=15.3u
Xrfb0  VOUT   rfb1   VSS  rhigh  w=0.5u  l=15.3u
Xrfb1  rfb1   rfb2   VSS  rhigh  w=0.5u  l=15.3u
Xrfb2  rfb2   rfb3   VSS  rhigh  w=0.5u  l=15.3u
Xrfb3  rfb3   rfb4   VSS  rhigh  w=0.5u  l=15.3u
Xrfb4  rfb4   rfb5   VSS  rhigh  w=0.5u  l=15.3u
Xrfb5  rfb5   rfb6   VSS  rhigh  w=0.5u  l=15.3u
Xrfb6  rfb6   rfb7   VSS  rhigh  w=0.5u  l=15.3u
Xrfb7  rfb7   pfb    VSS  rhigh  w=0.5u  l=15.3u
Xrref0  VOUT   rref1  VSS  rhigh  w=0.5u  l=15.3u
Xrref1  rref1  rref2  VSS  rhigh  w=0.5u  l=15.3u
Xrref2  rref2  rref3  VSS  rhigh  w=0.5u  l=15.3u
Xrref3  rref3  rref4  VSS  rhigh  w=0.5u  l=15.3u
Xrref4  rref4  rref5  VSS  rhigh  w=0.5u  l=15.3u
Xrref5  rref5  rref6  VSS  rhigh  w=0.5u  l=15.3u
Xrref6  rref6  rref7  VSS  rhigh  w=0.5u  l=15.3u
Xrref7  rref7  pref   VSS  rhigh  w=0.5u  l=15.3u

* ---- StrongARM ----
* The preamplifier inverts, so pfb drives the side whose output sets DEC.
* Small tail, 1.7 ns decision at ss_cold
XMtail  tail  CLKP  VSS   VSS   sg13_lv_nmos  w=0.5u  l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
* 3.2 mV sigma, divided by the preamp gain
XM1     dfb   pref  tail  VSS   sg13_lv_nmos  w=1.5u  l=1u    ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
XM2     dref  pfb   tail  VSS   sg13_lv_nmos  w=1.5u  l=1u    ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
* Latch devices above minimum length for matching
XM3     ofb   oref  dfb   VSS   sg13_lv_nmos  w=1u    l=0.6u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XM4     oref  ofb   dref  VSS   sg13_lv_nmos  w=1u    l=0.6u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XM5     ofb   oref  VOUT  VOUT  sg13_lv_pmos  w=1u    l=0.5u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XM6     oref  ofb   VOUT  VOUT  sg13_lv_pmos  w=1u    l=0.5u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ---- Precharge ----
* Minimum devices, because their drains add to the charge of every strobe
XM7     ofb   CLKP  VOUT  VOUT  sg13_lv_pmos  w=0.3u  l=0.13u ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XM8     oref  CLKP  VOUT  VOUT  sg13_lv_pmos  w=0.3u  l=0.13u ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XM9     dfb   CLKP  VOUT  VOUT  sg13_lv_pmos  w=0.3u  l=0.13u ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XM10    dref  CLKP  VOUT  VOUT  sg13_lv_pmos  w=0.3u  l=0.13u ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u

* ---- SR latch ----
* Equal inverters buffer both outputs, because a latch gate loads its input
* differently in each state and would add hysteresis. The NOR pair holds the
* decision while the StrongARM precharges. oref falls when VFB is below VREF.
* The inverters are skewed to switch low, so that the common dip of both outputs
* before regeneration never sets both latch inputs at once.
XM11    sref  oref  VOUT  VOUT  sg13_lv_pmos  w=0.3u  l=0.5u  ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XM12    sref  oref  VSS   VSS   sg13_lv_nmos  w=0.6u  l=0.13u ng=1  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XM13    sfb   ofb   VOUT  VOUT  sg13_lv_pmos  w=0.3u  l=0.5u  ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XM14    sfb   ofb   VSS   VSS   sg13_lv_nmos  w=0.6u  l=0.13u ng=1  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
* NOR pair, PMOS doubled for the series stack
XM15    ndec  decb  VOUT  VOUT  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XM16    DEC   sfb   ndec  VOUT  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XM17    DEC   sfb   VSS   VSS   sg13_lv_nmos  w=0.3u  l=0.13u ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XM18    DEC   decb  VSS   VSS   sg13_lv_nmos  w=0.3u  l=0.13u ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XM19    ndecb DEC   VOUT  VOUT  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XM20    decb  sref  ndecb VOUT  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XM21    decb  sref  VSS   VSS   sg13_lv_nmos  w=0.3u  l=0.13u ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XM22    decb  DEC   VSS   VSS   sg13_lv_nmos  w=0.3u  l=0.13u ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u

* ---- Reference filter ----
* 2 pF absorbs kickback on VREF
Xcref  VREF  VSS   cap_cmim  w=36.5u  l=36.5u

* ---- Wire estimates ----
Cwpfb  pfb   VSS   1f
Cwpref pref  VSS   1f
Cwdec  DEC   VSS   2f

.ends cmp
