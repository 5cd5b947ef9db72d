Power stage switch on-resistance
* ---------------------------------------------------------------------------
* pwr_ron.sp   Switch on-resistance at each switch's own operating point
* ---------------------------------------------------------------------------

* ---- Supplies ----
vsup    vsup    0       {vdd}
rsup    vsup    VIN     0.5
vout    VOUT    0       1.2

* ---- Phase held at P1 ----
* Unit A rests in series (S1, S2 on) and unit B in parallel (S3, S4 on),
* so one operating point covers all four switches.
vp1     P1      0       {vdd}
vp1b    P1B     0       0
vp2     P2      0       0
vp2b    P2B     0       {vdd}

xpwr    VIN VOUT 0 P1 P1B P2 P2B power

* ---- Test currents into the plates ----
* 100 uA drawn through each closed switch, drop of a few mV
i1      xpwr.ta 0       100u
i2      xpwr.ba 0       -100u
i3      xpwr.tb 0       -100u
i4      0       xpwr.bb 100u

.control
op
let r1 = (v(VIN) - v(xpwr.ta)) / 100u
let r2 = (v(xpwr.ba) - v(VOUT)) / 100u
let r3 = (v(xpwr.tb) - v(VOUT)) / 100u
let r4 = v(xpwr.bb) / 100u
echo "r_s1_ohm = $&r1"
echo "r_s2_ohm = $&r2"
echo "r_s3_ohm = $&r3"
echo "r_s4_ohm = $&r4"
let rmax = r1
if r2 > rmax
  let rmax = r2
end
if r3 > rmax
  let rmax = r3
end
if r4 > rmax
  let rmax = r4
end
echo "ron_max_ohm = $&rmax"
.endc

.end
