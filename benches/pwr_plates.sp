Power stage plate voltages under forced firing
* ---------------------------------------------------------------------------
* pwr_plates.sp   Plate excursions and S1/S3 overlap charge
* ---------------------------------------------------------------------------

* ---- Supplies and clock ----
vsup    vsup    0       {vdd}
rsup    vsup    VIN     0.5
vclk    clksrc  0       pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclk    clksrc  CLK     50

* ---- Forced firing ----
rfire   VIN     FIRE_HV 1k

* ---- Device under test ----
xpg     VIN 0 CLK FIRE_HV P1 P1B P2 P2B phasegen
xpwr    VIN VOUT 0 P1 P1B P2 P2B power

* ---- Output ----
* Ideal reservoir, large so that forced firing barely lifts VOUT. With 5 nF
* VOUT rose by about 0.1 V before the window, and the bottom-plate dip,
* which scales with VIN - 2 VOUT, read low.
cout    VOUT    0       50n
iload   VOUT    0       pwl(0 0 1n 1m)

.ic v(VOUT)=1.26 v(xpg.phi)=0
.ic v(xpwr.ta)=1.26 v(xpwr.ba)=0 v(xpwr.tb)={vdd} v(xpwr.bb)=1.26

* ---- Saved signals ----
* The S3 current is read from the schematic's device instances, so an
* extracted rerun must map XS3An and XS3Ap to their extracted names.
.save v(VIN) v(VOUT) v(xpwr.ta) v(xpwr.ba) v(xpwr.tb) v(xpwr.bb)
.save v(xpwr.g1a) v(xpwr.g3na) v(xpwr.g3pa)
.save @n.xpwr.xs3an.nsg13_hv_nmos[ids] @n.xpwr.xs3ap.nsg13_hv_pmos[ids]

.tran 0.1n 300n

.control
run

* Settled after four fires, then six half periods are watched
meas tran vba_min min v(xpwr.ba) from=100n to=250n
meas tran vbb_min min v(xpwr.bb) from=100n to=250n
meas tran vta_max max v(xpwr.ta) from=100n to=250n
meas tran vtb_max max v(xpwr.tb) from=100n to=250n
let vbot = vba_min * (vba_min le vbb_min) + vbb_min * (vbb_min lt vba_min)
let vtop = vta_max * (vta_max ge vtb_max) + vtb_max * (vtb_max gt vta_max)

* S3 current from top plate to VOUT, counted while S1 conducts (0.5 V of
* gate overdrive from its own source, as in the dead-time bench)
let s1_src = v(VIN) * (v(VIN) ge v(xpwr.ta)) + v(xpwr.ta) * (v(xpwr.ta) gt v(VIN))
let s1_on = (s1_src - v(xpwr.g1a)) gt 0.5
let i_s3 = @n.xpwr.xs3an.nsg13_hv_nmos[ids] - @n.xpwr.xs3ap.nsg13_hv_pmos[ids]
let i_ovl = s1_on * i_s3
meas tran q_ovl_c integ i_ovl from=100n to=250n
let q_pc = q_ovl_c * 1e12
echo "vbot_min = $&vbot"
echo "vtop_max = $&vtop"
echo "q_overlap_pc = $&q_pc"
.endc

.end
