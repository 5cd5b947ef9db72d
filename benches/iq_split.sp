iq_split: no-load current of each block, static and per edge
* ---------------------------------------------------------------------------
* iq_split.sp   No-load supply current split by block
* ---------------------------------------------------------------------------

* The top level again, with an ammeter in each block's supply pins and in
* the two strobe inputs, so that the charge moved at a skip edge can be
* booked to the block that draws it. The strobe pulse's charge into the
* comparator and the controller passes the level shifter's VOUT pin and is
* metered again, on its rising edge only, at their CLKP pins. The
* connections and wire estimates follow the converter's top level, which a
* unit test compares.
.subckt cuyama VIN VOUT VSS CLK VREF FORCE

* ---- Wire estimates ----
CWCLK      CLK  VSS                                         100f
CWVFB      VFB  VSS                                         2f
CWDEC      DEC  VSS                                         2f

* ---- Ammeters ----
VPGIN      VIN  pg_vin   0
VPWIN      VIN  pw_vin   0
VLSIN      VIN  ls_vin   0
VPWOUT     pw_vout VOUT  0
VLSOUT     VOUT ls_vout  0
VCOUT      VOUT co_vout  0
VDIV       VOUT dv_vout  0
VCMP       VOUT cm_vout  0
VCTRL      VOUT ct_vout  0
VCKCMP     CLKP cm_clkp  0
VCKCTRL    CLKP ct_clkp  0

* ---- VIN domain ----
Xphasegen  pg_vin VSS CLK FIRE_HV P1 P1B P2 P2B             phasegen
Xpower     pw_vin pw_vout VSS P1 P1B P2 P2B                 power
Xlvlsh     ls_vin ls_vout VSS CLK FIRE VREF CLKP FIRE_HV RSTN lvlsh

* ---- VOUT domain ----
Xcout      co_vout VSS                                      cout
Xdivider   dv_vout VFB VSS                                  divider
Xcmp       cm_vout VSS cm_clkp VFB VREF DEC                 cmp
Xctrl      ct_vout VSS ct_clkp RSTN DEC FORCE FIRE          ctrl

.ends cuyama

.include benches/frontend.inc

VVIN    vin_src  0        {vdd}
RFORCE  force    0        10k
VILM    vout     vload    0
RLEAK   vload    0        1G

* Started at the trip point, as the iq bench, so that a fire comes within
* the first few edges and the next forty or so skip.
.param vtrip = {0.96 * 5 / 4}
* The output level is set on the capacitor's own side of its ammeter. Set
* on the pin, the operating point failed at tt and fell back to a transient
* start at 0.36 V.
.ic v(xdut.co_vout)={vtrip} v(xdut.xphasegen.phi)=0
.ic v(xdut.xphasegen.f1)=0 v(xdut.xphasegen.f2)={vdd}
.ic v(xdut.xpower.ta)={vtrip} v(xdut.xpower.ba)=0 v(xdut.xpower.tb)={vdd} v(xdut.xpower.bb)={vtrip}
.save v(vin) v(vout) v(xdut.p1) i(vamin)
.save i(v.xdut.vpgin) i(v.xdut.vpwin) i(v.xdut.vlsin) i(v.xdut.vpwout)
.save i(v.xdut.vlsout) i(v.xdut.vcout) i(v.xdut.vdiv) i(v.xdut.vcmp) i(v.xdut.vctrl)
.save i(v.xdut.vckcmp) i(v.xdut.vckctrl)
.tran 1n 1.04u 0 1n
.csparam thalf  = {tclk / 2}
.csparam tfirst = {tedge + 0.5n}

.control
set wr_singlescale
set wr_vecnames
run
let p1       = v(xdut.p1)
let total    = integ(i(vamin))
let pg_vin   = integ(i(v.xdut.vpgin))
let pw_vin   = integ(i(v.xdut.vpwin))
let ls_vin   = integ(i(v.xdut.vlsin))
let pw_vout  = integ(i(v.xdut.vpwout))
let ls_vout  = integ(i(v.xdut.vlsout))
let cout     = integ(i(v.xdut.vcout))
let divider  = integ(i(v.xdut.vdiv))
let cmp      = integ(i(v.xdut.vcmp))
let ctrl     = integ(i(v.xdut.vctrl))
let icmp     = i(v.xdut.vckcmp)
let ictrl    = i(v.xdut.vckctrl)
let cmp_clkp  = integ(icmp * pos(icmp))
let ctrl_clkp = integ(ictrl * pos(ictrl))
wrdata iq_split.dat vin vout p1 total pg_vin pw_vin ls_vin pw_vout ls_vout cout divider cmp ctrl cmp_clkp ctrl_clkp
echo "half_period $&thalf" > iq_split.plan
echo "first_edge $&tfirst" >> iq_split.plan
.endc
.end
