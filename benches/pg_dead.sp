Phase generator dead time and FIRE_HV sampling point
* ---------------------------------------------------------------------------
* pg_dead.sp   Dead time at the switches and FIRE_HV sample time
* ---------------------------------------------------------------------------

* A switch conducts while its gate overdrive, taken from its own source (the
* lower terminal of an nmos, the higher of a pmos), exceeds these thresholds
* (hv devices at tt, 100 nA W/L, held fixed at every corner). A unit's phase conducts while any of its
* switches does, and the dead time is the gap in which neither phase does.
.param vtn = 0.6
.param vtp = 0.5

* ---- Supplies and clock ----
vsup    vsup    0       {vdd}
rsup    vsup    VIN     0.5
vclk    clksrc  0       pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclk    clksrc  CLK     50

* ---- FIRE_HV, level shifter output stand-in ----
vfire   firesrc 0       {vdd}
rfire   firesrc FIRE_HV 200

* ---- Device under test ----
xpg     VIN 0 CLK FIRE_HV P1 P1B P2 P2B phasegen
xpwr    VIN VOUT 0 P1 P1B P2 P2B power

* ---- Output ----
cout    VOUT    0       5n
iload   VOUT    0       pwl(0 0 1n 1m)

.ic v(VOUT)=1.2 v(xpg.phi)=0
.ic v(xpwr.ta)=1.2 v(xpwr.ba)=0 v(xpwr.tb)={vdd} v(xpwr.bb)=1.2

* ---- Conduction of each phase ----
bsera   sera    0  v = max(max(v(VIN), v(xpwr.ta)) - v(xpwr.g1a) - vtp,
+                      max(v(xpwr.g2na) - min(v(xpwr.ba), v(VOUT)) - vtn,
+                          max(v(xpwr.ba), v(VOUT)) - v(xpwr.g2pa) - vtp))
bpara   para    0  v = max(max(v(xpwr.g3na) - min(v(xpwr.ta), v(VOUT)) - vtn,
+                          max(v(xpwr.ta), v(VOUT)) - v(xpwr.g3pa) - vtp),
+                      v(xpwr.g4a) - min(v(xpwr.ba), 0) - vtn)
banya   anya    0  v = max(v(sera), v(para))
bserb   serb    0  v = max(max(v(VIN), v(xpwr.tb)) - v(xpwr.g1b) - vtp,
+                      max(v(xpwr.g2nb) - min(v(xpwr.bb), v(VOUT)) - vtn,
+                          max(v(xpwr.bb), v(VOUT)) - v(xpwr.g2pb) - vtp))
bparb   parb    0  v = max(max(v(xpwr.g3nb) - min(v(xpwr.tb), v(VOUT)) - vtn,
+                          max(v(xpwr.tb), v(VOUT)) - v(xpwr.g3pb) - vtp),
+                      v(xpwr.g4b) - min(v(xpwr.bb), 0) - vtn)
banyb   anyb    0  v = max(v(serb), v(parb))

.save v(CLK) v(P1) v(anya) v(anyb)

.control
let vdd_v = @vsup[dc]
set vdd_v = "$&vdd_v"
let half = vdd_v / 2
set half = "$&half"

* ---- Dead time, forced firing ----
* Four fires after settling, both units
tran 0.1n 245n
let dmin = 1
let dmax = 0
let k = 0
while k < 4
  let t0 = 155n + k * 25n
  meas tran tfa when v(anya)=0 fall=1 from=$&t0
  meas tran tra when v(anya)=0 rise=1 from=$&t0
  meas tran tfb when v(anyb)=0 fall=1 from=$&t0
  meas tran trb when v(anyb)=0 rise=1 from=$&t0
  let da = tra - tfa
  let db = trb - tfb
  let dmin = dmin * (dmin le da) + da * (da lt dmin)
  let dmin = dmin * (dmin le db) + db * (db lt dmin)
  let dmax = dmax * (dmax ge da) + da * (da gt dmax)
  let dmax = dmax * (dmax ge db) + db * (db gt dmax)
  let k = k + 1
end
let dead_min = dmin * 1e9
let dead_max = dmax * 1e9
set dead_min = "$&dead_min"
set dead_max = "$&dead_max"

* ---- FIRE_HV sampling point ----
* For each clock edge and FIRE_HV direction the FIRE_HV change is moved by
* bisection to the latest time after the edge at which it still decides the
* phase. Edge 1 rises at 10.5 ns, edge 2 falls at 35.5 ns. Shell variables
* carry the search from one transient run to the next.
set smax = -1
set smin = 1
foreach case 0 1 2 3
  let edge_fall = floor($case / 2)
  let rising_fire = $case - 2 * edge_fall
  let ncross = edge_fall + 1
  let te = 10.5n + 25n * edge_fall
  set edge_fall = "$&edge_fall"
  set rising_fire = "$&rising_fire"
  set ncross = "$&ncross"
  set te = "$&te"
  set lo = -2n
  set hi = 6n
  foreach j 1 2 3 4 5 6 7 8
    let mid = ($lo + $hi) / 2
    let tdel = $te + mid - 0.25n
    let tend = $te + 9n
    let tb = $te - 1n
    let ta = $te + 8.5n
    set mid = "$&mid"
    set tdel = "$&tdel"
    set tend = "$&tend"
    set tb = "$&tb"
    set ta = "$&ta"
    if $rising_fire
      alter @vfire[pulse] = [ 0 $vdd_v $tdel 0.5n 0.5n 1u 2u ]
    else
      alter @vfire[pulse] = [ $vdd_v 0 $tdel 0.5n 0.5n 1u 2u ]
    end
    tran 0.1n $tend
    meas tran pbefore find v(P1) at=$tb
    meas tran pafter find v(P1) at=$ta
    meas tran tclk when v(CLK)=$half cross=$ncross
    let toggled = abs(pafter - pbefore) gt $half
    let effect = toggled eq $rising_fire
    if effect
      set lo = $mid
    else
      set hi = $mid
    end
    let ts = ($lo + $hi) / 2 + $te - tclk
    set ts = "$&ts"
  end
  let smax = $smax * ($smax ge $ts) + $ts * ($ts gt $smax)
  let smin = $smin * ($smin le $ts) + $ts * ($ts lt $smin)
  set smax = "$&smax"
  set smin = "$&smin"
end
let t_sample = $smax * 1e9
let t_sample_min = $smin * 1e9

echo "dead_min_ns = $dead_min"
echo "dead_max_ns = $dead_max"
echo "t_sample_ns = $&t_sample"
echo "t_sample_min_ns = $&t_sample_min"
.endc

.end
