* ---------------------------------------------------------------------------
* cmp.spice   StrongARM comparator with preamplifier and SR latch
* ---------------------------------------------------------------------------

.subckt cmp VOUT VSS CLKP VFB VREF DEC

* ---- Preamplifier ----
* A static pair in front of the StrongARM keeps its kickback off VFB and VREF,
* whose source impedances differ, and divides the StrongARM's offset. Tail and
* loads are rhigh, so the load drop tracks over corners. The gain is the load
* drop over n kT/q. At ff_hot the drop is capped by the pair's drain-source
* headroom, so the pair is drawn at W/L 5 to lower its source and leave room
* for a larger drop (gain 4.2 at ff_hot, 5.6 at tt).
* 20 um2 a device for 0.9 mV threshold sigma
XMpa1   pfb   VFB   ptail VSS   sg13_lv_nmos  w=10u   l=2u    ng=1  as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u
XMpa2   pref  VREF  ptail VSS   sg13_lv_nmos  w=10u   l=2u    ng=1  as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u
* Tail and loads for 1.5 uA at tt. Each is one serpentine instance (b bends)
* to keep the node count of the strobe solution low. The loads are 1 um wide
* at half the former resistance and the tail carries twice the current, so
* the gain and the output time constant stay as they were while pfb and pref
* carry twice the capacitance against the StrongARM's Miller kick, which had
* cut the preamplifier's gain at ff_hot.
Xrt     ptail VSS   VSS   rhigh   w=0.5u  l=10.4u  b=13
Xrfb    VOUT  pfb   VSS   rhigh   w=1u    l=24.4u  b=7
Xrref   VOUT  pref  VSS   rhigh   w=1u    l=24.4u  b=7

* ---- StrongARM ----
* The preamplifier inverts, so pfb drives the side whose output sets DEC.
* Weak tail, so the pair integrates at a low overdrive and the latch offset
* is divided by a larger integration gain. The drawn core's wiring on dfb
* and dref slows integration further, so the tail is not made longer.
XMtail  tail  CLKP  VSS   VSS   sg13_lv_nmos  w=0.3u  l=0.4u  ng=1  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
* 1.5 um2 for 3.2 mV sigma, divided by the preamplifier gain
XM1     dfb   pref  tail  VSS   sg13_lv_nmos  w=3u    l=0.5u  ng=1  as=1.02p   ad=1.02p   ps=6.68u   pd=6.68u
XM2     dref  pfb   tail  VSS   sg13_lv_nmos  w=3u    l=0.5u  ng=1  as=1.02p   ad=1.02p   ps=6.68u   pd=6.68u
* The nmos pair sets most of the latch offset (5 mV sigma from 0.6 um2)
XM3     ofb   oref  dfb   VSS   sg13_lv_nmos  w=1u    l=0.6u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XM4     oref  ofb   dref  VSS   sg13_lv_nmos  w=1u    l=0.6u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
* The pmos pair acts late in regeneration and matters little, so it is kept
* small to cut the strobe charge
XM5     ofb   oref  VOUT  VOUT  sg13_lv_pmos  w=0.6u  l=0.3u  ng=1  as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
XM6     oref  ofb   VOUT  VOUT  sg13_lv_pmos  w=0.6u  l=0.3u  ng=1  as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u

* ---- Precharge ----
* Minimum devices, because their drains add to the charge of every strobe
XM7     ofb   CLKP  VOUT  VOUT  sg13_lv_pmos  w=0.3u  l=0.13u ng=1  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XM8     oref  CLKP  VOUT  VOUT  sg13_lv_pmos  w=0.3u  l=0.13u ng=1  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XM9     dfb   CLKP  VOUT  VOUT  sg13_lv_pmos  w=0.3u  l=0.13u ng=1  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XM10    dref  CLKP  VOUT  VOUT  sg13_lv_pmos  w=0.3u  l=0.13u ng=1  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u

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

.ends cmp
